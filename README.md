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
split its bits.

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
 bias_gen --- IBUF, VBP, VBN, VCMI (replica), VCML --------+      |
 CLK -> clock_buffer -> LCLK ----------------------+       |      |
                                                   v       v      v
 PIX[n] -----------------------------------> +--------------------------+
 AZI, AZM, AZO, SR_RST ----------------------> | preamp > latch > sr_latch|--> TRIP[n]
                                             +--------------------------+
 TRIP[n] -> slope_adc_logic (ramp_sequencer, column_counter[n])
        -> GRAY, AZI, AZM, AZO, SR_RST, DOUT[n]
```

## Results

The table below lists every row of the specification with its present
figure, the worst over the four corners of the locked limits (tt, ss_cold,
ss_hot, ff_hot). The figures come from `signoff run` on both configurations,
made by `.ci/run` in a fresh clone of the commit that brought the model,
the logic's benches and flow, and the trim through a column (the run named
in the datasheet, section 10). In every whole-circuit and column bench the
comparator core is its extracted layout (capacitance only) and the ramp
generator and bias are schematics; signoff marks those rows "on the
schematic" because part of the circuit is not drawn. The model's rows come
from the real-number model, set from those block runs at each corner.
Items that are not met are listed in `signoff/pending` with their reasons.
The datasheet (doc/datasheet.rst) gives every corner.

| Row | Limit | Figure (worst) | Corner | Run | State |
|---|---|---|---|---|---|
| conversion_typical | at most 1 code | 0 codes (127, 128, 191, 192, 0, 64, 217, 255) | tt | slope_adc, core extracted | met |
| conversion | at most 2 codes | 0 codes | all | slope_adc, core extracted | met |
| boundary1_distinct | at least 1 code | 1 code | all | slope_adc, core extracted | met |
| boundary2_distinct | at least 1 code | 1 code | all | slope_adc, core extracted | met |
| boundary1_level | within 0.5 local step | +0.15 local step | ff_hot | slope_adc, core extracted | met |
| boundary2_level | within 0.5 local step | -0.25 local step | ss_cold | slope_adc, core extracted | met |
| offset | within 4 mV at 3 sigma | -1.49 to +2.69 mV | ss_cold, ss_hot | slope_adc, core extracted, 30 seeds | met |
| offset (core) | within 4 mV at 3 sigma | -1.30 to +2.65 mV | tt | comparator_core, extracted, 30 seeds | met |
| noise (stretch) | at most 0.5 mV rms | 0.38 mV rms, kT/C 0.014 mV | ff_hot | slope_adc, core extracted, .noise | met |
| full_scale | within 3 mV | +0.46 mV after trim (-0.72 mV before, ss_cold) | ff_hot | slope_adc, trim through an extracted column | met |
| trim_step | at most 1 mV | 0.85 mV | ss_cold | slope_adc, RAMP in hold mode, schematic | met |
| buffer_phase_margin | at least 55 deg | 67.5 deg | ss_cold | slope_adc, schematic | met |
| bias_startup | at least 1.0 uA | 1.70 uA | ss_cold | slope_adc, schematic | met |
| power | at most 0.8 mW | 0.626 mW | tt | slope_adc, core extracted | met |
| inl | at most 1 local step | 0.38 local step (code 117) | ss_hot | model, set from block runs (core extracted) | met |
| model_agreement | at most 1 code | 0 codes (every conv input, both lists equal) | all | model against slope_adc, core extracted | met |
| logic_bench | 0 failures | 0 | | Icarus, ideal model | met |
| logic_reset | 0 unknown outputs | 0 | | Icarus, ideal model | met |
| flow_violations | 0 | 0 | | stock flow, sky130hd, 128 columns | met |
| flow_setup | at least 0 ns | +30.67 ns | slow and fast | stock flow, 5% derate | met |
| flow_hold | at least 0 ns | +0.28 ns | slow and fast | stock flow, 5% derate | met |
| latch_offset (project row) | at most 10 mV sigma | 5.41 mV | tt | slope_adc, extracted latch, 30 seeds | met |
| model_missing_codes, model_code_order (project rows) | 0 | 0 codes, 0 conversions | all | model | met |
| DRC, LVS, extraction of the core | clean, match | DRC clean, LVS match (preamp 9950 um2, latch 354, sr_latch 509) | | comparator_core | met |

All four planted faults are caught in the same run: a start-up injector
pulled to vn fails bias_startup, a drain strap across the common-centroid
pair fails LVS, two DAC switches that take each other's taps leave 32
codes missing for the model (model_missing_codes), and a column counter
that keeps its count through hold fails the logic bench. One whole-circuit
frame takes about 14 CPU minutes at tt, against a budget of 8.

signoff/pending holds no row of the specification. It lists the budgets of
the plan that are not met: the extracted latch's trip delay at ss_cold with
less than 1 mV of overdrive (22 ns against 15), the ramp's settling at the
top of the 1 LSB region at ss_cold, the chain gain at two crossings of the
ranges (17.8 and 19.6 against 20), the CPU time of one whole-circuit frame
(about 14 minutes against 8) and the CI time (about 74 minutes on 8 cores against the aim of
30).

## Running it

The project needs the SKY130 PDK at `$PDK_ROOT` (sky130A), ngspice 45 with
XSPICE d_cosim and Icarus Verilog 13 (its `ivlng` link), KLayout's Python
module, Magic and Netgen (for the sign-off's DRC, LVS and extraction),
OpenROAD-flow-scripts at `$FLOW_HOME` with Yosys and OpenROAD (for the
logic's stock flow), Python 3 with pytest, GNU make, and `signoff`, the
project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff`
is signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

The main job, one frame of the whole circuit at typical with four columns on
one ramp and four range columns, printing the codes read from DOUT, at the
trim code that the production trim chooses first in the same run:

    make conv

The real-number model's linearity at a corner, from block runs of the ramp
generator and one column, and the model against the transistors on the conv
inputs:

    make model CORNER=tt
    make agreement CORNER=tt

The comparator core is drawn by a script, which writes build/gds/:

    make layout

The tests build the logic and the layout from source, run `signoff run` on
`signoff/slope_adc.toml` and on `signoff/comparator_core.toml`, install
pytest from requirements.txt and run the Python and logic tests:

    make test

Longer records outside CI are `make ramp-settle` (RAMP at every falling edge
of a frame at ss_cold), `make ramp-bow` (the ramp's bow over 30 mismatch
samples at ff_hot), `make trim-range` (conv and boundary at tt and ss_cold
with VREFHI moved so that the trim chooses a code near each end of its
range), `make row-noise` (the ramp generator's noise referred to PIX at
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
| layout/ | the klayout.db script that draws the comparator core |
| benches/ | ngspice decks, the command benches (frame, trim, model, agreement, logic) and the d_cosim wrapper |
| python/ | the production trim and the linearity measurement |
| tests/ | tests of the trim, the linearity measurement and the logic, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| doc/ | datasheet, design review, design notes, crossing and ramp-settling records, plots and their generators |
