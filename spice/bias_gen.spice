* ============================================================================
* bias_gen.spice  beta-multiplier bias with replica clamp levels
* ============================================================================
.subckt bias_gen VDDA VSSA IBUF VBP VBN VCMI VCML

* ----------------------------------------------------------------------------
* Beta multiplier, 2 uA a branch
* ----------------------------------------------------------------------------
XMp1 vn  vp  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 vp  vp  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1 vn  vn  VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* eight units against one
XMn2 vp  vn  vs   VSSA sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.61 pd=18.32 ps=20.61
XRs  vs  VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=41

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Three long PMOS in series hold kick high while vn is low, and XMs3 then
* pulls vp down until the loop carries current. XMs2 sinks far more than the
* pull-up supplies at any corner once vn is up, which turns XMs3 off. Do not
* move XMs3 between vp and vn, because that holds both gates together in a
* second stable state at ss and -20 C.
XMs1 ks1  VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs4 ks2  VSSA ks1  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs0 kick VSSA ks2  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2 kick vn   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs3 vp   kick VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Ramp buffer bias, 10 uA
* ----------------------------------------------------------------------------
XMbuf IBUF vp VDDA VDDA sky130_fd_pr__pfet_01v8 w=11 l=2 nf=5 ad=1.6 as=1.91 pd=12.7 ps=15.2

* ----------------------------------------------------------------------------
* Column lines, 1 uA each
* ----------------------------------------------------------------------------
* The VBN unit is an nfet_01v8 w=2 l=7.5, the VBP unit a pfet_01v8 w=2.8 l=2.8.
* Both lines and the VCMI sink come from vp through strong-inversion
* mirrors. Weak-inversion copies of vn varied by 14% sigma from sample to
* sample, which moved VCMI by 60 mV and starved the preamp tails.
XMqn  VBN vp  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn  VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=7.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

XMqp  VBP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=7.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp  VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.8 l=2.8 ad=0.81 as=0.81 pd=6.18 ps=6.18

* ----------------------------------------------------------------------------
* Follower current, 0.6 uA from vp
* ----------------------------------------------------------------------------
* XMhd copies the level shifters' pfet current, so that XMrj takes back from
* cmr exactly what XMis puts in and XMr keeps its own 1 uA. A VBN unit in
* place of XMrj returns a different current, and XRh turns 0.2 uA of
* difference into about 100 mV of VCMI.
XMhq hd   vp   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhd hd   hd   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=7.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* VCMI, replica of the preamp pair and its tail headroom
* ----------------------------------------------------------------------------
* XRh drops 0.35 V of tail headroom. XMr is one finger of the first-stage
* pair at its current density, with its body at VDDA like the pair.
XRh  VDDA hs   VSSA sky130_fd_pr__res_high_po w=0.35 l=350
XMr  cmr  cmr  hs   VDDA sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1.2 ad=1.39 as=1.39 pd=10.2 ps=10.2
XMri cmr  VBN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=7.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level shift, an nfet Vgs above the replica
XMiq cmg  vp   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMis cmg  cmg  cmr  VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrj cmr  hd   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=7.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Follower at four times the shifter's current and width, so that its Vgs
* matches. It sources up to milliamps while VCMI is far below its level, as
* when the clamps join the row's discharged gates and first storage (about
* 140 pF), but sinks only its 2.4 uA, which also sets the approach over the
* last few tens of millivolts.
XMif VDDA cmg  VCMI VSSA sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMik VCMI hd   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=7.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCi  VCMI VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ----------------------------------------------------------------------------
* VCML, replica of the latch input and its tail headroom
* ----------------------------------------------------------------------------
* XMls sits in the replica's own branch as its level shift, at the density
* of the follower XMlf. The follower recharges the row's output storage,
* about 28 pF, within the output auto-zero.
XMlq clg  vp   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMls clg  clg  clr  VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMl  clr  clr  ls   VSSA sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.5 ad=0.23 as=0.23 pd=2.18 ps=2.18
XRl  ls   VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=140
XMlf VDDA clg  VCML VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlk VCML hd   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=7.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCl  VCML VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends bias_gen
