* ============================================================================
* column.spice  one comparator column
* ============================================================================
.include preamp.spice
.include latch.spice
.include sr_latch.spice

.subckt column VDDA VSSA PIX RAMP AZI AZM AZO LCLK SR_RST VBP VBN VCMI VCML TRIP

Xpre VDDA VSSA PIX RAMP AZI AZM AZO VBP VCMI VCML decp decn preamp

* HOLD on AZO keeps the latch in reset while the output clamps open
Xlat VDDA VSSA decp decn LCLK AZO VBN qp qn latch

Xsr  VDDA VSSA qp qn SR_RST TRIP sr_latch
.ends column
