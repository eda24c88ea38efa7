row_noise: ramp generator noise at RAMPC referred to PIX, codes 0, 128 and 255
* ============================================================================
* row_noise.sp  ramp generator noise seen by every column of a row
* ============================================================================
.include ../spice/ramp_gen.spice
.include column_load.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdd   vdda 0 {vdd}
Vss   vssa 0 0
Vhi   hi   0 0.65
Rhi   hi   refhi 2
Vlo   lo   0 dc 0.15 ac 1
Rlo   lo   reflo 2
Vclk  clks 0 0
Rclk  clks clk 50

* ----------------------------------------------------------------------------
* Static code and trim, each bit behind 1 kohm
* ----------------------------------------------------------------------------
Vb7 bs7 0 0
Rb7 bs7 g7 1k
Vb6 bs6 0 0
Rb6 bs6 g6 1k
Vb5 bs5 0 0
Rb5 bs5 g5 1k
Vb4 bs4 0 0
Rb4 bs4 g4 1k
Vb3 bs3 0 0
Rb3 bs3 g3 1k
Vb2 bs2 0 0
Rb2 bs2 g2 1k
Vb1 bs1 0 0
Rb1 bs1 g1 1k
Vb0 bs0 0 0
Rb0 bs0 g0 1k

* trim code 32
Vt5 ts5 0 {vdd}
Rt5 ts5 t5 1k
Vt4 ts4 0 0
Rt4 ts4 t4 1k
Vt3 ts3 0 0
Rt3 ts3 t3 1k
Vt2 ts2 0 0
Rt2 ts2 t2 1k
Vt1 ts1 0 0
Rt1 ts1 t1 1k
Vt0 ts0 0 0
Rt0 ts0 t0 1k

* ----------------------------------------------------------------------------
* Ramp generator and the lumped columns in their ramp state
* ----------------------------------------------------------------------------
Vazi  azi  0 0
Vpix  pixl 0 1.3
Xramp vdda vssa refhi reflo clk g7 g6 g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0
+ ramp lclk vbp vbn vcmi vcml ramp_gen
Xload ramp rampc lclk lclkc azi pixl vcmi vdda vssa column_load
Xbload vbp vbn vcmi vcml vbpfar azi azi azi vdda vssa column_bias_load

.option num_threads=1

.control
set num_threads=1

* Each column follows RAMPC, the far end of the line, through its own
* first-order response of 10 ns and refers it to PIX one to one, because
* the summing gate moves by k times the ramp less the pixel's fall. Noise below 10 kHz is common to the
* level stored at code 0 and the decision, so it cancels as in the
* comparator's own figure.
let tau = 10e-9

* code 0
op
let supply = v(vdda)
set supply = "$&supply"
noise v(rampc) vlo dec 20 10k 1g 1
setplot noise1
let psd = onoise_spectrum^2/(1 + (2*pi*frequency*tau)^2)
let band = integ(psd)
let n0 = sqrt(band[length(band) - 1])
set n0 = "$&n0"
let out0 = onoise_spectrum
setplot const

* code 128 is Gray 1100_0000
alter vb7 dc = $supply
alter vb6 dc = $supply
op
noise v(rampc) vlo dec 20 10k 1g 1
setplot noise3
let psd = onoise_spectrum^2/(1 + (2*pi*frequency*tau)^2)
let band = integ(psd)
let n128 = sqrt(band[length(band) - 1])
set n128 = "$&n128"
setplot const

* code 255 is Gray 1000_0000
alter vb6 dc = 0
op
noise v(rampc) vlo dec 20 10k 1g 1
setplot noise5
let psd = onoise_spectrum^2/(1 + (2*pi*frequency*tau)^2)
let band = integ(psd)
let n255 = sqrt(band[length(band) - 1])
set n255 = "$&n255"
setplot const

* The level stored when AZI opened at code 0 and the decision at code c
* are uncorrelated samples.
let ramp_noise_0_mv = 1e3*$n0
let ramp_noise_128_mv = 1e3*$n128
let ramp_noise_255_mv = 1e3*$n255
let row_noise_128_mv = 1e3*sqrt($n0^2 + $n128^2)
let row_noise_255_mv = 1e3*sqrt($n0^2 + $n255^2)
print ramp_noise_0_mv ramp_noise_128_mv ramp_noise_255_mv row_noise_128_mv row_noise_255_mv
.endc
.end
