* ============================================================================
* slope_adc.spice  ramp generator and four columns on one ramp
* ============================================================================
.include ramp_gen.spice
.include column.spice

.subckt slope_adc VDDA VSSA VREFHI VREFLO CLK G7 G6 G5 G4 G3 G2 G1 G0
+ T5 T4 T3 T2 T1 T0 AZI AZM AZO SR_RST PIX3 PIX2 PIX1 PIX0 TRIP3 TRIP2 TRIP1 TRIP0
+ RAMP LCLK RAMPC LCLKC VBP VBN VCMI VCML

* ----------------------------------------------------------------------------
* Ramp generator
* ----------------------------------------------------------------------------
Xramp VDDA VSSA VREFHI VREFLO CLK G7 G6 G5 G4 G3 G2 G1 G0 T5 T4 T3 T2 T1 T0
+ RAMP LCLK VBP VBN VCMI VCML ramp_gen

* ----------------------------------------------------------------------------
* Columns
* ----------------------------------------------------------------------------
Xcol0 VDDA VSSA PIX0 ramp0 AZI AZM AZO lclk0 SR_RST vbp0 vbn0 vcmi0 vcml0 TRIP0 column
Xcol1 VDDA VSSA PIX1 ramp1 AZI AZM AZO lclk1 SR_RST vbp1 vbn1 vcmi1 vcml1 TRIP1 column
Xcol2 VDDA VSSA PIX2 ramp2 AZI AZM AZO lclk2 SR_RST vbp2 vbn2 vcmi2 vcml2 TRIP2 column
Xcol3 VDDA VSSA PIX3 ramp3 AZI AZM AZO lclk3 SR_RST vbp3 vbn3 vcmi3 vcml3 TRIP3 column

* ----------------------------------------------------------------------------
* Tracks across the four strips, one 20 um column a segment
* ----------------------------------------------------------------------------
* RAMP and LCLK reach the columns from the row at RAMPC and LCLKC, the bias
* lines from the ramp generator. Only the tracks' resistance is placed
* here, as the kit's res_generic_m3 (0.046 ohm/sq at tt, combined models):
* each column's extracted cells already hold the capacitance of their own
* 20 um of track.

* RAMP, met3 2.0 um, 20 um a column: 0.47 ohm
Rr0 RAMPC ramp0 sky130_fd_pr__res_generic_m3 w=2.0 l=20
Rr1 ramp0 ramp1 sky130_fd_pr__res_generic_m3 w=2.0 l=20
Rr2 ramp1 ramp2 sky130_fd_pr__res_generic_m3 w=2.0 l=20
Rr3 ramp2 ramp3 sky130_fd_pr__res_generic_m3 w=2.0 l=20

* LCLK, met3 1.0 um, 20 um a column: 0.94 ohm
Rk0 LCLKC lclk0 sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rk1 lclk0 lclk1 sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rk2 lclk1 lclk2 sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rk3 lclk2 lclk3 sky130_fd_pr__res_generic_m3 w=1.0 l=20

* VBP, VBN, VCMI, VCML, met3 1.0 um, 20 um a column: 0.94 ohm
Rbp0 VBP   vbp0  sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rbp1 vbp0  vbp1  sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rbp2 vbp1  vbp2  sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rbp3 vbp2  vbp3  sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rbn0 VBN   vbn0  sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rbn1 vbn0  vbn1  sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rbn2 vbn1  vbn2  sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rbn3 vbn2  vbn3  sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rcm0 VCMI  vcmi0 sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rcm1 vcmi0 vcmi1 sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rcm2 vcmi1 vcmi2 sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rcm3 vcmi2 vcmi3 sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rcl0 VCML  vcml0 sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rcl1 vcml0 vcml1 sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rcl2 vcml1 vcml2 sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rcl3 vcml2 vcml3 sky130_fd_pr__res_generic_m3 w=1.0 l=20
.ends slope_adc
