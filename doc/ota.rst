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

The specification is the OTA's part of the project's sign-off limits: the
rows name the load (5 pF and 100 kOhm to 0.9 V), the bias current (1 uA into
IBIAS) and the three CI corners. The block is laid out from the same cells
and meets every row after extraction, at the three corners, over 40
mismatch samples and at the six corner crossings outside CI.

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
     - class-A output with a 9 uA current source to VDD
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
Its mirror sets the n tail to 1 uA and feeds four 0.25 uA legs: one into the
p reference diode (lvt 0.5/16 um), whose gate voltage vbp sets the p tail
(1 uA), the two folding sources (1.5 uA each) and the output load (9 uA), and
three into the cascode bias diodes. Each cascode bias is a diode of the
cascode's own geometry on a long triode device, so the cascodes hold the
devices below them just out of triode.

The n pair (5/4 um, eight fingers a side) sits on a cascoded n tail. The
p pair (5/4 um, sixteen fingers a side) sits on the p tail beside the current
switch, a wide lvt device whose gate is held at the voltage an n input finger
needs over a triode device. When the common mode rises, the switch takes the
p tail, and an nfet mirror adds that current to the n tail, so gm1 stays
nearly constant across the hand-over and the n pair carries both tails at
0.9 V.

The folded branches are lvt current sources at the top, lvt cascodes, nfet
cascodes and an nfet low-voltage cascode mirror at the bottom, whose sinks
take their gate from the mirror side's drain. The second stage is an nfet
5/1 um array of 16 fingers at 9 uA with an lvt 2/16 um load of nine
fingers. The Miller capacitor (six 8 um MIM units of sb_mim_8x8_2_4, both
capacitors in parallel) has its bottom plate on OUT, and the nulling
resistor (two 6.5 um segments of res_xhigh_po, 0.35 um wide) joins its top
plate to the first stage's output.

Specification
=============

The figures in this section are from ``signoff run signoff/ota.toml`` at
f733c8f, on the netlist extracted from the layout by signoff. CMRR and offset
are taken over 40 fixed-seed mismatch samples at tt; every other row at the
three CI corners. Typical is the figure at tt, or the median of the samples
(the mean for the offset).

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
     - 92.6
     - 94.5
     - 95.1
     - ff_hot
   * - Unity-gain frequency (gbw)
     - at least 1
     - MHz
     - 1.23
     - 1.84
     - 3.23
     - ff_hot
   * - Phase margin
     - at least 60
     - deg
     - 61.7
     - 67.4
     - 67.4
     - ff_hot
   * - CMRR at 0.9 V, worst sample
     - at least 80
     - dB
     - 82.1
     - 91.5
     - 130.8
     - sample 13
   * - PSRR at DC
     - at least 70
     - dB
     - 119.2
     - 125.6
     - 126.6
     - ss_cold
   * - Offset, mean -17 uV, 3 sigma 1624 uV
     - within 3000
     - uV
     - -1641
     - -17
     - 1607
     - tt samples
   * - Supply current, bias excluded
     - at most 15
     - uA
     - 13.51
     - 13.99
     - 14.42
     - ss_cold
   * - Slew, 0.4 to 1.4 V step
     - at least 0.5
     - V/us
     - 0.989
     - 1.008
     - 1.008
     - ss_cold
   * - Swing, tracked within 10 mV
     - at least 1
     - V
     - 1.477
     - 1.547
     - 1.594
     - ss_cold
   * - Bridge error at dR/R = 1 %
     - within 1
     - %
     - -0.0023
     - -0.0019
     - -0.0017
     - ff_hot
   * - Area (stretch)
     - at most 6000
     - um2
     -
     - 37092
     -
     - not met

The phase margin at ff_hot has 1.7 deg of margin and is the row closest to
its limit (see "Attempts"). The area row reads the figure ``ota.area_um2``,
which names a cell that the project does not have, so signoff prints it as
not measured; the block's own figure from LVS, ``sb_ota.area_um2``, is
37092 um2 against the stretch limit of 6000 um2. The cells' own boxes take
13008 um2, so the limit cannot be met with these cells.

Without mismatch CMRR is 127.6 dB at tt, 124.3 dB at ss_cold and 121.5 dB at
ff_hot (``make ota-plots`` at f733c8f).

.. figure:: figures/ota_gain.svg

   Open-loop gain of the extracted OTA at the three corners
   (``make ota-plots`` at f733c8f).

.. figure:: figures/ota_phase.svg

   Open-loop phase of the extracted OTA at the three corners
   (``make ota-plots`` at f733c8f).

.. figure:: figures/ota_follower.svg

   Tracking error of a unity-gain follower across its input range at
   ss_cold, on the schematic (``make ota-plots`` at 13a302e; the schematic
   has not changed since, and ``make ota-plots`` at f733c8f drew the same
   file).

Schematic against layout
------------------------

The schematic figures are from ``signoff sim signoff/ota.toml BENCH
--schematic`` for each bench at 13a302e, the last commit that changed the
schematic; the layout's are from the sign-off run above, at f733c8f.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10

   * - Row
     - Unit
     - tt schematic
     - tt layout
     - ss_cold schematic
     - ss_cold layout
     - ff_hot schematic
     - ff_hot layout
   * - DC gain
     - dB
     - 94.5
     - 94.5
     - 95.1
     - 95.1
     - 92.6
     - 92.6
   * - gbw
     - MHz
     - 2.16
     - 1.84
     - 3.45
     - 3.23
     - 1.33
     - 1.23
   * - Phase margin
     - deg
     - 70.3
     - 67.4
     - 70.6
     - 66.1
     - 66.0
     - 61.7
   * - PSRR
     - dB
     - 125.6
     - 125.6
     - 119.2
     - 119.2
     - 126.6
     - 126.6
   * - Supply current
     - uA
     - 13.99
     - 13.99
     - 14.42
     - 14.42
     - 13.51
     - 13.51
   * - Slew
     - V/us
     - 1.037
     - 1.008
     - 0.992
     - 0.989
     - 1.052
     - 0.994
   * - Swing
     - V
     - 1.568
     - 1.547
     - 1.477
     - 1.477
     - 1.596
     - 1.594
   * - Bridge
     - %
     - -0.0019
     - -0.0019
     - -0.0017
     - -0.0017
     - -0.0023
     - -0.0023

Over the 40 samples the schematic's worst CMRR is 82.6 dB (median 94.4 dB)
and the layout's 82.1 dB (median 91.5 dB); the offset's 3 sigma is 1407 uV
on the schematic and 1624 uV on the layout. The mismatch draws follow the
netlist's device order, which extraction renumbers, so the schematic's and
the layout's samples are different draws. The wiring costs 6 to 15 % of GBW
and 2.9 to 4.5 deg of phase margin. A run at ff_hot with the wiring
capacitance taken out net by net, made on the layout of attempt 6 (see
"Attempts"), gave back 4.4 deg for fb, the output side's folding node, and
2.4 deg for o1, the first stage's output. fb's wiring lies mostly inside the
n pair's and the sources' cells (62 of 72 fF), o1's mostly in the block's
trunk from the cascodes down to the second stage (about 50 of 79 fF).

The guard rings of the bias mirrors (commit f733c8f) moved the bias cells
and raised the phase margin at ff_hot from 60.7 to 61.7 deg, although the
total wiring capacitance of o1, fa, fb and OUT grew by 3 to 7 fF. The
coupling from INP to o1 fell from 9.9 to 0.9 fF: INP is driven, and o1 is
the first stage's high-impedance output, so that coupling feeds the input
forward past the first stage. The ac deck at ff_hot was run outside
signoff, with ngspice directly, on the extraction at f733c8f with the
couplings of one net at a time put back as they were in the extraction at
091d926 (the layout of 13a302e). INP's alone
took the margin to 60.6 deg, vct's to 61.2 deg, and fb's to 62.0 deg; the
twelve couplings that changed most, vbp to vsw (2.7 to 31.9 fF) and IBIAS to
vbp (25.9 to 2.5 fF) among them, each moved it by under 0.06 deg. The script
that swapped the capacitors is not in the repository, so these figures are
working notes, not runs of record.

Layout
======

``python -m surebridge.blocks.ota``, which ``make views`` runs, writes
``build/gds/sb_ota.gds`` beside the netlist. Every part of the design point is
one instance of its primitive's cell, drawn by the cell's own generator, and
each cell appears once under its primitive's name. The block is 343.650 by
107.935 um, 37092 um2, of which the cells' own boxes take 13008 um2. The MIM
array alone is 43.4 um tall, and the sinks pair 328.55 um wide.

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
  a p-tap ring on VSS, 53.675 by 21.320 um;
* the p bias mirror, bottom to top feed_vcn, feed_vct, bias_p, feed_ref,
  tail_p and the output stage's load, in an n-tap ring on VDD, 183.185 by
  30.770 um.

A ring is 0.5 um wide, with licons and mcons along each side, and stands
0.505 um from its cells, so that its implant keeps nsd.1 from theirs. A
met2 pin on a via1 at the corner of its bottom side joins it to its net's
track beside the stack. The cascodes, the cascode bias devices, the tail
cascode, the switch, the replica and the second stage's cs are fet cells
with tap bands of their own and no ring; the folding sources, though fed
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
nwell.2a; an n-tap ring's well holds its cells' wells. The ports are
labelled on their spines: INP, INN, OUT and IBIAS on met3, VDD and VSS on
met4.

A test reads the routing back from the GDS, met2 to met4 with the cells' pin
shapes, and finds every pin of each net of the Python netlist on one routed
net and no two nets joined; a planted met3 bridge between two tracks fails
it. Another test finds each ring a closed, contacted loop of tap around its
group and no other cell, with its pin on its body net, and a third finds no
met3 of the block within capm.11 of the MIM array's capm, where a planted
track over the array is found.

Sign-off of the layout
----------------------

``signoff run signoff/ota.toml`` at f733c8f, on six cores, finds no
violation in the kit's KLayout deck nor in Magic's full rules (20 s),
matches 257 devices and the six ports with their sizes in LVS (7 s), and
extracts the block in 6 s, with 3069 fF of wiring capacitance, 954 fF of
it between VDD and VSS. The benches then ran in 57 s; the whole run took
58 s and 4 min 17 s of CPU.

In CI, ``.ci/run`` on a clean clone at 8b31096 pinned to two cores, the
OTA's run took 18 s for DRC, 6 s for LVS, 5 s for extraction and 106 s for
the benches, 135 s in all against the 5 minutes that the plan allows; the
whole of ``.ci/run`` took 904 s. The same run at 83d2295, with the same
layout and benches, took 23 s, 21 s, 20 s and 168 s, 232 s in all, and
1024 s for the whole. The cause of the spread between the two runs was not
looked for.

Design point
============

The sizing code works from gm/ID tables of nfet_01v8 and pfet_01v8_lvt, swept
in ngspice at the three CI corners with the model set that signoff writes
into its decks. ``make tables`` writes the 12 tables in about 7 s on one
core, and sign-off compares the committed ones under
``surebridge/sizing/tables/`` with a fresh build. A lookup refuses a point
outside a table and a length that the table does not hold.

``make sizing`` prints the design point from the gm/ID tables, every row's
predicted figure at each corner and the studies below. The figures in this
section are from ``make sizing`` at commit 13a302e. Currents are at 0.9 V
common mode, for one side of a pair; gm/ID is at tt. The triode devices are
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
     - sb_pair_nfet_w5_l4_nf8_d2
     - 5/4
     - 8
     - 1.00
     - 23.7
   * - p_pair
     - sb_pair_pfetlvt_w5_l4_nf16_d2
     - 5/4
     - 16
     - 0
     - off at 0.9 V
   * - sources
     - sb_pair_pfetlvt_w0p75_l16_nf4_d2
     - 0.75/16
     - 4
     - 1.50
     - 4.0
   * - sinks
     - sb_pair_nfet_w4_l16_nf8_d2
     - 4/16
     - 8
     - 0.50
     - 21.5
   * - top_cas_a, top_cas_b
     - sb_pfetlvt_w4_l4_nf4_d1
     - 4/4
     - 4
     - 0.50
     - 15.2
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
     - sb_nfet_w5_l1_nf16_d1
     - 5/1
     - 16
     - 9.00
     - 22.5
   * - load
     - sb_pfetlvt_w2_l16_nf9_d1
     - 2/16
     - 9
     - 9.00
     - 4.0
   * - miller
     - sb_mim_8x8_2_4
     - 8/8
     - 6 units
     - 0.80 pF
     -
   * - nulling
     - sb_rstring_w0p35_l6p5_s2_d1
     - 0.35/6.5
     - 2 segments
     - 74 kOhm
     -

The design point is written to ``design/ota.toml`` by
``python -m surebridge.sizing.ota --write`` and compared with a fresh one in
sign-off. Every cell it names is listed in ``cells.toml`` and signed off with
the primitives, and each has a row in their benches.

The supply current is 14.25 uA by the budget: 3.00 uA in the folding
sources, 1.00 uA in the p tail, 9.00 uA in the output stage and five bias
legs of 0.25 uA. The output stage must carry the 5 uA that 100 kOhm draws at
1.4 V plus 0.5 V/us into the load and Miller capacitors, which is 7.90 uA at
tt, 7.95 uA at ss_cold and 7.84 uA at ff_hot. The ninth microampere buys
phase margin through the second stage's gm (see "Attempts"). Class A fits
the 15 uA row, so the output stage is not class AB.

Predicted and simulated figures
===============================

The predictions are from ``make sizing`` at 13a302e, the schematic figures
from ``signoff sim signoff/ota.toml BENCH --schematic`` at 13a302e. CMRR and
offset are taken over 40 mismatch samples at tt. The CMRR row is the worst
sample, and the offset row is the mean plus and minus three sigma.

.. list-table::
   :header-rows: 1
   :widths: 20 14 11 11 11 11 11 11

   * - Row (limit)
     - Unit
     - tt predicted
     - tt schematic
     - ss_cold predicted
     - ss_cold schematic
     - ff_hot predicted
     - ff_hot schematic
   * - dc_gain (at least 80)
     - dB
     - 112
     - 94.5
     - 115
     - 95.1
     - 103
     - 92.6
   * - gbw (at least 1)
     - MHz
     - 2.81
     - 2.16
     - 4.56
     - 3.45
     - 2.05
     - 1.33
   * - phase_margin (at least 60)
     - deg
     - 93.3
     - 70.3
     - 108
     - 70.6
     - 74.7
     - 66.0
   * - cmrr (at least 80)
     - dB
     - 77.4
     - 82.6
     - 80.6
     -
     - 75.7
     -
   * - psrr (at least 70)
     - dB
     - 106
     - 125.6
     - 114
     - 119.2
     - 93.6
     - 126.6
   * - offset (within 3000)
     - uV
     - 2060
     - -1273 to 1541
     - 2040
     -
     - 2090
     -
   * - supply_current (at most 15)
     - uA
     - 14.2
     - 14.0
     - 14.2
     - 14.4
     - 14.2
     - 13.5
   * - slew (at least 0.5)
     - V/us
     - 1.44
     - 1.04
     - 1.42
     - 0.99
     - 1.47
     - 1.05
   * - swing (at least 1)
     - V
     - 1.20
     - 1.57
     - 1.13
     - 1.48
     - 1.24
     - 1.60
   * - bridge (within 1)
     - %
     - 0.0004
     - -0.0019
     - 0.0003
     - -0.0017
     - 0.0009
     - -0.0023

The sizing code reports its own CMRR prediction as a miss at tt and ff_hot,
while the schematic meets the row by 2.6 dB. These differences exceed 3 dB
or 20 %:

* Gain (10 to 20 dB lower) and GBW (23 to 35 % lower). The top folding
  sources run in triode on the schematic: at tt their source-drain voltage is
  0.33 V against a saturation voltage of 0.475 V. The top cascode bias puts
  the cascodes' sources at 1.47 V, and the sizing code checks the stack's
  total headroom but not where that bias sets it. In triode the sources'
  output conductance lowers the first stage's output resistance, and it takes
  part of the signal current from the n pair before the cascode passes it on.
  gm1 itself is 20.7 uS on the schematic against 23.7 uS from the tables.
* Phase margin (9 to 37 deg lower). The sizing model has the Miller pole, the
  second-stage pole, the nulling zero and the mirror's doublet. It leaves out
  the poles of the folding nodes and the cascode sources. At ss_cold it puts
  the zero below the crossing, which is how it reaches 108 deg.
* CMRR over mismatch (5 dB pessimistic at tt). The model moves every load's
  offset with the full body-effect slope of gm1. Nominal CMRR is 8 to 13 dB
  above the model's 114 to 115 dB, whose fold asymmetry of one third is an
  estimate.
* PSRR (5 to 33 dB higher). The model counts only the sources' output
  conductance, which the cascode bias partly cancels.
* Offset (3 sigma of 1.41 mV against 2.06 mV). The sources in triode give
  half the share that the sizing code gives them (see "Offset shares").
* Slew (28 to 30 % lower). The model charges the load and the Miller
  capacitor with the load's full 9 uA. Above about 1.35 V at tt the load
  leaves saturation (the headroom study gives -0.05 V at 1.4 V), so the edge
  slows as it nears 1.4 V.
* Swing (0.35 to 0.37 V wider). The model ends the range where an output
  device reaches its saturation voltage plus 50 mV. The follower still tracks
  within 10 mV further out, because the loop gain stays high with the output
  devices in triode.

The sources in triode were tried out of triode in attempt 5 below. That
raised gain and GBW but left CMRR with 0.2 dB of margin, so the design keeps
them as they are.

Studies
=======

The studies run with ``make ota-study``, outside CI. The CMRR study runs on
the extracted block; the follower and offset studies probe device currents
and alter thresholds by device name, which the extracted netlist renumbers,
so they run on the schematic; the follower runs on the extracted block too,
with its devices found by their nets. The schematic's follower and offset
figures below are from ``make ota-study`` at 13a302e, the last commit that
changed the schematic. The CMRR figures are from its two ``cmrr_cm`` runs at
f733c8f.

Input range (R14)
-----------------

A unity-gain follower ramps its input from 0 V to VDD in 400 us at ss_cold.
The bench runs twice: on the schematic, where one finger of each pair is
probed by name and counted 16 or 32 times, and on the extracted block, where
``python -m surebridge.measure.extracted`` finds every finger of each pair by
its nets (gate on INP or INN, source on the pair's tail node) and sums their
currents. The layout's figures are from ``signoff sim signoff/ota_study.toml
follower_layout --corner ss_cold`` at 56e6e78; the schematic's from
``make ota-study`` at 13a302e.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - At ss_cold
     - Layout
     - Schematic
   * - The n pair carries under a tenth of its tail below
     - 0.488 V
     - 0.487 V
   * - The p pair carries under a tenth of its tail above
     - 0.706 V
     - 0.706 V
   * - The n pair's current at 0.9 V (both tails steered to it)
     - 1.700 uA
     - 1.704 uA
   * - The p pair's current at 0.2 V
     - 0.982 uA
     - 0.979 uA
   * - The follower tracks within 10 mV from
     - 0.028 to 1.478 V
     - 0.027 to 1.477 V
   * - Error at 0.9 V
     - -0.20 mV
     - -0.19 mV
   * - Greatest error inside the range
     - 9.3 mV
     - 9.7 mV

Between 0.488 and 0.706 V both pairs conduct. The two runs sum the pairs'
currents in different ways and agree within 0.4 %, which a count of one side
of a pair only, or of one finger, would not.

The tran bench's ramp at ss_cold on the extracted block gives a tracked
range 1.477 V wide. The sizing code predicts the hand-over at
0.651 V at ss_cold, with the n pair on above 0.822 V. It therefore reports a
gap in which neither pair has its whole tail. The schematic shows an overlap
instead: the n tail and its cascode keep sinking their current down to
0.49 V with the cascode in triode, which the sizing code's sum of saturation
voltages does not allow for. With the p pair alone the sizing code predicts a
GBW of 1.08, 1.19 and 1.00 MHz at tt, ss_cold and ff_hot, and with the n pair
on both tails 2.81, 4.56 and 2.05 MHz.

Common-mode rejection against common mode (R15, R21)
----------------------------------------------------

The open-loop bench is run on the extracted block with the input common mode
stepped from 0.6 to 1.2 V. Each step reads the differential and common-mode
gains at 0.1 Hz.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - CMRR (dB) at a common mode of
     - 0.6 V
     - 0.7 V
     - 0.8 V
     - 0.9 V
     - 1.0 V
     - 1.2 V
   * - tt, sample 13 (worst at 0.9 V)
     - 46.7
     - 62.9
     - 77.9
     - 82.1
     - 83.6
     - 85.5
   * - tt, least of 40 samples
     - 45.3
     - 61.1
     - 77.9
     - 82.1
     - 83.6
     - 85.5
   * - tt, median of 40 samples
     - 53.3
     - 69.6
     - 85.5
     - 91.5
     - 92.9
     - 94.7
   * - ss_cold, no mismatch
     - 66.4
     - 83.6
     - 103.7
     - 124.2
     - 128.5
     - 124.9

Where both pairs conduct, the offset is the transconductance-weighted mean of
the two pairs' offsets, so CMRR falls to 45 to 66 dB near 0.6 V, as R15 found.
From 0.9 V up only the n pair works, and the worst sample holds 82.1 to
85.5 dB. At 0.8 V the least of the samples is already 77.9 dB. The hand-over
lies close below the specification's 0.9 V, so a bench at a lower common
mode would not meet the row.

Offset shares (R16)
-------------------

The offset study shifts the threshold of one side of each matched group by
1 mV on the schematic at tt and reads the follower's offset. Each share is
that sensitivity times the side's threshold sigma from the kit's mismatch
terms, times the square root of two where an equal side draws against it.
``python -m surebridge.sizing.ota --shares LOG`` prints the comparison.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Group
     - Sensitivity (uV/mV)
     - Sizing code (uV)
     - Study (uV)
   * - n_pair
     - -1004
     - 384
     - 386
   * - sources
     - 125
     - 559
     - 279
   * - sinks
     - 589
     - 97
     - 126
   * - top cascodes
     - 69
     - 8
     - 133
   * - bottom cascodes
     - 9
     - 3
     - 17
   * - p_pair, cs, load
     - under 0.6
     - not counted
     - under 1
   * - all (root sum of squares)
     -
     - 685
     - 510

The 40 samples give a sigma of 469 uV on the schematic (13a302e) and
541 uV on the layout (``signoff run`` at f733c8f), 8 % under and 6 % over
the study's 510 uV. With 40 samples the sigma itself is uncertain by about
11 %, and the two are different draws (see "Schematic against layout"). The sources in triode move the share from the
sources to the top cascodes: a cascode's threshold sets the sources' drain
voltage, and in triode that sets their current.

Headroom and gain at ff_hot (R17)
---------------------------------

By the sizing code the first stage's top stack has 0.72, 0.58 and 0.84 V of
room over its saturation voltages at tt, ss_cold and ff_hot, and the bottom
stack 0.43, 0.52 and 0.30 V. On the schematic the first stage's output sits
at 0.54 V at tt, and the gain row at ff_hot is 92.6 dB on the extracted
block (``signoff run`` at f733c8f). The second stage's load reaches the edge of saturation at an output of
1.40 V, with -0.05 V of room at tt, -0.14 V at ss_cold and 0.00 V at ff_hot.

Slew and budget (R18)
---------------------

With the 0.4 to 1.4 V step of the tran bench the extracted follower slews at
1.008, 0.989 and 0.994 V/us at tt, ss_cold and ff_hot (``signoff run`` at
f733c8f). The first stage
would slew both tails into Cc at 2.5 V/us at tt by the sizing code, so the
output stage sets the rate. GBW with the p pair alone is 1.00 MHz at ff_hot by
the sizing code, against R18's 1.16 MHz at ss_cold, where it predicts
1.19 MHz.

Corner crossings
================

``make crossings`` runs every bench at the six crossings of supply,
temperature, process and passives that CI leaves out. The figures below are
from ``signoff run signoff/ota_crossings.toml`` at f733c8f, on the extracted
block. CMRR and offset are taken over the same 40 samples at tt as in CI.
Every row is met.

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
     - 91.6
     - 1.27
     - 74.9
     - 127.9
     - 14.7
     - 0.926
     - 1.41
     - -0.0026
   * - ff, 1.62 V, 125 C, low passives
     - 91.7
     - 1.21
     - 61.5
     - 141.4
     - 13.3
     - 0.874
     - 1.39
     - -0.0026
   * - ss, 1.62 V, -40 C, low passives
     - 95.1
     - 2.34
     - 64.3
     - 119.2
     - 14.4
     - 1.110
     - 1.48
     - -0.0017
   * - ff, 1.98 V, 125 C, high passives
     - 92.6
     - 1.12
     - 76.3
     - 126.5
     - 13.5
     - 0.930
     - 1.59
     - -0.0023
   * - sf, 1.8 V, 27 C
     - 93.9
     - 1.86
     - 68.1
     - 128.1
     - 14.0
     - 0.989
     - 1.56
     - -0.0020
   * - fs, 1.8 V, 27 C
     - 95.1
     - 1.82
     - 67.7
     - 123.2
     - 14.1
     - 1.048
     - 1.54
     - -0.0017

The least phase margin is 61.5 deg (ff, 1.62 V, 125 C, low passives), and
the least GBW 1.12 MHz (ff, 1.98 V, 125 C, high passives). The hot ff
crossing at 1.62 V meets the phase-margin row by 1.5 deg.

Attempts
========

Attempts 1 to 4 were simulated on a trial netlist of kit devices with a
script that is not in the repository. Their figures are working notes, not
runs of record. Attempts 5 and 6 were run through ``signoff sim`` on the
schematic of sb_ota, and attempt 7 through ``signoff run`` on its layout.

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
   Longer nulling resistors were tried on attempt 5's circuit first: three 5.6 um segments dropped the phase margin to 30 deg at
   ss_cold, because the zero then lies far below the crossing.
7. Laid out, attempt 6 lost 4 to 5 deg of phase margin to the wiring and
   read 58.4 deg at ff_hot. A ninth microampere in the output stage (a load
   of nine fingers instead of eight, commit 13a302e) raises the second
   pole: on the schematic the phase margin rose by 2.0 to 2.3 deg at the hot
   ff corners, and the extracted block read 60.7 deg at ff_hot and 60.5 deg
   at the worst crossing. The supply current rose to 14.42 uA at ss_cold.
   This is the design point above. A tenth microampere would have given
   another 2 deg but 15.5 uA at ss_cold. With the bias mirrors in guard
   rings (commit f733c8f, the layout above) the same design point reads
   61.7 deg at ff_hot and 61.5 deg at the worst crossing.

Benches
=======

One ngspice deck a bench lies under ``benches/ota/``. Each prints the
figures that the specification names, and a post script
(``python3 -m surebridge.measure.ota``) reads the waveforms that a deck
writes.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Bench
     - Figures
     - How
   * - ac
     - gain_db, gbw_mhz, pm_deg, cmrr_db, psrr_db
     - Open loop, with OUT fed back to INN through 1 GOhm against 1 F, which
       closes the loop below 1e-10 Hz. The sweep starts at 0.1 Hz. CMRR and
       PSRR are read at 0.1 Hz from the differential gain and the gain from
       the common mode or from VDD.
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

The operating points start by source stepping (the option gminsteps=0).
Under gmin stepping, the node between the Miller capacitor and the nulling
resistor can run away, and the kit's res_xhigh_po model then overflows. The
step's edges take 10 ns for the same model: with 1 ns edges, at fs, the node
ran to -13 kV and stayed there, and the follower's output stuck at -67 mV.
The swing is read from a slow ramp, not a DC sweep. Under the sign-off
tool's HSPICE compatibility mode, ngspice fell back to gmin stepping at every
point of the sweep, which took 240 s.

Each bench, run alone with ``signoff sim signoff/ota.toml BENCH`` on two
cores at f733c8f, extraction included: ac (3 corners and 40 samples) 61 s,
op (3 corners and 40 samples) 41 s, tran (3 corners) 26 s and bridge
(3 corners) 11 s.

Open items
==========

* The area row is not met (37092 um2 against the stretch limit of
  6000 um2) and is printed as not measured, because the specification names
  its figure ``ota.area_um2``.
* The phase margin meets its row by 1.7 deg at ff_hot and by 1.5 deg at the
  worst crossing; most of the wiring's cost lies inside the n pair's and the
  sources' cells. The guard rings of the bias mirrors raised it by 1 deg,
  mostly through a smaller coupling from INP to o1; no test holds that
  coupling down, so a later change of the routing can give the degree back.
* The sizing code reports its own CMRR prediction as a miss at tt and ff_hot,
  while the extracted block meets the row by 2.1 dB. It misses the bias that
  puts the folding sources in triode, and its phase-margin model leaves out
  the folding nodes' poles.
