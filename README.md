# nyala-slope

nyala-slope is a column-parallel single-slope ADC for CMOS image sensors in
SKY130 at 1.8 V. One ramp generator serves 128 columns. Each column turns a
1.0 V pixel swing into an 8-bit word that spans a 9-bit range of 512 LSB
(1 LSB = 1.953 mV). The ramp rises from 0.30 V in 1 LSB steps for 128 codes,
2 LSB steps for 64 codes and 4 LSB steps for 64 codes, while the counter
advances one code a clock, so the quantization step follows the photon shot
noise. A frame of 307 clocks takes 15.35 us at 20 MHz: 12.8 us of ramp,
2.4 us of auto-zero and transfer, and three clocks to count the last
decision and present DOUT.

Each column couples its pixel and the ramp through two equal 200 fF
capacitors onto one summing gate, so every decision is taken with the
comparator at the state in which its offsets were stored, whatever the
pixel level. Two auto-zeroed gain stages, each with its own offset storage,
follow. The DAC tree is addressed in reflected Gray code, so each step
switches one level of the tree. The code changes on the rising clock edge
and the column latch decides on the falling edge, half a clock later, so
every decision belongs to the step that made it in all three slope regions.
Each column's TRIP is sampled by one flop before it enables the count, so
a decision close to the clock edge can move a code by one count but never
split its bits. Reset holds every column in auto-zero, and the bias
generator drives the clamp levels VCMI and VCML through source followers
that recharge the row's auto-zero storage to within a few tens of
millivolts in one auto-zero, so the first frame after reset converts like
every later one.

Each column is drawn as one strip 20.0 um wide and 200.74 um tall
(4,015 um2, as `make layout` prints): the preamp (20.0 x 158.0 um) with PIX entering at its top,
the latch (20.0 x 16.7 um) and the SR latch (20.0 x 22.1 um) with TRIP
leaving at its bottom. RAMP, LCLK, the auto-zero lines, SR_RST, the bias
lines and the supplies cross every strip on fixed met3 tracks from edge to
edge, so the columns join by abutment, and met5 bands carry the row's
supply current. A row of 128 columns is 2.56 x 0.20 mm (0.51 mm2), with
the ramp generator at one end; the ramp generator is not drawn yet. The
benches take the resistance and capacitance of RAMP, LCLK and the bias
lines from these tracks, with their real columns at the far end of the
row's line.

## Block diagram

```
             VREFLO VREFHI                   TRIM[5:0]
               |      |                          |
 GRAY[7:0] -> +--------------------+    +---------------------+
              | ramp_dac           |--->| ramp_buffer         |--+-- RAMP, rising
              | 512 res_high_po    |    | gain 2 about VSSA,  |  |   0.30 to 1.29 V
              | units, code 0 at   |    | 64 trim taps at the |  |   (128 columns)
              | VREFLO, Gray tree  |    | inverting input     |  |
              +--------------------+    +---------------------+  |
 bias_gen --- IBUF, VBP, VBN, VCMI, VCML (followers) -----+      |
 CLK -> clock_buffer -> LCLK ----------------------+       |      |
                                                   v       v      v
 PIX[n] -----------------------------------> +--------------------------+
 AZI, AZM, AZO, SR_RST ----------------------> | preamp > latch > sr_latch|--> TRIP[n]
                                             +--------------------------+
 TRIP[n] -> slope_adc_logic (ramp_sequencer, column_counter[n])
        -> GRAY, AZI, AZM, AZO, SR_RST, DOUT[n]
```

## Results

The table below lists every row of the specification and of the project
with its present figure, the worst over the four corners of the locked
limits (tt, ss_cold, ss_hot, ff_hot). The figures come from `signoff run`
on both configurations, made by `.ci/run` in a fresh clone of commit
f0d55da with an empty HOME, whose last lines were SIGNOFF PASS for both
configurations. The runs of commits 5b8f2de, 7863e76 and ef41dfb, whose
circuits are the same, gave the same figures (CI time, below). Three of the seven analog blocks are drawn: the preamp,
the latch and the SR latch. In every whole-circuit and column bench they
are their extracted layout (capacitance only), drawn as one 20 um strip
a column, while the ramp DAC, ramp
buffer, bias generator and clock buffer are schematics, so signoff marks
those rows "on the schematic". The whole circuit runs once a corner in the
conv bench, which also gives the trim's figures at the corner and the
real-number model's, set from block runs at the same corner. Items that
are not met are listed in `signoff/pending` with their reasons, and the
datasheet (doc/datasheet.rst) gives every corner.

| Row | Limit | Figure (worst) | Corner | Run | State |
|---|---|---|---|---|---|
| conversion_typical | at most 1 code | 0 codes (127, 128, 191, 192, 0, 64, 217, 255) | tt | conv, core extracted | met |
| conversion | at most 2 codes | 0 codes | all | conv, core extracted | met |
| boundary1_distinct | at least 1 code | 1 code | all | conv, core extracted | met |
| boundary2_distinct | at least 1 code | 1 code | all | conv, core extracted | met |
| boundary1_level | within 0.5 local step | -0.07 local step | tt | conv, core extracted | met |
| boundary2_level | within 0.5 local step | -0.21 local step | ss_cold | conv, core extracted | met |
| model_agreement | at most 1 code | 0 codes (every conv input, both lists equal) | all | model against the conv frame, core extracted | met |
| inl | at most 1 local step | 0.17 local step (code 165) | ss_hot | model in conv, set from block runs (core extracted) | met |
| full_scale | within 3 mV | +0.62 mV after trim (-0.58 mV before, tt) | ff_hot | conv, trim through an extracted column | met |
| trim_step | at most 1 mV | 0.85 mV | ss_cold | conv, RAMP in hold mode, schematic | met |
| power | at most 0.8 mW | 0.628 mW | tt | conv, core extracted | met |
| flow_violations | 0 | 0 | | stock flow, sky130hd, 128 columns | met |
| flow_setup | at least 0 ns | +7.84 ns | slow and fast | stock flow, 5% derate, TRIP at 42.5 ns | met |
| flow_hold | at least 0 ns | +0.22 ns | slow and fast | stock flow, 5% derate | met |
| offset | within 4 mV at 3 sigma | -1.80 to +1.91 mV | ff_hot | offset, core extracted, 30 seeds | met |
| offset (core) | within 4 mV at 3 sigma | -1.77 to +1.64 mV | tt | comparator_core, extracted, 30 seeds | met |
| noise (stretch) | at most 0.5 mV rms | 0.37 mV rms, kT/C 0.014 mV | ff_hot | noise, core extracted, .noise | met |
| buffer_phase_margin | at least 55 deg | 69.5 deg | ss_cold | buffer_ac, schematic, row's line from the drawn tracks | met |
| bias_startup | at least 1.0 uA | 1.70 uA | ss_cold | startup, schematic, bias lines of 128 columns | met |
| logic_bench | 0 failures | 0, TRIP at 40 and 49.5 ns | | Icarus, ideal model | met |
| logic_reset | 0 unknown outputs | 0 | | Icarus, ideal model | met |
| latch_offset (project row) | at most 10 mV sigma | 4.92 mV | tt | latch_offset, extracted latch, 30 seeds | met |
| latch_delay (project row) | at most 15 ns | 13.8 ns (10.9, 11.3 and 8.6 at tt, ss_hot, ff_hot) | ss_cold | latch_delay, extracted latch and SR latch, 1 mV | met |
| powerup_first_frame (project row) | at most 1 frame | frame 1, every code right | ss_hot | powerup, core extracted, storage of the row at 0 V after a 100 ns reset | met |
| model_missing_codes, model_code_order (project rows) | 0 | 0 codes, 0 conversions | all | model in conv | met |
| dac_missing_codes (project row) | 0 | 0 codes | tt | dac_codes, model on the DAC's settled levels, schematic | met |
| DRC, LVS, extraction of the core | clean, match | DRC clean, LVS match (preamp 3160 um2, latch 333, sr_latch 442, four abutted columns 16059) | | comparator_core | met |

The four planted faults are caught in the same run: a start-up injector
pulled to vn fails bias_startup, a drain strap across the common-centroid
pair fails LVS, two DAC switches that take each other's taps leave 32
codes missing for the model on the DAC's settled levels at tt
(dac_missing_codes), and a column counter that keeps its count through
hold fails the logic bench.

Figures of the datasheet that no row holds, each from the run named:

| Figure | Value | Run |
|---|---|---|
| power-up time, supply rise to a far-end column tail within 1% | 90 to 122 us | startup, schematic, sign-off run |
| VCMI and VCML within 5 mV after the supply's rise, storage of 128 columns on them | 19 to 36 us and 11 to 14 us | startup, schematic, sign-off run |
| first frame after a 100 ns reset with the row's storage at 0 V | every code right at all four corners; VCMI 30 to 46 mV and VCML 19 to 33 mV below their levels as the clamps open | make powerup, core extracted, circuit of commit 5b8f2de |
| row noise referred to PIX, codes 128 and 255 | 0.27 to 0.35 and 0.30 to 0.39 mV rms | make row-noise, schematic, .noise estimate |
| RAMP settling at the falling edge, at the far end of the row's line | at most 0.137 of a step at ss_cold (code 125), 0.197 at ss_hot, 0.063 at ff_hot | make ramp-settle and ramp_settle at ss_hot and ff_hot, schematic, commit 7238532 |
| ends of the trim range (VREFHI 0.638, 0.663 and 0.6625 V, at tt, ss_cold and ss at 1.9 V and -20 C) | trim codes 63, 1 and 2, every ideal code, boundary errors within 0.26 step, model INL within 0.24 step | make trim-range and make trim-range-probe, core extracted, INL from the model |
| frame | 307 clocks, 15.35 us at 20 MHz | design |

signoff/pending holds no row of the specification. It lists the budgets of
the plan that are not met: the chain gain at two crossings of the ranges
(17.8 and 19.6 against 20), the latch delay at one crossing (16.5 ns at
ff, 1.9 V, -20 C with resistors high, against 15), the CPU time of one
whole-circuit frame (8.8 to 9.7 minutes against 8 in the run of commit
3cf4c86), the CI's wall and CPU time, and the followers' weak pull-down
on VCMI and VCML, which asks for 30 us of reset after the pixel lines
settle (reset_pulldown). It also lists the part of the plan not built yet, the drawn ramp
generator.

### CI time

`.ci/run` in a fresh clone of commit f0d55da, with an empty HOME and a
read-only copy of shared/ beside it, took 82.3 minutes of wall time on 8
cores and 578.8 CPU minutes (user and system time of the run and its
children, from /usr/bin/time), against a budget of 220 CPU minutes and an
aim of 30 minutes. Nothing else ran on the machine. Both configurations
ended in SIGNOFF PASS, the planted faults were caught (3 of 3 and 1 of 1),
and pytest passed 214 tests with 1 expected failure. `make test` gives the
whole circuit's configuration half again as many runs as cores (12 on 8)
and the core's configuration one, so that the 120 offset samples, the
short benches and the powerup frame run beside the four conv runs. The
conv runs ended at minutes 69.2 to 74.5, the flow at minute 55.6, and the
powerup run went from minute 33.3 to 77.7. conv at ss_hot and powerup at
ss_hot took the production trim's reading of conv at ss_cold, the same
deck on the same models (Design notes, section 11.9). Twelve runs on 8
cores stretch each other: the frames took 32.8 to 35.0 CPU minutes, where
a frame at tt alone on the same machine took 27.9 (`make conv` in a fresh
clone of commit 848fea3 with an empty HOME, which met every row at tt in
35.1 minutes). The CPU budget and the aim are not met: a
2-core machine would need about 290 minutes, past CI's limit of 120, and
both stay listed in signoff/pending (ci_time).

The run of commit ef41dfb, before the reading was shared, took 89.0
minutes and 582.2 CPU minutes and passed with the same figures. The run of
commit 25c917c, with three runs of the whole circuit's configuration at a
time, failed on the same machine: it took 121.5 minutes and 366.0 CPU
minutes, conv at tt, ss_cold and ss_hot passed their limit of 36 minutes
before their frames ended, so that configuration met 12 of its 25 rows,
and pytest did not run. Earlier runs with three at a time took 80.0
minutes and 294.5 CPU minutes (commit 7863e76) and 33.0 minutes and 144.3
CPU minutes (commit 3cf4c86, on a machine on which a frame took 8.8 to 9.7
CPU minutes).

## Running it

The project needs the SKY130 PDK at `$PDK_ROOT` (sky130A), ngspice 45 with
XSPICE d_cosim and Icarus Verilog 13 (its `ivlng` link), KLayout's Python
module, Magic and Netgen (for the sign-off's DRC, LVS and extraction),
OpenROAD-flow-scripts at `$FLOW_HOME` with Yosys and OpenROAD (for the
logic's stock flow), Python 3 with pytest, GNU make, and `signoff`, the
project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff`
is signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

The main job runs the whole circuit once at a corner. The production trim
reads its two reference conversions and chooses the trim code, and one
frame of the ramp generator with nine columns on one ramp (the IP's four,
four range columns and one boundary column, with the row's other 119
columns lumped) then converts at that code, while the real-number model's
block runs and the trim's checks at the corner run beside it. It prints
the codes read from DOUT, the boundary levels, the power, the full-scale
error and trim step, the model's INL, missing codes and order, and the
model's codes on the same inputs:

    make conv CORNER=tt

`make model` and `make agreement` are the same run.

The first frames after a reset of 100 ns, with every auto-zero storage
node of the row at 0 V, are converted by the same circuit after its own
reading of the trim, and the first frame whose eight codes are all right is
printed (FRAMES gives the number of frames, one by default):

    make powerup CORNER=ss_hot FRAMES=1

The comparator core is drawn by a script, which writes build/gds/
(preamp, latch, sr_latch and an array of four abutted columns) and prints
each cell's size:

    make layout

ngspice lowercases the path that d_cosim hands to Icarus, so the project
must be run from a path in lower case.

The tests build the logic and the layout from source, run `signoff run` on
`signoff/slope_adc.toml` and on `signoff/comparator_core.toml`, install
pytest from requirements.txt and run the Python and logic tests:

    make test

Longer records outside CI are `make ramp-settle` (RAMPC, the far end of
the row's ramp line, at every falling edge of a frame at ss_cold), `make ramp-bow` (the ramp's bow over 30 mismatch
samples at ff_hot), `make trim-range` (conv at tt, ss_cold and ss at
1.9 V and -20 C with VREFHI moved so that the trim chooses a code near
each end of its range), `make row-noise` (the ramp generator's noise referred to PIX at
every corner), `make latch-offset`, `make latch-delay`, `make flow` (the
stock flow alone) and `make crossings` (each block's shortest bench at the
crossings of the supply, temperature and passive ranges). `make plots`
draws the datasheet's figures from the last `make signoff`. `.ci/run`
installs GNU make and checks for the tools of the image before it runs
`make test`, which runs the two configurations side by side.

## Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the levels column, ramp_gen and slope_adc |
| rtl/ | ramp_sequencer, column_counter and slope_adc_logic in SystemVerilog |
| model/ | real-number model of the ramp and columns around the logic |
| flow/ | configuration and script of the stock OpenROAD flow on the logic |
| layout/ | the klayout.db script that draws the comparator column, its strip and an array of four |
| benches/ | ngspice decks, the command benches (conv, powerup, dac_codes, logic) with the trim, model and deck modules they join, and the d_cosim wrapper |
| python/ | the production trim and the linearity measurement |
| tests/ | tests of the trim, the linearity measurement, the power-up bench's reading and the logic, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| doc/ | datasheet, design review, design notes, crossing and ramp-settling records, plots and their generators |
