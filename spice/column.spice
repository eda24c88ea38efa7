* ============================================================================
* column.spice  one comparator column
* ============================================================================
.include preamp.spice
.include latch.spice
.include sr_latch.spice

.subckt column VDDA VSSA PIX RAMP AZI AZO LCLK SR_RST VBP VBN VCMI VCML TRIP

Xpre VDDA VSSA PIX RAMP AZI AZO VBP VCMI VCML decp decn preamp

Xlat VDDA VSSA decp decn LCLK AZO VBN qp qn latch

Xsr  VDDA VSSA qp qn SR_RST TRIP sr_latch
.ends column
