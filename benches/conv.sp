conv: one frame, eight columns on one ramp, codes read from DOUT, boundary levels
* ============================================================================
* conv.sp  whole-circuit frame at both slope boundaries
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

* dV in LSB of the eight columns: both boundaries, then the range
.param dv0 = 127.5
.param dv1 = 128.5
.param dv2 = 255
.param dv3 = 257
.param dv4 = -5
.param dv5 = 64.5
.param dv6 = 358
.param dv7 = 530

* Each decision level is read from two columns half a local step either
* side of it: columns 0 and 1 at 128 LSB, 2 and 3 at 256 LSB, and 8 with 5
* at 64 LSB.
.param dv8 = 63.5

* the row's 128 columns less the nine real ones
.param lumped = 119

* ----------------------------------------------------------------------------
* Supplies, references, clock, reset and trim code
* ----------------------------------------------------------------------------
.include frame_drive.spice

* every column outside the IP has its own supply, for the power figure
Vddc  vddc  0 {vdd}

* ----------------------------------------------------------------------------
* Pixels, 10 kohm and 1 pF of column line, stepped one clock after AZO falls
* ----------------------------------------------------------------------------
Vp0  ps0  0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv0*lsb})
Vp1  ps1  0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv1*lsb})
Vp2  ps2  0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv2*lsb})
Vp3  ps3  0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv3*lsb})
Vp4  ps4  0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv4*lsb})
Vp5  ps5  0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv5*lsb})
Vp6  ps6  0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv6*lsb})
Vp7  ps7  0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv7*lsb})
Vp8  ps8  0 pwl(0 {preset} {tstep} {preset} {tstep+1n} {preset-dv8*lsb})
Rp0  ps0  pix0  10k
Rp1  ps1  pix1  10k
Rp2  ps2  pix2  10k
Rp3  ps3  pix3  10k
Rp4  ps4  pix4  10k
Rp5  ps5  pix5  10k
Rp6  ps6  pix6  10k
Rp7  ps7  pix7  10k
Rp8  ps8  pix8  10k
Cp0  pix0  0 1p
Cp1  pix1  0 1p
Cp2  pix2  0 1p
Cp3  pix3  0 1p
Cp4  pix4  0 1p
Cp5  pix5  0 1p
Cp6  pix6  0 1p
Cp7  pix7  0 1p
Cp8  pix8  0 1p

* ----------------------------------------------------------------------------
* Circuit: the IP, five more columns and the row's other columns lumped
* ----------------------------------------------------------------------------
* The lumped columns lie between the ramp generator and the real ones, the
* five of the bench on their own tracks and the IP's four at the far end.
Xadc vdda 0 vrefhi vreflo clk g7 g6 g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0
+ azi azm azo sr_rst pix3 pix2 pix1 pix0 trip3 trip2 trip1 trip0
+ ramp lclk rampc lclkc vbp vbn vcmi vcml slope_adc

Xload ramp rampl lclk lclkl azi pixl vcmi vdda 0 column_load columns={lumped}

Xcol4  vddc 0 pix4  ramp4 azi azm azo lclk4 sr_rst vbp vbn vcmi vcml trip4  column
Xcol5  vddc 0 pix5  ramp5 azi azm azo lclk5 sr_rst vbp vbn vcmi vcml trip5  column
Xcol6  vddc 0 pix6  ramp6 azi azm azo lclk6 sr_rst vbp vbn vcmi vcml trip6  column
Xcol7  vddc 0 pix7  ramp7 azi azm azo lclk7 sr_rst vbp vbn vcmi vcml trip7  column
Xcol8  vddc 0 pix8  rampc azi azm azo lclkc sr_rst vbp vbn vcmi vcml trip8  column

* RAMP, met3 2.0 um, 20 um a column: 0.47 ohm (kit's res_generic_m3); the
* extracted cells hold the tracks' capacitance
Rr4  rampl ramp4 sky130_fd_pr__res_generic_m3 w=2.0 l=20
Rr5  ramp4 ramp5 sky130_fd_pr__res_generic_m3 w=2.0 l=20
Rr6  ramp5 ramp6 sky130_fd_pr__res_generic_m3 w=2.0 l=20
Rr7  ramp6 ramp7 sky130_fd_pr__res_generic_m3 w=2.0 l=20
Rr8  ramp7 rampc sky130_fd_pr__res_generic_m3 w=2.0 l=20

* LCLK, met3 1.0 um, 20 um a column: 0.94 ohm
Rk4  lclkl lclk4 sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rk5  lclk4 lclk5 sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rk6  lclk5 lclk6 sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rk7  lclk6 lclk7 sky130_fd_pr__res_generic_m3 w=1.0 l=20
Rk8  lclk7 lclkc sky130_fd_pr__res_generic_m3 w=1.0 l=20

* ----------------------------------------------------------------------------
* Logic, with three unused counters
* ----------------------------------------------------------------------------
* Column 8 is read at its latch input, and its count is not read.
Xlogic vddl 0 clk rst_n hold full
+ trip0 trip1 trip2 trip3 trip4 trip5 trip6 trip7 trip8 0 0 0
+ g7 g6 g5 g4 g3 g2 g1 g0 azi azm azo sr_rst
+ d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 d3_7
+ d4_0 d4_1 d4_2 d4_3 d4_4 d4_5 d4_6 d4_7
+ d5_0 d5_1 d5_2 d5_3 d5_4 d5_5 d5_6 d5_7
+ d6_0 d6_1 d6_2 d6_3 d6_4 d6_5 d6_6 d6_7
+ d7_0 d7_1 d7_2 d7_3 d7_4 d7_5 d7_6 d7_7
+ u8_0 u8_1 u8_2 u8_3 u8_4 u8_5 u8_6 u8_7
+ u9_0 u9_1 u9_2 u9_3 u9_4 u9_5 u9_6 u9_7
+ u10_0 u10_1 u10_2 u10_3 u10_4 u10_5 u10_6 u10_7
+ u11_0 u11_1 u11_2 u11_3 u11_4 u11_5 u11_6 u11_7
+ logic_cosim vsupply={vdd}

* ----------------------------------------------------------------------------
* DOUT words, read by the bench only
* ----------------------------------------------------------------------------
.param vth = {vdd/2}
Bw0 w0 0 v = (v(d0_0)>vth) + 2*(v(d0_1)>vth) + 4*(v(d0_2)>vth) + 8*(v(d0_3)>vth) + 16*(v(d0_4)>vth) + 32*(v(d0_5)>vth) + 64*(v(d0_6)>vth) + 128*(v(d0_7)>vth)
Bw1 w1 0 v = (v(d1_0)>vth) + 2*(v(d1_1)>vth) + 4*(v(d1_2)>vth) + 8*(v(d1_3)>vth) + 16*(v(d1_4)>vth) + 32*(v(d1_5)>vth) + 64*(v(d1_6)>vth) + 128*(v(d1_7)>vth)
Bw2 w2 0 v = (v(d2_0)>vth) + 2*(v(d2_1)>vth) + 4*(v(d2_2)>vth) + 8*(v(d2_3)>vth) + 16*(v(d2_4)>vth) + 32*(v(d2_5)>vth) + 64*(v(d2_6)>vth) + 128*(v(d2_7)>vth)
Bw3 w3 0 v = (v(d3_0)>vth) + 2*(v(d3_1)>vth) + 4*(v(d3_2)>vth) + 8*(v(d3_3)>vth) + 16*(v(d3_4)>vth) + 32*(v(d3_5)>vth) + 64*(v(d3_6)>vth) + 128*(v(d3_7)>vth)
Bw4 w4 0 v = (v(d4_0)>vth) + 2*(v(d4_1)>vth) + 4*(v(d4_2)>vth) + 8*(v(d4_3)>vth) + 16*(v(d4_4)>vth) + 32*(v(d4_5)>vth) + 64*(v(d4_6)>vth) + 128*(v(d4_7)>vth)
Bw5 w5 0 v = (v(d5_0)>vth) + 2*(v(d5_1)>vth) + 4*(v(d5_2)>vth) + 8*(v(d5_3)>vth) + 16*(v(d5_4)>vth) + 32*(v(d5_5)>vth) + 64*(v(d5_6)>vth) + 128*(v(d5_7)>vth)
Bw6 w6 0 v = (v(d6_0)>vth) + 2*(v(d6_1)>vth) + 4*(v(d6_2)>vth) + 8*(v(d6_3)>vth) + 16*(v(d6_4)>vth) + 32*(v(d6_5)>vth) + 64*(v(d6_6)>vth) + 128*(v(d6_7)>vth)
Bw7 w7 0 v = (v(d7_0)>vth) + 2*(v(d7_1)>vth) + 4*(v(d7_2)>vth) + 8*(v(d7_3)>vth) + 16*(v(d7_4)>vth) + 32*(v(d7_5)>vth) + 64*(v(d7_6)>vth) + 128*(v(d7_7)>vth)

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
save v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(sr_rst) v(vdda)
+ i(vdda) i(vddc) i(vrefh) i(vrefl) v(rampc) v(refh)
+ v(xadc.xcol0.decp) v(xadc.xcol0.decn) v(xadc.xcol1.decp) v(xadc.xcol1.decn)
+ v(xadc.xcol2.decp) v(xadc.xcol2.decn) v(xadc.xcol3.decp) v(xadc.xcol3.decn)
+ v(xcol5.decp) v(xcol5.decn) v(xcol6.decp) v(xcol6.decn) v(xcol8.decp) v(xcol8.decn)

* XSPICE drops trtol to 1 when an A device is present, which more than
* doubles the time points; the analog parts keep the default of 7.
set xtrtol=7
option klu
tran 2n 15.46u

* frame clock 0 starts at tframe; DOUT is read in the middle of done clock 1,
* the frame's last clock (306 of 307)
let tframe = 110e-9
let tread  = tframe + 306.5*50e-9
let tstop  = tframe + 307*50e-9
meas tran done_level find v(sr_rst) at=$&tread
meas tran word0 find v(w0) at=$&tread
meas tran word1 find v(w1) at=$&tread
meas tran word2 find v(w2) at=$&tread
meas tran word3 find v(w3) at=$&tread
meas tran word4 find v(w4) at=$&tread
meas tran word5 find v(w5) at=$&tread
meas tran word6 find v(w6) at=$&tread
meas tran word7 find v(w7) at=$&tread

* ramp generator and one column: the IP's four columns less three columns'
* share of the five on vddc
meas tran supply avg v(vdda)  from=$&tframe to=$&tstop
meas tran iadc   avg i(vdda)  from=$&tframe to=$&tstop
meas tran icol   avg i(vddc)  from=$&tframe to=$&tstop
meas tran irefh  avg i(vrefh) from=$&tframe to=$&tstop
meas tran vrefh  avg v(refh)  from=$&tframe to=$&tstop
meas tran irefl  avg i(vrefl) from=$&tframe to=$&tstop
let power_mw = 1e3*(-(iadc - 3*icol/5)*supply - irefh*vrefh - irefl*0.15)
print power_mw

* Chain gain from the latch inputs at the two falling edges around a
* decision, near the dark end (64.5 LSB, codes 64 and 65) and the bright end
* (358 LSB, codes 217 and 218). CLK falls 25 ns into each clock.
let tfall = tframe + 25e-9
let d5 = v(xcol5.decp) - v(xcol5.decn)
let d6 = v(xcol6.decp) - v(xcol6.decn)
let ta = tfall + (48 + 64)*50e-9
let tb = tfall + (48 + 65)*50e-9
meas tran d5a find d5 at=$&ta
meas tran d5b find d5 at=$&tb
meas tran r5a find v(rampc) at=$&ta
meas tran r5b find v(rampc) at=$&tb
let ta = tfall + (48 + 217)*50e-9
let tb = tfall + (48 + 218)*50e-9
meas tran d6a find d6 at=$&ta
meas tran d6b find d6 at=$&tb
meas tran r6a find v(rampc) at=$&ta
meas tran r6b find v(rampc) at=$&tb
let chain_gain_dark = (d5b - d5a)/(r5b - r5a)
let chain_gain_bright = (d6b - d6a)/(r6b - r6a)
print chain_gain_dark chain_gain_bright

* Boundary levels: each pair's latch inputs are read at the falling edge of
* its deciding code, just before LCLK falls, and the level is the zero of
* the line through them, in local steps about the nominal level.
let t64  = tfall + (48 + 64)*50e-9
let t128 = tfall + (48 + 128)*50e-9
let t192 = tfall + (48 + 192)*50e-9
let d0 = v(xadc.xcol0.decp) - v(xadc.xcol0.decn)
let d1 = v(xadc.xcol1.decp) - v(xadc.xcol1.decn)
let d2 = v(xadc.xcol2.decp) - v(xadc.xcol2.decn)
let d3 = v(xadc.xcol3.decp) - v(xadc.xcol3.decn)
let d8 = v(xcol8.decp) - v(xcol8.decn)
meas tran y64a  find d8 at=$&t64
meas tran y64b  find d5 at=$&t64
meas tran y128a find d0 at=$&t128
meas tran y128b find d1 at=$&t128
meas tran y256a find d2 at=$&t192
meas tran y256b find d3 at=$&t192
let slope64  = y64b - y64a
let slope128 = y128b - y128a
let slope256 = y256b - y256a
let level64_steps  = -(y64a + y64b)/2/slope64
let level128_steps = -(y128a + y128b)/2/slope128
let level256_steps = -(y256a + y256b)/2/slope256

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

* SR_RST is high only in the done and auto-zero phases, so a low level
* means that the read missed DOUT and no code may be given
if done_level > supply/2
  let code0 = word0
  let code1 = word1
  let code2 = word2
  let code3 = word3
  let code4 = word4
  let code5 = word5
  let code6 = word6
  let code7 = word7
  print code0 code1 code2 code3 code4 code5 code6 code7
else
  echo "conv: DOUT was not read in the done phase"
end
.endc
.end
