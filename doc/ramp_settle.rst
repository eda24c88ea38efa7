=============
Ramp settling
=============

1. Bench
========

The ramp_settle bench drives the schematic of the ramp generator through one
whole ramp, codes 0 to 255 at one code a 50 ns clock, with the code changing
on the rising clock edge. Each Gray bit reaches the DAC through a kit
inverter, the trim code is 32, and RAMP drives the row's line of 124
lumped columns in their ramp state, four sections of met3 2.0 um (0.47 ohm
and 2.13 fF a 20 um column). RAMPC, the far end of the line where the
real columns sit, is sampled at every falling edge, 25 ns after its code
was set, and compared with the settled level of that code from an
operating point. The error is stated as a fraction of the step into that code, and the
bench prints the worst error of each slope region with its code. The limit
is 0.3 of a step.

The bench runs at ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high)
with ``make ramp-settle`` and takes about 13 CPU minutes, of which the
transient is 7.6 minutes and the 256 operating points the rest. It is not
part of CI.

2. Results
==========

The table below gives the runs on the schematic of the ramp generator with
the row's line from the drawn tracks and the buffer's 40 ohm output
resistor (``make ramp-settle`` at ss_cold, and
``signoff sim signoff/slope_adc.toml ramp_settle --corner C`` at ss_hot and
ff_hot, on commit 7238532). The run at ss_cold before the line was drawn,
with RAMP sampled at the buffer and the 124 columns behind one 60 ohm pi,
is given beside it.

==========  ======  =======  =======  =======  =============  ======
Region      Step    ss_cold  ss_hot   ff_hot   Before, ss_c.  Result
==========  ======  =======  =======  =======  =============  ======
1 to 128    1 LSB   -0.137   -0.197   -0.063   -0.121         met
                    (125)    (125)    (125)    (125)
129 to 192  2 LSB   -0.133   -0.172   -0.047   -0.122         met
                    (189)    (189)    (181)    (189)
193 to 255  4 LSB   -0.107   -0.128   -0.037   -0.099         met
                    (193)    (193)    (193)    (193)
==========  ======  =======  =======  =======  =============  ======

The code of each worst error is given under it. The limit of 0.3 of a step
is the budget of the tap, the ramp line and both preamplifier stages
together. RAMP alone may use at most 0.2 of a step, so that the
preamplifier's lag keeps its share, and at the far end of the line it uses
at most 0.137 at ss_cold and 0.197 at ss_hot, where the buffer's resistors
and the line's metal are slowest. The line and the output resistor add
0.016 of a step at ss_cold.

3. Discussion
=============

The worst error of the 1 LSB region still falls on a code 4k + 1, where
Gray bit 0 rises and its 0.25 pF select lines swing, but it has changed
sign and more than halved. The old code drivers turned N through one
inverter and P through two, so on a rising bit the switching branch floated
for about 0.2 ns and picked up the swing of the gate lines. RAMP then ran
ahead of its settled level at the codes 4k + 1, by up to +0.284 of a step at
code 125. Each driver is now a cross-coupled NAND pair, and both select
lines of the switching level are high together on every edge. The overlap
only joins the taps of two adjacent codes, 1 to 4 units apart, through at
least two switches. In a short transient of the DAC alone (schematic,
codes 123 to 130), the two select lines of bit 0 are both above half the
supply for 234 ps on its rising edge and 236 ps on its falling edge at
ss_cold, and for 177 ps and 178 ps at ff_hot. Bit 7, whose lines are the
lightest, overlaps for 105 ps at ss_cold and 88 ps at ff_hot.

The drivers cost time. The transient of the bench takes 458 s against
351 s with the old drivers, with 2% more time points and 5% more Newton
iterations.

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
