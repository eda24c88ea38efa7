* ============================================================================
* ramp_dac.spice  res_high_po string DAC with a Gray-coded NMOS tree
* ============================================================================
* The string holds 512 equal units from VREFLO up to VREFHI, and code 0 is
* tapped at VREFLO, so the ramp rises with the code. Codes 0 to 127 tap every
* unit, 128 to 191 every second and 192 to 255 every fourth unit, and the
* last four units above code 255 are never tapped. A wider step is always
* that many units in series, never a longer resistor, because the head
* resistance of res_high_po has no temperature coefficient.
*
* The tree is addressed in reflected Gray code. At every level the second
* child gets its select pair swapped, so one level switches per code step and
* the branch that is switched in already sits on the adjacent tap.

* ----------------------------------------------------------------------------
* String unit
* ----------------------------------------------------------------------------
* w=8 l=0.5 is 72.7 ohm at tt, 37.2 kohm for the string and 13.4 uA
.subckt dac_unit A B VSSA
XR A B VSSA sky130_fd_pr__res_high_po w=8 l=0.5
.ends dac_unit

* ----------------------------------------------------------------------------
* Two-tap cells, one a pitch
* ----------------------------------------------------------------------------
* LO is the cell's first tap and the low end of its string. HI is the first
* tap of the next cell up.
.subckt dac2_p1 LO HI OUT S0 S1 VSSA
XU0 LO  tap VSSA dac_unit
XU1 tap HI  VSSA dac_unit
XS0 OUT S0 LO VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 tap VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac2_p1

.subckt dac2_p2 LO HI OUT S0 S1 VSSA
XU0 LO  u1  VSSA dac_unit
XU1 u1  tap VSSA dac_unit
XU2 tap u3  VSSA dac_unit
XU3 u3  HI  VSSA dac_unit
XS0 OUT S0 LO VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 tap VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac2_p2

.subckt dac2_p4 LO HI OUT S0 S1 VSSA
XU0 LO  u1  VSSA dac_unit
XU1 u1  u2  VSSA dac_unit
XU2 u2  u3  VSSA dac_unit
XU3 u3  tap VSSA dac_unit
XU4 tap u5  VSSA dac_unit
XU5 u5  u6  VSSA dac_unit
XU6 u6  u7  VSSA dac_unit
XU7 u7  HI  VSSA dac_unit
XS0 OUT S0 LO VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 tap VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac2_p4

* ----------------------------------------------------------------------------
* Level cells
* ----------------------------------------------------------------------------
* S0 and S1 pick the lower and the upper child. Nj and Pj carry Gray bit j
* complemented and true, and each cell hands its second child that pair
* swapped.

.subckt dac4_p1 LO HI OUT S0 S1 N0 P0 VSSA
X0 LO mid a N0 P0 VSSA dac2_p1
X1 mid HI b P0 N0 VSSA dac2_p1
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac4_p1

.subckt dac8_p1 LO HI OUT S0 S1 N1 P1 N0 P0 VSSA
X0 LO mid a N1 P1 N0 P0 VSSA dac4_p1
X1 mid HI b P1 N1 N0 P0 VSSA dac4_p1
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac8_p1

.subckt dac16_p1 LO HI OUT S0 S1 N2 P2 N1 P1 N0 P0 VSSA
X0 LO mid a N2 P2 N1 P1 N0 P0 VSSA dac8_p1
X1 mid HI b P2 N2 N1 P1 N0 P0 VSSA dac8_p1
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac16_p1

.subckt dac32_p1 LO HI OUT S0 S1 N3 P3 N2 P2 N1 P1 N0 P0 VSSA
X0 LO mid a N3 P3 N2 P2 N1 P1 N0 P0 VSSA dac16_p1
X1 mid HI b P3 N3 N2 P2 N1 P1 N0 P0 VSSA dac16_p1
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac32_p1

.subckt dac64_p1 LO HI OUT S0 S1 N4 P4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA
X0 LO mid a N4 P4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA dac32_p1
X1 mid HI b P4 N4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA dac32_p1
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac64_p1

.subckt dac128_p1 LO HI OUT S0 S1 N5 P5 N4 P4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA
X0 LO mid a N5 P5 N4 P4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA dac64_p1
X1 mid HI b P5 N5 N4 P4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA dac64_p1
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac128_p1

.subckt dac4_p2 LO HI OUT S0 S1 N0 P0 VSSA
X0 LO mid a N0 P0 VSSA dac2_p2
X1 mid HI b P0 N0 VSSA dac2_p2
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac4_p2

.subckt dac8_p2 LO HI OUT S0 S1 N1 P1 N0 P0 VSSA
X0 LO mid a N1 P1 N0 P0 VSSA dac4_p2
X1 mid HI b P1 N1 N0 P0 VSSA dac4_p2
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac8_p2

.subckt dac16_p2 LO HI OUT S0 S1 N2 P2 N1 P1 N0 P0 VSSA
X0 LO mid a N2 P2 N1 P1 N0 P0 VSSA dac8_p2
X1 mid HI b P2 N2 N1 P1 N0 P0 VSSA dac8_p2
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac16_p2

.subckt dac32_p2 LO HI OUT S0 S1 N3 P3 N2 P2 N1 P1 N0 P0 VSSA
X0 LO mid a N3 P3 N2 P2 N1 P1 N0 P0 VSSA dac16_p2
X1 mid HI b P3 N3 N2 P2 N1 P1 N0 P0 VSSA dac16_p2
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac32_p2

.subckt dac64_p2 LO HI OUT S0 S1 N4 P4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA
X0 LO mid a N4 P4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA dac32_p2
X1 mid HI b P4 N4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA dac32_p2
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac64_p2

.subckt dac4_p4 LO HI OUT S0 S1 N0 P0 VSSA
X0 LO mid a N0 P0 VSSA dac2_p4
X1 mid HI b P0 N0 VSSA dac2_p4
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac4_p4

.subckt dac8_p4 LO HI OUT S0 S1 N1 P1 N0 P0 VSSA
X0 LO mid a N1 P1 N0 P0 VSSA dac4_p4
X1 mid HI b P1 N1 N0 P0 VSSA dac4_p4
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac8_p4

.subckt dac16_p4 LO HI OUT S0 S1 N2 P2 N1 P1 N0 P0 VSSA
X0 LO mid a N2 P2 N1 P1 N0 P0 VSSA dac8_p4
X1 mid HI b P2 N2 N1 P1 N0 P0 VSSA dac8_p4
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac16_p4

.subckt dac32_p4 LO HI OUT S0 S1 N3 P3 N2 P2 N1 P1 N0 P0 VSSA
X0 LO mid a N3 P3 N2 P2 N1 P1 N0 P0 VSSA dac16_p4
X1 mid HI b P3 N3 N2 P2 N1 P1 N0 P0 VSSA dac16_p4
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac32_p4

.subckt dac64_p4 LO HI OUT S0 S1 N4 P4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA
X0 LO mid a N4 P4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA dac32_p4
X1 mid HI b P4 N4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA dac32_p4
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac64_p4

* ----------------------------------------------------------------------------
* Upper half of the tree, codes 128 to 255
* ----------------------------------------------------------------------------
.subckt dac128_hi LO HI OUT S0 S1 N5 P5 N4 P4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA
X0 LO mid a N5 P5 N4 P4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA dac64_p2
X1 mid HI b P5 N5 N4 P4 N3 P3 N2 P2 N1 P1 N0 P0 VSSA dac64_p4
XS0 OUT S0 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 OUT S1 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac128_hi

* ----------------------------------------------------------------------------
* Code driver
* ----------------------------------------------------------------------------
* The driver makes before it breaks on both edges of G. N and P come from a
* cross-coupled NAND pair, so each line can fall only once the other line
* has risen past the NAND's threshold, while the line that turns on is
* pulled up at once by the pin or its inverter. Both select lines of the
* level are therefore high together on every edge, which joins the taps of
* codes c and c+1 through two switches and never leaves the branch floating.
.subckt dac_driver VDDA VSSA G N P
* pin inverter
XNI gb G  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPI gb G  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.42 ps=2.42

* N = not (G and P)
* The lines of bits 2 to 7 are light, so the feedback NMOS is long to hold
* the falling line up for about 0.1 ns after the rising one at ff_hot.
XNNG N  G  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNPF N  P  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNNF N  P  sn   VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XNNS sn G  VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P = not (not G and N)
XPPG P  gb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPPF P  N  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPNF P  N  sp   VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XPNS sp gb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dac_driver

* bits 0 and 1 switch 128 and 64 gate pairs, about 0.25 pF a line
.subckt dac_driver_wide VDDA VSSA G N P
* pin inverter
XNI gb G  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPI gb G  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* N = not (G and P)
XNNG N  G  VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XNPF N  P  VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XNNF N  P  sn   VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XNNS sn G  VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* P = not (not G and N)
XPPG P  gb VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XPPF P  N  VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XPNF P  N  sp   VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XPNS sp gb VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends dac_driver_wide

* ----------------------------------------------------------------------------
* DAC
* ----------------------------------------------------------------------------
.subckt ramp_dac VDDA VSSA VREFHI VREFLO G7 G6 G5 G4 G3 G2 G1 G0 VDAC

Xd7 VDDA VSSA G7 n7 p7 dac_driver
Xd6 VDDA VSSA G6 n6 p6 dac_driver
Xd5 VDDA VSSA G5 n5 p5 dac_driver
Xd4 VDDA VSSA G4 n4 p4 dac_driver
Xd3 VDDA VSSA G3 n3 p3 dac_driver
Xd2 VDDA VSSA G2 n2 p2 dac_driver
Xd1 VDDA VSSA G1 n1 p1 dac_driver_wide
Xd0 VDDA VSSA G0 n0 p0 dac_driver_wide

* codes 0 to 127 below, 128 to 255 above; code 128 is the shared tap
Xlower VREFLO mid a n6 p6 n5 p5 n4 p4 n3 p3 n2 p2 n1 p1 n0 p0 VSSA dac128_p1
Xupper mid VREFHI b p6 n6 n5 p5 n4 p4 n3 p3 n2 p2 n1 p1 n0 p0 VSSA dac128_hi
XS0 VDAC n7 a VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 VDAC p7 b VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ramp_dac

