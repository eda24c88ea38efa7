noise: input-referred noise, chain gain and output time constant of one column
* ============================================================================
* noise.sp  comparator noise and chain gain at dV = 0 and 1.0 V
* ============================================================================
.include ../spice/bias_gen.spice
.include ../spice/column.spice

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Vdd vdda 0 {vdd}
XMload ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias vdda 0 ibuf vbp vbn vcmi vcml bias_gen

* ----------------------------------------------------------------------------
* Inputs at the decision state, clamps open, latch tracking
* ----------------------------------------------------------------------------
Vpix pixsrc 0 dc 1.3 ac 1
Rpix pixsrc pix 10k
Cpix pix 0 1p
Vramp rampsrc 0 dc 0.3
Rramp rampsrc ramp 60
Cramp ramp 0 12p
Vaz az 0 0
Vlclk lclk 0 {vdd}
Vsr sr 0 {vdd}

Xcol vdda 0 pix ramp az az az lclk sr vbp vbn vcmi vcml trip column

* At a decision the released gates and storage nodes are back at their
* clamp levels. Noiseless 100 Gohm paths set those levels in the operating
* point, which the open clamps alone leave undefined.
Rhs  xcol.xpre.gsum vcmi 1e11 noisy=0
Rhr  xcol.xpre.gref vcmi 1e11 noisy=0
Rh2s xcol.xpre.g2s  vcmi 1e11 noisy=0
Rh2r xcol.xpre.g2r  vcmi 1e11 noisy=0
Rhdp xcol.decp      vcml 1e11 noisy=0
Rhdn xcol.decn      vcml 1e11 noisy=0

* temperature of the run, for kT/C
Btemp tempc 0 v = temper

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Chain gain and time constant at dV = 0
* ----------------------------------------------------------------------------
op
set celsius = "$&v(tempc)"
* output storage capacitor of the preamp, w = l = 6.92 um; the deck names
* nets only, because the extracted core renumbers its devices
set cstore = 100e-15
ac dec 20 10k 1g
let chain = vm(xcol.decp, xcol.decn)
meas ac chain_gain_dv0 find chain at=100k
* The time constant is taken from the summing gate, so that the pixel line
* (10 kohm and 1 pF) stays out of it.
let preamp = vm(xcol.decp, xcol.decn)/vm(xcol.xpre.gsum)
meas ac preamp_dc find preamp at=100k
let corner = preamp_dc/sqrt(2)
meas ac fcorner when preamp=corner fall=1
let output_tau_ns = 1e9/(2*pi*fcorner)
set chain_dv0 = "$&chain_gain_dv0"
set output_tau_ns = "$&output_tau_ns"

* ----------------------------------------------------------------------------
* Noise at the latch input from PIX, and gain at dV = 1.0 V
* ----------------------------------------------------------------------------
* 10 kHz to 1 GHz. Auto-zero removes what lies below 10 kHz, about the
* inverse of the 15 us from auto-zero to the last decision.
noise v(xcol.decp, xcol.decn) vpix dec 20 10k 1g 1
setplot noise2
let noise_dv0_mv = 1e3*onoise_total/$chain_dv0
set noise_dv0_mv = "$&noise_dv0_mv"

alter vpix dc = 0.3
alter vramp dc = 1.3
ac dec 20 10k 1g
let chain = vm(xcol.decp, xcol.decn)
meas ac chain_gain_dv1 find chain at=100k
set chain_dv1 = "$&chain_gain_dv1"
noise v(xcol.decp, xcol.decn) vpix dec 20 10k 1g 1
setplot noise4
let noise_dv1_mv = 1e3*onoise_total/$chain_dv1
set noise_dv1_mv = "$&noise_dv1_mv"

* Sampled kT/C of the output clamps, the last to open, on both storage
* nodes and referred to PIX through the lower chain gain. The gate and
* first-stage samples are stored by the stages behind them.
let chain_min = $chain_dv0
if $chain_dv1 < chain_min
  let chain_min = $chain_dv1
end
let kt = 1.380649e-23*(273.15 + $celsius)
let ktc_noise_mv = 1e3*sqrt(2*kt/$cstore)/chain_min

let input_noise_mv = $noise_dv0_mv
if $noise_dv1_mv > input_noise_mv
  let input_noise_mv = $noise_dv1_mv
end
print input_noise_mv ktc_noise_mv
echo "noise_dv0_mv = $noise_dv0_mv"
echo "noise_dv1_mv = $noise_dv1_mv"
echo "chain_gain_dv0 = $chain_dv0"
echo "chain_gain_dv1 = $chain_dv1"
echo "output_tau_ns = $output_tau_ns"
.endc
.end
