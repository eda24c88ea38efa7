offset: comparator offset after auto-zero near dV = 0 and dV = 1.0 V
* ============================================================================
* offset.sp  comparator offset of one column with its bias
* ============================================================================
.include ../spice/bias_gen.spice
.include ../spice/column.spice

* ----------------------------------------------------------------------------
* Timing and sweeps
* ----------------------------------------------------------------------------
* Each sweep is a rising staircase of 0.5 mV steps from 14 mV below the
* balance point to 14 mV above it, one step a clock. The code changes on
* the rising edge and the latch decides on the falling edge 25 ns later.
.param tclk    = 50n
.param tedge   = 1n
.param vreset  = 1.3
.param vbright = 0.3
.param vramp0  = 0.3
.param vstart  = -14m
.param vstep   = 0.5m
.param nsteps  = 57
.param tazi    = {6*tclk}
.param tazm    = {7*tclk}
.param tazo    = {8*tclk}
.param tpix1   = {9*tclk}
.param tsweep1 = {10*tclk}
.param tend1   = {tsweep1+nsteps*tclk}
.param tpix2   = {tend1+tclk}
.param tjump2  = {tend1+2*tclk}
.param tsweep2 = {tend1+4*tclk}
.param tend2   = {tsweep2+nsteps*tclk}

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Vdd vdda 0 {vdd}

* ramp buffer input diode on IBUF
XMload ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xbias vdda 0 ibuf vbp vbn vcmi vcml bias_gen

* ----------------------------------------------------------------------------
* Control lines
* ----------------------------------------------------------------------------
* Each line is driven by two kit inverters from a source with 1 ns edges, as
* the logic drives it. The clamps open at rising edges, one clock apart.
.include control_driver.spice

Vlclk lclksrc 0 pulse({vdd} 0 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vazi  azisrc  0 pwl(0 {vdd} {tazi} {vdd} {tazi+tedge} 0)
Vazm  azmsrc  0 pwl(0 {vdd} {tazm} {vdd} {tazm+tedge} 0)
Vazo  azosrc  0 pwl(0 {vdd} {tazo} {vdd} {tazo+tedge} 0)
Vsr   srsrc   0 pwl(0 {vdd} {tsweep1} {vdd} {tsweep1+tedge} 0
+                   {tend1} 0 {tend1+tedge} {vdd}
+                   {tsweep2} {vdd} {tsweep2+tedge} 0)

Xdlclk lclksrc lclk vdda driver
Xdazi  azisrc  azi  vdda driver
Xdazm  azmsrc  azm  vdda driver
Xdazo  azosrc  azo  vdda driver
Xdsr   srsrc   sr   vdda driver

* ----------------------------------------------------------------------------
* Pixel, 10 kohm and 1 pF of column line
* ----------------------------------------------------------------------------
* Held at its reset level through the first sweep, then stepped to the
* bright limit one clock after the first sweep ends.
Vpix pixsrc 0 pwl(0 {vreset} {tpix2} {vreset} {tpix2+tedge} {vbright})
Rpix pixsrc pix 10k
Cpix pix 0 1p

* ----------------------------------------------------------------------------
* Ramp, 60 ohm and 12 pF of line
* ----------------------------------------------------------------------------
* At code 0 during auto-zero, at the foot of the first staircase from AZO
* onwards, and 1.0 V higher for the second. The jump comes two clocks before
* SR_RST falls, because it kicks PIX up through the summing capacitors and
* the pixel line needs a few of its 10 ns time constants to recover.
Bramp rampsrc 0 v = {vramp0}
+ + (time >= tazo+tclk/2 ? vstart : 0)
+ + (time >= tsweep1 && time < tend1 ? vstep*floor((time-tsweep1)/tclk) : 0)
+ + (time >= tjump2 ? vreset-vbright : 0)
+ + (time >= tsweep2 ? vstep*min(floor((time-tsweep2)/tclk), nsteps-1) : 0)
Rramp rampsrc ramp 60
Cramp ramp 0 12p

* ----------------------------------------------------------------------------
* Column under test
* ----------------------------------------------------------------------------
Xcol vdda 0 pix ramp azi azm azo lclk sr vbp vbn vcmi vcml trip column

.control
set num_threads=1
save v(trip) v(pix) v(ramp) v(xcol.decp) v(xcol.decn)
tran 0.2n 6.45u 0 0.5n

let tclk    = 50n
let tsweep1 = 500n
let nsteps  = 57
let tend1   = tsweep1 + nsteps*tclk
let tsweep2 = tend1 + 4*tclk
let tend2   = tsweep2 + nsteps*tclk
let vstep   = 0.5m

* inputs while the gates are clamped
meas tran pix0  find v(pix)  at=290n
meas tran ramp0 find v(ramp) at=290n

* the summed input: how far RAMP has risen beyond the fall of PIX
let vin = (v(ramp) - ramp0) - (pix0 - v(pix))
let vdec = v(xcol.decp) - v(xcol.decn)

let nfound = 0
let sweep = 1
while sweep <= 2
  if sweep = 1
    let tstart = tsweep1
  else
    let tstart = tsweep2
  end
  let tstop = tstart + nsteps*tclk
  let ttrip = -1
  meas tran ttrip when v(trip)=0.9 rise=1 td=$&tstart
  if (ttrip > tstart) & (ttrip < tstop)
    * The deciding edge is the last fall before TRIP rose.
    let step = floor((ttrip - tstart - tclk/2)/tclk)
    if step >= 3
      let tdec = tstart + step*tclk + tclk/2 - 1n
      let tprev = tdec - tclk
      let tback = tdec - 3*tclk
      meas tran vin_dec find vin at=$&tdec
      meas tran vin_prev find vin at=$&tprev
      meas tran vin_back find vin at=$&tback
      meas tran vdec_prev find vdec at=$&tprev
      meas tran vdec_back find vdec at=$&tback
      * decision level midway between the last step kept and the one that tripped
      let offset = 1e3*(vin_dec + vin_prev)/2
      let gain = (vdec_prev - vdec_back)/(vin_prev - vin_back)
      if sweep = 1
        let offset_dv0_mv = offset
        let chain_gain_dv0 = gain
      else
        let offset_dv1_mv = offset
        let chain_gain_dv1 = gain
      end
      let nfound = nfound + 1
    else
      echo "offset: sweep $&sweep tripped on its first steps, below -12.5 mV"
    end
  else
    echo "offset: sweep $&sweep never tripped, offset above +14 mV"
  end
  let sweep = sweep + 1
end

if nfound = 2
  let offset_mv = offset_dv0_mv
  if abs(offset_dv1_mv) > abs(offset_dv0_mv)
    let offset_mv = offset_dv1_mv
  end
  print offset_mv offset_dv0_mv offset_dv1_mv chain_gain_dv0 chain_gain_dv1
end
.endc
.end
