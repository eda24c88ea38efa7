============
Design notes
============

Each note records a design failure met while the first whole circuit was
built, with its cause and the fix. Every figure is from a schematic
simulation: the bench named beside it, or else a short transient or
operating point of the block alone, run outside the committed benches.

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
