* ============================================================================
* column_load.spice  lumped load of 124 columns on RAMP and LCLK
* ============================================================================
* Not a part of the IP. The whole-circuit benches hang this on the ramp line
* and the latch clock so that the ramp generator sees 128 columns.

.subckt column_load RAMP LCLK AZI VCMI VDDA VSSA

* line, 60 ohm split as a pi
Rline RAMP far 60
Cnear RAMP VSSA 0.3p
Cfar  far  VSSA 0.3p

* coupling capacitors, 124 x 100 fF in one MIM plate
XCc far gate sky130_fd_pr__cap_mim_m3_1 w=78.7 l=78.7
* gate nodes, sized so that each column shows 40 fF once the clamps open
XCg gate VSSA sky130_fd_pr__cap_mim_m3_1 w=64.2 l=64.2

* auto-zero clamps of 124 columns, transmission gates because VCMI lies
* between 0.8 and 1.2 V
XSwn gate AZI  VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=124 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSwp gate azib VCMI VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=124 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIn  azib AZI  VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
XIp  azib AZI  VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* latch clock: 124 column clock inputs and 1.5 mm of line
XCk LCLK VSSA sky130_fd_pr__cap_mim_m3_1 w=36 l=36
.ends column_load
