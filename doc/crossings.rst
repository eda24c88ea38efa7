=============
Crossing runs
=============

1. Crossings
============

`make crossings` runs the shortest bench of each block once at the four
points below, which lie inside the specification's ranges (1.7 to 1.9 V,
-20 to 85 C) but outside the corner list of the sign-off run. It uses
benches/crossings.toml with `signoff sim`, with the comparator core
extracted as in the sign-off configuration, one run a bench and point, no
mismatch. It is not part of CI.

============  =======  =======  ======  ===========================
Point         Process  Supply   Temp.   Resistors and capacitors
============  =======  =======  ======  ===========================
ss_cold_hv    ss       1.9 V    -20 C   high
ff_hot_lv     ff       1.7 V    85 C    low
ss_rc_low     ss       1.7 V    85 C    low (against the transistors)
ff_rc_high    ff       1.9 V    -20 C   high (against the transistors)
============  =======  =======  ======  ===========================

2. Results
==========

The results of the run made on the commit that carries this record are
listed below (schematic ramp generator and bias, extracted core). A figure
outside its limit or budget is marked.

=================================  ==========  ==========  ==========  ==========
Figure (bench)                     ss_cold_hv  ff_hot_lv   ss_rc_low   ff_rc_high
=================================  ==========  ==========  ==========  ==========
master current, uA (startup)       1.74        2.53        2.87        1.53
phase margin, deg (buffer_ac)      65.7        72.6        71.9        64.5
crossover, MHz (buffer_ac)         38.8        19.7        24.9        38.5
trim code chosen at 27 C, 1.8 V    33          33          33          33
full scale before trim, mV (trim)  -0.52       -0.00       -0.35       -0.63
full scale after trim, mV (trim)   +0.28       +0.80       +0.45       +0.18
trim step, mV (trim)               0.85        0.84        0.84        0.85
offset at dV = 0, mV (offset)      +0.26       +0.26       +0.26       +0.26
offset at dV = 1 V, mV (offset)    +0.26       +0.76       +0.26       +0.26
chain gain, dV = 0 (offset)        37.1        19.6 (1)    17.8 (1)    32.1
latch offset, mV (latch_offset)    +1.41       +2.21       +1.39       +1.75
latch to TRIP, ns (latch_offset)   20.3 (2)    12.7        14.4        21.4 (2)
conv codes, 8 columns (conv)       ideal       ideal       ideal       ideal
chain gain near 358 LSB (conv)     34.4        17.6 (1)    20.1        30.1
power, mW (conv)                   0.590       0.701       0.783       0.526
=================================  ==========  ==========  ==========  ==========

(1) Below the plan's chain gain of 20. The stage gain is set by the
res_high_po loads, which are low at these points, and by the weak-inversion
transconductance, which falls with temperature. Every conversion of conv is
still exact there, and the offset without mismatch stays within 0.8 mV, but
the offset row's 30 mismatch samples are not run at these points. The case
is listed in signoff/pending.

(2) Over the 15 ns budget of latch and SR latch, with less than 1 mV of
overdrive at the latch input (Design notes, section 8.5), in the latch
that was reworked afterwards (table below).

After the latch gained its cross-coupled NMOS pair, the DAC its
make-before-break drivers and the benches the bias loads of 128 columns,
the latch_delay and startup benches were run again at the four points on
commit bfd2a6c (`signoff sim benches/crossings.toml BENCH --corner POINT`,
latch and SR latch extracted). The other benches were not run again.

=================================  ==========  ==========  ==========  ==========
Figure (bench)                     ss_cold_hv  ff_hot_lv   ss_rc_low   ff_rc_high
=================================  ==========  ==========  ==========  ==========
latch to TRIP, 1 mV, ns            14.9        9.1         9.4         16.5 (3)
master current, uA (startup)       1.74        2.53        2.87        1.53
power-up time, us (startup)        119         92          86          128
=================================  ==========  ==========  ==========  ==========

(3) Over the 15 ns budget. With resistors high at -20 C the master current
falls to 1.53 uA, so the latch tail, a mirror of it, carries about a
quarter less than at tt, and the decision regenerates more slowly. The
case is listed in signoff/pending (latch_delay_crossing). The budget is
met at the four corners of the sign-off run.

The trim is held at the code chosen at 27 C and 1.8 V for the point's
process, as in the sign-off run. Full scale stays within 0.8 mV of its
target at every point.

3. Commands
===========

The runs were made with `make crossings` and its benches, one folder a run
under build/run/crossings/. The conv run at ff_rc_high was started by hand
with the same command (`signoff sim benches/crossings.toml conv --corner
ff_rc_high`), because the others were already running.
