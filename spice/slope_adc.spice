* ============================================================================
* slope_adc.spice  ramp generator and four columns on one ramp
* ============================================================================
.include ramp_gen.spice
.include column.spice

.subckt slope_adc VDDA VSSA VREFHI VREFLO CLK G7 G6 G5 G4 G3 G2 G1 G0
+ T5 T4 T3 T2 T1 T0 AZI AZM AZO SR_RST PIX3 PIX2 PIX1 PIX0 TRIP3 TRIP2 TRIP1 TRIP0
+ RAMP LCLK VBP VBN VCMI VCML

* ----------------------------------------------------------------------------
* Ramp generator
* ----------------------------------------------------------------------------
Xramp VDDA VSSA VREFHI VREFLO CLK G7 G6 G5 G4 G3 G2 G1 G0 T5 T4 T3 T2 T1 T0
+ RAMP LCLK VBP VBN VCMI VCML ramp_gen

* ----------------------------------------------------------------------------
* Columns
* ----------------------------------------------------------------------------
Xcol0 VDDA VSSA PIX0 ramp0 AZI AZM AZO lclk0 SR_RST VBP VBN VCMI VCML TRIP0 column
Xcol1 VDDA VSSA PIX1 ramp1 AZI AZM AZO lclk1 SR_RST VBP VBN VCMI VCML TRIP1 column
Xcol2 VDDA VSSA PIX2 ramp2 AZI AZM AZO lclk2 SR_RST VBP VBN VCMI VCML TRIP2 column
Xcol3 VDDA VSSA PIX3 ramp3 AZI AZM AZO lclk3 SR_RST VBP VBN VCMI VCML TRIP3 column

* ----------------------------------------------------------------------------
* Estimated wiring, one 20 um column pitch a segment
* ----------------------------------------------------------------------------
* Metal 3 at about 0.1 ohm/um and 0.2 fF/um; the lines leave the ramp
* generator at RAMP and LCLK and pass the four columns in turn.
Rr0 RAMP  ramp0 2
Rr1 ramp0 ramp1 2
Rr2 ramp1 ramp2 2
Rr3 ramp2 ramp3 2
Cr0 ramp0 VSSA 4f
Cr1 ramp1 VSSA 4f
Cr2 ramp2 VSSA 4f
Cr3 ramp3 VSSA 4f
Rk0 LCLK  lclk0 2
Rk1 lclk0 lclk1 2
Rk2 lclk1 lclk2 2
Rk3 lclk2 lclk3 2
Ck0 lclk0 VSSA 4f
Ck1 lclk1 VSSA 4f
Ck2 lclk2 VSSA 4f
Ck3 lclk3 VSSA 4f
.ends slope_adc
