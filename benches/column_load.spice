* ============================================================================
* column_load.spice  lumped load of 124 columns on RAMP and LCLK
* ============================================================================
* Not a part of the IP. The whole-circuit benches hang this on the ramp line
* and the latch clock so that the ramp generator sees 128 columns.

.subckt column_load RAMP LCLK AZI VCMI VSSA

* line, 60 ohm split as a pi
Rline RAMP far 60
Cnear RAMP VSSA 0.3p
Cfar  far  VSSA 0.3p

* coupling capacitors, 124 x 100 fF in one MIM plate
XCc far gate sky130_fd_pr__cap_mim_m3_1 w=78.7 l=78.7
* gate nodes, sized so that each column shows 40 fF once the clamps open
XCg gate VSSA sky130_fd_pr__cap_mim_m3_1 w=64.2 l=64.2

* auto-zero clamps of 124 columns
XSw gate AZI VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=124 ad=0.24 as=0.24 pd=2.26 ps=2.26

* latch clock: 124 column clock inputs and 1.5 mm of line
XCk LCLK VSSA sky130_fd_pr__cap_mim_m3_1 w=36 l=36
.ends column_load
