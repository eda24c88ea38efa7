* ============================================================================
* preamp.spice  summing-input two-stage auto-zeroed preamplifier
* ============================================================================
.subckt preamp VDDA VSSA PIX RAMP AZI AZM AZO VBP VCMI VCML DECP DECN

* ----------------------------------------------------------------------------
* Summing and reference capacitors, 200 fF each
* ----------------------------------------------------------------------------
* The reference gate carries two units to VSSA, so that the four units can
* be drawn as one common-centroid group and both gates see the same load.
* Each unit is 3.3 um by 29.4 um. Its area is that of a 9.85 um square
* (97 um2), which keeps its value and mismatch, and the four units stand
* side by side across the 20 um column with the summing units in the middle.
XCpix  PIX  gsum sky130_fd_pr__cap_mim_m3_1 w=3.3 l=29.4
XCramp RAMP gsum sky130_fd_pr__cap_mim_m3_1 w=3.3 l=29.4
XCref1 VSSA gref sky130_fd_pr__cap_mim_m3_1 w=3.3 l=29.4
XCref2 VSSA gref sky130_fd_pr__cap_mim_m3_1 w=3.3 l=29.4

* gate clamps to VCMI
XSsn gsum AZI  VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSsp gsum azib VCMI VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSrn gref AZI  VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSrp gref azib VCMI VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* tail, eight VBP units sharing one mismatch draw
XM1t  s1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.8 l=2.8 m=8 ad=0.81 as=0.81 pd=6.18 ps=6.18

* lvt pair near weak inversion, 19 um2 a side, so that its 3-sigma offset
* times the stage gain (about 100 mV) stays in the linear range
XM1s o1s gsum s1 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=1.2 nf=4 ad=2.32 as=3.48 pd=18.3 ps=25.9
XM1r o1r gref s1 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=1.2 nf=4 ad=2.32 as=3.48 pd=18.3 ps=25.9

* Loads held at their own common mode by the resistor midpoint. The lvt
* threshold leaves the pair 0.4 V of drain-source voltage at ss_hot, where
* the standard nfet squeezed it into triode in low-VCMI mismatch samples.
* The length keeps their noise current down.
XM1ls o1s c1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XM1lr o1r c1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* 240 kohm a side sets the stage gain
XR1s1 o1s r1s VSSA sky130_fd_pr__res_high_po w=0.35 l=120
XR1s2 r1s c1  VSSA sky130_fd_pr__res_high_po w=0.35 l=120
XR1r1 o1r r1r VSSA sky130_fd_pr__res_high_po w=0.35 l=120
XR1r2 r1r c1  VSSA sky130_fd_pr__res_high_po w=0.35 l=120

* ----------------------------------------------------------------------------
* First storage, 100 fF each
* ----------------------------------------------------------------------------
XC1s o1s g2s sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC1r o1r g2r sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

XS2sn g2s AZM  VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2sp g2s azmb VCMI VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2rn g2r AZM  VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2rp g2r azmb VCMI VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* tail, seven VBP units
XM2t  s2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.8 l=2.8 m=7 ad=0.81 as=0.81 pd=6.18 ps=6.18

* short pair, whose gate capacitance loads the first storage little
XM2s o2s g2s s2 VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32
XM2r o2r g2r s2 VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.6 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32

* Cross-coupled 4 fF units neutralise the gate-drain capacitance of the
* pair and of its wiring, which the stage gain multiplies onto the first
* storage node. Larger units over-neutralise, and the capacitive positive
* feedback raises the gain and its spread.
XCns g2s o2r sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XCnr g2r o2s sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

XM2ls o2s c2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1.5 l=5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XM2lr o2r c2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1.5 l=5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* 220 kohm a side, a little below the first stage, which keeps the output
* time constant under 10 ns at ss_hot
XR2s1 o2s r2s VSSA sky130_fd_pr__res_high_po w=0.35 l=110
XR2s2 r2s c2  VSSA sky130_fd_pr__res_high_po w=0.35 l=110
XR2r1 o2r r2r VSSA sky130_fd_pr__res_high_po w=0.35 l=110
XR2r2 r2r c2  VSSA sky130_fd_pr__res_high_po w=0.35 l=110

* ----------------------------------------------------------------------------
* Output storage, 100 fF each
* ----------------------------------------------------------------------------
* A rising summing gate lowers o1s, raises o2s and so raises DECP.
XC2s o2s DECP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC2r o2r DECN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

XS3pn DECP AZO  VCML VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3pp DECP azob VCML VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3nn DECN AZO  VCML VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3np DECN azob VCML VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Clamp drivers
* ----------------------------------------------------------------------------
XMain azib AZI VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMaip azib AZI VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMamn azmb AZM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMamp azmb AZM VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMaon azob AZO VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMaop azob AZO VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends preamp
