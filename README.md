# nyala-slope

nyala-slope is a column-parallel single-slope ADC for CMOS image sensors in
SKY130 at 1.8 V. One ramp generator serves 128 columns. Each column turns a
1.0 V pixel swing into an 8-bit word that spans a 9-bit range of 512 LSB
(1 LSB = 1.953 mV). The ramp falls in 1 LSB steps for 128 codes, 2 LSB steps
for 64 codes and 4 LSB steps for 64 codes, while the counter advances one
code a clock, so the quantization step follows the photon shot noise. A
conversion takes 12.8 us of ramp at 20 MHz plus 2.4 us of auto-zero and
transfer.

The DAC tree is addressed in reflected Gray code, so each step switches one
level of the tree and the branch that is switched in already holds the
adjacent tap. The code changes on the rising clock edge and the column latch
decides on the falling edge, half a clock later, so every decision belongs to
the step that made it in all three slope regions.

## Block diagram

```
             VREFHI VREFLO                   TRIM[5:0]
               |      |                          |
 GRAY[7:0] -> +--------------------+    +---------------------+
              | ramp_dac           |--->| ramp_buffer         |--+-- RAMP
              | 512 res_high_po    |    | gain 2 about VSSA,  |  |   (128 columns)
              | units, 0.65-0.15 V,|    | 64 trim taps at the |  |
              | Gray-coded tree    |    | inverting input     |  |
              +--------------------+    +---------------------+  |
 bias_gen --- IBUF, VBP, VBN, VCMI (replica), VCML --------+      |
 CLK -> clock_buffer -> LCLK ----------------------+       |      |
                                                   v       v      v
 PIX[n] -----------------------------------> +--------------------------+
 AZI, AZO, SR_RST ---------------------------> | preamp > latch > sr_latch|--> TRIP[n]
                                             +--------------------------+
 TRIP[n] -> slope_adc_logic (ramp_sequencer, column_counter[n]) -> GRAY, AZI, AZO, SR_RST, DOUT[n]
```

## Results

The table below lists every row of the specification with its present
figure. All figures come from schematic simulations (no block is laid out
yet) in the run named beside them. Rows that are not met, and parts not built
yet, are listed in `signoff/pending` with their reasons.

The sign-off run is `signoff run signoff/slope_adc.toml`, made by `.ci/run`
(`make test`) in a fresh clone on 2026-12-21 at the four corners of the
locked limits. The worst figure and its corner are given.

| Row | Limit | Figure (worst) | Corner | Run | State |
|---|---|---|---|---|---|
| conversion_typical | at most 1 code | 1 code (127.5 and 128.5 LSB read 126 and 127) | tt | sign-off run, schematic | met |
| conversion | at most 2 codes | 3 codes (1 at tt, ss_cold, ss_hot) | ff_hot | sign-off run, schematic | unmet |
| boundary1_distinct | at least 1 code | 0 codes (1 or 2 elsewhere) | ff_hot | sign-off run, schematic | unmet |
| boundary2_distinct | at least 1 code | 1 code | tt, ss_hot, ff_hot | sign-off run, schematic | met |
| boundary1_level | within 0.5 local step | +0.25 local step (-0.23 at tt, -0.01 at ss_cold, -0.09 at ff_hot) | ss_hot | sign-off run, schematic | met |
| boundary2_level | within 0.5 local step | +0.98 local step (+0.08 at tt, +0.12 at ss_cold, +0.56 at ss_hot) | ff_hot | sign-off run, schematic | unmet |
| offset | within 4 mV at 3 sigma | -5.8 to +3.4 mV at tt (mean -1.2, sigma 1.5), wider elsewhere | all | sign-off run, schematic, 30 seeds | unmet |
| noise (stretch) | at most 0.5 mV rms | 0.42 mV rms (0.29 at tt), kT/C 0.30 to 0.38 mV | ff_hot | sign-off run, schematic, .noise | met |
| full_scale | within 3 mV | -1.32 mV after trim (pre-trim -3.71 mV) | ff_hot | sign-off run, schematic | met |
| trim_step | at most 1 mV | 0.85 mV | ss_cold | sign-off run, schematic | met |
| buffer_phase_margin | at least 55 deg | 59.1 deg, crossover 21.2 MHz | ff_hot | sign-off run, schematic | met |
| bias_startup | at least 1.0 uA | 1.70 uA | ss_cold | sign-off run, schematic | met |
| power | at most 0.8 mW | 0.741 mW | tt | sign-off run, schematic | met |
| inl | within 1 local step | none, the model is not built | | | not built |
| model_agreement | at most 1 code | none, the model is not built | | | not built |
| logic_bench, logic_reset | 0 | none, the bench around the model is not built | | | not built |
| flow_violations, flow_setup, flow_hold | 0, 0 ns, 0 ns | none, the flow script is not written | | | not built |

One whole-circuit frame (conv: eight columns, 1,865 kit devices, 7,970
circuit equations) took 11.5 CPU minutes at tt on one thread (`make conv`,
schematic), against a budget of 8 CPU minutes. The sign-off run with the
tests took 17.5 minutes on 8 cores.

## Running it

The project needs the SKY130 PDK at `$PDK_ROOT` (sky130A), ngspice 45 with
XSPICE d_cosim and Icarus Verilog 13 (its `ivlng` link), Yosys, Python 3
with pytest, GNU make, and `signoff`, the project's sign-off tool. Only a
last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN`
means that every failing item is listed in `signoff/pending`.

The main job, one frame of the whole circuit at typical with four columns on
one ramp and four range columns, printing the codes read from DOUT:

    make conv

The tests, which build the logic from source, run `signoff run` on
`signoff/slope_adc.toml`, install pytest from requirements.txt and run the
Python and logic tests:

    make test

`.ci/run` installs GNU make and checks for the tools of the image before it
runs `make test`.

## Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the levels column, ramp_gen and slope_adc |
| rtl/ | ramp_sequencer, column_counter and slope_adc_logic in SystemVerilog |
| benches/ | ngspice decks, the trim command bench and the d_cosim wrapper |
| python/ | the production trim |
| tests/ | tests of the trim and the logic, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
