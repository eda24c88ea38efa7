* ============================================================================
* ramp_gen.spice  ramp generator with bias and latch clock
* ============================================================================
.include bias_gen.spice
.include ramp_dac.spice
.include ramp_buffer.spice
.include clock_buffer.spice

.subckt ramp_gen VDDA VSSA VREFHI VREFLO CLK G7 G6 G5 G4 G3 G2 G1 G0
+ T5 T4 T3 T2 T1 T0 RAMP LCLK VBP VBN VCMI VCML

Xbias VDDA VSSA ibuf VBP VBN VCMI VCML bias_gen

Xdac VDDA VSSA VREFHI VREFLO G7 G6 G5 G4 G3 G2 G1 G0 vdac ramp_dac

* The compensation holds its margin with the columns both clamped and
* released, so the buffer needs no auto-zero input.
Xbuf VDDA VSSA ibuf vdac RAMP T5 T4 T3 T2 T1 T0 ramp_buffer

Xclk VDDA VSSA CLK LCLK clock_buffer
.ends ramp_gen
