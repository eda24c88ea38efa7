============
Design notes
============

Each note records a design failure met while the whole circuit was built,
with its cause and the fix. Sections 1 to 4 belong to the first circuit
(falling ramp, one-stage preamplifier), sections 5 to 8 to the rising ramp,
the two-stage summing comparator and the drawn core, section 9 to the
real-number model, the logic's benches and flow, and the trim through a
column, section 10 to the sampled TRIP, the faster latch, the DAC's
make-before-break drivers, the trim's whole range and the loaded bias
lines, section 11 to the whole circuit run once a corner, section 12 to the
column strip and section 13 to the first frames after reset. Every figure
is from a
schematic simulation unless it says extracted: the bench named beside it,
or else a short transient, AC run or operating point of the block alone,
run outside the committed benches.

1. Ramp generator
=================

1.1 Buffer gain and crossover
-----------------------------

The first ramp buffer had little gain and crossed over near 7 MHz. Its PMOS
input pair sat in triode at VIN = 0.15 V because the mirror below it needed
0.75 V of gate-source voltage. An lvt mirror in weak inversion, pair bulks
on VDDA and 1 um devices fixed it.

1.2 Ramp overshoot after a code step
------------------------------------

RAMP overshot by about one step after every code change. The end resistors
of the feedback divider put 0.45 pF on their tap-side nodes, which shorted
the taps at high frequency, so the fast gain of the divider was not the DC
gain. MIM capacitors across both divider ends, beside the gate divider, fixed
the step after a settled code (code 64). Steps that follow a jump of 22 to 61
codes in the ramp-settle bench still overshoot (section 4).

1.3 Phase margin at trim code 63
--------------------------------

With capacitors at the divider ends only, the phase margin fell to 22 degrees
at trim code 63, because the trim string (9 kohm) and the tree sat between
the capacitive taps and the amplifier gate. The MIM divider at the gate was
kept as well.

1.4 Phase margin at ff_hot
--------------------------

The margin was 52.6 degrees at ff_hot with the auto-zero load, because the
crossover came too close to the second pole. The Miller capacitor was raised
from 0.72 to 0.88 pF.

1.5 Trim direction
------------------

The first trim tree lowered full scale as the code rose, against the
production trim's law. The tree now selects tap 63 - k, and the spare unit
moved to the bottom of the divider.

2. Comparator column and bias
=============================

2.1 Start-up held at zero current
---------------------------------

A start-up injector between the two beta-multiplier gates held a second
stable state at ss, 1.7 V and -20 C (40 nA). The injector now pulls the PMOS
gate line to VSSA, and start-up passes at every corner.

2.2 Clamps that did not conduct
-------------------------------

NMOS-only clamps did not conduct at VCML of about 1.1 V and left an 8.8 mV
residue. Every clamp is now a transmission gate. The lumped column load of
the benches had the same fault and a kit `mult` that multiplies nothing (the
kit uses it only to scale mismatch), so its auto-zero state showed 5.6 pF
instead of 12.8 pF. It now has transmission gates with `m=124`.

2.3 False TRIP from a common dip
--------------------------------

Both latch outputs dip together early in a regeneration, and a decode with
one threshold set TRIP from a -13 mV input. The SR latch now reads QP
against a high threshold and QN against a low one.

2.4 Kickback at the end of output auto-zero
-------------------------------------------

A decision in the last auto-zero clock swung the latch outputs while the
output clamps opened and left 28 mV on the storage capacitors. The latch has
a HOLD input, tied to AZO, that keeps it in reset through output auto-zero.

2.5 Tail current
----------------

A 0.42 um diode in the VBP line mirrored 3.6 uA instead of 10 uA into the
preamp tail. The diode uses the tail's own 0.84 um finger now.

2.6 Model bins
--------------

pfet_01v8 with l = 20 um has no model bin at ss, and l = 40 um none at all.
The start-up pull-up is three l = 8 um devices in series.

2.7 Gain of the preamplifier at the bright end
----------------------------------------------

The whole circuit converted the two brightest range columns early at tt
(dV = 358 LSB read 208, dV = 530 LSB read 209). Both preamp gates fall about
0.95 V during a bright conversion, the pair's source follows them, and with
the output common mode near 0.56 V the pair's source-drain voltage fell from
1.08 to 0.29 V. The chain gain fell from 16.4 to 5.9 at tt and to 1.6 at
ss_hot, and the offset stored at auto-zero no longer cancelled. A small PMOS
current from VBP into the load's common-mode node now shifts the outputs down
to about 0.27 V, which keeps the chain gain at 14.7 and 13.3 at the two ends
at tt. At ff_hot the lvt loads are in strong inversion and leave saturation
at that output level, so this fix is a first attempt that holds at tt only.

3. Logic and its link
=====================

3.1 Ports wider than 32 bits
----------------------------

The Icarus link of d_cosim keeps only the first 32-bit word of a port, so a
96-bit DOUT would have been cut. A thin wrapper (benches/logic_cosim.sv)
gives each column an 8-bit port.

3.2 One bridge for all DOUT bits
--------------------------------

ngspice 45 failed with "realloc: can't allocate -2147483648 bytes" on one
dac_bridge with 96 outputs. There is one bridge a column now.

3.3 Time of the link's drivers
------------------------------

Two kit inverters on every logic pin took 19 s of the frame. An inverting
bridge with one inverter a pin halved that.

4. Whole circuit
================

4.1 Frame time
--------------

The first whole-circuit frame did not finish in 20 minutes. The deck capped
the time step at 0.2 ns, and XSPICE lowers trtol from 7 to 1 for the whole
circuit once an A device is present, which more than doubled the time
points. The decks now set `xtrtol=7` and use KLU, and the frame takes 11.5
CPU minutes at tt on a quiet machine (`make conv`, schematic, 1,865 kit
devices and 7,970 circuit equations), still over the budget of 8 minutes.
With the DAC's tree replaced by a resistor, a window of the same frame ran
about three times faster, so the 510 switches of the tree and their drivers
take most of the time.

4.2 Device bypass
-----------------

Device bypass (`option bypass=1`) cut the frame to 8.2 CPU minutes, but the
codes moved by up to 4 (128.5 LSB read 129 and 257 LSB read 188 at tt),
because bypassed switches of the tree kept stale charge: a tap moves by
only 1 mV a code, below the default tolerance of a 0.5 V node. With reltol
tightened to 3e-4 or 1e-4, so that bypass would see a step, a 4.5 us window
of the frame took 28% and 70% longer than without bypass. Bypass was taken
out again.

4.3 Looser time-step control
----------------------------

On a 4.5 us window of the frame, `chgtol=1e-13` took 13% less CPU time and
`xtrtol=10` took 5% less, together short of the third that the budget needs.
Neither was adopted, because both loosen the error control of a circuit that
must resolve a quarter of an LSB. With these three attempts the budget of 8
CPU minutes a frame is out of reach for a tree of 510 BSIM4 switches in
ngspice, and the frame time stays listed as unmet.

4.4 Measures in a control block
-------------------------------

`.meas` lines of the netlist are evaluated, but their results are not
vectors that a `.control` block can use after its own `tran`. The figures of
the whole-circuit benches are measured in the control block. In the
boundary bench, `meas` in a control block also refused the
differential form v(a,b) ("no such vector"), so each difference is formed
with `let` first.

4.5 Comparing codes
-------------------

The first list of misses in conv reported "column 7 read 255, expected 255",
because a measured DOUT word is interpolated between time points and need
not be an exact integer. A code now counts as a miss only when it is more
than 0.01 from its ideal.

5. Rising ramp and its buffer
=============================

5.1 Loop gain bench without an operating point
----------------------------------------------

buffer_ac gave no margin once its load held real summing gates, because
the released gates float in the ramp state and the operating point failed.
The transient fallback left the 1 MH choke of the opened loop unsettled and
the measures found nothing. The bench sets `rshunt=1e12`, which defines the
floating nodes without loading them.

5.2 Trim doublet
----------------

With 0.5 pF a side in the capacitive divider at the inverting gate, the
unbypassed trim string put a pole-zero doublet between 3 and 15 MHz into the
loop at trim codes 0 and 63, and the crossover ranged from 12 to 23 MHz over
the trim codes. A 2 pF gate divider fixed it.

5.3 Crossover and the auto-zero load
------------------------------------

With the first circuit's 0.88 pF Miller capacitor and 12 kohm zero resistor
the crossover fell to 10 to 17 MHz at the hot corners. A Miller capacitor
switched in by AZI was built first. A 40 kohm zero resistor with about
0.73 pF puts the zero below the crossover, so the output pole sets the slope
and the margin holds with both the ramp load (14 pF) and the auto-zero load
(25.6 pF). The switch was removed, and ramp_gen needs no AZI input.

5.4 Ramp ahead of its settled level
-----------------------------------

The first ramp-settle run gave +0.42 of a step at code 125, because the
capacitance of the upper divider resistor went to the substrate and the
fast ratio of the divider moved by -0.8 to +0.5% between 100 kHz and 1 MHz
from corner to corner. That resistor now sits in a well tied to RAMP, and
the closed-loop gain is flat within 0.1% up to 1 MHz at ss_cold, tt and
ff_hot.

6. Summing comparator
=====================

6.1 Standard PMOS pair
----------------------

A pfet_01v8 pair with 2 um fingers has a threshold of about 1.07 V, so the
replica put VCMI at 0.32 to 0.46 V and the pair ran at a gm/Id of about 14
with a stage gain of 4.5. Both pairs are pfet_01v8_lvt, and the VCMI replica
is one lvt finger at the pair's current density.

6.2 Model bin of the tails
--------------------------

A tail of w=7 nf=7 l=1 stopped ngspice ("u0 ... is not positive"). The kit
bins by total width, and this device fell on the corner of a bin. The tails
are copies (kit `m`) of a w=2.8 l=2.8 unit that lies inside one bin, as the
VBP diode does.

6.3 Chain gain spread by VCMI mismatch
--------------------------------------

VBP and the VCMI sink were weak-inversion copies of vn, whose current varied
by 14% sigma between mismatch samples. Through the headroom resistor this
moved VCMI by about 60 mV sigma, pushed the pair into triode in low-VCMI
samples, and spread the chain gain from 16.8 to 34.7 at tt. The lines now
come from vp through strong-inversion units, the stage loads are lvt for
0.1 V more pair headroom, and the headroom resistor drops 0.35 V.

6.4 Systematic latch offset
---------------------------

The latch alone showed 10.9 mV of offset without mismatch, because sr_latch
loaded QP with a high-threshold inverter and QN with a low-threshold one,
and the two switch at different points of the regeneration. Dummy inverters
give each output both loads, and the offset without mismatch is now -0.4 to
-0.9 mV.

6.5 False trips in the offset bench
-----------------------------------

The 1.0 V ramp jump one clock before SR_RST fell kicked PIX up through the
summing capacitors, and the 10 ns pixel line had not recovered by the
deciding edge, so 27 of 30 samples at ss_hot printed no figure. The jump now
comes two clocks before SR_RST falls.

6.6 Noise at ff_hot
-------------------

The input noise was 0.55 mV at ff_hot, about half of it from the
first-stage NMOS loads. Longer lvt loads (w=1 l=5) and eight first-stage
tail units brought it to 0.46 mV.

6.7 Storage nodes above VDDA
----------------------------

With VCML at about 1.06 V, DECP and DECN reached 1.83 V at ss_cold and
forward biased the PMOS clamp junctions. An lvt latch pair, an lvt VCML
replica and a 140 um headroom resistor keep them below 1.64 V.

7. Comparator core layout
=========================

7.1 Schematic changes under the layout
--------------------------------------

The preamp tails and the latch tail changed while the core was drawn. LVS
caught both, and every drawn size is now kept in one table at the top of
layout/comparator_core.py, named as in the schematic.

7.2 Implant, metal and MIM spacing
----------------------------------

The separate dummy diffusions beside the input pair sat 0.52 um from it and
broke psdm.1 in the KLayout deck, so one psdm box covers the whole row. The
latch's 0.79 um finger pitch left gate and via pads within 0.14 um of the
source and drain columns (met1.2 in both decks), so those pads are narrower.
Magic's capm.11 asks 1.34 um from a MIM to any other met3, more than the
KLayout deck, and the side trunks keep 1.5 um.

7.3 Shorts and a rail joined through the substrate
--------------------------------------------------

A coordinate slip in the script ran the VSSA trunk into the capacitor
column and shorted g2r to VSSA, and one end of the upper VSSA rail was left
at a fixed coordinate after the channel grew, which LVS reported as a net
reached only through the substrate. Both were mended, and a KLayout
connectivity probe found the first.

8. Whole circuit
================

8.1 Kit cells in a command bench
--------------------------------

The first frame run through benches/frame.py stopped with "unknown subckt
sky130_fd_sc_hd__inv_1", because a command bench gets only the project's
cells in its netlist. frame.py copies the kit's standard cells that the deck
instantiates from the kit's library file.

8.2 Device names in the extracted core
--------------------------------------

The noise bench read the storage capacitor's value and one load resistor's
noise by device name, which the extracted core renumbers, and the run
stopped. The bench now names nets only and takes the storage capacitance as
its drawn 100 fF. The resistor-noise check (53 uV referred to PIX from
one load segment at tt) was made on the schematic before the change.

8.3 Ramp bow at the hot corners
-------------------------------

At ss_hot and ff_hot the inputs 127.5 and 128.5 LSB of conv both read 128.
An operating-point sweep of the ramp generator showed RAMP(c) - RAMP(0)
bowed below its end-point line by 0.86 LSB at code 128 at ff_hot (0.22 at
tt), while the DAC tap itself was linear within 0.02 LSB. The buffer's
first-stage mirror (w=20 l=1) and its output device (w=90 l=0.5) ran at
different lengths and current densities, so x2 sat 23 mV above x1 at
balance. With VIN at 0.15 V the input pair is close to triode, its output
conductance changes steeply with VIN, and that difference became an offset
that followed the ramp level. The mirror is now a 1:7.2 copy of the output
device at the same length and density, and the bow is within 0.04 LSB at
every corner. A longer output device also cut the bow but cost 10 to 15
degrees of phase margin, and a wider input pair made it worse.

8.4 Extracted preamplifier
--------------------------

The first drawn preamp extracted with a chain gain of 18.1 against 27.6 for
its schematic, and an output time constant of 16.8 ns against 6.5 ns (noise
bench, tt). Its capacitors sat 50 um above the channel on met3 trunks, every
track spanned the cell, and the two outputs of each stage ran side by side.
The capacitors now sit beside the resistors just above the channel, both
stages share one channel with empty tracks between the sides, and each
source track lies midway between its two gates. Removing every wiring
capacitance from the extracted netlist still left 6.8 ns, because the drain
edge beside the gate in each finger adds Miller capacitance that no layout
removes. The second pair is smaller (w=6 l=0.6), its load is 220 kohm, and
two cross-coupled 4 fF MIM capacitors neutralise its gate-drain coupling.
The extracted core then gives a chain gain of 22.5 to 32.8 and 8.7 to
9.6 ns over the corners. The neutralisation is sized for the drawn wiring,
so the schematic alone is over-neutralised: it reads 2.8 to 3.7 ns and an
input noise of 0.68 to 1.10 mV. Only the extracted core is signed off.

8.5 Extracted latch speed
-------------------------

The latch bench decides with less than 1 mV of overdrive at the latch input.
There, the schematic latch and SR latch raise TRIP 8.4 ns after the falling
clock at ss_cold, and the extracted cells 22.3 ns (latch_offset bench without
mismatch, `signoff sim` with and without `--schematic`), because about 2.4 fF
couples QN to the latch's reset clock and 2.3 fF couples QN to QP, and
2.8 fF couples the SR latch's q to qb. The counter samples TRIP 25 ns after
the falling edge, so near-metastable decisions at ss_cold have almost no
margin. The drawn latch and SR latch are not reworked yet, and the case is
listed in signoff/pending. Section 10.1 records the rework that met the
15 ns budget.

8.6 Runs outside signoff
------------------------

Decks rerun by hand with ngspice gave half the ramp bow and a different
mismatch draw from signoff's runs of the same deck, because signoff's runs
set `ngbehavior=hsa` in their .spiceinit. Scratch decks now set the same
mode, and they then repeat signoff's figures exactly.

8.7 Duplicated bench code
-------------------------

The offset and latch_offset decks each carried the same control-line
driver, and benches/frame.py restated the ngspice runner of benches/trim.py.
The driver now lives in benches/control_driver.spice, and frame.py calls the
runner of trim.py. The offset and latch_offset decks give the same nominal
figures at tt after the change (0.256 mV and 27.2 of chain gain, extracted).

9. Model, logic, flow and trim
==============================

9.1 Ramp run with KLU
---------------------

The model bench first read RAMP from a 13 us transient of the ramp
generator with KLU and a 1 ns step. It took more than 17 CPU minutes at tt.
The same deck with the default sparse solver and a 2 ns step, the step of
the conv frame, took 5.2 CPU minutes (ngspice run by hand on the deck that
the bench wrote), while KLU with a 2 ns step was still running after
6.5 minutes and was stopped. The ramp run now uses the default solver and a
2 ns step. The whole-circuit frames keep KLU, whose gain was measured on
them (section 4).

9.2 Output time constant from a staircase
-----------------------------------------

The model's column took its output time constant from three samples of the
latch input, 8 ns apart, after a step of the offset bench's staircase. The
samples gave a ratio of 1.02 between successive differences instead of the
exponential's ratio below 1, because the latch resets on the rising clock
and kicks its inputs while they settle. The time constant is now taken
from an AC run at the decision state, from the summing gate to the latch
input, as the noise bench does (9.0 ns at tt, extracted core).

9.3 Decisions on a tie
----------------------

column_model tripped when the preamplifier output reached zero or more, so
a pixel step exactly on a decision level L(c) read one code low, against the
transfer function, where code c counts the levels with L(c) <= dV (the
logic bench's checks, run on steps of 1, 2, 64, 256 and 504 LSB). The model
now trips only when the output is above zero. ramp_model also accepted a
level file that named one code twice and left another at its ideal value.
It now refuses such a file.

9.4 Planted DAC fault with a sliver of width
--------------------------------------------

The first planted circuit fault wired the upper switch of the 4 LSB
two-tap cell to the cell's lower tap, so that each odd code from 193 on
sat on the tap below it. On paper this leaves the even codes with no
width. It was not run. Worked through by hand with the settling error of
the 4 LSB region (up to 0.1 of a step at the falling edge, make
ramp-settle at ss_cold), the ramp is still settling at the falling edge of
the first code of each pair and settled at the second, so the two sampled
levels would differ by up to about 0.4 LSB. The even codes would then keep
a sliver of width that a sweep of 16 steps a local step can hit, and the
worst level would sit about 0.9 local step off, inside the INL limit of 1.
The fault now swaps the two switches of that cell, so the ramp falls
within each pair and the even codes can never be read (the model bench at
tt on a patched copy reported codes 192, 194 and onwards missing).

9.5 Stock flow traps
--------------------

Three traps of the stock flow were met on the logic:

* The flow copies the SDC's clock period into yosys-abc's setting in
  picoseconds, so 50 ns became 50 ps for synthesis. flow/config.mk sets
  ABC_CLOCK_PERIOD_IN_PS to 50000.
* With the default core margin of 1 um, the met3 pins on the right edge
  sat too close to the vias of the last met4 power stripe, and detailed
  routing kept 154 spacing violations. A core margin of 5 um removes them.
* Shells export COLUMNS as the terminal width, which would silently set
  the number of columns, so the flow's setting is named ADC_COLUMNS.

9.6 Trim through a column
-------------------------

The trim's trip point at code 255 is read from a pixel staircase 0.5 us
after the DAC switches from code 0 to code 255 through G7. RAMP still
creeps down by about 0.1 mV over the next microsecond, which reads full
scale about 0.06 mV long at tt. Waiting it out would cost more CPU time
than it is worth at 0.8 mV a trim code, so the wait stays short. The
code 255 staircase spans 18 mV either side of 992.19 mV, about 70% of the
trim range, and a column further off gives no trip point, which the trim
refuses. At tt the column's full scale reads 0.11 mV below the RAMP-only
reading (trim bench at tt, extracted core), so the summing capacitors and
their wiring add little gain error.


9.7 Trip unreadable in hold
---------------------------

The first hold mode held SR_RST high and left DOUT on the last frame, so no
column latch could trip while the DAC was parked and nothing carried TRIP
to a pin. The production trim's two reference conversions could therefore
not be read through the logic, although the trim bench, which drives the
control lines itself, found them. In hold the sequencer now clears the
latches for 16 clocks whenever it parks or moves the DAC and then lets them
keep their first trip, takes hold only after a whole auto-zero, and DOUT
shows each column's TRIP in bit 0. The review of this change (Design
review, section 6) found the need for the 16-clock clear and the deferred
hold.

9.8 Missing codes as an error
-----------------------------

The model bench first exited with an error when its sweep left a code
missing. In the sign-off run of the planted DAC fault, signoff counted that
as a row that gave no value, not as a row that went from pass to fail, so
the fault check failed although the bench had found all 32 missing codes
(fresh-clone run of `.ci/run`). The bench now always prints INL, with a
missing code's level on the code above it, and prints the missing and
out-of-order counts as figures, which two rows of the project hold at zero.
The fault fails model_missing_codes (32 codes) and would fail inl as well
(2.64 local steps at tt, the same sweep measured again).

10. Integration
===============

10.1 Latch regeneration
-----------------------

With 1 mV at the latch input, the extracted latch and SR latch raised TRIP
20.0 ns after the falling clock at ss_cold and 16.5 ns at tt (latch_delay,
extracted), against the 15 ns budget. With PMOS-only regeneration both
outputs start at VDDA and fall together at about 0.12 V/ns (about 43 fF a
node at 5 uA). Regeneration only starts once they are a PMOS threshold
down, about 8 ns at ss_cold, and QP must then climb back above the high
threshold of the set decode.

Three attempts did not reach the budget:

* Spreading the QN, QP, q and qb tracks apart, with the reset clock
  midway between QN and QP, cut the QN to QP coupling from 2.3 to 0.9 fF
  and the QN to clock coupling from 2.4 to 1.6 fF, but ss_cold went only
  from 20.0 to 18.8 ns. Balancing the clock's kick on QP (0.47 fF added in
  a copy of the extracted deck) moved it by 0.2 ns. The delay is set by
  the total node capacitance, not by the imbalance.
* lvt cross-coupled PMOS loads made it slower (23.8 ns extracted at
  ss_cold), because the loads then fight the tail while QN must fall to
  the low decode threshold.
* Doubling the PMOS width gave nothing, and l=0.25 PMOS left TRIP low
  within the run (both tried on the extracted netlist by hand).

A cross-coupled NMOS pair (w=1 l=0.5) between the input pair's drains and
the outputs makes the latch regenerate from the falling clock. The
extracted delay is now 11.7, 14.8, 11.7 and 9.2 ns at tt, ss_cold, ss_hot
and ff_hot (latch_delay, extracted), with 0.2 ns to spare at ss_cold. The
kickback left at the next edge fell from about 2.2 to 0.2 mV, and the latch
offset sigma is 5.2 mV (latch_offset, 30 samples at tt, extracted). The
cells grew to 26.4 x 18.3 um (latch) and 31.2 x 18.0 um (SR latch). Most of
the remaining capacitance on QN and QP is the set decode's inputs, about
13 fF a node with the dummies, and about 5 fF of wiring in each cell.

10.2 Start-up with the bias lines loaded
----------------------------------------

With the tail gates of 128 columns on VBP (about 127 pF to VDDA), the
supply's rise lifts VBP with it, and the 1 uA VBP mirror pulls it back.
The far-end replica tail reaches 1% of its final current 90 to 122 us
after the supply starts to rise (startup bench, schematic, ff_hot to
ss_cold), against the 44 us of the plan's estimate at the master current.
The start-up bench runs 160 us, so its final current is taken from the
last 10 us and the last exit from the 1% window still lies inside the run.
A first run of the planted start-up fault voided the whole bench, because
the power-up measure found no exit from the window of a current that never
rose, and the master current, which the fault must fail, was then not
judged. The bench now lists that measure as one that may fail and prints
the power-up time only when the exit was found, so the fault fails
bias_startup with 0.26 uA at ss_cold.

10.3 Known answer of the trim at code 8
---------------------------------------

The plan's known answer gives code 8 for a span of 1012.03 mV (references
2% high) and code 57 for 972.34 mV. The divider's law gives code 7 for the
first: full scale goes as the inverse of the tap's height above VSSA (1240
units at code 32, one unit a code), so code 7 leaves 0.16 mV and code 8
0.63 mV. The trim sweep of RAMP at tt (trim bench, 64 codes, schematic
ramp generator) gives the same, 0.17 and 0.61 mV, and an average step of
0.800 mV. The test of code 8 is kept as an expected failure. The trim
takes the step from the divider (992.19 mV / 1240 = 0.80015 mV), and known
answers at codes 0, 1, 8, 57, 62 and 63 come from spans that need exactly
those codes.

10.4 Logic bench checks and a late TRIP
---------------------------------------

The logic bench checked DOUT and the count a quarter clock after the
falling edge, so it could not see a TRIP that arrives 24.5 ns after that
edge (49.5 ns after the rising edge). Its checks now sample 0.25 ns before
each rising edge. As a cross-check, a TRIP 26 ns after the falling edge,
past the sampling edge, gives 116 failure lines in the logic bench and
5,239 in the RTL testbench. In the RTL testbench the end-of-frame wait had
moved onto the clock in which the checker counts a finished frame, and the
race counted six frames instead of seven. The wait now ends in the second
done clock, as before the frame grew by one clock.

10.5 Make before break in the DAC's code drivers
------------------------------------------------

Each code driver turned N through one inverter and P through two, so a
rising Gray bit left the switching branch floating for about 225 ps at
ss_cold (the two lines crossed at 0.20 V), and the branch took up the swing
of its 0.25 pF gate lines. make ramp-settle at ss_cold gave +0.284 of a
step at code 125. Each driver is now a cross-coupled NAND pair behind a pin
inverter, N = NAND(G, P) and P = NAND(not G, N), so a line falls only after
the other has risen past the NAND's threshold. On a deck of the DAC alone
(codes 123 to 130, schematic) the lines of bit 0 now overlap by 234 ps at
ss_cold and 177 ps at ff_hot, crossing at 1.33 and 1.44 V, and make
ramp-settle gives -0.121, -0.122 and -0.099 of a step in the 1, 2 and
4 LSB regions at ss_cold (schematic), against 0.2.

Two attempts came first:

* Feedback through two skewed sense inverters gave wide overlaps (159 ps
  on bit 7 at ss_cold), but the loop of six inversions behaved as a latch
  when Newton started from zero. The operating points of 44 of the first
  45 codes failed both gmin methods and fell back to source stepping, and
  after 42 codes the run had used 18 CPU minutes. The rising line's channel
  charge also landed well before the falling line took it back, so the DAC
  output kicked 2.5 times harder (25 to 33 mV). The feedback now comes
  straight from the lines.
* A plain NAND pair with minimum-length feedback NMOS overlapped bit 7,
  which drives one switch pair, by only 33 ps at ff_hot. The feedback
  NMOS of the narrow driver (bits 2 to 7) is now l=0.5, which gives 88 ps.

The ramp_settle transient takes about 31% more CPU time with the new
drivers (458 s against 351 s for the transient, 2% more time points and 5%
more iterations, at the same machine load), and a conv frame at tt about
15.7 CPU minutes against 14. The cause of the longer time per iteration
is not found.

10.6 Stock flow under a parallel make
-------------------------------------

To use the cores that the last long frames leave idle, `make signoff` now
runs the two configurations side by side with `make -j 2`. In the first
fresh-clone run of that Makefile (commit bfd2a6c), the stock flow stopped
at once with "No rule to make target ... 2_1_floorplan.sdc", and the three
flow rows failed. The flow inherited MAKEFLAGS through signoff and joined
the outer make's job server, so its own make ran stages in parallel that
are not safe to run so. flow/run.py now removes MAKEFLAGS, MFLAGS,
MAKELEVEL and MAKEOVERRIDES from the flow's environment. A flow run with
MAKEFLAGS set to "-j2 -O" (`signoff sim ... flow`) then finished as
before.

10.7 Order of the long runs
---------------------------

The configuration lists the frames of conv, boundary and agreement and the
flow first, but `signoff run -j 8` starts the benches in the order of the
locked limits file's rows. In the fresh-clone run, conv and boundary
started at once, offset, noise, trim, buffer_ac, startup and model after
28 minutes, and agreement's four frames, the flow and the logic and latch
benches after 38 minutes, so agreement's frames set the end of the run.
The order cannot be set from the project, and the case is listed in
signoff/pending with a reason that starts with "tool:". No change of the
circuit or the benches was found that cuts the frame's CPU time without
loosening a tolerance (the attempts of section 4 stand), and the
make-before-break drivers raised it (section 10.5).


11. One frame a corner
======================

11.1 The whole circuit once a corner
------------------------------------

The conv, boundary, agreement, trim and model benches each read the
production trim at 27 C and 1.8 V, and three of them ran the same frame at
the same trim code. They are now one bench, benches/conv.py. It reads the
trim once, then runs the frame in one ngspice process while the model's
block runs (RAMP at every falling edge, the column's offset, gain, delay
and time constant) and the trim's checks at the corner (the trip points at
trim code 32 and at the chosen code, and the full scale at every code)
run one after another in a second process. The model's sweep and the
model's codes on the conv inputs follow in Icarus. The figures of the
five old benches and of the new one at tt and ss_cold are listed below
(old: `signoff sim` of each bench at commit fb807ef; new: `signoff sim
... conv` of commit 8d667b3; comparator core extracted, ramp generator
schematic).

==================================  ==========  ==========  ==========  ==========
Figure                              tt, old     tt, new     ss_cold,    ss_cold,
                                                            old         new
==================================  ==========  ==========  ==========  ==========
codes of the eight conv columns     ideal       ideal       ideal       ideal
boundary 1 error, local steps       -0.051      -0.086      +0.157      +0.155
boundary 2 error, local steps       -0.192      -0.195      -0.166      -0.168
common offset, mV                   -0.681      -0.680      -0.816      -0.821
chain gain, dark and bright (conv)  25.2, 26.0  25.2, 26.0  31.4, 29.1  31.3, 29.1
chain gain at 64, 128, 256 LSB      26.9, 26.9, 26.9, 26.9, 30.9, 30.7, 30.8, 30.7,
                                    26.7        26.7        30.4        30.5
power, mW                           0.6266      0.6257      0.4974      0.4966
full scale before trim, mV          -0.72       -0.72       -0.71       -0.71
full scale after trim, mV           +0.05       +0.05       +0.09       +0.09
trim step, mV                       0.84        0.84        0.85        0.85
trim code                           33          33          33          33
INL, local steps (code)             0.15 (193)  0.15 (193)  0.17 (169)  0.17 (169)
model against transistors, codes    0           0           0           0
CPU minutes of the benches          80.0        26.6        85.0        29.5
==================================  ==========  ==========  ==========  ==========

The new frame carries 128 columns on the ramp, where conv carried 132 and
boundary 136, and its power moved by -0.15% at tt and -0.16% at ss_cold.
Of the new bench's CPU time at tt, the trim reading took 2.9 minutes, the
frame 14.3 and the block runs 9.2.

11.2 Boundary columns
---------------------

The boundary bench placed four columns within 3/8 of a local step of each
decision level and fitted a line through their latch inputs. Its own runs
at tt and ss_cold show the latch input linear to better than 0.001 of a
step there: a line through any two of the four columns places each level
within 0.0006 of a step of the four-column fit. The conv columns at 127.5
and 128.5 LSB and at 255 and 257 LSB already sit half a local step either
side of the two boundaries, so the frame reads those levels from them, and
one more column at 63.5 LSB pairs with the range column at 64.5 LSB for the
common offset. In a frame at tt with four more columns at 128 LSB plus and
minus 1/8 and 3/8 of a step, the pair at 127.5 and 128.5 LSB placed the
level within 0.0006 of a step of the four-column fit.

Against the twelve-column fit of the old boundary bench the new frame reads
within 0.004 of a step for both boundaries at ss_cold and for the second
boundary at tt, but the first boundary at tt reads -0.086 against -0.051,
0.035 of a step apart. The difference comes with the row's load and not
with the fit: the frame with four more real columns (and four fewer
lumped ones) read -0.073 at the same corner. The boundary errors move by a
few hundredths of a step with the mix of real and lumped columns on the
ramp, against a limit of 0.5.

11.3 Lumped columns
-------------------

column_load.spice fixed 124 lumped columns, so every frame that carried
more real columns loaded the ramp with more than 128. The count is now a
parameter of the subcircuit, 124 by default for the benches that carry the
IP's four columns, and conv passes 119 for its nine. The lumped pixels of
frame_drive.spice (1 pF and 10 kohm a column) and the bias lines follow the
same count. The power figure removes three columns' share of the five
columns on the column supply from the IP's supply, so that it stays the
ramp generator and one column.

11.4 Split figure lines
-----------------------

To know each ngspice run's own CPU time beside another run, the runner
first wrote the child's stdout and stderr into one log and read the figures
from it. The DAC bench then failed on three of its 256 levels, because
ngspice writes its gmin-stepping notes to stderr unbuffered, and they split
lines of the buffered stdout. The runner now keeps stderr apart and appends
it to the log after the run, and reads the figures from stdout alone.

11.5 Operating points of the DAC
--------------------------------

An operating point of the ramp generator at each of the 256 DAC codes took
about 290 CPU seconds, because direct Newton from zero failed at 235 codes
and gmin stepping followed each failure. With `option noopiter klu`, gmin
stepping comes first and the same 256 levels are found in about 104 seconds
(dac_codes at tt). The trim's sweep of full scale over 64 trim codes takes
the same options, and its step is unchanged (0.84 mV at tt, 0.85 mV at
ss_cold).

11.6 Time step of the offset bench
----------------------------------

The offset bench runs 30 samples at four corners in each configuration,
about 68 CPU minutes of a sign-off. With a largest time step of 1 ns
instead of 0.5 ns, its 30 samples at tt took 342 CPU seconds instead of 510,
but the 3 sigma figure moved from +2.27 to +2.42 mV, because the
decisions of some samples moved by a staircase step. At 2 ns two single
samples moved by 0.5 mV. The bench keeps 0.5 ns.

11.7 Model at the ends of the trim range
----------------------------------------

The model's ramp run took its circuit from the ramp-settling deck, which
held VREFHI at 0.65 V, while the trim chose its code with the corner's
VREFHI. With VREFHI at 0.6625 V the trim chose code 2, the model's ramp
spanned 966.8 mV and its INL read 2.9 local steps. The deck now sets VREFHI
on one parameter line, 0.65 V by default, and the model's deck assembly
replaces that line with the corner's VREFHI and refuses a deck that sets it
other than once (tests/test_model.py). At ss, 1.9 V and -20 C with VREFHI
at 0.6625 V the model's ramp spans 991.0 mV and its INL is 0.24 of a step,
with the levels of the 4 LSB region about 1 LSB low. The transistors read
the model's codes on both sides of the worst level, code 232 (datasheet,
section 3.4, `make trim-range` and `make trim-range-probe`), where held-out
pixel levels had once read one code high, so that level lies 0.04 to 0.29
of a step low and needs no mending.

11.8 CI time
------------

`.ci/run` in a fresh clone of commit 290c0c4 took 50.2 minutes of wall time
and 217.6 CPU minutes, against the budget of 220 CPU minutes, where the run
of commit af9bddb took 68 minutes and 382 CPU minutes. A fresh-clone run of
commit d2a37d3, whose circuits and benches are the same, took 31.0 minutes
and 136.9 CPU minutes on a machine that ran them 1.6 times faster (frames
of 8.5 to 9.0 CPU minutes against 14.4 to 20.4), so the CPU figures of this
section belong to the machine that made them. The whole circuit's
configuration then ran three benches at a time, because a conv run holds
two ngspice processes and the flow three threads, and the core's
configuration ran one, so that no more than eight processes shared the
cores (section 11.9 gives the present count). In the run
of commit 290c0c4 the conv runs at tt, ss_cold and ss_hot ran together for
18 minutes, and the fourth, at ff_hot, took 23.4 minutes beside the flow and
the offset samples, so the wall time was set by two conv runs in a row.
conv's time limit was set to 36 minutes, half again over that run. In the run
of commit d2a37d3 the two conv runs in a row ended at minute 21, and the 120
offset samples of the whole circuit's configuration, which signoff ran one
corner after another until minute 27, held the end. The aim of 30 minutes
stays open (signoff/pending, ci_time).

11.9 Runs at a time
-------------------

The fresh-clone run of commit 25c917c failed after 121.5 minutes: conv at
tt, ss_cold and ss_hot passed their 36-minute limit before their frames
ended, and the whole circuit's configuration gave no value for 13 of its
25 rows. With three benches at a time the run used 366.0 CPU minutes, on
average three of its eight cores, on a machine on which a frame took up to
28.9 CPU minutes (8.8 to 9.7 in the run of commit 3cf4c86). signoff starts
the benches in the order of the rows, so the four conv runs held the
configuration, the 120 offset samples followed one slot at a time, and
the powerup frame, whose row is the project's own and came after the
locked rows and the latch rows, started at minute 87 and ran alone to the
end. Later on the same machine, conv at tt alone (`make conv` on commit
67f9970) took 5.9 minutes for the trim's reading, and its frame had used 25 CPU minutes without
ending when it was stopped.

`make test` now gives the whole circuit's configuration half again as many
runs as cores (12 on 8), so that the offset samples, the short benches and
the powerup frame start beside the frames. In the fresh-clone run of
commit ef41dfb, both configurations ended in SIGNOFF PASS after 89.0
minutes of wall time and 582.2 CPU minutes. The conv runs ended at minutes
69.8 to 74.6, the flow at minute 55.0, and the powerup run went from
minute 36.5 to 85.4, 16 minutes of it on its own reading of the trim. The
shared cores stretch every run: the frames took 32.6 to 34.9 CPU minutes,
the block runs beside them 28.9 to 37.2 and each reading 8.7 to 9.0,
against 5.9 for a reading alone and 27.9 for a frame alone (`make conv`
at tt in a fresh clone of commit 848fea3), and the flow's detailed routing took 53.8
CPU minutes against 43.6 in the run of commit 25c917c. The wall time fell
by at least 32 minutes and the CPU time rose by 216.

Two changes followed. conv at ss_cold and ss_hot and powerup at ss_hot
read the production trim with one deck, the ss models at 27 C and 1.8 V,
so that deck now runs once in a sign-off run: the first bench to reach it
runs it, a bench that comes while it runs waits, and the others take its
output (benches/decks.py, shared_run, with its key and store). The powerup
row now comes first of the project's rows. The limits of conv, powerup and
the flow give the runs of commit ef41dfb half again: 74.5, 48.9 and 55.0
minutes. In the fresh-clone run of commit f0d55da, conv at ss_hot and
powerup at ss_hot took the reading of conv at ss_cold, the powerup run
went from minute 33.3 to 77.7, the conv runs ended at minutes 69.2 to
74.5 and the flow at 55.6, and the run took 82.3 minutes and 578.8 CPU
minutes, with both configurations in SIGNOFF PASS and every figure as in
the run of commit ef41dfb. The CPU budget of 220 minutes and the aim of
30 minutes stay open (signoff/pending, ci_time).

12. Column strip at a 20 um pitch
=================================

The column is one strip 20.0 um wide: the preamp on top with PIX entering
at its top edge, the latch, and the SR latch with TRIP leaving at its
bottom edge, 2.0 um apart and joined by met2 bars. The global nets cross
every cell on met3 tracks from edge to edge, so 128 strips abut into a row
of 2.56 mm. The notes below are the failures met while drawing it and
wiring the benches from it. Every capacitance below is from Magic's
extraction (capacitance only) in `signoff run signoff/comparator_core.toml`
of the drawing named, and every time from the bench named, with the core
extracted and the ramp generator as its schematic.

12.1 Taps at the side edges
---------------------------

Magic failed diff/tap.10 (n-tap with under 0.18 um of nwell beside it) on
a latch whose n-tap ran to the side edges, because a cell alone has its
nwell ending at the edge. The kit's rule psd.5a (psdm enclosing diffusion
or tap by 0.125 um) failed at the side edges of the latch, the SR latch and
the four-column array, whose p-taps ran the full width under a psdm that
ended at the edge; the sign-off run's DRC does not report that rule.
The n-taps now stop 0.625 um inside the edges, 0.125 um inside their nsdm,
and the p-taps 0.135 um inside, under a psdm that spans the pitch, so that
abutted p-taps keep the tap spacing of 0.27 um. Their li, met1 and nwell
still cross the edges, so abutted rails merge.

12.2 Output bars of the latch
-----------------------------

The latch's two output met2 bars came 0.12 um apart at the equaliser and
failed met2 spacing. They end flush with their via pads, 0.18 um apart.

12.3 Reset clock coupling of the latch
--------------------------------------

The first 20 um latch coupled lclkb to its outputs unequally (1.23 against
0.93 fF, then 1.29 against 1.59 fF), because lclkb's drops ran beside the
drops of one output only. lclkb now takes the lowest track, the
equaliser's gate is contacted on both sides, and the output drains gather
on bars in the pfet row. The extracted couplings are 0.46 and 0.47 fF.

12.4 Input load of the SR latch
-------------------------------

QN coupled 0.81 fF to qnl against 0.47 fF from QP to qnx, because qnl
crossed QN's gate strap on its way to its inverter. That inverter moved to
the lower half of the cell, and QP and QN now carry 3.99 and 3.98 fF.

12.5 rpm at the middle of a resistor block
------------------------------------------

The preamp's load resistors are blocks of eight segments a side at a
1.0 um pitch. With an rpm over each segment, KLayout reported rpm.2
(0.73 um against 0.84 um) across the empty middle pitch. One rpm now covers
each whole block.

12.6 Loads of the first stage's outputs
---------------------------------------

The first drawing of the strip ran VCMI beside o1r for about 32 um and VBP
beside o1s for about 14 um, because the VBP track sat in the first
channel, so the outputs carried 1.98 and 0.97 fF to the bias lines. VBP's
track moved into the gate-clamp channel, so both bias lanes run the same
length beside the outputs (1.96 and 1.98 fF).

12.7 Reference gate loaded by VDDA
----------------------------------

The column joins each supply's straps through a met4 riser at its side and
carries the row's current on met5 bands. The first bands put VDDA over the
first channel and ran the VDDA riser beside the reference capacitor XCref1,
which raised gref's capacitance to VDDA by 2.7 fF against 0.6 fF for gsum.
The band over the first channel was made VSSA, to which the reference
plates already connect, and the VDDA riser stops at its last via, so the
difference of the two gates to VDDA came back to 0.78 fF. The extraction of
the four-column array then showed the bands over the second stage adding
about 5.5 fF to each of its outputs (o2s 21.3 fF in the array against 15.9
in the preamp's own extraction), which every bench would miss, since the
benches simulate the cells' own extractions. Over the preamp the bands now
cover only its supply straps, 21.6 um of VDDA and 23.8 um of VSSA a column
in all, and o2s carries 16.5 fF in the array.

12.8 AZI beside VBP
-------------------

In the first strip the gate clamps' channel ran AZI, VBP, VCMI and azib in
that order, and the extracted preamp coupled AZI to VBP by 2.42 fF. Over a
row that is 310 fF, so each AZI edge would step VBP (about 127 pF) by
about 4.4 mV, a tenth of a weak-inversion tail current, recovering over
microseconds, while a bench with nine real columns sees a fourteenth of it.
The channel now runs VBP, VCMI, AZI and azib, and the coupling is 0.15 fF.
AZI's remaining neighbours, VCMI and azib, reach both gates of a pair alike.
The two other clamp channels follow the same order (level, control,
complement).

12.9 Phase margin into the row's line
-------------------------------------

With the row's columns distributed along the line, buffer_ac at ss_cold
read 58.9 degrees against the plan's 60. The old benches hung all 124
lumped columns behind one 60 ohm pi, which gave the buffer's output a zero
near 190 MHz, while the distributed line puts the load behind only about
20 ohm and the zero near 600 MHz. A 40 ohm resistor (res_generic_po, 6 by
5 um) between the amplifier's output node, where the divider is tapped,
and RAMP restores 69.6 degrees at ss_cold (71.1, 76.3 and 69.7 at tt,
ss_hot and ff_hot, buffer_ac on the schematic). A shorter zero resistor in
the compensation gave 61 degrees, but the crossover fell to 20 MHz at
ff_hot.

12.10 Upper-case paths and d_cosim
----------------------------------

ngspice lowercases the path that d_cosim passes to Icarus, so a frame run
from a folder with capital letters stops with "Unable to open input file"
and conv then reports that DOUT was not read. Run the project from a path
in lower case.

12.11 Latch offset with the faster latch
----------------------------------------

The 20 um latch carries less wiring on its outputs (9.3 fF against 10.6)
and on xn and xp (1.4 against 3.0 fF), so its delay with 1 mV at its input
fell from 14.8 to 13.6 ns at ss_cold. Its offset sigma at tt rose from 5.2
to 6.4 mV for the sign-off seed (5.7 to 5.1 and 5.7 to 6.7 mV for two more
seeds, 30 samples each), while its systematic part fell from -3.4 to
+0.5 mV. The limit is 10 mV. These are latch_offset runs on the extracted latch and
SR latch.

13. First frames after reset
============================

The notes below come from the powerup bench (`make powerup`, schematic
ramp generator, comparator core extracted) and from a short transient of
the bias generator alone with the auto-zero storage of 128 lumped columns
behind their clamps, the clamps driven through the frame's auto-zero
pulses, run outside the committed benches.

13.1 Codes high until the clamp levels recover
----------------------------------------------

With the row's storage at 0 V when reset was released, every column read
255 in both of the first two frames (powerup bench at tt, two frames).
VCMI stood at 0.04 and 0.10 V as AZI opened and VCML at 0.11 and 0.21 V as
AZO opened, against 0.86 and 0.79 V settled. VCML came from a 1 uA replica with
0.8 pF, and each output auto-zero hangs about 28 pF of output storage on
it, so it recovered by tens of millivolts a frame, and the lvt latch pair
decided only after several codes of overdrive. VCMI, with a 1 uA sink and a
350 kohm pull-up, carries about 140 pF of gates and first storage in the
gate auto-zero. The benches had not seen it, because the lumped columns
carried only the clamps' junctions on VCML and VCMI, and conv's nine real
columns hold about 2 pF, which the replicas recharge within one auto-zero.

The lumped columns now carry their storage behind the clamps, and each line
is driven by an lvt source follower whose gate sits one Vgs above the
unchanged replica. From 0 V the followers leave VCMI 30 to 46 mV and VCML
19 to 33 mV below their levels when the clamps open in the first frame, and
that frame reads every code right at all four corners (datasheet,
section 4.5).

13.2 Level shift returned through a VBN unit
--------------------------------------------

The first VCMI follower put its level shift's 1.2 uA from vp into the
replica node and took it back out through a VBN unit, which carries 1.0 uA.
The replica's pfet then carried 0.76 uA, and the 350 kohm headroom resistor
raised the replica by 106 mV and VCMI by 116 mV at tt. The shift's current is now copied from its own
pfet (XMhq into XMhd), so the current taken back matches the current put
in, and VCMI stays within 7 mV of the old replica at every corner.

13.3 Complementary follower on VCMI
-----------------------------------

A pfet follower beside the nfet would pull VCMI down as strongly as it is
pulled up. Its gate must sit a pfet Vsg below VCMI, and at ss_cold that left
the level shift's sink 57 mV of drain voltage, so it carried 0.37 uA of
its 0.54 uA and VCMI rose by 99 mV. The complementary half was dropped, and each
line pulls down with its follower's bias alone (2.4 uA on VCMI, 0.6 uA on
VCML).

13.4 Storage floating through reset
-----------------------------------

Reset held the clamps open, so the storage floated through reset. In the
operating point it sits at half the supply (0.85 V at ss_cold), above VCMI
(0.66 V), and the followers pull down only with their bias, so VCMI stood
0.18 V high as AZI opened in the first frame at ss_cold. The sequencer now
holds every clamp closed while rst_n is low, so the storage follows the
lines through reset and the conv frame starts from the clamp levels too.
Charge pushed onto the storage from above under reset, by a pixel line
that rises late, still drains only at the followers' bias (design review,
section 12, K1).

