* ============================================================================
* ramp_buffer.spice  gain-of-two ramp line driver with full-scale trim
* ============================================================================
* RAMP = VIN (1 + Rtop/Rbottom) about VSSA. The inverting input is taken from
* one of 64 taps in the middle of the feedback divider, so the trim tree
* carries no DC current and the ratio is set by resistors of one width.

* ----------------------------------------------------------------------------
* Trim tree, one level a cell
* ----------------------------------------------------------------------------
* Every divider resistor is w=4. A trim segment is one w=4 l=0.5 unit
* (143.9 ohm at tt), 1/2480 of the divider, worth 0.8 mV of full scale.
* S0 picks the lower child (BOT side) and S1 the upper one.

.subckt ramp_trim2 BOT TOP OUT S0 S1 VSSA
XR0 tap1 BOT VSSA sky130_fd_pr__res_high_po w=4 l=0.5
XR1 TOP tap1 VSSA sky130_fd_pr__res_high_po w=4 l=0.5
XS0 OUT S0 BOT  VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS1 OUT S1 tap1 VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends ramp_trim2

.subckt ramp_trim4 BOT TOP OUT S0 S1 N0 P0 VSSA
X0 BOT mid a N0 P0 VSSA ramp_trim2
X1 mid TOP b N0 P0 VSSA ramp_trim2
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends ramp_trim4

.subckt ramp_trim8 BOT TOP OUT S0 S1 N1 P1 N0 P0 VSSA
X0 BOT mid a N1 P1 N0 P0 VSSA ramp_trim4
X1 mid TOP b N1 P1 N0 P0 VSSA ramp_trim4
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends ramp_trim8

.subckt ramp_trim16 BOT TOP OUT S0 S1 N2 P2 N1 P1 N0 P0 VSSA
X0 BOT mid a N2 P2 N1 P1 N0 P0 VSSA ramp_trim8
X1 mid TOP b N2 P2 N1 P1 N0 P0 VSSA ramp_trim8
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends ramp_trim16

.subckt ramp_trim32 BOT TOP OUT S0 S1 N3 P3 N2 P2 N1 P1 N0 P0 VSSA
X0 BOT mid a N3 P3 N2 P2 N1 P1 N0 P0 VSSA ramp_trim16
X1 mid TOP b N3 P3 N2 P2 N1 P1 N0 P0 VSSA ramp_trim16
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends ramp_trim32

.subckt ramp_trim64 BOT TOP OUT S0 S1 N4 P4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA
X0 BOT mid a N4 P4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA ramp_trim32
X1 mid TOP b N4 P4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA ramp_trim32
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends ramp_trim64

* ----------------------------------------------------------------------------
* Feedback network
* ----------------------------------------------------------------------------
* Trim code k selects tap 63 - k, which sits 1209 + (63 - k) units above
* VSSA out of 2480. Code 32 is then exactly half of the divider whatever the
* sheet resistance, and full scale rises by one step a code.

.subckt ramp_feedback VDDA VSSA OUT FB T5 T4 T3 T2 T1 T0

* Divider ends, 1208 units each (173.8 kohm at tt). XRT sits in an n-well
* tied to OUT, so that its poly capacitance lies across it as that of XRB
* lies across XRB, and the fast ratio of the divider holds at every corner.
XRT OUT hi   OUT  sky130_fd_pr__res_high_po w=4 l=2137.4
XRU lo  bot  VSSA sky130_fd_pr__res_high_po w=4 l=0.5
XRB bot VSSA VSSA sky130_fd_pr__res_high_po w=4 l=2137.4

* true bits select the lower child, so the code counts taps downwards
Xtree lo hi FB T5 t5b T4 t4b T3 t3b T2 t2b T1 t1b T0 t0b VSSA ramp_trim64

* MIM capacitors across the divider ends, in the resistor ratio. XCB is
* short by the trim string, XRU and the tree junctions on the lower side.
XCT OUT hi   sky130_fd_pr__cap_mim_m3_1 w=38.1 l=38.1
XCB bot VSSA sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7

* A second MIM divider at the inverting gate, about 2 pF a side, so that the
* tree resistance sets no pole there. The trim string between the end
* capacitors is not bypassed, and with 0.5 pF a side the taps far from code
* 32 put a doublet at 3 to 15 MHz into the loop. C2 is short by the gate and
* tree junctions.
XC1 OUT FB sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XC2 FB VSSA sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2

* trim complements
XN5 t5b T5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP5 t5b T5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4 t4b T4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP4 t4b T4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3 t3b T3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 t3b T3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 t2b T2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 t2b T2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 t1b T1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 t1b T1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN0 t0b T0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0 t0b T0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ramp_feedback

* ----------------------------------------------------------------------------
* Two-stage Miller amplifier
* ----------------------------------------------------------------------------
.subckt ramp_amp VDDA VSSA IBIAS INP INN OUT

* bias, 10 uA in at IBIAS
XB0 IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1 pb    IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 pb    pb    VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.3

* tail, 50 uA
XT  tail  pb    VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.4 pd=46 ps=51

* lvt input pair, n-well on VDDA
XP1 x1 INN tail VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=37 ps=46
XP2 x2 INP tail VDDA sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=37 ps=46

* lvt mirror, a 1:7.2 replica of XN6 at the same length and current density,
* so that x1 equals x2 at balance. Keep the two in ratio when either is
* resized. Near VIN = 0.15 V the pair is close to triode and its output
* conductance changes steeply with VIN, so any difference between x1 and x2
* becomes an offset that follows the ramp level and bows the ramp (0.86 LSB
* at code 128 and ff_hot with an l=1 mirror, x2 then 23 mV above x1).
XN3 x1 x1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.5 nf=4 ad=1.81 as=2.25 pd=14.4 ps=18.1
XN4 x2 x1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.5 nf=4 ad=1.81 as=2.25 pd=14.4 ps=18.1

* output stage, 180 uA, weak inversion to keep Vdsat near 0.1 V at RAMP = 0.3 V
XN6 OUT x2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=90 l=0.5 nf=18 ad=13.1 as=13.8 pd=100 ps=106
XP7 OUT pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=144 l=1 nf=36 ad=20.9 as=21.5 pd=161 ps=167

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* Miller capacitor with a zero resistor far above 1/gm of the output stage.
* The zero then sits below the crossover, and the output pole of the column
* load sets the slope there, so one network holds its margin with both the
* ramp load (14 pF) and the auto-zero load (25.6 pF).
XRZ x2 cz  VSSA sky130_fd_pr__res_high_po w=1 l=40
XCC cz OUT sky130_fd_pr__cap_mim_m3_1 w=19 l=19
.ends ramp_amp

* ----------------------------------------------------------------------------
* Output resistor
* ----------------------------------------------------------------------------
* 40 ohm outside the feedback, between the divider's tap and the row, sets
* a zero with the column load near 200 MHz. The margin at ss_cold needs it,
* because the row's line alone puts the columns behind only about 20 ohm
* (58.9 degrees without it). No DC current flows through it.
.subckt ramp_output OUT RAMP
XRo OUT RAMP sky130_fd_pr__res_generic_po w=6 l=5
.ends ramp_output

* ----------------------------------------------------------------------------
* Buffer
* ----------------------------------------------------------------------------
.subckt ramp_buffer VDDA VSSA IBIAS VIN RAMP T5 T4 T3 T2 T1 T0
Xamp VDDA VSSA IBIAS VIN fb out ramp_amp
Xfb  VDDA VSSA out fb T5 T4 T3 T2 T1 T0 ramp_feedback
Xout out RAMP ramp_output
.ends ramp_buffer
