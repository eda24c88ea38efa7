=============
Ramp settling
=============

1. Bench
========

The ramp_settle bench drives the schematic of the ramp generator through one
whole ramp, codes 0 to 255 at one code a 50 ns clock, with the code changing
on the rising clock edge. Each Gray bit reaches the DAC through a kit
inverter, the trim code is 32, and RAMP carries the lumped columns in their
ramp state. RAMP is sampled at every falling edge, 25 ns after its code was
set, and compared with the settled level of that code from an operating
point. The error is stated as a fraction of the step into that code, and the
bench prints the worst error of each slope region with its code. The limit
is 0.3 of a step.

The bench runs at ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high)
with ``make ramp-settle`` and takes about 11 CPU minutes. It is not part of
CI.

2. Results
==========

The table below gives the run on the schematic at ss_cold
(``signoff sim signoff/slope_adc.toml ramp_settle --corner ss_cold``, the
command behind ``make ramp-settle``), made after the buffer's mirror was
matched to its output device (Design notes, section 8.3). The run before
that change gave +0.318, +0.145 and -0.101.

==========  ======  ===========  =======  ==========
Region      Step    Worst error  At code  Result
==========  ======  ===========  =======  ==========
1 to 128    1 LSB   +0.284       125      met
129 to 192  2 LSB   +0.151       181      met
193 to 255  4 LSB   -0.100       215      met
==========  ======  ===========  =======  ==========

The limit of 0.3 of a step is the budget of the tap, the ramp line and both
preamplifier stages together. RAMP alone uses nearly all of it at the codes
4k + 1 near the top of the 1 LSB region, so that margin stays listed in
signoff/pending.

3. Discussion
=============

Most codes of the 1 LSB region settle to between -0.08 and +0.01 of a step.
The worst errors fall on the codes 4k + 1, where Gray bit 0 rises. On that
edge the DAC output jumps by about 6 mV before it settles, and a tail of a
few tens of nanoseconds remains at the falling edge. In the run before the
mirror change the error on these codes grew with the code, from -0.04 at
code 5 to +0.14 at code 65 and +0.32 at code 125. The 2 and 4 LSB regions,
where the same disturbance is a smaller part of the step, stay well inside
the limit.

A first run had the upper divider resistor of the buffer over the
substrate. The fast ratio of the divider then moved with the corner, and
RAMP ran ahead of its settled level through every region (+0.42 at code
125, +0.26 at code 181 and +0.10 at code 201). With that resistor in a well
tied to RAMP the closed-loop gain is flat within 0.1% up to 1 MHz at
ss_cold, tt and ff_hot, and that drift is gone.

The bench holds the trim at code 32, near the codes that the production trim
chooses (33 to 35 on the schematic). At the ends of the trim range the fast
ratio, set by the capacitors at the inverting gate, no longer equals the
slow ratio of the selected tap. The closed-loop gain at 3 MHz then differs
from its DC value by -8.9% at trim code 0 and +9.7% at trim code 63 (tt),
so the settling at those codes is worse than shown here.
