* ============================================================================
* preamp.spice  auto-zeroed PMOS preamplifier with offset storage
* ============================================================================
* DECP - DECN is positive when RAMP has fallen further below its auto-zero
* level than PIX has below its own. One column draws 10 uA from VBP.

.subckt preamp VDDA VSSA PIX RAMP AZI AZO VBP VCMI VCML DECP DECN

* ----------------------------------------------------------------------------
* Input coupling, 100 fF each
* ----------------------------------------------------------------------------
XCpix  PIX  gpix sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCramp RAMP gramp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Input clamps to VCMI, minimum size to keep the gate nodes small. VCMI
* ranges from 0.7 to 1.3 V over the corners, so each clamp is a full
* transmission gate.
XSpixn  gpix  AZI  VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSpixp  gpix  azib VCMI VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSrampn gramp AZI  VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSrampp gramp azib VCMI VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Tail and input pair
* ----------------------------------------------------------------------------
* tail of 13 fingers, 10 uA from the 1 uA VBP unit of bias_gen
XMt   src VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10.92 l=0.5 nf=13 ad=1.46 as=1.7 pd=15.26 ps=17.8

* pair in moderate inversion at 5 uA, gate area held to about 13 fF
XMpix  outp gpix  src VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.8 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
XMramp outr gramp src VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.8 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32

* ----------------------------------------------------------------------------
* Loads with resistive common-mode sensing
* ----------------------------------------------------------------------------
* Wide lvt loads hold the output common mode near 0.55 V, so that the pair
* can stay saturated after both gates have fallen by 0.85 V (marginal at 1.7 V).
XMlp outp cm VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMlr outr cm VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* 800 kohm a side sets the differential gain. Four segments model the
* distributed substrate capacitance of the meander.
XRp1 outp rp1 VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRp2 rp1  rp2 VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRp3 rp2  rp3 VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRp4 rp3  cm  VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRr1 outr rr1 VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRr2 rr1  rr2 VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRr3 rr2  rr3 VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRr4 rr3  cm  VSSA sky130_fd_pr__res_high_po w=0.35 l=200


* level shift: current into cm drops the outputs below the load gates
XMsh cm VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output offset storage, 40 fF each
* ----------------------------------------------------------------------------
XCsp outr DECP sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCsn outp DECN sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* latch-side clamps to VCML
XSdpn DECP AZO  VCML VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSdpp DECP azob VCML VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSdnn DECN AZO  VCML VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSdnp DECN azob VCML VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Clamp drivers
* ----------------------------------------------------------------------------
XMain azib AZI VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMaip azib AZI VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMaon azob AZO VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMaop azob AZO VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends preamp
