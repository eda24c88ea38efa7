* ============================================================================
* clock_buffer.spice  latch clock driver for the column row
* ============================================================================
.subckt clock_buffer VDDA VSSA CLK LCLK

* Four inverters, taper of about 3.5
XN1 n1 CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP1 n1 CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78

XN2 n2 n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.35 as=0.70 pd=2.98 ps=5.96
XP2 n2 n1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

XN3 n3 n2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XP3 n3 n2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35

* last stage drives 128 latch clock inputs, about 2.5 pF with the line, in under 1 ns
XN4 LCLK n3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=14 ad=4.06 as=4.64 pd=32.1 ps=36.6
XP4 LCLK n3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=80.3 ps=91.6
.ends clock_buffer
