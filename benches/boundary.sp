boundary: decision levels at both slope boundaries from the latch inputs
* ============================================================================
* boundary.sp  decision levels at the slope boundaries
* ============================================================================
.include ../spice/slope_adc.spice
.include ../spice/column.spice
.include column_load.spice
.include logic_cosim.spice

* ----------------------------------------------------------------------------
* Frame timing and pixel levels
* ----------------------------------------------------------------------------
.param tclk   = 50n
.param tframe = 110n
.param tstep  = {tframe + 33*tclk}
.param lsb    = {1.0/512}
.param preset = 1.30

* four columns on each decision level, -3/8 to +3/8 of the local step
.param dv0  = {64 - 0.375}
.param dv1  = {64 - 0.125}
.param dv2  = {64 + 0.125}
.param dv3  = {64 + 0.375}
.param dv4  = {128 - 0.375}
.param dv5  = {128 - 0.125}
.param dv6  = {128 + 0.125}
.param dv7  = {128 + 0.375}
.param dv8  = {256 - 0.75}
.param dv9  = {256 - 0.25}
.param dv10 = {256 + 0.25}
.param dv11 = {256 + 0.75}

* ----------------------------------------------------------------------------
* Supplies, references, clock, reset and trim code
* ----------------------------------------------------------------------------
.include frame_drive.spice

* ----------------------------------------------------------------------------
* Pixels, 10 kohm and 1 pF of column line, stepped one clock after AZO falls
* ----------------------------------------------------------------------------
Vp0 ps0 0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv0*lsb})
Vp1 ps1 0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv1*lsb})
Vp2 ps2 0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv2*lsb})
Vp3 ps3 0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv3*lsb})
Vp4 ps4 0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv4*lsb})
Vp5 ps5 0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv5*lsb})
Vp6 ps6 0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv6*lsb})
Vp7 ps7 0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv7*lsb})
Vp8 ps8 0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv8*lsb})
Vp9 ps9 0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv9*lsb})
Vp10 ps10 0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv10*lsb})
Vp11 ps11 0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv11*lsb})
Rp0 ps0 pix0 10k
Rp1 ps1 pix1 10k
Rp2 ps2 pix2 10k
Rp3 ps3 pix3 10k
Rp4 ps4 pix4 10k
Rp5 ps5 pix5 10k
Rp6 ps6 pix6 10k
Rp7 ps7 pix7 10k
Rp8 ps8 pix8 10k
Rp9 ps9 pix9 10k
Rp10 ps10 pix10 10k
Rp11 ps11 pix11 10k
Cp0 pix0 0 1p
Cp1 pix1 0 1p
Cp2 pix2 0 1p
Cp3 pix3 0 1p
Cp4 pix4 0 1p
Cp5 pix5 0 1p
Cp6 pix6 0 1p
Cp7 pix7 0 1p
Cp8 pix8 0 1p
Cp9 pix9 0 1p
Cp10 pix10 0 1p
Cp11 pix11 0 1p

* ----------------------------------------------------------------------------
* Circuit: the IP, eight more columns and the other 120 columns lumped
* ----------------------------------------------------------------------------
Xadc vdda 0 vrefhi vreflo clk g7 g6 g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0
+ azi azm azo sr_rst pix3 pix2 pix1 pix0 trip3 trip2 trip1 trip0
+ ramp lclk vbp vbn vcmi vcml slope_adc

Xcol4 vdda 0 pix4 ramp azi azm azo lclk sr_rst vbp vbn vcmi vcml trip4 column
Xcol5 vdda 0 pix5 ramp azi azm azo lclk sr_rst vbp vbn vcmi vcml trip5 column
Xcol6 vdda 0 pix6 ramp azi azm azo lclk sr_rst vbp vbn vcmi vcml trip6 column
Xcol7 vdda 0 pix7 ramp azi azm azo lclk sr_rst vbp vbn vcmi vcml trip7 column
Xcol8 vdda 0 pix8 ramp azi azm azo lclk sr_rst vbp vbn vcmi vcml trip8 column
Xcol9 vdda 0 pix9 ramp azi azm azo lclk sr_rst vbp vbn vcmi vcml trip9 column
Xcol10 vdda 0 pix10 ramp azi azm azo lclk sr_rst vbp vbn vcmi vcml trip10 column
Xcol11 vdda 0 pix11 ramp azi azm azo lclk sr_rst vbp vbn vcmi vcml trip11 column

* The lumped load stands for 124 columns; four of the bench's are counted
* twice, which only loads the ramp line a little more.
Xload ramp lclk azi pixl vcmi vdda 0 column_load

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
Xlogic vddl 0 clk rst_n hold full
+ trip0 trip1 trip2 trip3 trip4 trip5 trip6 trip7 trip8 trip9 trip10 trip11
+ g7 g6 g5 g4 g3 g2 g1 g0 azi azm azo sr_rst
+ d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7
+ d4_0 d4_1 d4_2 d4_3 d4_4 d4_5 d4_6 d4_7
+ d5_0 d5_1 d5_2 d5_3 d5_4 d5_5 d5_6 d5_7
+ d6_0 d6_1 d6_2 d6_3 d6_4 d6_5 d6_6 d6_7
+ d7_0 d7_1 d7_2 d7_3 d7_4 d7_5 d7_6 d7_7
+ d8_0 d8_1 d8_2 d8_3 d8_4 d8_5 d8_6 d8_7
+ d9_0 d9_1 d9_2 d9_3 d9_4 d9_5 d9_6 d9_7
+ d10_0 d10_1 d10_2 d10_3 d10_4 d10_5 d10_6 d10_7
+ d11_0 d11_1 d11_2 d11_3 d11_4 d11_5 d11_6 d11_7
+ logic_cosim vsupply={vdd}

.control
save v(xadc.xcol0.decp) v(xadc.xcol0.decn) v(xadc.xcol1.decp) v(xadc.xcol1.decn)
+ v(xadc.xcol2.decp) v(xadc.xcol2.decn) v(xadc.xcol3.decp) v(xadc.xcol3.decn)
+ v(xcol4.decp) v(xcol4.decn) v(xcol5.decp) v(xcol5.decn) v(xcol6.decp) v(xcol6.decn)
+ v(xcol7.decp) v(xcol7.decn) v(xcol8.decp) v(xcol8.decn) v(xcol9.decp) v(xcol9.decn)
+ v(xcol10.decp) v(xcol10.decn) v(xcol11.decp) v(xcol11.decn)

* XSPICE drops trtol to 1 when an A device is present, which more than
* doubles the time points; the analog parts keep the default of 7.
set xtrtol=7
option klu

* 110 ns of reset, then the frame to the decision of code 200
tran 2n 12.56u

* CLK starts to fall 135 ns after frame clock 0 starts; each group's latch
* inputs are read there in the clock of its deciding code, just before LCLK
let tfall = 110e-9 + 25e-9
let t64  = tfall + (48 + 64)*50e-9
let t128 = tfall + (48 + 128)*50e-9
let t192 = tfall + (48 + 192)*50e-9
let d0 = v(xadc.xcol0.decp) - v(xadc.xcol0.decn)
meas tran y0 find d0 at=$&t64
let d1 = v(xadc.xcol1.decp) - v(xadc.xcol1.decn)
meas tran y1 find d1 at=$&t64
let d2 = v(xadc.xcol2.decp) - v(xadc.xcol2.decn)
meas tran y2 find d2 at=$&t64
let d3 = v(xadc.xcol3.decp) - v(xadc.xcol3.decn)
meas tran y3 find d3 at=$&t64
let d4 = v(xcol4.decp) - v(xcol4.decn)
meas tran y4 find d4 at=$&t128
let d5 = v(xcol5.decp) - v(xcol5.decn)
meas tran y5 find d5 at=$&t128
let d6 = v(xcol6.decp) - v(xcol6.decn)
meas tran y6 find d6 at=$&t128
let d7 = v(xcol7.decp) - v(xcol7.decn)
meas tran y7 find d7 at=$&t128
let d8 = v(xcol8.decp) - v(xcol8.decn)
meas tran y8 find d8 at=$&t192
let d9 = v(xcol9.decp) - v(xcol9.decn)
meas tran y9 find d9 at=$&t192
let d10 = v(xcol10.decp) - v(xcol10.decn)
meas tran y10 find d10 at=$&t192
let d11 = v(xcol11.decp) - v(xcol11.decn)
meas tran y11 find d11 at=$&t192

* Least-squares line through each group of four, in local steps about the
* nominal level, and its zero: the decision level's error in local steps.
let x = vector(4)
let x[0] = -0.375
let x[1] = -0.125
let x[2] = 0.125
let x[3] = 0.375
let ya = vector(4)
let ya[0] = y0
let ya[1] = y1
let ya[2] = y2
let ya[3] = y3
let yb = vector(4)
let yb[0] = y4
let yb[1] = y5
let yb[2] = y6
let yb[3] = y7
let yc = vector(4)
let yc[0] = y8
let yc[1] = y9
let yc[2] = y10
let yc[3] = y11
let slope64  = mean(x*ya)/mean(x*x)
let slope128 = mean(x*yb)/mean(x*x)
let slope256 = mean(x*yc)/mean(x*x)
let level64_steps  = -mean(ya)/slope64
let level128_steps = -mean(yb)/slope128
let level256_steps = -mean(yc)/slope256

* common offset at 64 LSB in volts, then removed from each boundary
let common_offset_mv = level64_steps*1e3/512
let b1_error_steps = level128_steps - level64_steps
let b2_error_steps = level256_steps - level64_steps/2
print slope64 slope128 slope256

* chain gain from PIX at each level; a larger pixel fall lowers DECP - DECN
let chain_gain_b64  = -slope64/(1.0/512)
let chain_gain_b128 = -slope128/(1.0/512)
let chain_gain_b256 = -slope256/(2.0/512)
print chain_gain_b64 chain_gain_b128 chain_gain_b256
print level64_steps level128_steps level256_steps
print common_offset_mv b1_error_steps b2_error_steps
.endc
.end
