=================
Primitive library
=================

The primitive library draws the SKY130 devices that every surebridge block is
built from: fet finger arrays, guard rings, common-centroid pairs,
interdigitated current mirrors, a transmission-gate chopper, res_xhigh_po
resistor strings and MIM capacitor arrays. Each generator is a Python
function that returns one cell with three views made from the same source:
the layout (klayout.db), a SPICE subcircuit and an xschem symbol. No shape is
copied from a kit cell or a kit PCell.

Building the cells
==================

Every signed-off cell is listed in ``cells.toml`` with its generator and
parameters. You build all views with::

    make views

which writes ``build/gds/CELL.gds``, ``build/netlist/CELL.spice`` and
``build/xschem/CELL.sym`` for each listed cell. ``make`` builds the views and
runs ``signoff run`` on every configuration. ``make checks`` runs the
project's own ring, symmetry and pin checks on the built layouts. The committed
symbols under ``xschem/`` are renewed with ``make update-symbols`` after a
generator change, and sign-off fails while they differ from the built ones.

A symbol netlists as an ``.include`` of its cell's own subcircuit, never as a
subcircuit of xschem's: xschem writes the absolute path of
``build/netlist/CELL.spice`` in the tree whose ``xschem/`` folder the symbol
was read from, so the netlist simulates from any folder once ``make views``
has built the cells. Place the symbols by their bare names with that folder
on xschem's library path, as ``xschem/xschemrc`` sets it::

    xschem --rcfile xschem/xschemrc xschem/sb_ota.sch

You can also call a generator directly:

.. code-block:: python

   from surebridge.primitives.pair import pair

   cell = pair("nfet_01v8", w=5.0, l=1.0, nf=12)
   cell.drawing.write("pair.gds")

A generator refuses a parameter that the kit or the library does not allow
with a ``ParameterError`` that names the parameter and the rule, and writes
nothing. An entry of ``cells.toml`` whose generator draws a cell of another
name is refused as well, so the listed name always describes the drawing.

Drawing conventions
===================

All coordinates are integers in database units of 1 nm on a 5 nm grid.
Parameters are given in um and must fall on the grid. The rules that the
generators use are kept in ``surebridge/tech.py`` under the kit's rule names.

* Devices are wired on li1 and met1 inside a row. Drains, sources and taps
  leave on met1 or met2 straps, gates on li1 bars.
* Every port is brought out on met2 to the cell's left or right edge, where
  the run ends on the bounding box of every shape of the cell, wells and
  implants included. That run is the port's pin, labelled on met2's pin
  purpose. A block routes on met2 and met3 and reaches each port from
  outside the cell, never inside it. The port tables below give each port's
  edge. ``surebridge.checks.pins`` fails a cell whose port has no labelled
  met2 pin shape on its edge.
* Every cell carries its own substrate or well tie: tap bands or a guard
  ring whose net is the body port. Every tap is tied to that net on metal,
  never only through the substrate or a well, and the ring check fails a
  cell where it is not. Each cell is clean alone in the kit's KLayout deck
  and in Magic's full rules.
* Dummy fingers have their gates on the body net and both diffusions on the
  net of the neighbouring region, so they carry no current.

Fet finger arrays
=================

``mos(device, w, l, nf=1, dummies=0)`` draws one row of ``nf`` fingers of a
kit fet between two tap bands of its body's type. Sources and drains
alternate, the gates are joined by a poly bar above the row, the drain strap
runs above the gate bar and the source strap below the row. One tap band lies
below the source strap and one above the drain strap, and met1 ties join the
two past both ends of the row, so the upper band is on B through metal. With
a band on each side a finger may be about twice as wide as with one before
LU.2 and LU.3 refuse it (27.665 um against 14.06 um).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Parameter
     - Meaning
   * - ``device``
     - ``nfet_01v8``, ``pfet_01v8`` or ``pfet_01v8_lvt``
   * - ``w``
     - finger width, um
   * - ``l``
     - gate length, um
   * - ``nf``
     - active fingers
   * - ``dummies``
     - dummy fingers at each end

The limits of every parameter are listed in the section "Parameter limits".

.. list-table:: Ports of a fet array
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Edge
     - Net
   * - G
     - left
     - gate bar, brought past the row's left end
   * - S
     - left
     - source strap below the row
   * - D
     - right
     - drain strap above the gate bar
   * - B
     - left
     - lower tap band (or the ring's bottom side), substrate for an nfet, n-well for a pfet

``mos_ring`` takes the same parameters and draws the array inside a guard
ring of its body's tap type: a p-tap ring for an nfet, an n-tap ring in the
n-well for a pfet. The ring's bottom side takes the place of the tap strip,
so the ring is the port B.

Guard rings
===========

``guard.draw_ring`` draws a closed tap loop around a box, covered by li1 and
met1, with licons and mcons along every side. ``guard.surround`` puts such a
ring around a drawn row so that its bottom side is the row's body band. Pairs,
mirrors, resistor strings and the ring arrays use it. A ring alone, with no
device inside, is not a signed-off cell, because LVS has nothing to compare.
A block draws a ring around a stack of cells without a label, and joins it to
its net by its own routing (see "Two-stage Miller OTA", "Layout").

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Kind
     - Tap
     - Port
   * - ``p``
     - p-tap on the substrate
     - the body net, B
   * - ``n``
     - n-tap, with the n-well grown 0.18 um past the ring
     - the body net, B

Common-centroid pairs
=====================

``pair(device, w, l, nf, dummies=2, rows=1)`` draws a differential pair of
two devices of ``nf`` fingers each, for ``nfet_01v8`` or ``pfet_01v8_lvt``,
in a guard ring. Units of two fingers share a drain between two sources.

* With ``rows=1`` the units are placed ABBA, repeated, which reads the same
  both ways, so both centroids fall on the middle of the row. The drains leave
  on met2 straps on opposite sides, DA above and DB below, so both see the
  same wiring. G1 is the gate bar above the row and G2 the one below.
* With ``rows=2`` the lower row is AB... and the upper row BA..., the
  classic cross-coupled layout. The rows are identical but for the order, and
  each net of the upper row joins the lower row's on a met3 spine one row
  pitch long: DA, S and G1 at the left, DB and G2 at the right.

``nf`` must be a multiple of 4, and each row end holds 1 to 4 dummies.

.. list-table:: Ports of a pair
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Edge
     - Net
   * - G1, DA
     - left
     - gate and drain of device A, from the bar above the row and the strap above it
   * - G2, DB
     - right
     - gate and drain of device B, from the bar below the row and the strap below it
   * - S
     - left and right
     - common source, from the outer strap on each side (a two-row pair: left only)
   * - B
     - left
     - guard ring, the body

Interdigitated mirrors
======================

``mirror(device, w, l, nf, ratios=(1,), dummies=2)`` draws a current mirror
whose input device has ``nf`` fingers and whose output legs have ``ratio``
times as many each, up to four legs of ratio 1 to 8. The units of all devices
are spread evenly over a sequence that reads the same both ways, so every
centroid is the middle of the row. At most one device may have an odd unit
count. The gate bar runs out past the row to a via stack on the DIN strap.

.. list-table:: Ports of a mirror
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Edge
     - Net
   * - DIN
     - left
     - input drain, tied to every gate
   * - DOUT, or DOUT1 to DOUT4
     - right
     - output drains, one a leg
   * - S
     - left
     - common source
   * - B
     - left
     - guard ring, the body

Chopper
=======

``chopper(wn, wp, l=0.35)`` draws the symmetric transmission-gate chopper of
the chopper amplifier. In phase 1 it passes IP to OP and IN to ON, in phase 2
IP to ON and IN to OP. Each switch is an ``nfet_01v8`` of width ``wn`` in
parallel with a ``pfet_01v8_lvt`` of width ``wp``. Both have the length ``l``,
0.35 um, the length at which the on-resistance rule below is measured. The
lvt device is used because a ``pfet_01v8`` switch is nearly off at
mid-supply at the slow, cold, low-supply corner. The generator refuses a
switch whose peak on-resistance would miss 10 kOhm (see "On-resistance
rule" below); the smallest switch it takes at ``wp = 2 wn`` is 3.67/7.335 um.

Each device row holds two diffusion islands, OP -PH1- IP -PH2- ON and
OP -PH2- IN -PH1- ON, so the row is its own mirror image with IP and IN, and
OP and ON, swapped while each phase keeps its place. Both clock bars run the
full width of their row. IP and IN are single met1 columns through both
rows. OP and ON leave on two met2 levels below the row and cross once at the
centre (ON jogs between the levels on met2, OP hops over it on met3), so each
output has one near and one far strap of nearly the same length. The p row is
the n row turned over above it, and the OP and ON straps of the two rows meet
on met3 spines at the left and right.

In the extracted 2/4 um chopper that the library held before the
on-resistance rule (``signoff run`` at commit 60363a2) the
wiring capacitance of IP and IN is 2.624 and 2.619 fF and that of OP and ON
7.48 and 7.36 fF, and each clock couples to OP and ON within 0.8 % (for
example PH2B: 0.490 and 0.492 fF). These figures grew from 2.18 and 6.8 fF
at commit 4675d17, when the pins were still labels on li1, met1 and met3
inside the cell. An earlier layout whose output straps were stacked, OP
always nearer the n row, had 6.10 against 5.27 fF of output wiring and PH2B
couplings of 0.189 against 0.297 fF. With both inputs at 0.9 V, a 100 kHz
clock of 50 % duty and 0.2 pF on each output, the whole-period mean of the
differential output (``benches/study/chopper_duty.sp`` with ``vos=0`` on the
extracted netlist, tt) fell from -2.58 uV with that layout (commit 73e07b3)
to -0.016 uV at commit 4675d17. It has not been run on the extracted cell
again since the pins were added, nor on the 3.67/7.335 um cell that the deck
now holds.

.. list-table:: Ports of the chopper
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Edge
     - Net
   * - IP
     - left
     - input, between the two rows
   * - IN
     - right
     - input, between the two rows
   * - OP
     - left
     - output, from the n row's near strap
   * - ON
     - right
     - output, from the n row's near strap
   * - PH1, PH2
     - left and right
     - n gate bars of the two phases
   * - PH1B, PH2B
     - left and right
     - p gate bars, the complements
   * - VDD
     - left and right
     - n-tap band of the p row
   * - VSS
     - left and right
     - p-tap band of the n row

On-resistance rule
------------------

Every chopper cell must meet the project's rows chopper_ron_range_*: each
switch's peak on-resistance, with both terminals swept from 0.2 V to
VDD - 0.2 V, is at most 10 kOhm (``benches/chopper_range.sp``). The peak is
highest at ss, 1.62 V, -40 C, near 0.78 V, where the nfet has lost most of
its drive and the lvt pfet has not yet taken over. The generator computes a
switch's conductance from the on-resistance per square of each device at
that corner,

.. code-block:: text

   G(Vcm) = (wn / l) / Rsq_n(Vcm) + (wp / l) / Rsq_p(Vcm)

and refuses a switch whose peak 1 / min G over the range exceeds
10 kOhm / 1.19 = 8.40 kOhm. Its message names the row and the corner
(``chopper_ron_range: peak on-resistance 10 kOhm from 0.2 V to VDD - 0.2 V at
ss, 1.62 V, -40 C``) and gives the least ``wn`` for the ``wp`` you asked and
the least ``wp`` for the ``wn``:

.. code-block:: text

   >>> chopper(3.665, 7.335)
   ParameterError: wn = 3.665 um and wp = 7.335 um peak at 8.41 kOhm near 0.78 V,
   above 8.40 kOhm; the least is wn = 3.67 um at wp = 7.335 um or wp = 7.345 um
   at wn = 3.665 um (rule chopper_ron_range: peak on-resistance 10 kOhm from
   0.2 V to VDD - 0.2 V at ss, 1.62 V, -40 C)

The curves ``RSQ_N`` and ``RSQ_P`` in ``surebridge/primitives/chopper.py``
come from ``benches/study/chopper_rsq.sp``. The deck holds the kit's
``nfet_01v8`` and ``pfet_01v8_lvt`` at 21 widths from 0.42 to 13.085 um, each
at l = 0.35 um with the chopper's gate drive (the nfet's gate at VDD, the
pfet's at VSS, each body at its rail), both terminals at the common mode
within 0.5 mV, in 61 steps of 20 mV from 0.2 V to 1.42 V at 1.62 V. Beside
them it holds each chopper cell of the library with its nfet alone on and
with its pfet alone on, and the smallest cell's four switches. You run it on
the extracted cells, and print the curves and the figures below, with::

    signoff sim signoff/primitives_study.toml chopper_rsq --corner tt,ss_cold,ss_cold_low_passives,ff_hot
    python benches/study/chopper_rsq.py --curves
    python benches/study/chopper_rsq.py

Each ``signoff sim`` empties the bench's folder first, so to read the
mismatch spread you keep a copy of that run, here ``nominal``, and then::

    signoff sim signoff/primitives_study.toml chopper_rsq --corner ss_cold --samples 30
    python benches/study/chopper_rsq.py --run nominal --samples build/signoff/primitives-study.sim.chopper_rsq/spec/chopper_rsq

The figures in this section are from those runs on commit 0f9e787 with the
on-resistance rule applied, on 2026-12-24, with one more with
``--schematic`` at ss_cold and one with wire resistance, described below.

ss_cold and ss at -40 C with low passives read the same to every printed
digit, the smallest cell's peak included (7783 ohm on the study's 20 mV
grid), so the curves are those of ss_cold; the rule takes the worse of the
two point by point. tt and ff_hot are far lower (1428 and 942 ohm). The
resistance a square depends on the width, since the kit's models are binned
in width. At ss_cold, in kOhm a square:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Device
     - 0.70 V
     - 0.76 V
     - 0.78 V
     - 0.80 V
     - 0.90 V
   * - nfet, 1 um
     - 59.75
     - 181.0
     - 287.1
     - 477.4
     - 12660
   * - nfet, 2 um
     - 48.12
     - 141.8
     - 226.0
     - 380.3
     - 11230
   * - nfet, 3.67 um
     - 42.01
     - 120.0
     - 189.9
     - 318.2
     - 9422
   * - nfet, 13.085 um
     - 35.67
     - 97.13
     - 151.6
     - 251.1
     - 7224
   * - nfet, the rule's curve
     - 48.12
     - 141.8
     - 226.0
     - 380.3
     - 11230
   * - pfet_01v8_lvt, 1 um
     - 845.1
     - 289.3
     - 219.1
     - 172.1
     - 75.05
   * - pfet_01v8_lvt, 3.67 um
     - 1111
     - 349.6
     - 255.1
     - 193.1
     - 73.94
   * - pfet_01v8_lvt, 7 um
     - 1443
     - 408.6
     - 286.8
     - 209.5
     - 72.33
   * - pfet_01v8_lvt, 7.335 um
     - 1438
     - 407.5
     - 286.1
     - 209.0
     - 72.23
   * - pfet_01v8_lvt, 13.085 um
     - 1395
     - 397.4
     - 279.6
     - 204.8
     - 71.39
   * - pfet_01v8_lvt, the rule's curve
     - 1443
     - 408.6
     - 286.8
     - 209.5
     - 83.11

Each of the rule's curves is its device's worst over the measured widths, so
the rule holds at every width. Near the peak the nfet is worse a square the
narrower it is from 13.085 um down to 1 um, by 26 % at 0.8 V from 2 um to
1 um, so the nfet's curve is its worst from 2 um up and the generator
refuses a narrower ``wn``. The pfet's curve is its worst over every width: near the peak that is
7 um, at 0.9 V and above the narrowest. Since the curves are measured at
l = 0.35 um only, the generator refuses any other ``l``. Between the grid's
points the rule interpolates each curve in log R and reads the peak every
2 mV.

The wiring of a cell adds no resistance in the extraction of CI, which holds
wiring capacitance only: each cell's device reads within 0.002 % of the kit's
device of its width at ss_cold, and ``--schematic`` gives the same figures.
With the three chopper cells extracted with wire resistance (a configuration
that adds ``parasitics = "rc"`` to them over
``signoff/primitives_study.toml``, run once and not committed), the smallest
cell's peak grows from 7783 to 7841 ohm (+0.7 %). The rule reads that cell
at 8403 ohm, 8.0 % above the study, mostly because its 3.67 um nfet is
better a square than the 2 um nfet of the rule's curve; that covers the
wiring's 0.7 %.

The rule keeps a margin of 19 % for the mismatch of the two devices. Over 30
mismatch samples at ss_cold (``--samples 30``) the 120 switch peaks of the
smallest cell have a mean of 7766 ohm and a sigma of 443 ohm, 5.69 % of the
nominal 7783 ohm, from 6745 to 8789 ohm. The mean plus 3 sigma lies 16.9 %
above the nominal peak. A sigma read from 120 peaks is known to about 6.5 %
of itself; one such error more on 3 sigma gives 18.0 %, and the rule keeps
19 %. A switch 3 sigma slow therefore stays under 10 kOhm, and wider cells,
whose sigma is smaller, keep more.

The smallest legal switch at the ratio ``wp = 2 wn`` of the library's cells,
on the 5 nm grid, is 3.67/7.335 um: 3.665 um of nfet at 7.335 um of pfet, and
7.33 um of pfet at 3.67 um of nfet, are refused. Its cell,
``sb_chopper_wn3p67_wp7p335_l0p35``, replaces the 2/4 um cell, which peaked
at 14.5 kOhm at ss_cold. The pair of least area on the rule's boundary at any
ratio, 4.05/6.87 um, covers 127.37 um2 against 127.99 um2 (0.5 % less; the
bounding boxes of both cells as the generator draws them), so the library
keeps the ratio 2. In ``signoff run signoff/primitives.toml`` and
``signoff run signoff/primitives_crossings.toml`` on commit 0f9e787 with the
on-resistance rule applied, the smallest cell peaked at:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Peak, ohm
     - Peak x 1.19, ohm
   * - tt
     - 1429
     - 1700
   * - ss_cold
     - 7795
     - 9276
   * - ff_hot
     - 942
     - 1121
   * - ss at -40 C, low passives
     - 7795
     - 9276
   * - ss at 125 C
     - 2259
     - 2688
   * - ff at 125 C, 1.62 V
     - 1466
     - 1745
   * - ff at 125 C, high passives
     - 942
     - 1121
   * - sf
     - 1824
     - 2170
   * - fs
     - 1232
     - 1466

Resistor strings
================

``rstring(w, l, segments, taps=(), dummies=1)`` draws straight res_xhigh_po
segments of one kit width ``w`` (0.35, 0.69, 1.41, 2.85 or 5.73 um) and body
length ``l`` side by side in a p-tap ring. ``segments`` gives the segment
count of each resistor (R1, R2 and so on). The segments are interleaved over a
sequence that reads the same both ways, so every resistor has its centroid on
the middle of the row, and at most one resistor may have an odd count. A
string of one resistor, such as a nulling resistor, is legal. The body must
be at least 0.51 um long, because Magic reads 0.08 um of the body into each
head and wants the rest as long as the narrowest kit width.
``taps`` lists ``[k, j]`` for a port RkTj between segments j and j + 1 of
resistor Rk. Segments are joined at their heads on met1 and met2, and
``dummies`` segments at each end have both heads on B.

A 0.35 by 6.8 um segment is about 49.9 kOhm, so the difference amplifier's
array ``segments = [2, 20, 2, 20]`` gives R1 = R3 of about 100 kOhm and
R2 = R4 of about 1 MOhm.

.. list-table:: Ports of a string
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Edge
     - Net
   * - R1A, R1B, R2A, ...
     - left and right
     - the two ends of each resistor, in order
   * - RkTj
     - left and right
     - the taps, in the order given
   * - B
     - left
     - guard ring, the body of every segment

MIM capacitor arrays
====================

``mim(w=8.0, l=8.0, counts=(4, 4), dummies=True)`` draws cap_mim_m3_1 unit
capacitors of ``w`` by ``l`` um (8 by 8 um is about 133 fF typical) for two to
four capacitors of ``counts[k]`` units each, up to 256 units in all. The units
sit in pairs that are point-symmetric about the array's centre, so every
capacitor's centroid is the centre exactly. At most one capacitor may have an
odd count, and it takes the centre unit. Within that rule the pairs are
swapped to reduce neighbours of the same capacitor. A ring of dummy units
surrounds the array, and ``dummies`` must be true, because a unit on the edge
sees another neighbourhood than an inner one.

The inner grid is the one of least perimeter, in um, that holds every unit,
and of those the one with the fewest spare places. A total that no near
square grid holds exactly leaves spare places, which take dummy units: the
pairs farthest from the centre, and the centre itself where an even total
lies on an odd grid. An array of 251 units, for example, is drawn on 15 by 17
places with four spare corners.

* Every row carries one met4 strap for each top plate across the full width,
  so the straps of all capacitors have the same length. The straps of a top
  plate meet on a met3 spine at the left.
* Each unit has its own met3 bottom plate, which drops a tab to its
  capacitor's met2 bus under the row. The via2 keep clear of capm, and no
  signal runs on met3 under a capm.
* Plates are 1.2 um apart (capm.2b). Other met3 keeps 1.34 um from capm,
  which Magic's rules ask for beyond the KLayout deck's 0.5 um (capm.11).
* Dummy units have both plates on DUM. The array needs no substrate tap in
  either deck, so it has no body port.

.. list-table:: Ports of a MIM array
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Edge
     - Net
   * - T1, T2, T3, T4
     - left
     - top plates of each capacitor
   * - B1, B2, B3, B4
     - right
     - bottom plates of each capacitor
   * - DUM
     - left
     - both plates of every dummy unit

The top plates are the ports that face the high-impedance nodes of a block,
such as the chopper amplifier's OTA inputs. The array ``[64, 2, 64, 2]``
holds the chopper amplifier's input and feedback capacitors of both sides on
an 11 by 12 grid. Because one side of the grid is odd, a checkerboard cannot
be point-symmetric, and 13 of its 241 unit neighbours are of the same
capacitor.

Parameter limits
================

Each generator keeps its limits in one table, ``LIMITS``, at the top of its
module, with the kit rule or the library reason for each. A generator refuses
a value outside them with a ``ParameterError`` that names the parameter and
the rule. The tables below are written from those tables by ``make
doc-limits``, and a test fails while the committed page differs from them.

The widest finger of a fet row is not a fixed number. Magic's full rules
measure LU.2 (n diffusion to a p tap) and LU.3 (p diffusion to an n tap) from
the centre of a tap's licon, growing the merged contacts square by square, so
a point of diffusion is reached within 14.915 um of a contact's edge. Each
generator measures, on the cell it has just drawn, how far the diffusion's
edges lie from the contacted tap bands that face them, above and below, and
refuses a width whose farthest point lies beyond that reach. The figures in
the tables are read from cells drawn at the least width, since those
distances do not change with the width, nor with ``l``, ``nf`` or
``dummies`` (a test holds them equal over both). The chopper's are read from
its smallest legal switch, 3.67/7.335 um, since its on-resistance rule
refuses the least width. The widest cell of each row
geometry is signed off.

.. include:: primitive_limits.rst

Layout checks
=============

Three checks of the project's own read the built GDS and netlists. Each
prints PASS or FAIL lines with what was measured, and exits non-zero on any
failure, on a missing, empty or unreadable file and on a structure that it
cannot identify. You run all three with ``make checks``, or one cell at a
time::

    python -m surebridge.checks.rings build/gds/CELL.gds build/netlist/CELL.spice
    python -m surebridge.checks.symmetry build/gds/CELL.gds build/netlist/CELL.spice
    python -m surebridge.checks.pins build/gds/CELL.gds build/netlist/CELL.spice

``surebridge.checks.rings`` confirms, for every cell whose generator draws a
ring (fet arrays in rings, pairs, mirrors and resistor strings), that the tap
forms one closed loop around every guarded device or resistor body, that li1
and met1 cover it, that licons and mcons lie along all four sides with no gap
longer than 1 um, and that the ring's label is the body net of the devices in
the netlist (a fet's fourth terminal, a res_xhigh_po's third). A MIM array
draws no tap, so the check prints a SKIP line for it, which never counts as a
pass.

The same check confirms, for every cell that draws tap (the fet arrays and
the chopper as well as the ringed cells), that each tap is tied on metal to
the body net of the devices it serves: a p-tap (under psdm) to the body of
the nfets or of a resistor string, an n-tap (under nsdm) to the body of the
pfets. It joins tap, licon, li1 and the metals up to met4 but not the wells,
so a tap that only the substrate or an n-well joins to its body fails. So do
a tap on the wrong body, a tap under neither implant or both, and a tap with
no device of the polarity it serves. Each cell gets a line such as ``taps: 2
of 2 p-taps on metal to B``. The fet arrays and the chopper have no ring, so
this is their only line.

``surebridge.checks.symmetry`` confirms, for every pair, mirror, resistor
string and MIM array, that the centroids of all devices coincide within one
5 nm grid step. A device is a transistor's gates, a resistor's segments or a
capacitor's units, each found from the nets that the port labels name, and
its count must match the netlist. A string of one resistor is judged on its
centroid against the centre of every segment of the row, dummies included,
and its line says so. A fet structure or a MIM array with one device fails,
because no generator draws one. For the rows the check also confirms that
each device has the same number of exposed fingers or segments (without a
neighbour at the pitch on either side) and that every row has as many dummies
at its left end as at its right. For a MIM array it confirms that every edge
place of the grid is a dummy unit.

For pairs and mirrors the symmetry check also judges each finger's gate net
by the rules of the structure's kind, not against the netlist, which is
written from the same row as the layout. In a pair, DA's fingers take G1 and
DB's take G2. In a mirror, every finger takes DIN. A finger whose source and
drain are one net is a dummy, and its gate must be on the body net. A fet
structure whose ports fit neither kind fails.

``surebridge.checks.pins`` confirms, for every cell, that each port of the
netlist has a met2 pin shape labelled with its name that reaches the cell's
bounding box, and that no met2 pin label names a net that is no port. Its
line lists the edges of each port's pins.

Planted faults, each a patch under ``tests/faults/``, prove the checks in
sign-off:

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Fault
     - Patch
     - Must fail
   * - ring_segment
     - the ring generator leaves out the left side of every ring
     - the ring check, "no closed tap loop"
   * - untied_strip
     - a two-row pair leaves out the met1 ties of the tap strip between its
       rows
     - the ring check, "reaches no port on metal"
   * - off_centroid
     - the pair's first A unit swaps place with its B neighbour in the left
       half of the row
     - the symmetry check, "centroids apart"
   * - dummies_on_g1
     - the left dummies of every pair row take G1 instead of B
     - the symmetry check, "has its gate on G1, not on the body net B"
   * - mirror_gates_on_dout
     - every mirror gate sits on the first output, tied to its strap,
       instead of DIN
     - the symmetry check, "has its gate on DOUT"
   * - mirror_gates_on_dout_bench
     - the same patch
     - the project's row ``mirror_output_lo``

Characterisation
================

Every signed-off cell is measured by a bench under ``benches/`` on its
extracted netlist at the three corners of CI: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V, 125 C, passives low).
The figures below are from ``signoff run signoff/primitives.toml`` at commit
c3c59cd, on 2026-12-24, and the tables of rows are that run's
``spec/table.md``, except the chopper rows, which are from the same command
on commit 0f9e787 with the chopper's on-resistance rule applied, on
2026-12-24, and the pair_offset row, which is from the same command on
commit b0f6abf, on 2026-12-25. That run ended ``SIGNOFF PASS``.

Rows of the specification
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 8 10 20

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Range over the run
   * - chopper_ron: on-resistance of one chopper switch with both terminals
       at 0.9 V
     - at most 10000
     - 3433.5
     - ohm
     - ss_cold
     - 297.3 to 3433.5
   * - pair_offset: systematic input offset of the pair into matched loads,
       without mismatch
     - -50 to 50
     - -32.5
     - uV
     - ff_hot
     - -32.5 to 6.8
   * - mirror_ratio: output current against the drawn ratio at equal drain
       voltages, without mismatch
     - -0.5 to 0.5
     - -1.6e-09
     - %
     - ss_cold
     - -1.6e-09 to 6.6e-10
   * - mim_ratio: charge ratio of the two capacitors against the drawn unit
       ratio
     - -0.5 to 0.5
     - -0.049
     - %
     - ff_hot
     - -0.049 to 0.0018
   * - rstring_ratio: tap ratio of the string against the drawn unit ratio
     - -0.5 to 0.5
     - 0.069
     - %
     - ff_hot
     - 0.040 to 0.069

Rows of the project's own
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 8 10 20

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Range over the run
   * - chopper_ron_range_wn3p67: peak on-resistance of a switch of
       ``sb_chopper_wn3p67_wp7p335_l0p35`` from 0.2 V to VDD - 0.2 V
     - at most 10000
     - 7795
     - ohm
     - ss_cold
     - 942.4 to 7795
   * - chopper_ron_range_wn4: the same for ``sb_chopper_wn4_wp8_l0p35``
     - at most 10000
     - 7022
     - ohm
     - ss_cold
     - 862.8 to 7022
   * - chopper_ron_range_wn13: the same for
       ``sb_chopper_wn13p085_wp13p085_l0p35``
     - at most 10000
     - 3099
     - ohm
     - ss_cold
     - 498.7 to 3099
   * - mirror_output_lo: output current against the drawn ratio, each
       output held 0.3 V below the input's drain voltage
     - -20 to 20
     - 8.40
     - %
     - ff_hot
     - -5.07 to 8.40
   * - fet_current: drain current of each fet array against the same active
       fingers from the kit's models, gate and drain at 0.9 V
     - -1 to 1
     - -2.5e-04
     - %
     - ss_cold
     - -2.5e-04 to 1.3e-04

Every chopper cell meets its range row, since the generator refuses a
switch that the on-resistance rule does not hold under it (see
"On-resistance rule" under "Chopper"). The 2/4 um cell, which peaked at
14505 ohm at ss_cold, has left the library for the 3.67/7.335 um cell.

How to read these figures:

* The chopper is worst at ss_cold, where the nfet is weak at mid-supply and
  the lvt pfet carries most of the current. The four switches of a cell read
  the same to the fourth digit.
* A one-row pair's offset without mismatch comes from its end dummies'
  diffusions, which lie on DA and give it more junction area, and so more
  leakage, than DB, and it shows at ff_hot.
* Without mismatch the extracted mirrors are symmetric to the solver's
  precision, because the extraction of CI holds wiring capacitance and no
  wire resistance. So mirror_ratio shows that extraction finds no asymmetry
  in their wiring, and says nothing of device matching or of the wiring's
  resistance (see below).
* The MIM error is the top-plate wiring's own capacitance to each
  capacitor's bottom plate.
* ngspice applies no temperature coefficient to the res_xhigh_po body, and a
  coefficient common to every segment cancels from a ratio anyway. The spread
  of rstring_ratio between corners comes from the supply acting on the
  model's voltage terms.
* fet_current compares each extracted fet array with its own active fingers
  instantiated from the kit's models (``benches/fet.sp``, written by
  ``benches/fet_deck.py`` from ``cells.toml``). It reads zero to a few parts
  in a million, because the extraction adds capacitance only, and it shows
  that no array loses or gains a finger or a size between its layout and its
  schematic.

Chopper on-resistance against common mode
-----------------------------------------

The chopper row is read with both terminals at 0.9 V, but a switch is worst
below mid-supply, where the nfet has lost its drive and the lvt pfet has not
yet taken over. ``benches/chopper_range.sp`` sweeps both terminals of every
switch from 0.2 V to VDD - 0.2 V and prints the peak of the worst switch of
each cell. The figures below and the plot are from ``signoff sim
signoff/primitives.toml chopper_range --corner tt,ss_cold,ff_hot`` on commit
0f9e787 with the on-resistance rule applied, on 2026-12-24:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell
     - tt, ohm
     - ss_cold, ohm
     - ff_hot, ohm
   * - ``sb_chopper_wn3p67_wp7p335_l0p35``
     - 1429
     - 7795
     - 942
   * - ``sb_chopper_wn4_wp8_l0p35``
     - 1305
     - 7022
     - 863
   * - ``sb_chopper_wn13p085_wp13p085_l0p35``
     - 722
     - 3099
     - 499

.. figure:: figures/chopper_ron.svg

   On-resistance of the worst switch of the 3.67/7.335 um cell (wn 3.67) and
   of the 4/8 um cell (wn 4) against the common mode, extracted, drawn by
   ``chopper_ron()`` of ``benches/study/plots.py`` from the run above; of
   ``make study-plots`` only that sim and that plot were run.

At ss_cold the peak lies near 0.78 V, where the 3.67/7.335 um cell reaches
7.79 kOhm against 3.43 kOhm at 0.9 V.

Mirrors at the drain voltages of a block
----------------------------------------

The mirror row holds every output at its input's drain voltage, where a
block rarely holds it. ``benches/study/mirror_swing.sp`` sweeps the output
from 0.2 V to VDD - 0.2 V with the input at its bias current. The ratio
errors below are from ``signoff sim signoff/primitives_study.toml
mirror_swing`` at commit c3c59cd, on the extracted cells. Every output, n
and p, is held at one node referred to VSS, so "Error at 0.9 V" is read
0.9 V above VSS. That is mid-supply at tt only, and at ss_cold and ff_hot a
p output there has 0.72 V and 1.08 V between it and VDD.

.. list-table::
   :header-rows: 1
   :widths: 28 12 20 20 20

   * - Output
     - Corner
     - Error at 0.9 V, %
     - Least, %
     - Greatest, %
   * - n 1:4, ``sb_mirror_nfet_w1_l1_nf2_r4_d2``, 2 uA in
     - tt
     - +3.10
     - -8.83
     - +11.34
   * -
     - ss_cold
     - +2.44
     - -10.28
     - +9.58
   * -
     - ff_hot
     - +3.77
     - -7.83
     - +12.50
   * - n 1:1, ``sb_mirror_nfet_w5_l2_nf12_r1_d2``, 10 uA in
     - tt
     - +4.07
     - -5.72
     - +12.51
   * -
     - ss_cold
     - +3.85
     - -7.58
     - +11.48
   * -
     - ff_hot
     - +4.28
     - -4.18
     - +12.77
   * - lvt 1:1:1, ``sb_mirror_pfetlvt_w2_l1_nf4_r1_1_d2``, 4 uA in
     - tt
     - +5.63
     - -14.30
     - +15.61
   * -
     - ss_cold
     - -0.59
     - -16.76
     - +11.51
   * -
     - ff_hot
     - +14.61
     - -10.77
     - +22.91
   * - lvt 1:1, ``sb_mirror_pfetlvt_w5_l2_nf12_r1_d2``, 10 uA in
     - tt
     - +2.95
     - -7.09
     - +8.37
   * -
     - ss_cold
     - -0.24
     - -8.59
     - +6.53
   * -
     - ff_hot
     - +6.89
     - -5.59
     - +11.27

.. figure:: figures/mirror_swing.svg

   Ratio error of each mirror against its output voltage at tt, extracted,
   from ``make study-plots`` at commit c3c59cd.

The mirror bench also holds every output 0.3 V above and 0.3 V below the
input's drain voltage of its operating point. The project's own row
``mirror_output_lo`` bounds the second figure at 20 %, which every mirror
meets with margin and a mirror whose gates sit on an output misses by far
(-99.6 % and more at every corner). The first figure cannot carry a row: at
ff_hot the lvt mirrors have only 0.31 V between VDD and DIN, so 0.3 V more
leaves about 12 mV across a correct output device, which then reads -89.6 %
(and the widest mirror, whose input sits still closer to VDD, -163 %, its
output current reversed).
Over the six outputs (n 1:4, n 1:1, both legs of the lvt 1:1:1, lvt 1:1 and
the widest lvt 1:1) in the same run:

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Corner
     - ``ratio_hi_pct``
     - ``ratio_lo_pct``
   * - tt
     - 3.89, 3.79, -9.66, -9.66, -4.66, -10.04
     - -4.71, -4.26, 4.90, 4.90, 2.55, 7.31
   * - ss_cold
     - 4.32, 4.51, -6.01, -6.01, -3.24, -8.67
     - -4.87, -4.80, 5.26, 5.26, 2.93, 8.34
   * - ff_hot
     - 3.58, 3.18, -89.62, -89.62, -89.27, -163.30
     - -5.07, -4.41, 8.29, 8.29, 3.70, 8.40

Mismatch
--------

Every run of CI also runs the pairs, mirrors, MIM arrays and resistor strings
over 30 fixed-seed samples of the kit's mismatch at tt, in stretch rows that
print and gate nothing. The pairs, mirrors and MIM arrays use cheap benches
of their own (``pair_mm``, ``mirror_mm``, ``mim_mm``: one sweep of 0.5 mV
steps, one operating point or one ac point a sample), and each of them is
held to its specification bench in one sample by the tests. The figures are
from the run at commit c3c59cd.

The kit draws a threshold shift and no current-factor shift for each
finger, one standard normal a finger scaled by a device constant over
sqrt(W L). For the lvt pfet that is Pelgrom's law with
A_VT = 15.4 mV um for the difference of two devices. For the nfet a size
factor grows it for small fingers: A_VT = 7.15 mV um at 1 by 0.5 um,
5.13 mV um at 5 by 1 um. ``surebridge.sizing.mismatch`` reads these terms
from the kit's own files, and the predicted offset sigma of a pair is
sqrt(2) times one side's threshold sigma, whatever its gm/ID. With 30
samples, a measured sigma lies within about -26 % and +26 % of the true
one at 95 %.

.. list-table::
   :header-rows: 1
   :widths: 44 18 19 19

   * - Pair
     - Gate area a device, um2
     - Offset sigma, mV
     - Predicted, mV
   * - ``sb_pair_nfet_w1_l0p5_nf4_d2``
     - 2
     - 4.60
     - 5.05
   * - ``sb_pair_nfet_w1_l0p5_nf4_d2_x2``
     - 2
     - 4.65
     - 5.05
   * - ``sb_pair_nfet_w5_l1_nf12_d2``
     - 60
     - 0.67
     - 0.66
   * - ``sb_pair_nfet_w26p04_l0p5_nf4_d2``
     - 52
     - 0.66
     - 0.72
   * - ``sb_pair_pfetlvt_w2_l0p5_nf4_d2``
     - 4
     - 7.45
     - 7.70
   * - ``sb_pair_pfetlvt_w5_l1_nf12_d2``
     - 60
     - 1.81
     - 1.99
   * - ``sb_pair_pfetlvt_w5_l1_nf16_d2_x2``
     - 80
     - 1.35
     - 1.72
   * - ``sb_pair_pfetlvt_w25p77_l0p5_nf4_d2_x2``
     - 52
     - 1.90
     - 2.15

The two-row lvt pair of 80 um2 reads 0.79 times its prediction, just outside
the band of 30 samples. Every other pair lies within it.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Mirror, output
     - Ratio
     - Ratio error sigma, %
   * - ``sb_mirror_nfet_w1_l1_nf2_r4_d2``, DOUT
     - 1:4
     - 4.71
   * - ``sb_mirror_nfet_w5_l2_nf12_r1_d2``, DOUT
     - 1:1
     - 0.77
   * - ``sb_mirror_pfetlvt_w2_l1_nf4_r1_1_d2``, DOUT1 and DOUT2
     - 1:1:1
     - 4.55 and 5.28
   * - ``sb_mirror_pfetlvt_w5_l2_nf12_r1_d2``, DOUT
     - 1:1
     - 1.51
   * - ``sb_mirror_pfetlvt_w27p015_l1_nf4_r1_d2``, DOUT
     - 1:1
     - 2.18

For the n 1:1 mirror, at the gm/ID of 21.1 /V that an operating point of
its input gives at 10 uA and tt, the threshold terms predict
gm/ID times sqrt(2) times one side's threshold sigma, 0.96 %, against
0.77 % measured (0.81 times, inside the band).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - MIM array or string, ratio
     - Ratio sigma, %
   * - ``sb_mim_8x8_4_4``
     - 0.039
   * - ``sb_mim_8x8_40_40``
     - 0.014
   * - ``sb_mim_8x8_64_2_64_2``, capacitors 1 and 2, 3 and 4
     - 0.039 and 0.037
   * - ``sb_mim_8x8_6_7``
     - 0.034
   * - ``sb_rstring_w0p35_l6p8_s2_20_2_20_d1``, R1/R2 and R3/R4
     - 2.31 and 2.82
   * - ``sb_rstring_w0p69_l4_s1_2_t2x1_d1``, R2/R1 and its tap
     - 3.09 and 4.55
   * - ``sb_rstring_w0p35_l0p51_s2_2_d1``, R2/R1
     - 10.57
   * - ``sb_rstring_w5p73_l0p51_s1_d1`` against the kit's own segment
     - 2.35

The resistor strings spread far more than the capacitors. The difference
amplifier's 1:10 array reads 2.3 % and 2.8 % of sigma in R1/R2 and R3/R4,
which sets its common-mode rejection. The MIM and resistor figures are not
compared with a prediction, because ``surebridge.sizing.mismatch`` reads
only the fets' terms.

Cells of the OTA
----------------

The OTA's design points (see "Two-stage Miller OTA") added 35 cells to
``cells.toml``: fet arrays and single fets of its bias, tails, cascodes and
second stage (two loads among them, of eight and nine fingers), seven pairs,
an nfet 1:1 mirror, three MIM arrays and three nulling resistors. Each is
signed off with the rest of the library and has a row in the bench of its
family. The matched cells of the earlier design points print these sigmas
over 30 samples at tt, from the run of ``make`` on the tree of 2d2e90b:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Cell
     - Offset or ratio sigma
   * - ``sb_pair_nfet_w5_l4_nf8_d2``, the n input pair
     - 469 uV
   * - ``sb_pair_pfetlvt_w5_l4_nf16_d2``, the p input pair
     - 839 uV
   * - ``sb_pair_pfetlvt_w0p75_l16_nf4_d2``, the folding sources
     - 1438 uV
   * - ``sb_pair_nfet_w4_l16_nf8_d2``, the folding sinks
     - 163 uV
   * - ``sb_mirror_nfet_w1_l8_nf4_r1_d2``, the steering mirror
     - 1.46 %
   * - ``sb_mim_8x8_2_4`` and ``sb_mim_8x8_3_4``
     - 0.047 % and 0.036 %
   * - ``sb_rstring_w0p35_l6p5_s2_d1`` and ``sb_rstring_w0p35_l5p6_s2_d1``
       against two of the kit's own segments
     - 3.45 % and 2.84 %

By Pelgrom's law with the kit's terms the n input pair would read 384 uV,
the p input pair 861 uV and the folding sinks 214 uV, within the band of 30
samples. The folding sources would read 2.22 mV, so their 1.44 mV lies
outside the band. The reason for the difference has not been found yet. ``sb_mim_8x8_3_4`` and
``sb_rstring_w0p35_l5p6_s2_d1`` were the first design point's and stay in
the library.

The resized design point added the last seven cells, and the cells of the
earlier points stay in the library. The figures below are from
``signoff run signoff/primitives.toml`` on the working tree of 2026-12-24
based on commit 189c528. Each of the seven passed DRC in the kit's KLayout
deck and in Magic's full rules, LVS and extraction, and the ring, symmetry
and pin checks of ``make checks`` that apply to it (a MIM array has no
ring). Their rows read, against the limits of the tables above
(pair_offset 50 uV, fet_current 1 %, mim_ratio and rstring_ratio 0.5 %):

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 14 14

   * - Cell
     - Row
     - tt
     - ss_cold
     - ff_hot
   * - ``sb_pair_nfet_w5_l2_nf8_d2``, the n input pair
     - pair_offset, uV
     - -1.2e-07
     - 3.8e-08
     - -5.6e-07
   * - ``sb_pair_pfetlvt_w5_l2_nf8_d2``, the p input pair
     - pair_offset, uV
     - 4.2e-08
     - -2.1e-08
     - -1.3e-08
   * - ``sb_pair_nfet_w12_l16_nf8_d2``, the folding sinks
     - pair_offset, uV
     - -2.1e-06
     - 3.1e-07
     - 3.3e-06
   * - ``sb_pfetlvt_w4_l2_nf4_d1``, the top cascodes
     - fet_current, %
     - -1.0e-07
     - -2.5e-07
     - 2.6e-06
   * - ``sb_nfet_w2p5_l0p5_nf16_d1``, the second stage
     - fet_current, %
     - -2.0e-08
     - -2.9e-08
     - 1.5e-05
   * - ``sb_mim_7p5x7p5_2_3``, the Miller capacitor
     - mim_ratio, %
     - 0.025
     - 0.022
     - 0.029
   * - ``sb_rstring_w0p35_l6_s2_d1``, the nulling resistor
     - rstring_ratio, %
     - 0.059
     - 0.053
     - 0.065

The matched ones print these sigmas over 30 samples at tt in the same run,
with Pelgrom's law from ``surebridge.sizing.mismatch``:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Cell
     - Gate area a device, um2
     - Offset or ratio sigma
     - Predicted
   * - ``sb_pair_nfet_w5_l2_nf8_d2``, the n input pair
     - 80
     - 626 uV
     - 554 uV
   * - ``sb_pair_pfetlvt_w5_l2_nf8_d2``, the p input pair
     - 80
     - 1769 uV
     - 1722 uV
   * - ``sb_pair_nfet_w12_l16_nf8_d2``, the folding sinks
     - 1536
     - 157 uV
     - 119 uV
   * - ``sb_mim_7p5x7p5_2_3``
     -
     - 0.050 %
     -
   * - ``sb_rstring_w0p35_l6_s2_d1`` against two of the kit's own segments
     -
     - 3.20 %
     -

The input pairs lie within the band of 30 samples. The folding sinks read
1.32 times their prediction, just outside it; the reason has not been
looked for.

The folding sinks take a tail of 20 uA in ``pair.sp`` and ``pair_mm.sp``,
twice the other pairs'. With 10 uA, in the same command on the working tree
based on c75a226, their extracted pair needed gmin stepping at every point
of both sweeps at ff_hot, and the pair bench took 558 s on four cores
against 78 s with 20 uA in the run above.

A cell added to a bench changes the mismatch draws of every other cell in
it, because each sample draws the whole deck from one seed. In this run the
earlier cells of the pair and string benches read other sigmas than in the
table above: the p input pair of 5 by 4 um, for example, reads 569 uV against
839 uV, and the nulling resistor of 6.5 um segments 2.76 % against 3.45 %.
``signoff run signoff/primitives.toml`` on 189c528 itself, without the
seven cells, reads 839 uV and 3.45 %.

The seven cells lengthen the sign-off. Pinned to two cores with
``taskset -c 4-5``, ``signoff run signoff/primitives.toml`` took 290 s on the
working tree above against 231 s on 189c528 (541 s against 429 s of CPU).
On four cores it took 158 s against 129 s. These runs were made on the
development machine, not on CI's.

Wire resistance
---------------

The extraction of CI holds wiring capacitance only. ``make rc-extraction``
signs off the same rows with the pairs and mirrors extracted with wire
resistance (``signoff/primitives_rc.toml``). In that run at commit 903aee5
the benches took 520 s against 44 s with capacitance only (eight cores), too
long for the budget of CI, so CI keeps capacitance only. With resistance the
one-row pairs of nf = 4 read -75 uV (nfet) and +116 uV (lvt) at ss_cold,
beyond the 50 uV of pair_offset, while the other pairs stayed within 6.3 uV
and the mirrors within 0.15 %. That row is listed in ``signoff/pending`` for
the configuration ``primitives-rc``. Its cause in the wiring is not analysed
yet.

Checks of the benches
---------------------

Each kind of figure is compared once with a hand calculation or a second
simulation in the tests, on the schematic netlists at tt:

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Figure
     - Planted in a copy of the bench, or the second simulation
     - Read back
   * - pair vos_uv
     - 100 uV in series with G1 of the large nfet pair
     - +100 uV, within 1 uV
   * - pair_mm offsets
     - one mismatch sample through the 50 uV sweep of the pair bench;
       +100 uV and -100 uV planted
     - within 1 uV of the fine sweep; +100 and -100 uV within 1 uV
   * - mirror ratio_err_pct
     - 0.1 uA beside a 10 uA n output, 0.04 uA off a 4 uA p output
     - +1.00 % and -1.00 %, within 0.01 %
   * - mirror ratio_hi_pct and ratio_lo_pct
     - 300 kOhm from an n output and 750 kOhm from a p output to its source
     - each 0.3 V step moves by the hand 10.00 %, within 0.01 %
   * - mirror_mm ratios
     - one mismatch sample through the mirror bench
     - equal within 1e-6 %
   * - chopper ron_ohm
     - 1 kOhm in series with one output; and 1 / (gds_n + gds_p) of the on
       devices
     - +1000 Ohm within 1 %; within 3 %, the models' source and drain
       resistance lying outside gds
   * - chopper_range peaks
     - 1 kOhm in series with one output of the 4/8 um cell; the 0.9 V bench
     - +1000 Ohm within 0.1 %; every peak at least the 0.9 V figure
   * - fet id_err_pct
     - 1 % of a cell's reference current drawn beside the cell
     - +1.000 %, within 0.001 %
   * - mim ratio_err_pct
     - 1 % of capacitor 1 of the 40 by 40 array; 1 % of capacitor 4 of the
       64/2 array
     - +1.000 % and -0.990 % (1/1.01 - 1)
   * - mim_mm ratios
     - one mismatch sample through the charge bench; 53.1 fF beside
       capacitor 1 of the 40 by 40 array
     - within 0.005 %; the hand ratio within 1 %
   * - rstring ratio_err_pct
     - 1 % of R1 ahead of the small string; 1 % of R4 below the array's R4
     - -0.930 % (hand -0.928 %) and +1.048 % (hand +1.048 %)

Corner crossings
----------------

The benches also run at the other crossings of the specification's ranges
with ``make crossings``, outside CI: ss at 125 C and 1.62 V, ff at 125 C and
1.62 V, ss with low passives, ff with high passives, sf and fs. In the run of
``make crossings`` at commit c3c59cd every row held at all nine corners but
the project's own chopper_ron_range_wn2, which reads the same 14.5 kOhm at
ss with low passives as at ss_cold (4.4 kOhm at ss, 125 C), and which
``signoff/pending`` listed for ``primitives-crossings`` too. The chopper row
at 0.9 V stayed worst at ss_cold (6440 Ohm), the string's worst moved to ff
with high passives (0.069 %), and the MIM array's to ff at 1.62 V
(-0.049 %).

With the chopper's on-resistance rule, ``signoff run
signoff/primitives_crossings.toml`` on commit 0f9e787 with the rule applied,
on 2026-12-24, ended ``SIGNOFF PASS primitives-crossings``. The new cell's
chopper_ron_range_wn3p67 reads 7795 ohm at ss with low passives, as at
ss_cold, and at most 2259 ohm at the other crossings (table under
"On-resistance rule"), so neither chopper row is pending any more. That run
was started alone, not by ``make crossings``, so the OTA's crossings were
not run with it.

Sign-off report
===============

The latest run, ``signoff run signoff/primitives.toml`` on commit 0f9e787
with the chopper's on-resistance rule applied, on 2026-12-24, ended
``SIGNOFF PASS primitives: 7 passed; not applicable: lef, goals`` for all 72
cells: every row met, the chopper rows included. In it the new cell
``sb_chopper_wn3p67_wp7p335_l0p35`` covers 127.99 um2 with 32.95 fF of
wiring. The record below is of the earlier run at commit c3c59cd, whose
2/4 um chopper has since left the library.

``signoff run signoff/primitives.toml`` at commit c3c59cd, on 2026-12-24,
ended ``SIGNOFF OPEN primitives``: drc, lvs, pex, rebuilt and faults passed
for all 37 cells, lef and goals had nothing to judge, and spec met every row
but the project's own chopper_ron_range_wn2, which ``signoff/pending``
lists. The whole run took 1 min 41 s on eight cores (10 min of CPU), with the
checks running side by side: DRC 20 s, LVS and extraction 7 s (one Magic
run serves both), the benches 81 s and the six planted faults 14 s.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck nor in Magic's full rules, for
       every cell. Antenna and density rules are not run.
   * - lvs
     - every cell matches its schematic in ports, devices and sizes
   * - pex
     - every cell extracts, with wiring capacitance only
   * - rebuilt
     - the committed symbols equal the built ones
   * - spec
     - every row of the specification met at tt, ss_cold and ff_hot; of the
       project's own rows, chopper_ron_range_wn2 missed (tables above)
   * - faults
     - all six planted faults caught

The area and the extracted wiring capacitance of each cell, from the same
run:

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Cell
     - Area, um2
     - Wiring, fF
   * - ``sb_nfet_w0p42_l0p15_nf1``
     - 8.0
     - 1.6
   * - ``sb_nfet_w1_l0p5_nf2_d1``
     - 19.8
     - 3.5
   * - ``sb_nfet_w5_l1_nf8_d2``
     - 136.6
     - 20.1
   * - ``sb_pfet_w0p42_l0p15_nf1``
     - 8.6
     - 3.3
   * - ``sb_pfet_w1_l0p5_nf2_d1``
     - 20.8
     - 7.1
   * - ``sb_pfet_w5_l1_nf8_d2``
     - 139.4
     - 41.4
   * - ``sb_pfetlvt_w0p42_l0p35_nf1``
     - 9.3
     - 3.4
   * - ``sb_pfetlvt_w2_l0p35_nf4_d1``
     - 29.3
     - 10.4
   * - ``sb_pfetlvt_w5_l1_nf8_d2``
     - 139.4
     - 41.4
   * - ``sb_nfet_w27p665_l0p5_nf2_d1``
     - 155.9
     - 22.7
   * - ``sb_nfet_w2_l0p5_nf4_d1_ring``
     - 35.6
     - 5.8
   * - ``sb_pfetlvt_w2_l0p5_nf4_d1_ring``
     - 37.2
     - 12.1
   * - ``sb_pfetlvt_w27p535_l0p5_nf2_d1_ring``
     - 175.2
     - 49.6
   * - ``sb_pair_nfet_w1_l0p5_nf4_d2``
     - 67.7
     - 14.5
   * - ``sb_pair_nfet_w5_l1_nf12_d2``
     - 368.5
     - 64.4
   * - ``sb_pair_pfetlvt_w2_l0p5_nf4_d2``
     - 82.1
     - 29.1
   * - ``sb_pair_pfetlvt_w5_l1_nf12_d2``
     - 373.8
     - 119.9
   * - ``sb_pair_nfet_w26p04_l0p5_nf4_d2``
     - 375.9
     - 58.8
   * - ``sb_pair_nfet_w1_l0p5_nf4_d2_x2``
     - 152.3
     - 23.6
   * - ``sb_pair_pfetlvt_w5_l1_nf16_d2_x2``
     - 634.2
     - 184.6
   * - ``sb_pair_pfetlvt_w25p77_l0p5_nf4_d2_x2``
     - 863.4
     - 211.6
   * - ``sb_mirror_nfet_w1_l1_nf2_r4_d2``
     - 92.1
     - 14.8
   * - ``sb_mirror_nfet_w5_l2_nf12_r1_d2``
     - 565.0
     - 61.2
   * - ``sb_mirror_pfetlvt_w2_l1_nf4_r1_1_d2``
     - 142.0
     - 43.2
   * - ``sb_mirror_pfetlvt_w5_l2_nf12_r1_d2``
     - 573.7
     - 142.7
   * - ``sb_mirror_pfetlvt_w27p015_l1_nf4_r1_d2``
     - 550.3
     - 138.1
   * - ``sb_chopper_wn2_wp4_l0p35``
     - 91.0
     - 24.7
   * - ``sb_chopper_wn4_wp8_l0p35``
     - 135.3
     - 34.5
   * - ``sb_chopper_wn13p085_wp13p085_l0p35``
     - 240.1
     - 54.3
   * - ``sb_rstring_w0p69_l4_s1_2_t2x1_d1``
     - 87.9
     - 9.1
   * - ``sb_rstring_w0p35_l6p8_s2_20_2_20_d1``
     - 779.9
     - 101.3
   * - ``sb_rstring_w0p35_l0p51_s2_2_d1``
     - 58.5
     - 8.7
   * - ``sb_rstring_w5p73_l0p51_s1_d1``
     - 144.0
     - 7.8
   * - ``sb_mim_8x8_4_4``
     - 2676.9
     - 243.0
   * - ``sb_mim_8x8_40_40``
     - 13077.2
     - 1200.3
   * - ``sb_mim_8x8_64_2_64_2``
     - 22314.0
     - 2937.3
   * - ``sb_mim_8x8_6_7``
     - 3881.8
     - 348.4
