=============
Design review
=============

1. Scope
========

The plan of the slope ADC was reviewed before design by reviewers who saw
only the specification and the plan. They worked concrete cases through it
and reported only faults that they could show. A second reading of the plan
and the specification followed once the first circuit was under way (cases
P1 to P5). The first whole circuit was then run at the corners and reviewed
(cases C1 to C6), the summing input that replaced its comparator input
was reviewed before it was designed (cases S1 to S5), and the hold mode
that lets the production trim read a column's trip through the logic was
reviewed before it was built into the benches (cases H1 to H7). The drawn
IP was then read as it would be integrated (cases D1 to D7), and the
plan's answers were reviewed before they were built (cases I1 to I5). The
integrated IP was read again with held-out runs (cases F1 to F7), and the
plan's answer to F1, one frame a corner, was reviewed before it was built
(cases G1 to G5). The column strip at a 20 um pitch, with its new pins,
was reviewed before it was signed off (cases J1 to J7, B1 and B2). The
clamps closed through reset and the followers on VCMI and VCML, the answer
to the first frames after reset (case K0), were reviewed before sign-off
(cases K1 to K4). The tables below keep
each failing case, its severity, the fix, the test or run that covers it and
its state. A state of "open" means that the case is listed in
signoff/pending.

2. First review
===============

The first review found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The counter counted the decision at code 0, so every code read one high, a pixel beyond full scale wrapped to 0, and the counter ran again in the done phase once SR_RST cleared TRIP.
     - blocks conversion rows
     - The counter counts only the decisions of codes 1 to 255 that leave TRIP low, only in the ramp phase, and saturates at 255.
     - Icarus bench of the logic at dV = -5, 0.5, 127.5, 506, 510, 530 LSB (the logic's own test); conv columns at -5 and 530 LSB
     - fixed. The Icarus bench passes; conv reads 0 and 255 at every corner. Counting in the done phase and counting past 255 cannot be seen at DOUT, because DOUT is loaded at the end of the ramp.
   * - R2
     - The conv inputs were 1.5 and 2 local steps apart and one sat on a decision level, so a boundary shifted by most of a step still passed, and no run reached codes 0, 217 or 255.
     - rows not measured
     - Inputs at 127.5, 128.5, 255 and 257 LSB, and range columns at -5, 64.5, 358 and 530 LSB in the same frame.
     - conv
     - fixed. conv reads 127, 128, 191, 192, 0, 64, 217, 255 at every corner.
   * - R3
     - In a binary tree the branch switched in at 127 to 128 and 191 to 192 still held tap 255, and charge sharing left 1 to 2.7 LSB on the ramp at the falling edge.
     - blocks boundary rows
     - Tree addressed in reflected Gray code with mirrored branches, so one level switches a step and the new branch holds the adjacent tap.
     - make ramp-settle at ss_cold; boundary
     - built. make ramp-settle now follows a whole ramp (C5); the boundary bench finds both boundaries within 0.25 local step at every corner.
   * - R4
     - Taps at 0.8 to 1.3 V left both standard switches off from 0.88 to 1.0 V at ss_cold.
     - blocks DAC settling
     - String at 0.15 to 0.65 V with an NMOS tree and a buffer of gain 2 about VSSA; auto-zero removes the trim's shift of RAMP(0).
     - make ramp-settle at code 217; buffer_ac at code 255
     - built. The tree conducts at every code at ss_cold, and the 4 LSB region settles to within 0.10 of a step at ss_cold.
   * - R5
     - The feedback divider and trim switches made a pole near 50 MHz and cut the phase margin to 34 to 47 degrees.
     - blocks phase margin
     - Divider compensated with MIM capacitors in the resistor ratio at the inverting input.
     - buffer_ac, worst of DAC codes 0, 128, 255 and trim codes 0, 32, 63
     - fixed. Worst margin 67.5 degrees at ss_cold.
   * - R6
     - During auto-zero each column loads the ramp with its whole coupling capacitor, and no bench looked at that phase.
     - blocks phase margin
     - Ramp line sized for 128 columns; the buffer holds its margin with the auto-zero load too.
     - buffer_ac with both loads
     - fixed. The auto-zero load sets the worst margin.
   * - R7
     - VCMI = VDDA - 0.6 V starved the pair's tail during auto-zero at ss_cold, and both gates fall by the coupling ratio times 1 V during a frame.
     - blocks conversion, boundary and offset rows at ss_cold
     - VCMI from a replica of the pair and its tail; the gate window checked at both ends of the range.
     - noise prints the preamp gain at dV = 0 and 1.0 V at every corner; conv at ss_cold
     - fixed with the summing input (C1): every decision is taken with the gates at VCMI.
   * - R8
     - The offset budget left out the input coupling ratio and the output storage ratio, so mean plus three sigma reached 4.2 to 7.6 mV.
     - blocks offset row
     - Chain gain of at least 13.6 at 85 C, latch sigma at most 8 mV, AZI released before AZO, benches driven at PIX and RAMP.
     - offset
     - fixed. The row is met at every corner (S1).
   * - R9
     - Mismatch ran at typical only, where the weak-inversion gain is highest.
     - blocks offset row unseen
     - The offset row runs its 30 samples at all four corners.
     - offset row
     - built. The row runs at all four corners.
   * - R10
     - A boundary search of 5 to 7 conversions ran 40 to 55 CPU minutes a corner, and CI reached 50 to 60 minutes.
     - blocks CI
     - One frame with four columns a level and interpolation of the latch input; model INL apart from the transistors; faults aimed at short benches; 8 CPU minutes a frame.
     - CI time in README; frame time in the datasheet, section 6
     - open. One frame takes about 14 CPU minutes at tt, over the 8 minutes.
   * - R11
     - The latch clock into the columns was booked at 0.02 mW and no bench loaded LCLK beyond four columns.
     - degrades power margin
     - Lumped LCLK load for the other columns in every whole-circuit bench, 0.06 mW booked for 128 columns.
     - conv.power_mw
     - fixed. 0.627 mW at tt with the lumped load of C6.
   * - R12
     - .noise cannot show the kT/C noise sampled at auto-zero, so the stretch row reads low.
     - misleading figure
     - The noise bench prints the kT/C estimate beside the .noise figure.
     - noise
     - fixed. Both are printed.

3. Second review
================

The second reading found the cases below. Nothing had been simulated for
them, so each was first checked with the shortest run that would show it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - P1
     - Two codes wired to one tap leave a missing decision level, yet every transistor row passes, because they judge only eight codes and the model may not read every tap.
     - missing level unseen
     - The model takes RAMP sampled at the falling edge of every code from a run of the ramp generator with its lumped load stepping through a whole ramp, and its bench fails on any missing or out-of-order code from 0 to 255.
     - conv bench (rows inl, model_missing_codes and model_code_order); dac_codes bench (row dac_missing_codes) with the planted fault dac_taps_swapped
     - fixed. The model bench converts 16 steps a local step from -4 to 516 LSB and counts the codes that no step reads. With the two switches of the 4 LSB two-tap cell swapping taps, the even codes 192 to 254 are missing (model bench at tt on a patched copy, and the fault run of the fresh-clone sign-off run).
   * - P2
     - Auto-zero stores the pair's offset at the gain it has at VCMI, but a bright pixel is decided at a lower gain, so a bench run near dV = 0 understates the offset.
     - blocks offset row
     - The offset bench measures each sample near dV = 0 and near dV = 1.0 V and reports the larger magnitude. The offset budget carries the term Vos,pair (A0/A1 - 1).
     - offset (offset_dv0_mv, offset_dv1_mv)
     - fixed in the bench. The case held: before the preamp's load level was shifted, dV = 1.0 V spread to +-15 mV at tt. The row is still open.
   * - P3
     - The sequencer has no hold mode, so a tester cannot read RAMP at code 255, which lasts one clock after a 7.8 mV step.
     - blocks production trim
     - ramp_sequencer has inputs hold and full that park the DAC at code 0 or 255. The trim bench reads RAMP held static with a 30 pF tester load beside the column load.
     - logic bench (hold mode); trim
     - fixed.
   * - P4
     - A difference of 0.5 fF between the pixel and ramp gate nodes moves the decision level of code 255 by 4 mV, and a trim that reads only RAMP cannot see it.
     - blocks full-scale row after layout
     - Measure the column's trip points with the DAC parked at codes 0 and 255 through an extracted column at each corner, and include the column's gain error in fs_error_mv and in the trim code.
     - trim bench (full_scale row)
     - fixed. The trim bench reads both trip points through ramp_gen and one extracted column. At tt the column's full scale reads 0.11 mV below RAMP(255) - RAMP(0), so the drawn summing group adds little gain error (trim bench at tt, extracted core).
   * - P5
     - The pixel may step on the clock edge that drops AZO, before the column switches open, which stores an input-dependent error.
     - conversion error
     - PIX must hold its reset level until one clock after AZO falls and settle before the ramp starts (datasheet, section 3). conv steps the pixels at that earliest time.
     - conv
     - fixed. conv steps the pixels 33 clocks into the frame.

4. Review of the first circuit
==============================

The first whole circuit was run at the four corners and at two more points
inside the specification's ranges, and its netlists and waveforms were
read. The cases below were shown by those runs. The states give the
figures of the rising ramp, the two-stage summing comparator and the drawn
core, from the runs named in the datasheet, section 4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - C1
     - Both preamp gates fell with the signal, to 0.05 V at tt and below VSSA at the slow corners at dV = 1.0 V, so the bright-end offset did not cancel and the second boundary lay 0.56 and 0.98 local step off at the hot corners.
     - blocks offset and boundary rows
     - Summing-gate input with a rising ramp, so that every decision is taken at the auto-zero state.
     - offset at both ends; boundary; noise at both ends
     - fixed. Offset row -1.49 to +2.69 mV at 3 sigma over the corners, the dV = 1.0 V end within 0.57 mV mean and 0.76 mV sigma; second boundary within -0.25 local step (sign-off run, extracted core).
   * - C2
     - The chain gain was 13.2 at tt and 2.6 at ff_hot, because a fixed level-shift current put the loads out of saturation; near dV = 0 the latch residual was about 18.7 mV at the latch input.
     - blocks conversion, boundary and offset rows
     - Two gain stages with their own offset storage and resistor-sensed loads, chain gain of at least 20, latch with the AZO release at most 10 mV sigma.
     - chain gain in offset, noise, conv and boundary; latch_offset row; conv at ff_hot
     - fixed. Chain gain 22.5 to 32.8 over the corners (noise bench, extracted core), lowest mismatch sample 19.4 at ff_hot; latch 5.4 mV sigma at tt; conv reads every ideal code at ff_hot.
   * - C3
     - The offset bench printed no figure for samples outside its sweep (17 of 30 at ff_hot).
     - row unmeasurable
     - The sweeps reach 14 mV either side at both ends, and a sweep that does not trip prints no figure.
     - offset
     - fixed. Every sample of every corner gives a figure.
   * - C4
     - conv and boundary ran at trim code 32, so the untrimmed full-scale error added up to 0.5 local step at the second boundary.
     - blocks boundary rows at corners
     - benches/frame.py reads the ramp at 27 C and 1.8 V with the corner's process, lets the production trim choose the code and runs the frame at it.
     - conv and boundary print trim_code
     - fixed. The production trim chooses code 33 at every corner, and full scale after trim lies within +0.05 to +0.16 mV.
   * - C5
     - make ramp-settle jumped across 22 to 61 codes and showed an overshoot that a frame never makes.
     - misleading record
     - RAMP is sampled at every falling edge of a whole ramp at ss_cold and compared with each code's settled level.
     - make ramp-settle (Ramp settling runs)
     - built. The worst error was +0.284 of a step at code 125 at ss_cold, and is -0.122 at code 189 with the make-before-break drivers of D3.
   * - C6
     - The lumped LCLK load was 2.6 pF, about three times what 124 clock pins and the line present.
     - misstates the power row
     - 124 times the 4 fF clock pin of one column plus 0.3 pF of line, 0.8 pF.
     - conv.power_mw
     - fixed. conv.power_mw is 0.627 mW at tt.

5. Review of the summing input
==============================

The summing input was reviewed before it was designed, with only the
specification, the plan and the first circuit's figures. The cases below
were found. Their states give figures of the sign-off run named in the
datasheet, section 7, with the comparator core extracted and the ramp
generator as its schematic, unless they name another run.

The circuit was then built to the plan as reviewed. Two details depart from
its examples without changing a level, port, phase or budget: the ramp
buffer's compensation is fixed instead of being switched by AZI, and the
second gain stage carries two neutralising capacitors (Design notes,
sections 5.3 and 8.4). No further review was held for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - S1
     - The latch residual of 18.7 mV sigma over the chain gain of one stage behind k = 0.45 gave 3 sigma of 5.6 to 8.5 mV at tt.
     - blocks offset row
     - Chain gain of at least 20 through two stages released AZI, AZM, AZO one clock apart; latch and AZO release at most 10 mV sigma.
     - offset at every corner; latch_offset; the logic's test of the AZM order
     - fixed. Offset row met at every corner (2.69 mV worst, 30 samples); the sequencer's test catches AZM released with AZI.
   * - S2
     - The ff_hot gain collapse was the preamp's own, so the summing input alone would leave a chain gain of 1.4 there.
     - blocks offset and conversion rows at ff_hot
     - Loads held at their own common mode by resistor sensing, no level-shift current.
     - chain gain at ff_hot and ss_cold; conv at ff_hot
     - fixed. Chain gain 22.5 at ff_hot and 32.8 at ss_cold (extracted core); conv reads every ideal code at ff_hot.
   * - S3
     - With one summing gate the capacitor ratio enters the decision to first order, 0.96 mV sigma at dV = 1.0 V for 100 fF capacitors.
     - blocks offset row at dV = 1.0 V
     - C of 200 fF drawn as a common-centroid group of four, buffer stable with 25.6 pF in auto-zero and 14 pF in the ramp.
     - offset near dV = 1.0 V; buffer_ac with both loads
     - fixed. Offset at dV = 1.0 V has 0.73 to 0.76 mV sigma; phase margin 67.5 to 72.8 degrees with both loads.
   * - S4
     - The decision levels of codes 1 and 255 span 507 LSB, not 508, and a RAMP reading in hold mode holds no column gain.
     - blocks full_scale row
     - The trim takes the column's trip points with the DAC parked at codes 0 and 255 through an extracted column (508 LSB apart when ideal), and chooses the code nearest to 992.19 mV.
     - trim tests (trip points of 0 V and 0.99219 V give code 32); trim bench through a column
     - fixed. See the full_scale row in the datasheet, section 4.
   * - S5
     - A row's pixels stepping at transfer pull up to 11.5 pC from RAMP, which the lumped load did not model.
     - risk to ramp settling before the ramp
     - The lumped load steps its pixel side with the bench's pixels by the full 1.0 V, and the buffer restores RAMP within the transfer phase.
     - conv and boundary with the stepped lumped load
     - fixed. The row's 1.0 V pixel step dips RAMP by about 0.37 V at tt, and RAMP is within 0.05 mV of its auto-zero level 0.7 us later, before the ramp starts (a short run of the boundary frame).

6. Review of the hold readout
=============================

As first built, hold held SR_RST high, so no column latch could trip while
the DAC was parked, and no path led from TRIP to a pin. The change that
lets the latch keep its first trip in hold and shows TRIP on DOUT bit 0 was
reviewed by one reviewer who had only the specification, the plan and the
proposed change. The reviewer worked the cases clock by clock and ran no
simulation. The faults below were found. The logic was then changed as the
fix column says, and the benches check it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - H1
     - A sweep that moves the pixel fall up from below the trip reads 1 from its first sample, because the SR latch holds the first trip, so the trim would take the staircase's start as its trip point.
     - trim result meaningless
     - Every staircase starts on the side where the column does not trip and moves the fall down one step a clock. The trim refuses a staircase that has tripped before its first step or never trips.
     - trim tests (a trip before the first step and no trip are refused); logic bench trim frame
     - fixed.
   * - H2
     - Hold entered at the code the DAC already holds never raised SR_RST, so a column that had tripped in the ramp, or that tripped on its offset with the pixel at reset, kept a stale trip.
     - trim result meaningless
     - SR_RST is held high for 16 clocks whenever hold is taken, whatever the code.
     - logic bench and RTL testbench (hold entered in transfer and in the ramp)
     - fixed.
   * - H3
     - One clock of SR_RST after the DAC moves between codes 0 and 255 ends 75 ns after a 992 mV step of RAMP, which the buffer cannot slew and settle, so a column on the no-trip side could latch a false trip.
     - false trip
     - SR_RST is held high for 16 clocks after every move of the parked code, as long as the transfer phase.
     - logic bench and RTL testbench (clear width); trim bench, whose code 255 staircase starts 16 clocks after the code moves, with the pixel already on the no-trip side
     - fixed.
   * - H4
     - Hold raised during auto-zero released AZI, AZM and AZO together, or after an incomplete auto-zero, and the first armed decision was taken with a chain that was not zeroed.
     - trim error
     - The sequencer takes hold only after AZO has fallen in a frame that ran its whole auto-zero. An earlier request, or reset released with hold high, waits for it.
     - RTL testbench and logic bench (hold raised during auto-zero and with reset released)
     - fixed.
   * - H5
     - Long sweeps in hold place the code 255 reading about 30 us after AZO, twice the storage time of one frame, so any droop of the stored state enters full scale.
     - trim error, size unknown
     - Each trip point is found with a short staircase: the trim bench decides its last code 255 step 65 clocks (3.2 us) after AZO falls, well inside the 271 clocks of a frame. The datasheet limits the procedure to the same length.
     - trim bench timing tests
     - fixed in the procedure. No droop figure is measured.
   * - H6
     - With the pixel still near dV = 0 when full rises, the first armed decision at code 255 sees the ramp past the pixel and trips, and DOUT still shows the code 0 trip in the clock in which full rises.
     - false trip
     - The pixel moves to the start of the code 255 staircase before full rises, and readings start after the 16 clear clocks.
     - trim bench (pixel moved half a clock before the code); datasheet, section 3.3
     - fixed in the procedure.
   * - H7
     - Hold released with the pixel near the bright end makes the next auto-zero store that level as the pixel's reset.
     - next frame wrong
     - The procedure returns the pixel to its reset level before hold is released.
     - datasheet, section 3.3
     - fixed in the procedure.

The reviewer found that these cases held: the move between codes 0 and 255
switches one bit of GRAY, hold entered in the transfer, ramp or done phase
keeps the stored auto-zero, full changing on the edge of hold entry or
release, a pixel that never trips reads as a missing reading, the sign of
the span (swapped references give a negative span), and the readout timing,
in which TRIP rises within 15 ns of the falling edge and DOUT takes it 25 ns
later, as the counter does.

7. Review of the drawn slope ADC
================================

The landed IP, with every row met and both configurations signed off, was
read as at a design review: its netlists, benches, constraints and pending
list, with runs of references 2% off. The cases below were shown by those
files and runs. The fixes follow the plan's answers, and the states give
the figures of the runs named in the datasheet, section 10.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - D1
     - TRIP fed the count enable of eight flops unsampled. At ss_cold the extracted latch and SR latch raised it 22 ns after the falling edge with under 1 mV at the latch input, 3 ns before the counter's edge, and a TRIP inside the flops' aperture at 127 to 128 could leave any code. The flow gave TRIP an arrival of 10 ns.
     - blocks conversion rows in silicon; misleading flow slack
     - One sampling flop a column, whose output alone enables the count. The count window and the load of DOUT move one clock later and the frame is 307 clocks. The flow's constraints give TRIP an arrival of 40 ns. A cross-coupled NMOS pair in the latch brings the delay within 15 ns.
     - logic bench (TRIP at 40 and 49.5 ns, DOUT read in each done clock); flow slack; latch_delay row at every corner, extracted
     - fixed. latch_delay 11.7, 14.8, 11.7 and 9.2 ns at tt, ss_cold, ss_hot and ff_hot (extracted); flow setup slack +10.35 ns with TRIP at 40 ns.
   * - D2
     - The drawn core is 109.5 um wide, while the benches wire the columns at a 20 um pitch.
     - misleading settling and power figures
     - Columns drawn at a 20 um pitch that abut, with the benches' wiring taken from the drawing.
     - drawn width; an array of four columns through DRC and LVS; frames with the drawn wiring
     - fixed. Every cell is 20.0 um wide and a column 20.0 x 200.7 um (4,015 um2, layout/comparator_core.py). The four-column array passes DRC and LVS in signoff/comparator_core.toml. RAMP, LCLK and the bias lines take their resistance and capacitance from the drawn met3 tracks, with the real columns at the far end of the row's line, in every whole-circuit frame and in make ramp-settle (cases J1 to J7).
   * - D3
     - Each DAC driver turned N through one inverter and P through two, so a rising Gray bit floated the switching branch and a falling one joined two taps. The worst ramp error was +0.284 of a step at code 125 at ss_cold.
     - degrades boundary margin
     - Each code driver is a cross-coupled NAND pair behind a pin inverter, so a select line falls only after the other has risen. Bit 0 overlaps by 234 ps at ss_cold and 177 ps at ff_hot.
     - make ramp-settle at ss_cold
     - fixed. -0.121, -0.122 and -0.099 of a step in the 1, 2 and 4 LSB regions at ss_cold (make ramp-settle, schematic).
   * - D4
     - The trim read the code 255 trip point within 18 mV of 992 mV, while its range corrects about 25 mV, so parts with VREFHI at 0.64 or 0.66 V were refused.
     - rejects parts that the trim corrects
     - The code 255 staircase spans 33 mV either side, the range with a fifth to spare. An end code is taken while it leaves less than one step.
     - trim tests (staircase reach, end codes, refusals beyond both ends); make trim-range
     - fixed. References 1.8% low and 2.6% high are trimmed to codes 63 and 1, and conv reads every ideal code there at tt and ss_cold, with boundary errors within 0.2 of a step (make trim-range).
   * - D5
     - No bench loaded the bias lines beyond eight columns, although VBP carries about 1 pF of tail gates a column.
     - misleading start-up figure
     - The tail gates, latch tails and clamp sources of the other columns load VBP, VBN, VCMI and VCML behind 2.56 mm of line in every frame and in the trim's conversions, and those of 128 columns in the start-up bench, which prints the power-up time of a far-end replica tail.
     - startup bench (bias_startup row, power-up time)
     - fixed. Power-up time 90 to 122 us, master current 1.70 to 2.57 uA (startup, schematic).
   * - D6
     - The noise bench drove RAMP from an ideal source, so the ramp generator's own noise, common to a row, was stated nowhere.
     - misleading noise figure
     - A row-noise bench gives the ramp generator's noise at RAMP, referred to PIX through the column's 10 ns response.
     - make row-noise (datasheet, section 4.4)
     - fixed. 0.27 to 0.35 mV rms at code 128 and 0.30 to 0.39 mV rms at code 255 (row_noise, schematic).
   * - D7
     - A fresh-clone CI took 49.7 minutes against the aim of 30.
     - degrades landing margin
     - The frames and the flow are listed first, and the core's configuration runs beside the whole circuit's.
     - CI time recorded in the README
     - open. The frames of conv, boundary and agreement became one conv run a corner (cases F1 and G1 to G5). The fresh-clone run of commit 3cf4c86 took 33.0 minutes of wall time and 144.3 CPU minutes (README; 31.0 and 136.9 for commit d2a37d3, and 50.2 and 217.6 for commit 290c0c4 on a slower machine), so the aim of 30 minutes is still missed and stays listed as ci_time in signoff/pending.

8. Review of the integration change
===================================

The plan's answers to D1 to D7 were reviewed by one reviewer with only the
specification, the plan and the measured figures, who found the cases
below. Make before break at the tree's upper levels was worked and held,
as did the settling budget and the 20 um pitch for the capacitors and the
input pair.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - I1
     - The sampling flop delays each decision by one clock. The old count window counts the decisions of codes 0 to 254, and a window moved alone counts code 255 only at the first done edge, so 510 LSB reads 254 in done clock 0.
     - blocks conversion rows
     - Count window and DOUT load one clock later, two done clocks after the load, a frame of 307 clocks.
     - logic bench reading DOUT in each done clock, with TRIP at 40 and 49.5 ns
     - fixed. 0 failures and 0 unknown outputs with TRIP at both times (logic).
   * - I2
     - A known answer at code 32 alone passes a trim whose step has the wrong sign or size, and the range-end runs at 0.64 and 0.66 V reach codes 57 and 8, not the ends.
     - blocks full-scale row off centre
     - Known answers at codes 0, 1, 8, 57, 62 and 63, refusals beyond both ends, range-end runs within two codes of each end.
     - trim tests; make trim-range
     - fixed, with one listed miss: the plan's answer of code 8 for 1012.03 mV reads 7 (design notes, section 10.3). The range-end runs chose codes 63 and 1 (make trim-range).
   * - I3
     - Twelve frames at the 8-minute ceiling and the other runs make 244 CPU minutes, 30.5 minutes on 8 cores perfectly packed.
     - degrades landing margin
     - Longest runs first.
     - CI time recorded
     - open for the wall time. One frame a corner replaces twelve frames, and CI took 144.3 CPU minutes against the budget of 220 and 33.0 minutes of wall time (fresh-clone run of commit 3cf4c86). The frame itself takes 8.8 to 9.7 CPU minutes (frame_cpu_time and ci_time in signoff/pending).
   * - I4
     - Row noise read at code c alone shows 71% of the noise that a decision sees.
     - misleading noise figure
     - The root of n(0) squared plus n(c) squared at codes 128 and 255.
     - make row-noise
     - fixed.
   * - I5
     - A power-up time taken when VBP is within 1% ends early, because 1% of its gate voltage is about 40% of a weak-inversion tail current.
     - misleading power-up figure
     - A far-end replica tail judged to 1% of its current, and a bench of 160 us.
     - startup bench
     - fixed.

9. Review of the integrated IP
==============================

The landed IP, with the sampled TRIP, the faster latch, the
make-before-break DAC drive, the whole trim range and the bias lines
loaded as 128 columns, was read as at a design review, with a fresh-clone
CI run and held-out pixel levels through copies of the conv deck. The
cases below were shown by those files and runs. The states give the
figures of the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - F1
     - A fresh-clone CI took 68 to 85 minutes and 382 to 488 CPU minutes. Twelve frames ran the same circuit at the same trim code, each after its own trim reading, and agreement's frames and the flow started after 37 minutes.
     - degrades landing margin
     - One conv run a corner gives the conv, boundary, agreement, trim and model figures, and the locked rows start it first.
     - fresh-clone CI time in the README; start times in the sign-off logs
     - open for the wall time. The fresh-clone run of commit 3cf4c86 took 144.3 CPU minutes and 33.0 minutes of wall time, and the conv runs started at 0 minutes (ci_time in signoff/pending).
   * - F2
     - The plan gave code 8 for a span of 1012.03 mV, while the divider's law gives code 7, which the trim returns.
     - misleading test
     - The plan gives code 7. The test of code 8 stays as a listed miss.
     - trim tests
     - fixed. tests/test_trim.py gives code 7 and keeps code 8 as an expected failure (175 passed, 1 expected failure, sign-off run).
   * - F3
     - The review table held placeholders in place of the states of D7 and I3.
     - misleading record
     - States written from the runs.
     - this table
     - fixed. Both states name the fresh-clone run of commit 3cf4c86.
   * - F4
     - The flow's constraints gave TRIP an arrival of 25 + 15 ns, the budget, while a crossing recorded 16.5 ns.
     - misleading slack
     - TRIP arrives at 42.5 ns, the worst recorded delay and 1 ns of margin.
     - flow slack
     - fixed. Setup slack +7.84 ns and hold slack +0.24 ns at the slow and fast corners, no violation (flow, sign-off runs of commits 290c0c4 and d2a37d3).
   * - F5
     - `make conv` stopped in a fresh clone, because its target built the logic and not the layout.
     - blocks a new user
     - Every bench target builds what the configurations list.
     - the README's main command in a fresh clone
     - fixed. `make conv` in a fresh clone of commit 8d667b3 with an empty HOME built the logic and the layout and printed every figure (every ideal code, power 0.626 mW at tt).
   * - F6
     - The model's ramp run held VREFHI at 0.65 V while the trim chose its code with the corner's VREFHI. At 0.6625 V the model's ramp spanned 966.8 mV and its INL read 2.9 local steps.
     - misleading model figures off the nominal references
     - The deck keeps 0.65 V as its default, and the model's deck assembly sets the corner's VREFHI once.
     - tests/test_model.py; make trim-range
     - fixed. At VREFHI 0.6625 V the model's ramp spans 991.0 mV and its INL is 0.24 local step (make trim-range, ss at 1.9 V and -20 C).
   * - F7
     - Held-out pixel levels at ss, 1.9 V, -20 C with VREFHI at 0.6625 V read 232 where 231 is ideal, so the level of code 232 sits at least 0.2 local step low after the common offset is removed, and no row sees it.
     - degrades linearity at the ends of the trim range
     - The model's INL over the whole range at both ends of the trim range, held to 1 local step, with its worst level checked on transistors.
     - make trim-range; make trim-range-probe
     - fixed. The model's INL is 0.13 to 0.24 local step at five range-end corners. At the corner of the case the levels of the 4 LSB region sit 0.24 step low in the model, and the transistors read 231 at 414.4 LSB and 232 at 415.4 LSB as the model does, which places code 232's INL between -0.29 and -0.04 step (datasheet, section 3.4). No level needed mending.

10. Review of the frame change
==============================

The plan's answer to F1 and the repairs F5 to F7 were read by one reviewer
with the specification, the plan, the locked limits, the work order and
the benches, by reading alone. The cases below were found. The states give
the figures of the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - G1
     - The merged conv with twelve more columns and the model beside it would take 24 to 31 CPU minutes against a limit of 35, and with the flow, three trims and the core's configuration about 16 processes would share 8 cores.
     - blocks sign-off
     - As few boundary columns as keep the fit, a time limit from a measured run with half again as margin, and two processes counted for a conv run.
     - fresh-clone CI; start and end times in the sign-off logs
     - fixed. The frame carries one boundary column and reads each level from two columns half a step either side (Design notes, section 11.2). conv's limit was then set to 36 minutes, half again over the 23.4 minutes of its longest run there (the run itself had a limit of 45), and the whole circuit's configuration ran three benches at a time and the core's one, at most eight processes. In the sign-off run of commit 290c0c4 conv at tt, ss_cold and ss_hot ran from 0 to 18 minutes and conv at ff_hot from 18 to 41 minutes. On a slower machine that count left most cores idle and conv passed its limit (run of commit 25c917c); the configuration now runs half again as many benches as cores, and each limit is half again over the run of commit ef41dfb (Design notes, section 11.9).
   * - G2
     - The planted DAC fault reran the model bench at four corners after every row, 14 to 22 minutes.
     - misleading target
     - The DAC fault is aimed at a row of missing codes at tt alone, read from a short bench of the DAC's levels through the model.
     - dac_codes bench and its fault
     - fixed. dac_codes takes 1.2 to 2 minutes, and the three faults of the whole circuit took 1.3 minutes; the fault left 32 codes missing (sign-off runs of commits 290c0c4 and d2a37d3).
   * - G3
     - column_load.spice fixed 124 lumped columns for every bench, so conv loaded the ramp with 132 columns and boundary with 136.
     - misleading phase margin, trim and settling
     - The count of lumped columns is a parameter passed by conv alone, for the ramp line, the lumped pixels and the bias lines.
     - conv; buffer_ac unchanged
     - fixed. conv carries nine real columns and 119 lumped ones. buffer_ac, the trim and the model's ramp keep 124 and their figures are unchanged (67.5 deg worst phase margin, 0.84 mV trim step at tt).
   * - G4
     - conv's power formula removed three of the four column-supply columns, so more columns on that supply would give a false pass, and on the main supply a false fail.
     - misleading power row
     - The extra columns go on the column supply and the formula removes all but one.
     - conv at tt before and after
     - fixed. 0.6266 mW before and 0.6257 mW after at tt, -0.15% (Design notes, section 11.1).
   * - G5
     - A ramp deck that sets VREFHI itself either breaks the model (no default) or leaves F6 unmended (a default that nothing overrides).
     - blocks the model rows or leaves F6
     - The deck keeps 0.65 V as its default and the model's deck assembly sets the corner's VREFHI exactly once, with a test, and the trim-range runs add the corner of F7.
     - tests/test_model.py; make trim-range
     - fixed. The tests pass, and the model follows the corner's VREFHI in the range-end runs (F6).

11. Review of the column strip
==============================

The answer to D2, columns drawn at a 20 um pitch that abut with the
benches' wiring taken from the drawn tracks and two new pins RAMPC and
LCLKC, was read by one reviewer with only the specification and the plan
of the change, by hand calculation alone. A second reviewer read the ramp
buffer's output resistor that the change brought (cases B1 and B2). The
cases below were found. The states give the figures of the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - J1
     - 128 columns draw 3.84 mA a rail, and one 3.0 um met3 strap is about 40 ohm over 2.56 mm, so the far columns lose 26 to 51 mV of supply fed from one end. VBP is referred to VDDA at the ramp generator, so a far preamp tail would lose half its current and its time constant would pass 20 ns.
     - blocks a row in silicon
     - Each column joins its supply straps through a met4 riser a rail and carries the row's current on met5 bands across the strip. VDDA and VSSA are fed at both ends of the row (datasheet, section 2).
     - the script's printed met5 width; LVS of the four-column array with no joined supplies; drop computed from the drawn widths
     - fixed in the drawing. 21.6 um of met5 for VDDA and 23.8 um for VSSA a column, 2.5 ohm over the row with the met3 straps, 1.2 mV of drop fed at both ends and 4.9 mV at one end (tt, computed), so both ends are fed (datasheet, section 2). The benches carry no supply resistance.
   * - J2
     - The change's text listed no lumped pixel node on the row's line, which would drop the row's transfer step to 3% of its charge.
     - misleading figure
     - none needed: each section of the line couples its share of the lumped summing gates to the stepped pixel node.
     - conv's transfer step through column_load
     - held. column_load's four sections each carry C to the lumped pixel node PIXL, stepped by the frame.
   * - J3
     - Tracks beside RAMP or a bias line couple each column's control edges into it, and a bench with nine real columns sees a fourteenth of a row's coupling.
     - degrades a margin
     - RAMP's neighbours are the VSSA strap and the cell's top edge. AZI runs between VCMI and azib, off VBP (Design notes, section 12.8). LCLK and VBN are 2.1 um apart.
     - extracted preamp and latch couplings
     - fixed for RAMP and VBP: AZI to VBP 0.15 fF (2.42 before), RAMP to any control track under 0.01 fF, extracted. Open for VBN (signoff/pending, vbn_clock_coupling): LCLK couples 0.65 fF a column to VBN in the extracted latch, about 83 fF over the row, which swings VBN by about 6 mV either way at the clock, a sixth of the latch tail at each falling edge, while the benches carry nine columns' share. The lumped columns' track capacitance is to the substrate only.
   * - J4
     - A bench that joins RAMP straight to RAMPC puts the real columns back at the near end, and every row still passes.
     - misleading figure
     - A test of every bench that instantiates the slice or the row's line.
     - tests/test_wiring.py (ports given, RAMP apart from RAMPC and LCLK from LCLKC, the line's length for 119, 124 and 128 columns)
     - fixed. No planted bench slip is run.
   * - J5
     - The change's text had the production trim read RAMP, which cannot see the systematic column gain.
     - misleading figure
     - none needed: the trim's conversions go through a column at RAMPC, and RAMP in hold mode gives only the trim step.
     - trim and full_scale rows through the extracted column
     - held.
   * - J6
     - The kit's separate model file of cap_mim_m3_1 gives a mismatch of 2.8% over the root of the area, which would put the summing pair at 0.40% and the offset row at 12 mV.
     - blocks a row if it held
     - none in the design. The combined models that every bench simulates give 0.47% over the root of the area (sw_mm_cmim), and the offset bench draws it.
     - offset bench, sigma at dV = 1.0 V against dV = 0
     - held for the simulated models. The two model sets of the kit disagree, and the sign-off uses the combined one.
   * - J7
     - Reshaped capacitors could change value by their perimeter, and the lumped track capacitance, taken over the substrate, is below that of a track over lower metal.
     - misleading figure
     - The four input units share one shape (3.3 by 29.4 um, the old square's area), and the combined models carry no perimeter term. The lumped columns take the track's substrate capacitance.
     - LVS sizes; conv's power
     - open for the lumped track capacitance (signoff/pending, lumped_track_capacitance; up to 0.5 pF of the ramp's 14 pF); the four units are equal.
   * - B1
     - The ramp at the far end leaves up to 0.137 of a step at a falling edge at ss_cold, twice the linear budget of tap and buffer, and the slowest crossover is at ff_hot, where ramp-settle is not run.
     - degrades a margin
     - The ramp's settling measured at ss_hot and ff_hot as well, and the boundary rows read at all four corners.
     - make ramp-settle at ss_cold; ramp_settle at ss_hot and ff_hot; conv's b2_error_steps
     - recorded. At the far end of the line the ramp leaves at most 0.137, 0.197 and 0.063 of a step at ss_cold, ss_hot and ff_hot (Ramp settling runs, commit 7238532), and conv's second boundary reads -0.18, -0.22, -0.21 and -0.07 local step at tt, ss_cold, ss_hot and ff_hot (sign-off run), within the plan's 0.25. The excess over the linear budget was there before the line (0.121 at ss_cold) and is not traced yet.
   * - B2
     - RAMP's DC output resistance is now the 40 ohm resistor (up to about 73 ohm with its contacts), so a DC load at RAMP moves a reading there.
     - misleading figure
     - The datasheet gives the resistance and asks for 1 Mohm or more on RAMP.
     - datasheet, section 2
     - fixed in the datasheet. Every bench reads RAMP with no DC load.

12. Review of the reset and clamp-level change
==============================================

The first frames after reset read high (case K0). The answer holds every
clamp closed while rst_n is low and drives VCMI and VCML through lvt source
followers above the unchanged replicas. It was read by one reviewer with
only the specification, the plan and the text of the change. The reviewer
ran small ngspice decks of the two lines at the four corners, with ideal
switches and lumped ideal storage in place of the columns and an ideal
master current, and worked the rest by hand. The cases below were found.
The reviewer also worked the lines' levels, the level shifts' headroom,
the recharge from 0 V, the followers' stability, the clamps' charge
injection, the logic's reset sequence, hold mode and the power row, which
held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - K0
     - With the row's storage at 0 V at reset, every column read 255 in the first two frames at tt, because 1 uA replicas recharge about 28 pF of output storage on VCML and 140 pF on VCMI by tens of millivolts a frame.
     - degrades a row after reset
     - Clamps closed through reset, lvt followers on VCMI and VCML, storage in the lumped load.
     - powerup row at ss_hot; make powerup at every corner
     - fixed. The powerup row read every code right in frame 1 at ss_hot in the sign-off run of commit 5b8f2de, and make powerup did at all four corners. Before the change every column read 255 in frames 1 and 2 at tt and in frame 1 at ss_hot (powerup bench).
   * - K1
     - The followers pull down only with their bias, 2.4 uA on VCMI and 0.6 uA on VCML. A 1.6 V rise of PIX and RAMP under reset, after the lines are up, pushes 41 pC into VCMI, which stays 268 mV high 1.5 us later and leaves 5 mV only after 19 to 21 us. A 0.5 V rise of the second-stage outputs under AZO holds VCML high for 25 to 27 us. The powerup bench starts from storage below the lines, and the startup bench holds the far plates at VSSA.
     - degrades a margin
     - The datasheet asks for rst_n to stay low for 30 us after the later of the power-up time and the pixel lines reaching their reset level (section 4.5). A pull-down switched on during reset would need a reset input on the bias generator, and is not built.
     - the reviewer's decks of the two lines; startup (VCMI within 5 mV 19 to 36 us and VCML 11 to 14 us after the supply starts to rise)
     - open (signoff/pending, reset_pulldown). No whole-circuit bench runs from a supply ramp with the pixel lines rising under reset.
   * - K2
     - The change's text said that the followers recharge the storage with milliamps. Only the first hundreds of millivolts go that fast, and the last tens settle with a time constant of 1.5 to 2.1 us on VCMI and 1.5 to 1.9 us on VCML against auto-zero windows of 1.5 and 1.6 us, so each auto-zero removes about half of a small error.
     - misleading figure
     - The datasheet gives the residual of each line when its clamps open in the first frame, and the followers' bias.
     - make powerup at every corner (VCMI 30 to 46 mV and VCML 19 to 33 mV below their levels, every code right)
     - fixed in the datasheet (section 4.5). A second frame at ss_hot read every code right with VCMI 20 mV and VCML 12 mV low (make powerup, two frames).
   * - K3
     - The change's text had the three clamps open in the last two clocks of auto-zero, which three releases one clock apart cannot do.
     - misleading statement
     - none in the design. The sequencer lowers AZI, AZM and AZO at the edges that start clocks 30, 31 and 32, as the frame table gives.
     - logic bench (AZI, AZM and AZO in every clock, in reset and after its release)
     - held.
   * - K4
     - The bias generator draws 24.2 uA at tt and 30.3 uA at ff_hot with the ramp buffer's 11 to 14 uA bias, against the plan's budget of 20 uA. Before the change it drew 19.7 and 24.8 uA.
     - misleading budget
     - Budget of the bias generator revised to 31 uA at the worst corner. The power row holds at tt.
     - operating point of the bias generator (schematic); conv's power at tt
     - revised. conv's power at tt is 0.628 mW in the sign-off run of commit 5b8f2de (0.620 mW before), and the datasheet gives the budget (section 6.1).


13. Review of the sign-off runs on shared cores
===============================================

The fresh-clone run of commit 25c917c passed CI's limit of 120 minutes
with three runs of the whole circuit at a time (Design notes, section
11.9). The answer runs half again as many as cores, shares the production
trim's reading between the benches of one process within a sign-off run,
starts the powerup row first of the project's rows and sets each limit
half again over the run of commit ef41dfb. It was read by one reviewer
with only the specification, the plan and the text of the change, who
worked the cases below by hand. The reviewer found no fault in the order
of the rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - L1
     - On 2 cores make test gives -j 3, and 579 CPU minutes need at least 290 minutes of wall time, or 145 on 4 cores, past CI's 120. Sharing the cores raised the CPU time from 366 to 579 minutes, the frames from about 25 alone to 33 to 35.
     - blocks sign-off on small machines
     - The plan's CPU budget of 220 minutes, which needs a cheaper frame or fewer frames in CI.
     - fresh-clone CI with /usr/bin/time
     - open (signoff/pending, ci_time and frame_cpu_time). No run on 2 or 4 cores was made.
   * - L2
     - The limits were measured with about two processes a core. On 2 cores at -j 3 conv would stretch to about 123 minutes, past its 112, and a limit three times the old one no longer catches a frame grown by the plan's 10%.
     - weakens a guard
     - Limits measured with each bench holding its own cores.
     - fresh-clone CI
     - open, with L1. On 8 cores the runs of commits ef41dfb and f0d55da ended within their limits.
   * - L3
     - nproc gives the cores that the process may run on, and a CPU quota without a CPU set would give more runs than the quota carries.
     - degrades a margin
     - -j from the CI file or the quota.
     - none
     - open. On the machines of the runs named here nproc gave 8, the cores that lscpu lists.
   * - L4
     - The key holds only the deck and the netlist's text, so a deck whose nested include changed would keep its key.
     - could hide a fault
     - Every included file in the key.
     - tests/test_decks.py (separate sign-off runs share nothing)
     - not a fault as run. The store lies in the sign-off run's own folder, which signoff empties, and within one run every bench reads the same files. A planted fault runs in a tree of its own (faults/NAME/run/spec), and none is aimed at conv or powerup.
   * - L5
     - The core's configuration could empty the store, a killed first reader could leave the second waiting, and a rename across file systems is not atomic.
     - could fail a run
     - One store a run, flock, the partial file inside the store.
     - tests/test_decks.py (a failed deck leaves nothing to take, two benches at once)
     - not a fault as built. The core's configuration has its own folder, flock is released when its holder exits and the waiting bench then runs the deck itself, and the partial file is renamed within the store.
   * - L6
     - The CPU time fell by 3 minutes between the two runs, so the saving of the shared reading is not shown.
     - misleading figure
     - Each reading says whether it was run or taken.
     - conv's and powerup's command logs (read_cpu_min = 0.00 and a line naming the source deck), read.log's first line
     - held. The wall time of the powerup run fell from 48.9 to 44.4 minutes and it started 3.2 minutes earlier. CPU times of two runs on a shared machine differ by more than one reading.
   * - L7
     - A helper that runs decks for benches and substitutes their logs could count as a runner around what signoff checks.
     - rule
     - Drop the helper.
     - none
     - disputed. The helper lies inside the project's own conv and powerup commands, whose figures signoff reads and judges as before, and it touches none of signoff's checks or settings.
