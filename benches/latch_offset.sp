latch_offset: latch offset with the output clamp release, and latch to TRIP delay
* ============================================================================
* latch_offset.sp  latch offset through the output storage arrangement
* ============================================================================
.include ../spice/bias_gen.spice
.include ../spice/latch.spice
.include ../spice/sr_latch.spice

* ----------------------------------------------------------------------------
* Timing and sweep
* ----------------------------------------------------------------------------
* INP rises against INN in 1 mV steps from 40 mV below to 40 mV above, one
* step a clock, after the clamps to VCML have opened as AZO falls.
.param tclk   = 50n
.param tedge  = 1n
.param tazo   = {8*tclk}
.param tsweep = {10*tclk}
.param vstart = -40m
.param vstep  = 1m
.param nsteps = 81
.param vdrive = 0.85

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Vdd vdda 0 {vdd}
XMload ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias vdda 0 ibuf vbp vbn vcmi vcml bias_gen

* ----------------------------------------------------------------------------
* Control lines, two kit inverters each
* ----------------------------------------------------------------------------
.include control_driver.spice

Vlclk lclksrc 0 pulse({vdd} 0 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Vazo  azosrc  0 pwl(0 {vdd} {tazo} {vdd} {tazo+tedge} 0)
Vsr   srsrc   0 pwl(0 {vdd} {tsweep} {vdd} {tsweep+tedge} 0)
Xdlclk lclksrc lclk vdda driver
Xdazo  azosrc  azo  vdda driver
Xdsr   srsrc   sr   vdda driver

* ----------------------------------------------------------------------------
* Output storage and clamps, as in the preamp
* ----------------------------------------------------------------------------
* Stand-ins for the second-stage outputs, with their 240 kohm source
* resistance. The staircase is applied to the INP side only.
Bstep stepsrc 0 v = {vdrive}
+ + (time >= tazo+tclk/2 ? vstart : 0)
+ + (time >= tsweep ? vstep*min(floor((time-tsweep)/tclk), nsteps-1) : 0)
Vref refsrc 0 {vdrive}
Rstep stepsrc drvp 240k
Rref  refsrc  drvn 240k
Cdp drvp 0 20f
Cdn drvn 0 20f

XCsp drvp inp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCsn drvn inn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XSpn inp azo  vcml 0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSpp inp azob vcml vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSnn inn azo  vcml 0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSnp inn azob vcml vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMaon azob azo 0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMaop azob azo vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Latch and output latch under test
* ----------------------------------------------------------------------------
Xlat vdda 0 inp inn lclk azo vbn qp qn latch
Xsr  vdda 0 qp qn sr trip sr_latch

.control
set num_threads=1
save v(trip) v(inp) v(inn) v(lclk) v(drvp) v(drvn)
tran 0.2n 4.6u 0 0.5n

let tclk   = 50n
let tsweep = 500n
let nsteps = 81

let vdrv = v(drvp) - v(drvn)
let ttrip = -1
meas tran ttrip when v(trip)=0.9 rise=1 td=$&tsweep
if (ttrip > tsweep) & (ttrip < tsweep + nsteps*tclk)
  let step = floor((ttrip - tsweep - tclk/2)/tclk)
  if step >= 1
    let tdec = tsweep + step*tclk + tclk/2 - 1n
    let tprev = tdec - tclk
    let tfall = tdec + 1n
    meas tran vdrv_dec find vdrv at=$&tdec
    meas tran vdrv_prev find vdrv at=$&tprev
    meas tran tclkfall when v(lclk)=0.9 fall=1 td=$&tdec
    * Storage and gate capacitance divide the drive; the INP step of one
    * clock gives the ratio.
    meas tran vinp_dec find v(inp) at=$&tdec
    meas tran vinp_prev find v(inp) at=$&tprev
    let ratio = (vinp_dec - vinp_prev)/(vdrv_dec - vdrv_prev)
    let latch_offset_mv = 1e3*ratio*(vdrv_dec + vdrv_prev)/2
    let trip_delay_ns = 1e9*(ttrip - tclkfall)
    print latch_offset_mv trip_delay_ns
  else
    echo "latch_offset: TRIP rose on the first step, offset below -40 mV"
  end
else
  echo "latch_offset: TRIP never rose, offset above +40 mV"
end
.endc
.end
