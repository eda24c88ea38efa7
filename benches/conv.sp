conv: one frame, eight columns on one ramp, codes read from DOUT
* ============================================================================
* conv.sp  whole-circuit conversion at both slope boundaries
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

* ----------------------------------------------------------------------------
* Supplies, references, clock, reset and trim code
* ----------------------------------------------------------------------------
.include frame_drive.spice

* the four range columns have their own supply, for the power figure
Vddc  vddc  0 {vdd}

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
Rp0 ps0 pix0 10k
Rp1 ps1 pix1 10k
Rp2 ps2 pix2 10k
Rp3 ps3 pix3 10k
Rp4 ps4 pix4 10k
Rp5 ps5 pix5 10k
Rp6 ps6 pix6 10k
Rp7 ps7 pix7 10k
Cp0 pix0 0 1p
Cp1 pix1 0 1p
Cp2 pix2 0 1p
Cp3 pix3 0 1p
Cp4 pix4 0 1p
Cp5 pix5 0 1p
Cp6 pix6 0 1p
Cp7 pix7 0 1p

* ----------------------------------------------------------------------------
* Circuit: the IP, four range columns and the other 124 columns lumped
* ----------------------------------------------------------------------------
Xadc vdda 0 vrefhi vreflo clk g7 g6 g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0
+ azi azm azo sr_rst pix3 pix2 pix1 pix0 trip3 trip2 trip1 trip0
+ ramp lclk vbp vbn vcmi vcml slope_adc

Xcol4 vddc 0 pix4 ramp azi azm azo lclk sr_rst vbp vbn vcmi vcml trip4 column
Xcol5 vddc 0 pix5 ramp azi azm azo lclk sr_rst vbp vbn vcmi vcml trip5 column
Xcol6 vddc 0 pix6 ramp azi azm azo lclk sr_rst vbp vbn vcmi vcml trip6 column
Xcol7 vddc 0 pix7 ramp azi azm azo lclk sr_rst vbp vbn vcmi vcml trip7 column

Xload ramp lclk azi pixl vcmi vdda 0 column_load

* ----------------------------------------------------------------------------
* Logic, with four unused counters
* ----------------------------------------------------------------------------
Xlogic vddl 0 clk rst_n hold full
+ trip0 trip1 trip2 trip3 trip4 trip5 trip6 trip7 0 0 0 0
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
+ i(vdda) i(vddc) i(vrefh) i(vrefl) v(ramp) v(refh)
+ v(xcol5.decp) v(xcol5.decn) v(xcol6.decp) v(xcol6.decn)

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
meas tran code0 find v(w0) at=$&tread
meas tran code1 find v(w1) at=$&tread
meas tran code2 find v(w2) at=$&tread
meas tran code3 find v(w3) at=$&tread
meas tran code4 find v(w4) at=$&tread
meas tran code5 find v(w5) at=$&tread
meas tran code6 find v(w6) at=$&tread
meas tran code7 find v(w7) at=$&tread

* ramp generator and one column: the IP less three of its columns
meas tran supply avg v(vdda)  from=$&tframe to=$&tstop
meas tran iadc   avg i(vdda)  from=$&tframe to=$&tstop
meas tran icol   avg i(vddc)  from=$&tframe to=$&tstop
meas tran irefh  avg i(vrefh) from=$&tframe to=$&tstop
meas tran vrefh  avg v(refh)  from=$&tframe to=$&tstop
meas tran irefl  avg i(vrefl) from=$&tframe to=$&tstop
let power_mw = 1e3*(-(iadc - 0.75*icol)*supply - irefh*vrefh - irefl*0.15)

* each column against its ideal code, misses listed by name; DOUT words
* are whole numbers, and 0.01 only absorbs the measure's interpolation
let code_error_max = 0
let column = 0
foreach expected 127 128 191 192 0 64 217 255
  set name = code$&column
  let read = $name
  let error = read - $expected
  if abs(error) > abs(code_error_max)
    let code_error_max = abs(error)
  end
  if abs(error) > 0.01
    echo "miss: column $&column read $&read, expected $expected"
  end
  let column = column + 1
end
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
meas tran r5a find v(ramp) at=$&ta
meas tran r5b find v(ramp) at=$&tb
let ta = tfall + (48 + 217)*50e-9
let tb = tfall + (48 + 218)*50e-9
meas tran d6a find d6 at=$&ta
meas tran d6b find d6 at=$&tb
meas tran r6a find v(ramp) at=$&ta
meas tran r6b find v(ramp) at=$&tb
let chain_gain_dark = (d5b - d5a)/(r5b - r5a)
let chain_gain_bright = (d6b - d6a)/(r6b - r6a)
print chain_gain_dark chain_gain_bright

* SR_RST is high only in the done and auto-zero phases, so a low level
* means that the read missed DOUT and no code figure may be given
if done_level > supply/2
  let b1_code_step = code1 - code0
  let b2_code_step = code3 - code2
  print code0 code1 code2 code3 code4 code5 code6 code7
  print code_error_max
  print b1_code_step
  print b2_code_step
else
  echo "conv: DOUT was not read in the done phase"
end
.endc
.end
