* ============================================================================
* column_array4.spice  four abutted columns on shared lines
* ============================================================================
.include column.spice

.subckt column_array4 VDDA VSSA PIX0 PIX1 PIX2 PIX3 RAMP AZI AZM AZO LCLK SR_RST
+ VBP VBN VCMI VCML TRIP0 TRIP1 TRIP2 TRIP3

Xcol0 VDDA VSSA PIX0 RAMP AZI AZM AZO LCLK SR_RST VBP VBN VCMI VCML TRIP0 column
Xcol1 VDDA VSSA PIX1 RAMP AZI AZM AZO LCLK SR_RST VBP VBN VCMI VCML TRIP1 column
Xcol2 VDDA VSSA PIX2 RAMP AZI AZM AZO LCLK SR_RST VBP VBN VCMI VCML TRIP2 column
Xcol3 VDDA VSSA PIX3 RAMP AZI AZM AZO LCLK SR_RST VBP VBN VCMI VCML TRIP3 column
.ends column_array4
