* ============================================================================
* column_load.spice  lumped load of the row's other columns
* ============================================================================
* Not a part of the IP. The benches hang this on the ramp line and the latch
* clock so that the ramp generator sees 128 columns: 124 beside the IP's four
* by default, fewer where a bench carries more real columns.

.subckt column_load RAMP LCLK AZI PIXL VCMI VDDA VSSA columns=124

* ----------------------------------------------------------------------------
* Column values
* ----------------------------------------------------------------------------
* Update these with the comparator's sizes.
.param col_c     = 200f
.param col_cgate = 25f
.param col_lclk  = 4f
.param lclk_line = 0.3p

* side of a square MIM, 2 fF/um2 at tt over the drawn side plus 0.15 um
.param side_c     = {sqrt(columns*col_c/2f) - 0.15}
.param side_cgate = {sqrt(columns*col_cgate/2f) - 0.15}
.param side_lclk  = {sqrt((columns*col_lclk + lclk_line)/2f) - 0.15}

* ----------------------------------------------------------------------------
* Ramp line, 60 ohm as a pi
* ----------------------------------------------------------------------------
Rline RAMP far  60
Cnear RAMP VSSA 0.3p
Cfar  far  VSSA 0.3p

* ----------------------------------------------------------------------------
* Summing gates, lumped
* ----------------------------------------------------------------------------
* During auto-zero the clamps hold the gate node, so RAMP sees C a column
* (24.8 pF for 124). During the ramp it sees C in series with C + Cgate
* (13.1 pF for 124).
* The bench steps PIXL with the row's pixels at transfer.
XCr far  gate sky130_fd_pr__cap_mim_m3_1 w={side_c} l={side_c}
XCp PIXL gate sky130_fd_pr__cap_mim_m3_1 w={side_c} l={side_c}
XCg gate VSSA sky130_fd_pr__cap_mim_m3_1 w={side_cgate} l={side_cgate}

* clamps to VCMI, transmission gates because VCMI lies between 0.8 and 1.2 V
XSwn gate AZI  VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={columns} ad=0.12 as=0.12 pd=1.42 ps=1.42
XSwp gate azib VCMI VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={columns} ad=0.12 as=0.12 pd=1.42 ps=1.42
XIn  azib AZI  VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
XIp  azib AZI  VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* ----------------------------------------------------------------------------
* Latch clock
* ----------------------------------------------------------------------------
* One column's LCLK pin is the NOR input pair of its latch, nfet 0.42/0.15
* and pfet 1.68/0.15. That is 0.32 um2 of gate, 2.6 fF at 8.3 fF/um2, and
* with the overlap of both devices about 4 fF. 124 pins and 0.3 pF of line
* give 0.8 pF.
XCk LCLK VSSA sky130_fd_pr__cap_mim_m3_1 w={side_lclk} l={side_lclk}
.ends column_load

* ============================================================================
* Bias lines of the other columns
* ============================================================================
* Each column hangs its first- and second-stage tails (15 VBP units,
* pfet 2.8/2.8, about 1 pF of gate to VDDA) on VBP, its latch tail (nfet
* 5.4/2) on VBN, the sources of three gate-clamp pairs on VCMI and of two
* output-clamp pairs on VCML. The summing-gate clamp pair of each column is
* already in column_load. Each line runs 2.56 mm past the row; the whole
* load sits at its far end behind the line, which is the slower case.
.subckt column_bias_load VBP VBN VCMI VCML VBPFAR VDDA VSSA columns=124

* metal 2, 1 um wide, 0.125 ohm/sq over 2.56 mm, as two pi sections
Rbp1 VBP  bp1    160
Rbp2 bp1  VBPFAR 160
Rbn1 VBN  bn1    160
Rbn2 bn1  bnfar  160
Rcm1 VCMI cm1    160
Rcm2 cm1  cmfar  160
Rcl1 VCML cl1    160
Rcl2 cl1  clfar  160

* tail gates as MOS capacitors, channel ends on their own supply
XTbp VDDA VBPFAR VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.8 l=2.8 m={15*columns} ad=0.81 as=0.81 pd=6.18 ps=6.18
XTbn VSSA bnfar  VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.4 l=2   m={columns}    ad=1.57 as=1.57 pd=11.4 ps=11.4

* clamp sources, both ends of an off device on the line
XJin cmfar VSSA cmfar VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={1.5*columns} ad=0.12 as=0.12 pd=1.42 ps=1.42
XJip cmfar VDDA cmfar VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={1.5*columns} ad=0.12 as=0.12 pd=1.42 ps=1.42
XJon clfar VSSA clfar VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m={columns}     ad=0.12 as=0.12 pd=1.42 ps=1.42
XJop clfar VDDA clfar VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m={columns}     ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends column_bias_load
