=======================
Two-stage Miller OTA
=======================

sb_ota is the project's general-purpose operational transconductance
amplifier. Its input stage is a complementary folded cascode: an nfet_01v8
pair and a pfet_01v8_lvt pair, whose n-well rides on its common source, both
fold into one pair of cascoded branches. A current switch hands the p pair's
tail to the n pair once the common mode has risen far enough for the n pair
to carry it, so that at the 0.9 V of the specification's benches only the n
pair works. An nfet_01v8 common-source stage with a pfet_01v8_lvt current
source load drives the output, and a MIM Miller capacitor in series with a
res_xhigh_po nulling resistor compensates the loop. Every device is a cell of
the primitive library, and the block holds no ideal element.

The specification is the OTA's part of the project's sign-off limits. Its
rows name the load (5 pF and 100 kOhm to 0.9 V), the bias current (1 uA into
IBIAS) and the three CI corners. The unity-gain frequency and the phase
margin are read from the loop of a unity-gain follower, which closes through
INN as it does in every circuit that uses the OTA. The block is laid out
from the same cells and meets every row after extraction, at the three
corners, over 40 mismatch samples and at the six corner crossings outside
CI.

Ports
=====

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground, also the substrate
   * - INP
     - input
     - non-inverting input
   * - INN
     - input
     - inverting input
   * - OUT
     - output
     - class-A output with an 8 uA current source to VDD
   * - IBIAS
     - input
     - 1 uA drawn from a current source at VDD into an nfet diode

The netlist is written from the design point by ``surebridge/blocks/ota.py``
into ``build/netlist/sb_ota.spice``, with the subcircuit of every primitive
it uses ahead of it. The same circuit is typed out as the xschem schematic
``xschem/sb_ota.sch``. A test netlists the schematic with xschem, compares it
instance by instance with the Python netlist and simulates both once. Both
files are rebuilt by ``make views`` and compared with the committed ones in
sign-off.

Circuit
=======

The bias starts from the IBIAS diode (an nfet 1/8 um array of four fingers).
Its mirror sets the n tail to 1 uA and feeds four 0.25 uA legs. One leg runs
into the p reference diode (lvt 0.5/16 um), whose gate voltage vbp sets the
p tail (1 uA), the two folding sources (1.5 uA each) and the output load
(8 uA). The other three run into the cascode bias diodes. Each cascode bias
is a diode on a long triode device, whose drop sets the drain voltage of the
device under the cascode. The bottom and tail cascodes' diodes have the
geometry of their cascodes, and the top cascodes' diode is 4/4 um against
the cascodes' 4/2 um. At 0.9 V the n tail and the folding sources sit in
triode (see "Cause of the gap between INP and INN", section "The repair").

The n pair (5/2 um, eight fingers a side) sits on a cascoded n tail. The
p pair (5/2 um, eight fingers a side) sits on the p tail beside the current
switch, a wide lvt device whose gate is held at the voltage an n input finger
needs over a triode device. When the common mode rises, the switch takes the
p tail, and an nfet mirror adds that current to the n tail, so the n pair
carries both tails at 0.9 V.

The folded branches are lvt current sources at the top, lvt cascodes, nfet
cascodes and an nfet low-voltage cascode mirror at the bottom, whose sinks
(12/16 um, eight fingers a side) take their gate from the mirror side's
drain. The second stage is an nfet 2.5/0.5 um array of 16 fingers at 8 uA
with an lvt 2/16 um load of eight fingers. The Miller capacitor (five
7.5 um MIM units of sb_mim_7p5x7p5_2_3, both capacitors in parallel) has its
bottom plate on OUT, and the nulling resistor (two 6 um segments of
res_xhigh_po, 0.35 um wide) joins its top plate to the first stage's output.

Specification
=============

The figures in this section are from ``signoff run signoff/ota.toml`` at
9ee7f97, on the netlist extracted from the layout by signoff. The run ended
``SIGNOFF PASS``. CMRR and offset are taken over 40 fixed-seed mismatch
samples at tt, and every other row at the three CI corners. Typical is the
figure at tt, or the median of the samples (the mean for the offset).

Every row except slew and swing is read with the input at 0.9 V. The
phase-margin, unity-gain-frequency and offset rows do not hold over the
whole range that the follower tracks. Where the p pair carries the tail, the
follower's loop misses both the phase-margin and the unity-gain-frequency
limits, and with the input at 0.4 V the offset's mean plus three sigma
exceeds the row's bound (see "Input range (R14)").

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 12 12 12 10

   * - Row
     - Limit
     - Unit
     - Least
     - Typical
     - Greatest
     - Worst at
   * - DC gain
     - at least 80
     - dB
     - 87.1
     - 89.3
     - 90.2
     - ff_hot
   * - Unity-gain frequency of the follower's loop (gbw)
     - at least 1
     - MHz
     - 1.41
     - 1.81
     - 3.10
     - ff_hot
   * - Phase margin of the follower's loop
     - at least 60
     - deg
     - 66.7
     - 81.0
     - 89.5
     - ff_hot
   * - CMRR at 0.9 V, worst sample
     - at least 80
     - dB
     - 82.7
     - 93.6
     - 129.0
     - sample 4
   * - PSRR at DC
     - at least 70
     - dB
     - 94.3
     - 100.7
     - 103.0
     - ss_cold
   * - Offset, mean 210 uV, 3 sigma 2231 uV
     - within 3000
     - uV
     - -2022
     - 210
     - 2441
     - tt samples
   * - Supply current, bias excluded
     - at most 15
     - uA
     - 12.67
     - 13.10
     - 13.48
     - ss_cold
   * - Slew, 0.4 to 1.4 V step
     - at least 0.5
     - V/us
     - 1.017
     - 1.073
     - 1.076
     - ff_hot
   * - Swing, tracked within 10 mV
     - at least 1
     - V
     - 1.459
     - 1.539
     - 1.581
     - ss_cold
   * - Bridge error at dR/R = 1 %
     - within 1
     - %
     - -0.0047
     - -0.0038
     - -0.0034
     - ff_hot
   * - Area (stretch)
     - at most 6000
     - um2
     -
     - 35494
     -
     - not met

The DC gain, CMRR and PSRR are read from the open loop driven at INP, and
the unity-gain frequency and the phase margin from the follower's loop. The
configuration adds three rows of the project's own with the limits above:
the follower's phase margin, its unity-gain frequency and the supply
current, each over the 40 samples at every CI corner. Every sample meets
them, and their figures are in "The follower's loop".

The area row is a stretch row. Signoff measures it on the bounding box of
sb_ota and reports it as missed without failing the run.

Without mismatch, CMRR is 108.3 dB at tt, 108.9 dB at ss_cold and 110.0 dB
at ff_hot (``make ota-plots`` at 9ee7f97).

.. figure:: figures/ota_gain.svg

   Open-loop gain of the extracted OTA driven at INP, at the three corners
   (``make ota-plots`` at 9ee7f97).

.. figure:: figures/ota_phase.svg

   Open-loop phase of the extracted OTA driven at INP, at the three corners
   (``make ota-plots`` at 9ee7f97).

.. figure:: figures/ota_follower.svg

   Tracking error of a unity-gain follower across its input range at
   ss_cold, on the schematic (``make ota-plots`` at 9ee7f97).

Schematic against layout
------------------------

The schematic's figures are from ``signoff sim signoff/ota.toml BENCH
--schematic --samples 0`` for each bench at the three corners at 9ee7f97.
The layout's are from the sign-off run above, and those that it does not
record (the open loops from INP and INN, the overshoot and CMRR without
mismatch) from ``make ota-plots`` at 9ee7f97. The schematic was run without
mismatch, so CMRR is compared without mismatch, and the offset over the
samples is not compared.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10

   * - Figure
     - Unit
     - tt schematic
     - tt layout
     - ss_cold schematic
     - ss_cold layout
     - ff_hot schematic
     - ff_hot layout
   * - DC gain
     - dB
     - 89.3
     - 89.3
     - 90.2
     - 90.2
     - 87.1
     - 87.1
   * - Follower's loop, gbw
     - MHz
     - 1.87
     - 1.81
     - 2.69
     - 3.10
     - 1.52
     - 1.41
   * - Follower's loop, phase margin
     - deg
     - 88.6
     - 81.0
     - 106.2
     - 89.5
     - 74.7
     - 66.7
   * - Open loop from INP, gbw
     - MHz
     - 2.70
     - 2.50
     - 4.89
     - 4.42
     - 1.79
     - 1.68
   * - Open loop from INP, phase margin
     - deg
     - 92.8
     - 83.0
     - 91.9
     - 78.9
     - 80.9
     - 74.3
   * - Open loop from INN, gbw
     - MHz
     - 1.89
     - 1.85
     - 2.81
     - 3.41
     - 1.53
     - 1.43
   * - Open loop from INN, phase margin
     - deg
     - 90.3
     - 83.3
     - 108.6
     - 88.9
     - 76.3
     - 68.7
   * - Overshoot of the 10 mV step
     - %
     - 4.6
     - 6.6
     - 4.1
     - 3.5
     - 8.1
     - 11.3
   * - CMRR without mismatch
     - dB
     - 108.3
     - 108.3
     - 108.9
     - 108.9
     - 110.0
     - 110.0
   * - PSRR
     - dB
     - 100.75
     - 100.75
     - 94.35
     - 94.34
     - 102.97
     - 102.95
   * - Supply current
     - uA
     - 13.10
     - 13.10
     - 13.48
     - 13.48
     - 12.67
     - 12.67
   * - Slew
     - V/us
     - 1.147
     - 1.073
     - 1.137
     - 1.076
     - 1.089
     - 1.017
   * - Swing
     - V
     - 1.54
     - 1.54
     - 1.46
     - 1.46
     - 1.58
     - 1.58
   * - Bridge
     - %
     - -0.0038
     - -0.0038
     - -0.0034
     - -0.0034
     - -0.0047
     - -0.0047

The wiring costs the follower's loop 7.5 deg of phase margin at tt,
16.7 deg at ss_cold and 7.9 deg at ff_hot. It lowers the loop's unity-gain
frequency by 3.5 % at tt and 7.1 % at ff_hot, and raises it by 15 % at
ss_cold. The cause of that rise has not been looked for. In working notes
on the schematic of a trial close to this design point (sinks of 8/20 um,
scratch decks outside signoff), 0.1 pF added at ff_hot cost the loop
5.8 deg of margin on fb, the output side's folding node, 2.4 deg on o1, the
first stage's output, 1.6 deg on tn, the n tail node, and under 0.5 deg on
any other node.

The follower's loop
===================

A unity-gain follower closes the OTA's loop from OUT to INN, and so do the
tran and bridge benches and the blocks that use the OTA. The ac bench reads
the unity-gain frequency and the phase margin of that loop, with the load of
the specification on OUT.

How the bench reads the loop
----------------------------

The bench breaks the loop between OUT and INN with Middlebrook's double
injection. A voltage source Vi lies in series between OUT and fb, the side
towards INN, and a current source Ii feeds OUT. Each injects in one ac run.
With 1 V from Vi the voltage ratio is Tv = -v(OUT) / v(fb). With 1 A from Ii
the current ratio is Ti = -(i_fb - 1) / i_fb, where i_fb is the part of the
injected current that flows into the fb side. Each ratio holds the loop gain T loaded by the impedance on the
other side of the break, and Middlebrook's formula
T = (Tv Ti - 1) / (Tv + Ti + 2) takes both loadings out.

gbw_mhz is the frequency where the magnitude of T first falls through
0 dB, interpolated in log f, and pm_deg is 180 deg plus the unwrapped phase
of T there. loop_db is the magnitude of T at 0.1 Hz. ``loop_gain`` and
``probed_loop`` in ``surebridge/measure/ota.py`` compute them.
``tests/test_measure_ota.py`` runs the probe on two-pole loops of known T
whose input and output are loaded, where neither injection alone gives T,
and on loops just past the rows' limits.

One instance of the OTA serves every run of the bench. For the open loop,
OUT is fed back to INN through 1 GOhm against 1 F. For the follower, alter
shorts the 1 GOhm and opens the 1 F. The bench also prints the open loop
driven at INP (gbw_inp_mhz, pm_inp_deg) and at INN with the output's sign
turned (gbw_inn_mhz, pm_inn_deg). As a second simulation beside the margin,
the follower's input steps by 10 mV at 0.9 V with a 10 ns edge, and the run
goes on to 6 us. overshoot_pct is the output's peak beyond its final level,
in percent of its change. The measurement refuses a run whose output does
not change by the step within 20 %, or spreads by more than 2 % of the step
over the last tenth of the run. idd_ua is the supply current at the
operating point, with the output at 0.9 V through the 1 GOhm and the bias
current excluded. The supply_current_samples row reads it.

Figures at the three corners
----------------------------

The figures are from ``make ota-plots`` at 9ee7f97, which runs the ac bench
on the extracted block without mismatch. The unity-gain frequency and the
phase margin equal those of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 46 12 14 14 14

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - Follower's loop, unity-gain frequency (gbw_mhz)
     - MHz
     - 1.81
     - 3.10
     - 1.41
   * - Follower's loop, phase margin (pm_deg)
     - deg
     - 81.0
     - 89.5
     - 66.7
   * - Follower's loop gain at 0.1 Hz (loop_db)
     - dB
     - 89.3
     - 90.2
     - 87.1
   * - Open loop from INP, unity-gain frequency (gbw_inp_mhz)
     - MHz
     - 2.50
     - 4.42
     - 1.68
   * - Open loop from INP, phase margin (pm_inp_deg)
     - deg
     - 83.0
     - 78.9
     - 74.3
   * - Open loop from INN, unity-gain frequency (gbw_inn_mhz)
     - MHz
     - 1.85
     - 3.41
     - 1.43
   * - Open loop from INN, phase margin (pm_inn_deg)
     - deg
     - 83.3
     - 88.9
     - 68.7
   * - Overshoot of the 10 mV step (overshoot_pct)
     - %
     - 6.6
     - 3.5
     - 11.3

The loop gain at 0.1 Hz agrees with the DC gain from INP within 0.01 dB.
Driven at INP, the open loop crosses 0.27 to 1.32 MHz above the follower's
loop, and its margin lies 10.6 deg under the loop's at ss_cold and up to
7.6 deg over it at the other corners. Driven at INN, the open loop lies
within 10 % and 2.3 deg of the follower's loop. "Cause of the gap between
INP and INN" explains the difference.

The step overshoots 6.6 % at tt, although the margin there is 81 deg. The
loop's nulling zero and the mirror's doublet appear in the closed-loop
response, so the overshoot is a second simulation of the loop beside the
margin, not a translation of it.

.. figure:: figures/ota_loop_gain.svg

   Loop gain of the follower on the extracted OTA at the three corners,
   from the ac bench's probe (``make ota-plots`` at 9ee7f97).

.. figure:: figures/ota_loop_phase.svg

   Phase of the follower's loop gain on the extracted OTA at the three
   corners (``make ota-plots`` at 9ee7f97).

.. figure:: figures/ota_step.svg

   Output of the follower on the extracted OTA for a 10 mV input step at
   0.9 V, at the three corners, above its level before the step
   (``make ota-plots`` at 9ee7f97).

Load capacitance
----------------

The study bench ``benches/ota/study/loop_load.sp`` (bench loop_load of
``signoff/ota_study.toml``) reads the follower's loop through the same probe
as the ac bench. The load capacitance is its parameter cload, and the
100 kOhm to 0.9 V stays. ``make ota-plots`` at 9ee7f97 ran it at 1, 2, 3, 5,
7, 10, 15 and 20 pF at the three corners, on the extracted block without
mismatch.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Load (pF)
     - tt gbw (MHz)
     - tt margin (deg)
     - ss_cold gbw (MHz)
     - ss_cold margin (deg)
     - ff_hot gbw (MHz)
     - ff_hot margin (deg)
   * - 1
     - 2.04
     - 102.6
     - 7.67
     - 77.9
     - 1.56
     - 86.5
   * - 2
     - 2.00
     - 96.7
     - 5.81
     - 82.4
     - 1.53
     - 80.9
   * - 3
     - 1.95
     - 91.0
     - 4.58
     - 86.5
     - 1.50
     - 75.7
   * - 5
     - 1.81
     - 81.0
     - 3.10
     - 89.5
     - 1.41
     - 66.7
   * - 7
     - 1.68
     - 72.8
     - 2.44
     - 84.7
     - 1.32
     - 59.4
   * - 10
     - 1.52
     - 63.1
     - 2.02
     - 75.4
     - 1.21
     - 50.9
   * - 15
     - 1.33
     - 51.5
     - 1.67
     - 63.2
     - 1.07
     - 40.9
   * - 20
     - 1.20
     - 43.3
     - 1.47
     - 54.4
     - 0.96
     - 33.8

The table and the guidance that follows it hold with the follower's input
at 0.9 V. Where the p pair carries the tail, the margin at every load is far
lower (see "Input range (R14)").

If you need 60 deg of margin, the OTA drives up to 10 pF at tt, 15 pF at
ss_cold and 5 pF at ff_hot, where 7 pF leaves 59.4 deg. With 45 deg it
drives up to 15 pF at tt, the whole 20 pF of the sweep at ss_cold and 10 pF
at ff_hot, where 15 pF leaves 40.9 deg. These are the swept points without
mismatch, and over the 40 samples at 5 pF the margin at ff_hot lies up to
1.1 deg under its figure without mismatch. At ss_cold the margin is highest
near 5 pF and falls to 77.9 deg at 1 pF. At 20 pF the unity-gain frequency
at ff_hot falls to 0.96 MHz, under the limit of the gbw row.

.. figure:: figures/ota_load.svg

   Phase margin of the follower's loop on the extracted OTA against the
   load capacitance, 1 to 20 pF with 100 kOhm to 0.9 V, at the three
   corners (``make ota-plots`` at 9ee7f97).

Over mismatch
-------------

Three rows of the project's own in ``signoff/ota.toml`` hold the follower's
phase margin (phase_margin_samples), its unity-gain frequency (gbw_samples)
and the supply current (supply_current_samples) for every one of the 40
fixed-seed samples at tt, ss_cold and ff_hot, with the limits of the
specification's rows. The figures are from the sign-off run at 9ee7f97.
Every one of the 120 samples meets the three rows.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Margin, least (deg)
     - Margin, median (deg)
     - gbw, least (MHz)
     - gbw, median (MHz)
     - Supply, greatest (uA)
     - Supply, median (uA)
   * - tt
     - 79.6, sample 21
     - 81.1
     - 1.697, sample 11
     - 1.809
     - 13.73, sample 6
     - 13.15
   * - ss_cold
     - 81.8, sample 1
     - 89.4
     - 2.624, sample 11
     - 3.097
     - 14.19, sample 6
     - 13.55
   * - ff_hot
     - 65.6, sample 21
     - 66.7
     - 1.351, sample 11
     - 1.412
     - 13.20, sample 6
     - 12.70

Layout
======

``python -m surebridge.blocks.ota``, which ``make views`` runs, writes
``build/gds/sb_ota.gds`` beside the netlist. Every part of the design point is
one instance of its primitive's cell, drawn by the cell's own generator, and
each cell appears once under its primitive's name. The block's bounding box
is the area row's figure in "Specification".

The cells stand in five rows, top to bottom. A row places its cells left to
right, or in stacks of cells one above the other, and centres one of them on
the block's vertical axis:

.. list-table::
   :header-rows: 1
   :widths: 8 30 62

   * - Row
     - Centred
     - Beside it
   * - 1
     - sources
     - the top cascodes, mirrored about the axis; the top cascode bias
       devices on the left
   * - 2
     - n_pair, flipped
     - steer and tail_cas on the left; the n bias mirror in its ring and
       the tail cascode bias devices on the right
   * - 3
     - p_pair, flipped
     - the bottom cascodes, mirrored about the axis; the switch and the
       replica on the left, the bottom cascode bias devices on the right
   * - 4
     - sinks
     -
   * - 5
     - none, the row is centred
     - the p bias mirror in its ring, then cs, the MIM array and the
       nulling resistor

The n pair is flipped so that its drains lie on the side of the sources'
drain of the same net, and the p pair so that its drains lie on the side of
the sinks'. Each cascode stands beside its pair's drain.

The two input pairs, the folding sources and sinks (pair cells) and the
steering mirror are cells of the library, each in its own guard ring. Each
bias mirror stands in one stack that the block surrounds with a guard ring
of its body:

* the n bias mirror, bottom to top feed_vcp, tail_n, bias_n and feed_vbp, in
  a p-tap ring on VSS;
* the p bias mirror, bottom to top feed_vcn, feed_vct, bias_p, feed_ref,
  tail_p and the output stage's load, in an n-tap ring on VDD.

A ring is 0.5 um wide, with licons and mcons along each side, and stands
0.505 um from its cells, so that its implant keeps nsd.1 from theirs. A
met2 pin on a via1 at the corner of its bottom side joins it to its net's
track beside the stack. The cascodes, the cascode bias devices, the tail
cascode, the switch, the replica and the second stage's cs are fet cells
with tap bands of their own and no ring. The folding sources, though fed
from vbp, keep the ring of their pair cell rather than join the p bias
mirror's.

``surebridge/blocks/route.py`` routes the block. Every port of a cell ends on
a met2 pin at the cell's left or right edge (see the primitives' drawing
conventions), and the router reaches it only there:

* a met2 run goes from each pin out to a vertical met3 track of its net
  beside the cell, one track a net and side, with a via2 where they cross;
* the tracks of a row run down to horizontal met2 trunks in the channel below
  the row, one trunk a net;
* a net in two neighbouring rows alone (fa, fb, ga, gb) meets in the channel
  between them, where the lower row's tracks come up;
* the trunks of every other net in several rows, and of each signal port,
  run out to a met3 spine at the block's left or right side;
* VDD and VSS run on met4 rails in each channel, cut to their tracks through
  via3, and join on a met4 spine at the left (VDD) and the right (VSS);
* the Miller capacitor's top plate (cz) joins the nulling resistor on a met4
  rail in the channel below the array.

No met3 of the block passes over the MIM array, and met3 keeps Magic's
capm.11 distance from its capm. Two rows stand at least 1.27 um apart, and
so do the cells of a row or a stack, so the n-wells of different cells keep
nwell.2a. An n-tap ring's well holds its cells' wells. The ports are
labelled on their spines: INP, INN, OUT and IBIAS on met3, VDD and VSS on
met4.

A test reads the routing back from the GDS, met2 to met4 with the cells' pin
shapes, and finds every pin of each net of the Python netlist on one routed
net and no two nets joined. A planted met3 bridge between two tracks fails
it. Another test finds each ring a closed, contacted loop of tap around its
group and no other cell, with its pin on its body net, and a third finds no
met3 of the block within capm.11 of the MIM array's capm, where a planted
track over the array is found.

Sign-off of the layout
----------------------

``signoff run signoff/ota.toml`` at 9ee7f97 passed DRC in the kit's KLayout
deck and in Magic's full rules, LVS and extraction. Its log gives 9 s for
DRC, 3 s for LVS, 3 s for extraction and 111 s for the benches. The sign-off
tool does not run the antenna rules, and it runs the density rules only on
cells that ask for them, which sb_ota does not. No planted fault is listed
for the OTA, so the faults check has nothing to run, and no LEF is handed
over, so the lef check does not apply.

In ``.ci/run`` on a clean clone of 9ee7f97, with an empty HOME and pinned
to two cores, the OTA's sign-off took 7 s for DRC, 7 s for LVS, 7 s for
extraction and 188 s for the benches, about 3.5 minutes against the
7 minutes allowed. The own rows over 40 samples at ss_cold and ff_hot add
80 runs of the ac bench (each about 3 s of CPU on the extracted block, one
thread), so they account for about 2 of those minutes on two cores. The whole CI run took 12.5
minutes.

Design point
============

The sizing code works from gm/ID tables of nfet_01v8 and pfet_01v8_lvt, swept
in ngspice at the three CI corners with the model set that signoff writes
into its decks. Besides gm, gds, Cgg, Cdd and the saturation voltage, the
tables hold each fet's intrinsic Cgs and its drain's transcapacitance Cdg
(commit 3603b11). ``make tables`` writes the 12 tables, and sign-off
compares the committed ones under ``surebridge/sizing/tables/`` with a fresh
build. A lookup refuses a point outside a table and a length that the table
does not hold.

``make sizing`` prints the design point from the gm/ID tables, every row's
predicted figure at each corner and the studies below. The figures in this
section are from ``make sizing`` at 9ee7f97. Currents are at 0.9 V common
mode, for one side of a pair, and gm/ID is at tt. The triode devices are
left without gm/ID, since they sit far from the tables' drain voltage.

.. list-table::
   :header-rows: 1
   :widths: 16 38 12 8 12 14

   * - Part
     - Cell
     - W/L (um)
     - Fingers
     - Current (uA)
     - gm/ID (1/V)
   * - n_pair
     - sb_pair_nfet_w5_l2_nf8_d2
     - 5/2
     - 8
     - 1.00
     - 24.4
   * - p_pair
     - sb_pair_pfetlvt_w5_l2_nf8_d2
     - 5/2
     - 8
     - 0
     - off at 0.9 V
   * - sources
     - sb_pair_pfetlvt_w0p75_l16_nf4_d2
     - 0.75/16
     - 4
     - 1.50
     - 4.0
   * - sinks
     - sb_pair_nfet_w12_l16_nf8_d2
     - 12/16
     - 8
     - 0.50
     - 23.1
   * - top_cas_a, top_cas_b
     - sb_pfetlvt_w4_l2_nf4_d1
     - 4/2
     - 4
     - 0.50
     - 16.8
   * - bot_cas_a, bot_cas_b
     - sb_nfet_w2_l2_nf2_d1
     - 2/2
     - 2
     - 0.50
     - 21.7
   * - tail_n
     - sb_nfet_w1_l8_nf4_d1
     - 1/8
     - 4
     - 1.00
     - 14.0
   * - tail_cas
     - sb_nfet_w4_l1_nf4_d1
     - 4/1
     - 4
     - 2.00
     - 22.3
   * - tail_p
     - sb_pfetlvt_w0p5_l16_nf4_d1
     - 0.5/16
     - 4
     - 1.00
     - 4.0
   * - switch
     - sb_pfetlvt_w5_l1_nf32_d1
     - 5/1
     - 32
     - 1.00
     - 20.5
   * - steer
     - sb_mirror_nfet_w1_l8_nf4_r1_d2
     - 1/8
     - 4
     - 1.00
     - 14.0
   * - ref_replica, ref_triode
     - sb_nfet_w5_l4_nf1, sb_nfet_w1_l1_nf1
     - 5/4, 1/1
     - 1
     - 0.25
     - 22.1
   * - bias_n
     - sb_nfet_w1_l8_nf4_d1
     - 1/8
     - 4
     - 1.00
     - 14.0
   * - feed_vbp, feed_vcp
     - sb_nfet_w1_l8_nf1_d1
     - 1/8
     - 1
     - 0.25
     - 14.0
   * - bias_p, feed_vcn, feed_vct, feed_ref
     - sb_pfetlvt_w0p5_l16_nf1_d1
     - 0.5/16
     - 1
     - 0.25
     - 4.0
   * - vcp_diode, vcp_triode
     - sb_pfetlvt_w4_l4_nf1, sb_pfetlvt_w1_l16_nf1
     - 4/4, 1/16
     - 1
     - 0.25
     - 13.1
   * - vcn_diode, vcn_triode
     - sb_nfet_w2_l2_nf1, sb_nfet_w1_l12_nf1
     - 2/2, 1/12
     - 1
     - 0.25
     - 21.7
   * - vct_diode, vct_triode
     - sb_nfet_w4_l1_nf1, sb_nfet_w1_l8_nf1
     - 4/1, 1/8
     - 1
     - 0.25
     - 23.2
   * - cs
     - sb_nfet_w2p5_l0p5_nf16_d1
     - 2.5/0.5
     - 16
     - 8.00
     - 22.2
   * - load
     - sb_pfetlvt_w2_l16_nf8_d1
     - 2/16
     - 8
     - 8.00
     - 4.0
   * - miller
     - sb_mim_7p5x7p5_2_3
     - 7.5/7.5
     - 5 units
     - 0.585 pF
     -
   * - nulling
     - sb_rstring_w0p35_l6_s2_d1
     - 0.35/6
     - 2 segments
     - 68.6 kOhm
     -

The design point is written to ``design/ota.toml`` by
``python -m surebridge.sizing.ota --write`` and compared with a fresh one in
sign-off. Every cell it names is listed in ``cells.toml`` and signed off with
the primitives, and each has a row in their benches (see "Primitive
library", section "Cells of the OTA").

The supply current is 13.25 uA by the budget: 3.00 uA in the folding
sources, 1.00 uA in the p tail, 8.00 uA in the output stage and five bias
legs of 0.25 uA. The output stage must carry the 5 uA that 100 kOhm draws at
1.4 V plus 0.5 V/us into the load and Miller capacitors, which is 7.79 uA at
tt, 7.83 uA at ss_cold and 7.75 uA at ff_hot. Class A fits the 15 uA row,
so the output stage is not class AB.

Predicted and simulated figures
===============================

The predictions are from ``make sizing`` at 9ee7f97, and the simulated
figures from the sign-off run at 9ee7f97 on the extracted block, whose
wiring the sizing code's loop model counts (see "Cause of the gap between
INP and INN", section "The sizing code's loop model"). The schematic's
figures are in "Schematic against layout". CMRR and offset are simulated
over 40 mismatch samples at tt. The CMRR row is the worst sample. The
offset row is three sigma by the sizing code, and the mean less and plus
three sigma in simulation.

.. list-table::
   :header-rows: 1
   :widths: 20 14 11 11 11 11 11 11

   * - Row
     - Unit
     - tt predicted
     - tt layout
     - ss_cold predicted
     - ss_cold layout
     - ff_hot predicted
     - ff_hot layout
   * - dc_gain
     - dB
     - 103
     - 89.3
     - 106
     - 90.2
     - 94.1
     - 87.1
   * - gbw
     - MHz
     - 2.15
     - 1.81
     - 2.96
     - 3.10
     - 1.57
     - 1.41
   * - phase_margin
     - deg
     - 73.5
     - 81.0
     - 85.4
     - 89.5
     - 62.6
     - 66.7
   * - cmrr
     - dB
     - 77.2
     - 82.7
     - 79.3
     -
     - 76.0
     -
   * - psrr
     - dB
     - 98.7
     - 100.7
     - 106
     - 94.3
     - 86.7
     - 103.0
   * - offset
     - uV
     - 2180
     - -2022 to 2441
     - 2160
     -
     - 2210
     -
   * - supply_current
     - uA
     - 13.2
     - 13.1
     - 13.2
     - 13.5
     - 13.2
     - 12.7
   * - slew
     - V/us
     - 1.30
     - 1.07
     - 1.28
     - 1.08
     - 1.32
     - 1.02
   * - swing
     - V
     - 1.20
     - 1.54
     - 1.13
     - 1.46
     - 1.23
     - 1.58
   * - bridge
     - %
     - 0.0009
     - -0.0038
     - 0.0007
     - -0.0034
     - 0.0022
     - -0.0047

The sizing code reports its own CMRR prediction as a miss at every corner,
while the extracted block meets the row. These differences exceed 3 dB or
20 %:

* Gain (7.0 to 15.8 dB higher). The gain row's model takes the folding
  sources' output conductance from the tables, in saturation, while the
  sources sit in triode (see "Cause of the gap between INP and INN",
  section "The repair"). The loop model counts their triode conductance,
  and its loop gain at low frequency is 91.1, 91.2 and 87.1 dB against the
  bench's loop_db of 89.3, 90.2 and 87.1 dB.
* Phase margin at tt (7.5 deg lower), the listed miss of the loop model
  (see "The sizing code's loop model").
* CMRR over mismatch (5.5 dB lower at tt). The model moves every load's
  offset share with the n pair's body-effect slope of gm1 (0.117 per volt at
  tt), 55.2 uV/V in all, and leaves out the p pair. Its nominal CMRR of 116,
  116 and 114 dB lies 4.0 to 7.7 dB over the bench's figures without
  mismatch and rests on a fold asymmetry of one third, which is an estimate.
* PSRR (11.7 dB higher at ss_cold, 16.3 dB lower at ff_hot). The model
  counts only the sources' output conductance, through the top cascode's
  share of a supply step.
* Slew (19 to 30 % higher). The model charges the load and the Miller
  capacitor with the load's full 8 uA. By the sizing code's headroom the
  load reaches the edge of saturation at an output of 1.40 V (see
  "Headroom and gain at ff_hot (R17)"), which may slow the edge near its
  top. No run has tested that.
* Swing (0.33 to 0.35 V narrower). The model ends the range where an output
  device reaches its saturation voltage plus 50 mV, and the follower still
  tracks within 10 mV beyond that point.
* Bridge (under 0.01 % either way). The model counts the gain error and the
  nominal CMRR only, so its figure is always positive.

The sources were brought out of triode in attempts 5 and 10 below. Both
times CMRR over the samples fell, so the design keeps the sources in triode.

Studies
=======

The studies run with ``make ota-study``, outside CI. The CMRR study runs on
the extracted block. The follower and offset studies probe device currents
and alter thresholds by device name, which the extracted netlist renumbers,
so they run on the schematic. The follower also runs on the extracted block,
with its devices found by their nets. The figures below are from
``make ota-study`` at 9ee7f97.

Input range (R14)
-----------------

A unity-gain follower ramps its input from 0 V to VDD in 400 us at ss_cold.
The bench runs twice. On the schematic one finger of each pair is probed by
name and counted for the whole pair. On the extracted block
``python -m surebridge.measure.extracted`` finds every finger of each pair by
its nets (gate on INP or INN, source on the pair's tail node) and sums their
currents. It found 16 fingers in each pair.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - At ss_cold
     - Layout
     - Schematic
   * - The n pair carries under a tenth of its tail below
     - 0.482 V
     - 0.482 V
   * - The p pair carries under a tenth of its tail above
     - 0.716 V
     - 0.716 V
   * - The follower tracks within 10 mV from
     - 0.020 to 1.459 V
     - 0.017 to 1.458 V
   * - Error at 0.9 V
     - -0.075 mV
     - -0.071 mV
   * - Greatest error inside the range
     - 9.83 mV
     - 9.85 mV

The schematic's deck, ``benches/ota/study/follower.sp``, counts its probed
finger by each pair's fingers; a test compares those counts with the design
point. At 9ee7f97 the deck still counted the p finger 32 times, for the
earlier pair of 16 fingers a side, and printed 0.746 V; the schematic's
figure above is from ``signoff sim signoff/ota_study.toml follower
--schematic --corner ss_cold`` after the count was corrected to 16.

Between 0.482 and 0.716 V both pairs conduct. The sizing code predicts the
hand-over at 0.658 V at ss_cold, with the n pair on above 0.816 V, and so
reports a gap in which neither pair has its whole tail, where the
simulation shows an overlap.

Where the p pair carries the tail, the follower's loop misses both the
phase-margin and the unity-gain-frequency limits at every CI corner. Toward
the top of the follower's range the margin falls under 60 deg.

Common-mode rejection against common mode (R15, R21)
----------------------------------------------------

The open-loop bench is run on the extracted block with the input common mode
stepped from 0.6 to 1.2 V. Each step reads the differential and common-mode
gains at 0.1 Hz. The figures at tt are from the run over 40 samples, read
from its run folders.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - CMRR (dB) at a common mode of
     - 0.6 V
     - 0.7 V
     - 0.8 V
     - 0.9 V
     - 1.0 V
     - 1.1 V
     - 1.2 V
   * - tt, sample 4 (worst at 0.9 V)
     - 44.4
     - 58.8
     - 74.8
     - 82.7
     - 84.7
     - 85.7
     - 86.3
   * - tt, least of 40 samples
     - 40.1
     - 53.4
     - 71.9
     - 82.7
     - 83.3
     - 84.2
     - 85.1
   * - tt, median of 40 samples
     - 51.7
     - 64.5
     - 83.6
     - 93.6
     - 95.3
     - 96.3
     - 97.3

At ss_cold without mismatch CMRR runs from 66.6 to 124.6 dB over the seven
steps. The run's log gives only that range, so the figure at each step is
not shown here.

Where both pairs conduct, the offset is the transconductance-weighted mean of
the two pairs' offsets, so CMRR falls to 40 to 52 dB near 0.6 V, as R15
found. From 0.9 V up only the n pair works, and the worst sample holds 82.7
to 86.3 dB. At 0.8 V the least of the samples is already 71.9 dB. The
hand-over lies close below the specification's 0.9 V, so a bench at a lower
common mode would not meet the row.

Offset shares (R16)
-------------------

The offset study shifts the threshold of one side of each matched group by
1 mV on the schematic at tt and reads the follower's offset. Each share is
that sensitivity times the side's threshold sigma from the kit's mismatch
terms, times the square root of two where an equal side draws against it.
``python -m surebridge.sizing.ota --shares LOG`` prints the comparison.
The sizing code counts the folding sources' triode. A source under its
saturation voltage draws its gm times vsd/vdsat, and a cascode's threshold
reaches the current through the source's triode conductance.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Group
     - Sensitivity (uV/mV)
     - Sizing code (uV)
     - Study (uV)
   * - n_pair
     - -1003
     - 554
     - 555
   * - sources
     - 136
     - 461
     - 303
   * - sinks
     - 652
     - 56
     - 77
   * - top cascodes
     - 54
     - 81
     - 147
   * - bottom cascodes
     - 8.8
     - 4
     - 17
   * - p_pair, cs, load
     - under 0.8
     - not counted
     - under 1
   * - all (root sum of squares)
     -
     - 727
     - 654

The 40 samples give a sigma of 744 uV on the layout (the sign-off run at
9ee7f97), 14 % over the study's 654 uV and 2 % over the sizing code's
727 uV. With 40 samples the sigma itself is uncertain by about 11 %. The
schematic was not run over the samples at 9ee7f97. The sizing code still
gives the sources more than the study and the top cascodes less. A
cascode's threshold sets the sources' drain voltage, and in triode that
sets their current.

Headroom and gain at ff_hot (R17)
---------------------------------

By the sizing code the first stage's top stack has 0.71, 0.57 and 0.84 V of
room over its saturation voltages at tt, ss_cold and ff_hot, and the bottom
stack 0.46, 0.56 and 0.34 V. The gain row at ff_hot is in "Specification".
The second stage's load reaches the edge of saturation at an output of
1.40 V, with -0.05 V of room at tt, -0.14 V at ss_cold and 0.00 V at
ff_hot.

Slew and budget (R18)
---------------------

The slew row's figures on the extracted block are in "Specification", and
the budget in "Design point". By the sizing code the first stage would slew
both tails into Cc at 3.42 V/us at tt, so the output stage sets the rate.

Corner crossings
================

``make crossings`` runs every bench at the six crossings of supply,
temperature, process and passives that CI leaves out. The figures below are
from ``signoff run signoff/ota_crossings.toml`` at 9ee7f97, on the extracted
block, which ended ``SIGNOFF PASS``. CMRR and offset are taken over the same
40 samples at tt as in CI, and the three rows of the project's own over the
40 samples at the three CI corners. GBW and PM are those of the follower's
loop. Every row is met.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 9

   * - Corner
     - Gain (dB)
     - GBW (MHz)
     - PM (deg)
     - PSRR (dB)
     - Idd (uA)
     - Slew (V/us)
     - Swing (V)
     - Bridge (%)
   * - ss, 1.62 V, 125 C, high passives
     - 85.7
     - 1.19
     - 81.0
     - 93.0
     - 13.7
     - 0.999
     - 1.40
     - -0.0057
   * - ff, 1.62 V, 125 C, low passives
     - 86.0
     - 1.39
     - 66.4
     - 96.0
     - 12.5
     - 0.883
     - 1.39
     - -0.0053
   * - ss, 1.62 V, -40 C, low passives
     - 90.2
     - 2.64
     - 78.1
     - 94.3
     - 13.5
     - 1.135
     - 1.46
     - -0.0034
   * - ff, 1.98 V, 125 C, high passives
     - 87.1
     - 1.22
     - 79.6
     - 103.0
     - 12.7
     - 0.963
     - 1.56
     - -0.0047
   * - sf, 1.8 V, 27 C
     - 89.0
     - 1.80
     - 81.7
     - 101.6
     - 13.1
     - 1.074
     - 1.55
     - -0.0039
   * - fs, 1.8 V, 27 C
     - 89.7
     - 1.83
     - 80.2
     - 99.6
     - 13.2
     - 1.086
     - 1.53
     - -0.0035

The least phase margin is 66.4 deg (ff, 1.62 V, 125 C, low passives), and
the least GBW 1.19 MHz (ss, 1.62 V, 125 C, high passives). The least slew,
0.883 V/us, and the narrowest swing, 1.39 V, are at the hot ff crossing at
1.62 V too.

Cause of the gap between INP and INN
====================================

Up to commit c75a226 the gbw and phase_margin rows were read from the open
loop driven at INP. Every circuit that uses the OTA closes its loop through
INN, and there the design point of c75a226 missed the phase margin row at tt
and ff_hot and the gbw row at ff_hot. The figures in the first four sections
below are working notes. They were run with scratch decks outside signoff,
whose scripts are not in the repository, on ngspice with the kit's models as
signoff writes them, the specification's load and 1 uA into IBIAS. The
netlists are those of c75a226 (the one extracted by its sign-off run and its
schematic) or, where marked, trial netlists of the resized design. The
follower's loop in them is read with the double injection of the ac bench.

The gap
-------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - c75a226, GBW (MHz) and PM (deg)
     - tt
     - ss_cold
     - ff_hot
   * - Extracted, open loop from INP
     - 1.84, 67.4
     - 3.25, 66.0
     - 1.23, 61.7
   * - Extracted, open loop from INN
     - 1.16, 58.5
     - 1.44, 74.6
     - 0.975, 48.8
   * - Extracted, follower's loop
     - 1.15, 54.5
     - 1.43, 70.2
     - 0.96, 45.0
   * - Schematic, open loop from INP
     - 2.16, 70.2
     - 3.45, 70.7
     - 1.33, 66.1
   * - Schematic, open loop from INN
     - 1.27, 59.8
     - 1.55, 74.7
     - 1.06, 51.6
   * - Schematic, follower's loop
     - 1.25, 56.3
     - 1.53, 71.0
     - 1.05, 48.2

On the extracted block of c75a226 the follower's loop crossed at 0.96 MHz
with 45.0 deg of margin at ff_hot, where the open loop from INP read
1.23 MHz and 61.7 deg. The open loop from INN lies close to the follower's
loop at every corner.

One node at a time
------------------

On the schematic of c75a226 at tt, 0.5 pF was added from one node to VSS at
a time. Without it the open loop from INP reads 2.16 MHz and 70.2 deg, and
the follower's loop 1.254 MHz and 56.3 deg.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Node with 0.5 pF
     - From INP, GBW (MHz)
     - From INP, PM (deg)
     - Loop, GBW (MHz)
     - Loop, PM (deg)
   * - x, the mirror's diode node
     - 2.19
     - 70.7
     - 1.247
     - 59.2
   * - fa, the mirror side's folding node
     - 2.17
     - 74.8
     - 1.152
     - 58.8
   * - fb, the output side's folding node
     - 1.82
     - 45.5
     - 1.284
     - 35.9
   * - ga
     - 2.13
     - 72.0
     - 1.223
     - 54.3
   * - gb
     - 2.12
     - 76.2
     - 1.161
     - 58.3
   * - o1, the first stage's output
     - 2.07
     - 55.7
     - 1.229
     - 46.5
   * - tn, the n tail node
     - 2.16
     - 77.4
     - 1.289
     - 51.2
   * - tp, the p tail node
     - 1.98
     - 71.6
     - 1.233
     - 59.1
   * - sd, the steering mirror's diode
     - 1.98
     - 70.2
     - 1.227
     - 59.5
   * - tm, the n tail's drain
     - 2.13
     - 69.3
     - 1.242
     - 56.7

Capacitance at tn raises the margin read from INP and lowers the loop's, so
the two inputs differ by a common-mode path. Capacitance at fb and o1 costs
both. Capacitance on the mirror's side (x, fa, gb) lowers the loop's
unity-gain frequency and raises its margin, since the mirror's half of the
signal already falls away at the crossing.

The common-mode path
--------------------

On the same schematic at tt, with both inputs driven together, the
common-mode gain at the output was -36.6 dB at 1 kHz, -33.2 dB at 10 kHz,
-16.0 dB at 100 kHz and -5.0 dB at 1 MHz. The differential gain at 1 MHz
was 4.3 dB, so CMRR at 1 MHz was only 9 dB. With the p input pair taken out
of the netlist the common-mode gain was -37.9 dB at 10 kHz and -33.9 dB at
1 MHz.

The p pair is off at 0.9 V at tt and ff_hot, but its gate (5/4 um, 16
fingers, 320 um2 a side at c75a226) lies between the inputs and both its
n-well, which rides on its source tp, and its drains. A common-mode input
drives current through that capacitance into tp and into the folding nodes
as a common current, and the switch passes the part in tp on to the n tail.
The low-voltage cascode mirror cancels a common current at the first
stage's output only below its pole, which lay at 0.36 MHz at the old sizes
(sinks of 4/16 um, eight fingers a side, about 5 pF on x at 0.5 uA). Near
the crossing a common current therefore reaches o1.

A follower's inputs carry half of its feedback as common mode, with
opposite signs at the two inputs. With D the differential and C the
common-mode gain, the open loop reads D + C driven at INP and -(D - C)
driven at INN. The same path therefore raises the figure from INP and
lowers the figure from INN.

On a trial netlist of the resized design, holding tp by 1 uF, an ac ground,
improved the common-mode gain by only 2.8 dB, so the coupling also runs
through the p pair's drains. With the p pair alone changed to 5/1 um x 16 a
side, a quarter of its gate, the follower's loop on the schematic of
c75a226 read 1.43 MHz and 67.1 deg at tt (from 1.25 MHz and 56.3 deg),
1.88 MHz and 82.2 deg at ss_cold and 1.12 MHz and 54.6 deg at ff_hot.

The repair
----------

The design point of 9ee7f97 shrinks the p pair and moves the mirror's pole
a decade under the crossing. These parts changed from c75a226:

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Part
     - c75a226
     - 9ee7f97
   * - p input pair
     - 5/4 um x 16 a side
     - 5/2 um x 8 a side
   * - n input pair
     - 5/4 um x 8 a side
     - 5/2 um x 8 a side
   * - folding sinks
     - 4/16 um x 8 a side
     - 12/16 um x 8 a side
   * - top cascodes
     - 4/4 um x 4
     - 4/2 um x 4
   * - second stage
     - 5/1 um x 16 at 9 uA
     - 2.5/0.5 um x 16 at 8 uA
   * - second stage's lvt load
     - 2/16 um x 9
     - 2/16 um x 8
   * - Miller capacitor
     - six 8 um units, 0.80 pF
     - five 7.5 um units, 0.585 pF at tt
   * - nulling resistor
     - two 6.5 um segments, 74 kOhm
     - two 6 um segments of 0.35 um, 68.6 kOhm at tt

The tails (1 uA each), the folding sources (1.5 uA), the bias legs, the
switch, the replica and the cascode biases are unchanged. The cells are in
"Design point", and the seven new ones are signed off with the primitives
(see "Primitive library", section "Cells of the OTA"). The old values of
the Miller capacitor and the nulling resistor are from ``make sizing`` at
13a302e, the new ones from ``make sizing`` at 9ee7f97.

The phase of the resized loop goes as follows. Unless marked, the figures
are working notes on the resized design.

* The mirror's pole lies at 0.137 MHz by the sizing code (``make sizing``
  at 9ee7f97), 11.5 uS into 13.4 pF on x by the working notes. Above it
  only the output side's half of gm1 reaches o1, and the doublet's lag at
  the crossing is a few degrees.
* A long device's drain answers its gate late. The sinks' transcapacitance
  Cdg, -2.09 pF a side or -0.31 of Cgg in the tables, puts a
  right-half-plane zero in the mirror path at gm/(2 pi Cdg) in magnitude,
  0.88 MHz. Near 1 MHz it turns the rest of the mirror's current against
  the direct half. On the extracted
  resized design, with fb held by 1 uF, the mirror path alone carried
  9.41 uS at DC, 4.00 uS at -94 deg at 316 kHz and 1.47 uS at -172 deg at
  1 MHz.
* Driven at INN at tt on the extracted resized design, the first stage's
  transconductance into a held o1 was 18.7 uS at DC, 16.0 uS at 100 kHz,
  10.0 uS at 316 kHz, 7.0 uS at 1 MHz and 8.0 uS at 3.2 MHz.
* On the schematic at tt the n tail and the steering mirror sit at 0.107 V
  under the tail cascode, below their saturation voltage of 0.13 V, so the n
  pair carries 0.87 uA a side, not 1 uA. The folding sources sit at 0.37 V
  against a saturation voltage of 0.475 V, in triode, with 0.7 MOhm a side.
  Both were so in the old design too.

The sizing code's loop model
----------------------------

The sizing code (``loop_values``, ``loop_gain`` and ``follower_loop`` in
``surebridge/sizing/ota.py``) solves the follower's small-signal loop node by
node, broken at INN with INP held. Its nodes are tn, fa, fb, x, ga, gb, o1,
cz and OUT. The model holds:

* the n pair with its body effect, whose gate-source capacitance splits the
  input through the tail node;
* the folding sources' conductance at the drop that the top cascode's bias
  leaves them, in triode;
* the top and bottom cascodes with their body effect;
* the low-voltage cascode mirror's diode node x;
* the drain transcapacitance Cdg of the sinks and of the second stage, a
  right-half-plane zero at gm/(2 pi Cdg) in magnitude;
* the Miller capacitor, the nulling resistor and the bench's load.

The currents are those that the tails and the sources carry at their low
drain voltages, from the EKV model's reverse current and channel-length
modulation. Device values come from the gm/ID tables. Each inner node adds
a parasitic capacitance for its wiring and junctions, read off the extracted
layout of this design point and rounded (``PARASITIC`` in the code).

The model's figures are from ``make sizing`` at 9ee7f97, the bench's from
the sign-off run at 9ee7f97 on the extracted block. The test
``test_loop_model_agrees_with_the_bench`` in ``tests/test_sizing_ota.py``
asks for 20 % on the crossing and 5 deg on the margin.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Model, GBW (MHz) and PM (deg)
     - Bench, GBW (MHz) and PM (deg)
     - GBW, model against bench
     - PM, model against bench
   * - tt
     - 2.15, 73.5
     - 1.805, 81.0
     - +19 %
     - -7.5 deg, missed
   * - ss_cold
     - 2.96, 85.4
     - 3.100, 89.5
     - -4.5 %
     - -4.1 deg
   * - ff_hot
     - 1.57, 62.6
     - 1.410, 66.7
     - +11 %
     - -4.1 deg

At ss_cold and ff_hot the model is within both bounds. At tt its margin is
7.5 deg low, so the test at tt is a listed miss, marked
``xfail(strict=True)``. A model that comes within the bounds at tt fails
that test until the mark is taken off. The cause of the miss has not been
found. One suspect, not confirmed by any run, is the sinks' drain voltage,
which the bottom cascodes' bias sets near the drop of its triode device,
while the tables are swept at a drain voltage of 0.6 V. The model's
margin lies under the bench's at every corner, so for the margin it errs on
the safe side. Its crossing lies over the bench's at tt and ff_hot.

Two more tests compare the model with closed-form figures. With an ideal
mirror and no inner capacitance the loop gain in the middle band is
gm1/(2 pi f Cc) times A2/(1 + A2). With a second pole of the same frequency
as gm1/(2 pi Cc) the margin is 51.8 deg.

Attempts
========

Attempts 1 to 7 led to the design point of c75a226 and earlier. Their GBW
and phase margin are those of the open loop driven at INP. Attempts 1 to 4
were simulated on a trial netlist of kit devices with a script that is not
in the repository, and their figures are working notes, not runs of record.
Attempts 5 and 6 were run through ``signoff sim`` on the schematic of
sb_ota, and attempt 7 through ``signoff run`` on its layout.

1. Both pairs on at 0.9 V, as in the plan's feasibility trial: CMRR 72.9 dB
   nominal at ss_cold and 77.4 dB for the worst sample at tt.
2. A current switch and a steering mirror hand the p tail to the n pair below
   0.9 V, with a simple n tail and 1 um cascodes. The worst of the mismatch
   samples fell to about 69 dB, because the n branch's own common-mode
   sensitivity under mismatch was left.
3. The n tail was cascoded, the cascodes and sinks were made larger, and the
   top cascode bias was moved down over a triode device. The worst sample
   reached 82.8 dB.
4. A narrower p current unit (0.5/16 um) gave 83.4 dB for the worst sample.
   This is the design point of the first schematic (commit cf29708). It met
   every CI row, but ``make crossings`` found a GBW of 0.953 MHz at ff,
   1.98 V, 125 C with high passives.
5. A 0.5/16 um triode device under the top cascode bias brought the folding
   sources out of triode. GBW rose to 1.29 MHz at ff_hot and gain to
   95.4 dB, but the worst CMRR sample fell to 80.2 dB, the offset's 3 sigma
   rose to 1.90 mV, and 5 of 40 offset runs failed to converge under gmin
   stepping. This attempt was dropped.
6. Six Miller units instead of seven and 6.5 um nulling segments instead of
   5.6 um (commit 2d2e90b). GBW is at least 1.15 MHz at every corner and
   crossing on the schematic, and the phase margin at least 63.1 deg.
   Longer nulling resistors were tried on attempt 5's circuit first. Three
   5.6 um segments dropped the phase margin to 30 deg at ss_cold, because
   the zero then lies far below the crossing.
7. Laid out, attempt 6 lost 4 to 5 deg of phase margin to the wiring and
   read 58.4 deg at ff_hot. A ninth microampere in the output stage (a load
   of nine fingers instead of eight, commit 13a302e) raises the second
   pole. On the schematic the phase margin rose by 2.0 to 2.3 deg at the hot
   ff corners, and the extracted block read 60.7 deg at ff_hot and 60.5 deg
   at the worst crossing. The supply current rose to 14.42 uA at ss_cold.
   With the bias mirrors in guard rings (commit f733c8f) the same design
   point read 61.7 deg at ff_hot and 61.5 deg at the worst crossing. This
   design point stayed up to c75a226.

Attempts 8 to 12 repaired the follower's loop (see "Cause of the gap between
INP and INN"). They were run with scratch decks in trees outside the
repository, and their figures are working notes. Each gives the follower's
loop on the extracted block at tt, ss_cold and ff_hot unless marked as
schematic.

8. A fast mirror on the old design, with sinks of 4/4 um x 8, 20 Miller
   units and one nulling segment of 0.35/3 um. On the schematic, with sinks
   of 2/4 um x 8 and 16 units, the loop read 1.25 MHz and 68.0 deg at tt,
   1.39 MHz and 78.4 deg at ss_cold and 1.07 MHz and 58.5 deg at ff_hot. The
   mirror's pole near the crossing kept a doublet of 20 deg, and the sinks'
   offset sigma rose to 0.46 mV for 2/4 um x 8 against 0.15 mV, so CMRR
   would have fallen. Dropped.
9. 2 uA of folding current a side, 8 uA in the output stage, sinks of
   2/4 um x 8, top cascodes of 4/1 um x 2, bottom cascodes of 2/1 um x 2,
   16 Miller units and a nulling resistor of 0.35/5 um. The loop read
   1.34 MHz and 77.4 deg at tt, 1.76 MHz and 88.7 deg at ss_cold and
   1.08 MHz and 64.4 deg at ff_hot, but the DC gain fell to 79.2 dB at tt
   and the worst CMRR of 40 samples to 71.7 dB. Dropped.
10. The folding sources saturated again, with the top cascode bias's triode
    device at 0.42/20 um. The gain rose by 6 dB, but CMRR over the 40
    samples fell by 1.7 dB and the supply current rose by 0.3 uA. Not kept.
11. The p pair at 5/1 um x 16 with a slow mirror (sinks of 8/20 um x 8), the
    second stage at 2.5/0.5 um, top cascodes at 4/2 um, five 7.5 um Miller
    units and two nulling segments of 0.35/6 um. Its worst figures over the
    corner crossings were 1.15 MHz and 66.3 deg, but the worst CMRR of 40
    samples was 79.7 dB. At L = 1 um the p pair leaks enough at 0.9 V that
    its threshold mismatch sets 41 uV/V of the common-mode slope (one
    sigma), against 7 uV/V at L = 4 um. Dropped.
12. The p pair at 5/2 um x 8, which sets 8 uV/V of the slope, the n pair at
    5/2 um x 8 and the sinks at 12/16 um x 8. This is the design point of
    9ee7f97, and its figures are those of "Specification" and "The
    follower's loop".

The common-mode slope was broken down by device group on the schematic at
tt. Each group's part is the slope of the follower's offset between 0.85
and 0.95 V for 1 mV of threshold on one side, times that side's sigma. The
last line is a trial with the pairs of attempt 12 and sinks of the 8/16 um
class.

.. list-table::
   :header-rows: 1
   :widths: 26 14 16 44

   * - Design
     - Slope (uV/V)
     - One-sigma CMRR (dB)
     - Largest parts (uV/V)
   * - c75a226
     - 34.2
     - 89.3
     - sources 23.4, sinks 16.4, ref_triode 11.3, top_cas_b 10.2, p_pair 7.4
   * - attempt 11
     - 55.9
     - 85.1
     - p_pair 41.3, sources 26.9, n_pair 16.7, sinks 13.7, top cascodes 9.7
       and 10.2
   * - trial of attempt 12
     - 37.3
     - 88.6
     - sources 30.4, p_pair 8.0, n_pair 5.4

Benches
=======

One ngspice deck a bench lies under ``benches/ota/``. Each prints the
figures that the specification names, and a post script
(``python3 -m surebridge.measure.ota``) reads the waveforms that a deck
writes. The study benches lie under ``benches/ota/study/`` and run outside
CI (see "Studies" and "The follower's loop").

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Bench
     - Figures
     - How
   * - ac
     - gain_db, cmrr_db, psrr_db, gbw_mhz, pm_deg, loop_db, gbw_inp_mhz,
       pm_inp_deg, gbw_inn_mhz, pm_inn_deg, overshoot_pct, idd_ua
     - One instance serves every run. For the open loop, OUT is fed back to
       INN through 1 GOhm against 1 F, which closes the loop below 1e-10 Hz.
       The sweeps start at 0.1 Hz. The open loop is driven at INP, then at
       INN. CMRR and PSRR are read at 0.1 Hz from the differential gain and
       the gain from the common mode or from VDD. Then alter shorts the
       1 GOhm and opens the 1 F, the follower's loop is read through the
       probe, and its input steps by 10 mV at 0.9 V (see "The follower's
       loop").
   * - op
     - vos_uv, idd_ua
     - Unity-gain follower at 0.9 V. IBIAS is fed from a source of its own,
       so the VDD current excludes it.
   * - tran
     - slew_v_us, swing_v
     - Follower with a 0.4 to 1.4 V step and back, with 10 ns edges. Slew is
       the lesser of the rise and fall between 10 % and 90 % of the step.
       Then a ramp from 0 V to VDD over 400 us, and swing is the input range
       about 0.9 V over which the output tracks within 10 mV.
   * - bridge
     - ud_err_pct
     - Two followers on a full bridge of 1 kOhm arms at dR/R = 1 % from
       1.8 V, against Ud = (dR/R) Ub = 18 mV.
   * - loop_load (study)
     - gbw_mhz, pm_deg, loop_db
     - The follower's loop through the ac bench's probe, with the load
       capacitance as the parameter cload and 100 kOhm to 0.9 V.

The operating points start by source stepping (the option gminsteps=0).
Under gmin stepping, the node between the Miller capacitor and the nulling
resistor can run away, and the kit's res_xhigh_po model then overflows. The
steps' edges take 10 ns for the same model. With 1 ns edges, at fs, the node
ran to -13 kV and stayed there, and the follower's output stuck at -67 mV.
The swing is read from a slow ramp, not a DC sweep. Under the sign-off
tool's HSPICE compatibility mode, ngspice fell back to gmin stepping at every
point of the sweep, which took 240 s.

Open items
==========

* The area row is not met. It is a stretch row, so the sign-off run passes.
* The sizing code's loop model misses the bench at tt, with its margin
  7.5 deg under the bench's and its crossing 19 % over it. The test is a
  listed miss, and the cause has not been found.
* The sizing code reports its own CMRR prediction as a miss at every
  corner, while the extracted block meets the row.
