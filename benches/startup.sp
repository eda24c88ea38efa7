startup: bias_gen master current and power-up time after VDDA rises from 0 V
* ============================================================================
* startup.sp  bias start-up from a supply ramp into 128 columns
* ============================================================================
.include ../spice/bias_gen.spice
.include column_load.spice

* ----------------------------------------------------------------------------
* Supply ramp, 10 us from 0 V, through 1 ohm
* ----------------------------------------------------------------------------
.param trise = 1u
Vsup sup 0 pwl(0 0 {trise} 0 {trise+10u} {vdd} 160u {vdd})
Rsup sup vdda 1
Cdec vdda 0 10p

* ramp buffer input diode on IBUF
XMload ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xbias vdda 0 ibuf vbp vbn vcmi vcml bias_gen

* ----------------------------------------------------------------------------
* Bias lines of 128 columns, their clamps closed as under reset
* ----------------------------------------------------------------------------
Xcols vbp vbn vcmi vcml vbpfar vdda vdda vdda vdda 0 column_bias_load columns=128
Xsums 0 rampc 0 lclkc vdda 0 vcmi vdda 0 column_load columns=128

* One VBP unit at the far end, its drain held at 60 % of the supply as a
* column's tail node sits. The 1 % window is judged on its current, because
* 1 % of VBP's voltage is tens of percent of a weak-inversion tail current.
Vtd   tdsrc 0 pwl(0 0 {trise} 0 {trise+10u} {0.6*vdd})
Vtail tdrain tdsrc 0
XMtail tdrain vbpfar vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=2.8 ad=0.81 as=0.81 pd=6.18 ps=6.18

.control
set num_threads=1
save @m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id] v(vdda) v(sup) i(vtail) v(vcmi) v(vcml)
tran 20n 160u
meas tran imaster avg @m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id] from=150u to=160u
meas tran vsupply avg v(vdda) from=150u to=160u
meas tran vsource avg v(sup) from=150u to=160u
meas tran itail avg i(vtail) from=150u to=160u
meas tran itail_end find i(vtail) at=160u

* the supply must have settled before the current counts
if vsupply > 0.95*vsource
  let ibias_ua = imaster*1e6
  print ibias_ua
end

* last exit from the 1 % window of the far tail's final current, held still
* over the last 10 us
let window = 0.01*itail
let drift = abs(itail_end - itail)
let outside = abs(i(vtail) - itail) - window
let t_last = -1
meas tran t_last when outside=0 fall=last
if itail > 0 and drift < 0.2*window and t_last > 0
  let powerup_us = (t_last - 1u)*1e6
  let tail_ua = itail*1e6
  print powerup_us tail_ua
end

* VCMI and VCML with the row's auto-zero storage on them: last exit from
* 5 mV of their final level
meas tran vcmi_end avg v(vcmi) from=150u to=160u
meas tran vcml_end avg v(vcml) from=150u to=160u
let vcmi_off = abs(v(vcmi) - vcmi_end) - 5m
let vcml_off = abs(v(vcml) - vcml_end) - 5m
meas tran t_vcmi when vcmi_off=0 fall=last
meas tran t_vcml when vcml_off=0 fall=last
let vcmi_settle_us = (t_vcmi - 1u)*1e6
let vcml_settle_us = (t_vcml - 1u)*1e6
print vcmi_settle_us vcml_settle_us
.endc
.end
