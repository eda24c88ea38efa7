* ============================================================================
* control_driver.spice  two kit inverters on a control line
* ============================================================================
* Not a part of the IP. The column benches drive LCLK and the auto-zero and
* reset lines through this, as the logic's drivers would.
.subckt driver in out vdda
XMn1 mid in  0    0    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMp1 mid in  vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMn2 out mid 0    0    sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMp2 out mid vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
.ends driver
