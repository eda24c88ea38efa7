latch_delay: falling edge of LCLK to TRIP with 1 mV at the latch input
* ============================================================================
* latch_delay.sp  latch and sr_latch delay at 1 mV of overdrive
* ============================================================================
.include ../spice/bias_gen.spice
.include ../spice/latch.spice
.include ../spice/sr_latch.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The clamps open as AZO falls. One clock later the INP side drops below
* INN, so that the latch makes non-trip decisions and kicks its inputs as
* it does while the ramp approaches the pixel. SR_RST falls, and the INP
* side steps to its final level at the rising edge before the deciding
* falling edge, as a ramp code does. Only INP above INN sets TRIP, so the
* other polarity has no delay to measure.
.param tclk   = 50n
.param tedge  = 1n
.param tazo   = {8*tclk}
.param tpre   = {9*tclk}
.param tstep  = {12*tclk}
.param tsr    = {11*tclk + tclk/5}
.param vdrive = 0.85
.param vpre   = -5m
.param vod    = 1m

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
Vsr   srsrc   0 pwl(0 {vdd} {tsr} {vdd} {tsr+tedge} 0)
Xdlclk lclksrc lclk vdda driver
Xdazo  azosrc  azo  vdda driver
Xdsr   srsrc   sr   vdda driver

* ----------------------------------------------------------------------------
* Output storage and clamps, as in the preamp
* ----------------------------------------------------------------------------
* Stand-ins for the second-stage outputs with their 240 kohm source
* resistance. The control block sets vod so that the latch input holds
* 1 mV just before the deciding edge.
Bstep stepsrc 0 v = {vdrive}
+ + {vpre}*(min(max((time-tpre)/tedge, 0), 1) - min(max((time-tstep)/tedge, 0), 1))
+ + {vod}*min(max((time-tstep)/tedge, 0), 1)
Vref  refsrc  0 {vdrive}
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
save v(trip) v(inp) v(inn) v(lclk) v(vdda)

* ----------------------------------------------------------------------------
* Share of the drive at the latch input
* ----------------------------------------------------------------------------
* Two runs read the latch input 1 ns before the deciding edge with no step
* and with a 10 mV step. The input is linear there and both runs carry the
* same kickback of the earlier decisions, so the step for 1 mV follows.
alterparam vod = 0
reset
tran 0.1n 700n 0 0.2n
let vin = v(inp) - v(inn)
meas tran vzero find vin at=624n
set vzero = "$&vzero"

alterparam vod = 10m
reset
tran 0.1n 700n 0 0.2n
let vin = v(inp) - v(inn)
meas tran vprobe find vin at=624n
let share = (vprobe - $vzero)/10m
let vstep = (1m - $vzero)/share
print share
set vstep = "$&vstep"

* ----------------------------------------------------------------------------
* Decision with 1 mV at the latch input
* ----------------------------------------------------------------------------
alterparam vod = $vstep
reset
tran 0.1n 700n 0 0.2n
let tdecide = 624n
let tstop = 700n
let vhalf = v(vdda)[0]/2
let vin = v(inp) - v(inn)
meas tran vdecide find vin at=624n
let tfall = -1
let ttrip = -1
meas tran tfall when v(lclk)=$&vhalf fall=1 td=624n
meas tran ttrip when v(trip)=$&vhalf rise=1 td=560n
let latch_input_mv = 1e3*vdecide
print latch_input_mv
if (tfall > tdecide) & (tfall < tdecide + 5n) & (ttrip > tfall) & (ttrip < tstop)
  let latch_delay_ns = 1e9*(ttrip - tfall)
  print latch_delay_ns
else
  echo "latch_delay: no TRIP after the deciding edge"
end
.endc
.end
