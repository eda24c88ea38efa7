* ============================================================================
* latch.spice  constant-current regenerative latch
* ============================================================================
* QP and QN sit high while LCLK or HOLD is high. After the fall, QP stays high and
* QN falls when INP was above INN. The tail draws 10 uA from VBN at all times.

.subckt latch VDDA VSSA INP INN LCLK HOLD VBN QP QN

* ----------------------------------------------------------------------------
* Reset drive, NOR(LCLK, HOLD)
* ----------------------------------------------------------------------------
* HOLD keeps the latch in reset through output auto-zero. A decision in the
* last auto-zero clock would otherwise swing one output as the clamps open
* and leave its kickback on the storage capacitor.
XMc1 lclkb LCLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc2 lclkb HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc3 nc1   HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMc4 lclkb LCLK nc1  VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ----------------------------------------------------------------------------
* Tail and input pair
* ----------------------------------------------------------------------------
* About ten times the VBN unit at a quarter of its length, which keeps the
* tail in saturation below the input pair at VCML.
XMt  tail VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.4 l=2 ad=1.57 as=1.57 pd=11.4 ps=11.4

* The lvt pair lets VCML sit low enough that the preamp's full output swing
* plus kickback stays below VDDA at the inputs, where the clamps' PMOS
* junctions would otherwise conduct at ss_cold. Its area sets most of the
* latch offset.
XMip xn INP tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMin xp INN tail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Regenerative loads and reset
* ----------------------------------------------------------------------------
* The cross-coupled nfets between the pair and the outputs start the
* regeneration at the falling clock. With the pfets alone it waited until
* both outputs had dipped by a pfet threshold, which took most of the
* 22 ns extracted at ss_cold.
XMyn QN QP xn VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMyp QP QN xp VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxp QP QN VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMxn QN QP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset carries the tail current while LCLK is high, so the tail never stops
XMrp QP lclkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMrn QN lclkb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMeq QP lclkb QN   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends latch
