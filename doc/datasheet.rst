==========================================
nyala-slope single-slope column ADC, SKY130
==========================================

1. Description
==============

nyala-slope is a column-parallel single-slope ADC for CMOS image sensors in
SKY130 at 1.8 V. A shared ramp generator serves 128 columns. Each column
compares the fall of its pixel with the rise of the ramp and counts the ramp
codes that pass before its comparator trips, so a 1.0 V pixel swing becomes
an 8-bit word that spans a 9-bit range of 512 LSB. The ramp rises 1 LSB a
clock for 128 codes, 2 LSB for 64 codes and 4 LSB for 64 codes, which keeps
the quantization step below the photon shot noise of the pixel over the
whole range.

The ramp generator contains a res_high_po string DAC of 512 equal units with
a Gray-addressed NMOS tree, a two-stage Miller buffer of gain 2 with a 6-bit
full-scale trim in its feedback divider, the bias generator and the latch
clock driver. Each column contains a preamplifier whose pixel and ramp
inputs couple through two equal 200 fF capacitors onto one summing gate,
followed by two auto-zeroed weak-inversion gain stages with their own offset
storage, a constant-current regenerative latch and an SR output latch. The
preamplifier, latch and SR latch form the comparator core, which is drawn
by layout/comparator_core.py. The ramp sequencer and the column counters are
synthesisable SystemVerilog.

Every figure in this datasheet names the run that made it and says whether
it comes from the schematic or from the extracted layout. In the
whole-circuit runs the comparator core is extracted (capacitance only) and
the ramp generator is simulated as its schematic.

2. Pins
=======

The pins of the slice (ramp generator and four columns) are listed below.
Logic pins swing from VSSA to VDDA.

=================  =========  =================================================
Pin                Direction  Description
=================  =========  =================================================
VDDA, VSSA         supply     1.7 to 1.9 V analog supply and ground
VREFHI, VREFLO     input      string references, 0.65 V and 0.15 V; code 0 at VREFLO
CLK                input      20 MHz conversion clock
G[7:0]             input      DAC code in reflected Gray order, from the logic
T[5:0]             input      static full-scale trim, binary, 32 nominal
AZI, AZM, AZO      input      auto-zero of the gates, of the first stage's output
                              and of the second stage's output, high during
                              auto-zero, released in that order
SR_RST             input      clears every output latch, high outside the ramp
PIX[3:0]           input      pixel column voltages
TRIP[3:0]          output     column decisions to the logic
RAMP               output     ramp line, also the analog test output
LCLK               output     latch clock of the row of columns
VBP, VBN           output     column bias lines (1 uA and 2 uA units)
VCMI, VCML         output     preamp input and latch-side clamp levels
=================  =========  =================================================

The logic (slope_adc_logic) has the ports below.

=================  =========  =================================================
Port               Direction  Description
=================  =========  =================================================
clk                input      conversion clock
rst_n              input      asynchronous reset, active low
hold, full         input      test hold of the DAC at code 0 or code 255
trip[N-1:0]        input      column decisions
gray[7:0]          output     DAC code in reflected Gray order
azi, azm, azo      output     auto-zero phases
sr_rst             output     output latch reset
dout[8N-1:0]       output     column n's code in bits 8n+7 to 8n
done, valid        output     done phase, and DOUT holds a finished frame
=================  =========  =================================================

3. Operation
============

3.1 Frame
---------

A frame is 306 clocks (15.3 us at 20 MHz). The first rising edge of CLK at
which rst_n is high starts auto-zero clock 0, and frames then follow without
a gap. The phases are shown below.

===========  ======  =========  ================  ================  =====  ======
Phase        Clocks  DAC code   AZI               AZM               AZO    SR_RST
===========  ======  =========  ================  ================  =====  ======
auto-zero    32      0          high, low in      high, low in      high   high
                                the last two      the last one
transfer     16      0          low               low               low    high
ramp         256     0 to 255   low               low               low    low
done         2       0          low               low               low    high
===========  ======  =========  ================  ================  =====  ======

The clamps open one clock apart, the gates first, so that the charge that
each released clamp leaves behind is stored by the stage after it. Only the
release of the output clamps (AZO) reaches the latch unstored.

During auto-zero the pixel must sit at its reset level and the ramp at code
0. The pixel must hold its reset level until one clock after AZO falls,
because the column switches open a few nanoseconds after the clock edge that
lowers AZO. It may then step, and must have settled to within 1/4 LSB when
the ramp phase starts, 15 clocks later. With a 10 kohm source and 1 pF of
column line (10 ns) this leaves a wide margin.

The DAC code changes on the rising edge of CLK, and each column latch decides
on the falling edge, half a clock later. The counter takes TRIP on the next
rising edge. It counts the decisions of codes 1 to 255 that leave TRIP low,
only in the ramp phase, and saturates at 255. DOUT is loaded at the rising
edge that starts the done phase and holds until the same edge of the next
frame.

3.2 Transfer function
---------------------

The ramp at code c is RAMP(0) + L(c) LSB, with L(c) = c up to code 128,
128 + 2(c - 128) up to code 192 and 256 + 4(c - 192) up to code 256, and
RAMP(0) = 0.30 V at trim code 32. Auto-zero stores the pixel's reset level
and RAMP(0) on the column's capacitors, so a pixel step dV from reset gives
the number of codes c from 1 to 255 with L(c) <= dV. Codes 0 to 127 are
1 LSB wide, 128 to 191 are 2 LSB wide and 192 to 255 are 4 LSB wide. Full
scale is RAMP(255) - RAMP(0) = 508 LSB (992.19 mV).

Figure 1 shows the codes that the eight columns of the conv bench read from
DOUT at tt against the ideal transfer function. It was drawn by
doc/plots/plot_transfer.py (`make plots`) from the conv log of the sign-off
run of 2026-12-21 (schematic).

.. figure:: plots/transfer_tt.png

   Figure 1. Codes of the conv bench at tt against the ideal transfer.

3.3 Production trim
-------------------

Full scale is trimmed in the buffer's feedback divider, so the trim tree
carries no DC current. One code moves full scale by 0.8 mV, upwards with the
code. The trim is chosen at 27 C and 1.8 V from two readings of RAMP with
TRIM at 32: the DAC is held at code 0 and then at code 255 through the
sequencer's hold input (hold high, full low and then high), with the tester's
30 pF on RAMP. The code is 32 + round((992.19 mV - FS) / 0.8 mV), where FS
is RAMP(255) - RAMP(0). The trim refuses a missing or non-numeric reading, a
span of the wrong sign (swapped references) and a span outside the 64 codes.
Readings through a column (the pixel falls at which it trips with the DAC
parked at codes 0 and 255) are not built yet, so the systematic column gain
is not inside the trimmed figure.

4. Characteristics
==================

The figures below are the worst over the corners named in the column "At"
(tt: 1.8 V, 27 C; ss_cold: ss, 1.7 V, -20 C; ss_hot: ss, 1.7 V, 85 C;
ff_hot: ff, 1.9 V, 85 C; resistors and capacitors high at ss and low at ff).
They were made by the sign-off run named in section 6, in a fresh clone on
2026-12-21.

=====================  ==================  ========================  ========  ======
Row                    Limit               Figure                    At        State
=====================  ==================  ========================  ========  ======
conversion_typical     at most 1 code      1 code                    tt        met
conversion             at most 2 codes     3 codes                   ff_hot    unmet
boundary1_distinct     at least 1 code     0 codes                   ff_hot    unmet
boundary2_distinct     at least 1 code     1 code                    all       met
boundary1_level        within 0.5 step     +0.25 step                ss_hot    met
boundary2_level        within 0.5 step     +0.98 step                ff_hot    unmet
offset                 within 4 mV, 3 sd   -5.8 to +3.4 mV           tt        unmet
noise (stretch)        at most 0.5 mV rms  0.42 mV rms               ff_hot    met
full_scale             within 3 mV         -1.32 mV                  ff_hot    met
trim_step              at most 1 mV        0.85 mV                   ss_cold   met
buffer_phase_margin    at least 55 deg     59.1 deg                  ff_hot    met
bias_startup           at least 1.0 uA     1.70 uA                   ss_cold   met
power                  at most 0.8 mW      0.741 mW                  tt        met
=====================  ==================  ========================  ========  ======

The rows of the model (inl, model_agreement) and of the logic's bench and
flow have no figure yet, because those parts are not built. The figures of
the blocks at each corner are listed below (sign-off run, schematic).

==========================  ========  ========  ========  ========
Figure                      tt        ss_cold   ss_hot    ff_hot
==========================  ========  ========  ========  ========
conv code error (codes)     1         1         1         3
boundary 1 error, steps     -0.23     -0.01     +0.25     -0.09
boundary 2 error, steps     +0.08     +0.12     +0.56     +0.98
common offset, mV           -0.07     +0.19     +0.01     +0.22
full scale before trim, mV  -1.37     -0.77     -1.94     -3.71
full scale after trim, mV   +0.24     +0.03     -1.16     -1.32
trim code                   34        33        33        35
trim step, mV               0.84      0.85      0.83      0.84
phase margin, deg           65.5      71.4      70.2      59.1
crossover, MHz              21.3      23.9      18.2      21.2
master current, uA          2.05      1.70      2.05      2.57
input noise, mV rms         0.29      0.27      0.29      0.42
kT/C noise, mV rms          0.30      0.28      0.33      0.38
preamp gain at dV = 0       17.7      18.2      17.2      3.7
power, mW                   0.741     0.612     0.714     0.938
==========================  ========  ========  ========  ========

The preamp gain collapses at ff_hot because its lvt loads leave saturation
at the lowered output level (design notes, section 2.7). The power limit
holds at tt, where the specification states it.

5. Budgets
==========

5.1 Power
---------

The ramp generator and one column draw 0.741 mW at tt (conv, schematic),
against a limit of 0.8 mW. The ramp buffer takes about 250 uA, the bias
generator 19 uA, the string 13.4 uA from the references and each column
about 20 uA (operating points and short transients of the blocks at tt,
schematic).

5.2 Offset
----------

The offset after auto-zero is the latch offset divided by the chain gain
(coupling ratio, preamp gain and storage ratio), plus the charge mismatch of
the clamps, plus a term that auto-zero cannot remove. The output capacitors
store the pair's offset times the gain A0 that the pair has at VCMI, but a
bright pixel is decided at the gain A1 that the pair has with both gates
about 0.95 V lower. The residue referred to the input is
Vos,pair (A0 / A1 - 1). The pfet_01v8_lvt pair of the first cut has about
8.6 mV of input offset (sigma, from the kit's mismatch coefficient for its
area), so A1 must stay within a few percent of A0.
This is why the offset bench measures every sample at both ends of the range.

6. Verification
===============

The configuration signoff/slope_adc.toml lists the benches below. The
sign-off run is `signoff run signoff/slope_adc.toml` (make test), at the four
corners, with 30 fixed mismatch seeds for the offset row.

=============  ==================================================================
Bench          What it runs
=============  ==================================================================
conv           one frame of the slice with four more columns and 124 lumped
               ones, the logic through d_cosim, eight inputs across both
               boundaries and the range, codes read from DOUT
boundary       one frame to code 200 with twelve columns around 64, 128 and
               256 LSB, decision levels from the latch inputs
offset         bias and one column, 30 mismatch samples, both ends of range
noise          .noise of one column, kT/C estimate, preamp gain at both ends
startup        bias generator with VDDA ramped from 0 V
buffer_ac      loop gain of the ramp buffer, three DAC codes, three trim
               codes, ramp and auto-zero loads
trim           production trim at 27 C and 1.8 V, then full scale over all
               64 codes at the corner
=============  ==================================================================

The CPU time of one run of each bench at tt, on one thread, is listed below
(schematic). The whole-circuit frame is over its budget of 8 CPU minutes.

=============  ========================================
Bench          CPU time at tt
=============  ========================================
conv           11.5 min (one frame, eight columns)
boundary       10.8 min (to code 200, twelve columns, machine shared)
offset         about 9 s a sample
trim           about 150 s (280 s at ss_cold)
buffer_ac      about 5 s
noise          about 2 s
startup        about 2 s
ramp_settle    about 3 min at ss_cold
=============  ========================================
