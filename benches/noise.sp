noise: input-referred noise and preamp gain of one column
* ============================================================================
* noise.sp  comparator noise and preamp gain at dV = 0 and 1.0 V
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
* Inputs, released clamps, latch held in reset
* ----------------------------------------------------------------------------
Vpix pixsrc 0 dc 1.3 ac 1
Rpix pixsrc pix 10k
Cpix pix 0 1p
Vramp rampsrc 0 dc 1.3
Rramp rampsrc ramp 60
Cramp ramp 0 12p
Vaz az 0 0
Vlclk lclk 0 {vdd}
Vsr sr 0 {vdd}

Xcol vdda 0 pix ramp az az lclk sr vbp vbn vcmi vcml trip column

* Released gates and storage nodes hold their auto-zero charge. Noiseless
* 1 Tohm paths give them that DC level, which the open clamps alone do not
* define in an operating point. Vshift moves both gates down as a 1.0 V
* pixel and ramp swing would.
Vshift gatedc vcmi dc 0
Rhp xcol.xpre.gpix  gatedc 1e12 noisy=0
Rhr xcol.xpre.gramp gatedc 1e12 noisy=0
Rhdp xcol.decp vcml 1e12 noisy=0
Rhdn xcol.decn vcml 1e12 noisy=0

* temperature of the run, for kT/C
Btemp tempc 0 v = temper

.control
set num_threads=1

* gain at dV = 0
op
set celsius = "$&v(tempc)"
ac dec 10 10k 1g
meas ac coupling find vm(xcol.xpre.gpix) at=100k
let gain = vm(xcol.xpre.outp, xcol.xpre.outr) / vm(xcol.xpre.gpix, xcol.xpre.gramp)
let chain = vm(xcol.decn, xcol.decp)
meas ac gain_dv0 find gain at=100k
meas ac chain_dv0 find chain at=100k
set coupling = "$&coupling"
set chain_dv0 = "$&chain_dv0"
set gain_dv0 = "$&gain_dv0"

* Noise at the latch input from PIX, 10 kHz to 1 GHz. Auto-zero removes
* what lies below 10 kHz, about the inverse of the 15 us from auto-zero to
* the last decision, and the preamp pole limits the top.
noise v(xcol.decp, xcol.decn) vpix dec 20 10k 1g 1
setplot noise2
* onoise_total is in V rms
let input_noise_mv = 1e3*onoise_total/$chain_dv0
let resistor_noise_uv = 1e6*onoise_total_r.xcol.xpre.xrp1.rbody/$chain_dv0
set input_noise_mv = "$&input_noise_mv"
set resistor_noise_uv = "$&resistor_noise_uv"

* sampled kT/C of both gate nodes and both storage nodes, input-referred
let kt = 1.380649e-23*(273.15 + $celsius)
let cgate = 100f/$coupling
let cstore = 40f/0.857
let ktc_in = 2*kt/cgate/$coupling^2
let ktc_out = 2*kt/cstore/$chain_dv0^2
let ktc_noise_mv = 1e3*sqrt(ktc_in + ktc_out)
set ktc_noise_mv = "$&ktc_noise_mv"

* gain at dV = 1.0 V
alter vshift dc = -$coupling
alter vpix dc = 0.3
alter vramp dc = 0.3
ac dec 10 10k 1g
let gain = vm(xcol.xpre.outp, xcol.xpre.outr) / vm(xcol.xpre.gpix, xcol.xpre.gramp)
meas ac gain_dv1 find gain at=100k
let chain = vm(xcol.decn, xcol.decp)
meas ac chain_dv1 find chain at=100k

echo "input_noise_mv = $input_noise_mv"
echo "ktc_noise_mv = $ktc_noise_mv"
echo "gain_dv0 = $gain_dv0"
print gain_dv1 chain_dv1
echo "chain_dv0 = $chain_dv0"
echo "coupling = $coupling"
* one segment of the poly load, which must not read zero
echo "resistor_noise_uv = $resistor_noise_uv"
.endc
.end
