===========================================
nyala-slope single-slope column ADC, SKY130
===========================================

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
it comes from the real-number model, the schematic or the extracted layout.
In the whole-circuit runs the comparator core is extracted (capacitance
only) and the ramp generator is simulated as its schematic. A real-number
SystemVerilog model of the ramp and the columns, set from block simulations
at each corner, carries the linearity over the whole range (section 5) and
can stand in for the analog part in a digital testbench (section 8).

2. Pins
=======

The pins of the slice (ramp generator and four columns) are listed below.
Logic pins swing from VSSA to VDDA. The ramp generator sits at one end of
the row and the slice's four columns at its far end, so RAMP is joined to
RAMPC and LCLK to LCLKC through the tracks of the row's other 124 columns
(2.48 mm of met3). A slice used without other columns must tie RAMPC to
RAMP and LCLKC to LCLK. VDDA and VSSA are fed at both ends of the row.
RAMP leaves the ramp buffer through a 40 ohm resistor outside its feedback
(res_generic_po in the schematic, 35 to 48 ohm over the corners, and up to
about 73 ohm once its contacts are drawn), so any DC load on RAMP must be
1 Mohm or more to keep a reading there within 0.1 mV.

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
RAMP               output     ramp buffer output, the near end of the row's
                              ramp line, also the analog test output
LCLK               output     latch clock at the near end of the row
RAMPC, LCLKC       input      ramp line and latch clock where the four columns
                              join the row, at its far end
VBP, VBN           output     column bias lines (1 uA and 2 uA units)
VCMI, VCML         output     preamp input and latch-side clamp levels
=================  =========  =================================================

The logic (slope_adc_logic) has the ports below.

=================  =========  =================================================
Port               Direction  Description
=================  =========  =================================================
clk                input      conversion clock
rst_n              input      asynchronous reset, active low, which holds
                              every clamp closed (section 3.1)
hold, full         input      test hold of the DAC at code 0 or code 255
                              (section 3.3)
trip[N-1:0]        input      column decisions
gray[7:0]          output     DAC code in reflected Gray order
azi, azm, azo      output     auto-zero phases
sr_rst             output     output latch reset
dout[8N-1:0]       output     column n's code in bits 8n+7 to 8n; in hold,
                              column n's TRIP in bit 8n
done, valid        output     done phase, and DOUT holds a finished frame,
                              the first frame after reset included
=================  =========  =================================================

3. Operation
============

3.1 Frame
---------

A frame is 307 clocks (15.35 us at 20 MHz). The first rising edge of CLK
at which rst_n is high starts auto-zero clock 0, and frames then follow
without a gap. The phases are shown below.

While rst_n is low the sequencer parks GRAY at code 0 and holds AZI, AZM,
AZO and SR_RST high, so every column stays in auto-zero. The row's storage
(about 140 pF of gates and first storage on VCMI and 28 pF of output
storage on VCML over 128 columns) then stays at the clamp levels, and the
first frame after reset starts from the state of every later frame. VCMI
and VCML are driven by source followers that recharge this storage from
0 V to within a few tens of millivolts in the first auto-zero, so the
first frame after reset converts correctly even when reset has been short
(section 4.5).

===========  ======  =========  ================  ================  =====  ======
Phase        Clocks  DAC code   AZI               AZM               AZO    SR_RST
===========  ======  =========  ================  ================  =====  ======
auto-zero    32      0          high, low in      high, low in      high   high
                                the last two      the last one
transfer     16      0          low               low               low    high
ramp         256     0 to 255   low               low               low    low
last count   1       0          low               low               low    high
done         2       0          low               low               low    high
===========  ======  =========  ================  ================  =====  ======

The clamps open one clock apart, the gates first, so that the charge that
each released clamp leaves behind is stored by the stage after it. Only the
release of the output clamps (AZO) reaches the latch unstored.

During auto-zero the pixel must sit at its reset level and the ramp at
code 0. The pixel must hold its reset level until one clock after AZO falls,
because the column switches open a few nanoseconds after the clock edge that
lowers AZO. It may then step, and must have settled to within 1/4 LSB when
the ramp phase starts, 15 clocks later. With a 10 kohm source and 1 pF of
column line (10 ns) this leaves a wide margin.

The DAC code changes on the rising edge of CLK, and each column latch decides
on the falling edge, half a clock later. TRIP is asynchronous to the logic.
One flop a column samples it on the next rising edge, and only that flop's
output enables the count, so a TRIP that changes inside the flop's aperture
can move a code by one count but never split the count's bits. The decision
of code c therefore reaches the count two rising edges after the code
changed. The counter counts the decisions of codes 1 to 255 that leave TRIP
low and saturates at 255. The count window and the load of DOUT trail the
ramp by one clock (the last count clock), so the decision of code 255 is
counted before DOUT is loaded. DOUT is loaded at the rising edge that
starts the done phase and holds until the same edge of the next frame.
TRIP must rise within 15 ns of the falling edge (40 ns after the rising
edge). The flow's constraints give it an arrival of 42.5 ns, the slowest
latch and SR latch delay recorded anywhere (16.5 ns at a crossing of the
ranges) with 1 ns of margin.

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
doc/plots/plot_transfer.py from the conv figures of the sign-off run named
in section 7 (comparator core extracted, ramp generator schematic).

.. figure:: plots/transfer_tt.png

   Figure 1. Codes of the conv bench at tt against the ideal transfer.

3.3 Production trim
-------------------

Full scale is trimmed in the buffer's feedback divider, so the trim tree
carries no DC current. Each code moves the divider's tap one unit of 2480
down, so full scale rises with the code as the inverse of the tap's height
(1240 units at code 32), about 0.8 mV a code and 50 mV over the 64 codes. The trim code is chosen at 27 C and 1.8 V from two reference
conversions through a column, with TRIM at 32. Each finds the pixel fall at
which the column trips with the DAC parked by the sequencer's hold input,
at code 0 and then at code 255.

While hold is taken, the sequencer parks GRAY at code 0 (full low) or
code 255 (full high), keeps the clamps open so that the stored auto-zero is
kept, and holds SR_RST high for 16 clocks whenever it parks or moves the
DAC, then low, so each column latch keeps its first trip. Each column's
DOUT byte shows its TRIP in bit 0, sampled at every rising edge, and valid
is low. Hold is taken only after AZO has fallen in a frame that ran its
whole auto-zero. A request made earlier waits for it. The procedure is
listed below.

1. Run a frame with the pixel at its reset level through auto-zero. The
   first frame after reset may be this frame (section 4.5).
2. In the transfer phase, set the pixel's fall a few millivolts above the
   expected code 0 trip point, on the side where the column does not trip,
   and assert hold with full low.
3. After the 16 clear clocks, lower the fall one step a clock (the pixel
   rises) and read DOUT bit 0 after each rising edge. The trip point lies
   between the last step that read 0 and the first that read 1.
4. Set the fall about 33 mV above 992 mV, then raise full. After the 16
   clear clocks, sweep again for the code 255 trip point, down to about
   33 mV below 992 mV, so that the whole trim range is read with a fifth
   to spare.
5. Return the pixel to its reset level, then release hold.

Each sweep must end within about 200 clocks of AZO, well inside the
storage time of a frame (the trim bench's last step comes 65 clocks after
AZO). A sweep that reads 1 from its first step, or never reads 1, gives no
trip point.

The difference of the two trip points is the column's full scale, 508 LSB
(992.19 mV) when ideal. It holds the ramp's full scale and the systematic
gain of the column's summing capacitors and their wiring, which is equal in
every column. Solved for 992.19 mV, the divider's law gives the code
32 + (992.19 mV - FS) / 0.80015 mV, which is rounded, and an end code is
taken as long as the code needed lies less than one step beyond it. The
trim refuses a missing or non-numeric reading, a span of the wrong sign
(swapped references), a code 0 trip point more than 50 mV from zero and a
span that needs a code more than one step outside 0 to 63. Trip points of
0 V and 0.99219 V give code 32. The known answers of the tests are listed
below (spans in mV).

=================  =========  =================================================
Span               Code       Case
=================  =========  =================================================
992.19             32         ideal column
1011.39            8          references about 2% high
972.34             57         references 2% low
1017.79            0          end of the range
967.38             63         end of the range
1018.75, 966.42    refused    1.2 steps beyond either end
=================  =========  =================================================

A span of 1012.03 mV gives code 7, which leaves 0.16 mV of error against
0.63 mV at code 8. The
trim bench interpolates each trip point to a fraction of its step from the
latch input at the two decisions around the trip.

3.4 Ends of the trim range
--------------------------

The conversion, boundary and INL rows must hold at both ends of the trim
range, where the divider's fast ratio differs most from its slow one. With
VREFHI moved to 0.638 V and 0.663 V (references 1.8% low and 2.6% high
against 0.65 V), the production trim chooses codes within two of each end,
and conv runs the whole circuit at that code with the model's block runs at
the same VREFHI. A fifth corner, ss at 1.9 V and -20 C with VREFHI at
0.6625 V, is the one at which held-out pixel levels once read one code
high. The table below comes from `make trim-range` on commit 8d667b3
(comparator core extracted, ramp generator schematic, INL from the model).
Every conv column read its ideal code (127, 128, 191, 192, 0, 64, 217, 255)
and the model agreed with the transistors on all eight in all five runs,
with no missing or out-of-order code.

====================  ======  ====  =========  =========  ==========  =============  ===========
Corner                VREFHI  Trim  Boundary   Boundary   Full scale  INL, steps     Model's
                      (V)     code  1 (step)   2 (step)   after trim  (code)         RAMP(255) -
                                                          (mV)                       RAMP(0) (mV)
====================  ======  ====  =========  =========  ==========  =============  ===========
tt                    0.638   63    -0.06      -0.12      -0.41       0.13 (69)      992.56
tt                    0.663   1     -0.07      -0.21      +1.04       0.18 (194)     991.73
ss_cold               0.638   63    +0.18      -0.11      +0.70       0.13 (3)       992.29
ss_cold               0.663   1     +0.15      -0.20      +0.16       0.24 (195)     992.02
ss, 1.9 V, -20 C      0.6625  2     -0.06      -0.26      +0.83       0.24 (194)     991.03
====================  ======  ====  =========  =========  ==========  =============  ===========

The largest boundary error is 0.26 of a step and the largest INL 0.24 of a
step, against limits of 0.5 and 1. Near the end of the range at code 1 or
2 the decision levels of the 4 LSB region sit uniformly about 1 LSB low in
the model (INL -0.24 step from code 194 to 255 at the fifth corner), the
slope-following error of the divider's fast ratio that section 5 of the
plan foresees. Before the model's ramp run took the corner's VREFHI, the
model read the ramp at 0.65 V whatever the trim code, spanned 966.8 mV at
code 2 and showed 2.9 steps of INL there.

The model's worst level at the fifth corner, code 232 at 414.9 LSB (1.1 LSB
low before the common offset is removed), was checked on transistors by
`make trim-range-probe` on commit 290c0c4, which moves the two outer range
columns of the same frame to 414.4 and 415.4 LSB. The transistors read 231
and 232, as the model does, so the level lies between 414.4 and 415.4 LSB.
With the frame's common offset of -0.86 mV (-0.44 LSB) removed, its INL lies
between -0.29 and -0.04 of a step, against the model's -0.24 and the limit
of 1. No level needed mending.

4. Characteristics
==================

4.1 Key parameters
------------------

The key parameters of the ADC are listed below as the least, typical and
greatest figure over the four corners of the sign-off run named in
section 10 (tt: 1.8 V, 27 C; ss_cold: ss, 1.7 V, -20 C; ss_hot: ss, 1.7 V,
85 C; ff_hot: ff, 1.9 V, 85 C; resistors and capacitors high at ss and low
at ff). Typical is the tt corner. The comparator core is the extracted
layout (capacitance only) and the ramp generator and bias are schematics,
unless the source says model.

=====================================  ========  ========  ========  ======  ======================
Parameter                              Min       Typ       Max       Unit    Source
=====================================  ========  ========  ========  ======  ======================
resolution                             8 bits over a 9-bit range             design
LSB                                              1.953               mV      design
full scale, 508 LSB after trim         992.38    992.38    992.80    mV      conv, through a column
conversion time (frame)                          15.35               us      design, 20 MHz clock
INL                                    0.06      0.14      0.17      steps   model
DNL                                    0.06      0.08      0.14      widths  model
boundary 1 level error                 -0.07     -0.07     +0.02     steps   conv
boundary 2 level error                 -0.21     -0.17     -0.07     steps   conv
offset, 3 sigma range of 30 samples    -1.80               +1.91     mV      offset
input noise (.noise estimate)          0.29      0.32      0.37      mV rms  noise
row noise at code 255 (.noise)         0.30      0.31      0.39      mV rms  row_noise
chain gain from PIX                    22.0      26.7      32.2              noise
latch and SR latch delay, 1 mV         8.6       10.9      13.8      ns      latch_delay
trim step                              0.82      0.84      0.85      mV      conv, RAMP
buffer phase margin                    69.5      71.1      76.3      deg     buffer_ac
power-up time                          90        106       122       us      startup
first frame after reset, every code              1                   frame   powerup, ss_hot
power, ramp generator and one column   0.496     0.628     0.834     mW      conv
=====================================  ========  ========  ========  ======  ======================

The power row of the specification holds at tt, where it is stated. At
ff_hot the same slice draws 0.834 mW. The row noise comes from
`make row-noise` (section 4.4), not from the sign-off run.

4.2 Rows of the specification
-----------------------------

The rows of the specification are listed below with the worst figure and
its corner (sign-off run named in section 10). signoff marks the rows of
the whole-circuit and column benches "on the schematic", because the ramp
generator is not drawn.

=====================  ==================  ============================  ========  ======
Row                    Limit               Figure (worst)                At        State
=====================  ==================  ============================  ========  ======
conversion_typical     at most 1 code      0 codes                       tt        met
conversion             at most 2 codes     0 codes                       all       met
boundary1_distinct     at least 1 code     1 code                        all       met
boundary2_distinct     at least 1 code     1 code                        all       met
boundary1_level        within 0.5 step     -0.07 step                    tt        met
boundary2_level        within 0.5 step     -0.21 step                    ss_cold   met
offset                 within 4 mV, 3 sd   -1.80 to +1.91 mV             ff_hot    met
noise (stretch)        at most 0.5 mV rms  0.37 mV rms                   ff_hot    met
full_scale             within 3 mV         +0.62 mV                      ff_hot    met
trim_step              at most 1 mV        0.85 mV                       ss_cold   met
buffer_phase_margin    at least 55 deg     69.5 deg                      ss_cold   met
bias_startup           at least 1.0 uA     1.70 uA                       ss_cold   met
power                  at most 0.8 mW      0.628 mW                      tt        met
inl                    at most 1 step      0.17 step (model)             ss_hot    met
model_agreement        at most 1 code      0 codes                       all       met
logic_bench            0 failures          0                             (none)    met
logic_reset            0 outputs           0                             (none)    met
flow_violations        0                   0                             (none)    met
flow_setup             at least 0 ns       +7.84 ns                      slow/fast met
flow_hold              at least 0 ns       +0.22 ns                      slow/fast met
latch_offset (own)     at most 10 mV, sd   4.92 mV                       tt        met
latch_delay (own)      at most 15 ns       13.8 ns                       ss_cold   met
powerup_first_frame    at most 1 frame     1 frame                       ss_hot    met
model_missing_codes    0 codes (own)       0 (model)                     all       met
model_code_order       0 (own)             0 (model)                     all       met
dac_missing_codes      0 codes (own)       0 (model, DAC levels)         tt        met
=====================  ==================  ============================  ========  ======

4.3 Figures at each corner
--------------------------

The table below was generated by doc/figures.py from the benches' logs of
the same sign-off run. Offset sigmas are sample sigmas of the 30 samples.

======================================  ==========  ==========  ==========  ==========
Figure                                  tt          ss_cold     ss_hot      ff_hot
======================================  ==========  ==========  ==========  ==========
trim code chosen at 27 C, 1.8 V         33          33          33          33
conv codes, 8 columns                   ideal       ideal       ideal       ideal
boundary 1 error, steps                 -0.07       -0.02       +0.01       +0.02
boundary 2 error, steps                 -0.17       -0.21       -0.21       -0.07
chain gain from PIX (noise)             26.7        32.2        31.0        22.0
output time constant, ns                9.6         9.6         10.1        9.2
input noise, mV rms                     0.32        0.29        0.34        0.37
kT/C of the AZO sample, mV              0.011       0.008       0.010       0.014
code 0 trip point, mV                   +0.06       +0.17       +0.16       +0.04
code 255 trip point, mV                 992.44      992.55      992.61      992.84
full scale before trim, mV              -0.58       -0.61       -0.49       -0.16
full scale after trim, mV               +0.19       +0.19       +0.27       +0.62
trim step, mV                           0.84        0.85        0.82        0.84
phase margin, deg                       71.1        69.5        76.3        69.7
crossover, MHz                          32.2        36.3        26.4        22.5
master current, uA                      2.05        1.70        2.05        2.57
power-up time, far-end tail, us         106         122         107         90
latch and SR latch delay, 1 mV, ns      10.9        13.8        11.3        8.6
power, mW                               0.628       0.496       0.595       0.834
INL (model), local steps                0.14        0.13        0.17        0.06
INL at code (model)                     173         193         165         1
DNL (model), code widths                0.08        0.11        0.14        0.06
model column gain                       1.0000      1.0000      1.0000      1.0000
model column offset, mV                 -0.18       -0.18       -0.17       -0.18
model preamp tau, ns                    9.6         9.6         10.1        9.2
model trip delay, ns                    10.7        13.0        10.3        8.4
model against transistors, codes        0           0           0           0
offset at dV = 0, mean, mV (samples)    -0.11 (30)  -0.11 (30)  -0.11 (30)  -0.03 (30)
offset at dV = 0, sigma, mV             0.17        0.17        0.17        0.23
offset at dV = 1 V, mean, mV (samples)  -0.06 (30)  -0.10 (30)  -0.04 (30)  +0.04 (30)
offset at dV = 1 V, sigma, mV           0.57        0.53        0.59        0.61
======================================  ==========  ==========  ==========  ==========

The inputs of conv sit half a local step either side of each slope
boundary, so a distinct pair of codes there needs the whole transfer,
common offset included, within half a local step of its ideal level. The power-up
time is taken from the start of the supply's rise (section 4.5).

4.4 Row noise
-------------

The ramp generator's own noise reaches every column of a row alike, so it
is stated beside the comparator's. Each decision compares RAMP with the
level stored when AZI opened at code 0, more than 0.8 us earlier, so the
two samples are uncorrelated and the row noise at code c is the root of
n(0) squared plus n(c) squared. Each n is the .noise of RAMP, with the
lumped column load in its ramp state, through a first-order response of
10 ns, from 10 kHz to 1 GHz, and is referred to PIX one to one. The table
below comes from `make row-noise` on commit f4fc750 (row_noise bench, schematic ramp
generator, trim code 32). It is an estimate from .noise.

==========================  ==========  ==========  ==========  ==========
Figure, mV rms              tt          ss_cold     ss_hot      ff_hot
==========================  ==========  ==========  ==========  ==========
RAMP noise at code 0        0.20        0.18        0.23        0.23
RAMP noise at code 128      0.22        0.20        0.26        0.25
RAMP noise at code 255      0.24        0.24        0.31        0.26
row noise at code 128       0.30        0.27        0.35        0.34
row noise at code 255       0.31        0.30        0.39        0.34
==========================  ==========  ==========  ==========  ==========

4.5 Power-up
------------

VBP carries the tail gates of every column, about 1 pF a column and
127 pF for 128 columns. The supply's rise lifts VBP with it, and the 1 uA
VBP mirror then pulls it back, so the columns' tails reach their current
long after the master current has started. The startup bench ramps VDDA
from 0 V in 10 us with the bias lines of 128 columns behind 2.56 mm of
line, and gives the time from the start of the supply's rise until a
replica tail at the far end of VBP carries its final current within 1%.
That power-up time is 90 to 122 us over the corners (section 4.3), and no
frame should be converted before it.

The bias generator drives VCMI and VCML through lvt source followers. Each
follower's gate sits one nfet Vgs above the unchanged replica, through a
level shift at the follower's current density, so each line sits within
7 mV of its replica node and within 12 mV of its level before the
followers at every corner (operating points of the schematic). A follower
sources up to milliamps while its line is far below its level and sinks
only its own bias (2.4 uA on VCMI, 0.6 uA on VCML). The
sequencer holds every clamp closed while rst_n is low, so the storage of
the row follows the lines as they come up. In the startup bench, with the
storage of 128 columns behind closed clamps, VCMI last leaves 5 mV of its
final level 19 to 36 us after the supply starts to rise and VCML 11 to
14 us after, well inside the power-up time.

The powerup bench shows the worst start, a reset of 100 ns with every
storage node of the row at 0 V. It runs the conv bench's circuit at the
trim code chosen for the corner and reads the codes of the first frame.
The table below lists `make powerup` at the four corners on the circuit of
commit 5b8f2de (schematic ramp generator, comparator core extracted, 119 lumped
columns with their storage), with VCMI as AZI opens and VCML as AZO opens
in that frame, and their final levels from the startup bench on the same
commit (schematic).

======================================  ==========  ==========  ==========  ==========
Figure                                  tt          ss_cold     ss_hot      ff_hot
======================================  ==========  ==========  ==========  ==========
first frame with every code right       1           1           1           1
first frame's largest code error        0           0           0           0
VCMI as AZI opens in frame 1, V         0.833       0.626       0.677       1.027
VCMI final level, V                     0.865       0.659       0.723       1.057
VCML as AZO opens in frame 1, V         0.767       0.793       0.768       0.747
VCML final level, V                     0.788       0.816       0.801       0.766
======================================  ==========  ==========  ==========  ==========

In a second frame at ss_hot (`make powerup CORNER=ss_hot FRAMES=2` in a
fresh clone of commit 202a187) every code was right again, with VCMI
20 mV and VCML 12 mV below their levels as the clamps opened, so each
auto-zero removes about half of what the one before left.

Charge pushed onto the storage from above drains only at the followers'
bias currents. A pixel line that rises while rst_n is low and the lines are
already up pushes its share through the summing capacitors, and a 1.6 V
rise of PIX and RAMP together holds VCMI high for about 20 us (design
review, section 12, a deck of the two lines with ideal switches and
storage). rst_n must therefore stay low until 30 us after the later of the
power-up time and the pixel lines reaching their reset level. Before the
followers, every column read 255 in the first two frames after the same
short reset at tt (powerup bench, design notes, section 13.1).

5. Linearity
============

5.1 INL and DNL
---------------

The ramp's whole transfer is judged by the real-number model of section 8,
because a transistor frame can convert only a few inputs. At each corner the
conv bench, beside its frame, reads RAMP at the falling edge of every code
from a 13 us run of the ramp generator with its lumped column load, at the
trim code that the production trim chooses for the corner and the corner's
VREFHI, and measures one column's offset, gain, output time constant and
trip delay. The model then converts 4,176
pixel steps, 16 to a local step, from -4 to 516 LSB. Each decision level
lies midway between the last step below it and the first at or above it.
INL is the error of each level from L(c) after the common offset (the error
of level 64) is removed, in local steps. DNL is each code's width against
its nominal width. The bench also prints the number of codes from 0 to 255
that no step reads and of conversions that read below an earlier code, and
two rows of the project hold both at zero. The figures are listed below
(conv bench of the sign-off run, ramp generator schematic, comparator core
extracted).

==========================  ==========  ==========  ==========  ==========
Figure                      tt          ss_cold     ss_hot      ff_hot
==========================  ==========  ==========  ==========  ==========
INL, local steps (code)     0.15 (193)  0.17 (169)  0.20 (201)  0.06 (1)
DNL, code widths (code)     0.11 (192)  0.11 (128)  0.11 (128)  0.09 (127)
common offset, LSB          0.00        -0.06       -0.06       +0.06
RAMP(255) - RAMP(0), mV     991.97      991.92      992.07      992.62
missing or out-of-order     none        none        none        none
==========================  ==========  ==========  ==========  ==========

The decision levels are found to 1/16 of a local step, so INL and DNL are
stated to the nearest 0.06.

Figure 2 shows INL and DNL at tt. With the make-before-break code
drivers the codes 4k + 1 of the 1 LSB region no longer stand out, and the
largest errors fall in the 2 and 4 LSB regions, within 0.2 of a local
step.

.. figure:: plots/linearity_tt.png

   Figure 2. INL and DNL of the model at tt, drawn by
   doc/plots/plot_linearity.py from the conv bench of the sign-off run.

5.2 Ramp at the slope boundaries
--------------------------------

Figure 3 shows RAMP, as sampled at the falling edges in the conv bench's
ramp run at tt, around both slope boundaries, with the ideal levels. At the
first boundary the step grows from 1 to 2 LSB and at the second from 2 to
4 LSB, and each code still settles within its own clock. The boundary rows
judge the same levels through the whole circuit (section 4).

.. figure:: plots/boundaries_tt.png

   Figure 3. RAMP around codes 128 and 192 at tt, drawn by
   doc/plots/plot_boundaries.py from the conv bench of the sign-off run
   (ramp generator schematic).

5.3 Ramp mismatch
-----------------

The INL figures hold no mismatch. The ramp's bow under mismatch comes from
the ramp_bow bench, which reads RAMP with operating points at codes 0, 32,
64, 96, 128, 160, 192, 224 and 255 at trim code 32, and gives each code's
deviation from the straight line through codes 0 and 255 in LSB. The table
below lists the run of 30 mismatch samples at tt and at ff_hot
(`make ramp-bow` runs the ff_hot half, schematic of the ramp generator).

=========  ==========  ===========  ===========  ===============  ===========
Code       tt, sigma   ff_hot,      ff_hot,      mean + 3 sigma   In local
           (LSB)       mean (LSB)   sigma (LSB)  at ff_hot (LSB)  steps
=========  ==========  ===========  ===========  ===============  ===========
64         0.081       -0.010       0.141        0.43             0.43
96         0.108       -0.007       0.172        0.52             0.52
128        0.126       +0.005       0.187        0.57             0.57
160        0.137       +0.044       0.205        0.66             0.33
192        0.172       +0.045       0.211        0.68             0.34
=========  ==========  ===========  ===========  ===============  ===========

The string's resistor mismatch gives about 0.13 LSB of sigma at code 128 at
both corners, and the buffer's mirror adds about 0.16 LSB at ff_hot, where
its gain is lowest. The largest three-sigma bow is 0.57 local step, at
code 128 at ff_hot, where the finer neighbouring code is 1 LSB wide. The
model's INL at that level is 0.06 local step at ff_hot, and its largest
INL nearby is 0.31 at code 125, so the sum stays below the limit of 1 local
step (0.88 at most), with less margin than the nominal figures show. The
model holds no mismatch, so this sum is an estimate.
The worst of the 60 samples has a bow of 0.51 LSB at code 160.

6. Budgets
==========

6.1 Power
---------

The ramp generator and one column draw 0.628 mW at tt (conv,
sign-off run, extracted core), against a limit of 0.8 mW. The breakdown
below comes from operating points of the blocks at tt (schematic) and is
given at 1.8 V, with the string's current drawn from the references.

=================================  ============  ==========
Item                               Current       Power (mW)
=================================  ============  ==========
ramp buffer, output stage          195 uA        0.351
ramp buffer, input stage           53 uA         0.095
ramp buffer, bias                  11 uA         0.020
bias generator, less the above     13.2 uA       0.024
string, from VREFHI and VREFLO     13.4 uA       0.007
preamplifier, one column           14.2 uA       0.026
latch, one column                  about 10 uA   0.018
clock buffer and code drivers      dynamic       the rest
=================================  ============  ==========

The static items add up to 0.54 mW. The conv figure also holds the
dynamic power of the clock buffer into 128 columns of LCLK and of the code
drivers, and the feedback divider of the buffer.

The bias generator draws 24.2 uA at tt and 30.3 uA at ff_hot with the
buffer's bias (operating points of the schematic), against a budget of
31 uA at the worst corner. Its followers on VCMI and VCML added 4.4 uA
at tt.

6.2 Offset
----------

Every decision is taken with the summing gate back at VCMI, the state in
which auto-zero stored the offsets of both stages, so the stage offsets
cancel at both ends of the range. What remains is the latch offset with the
release of the output clamps, divided by the chain gain from PIX, and the
mismatch of the two summing capacitors times dV. The latch alone shows a
sigma of 4.92 mV at its input at tt (latch_offset row of the sign-off run,
30 samples, extracted), which is 0.2 mV at PIX over a chain gain of 22 to
32. Two 200 fF MIM capacitors differ by about 0.066% sigma, 0.66 mV at
dV = 1.0 V. The offset bench measures each sample near dV = 0 and near
dV = 1.0 V and gives the larger magnitude to the row.

Figure 4 shows the offset of each of the 30 samples at each corner at both
ends of the range, with the mean and three sigma (offset bench of the
sign-off run of commit 3cf4c86, extracted core). The samples lie on a grid of 0.5 mV because
each decision level is placed midway between two steps of the bench's
staircase.

.. figure:: plots/offset.png

   Figure 4. Offset at dV = 0 and dV = 1.0 V, 30 samples a corner, drawn by
   doc/plots/plot_offset.py from the offset bench of the sign-off run of
   commit 3cf4c86.

7. Comparator core layout
=========================

The column is drawn by layout/comparator_core.py with klayout.db
(`make layout`) as one strip 20.0 um wide, so that 128 columns abut at the
pitch of the pixel array. The preamp sits on top with PIX entering at its
top edge on met4, then the latch and the SR latch, 2.0 um apart, with TRIP
leaving at the bottom edge on met2. The cells are joined by met2 bars
(DECP and DECN to the latch's inputs, QP and QN to the SR latch, AZO to
the latch's HOLD). Every global net crosses the strip on one met3 track
from edge to edge, listed below from the top, so that neighbours join by
abutment.

==========  ================================================  ===========
Cell        Tracks, from the top                              Width (um)
==========  ================================================  ===========
preamp      RAMP, VSSA, AZI, VCMI, VBP, VDDA, AZM, AZO, VCML  RAMP 2.0,
                                                              supplies 3.0
latch       VSSA, VBN, LCLK, VDDA                             1.0, 3.0
sr_latch    VDDA, VSSA, SR_RST, VDDA                          0.6, 3.0
==========  ================================================  ===========

Each column joins its supply straps through a met4 riser a rail (VSSA on
the left, VDDA on the right), and met5 bands across the strip carry the
row's 3.84 mA: 21.6 um of VDDA and 23.8 um of VSSA a column, over the
latch and the SR latch and, in the preamp, only over its supply straps, so
that the gain stages carry no wiring that the preamp's own extraction
lacks. Fed at both ends of the row, a rail drops at most 1.2 mV at tt
(4.9 mV fed at one end), computed from the drawn widths with the kit's
0.0285 ohm/sq of met5 and 0.047 ohm/sq of met3, so VDDA and VSSA must be
fed at both ends.

The first-stage input pair is interdigitated ABBAABBA on one diffusion with
a dummy finger at each end, and the second pair ABBA. The four 200 fF
summing and reference capacitors are drawn side by side in the order
reference, pixel, ramp, reference (units of 3.3 x 29.4 um, the area of
the first drawing's 9.85 um squares), so that the summing and reference
gates share one centroid and the pixel and ramp units are mirror images
about the strip's centre. The storage capacitors sit over the resistors
and loads that they follow, each pair mirrored. The latch and the SR latch
are drawn symmetric about the strip's centre line. The cells are listed
below (signoff/comparator_core.toml, drawn checks, in the fresh-clone run
named in section 10).

=============  ==============  ===========  =========  ======  =====
Cell           Size (um)       Area (um2)   Wiring     DRC     LVS
=============  ==============  ===========  =========  ======  =====
preamp         20.0 x 158.0    3160         377 fF     clean   match
latch          20.0 x 16.7     333          44 fF      clean   match
sr_latch       20.0 x 22.1     442          67 fF      clean   match
column         20.0 x 200.7    4015
column_array4  80.0 x 200.7    16059        2101 fF    clean   match
=============  ==============  ===========  =========  ======  =====

The four-column array is listed only so that DRC and LVS judge the joins
of abutted columns, and no bench uses it. A row of 128 columns is
2.56 x 0.20 mm (0.51 mm2) beside the ramp generator, which is simulated as
its schematic and not drawn yet. DRC is the kit's KLayout deck and Magic's
full rules, LVS is Magic's extraction matched by netgen, and the
extraction used by every whole-circuit run is capacitance only. Neither
DRC reports the kit's rule psd.5a (psdm enclosing diffusion or tap by
0.125 um). The taps stop inside their implant at the side edges, p-taps
0.135 um and n-taps 0.125 um (design notes, section 12.1), and no check
of the sign-off run confirms that rule. Figures 5
and 6 show one strip and the four abutted columns (met5 not shown).

.. figure:: plots/column_strip.png

   Figure 5. One column strip, preamp on top, latch and SR latch below,
   drawn by doc/plots/plot_layout.py from build/gds.

.. figure:: plots/column_array4.png

   Figure 6. Four abutted columns, drawn by doc/plots/plot_layout.py from
   build/gds.

The latch regenerates through a cross-coupled NMOS pair between its input
pair and its outputs as well as through its PMOS loads, so its decision
starts at the falling clock. Its reset clock lclkb takes the lowest track
and the equaliser's gate is contacted on both sides, so lclkb couples to
QP and QN alike (0.46 and 0.47 fF, extracted).

The second gain stage carries two cross-coupled 4 fF MIM capacitors that
neutralise the gate-drain capacitance of its pair and wiring. They are
sized for the drawn wiring, so the schematic alone is over-neutralised
(output time constant 2.8 to 3.7 ns and input noise 0.68 to 1.10 mV over
the corners, schematic, noise bench run with `signoff sim --schematic`).
Only the extracted core is signed off.

8. Real-number model
====================

The model in model/ is a drop-in for slope_adc_logic in a digital
testbench. slope_adc_model joins ramp_model and one column_model a column
(model/slope_adc_analog.sv) to slope_adc_logic from rtl/, which it
instantiates unchanged. Its ports are those of slope_adc_logic, with a real
pixel voltage for each column in place of trip, and with TRIP and RAMP as
outputs.

=================  =========  =================================================
Port               Direction  Description
=================  =========  =================================================
clk, rst_n         input      conversion clock and reset, as slope_adc_logic
hold, full         input      test hold of the DAC at code 0 or code 255
pix[COLUMNS]       input      real, pixel voltage of each column in volts
gray[7:0]          output     DAC code in reflected Gray order
azi, azm, azo      output     auto-zero phases
sr_rst             output     output latch reset
trip[COLUMNS-1:0]  output     column decisions
ramp               output     real, ramp voltage in volts
dout, done, valid  output     as slope_adc_logic
=================  =========  =================================================

The ramp is a table of 256 levels, RAMP(c), read from a file named by
+ramp_levels=FILE (one line "code volts" a code), or the ideal ramp
0.30 V + L(c) LSB without it. Auto-zero stores PIX and RAMP when AZI falls.
The column's summed input, referred to PIX, is
x = g (RAMP - RAMP_az) - (PIX_az - PIX) - Vos, and the preamplifier output
follows it with one time constant tau. The latch decides on the falling
edge of clk and trips when the output is above zero, the SR latch holds the
trip until SR_RST, and TRIP rises a trip delay after the deciding edge.
Each parameter is a plusarg, listed below with the values that the conv
bench measured (sign-off run, extracted core).

==================  ================================  =======  =======  =======  =======
Plusarg             Meaning                           tt       ss_cold  ss_hot   ff_hot
==================  ================================  =======  =======  =======  =======
+ramp_levels=FILE   RAMP(c) at each falling edge      file     file     file     file
+column_gain        g, trip fall over ramp rise       0.9995   0.9995   0.9995   0.9995
+column_offset_mv   Vos, extra ramp rise at the trip  -0.23    -0.23    -0.22    -0.23
+preamp_tau_ns      tau, preamplifier output          9.2      9.3      9.8      8.8
+trip_delay_ns      deciding edge to TRIP             12.1     15.6     12.6     9.8
==================  ================================  =======  =======  =======  =======

The gain and offset come from the column's trip points near dV = 0 and near
dV = 1.0 V, with RAMP driven through 60 ohm, in the offset bench's circuit
without mismatch. The resolution of those trip points is 0.25 mV, so a
column gain error below about 0.05% reads as 1. The trip delay is measured
from the deciding falling edge to TRIP at half the supply, with a few
millivolts of overdrive at the latch input. The model holds no mismatch and
no noise.

On the eight inputs of the conv bench the model agrees with the whole
circuit (section 4, row model_agreement).

9. Logic implementation
=======================

The ramp sequencer and the column counters are checked by a self-checking
Icarus testbench around the model (benches/logic_bench.sv), which steps six
columns by -5, 0.5, 127.5, 506, 510 and 530 LSB, checks their codes against
the transfer function, the clamp release order, SR_RST, GRAY and DOUT in
every clock (DOUT in both done clocks), runs once with TRIP arriving 40 ns
and once 49.5 ns after the rising edge, converts two identical frames, cuts a frame short by hold at
code 100 (with full high and then low) and by reset, and checks that the
next frames convert correctly. A reset test counts every output bit left
unknown one clock into reset and just after its release.

slope_adc_logic is taken through the kit's stock OpenROAD flow on sky130hd
by flow/run.py, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners and a derate of 5%, at a 50 ns clock with 10 ns of
input and output delay, except TRIP, which arrives 42.5 ns after the
rising edge (the falling edge plus the slowest recorded latch and SR latch
delay of 16.5 ns and 1 ns of margin), so that the slack covers the path
from each column pin to its sampling flop. It is run with the product's
128 columns, at a core utilisation of 35% and a placement density of 0.50,
which let detailed routing converge in a few passes. The results are
listed below (flow bench of the fresh-clone run of commit 5b8f2de, 12.5
minutes on three threads, for the violations and slacks; cells, die and
utilisation from the run of commit 3cf4c86).

=====================================  ====================
Figure                                 Value
=====================================  ====================
routing violations                     0
worst setup slack, slow and fast       +7.84 ns
worst hold slack, slow and fast        +0.22 ns
cells, fill excluded                   16,460
flip-flops                             2,338 (128 of them sample TRIP)
die                                    553 x 553 um
cell utilisation of the core           43%
=====================================  ====================

10. Verification
================

The configuration signoff/slope_adc.toml (kind models) lists the benches
below, and signoff/comparator_core.toml (kind analog) runs the drawn core's
DRC, LVS, extraction and its own offset row. The sign-off run is
`make test` (both configurations side by side), made by `.ci/run` in a
fresh clone of the commit with an empty HOME. The figures of sections 4.1
to 4.3, 6.1, the power-up and first-frame figures of section 4.5, the
latch offset of section 6.2 and the flow's slacks come from the run of
commit 5b8f2de, whose last lines were SIGNOFF PASS for both
configurations. The figures and plots of sections 3.2, 5, 6.2 and 8 and
the times below come from the run of commit 3cf4c86, before the followers
on VCMI and VCML and the clamps closed through reset. Its codes, boundary
errors and INL at every corner differ from the later run by at most
0.05 local step (section 4.3 against that run's table).

=============  ==================================================================
Bench          What it runs
=============  ==================================================================
conv           benches/conv.py: the production trim's reference conversions
               at 27 C and 1.8 V, then one frame of the slice with five more
               columns at the far end of the line of 119 lumped ones at
               the chosen code, the logic
               through d_cosim, eight inputs across both boundaries and the
               range read from DOUT, three decision levels from the latch
               inputs; beside the frame, RAMP at every falling edge of a
               whole ramp, one column's offset, gain, trip delay and time
               constant, the trim's conversions at the corner at trim codes
               32 and the chosen one and full scale from RAMP over all 64
               codes; then the model's sweep of 4,176 steps and the model
               on the eight conv inputs in Icarus
offset         bias and one column, sweeps of 14 mV either side at both ends of
               the range, 30 mismatch samples
latch_offset   latch and sr_latch behind the output storage and clamps, 30
               mismatch samples
latch_delay    latch and sr_latch behind the output storage and clamps, 1 mV
               at the latch input, falling edge of LCLK to TRIP
noise          .noise of one column at both ends, kT/C estimate, chain gain
               and output time constant
startup        bias generator with VDDA ramped from 0 V, the bias lines of 128
               columns with their auto-zero storage behind closed clamps,
               and a replica tail at the far end of VBP, 160 us
powerup        benches/powerup.py: the conv circuit at the chosen trim code
               from a reset of 100 ns with every storage node of the row at
               0 V, the first frame read from DOUT, ss_hot only
buffer_ac      loop gain of the ramp buffer, DAC codes 0, 128, 255, trim codes
               0, 32, 63, ramp and auto-zero loads
dac_codes      tt only: RAMP from an operating point at every DAC code at trim
               code 32, then the model's sweep with an ideal column
logic          the self-checking Icarus testbench around the ideal model and
               the reset test, no corners
flow           the stock OpenROAD flow on slope_adc_logic, 128 columns, slow
               and fast corners, no corners of its own
=============  ==================================================================

Four planted faults are patches in tests/faults/, applied by signoff to a
copy of the project, and each must fail its row. They are listed below.

===============================  =========================================  ==================
Patch                            Slip                                       Fails
===============================  =========================================  ==================
startup_injector_to_vn           start-up injector of bias_gen pulls vp to  bias_startup
                                 vn, 0.26 uA at ss_cold
layout_pair_drain_strap          one drain column of each common-centroid   LVS (core)
                                 pair strapped to the other output
dac_taps_swapped                 the two switches of the 4 LSB two-tap      dac_missing_codes
                                 cell take each other's taps, so the even   (32 codes at tt)
                                 codes 192 to 254 are missing
counter_kept_through_hold        the column counter is cleared only by      logic_bench
                                 load, so a frame cut short by hold leaves
                                 its count to the next frame
===============================  =========================================  ==================

Each fault failed its row in the sign-off run: the start-up fault at
ss_cold, the layout fault in LVS, the DAC fault with 32 missing codes at
tt, and the logic fault with failures of the logic bench. The faults took
1.4 minutes.

The times of the sign-off run of commit 3cf4c86 are listed below. signoff
starts the runs in the order of the locked rows, so the whole circuit
starts first. That run's whole-circuit configuration ran three benches at
a time and the core's one, so that no more than eight processes ran: a
conv run holds two ngspice processes and the flow three threads. The conv
runs at tt, ss_cold and ss_hot started at once and ended after 10.7 to
11.3 minutes, and conv at ff_hot then ran beside the flow and the offset
samples. `.ci/run` took 33.0 minutes of wall time and 144.3 CPU minutes,
against a budget of 220 CPU minutes and an aim of 30 minutes. On slower
machines three runs at a time left most cores idle, and the run of commit
25c917c failed its time limits; `make test` now runs half again as many
runs of the whole circuit as cores, and the run of commit f0d55da took
82.3 minutes and 578.8 CPU minutes, with frames of 32.8 to 35.0 CPU
minutes (README, CI time; signoff/pending, ci_time).

=============  ==========================================================
Bench          Time a corner in the sign-off run
=============  ==========================================================
conv           10.7 to 11.6 min wall, 17 to 19 CPU min: trim reading 1.6
               to 1.8, frame 8.8 to 9.7, block runs beside it 5.9 to 7.6
flow           9.7 min wall, 24.2 CPU min, three threads, no corners
offset         5 to 15 CPU s a sample
dac_codes      1.2 min, tt only
startup        under 1 min (160 us with the bias lines of 128 columns)
latch_delay    under 1 min
logic          about 1 s
=============  ==========================================================

Records that CI does not make are `make ramp-settle` (Ramp settling runs),
`make ramp-bow` (section 5.3), `make trim-range` and `make trim-range-probe`
(section 3.4),
`make row-noise` (section 4.4) and `make crossings` (Crossing runs), each
with its results and failures. The crossing runs were made before the
latch, the DAC drivers and the bias loads of this revision, and are not
repeated.
