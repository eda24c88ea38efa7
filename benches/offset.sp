offset: comparator offset after auto-zero at dV = 0 and dV = 1.0 V
* ============================================================================
* offset.sp  comparator offset of one column with its bias
* ============================================================================
.include ../spice/bias_gen.spice
.include ../spice/column.spice

.param tclk   = 50n
.param tedge  = 0.5n
.param vreset = 1.3
.param vbright = 0.3
.param span   = 5m
.param step   = 0.25m
.param nsteps = 41
.param span2  = 15m
.param step2  = 0.5m
.param nsteps2 = 61
.param sweep1 = {10*tclk}
.param sweep2 = {55*tclk}

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Vdd vdda 0 {vdd}

* ramp buffer input diode on IBUF
XMload ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xbias vdda 0 ibuf vbp vbn vcmi vcml bias_gen

* ----------------------------------------------------------------------------
* Control lines, 200 ohm drivers with 0.5 ns edges
* ----------------------------------------------------------------------------
* auto-zero as in the frame but shortened to 8 clocks, AZI low one clock
* before AZO
Vlclk lclksrc 0 pulse({vdd} 0 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vazi  azisrc  0 pwl(0 {vdd} {7*tclk-tedge} {vdd} {7*tclk} 0)
Vazo  azosrc  0 pwl(0 {vdd} {8*tclk-tedge} {vdd} {8*tclk} 0)
Vsr   srsrc   0 pwl(0 {vdd} {sweep1-tedge} {vdd} {sweep1} 0
+                   {sweep1+nsteps*tclk-tedge} 0 {sweep1+nsteps*tclk} {vdd}
+                   {sweep2-tedge} {vdd} {sweep2} 0)
Rlclk lclksrc lclk 50
Razi  azisrc  azi  200
Razo  azosrc  azo  200
Rsr   srsrc   sr   200

* ----------------------------------------------------------------------------
* Pixel, 10 kohm and 1 pF of column line
* ----------------------------------------------------------------------------
* the pixel drops by 1.0 V between the two sweeps
Vpix pixsrc 0 pwl(0 {vreset} {sweep1+nsteps*tclk} {vreset} {sweep1+nsteps*tclk+20n} {vbright})
Rpix pixsrc pix 10k
Cpix pix 0 1p

* ----------------------------------------------------------------------------
* Ramp, 60 ohm and 12 pF of line
* ----------------------------------------------------------------------------
* Staircase from 5 mV above the pixel to 5 mV below in 0.25 mV steps at the
* reset level, and from 15 mV above to 15 mV below in 0.5 mV steps 1.0 V
* lower, where the spread is wider. The line filters the edges.
* The ramp steps 5 mV up when AZO falls, so that no decision is pending
* when SR_RST falls.
Bramp rampsrc 0 v = {vreset}
+ - (time >= sweep1+nsteps*tclk ? (vreset-vbright) : 0)
+ + (time >= 8*tclk && time < sweep1 ? span : 0)
+ + (time >= sweep1 && time < sweep1+nsteps*tclk ? span - step*floor((time-sweep1)/tclk) : 0)
+ + (time >= sweep1+nsteps*tclk && time < sweep2 ? span2 : 0)
+ + (time >= sweep2 ? span2 - step2*min(floor((time-sweep2)/tclk), nsteps2-1) : 0)
Rramp rampsrc ramp 60
Cramp ramp 0 12p

* ----------------------------------------------------------------------------
* Column under test
* ----------------------------------------------------------------------------
Xcol vdda 0 pix ramp azi azo lclk sr vbp vbn vcmi vcml trip column

.control
set num_threads=1
save v(trip) v(pix) v(ramp)
tran 0.5n 5.8u

* auto-zero levels
meas tran pix0  find v(pix)  at=380n
meas tran ramp0 find v(ramp) at=380n

* First trip of each sweep. The latch decides at the fall in the middle of
* each clock, so the step that tripped is the one whose fall precedes TRIP.
meas tran trip1 when v(trip)=0.9 rise=1
meas tran trip2 when v(trip)=0.9 rise=2
let t1 = 500n + 50n*floor((trip1 - 500n - 25n)/50n)
let t2 = 2750n + 50n*floor((trip2 - 2750n - 25n)/50n)
if (t1 > 500n) & (t1 < 2550n) & (t2 > 2750n) & (t2 < 5800n)
  * input difference beyond the ideal at the falls before and at the trip
  let ta = t1 - 50n + 24n
  let tb = t1 + 24n
  meas tran pa1 find v(pix)  at=$&ta
  meas tran ra1 find v(ramp) at=$&ta
  meas tran pb1 find v(pix)  at=$&tb
  meas tran rb1 find v(ramp) at=$&tb
  let ta = t2 - 50n + 24n
  let tb = t2 + 24n
  meas tran pa2 find v(pix)  at=$&ta
  meas tran ra2 find v(ramp) at=$&ta
  meas tran pb2 find v(pix)  at=$&tb
  meas tran rb2 find v(ramp) at=$&tb
  * offset = how far RAMP had to fall beyond PIX, midway between the steps
  let offset_dv0_mv = 1e3*(((ramp0-ra1)-(pix0-pa1)) + ((ramp0-rb1)-(pix0-pb1)))/2
  let offset_dv1_mv = 1e3*(((ramp0-ra2)-(pix0-pa2)) + ((ramp0-rb2)-(pix0-pb2)))/2
  let offset_mv = offset_dv0_mv
  if abs(offset_dv1_mv) > abs(offset_dv0_mv)
    let offset_mv = offset_dv1_mv
  end
  print offset_mv offset_dv0_mv offset_dv1_mv
else
  echo "offset: TRIP did not rise inside both sweeps"
end
.endc
.end
