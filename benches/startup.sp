startup: bias_gen master current after VDDA rises from 0 V
* ============================================================================
* startup.sp  bias start-up from a supply ramp
* ============================================================================
.include ../spice/bias_gen.spice

* ----------------------------------------------------------------------------
* Supply ramp, 10 us from 0 V, through 1 ohm
* ----------------------------------------------------------------------------
Vsup sup 0 pwl(0 0 1u 0 11u {vdd} 40u {vdd})
Rsup sup vdda 1
Cdec vdda 0 10p

* ramp buffer input diode on IBUF
XMload ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xbias vdda 0 ibuf vbp vbn vcmi vcml bias_gen

.control
set num_threads=1
save @m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id] v(vdda) v(sup)
tran 20n 30u
meas tran imaster avg @m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id] from=25u to=30u
meas tran vsupply avg v(vdda) from=25u to=30u
meas tran vsource avg v(sup) from=25u to=30u
* the supply must have settled before the current counts
if vsupply > 0.95*vsource
  let ibias_ua = imaster*1e6
  print ibias_ua
end
.endc
.end
