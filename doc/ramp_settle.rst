==================
Ramp settling runs
==================

1. Bench
========

`make ramp-settle` runs the ramp_settle bench at ss_cold (ss, 1.7 V, -20 C,
resistors and capacitors high) on the schematic of the ramp generator, with
RAMP loaded by the lumped columns in their ramp state. G[7:0] steps through
codes 62 to 65, 126 to 129, 190 to 193 and 215 to 218 on the rising clock
edges, with real edges from kit inverters. The bench jumps 22 to 61 codes
between these groups and holds each jump for eight clocks. It prints the
error of RAMP at the falling edge 25 ns after the change to codes 64, 128,
192 and 217, as a fraction of that step against the settled level of the
code. The budget is 0.15 of a step.

2. Results
==========

The run below was made with the committed bench and netlist
(`make ramp-settle`, schematic, about 3 CPU minutes).

========  ======  =========================
Step to   Error   Result
========  ======  =========================
64        +0.05   met
128       -1.39   missed
192       -1.77   missed
217       -0.90   missed
========  ======  =========================

The run at tt, made while the buffer's compensation was tuned, gave -0.02,
-0.99, -1.20 and -0.56 (schematic).

3. Reading
==========

The step into code 64 follows a settled code and meets the budget. The other
three follow a jump of 22 to 61 codes that the bench held for only eight
clocks, and the buffer's fast path, whose gain is slightly above 2, leaves a
tail of a few hundred nanoseconds after such a jump. The whole-circuit
benches run the real staircase, in which every step is 1, 2 or 4 LSB. There
the boundary bench finds the decision levels at 128 and 256 LSB within -0.23
and +0.08 local steps of their ideal at tt (schematic), so the tail does not
reach the boundaries in a frame at tt. The misses stay open in
signoff/pending until the bench holds each jump long enough, or the divider's
fast and slow ratios are matched, and the run is repeated at ss_cold.
