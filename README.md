# nyala-slope

nyala-slope is a column-parallel single-slope ADC for CMOS image sensors in
SKY130 at 1.8 V. One ramp generator serves 128 columns. Each column turns a
1.0 V pixel swing into an 8-bit word that spans a 9-bit range of 512 LSB
(1 LSB = 1.953 mV). The ramp rises from 0.30 V in 1 LSB steps for 128 codes,
2 LSB steps for 64 codes and 4 LSB steps for 64 codes, while the counter
advances one code a clock, so the quantization step follows the photon shot
noise. A conversion takes 12.8 us of ramp at 20 MHz plus 2.4 us of
auto-zero and transfer.

Each column couples its pixel and the ramp through two equal 200 fF
capacitors onto one summing gate, so every decision is taken with the
comparator at the state in which its offsets were stored, whatever the
pixel level. Two auto-zeroed gain stages, each with its own offset storage,
follow. The DAC tree is addressed in reflected Gray code, so each step
switches one level of the tree. The code changes on the rising clock edge
and the column latch decides on the falling edge, half a clock later, so
every decision belongs to the step that made it in all three slope regions.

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

RESULTS

## Running it

The project needs the SKY130 PDK at `$PDK_ROOT` (sky130A), ngspice 45 with
XSPICE d_cosim and Icarus Verilog 13 (its `ivlng` link), KLayout's Python
module, Magic and Netgen (for the sign-off's DRC, LVS and extraction),
Python 3 with pytest, GNU make, and `signoff`, the project's sign-off tool.
Only a last line of `SIGNOFF PASS` from `signoff` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

The main job, one frame of the whole circuit at typical with four columns on
one ramp and four range columns, printing the codes read from DOUT, at the
trim code that the production trim chooses first in the same run:

    make conv

The comparator core is drawn by a script, which writes build/gds/:

    make layout

The tests build the logic and the layout from source, run `signoff run` on
`signoff/slope_adc.toml` and on `signoff/comparator_core.toml`, install
pytest from requirements.txt and run the Python and logic tests:

    make test

Longer records outside CI are `make ramp-settle` (RAMP at every falling edge
of a frame at ss_cold), `make latch-offset` and `make crossings` (each
block's shortest bench at the crossings of the supply, temperature and
passive ranges). `.ci/run` installs GNU make and checks for the tools of the
image before it runs `make test`.

## Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the levels column, ramp_gen and slope_adc |
| rtl/ | ramp_sequencer, column_counter and slope_adc_logic in SystemVerilog |
| layout/ | the klayout.db script that draws the comparator core |
| benches/ | ngspice decks, the command benches (frame, trim) and the d_cosim wrapper |
| python/ | the production trim |
| tests/ | tests of the trim and the logic, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| doc/ | datasheet, design review, design notes, crossing and ramp-settling records, plots |
