=============
Design review
=============

surebridge is a library of SKY130 analog layout primitives and three blocks
to be built from them: a two-stage Miller OTA (ota), a one-opamp difference
amplifier (diffamp) and a capacitively coupled chopper instrumentation
amplifier (ccia). The tables on this page hold the faults found in that
design. Each row gives the failing case, the fix now in the design, and the
test or run that must catch the failure again, with where that check lives
and whether it exists yet. The limits quoted are rows of each design's
specification.

The findings have four sources. R1 to R13 come from a review of the
architecture before any block was designed, and R14 to R21 from studies of
the OTA before it was sized. S1 to S4 come from a second reading of the
chopper amplifier's rules. The P rows come from random-size sweeps of the
generators and from reading the layouts as a block router would. R26 and
R27 were found after the OTA's sign-off, in the loop that its users close.
R22 to R25 are reserved for the findings on the difference amplifier.

At present the repository holds the primitive library (fet arrays, guard
rings, pairs, mirrors, the chopper, resistor strings and MIM arrays) with the
benches of its own specification and the project's ring, symmetry and pin
checks, the gm/ID tables and the OTA's sizing code with its model of the
follower's loop, and the OTA with its schematic, layout, benches and
studies. The difference amplifier and the ccia do not exist, so every
finding on them is still open.

Findings R1 to R13
==================

The architecture was reviewed by three reviewers, each of whom looked for one
kind of fault across the whole design. One looked for faults in ordinary
operation, one for faults at limits, on errors and at mode changes, and one
for faults in the budgets. Each worked concrete cases with short ngspice runs
on the kit's models. The last column names the bench or code that will carry
each check.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 25 15

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Test or run
     - Carried by
   * - R1
     - serious
     - Forty samples of a 20 ms chopped transient need 70 to 230 CPU minutes,
       while all of ccia has 25 minutes in CI.
     - CI steps the input common mode to 0.7, 0.9 and 1.1 V and takes the
       slope of whole-period means. The 50 Hz tone runs outside CI and must
       agree within 1 dB.
     - Run time of every ccia bench on the extracted netlist, recorded. Tone
       against steps on five tt samples.
     - ccia cmrr bench and bench timings, not built yet
   * - R2
     - serious
     - The folded-cascode branches were missing from the current budget. The
       19 to 20 uA at tt grows 1.6 times at ff_hot to 30 to 32 uA, over the
       25 uA supply current row.
     - At most 15 uA at tt with the branches, from a reference that spreads
       less than 1.5 times over corners.
     - Burst bench at ff_hot. Operating point of the reference at ff, 125 C,
       res low, 1.8 V.
     - ccia burst bench and sizing code, not built yet
   * - R3
     - serious
     - ngspice 45 ignores the temperature coefficient of the res_xhigh_po
       body. With the kit's tc1 and tc2 the reference current doubles at
       ff_hot, about 29 uA in total.
     - Resistor lengths are scaled by the kit's coefficients. A row that fails
       this way is listed under a ``tc:`` key.
     - ``make check-tc`` burst and noise at ff_hot and ss_cold. A pytest of
       the scale factors against tc1 and tc2.
     - sizing code and check-tc benches, not built yet
   * - R4
     - serious
     - The input pair reaches a gm/ID of 23 to 25 /V, not 28. At ss_cold the
       loop time constant is 5.9 us and start-up takes 46 to 52 us before the
       bias start is counted.
     - Loop time constant of 4.5 us or less at ss_cold (Cm about 5 pF), a
       2 us reset, and a one-period mean stamped at the centre of its window.
     - Burst bench at ss_cold in CI and at ss, 125 C, 1.62 V outside CI. A
       test of the settling measurement on a known exponential.
     - ccia burst bench and measurement code, not built yet
   * - R5
     - serious
     - If CH1 chops through the reset, each Cin keeps Cin x (VCMI - INP) and
       the OTA inputs start about 14 mV apart for 18 mV in. The ripple reaches
       326 mV peak and the swing 0.45 V per side, over 0.4 V.
     - During reset CH1 holds both Cin bottom plates at the input common mode
       with no differential charge. The three choppers start on one edge.
     - Burst and bridge benches print the whole-period mean of the OTA
       differential input and the output ripple, each against a limit and
       against Cin x Ud/Ct.
     - ccia burst and bridge benches, not built yet
   * - R6
     - serious
     - VCMI came from a divider of about 150 kOhm into 24 pF and stood at
       0.68 V of its 0.9 V at release, fighting the CMFB.
     - CH2 is open and each Cfb is shorted onto VCMI during reset. The VCMI
       source is low-impedance while the reset is asserted.
     - Burst bench fails when VCMI or an OTA input is more than 20 mV from its
       settled value at release.
     - ccia burst bench, not built yet
   * - R7
     - serious
     - The pseudo-resistors pass about 10 fA, below gmin, so the operating
       point put the OTA inputs at 0.60 V (tt) and 0.09 V (ff_hot). An EN tie
       to VSS leaked 32 pA at ff_hot.
     - No tie from an OTA input to VSS while enabled, and the reset is
       asserted while EN is low. The noise bench adds 1 GOhm from each OTA
       input to VCMI.
     - Noise bench at ss_cold and ff_hot fails when an OTA input is more than
       20 mV from VCMI. A 200 ms hold bench at ff_hot outside CI.
     - ccia noise bench and hold bench, not built yet
   * - R8
     - serious
     - A fault that opens only the Cfb short, or only the VCMI tie, still
       passes the start-up row.
     - The planted fault removes RST from every reset switch. The two
       single-switch patches stay as probes and are listed as misses if they
       pass.
     - ``reset_open`` fault on the start-up row. Both probes through
       ``signoff sim`` at tt.
     - ccia reset_open fault and probes, not built yet
   * - R9
     - serious
     - A two-stage OTA with a mirror load gives 63.8 dB (66.2 dB at
       L = 8 um) against the 80 dB gain row.
     - Folded-cascode first stage, shared with the CCIA core.
     - ota ac bench at three corners on the schematic before layout.
     - ota ac bench: 87.1 to 90.2 dB on the extracted block (signoff run,
       9ee7f97, see "Two-stage Miller OTA")
   * - R10
     - minor
     - The noise budget was about 40 % low. The pair alone gives 30 nV/rtHz
       and the first stage 41.9 nV/rtHz. With the noise gain of 1.22 the
       amplifier reaches about 53 nV/rtHz at tt and 54 at ff_hot.
     - Noise budget from .noise on the gm/ID tables, with long loads at low
       gm/ID.
     - Noise row at three corners with each device's share, compared once
       with the hand sum.
     - ccia noise bench and sizing code, not built yet
   * - R11
     - minor
     - The 0.2 V common-mode tone reaches the OTA inputs as 0.16 V. With VCMI
       at 0.81 V at ss_cold they drop to 0.65 V, below the 0.70 V the n pair
       needs.
     - VCMI about 1.0 V at ss_cold.
     - CMRR bench prints the lowest common mode at the OTA inputs.
     - ccia cmrr bench, not built yet
   * - R12
     - minor
     - A 20/0.5 pfet_01v8_lvt with gate at source leaks 1.33 uA at ff, 125 C,
       1.98 V, which is 27 times the 50 nA power-down row.
     - pfet_01v8 headers in series with every lvt branch.
     - Power-down bench at ff_hot.
     - ccia powerdown bench, not built yet
   * - R13
     - minor
     - The network's H, taken with the OTA input removed, departs from the
       formula only through voltage coefficients and numerical error. It
       cannot show where the OTA limits the rejection.
     - The bench also prints the whole amplifier's H against the formula and
       marks the samples that the OTA limits.
     - mc bench prints both figures. A patch that swaps R1 and R2 in the
       delta computation must fail its pytest.
     - diffamp mc bench and measurement code, not built yet

Findings R14 to R21
===================

R14 to R21 come from studies of the OTA's swing, CMRR, offset, headroom and
slew rows, made before the OTA was sized. The last column gives the run or
test that now carries each check.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Test or run
   * - R14
     - serious
     - The swing row is read on a unity-gain follower, so it is the input
       common-mode range. An nfet_01v8 pair alone needs 0.79 V at ss_cold, so a
       follower tracks only from 0.79 to 1.47 V.
     - Complementary input: an nfet_01v8 pair and a pfet_01v8_lvt pair with its
       n-well on its source, summed in the folded cascode.
     - The sizing code prints the follower range, gm1, GBW and phase margin
       region by region. The follower study at ss_cold on the extracted block
       (make ota-study, 9ee7f97): the n pair turns off below 0.482 V, the p
       pair above 0.716 V, and the follower tracks from 0.020 to 1.459 V.
       The schematic's run gives 0.482 V, 0.716 V and 0.017 to 1.458 V (with
       the deck's p finger count corrected to the resized pair's 16 fingers;
       a test now compares the deck's counts with the design point).
   * - R15
     - serious
     - Where both pairs conduct, the offset is the gm-weighted mean of the two
       pairs' offsets, and the weights move with the common mode: about 65 to
       69 dB of CMRR against the 80 dB row.
     - A current switch hands the p tail to the n pair below 0.9 V.
     - CMRR against common mode on the extracted block at tt over 40 samples
       (the cmrr_cm runs of make ota-study, 9ee7f97): the least sample holds
       82.7 dB at 0.9 V but 71.9 dB at 0.8 V and 40.1 dB at 0.6 V, where both
       pairs conduct.
   * - R16
     - serious
     - With 1 uA tails and 1.5 uA of folding current the folding devices alone
       give 1.7 to 1.9 mV of offset sigma.
     - Long folding devices at low gm/ID. The sizing code sums every device's
       share.
     - Offset sigma of 744 uV over 40 samples on the extracted block (signoff
       run, 9ee7f97) against 727 uV from the sizing code (make sizing,
       9ee7f97) and 654 uV from the offset study's sensitivities (make
       ota-study, 9ee7f97).
   * - R17
     - serious
     - With a p common-source second stage the first stage's top stack has 0.1
       to 0.24 V at ff_hot and the gain falls below about 45 dB.
     - nfet_01v8 common-source second stage with a pfet_01v8_lvt load.
     - The sizing code prints each stack's headroom at both output extremes.
       Gain at ff_hot is 87.1 dB on the extracted block (signoff run, 9ee7f97).
   * - R18
     - serious
     - While slewing to 1.4 V a class-A load needs 8.5 uA, not 7, and the first
       stage slews at only 0.43 V/us at 1.0 MHz.
     - The budget counts the slew current. Class A at 8 uA fits the 15 uA row.
     - The sizing code prints the budget (13.25 uA) and the output stage's need
       (7.75 to 7.83 uA, make sizing, 9ee7f97). Slew of 1.02 to 1.08 V/us with
       the 0.4 to 1.4 V step at three corners on the extracted block (signoff
       run, 9ee7f97).
   * - R19
     - minor
     - The difference amplifier's mc bench subtracts the OTA input with the
       drawn ratio instead of the sample's.
     - Subtract with each sample's measured ratio.
     - A pytest of the subtraction with a ratio 2 % off the drawn one. Not
       built yet, because the difference amplifier does not exist.
   * - R20
     - minor
     - The kit's ngspice library costs about 15 s of CPU a run only to load.
     - The sizing code and every own simulation use the model set that signoff
       writes into its decks.
     - The gm/ID tables are built with that set (make tables), which prints
       each table's build time.
   * - R21
     - serious
     - A trial schematic met every row but CMRR: 72.9 dB nominal at ss_cold,
       where 0.9 V lies in the hand-over, and 77.4 dB for the worst of 40
       samples at tt.
     - Hand-over below 0.9 V at every corner, a cascoded n tail, and larger
       cascodes and sinks (attempts 1 to 4 in "Two-stage Miller OTA").
     - On the extracted block, CMRR of 108.9 dB nominal at ss_cold (make
       ota-plots, 9ee7f97) and 82.7 dB for the worst of 40 samples at tt
       (signoff run, 9ee7f97). The sizing code's mismatch model predicts
       77.2 dB at tt (make sizing, 9ee7f97) and reports it as a miss.

Findings after sign-off
=======================

R26 and R27 were found after the OTA had been signed off. The last column
gives the runs and tests that now carry the check.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Test or run
   * - R26
     - serious
     - The gbw and phase_margin rows were read from the open loop driven at
       INP, while every circuit that uses the OTA closes its loop through
       INN. On the extracted block of c75a226 the follower's loop crossed at
       1.15 MHz with 54.5 deg of margin at tt and at 0.96 MHz with 45.0 deg
       at ff_hot, where the open loop from INP read 1.84 MHz and 67.4 deg
       and 1.23 MHz and 61.7 deg (working notes, scratch decks outside
       signoff). The off p pair's gate couples the common mode into the
       folded cascode, and the mirror's pole lay near the crossing, so the
       common-mode gain adds to the gain from INP and subtracts from the
       gain from INN.
     - The ac bench breaks a unity-gain follower between OUT and INN with
       Middlebrook's double injection and reads gbw and phase_margin from
       that loop gain. The p pair shrinks to 5/2 um x 8 a side, the sinks
       grow to 12/16 um x 8 a side, the n pair and the top cascodes go to
       L = 2 um, the second stage to 2.5/0.5 um at 8 uA, the Miller
       capacitor to five 7.5 um units and the nulling resistor to two 6 um
       segments. The sizing code solves the follower's loop node by node.
     - The ac bench's follower loop on the extracted block (signoff run,
       9ee7f97): 1.41 to 3.10 MHz and 66.7 to 89.5 deg at three corners.
       The project's own rows over 40 samples at tt, ss_cold and ff_hot in
       the same run: least margin 65.6 deg, least unity-gain frequency
       1.351 MHz, greatest supply current 14.19 uA. The open loops from INP
       and INN are printed beside, and the 10 mV step overshoots 3.5 to
       11.3 % (make ota-plots, 9ee7f97). The sizing code's tests compare
       its loop model with two closed-form cases and with the bench
       (tests/test_sizing_ota.py). By make sizing at 9ee7f97 the model lies
       within 20 % and 5 deg of the bench at ss_cold and ff_hot, and tt is a
       listed miss. The load study (make ota-plots, 9ee7f97) holds 60 deg at
       ff_hot up to between 5 pF (66.7 deg) and 7 pF (59.4 deg). See "Two-stage Miller OTA",
       sections "The follower's loop" and "Cause of the gap between INP and
       INN".
   * - R27
     - minor
     - Where the p pair carries the tail, the follower's loop misses the
       phase-margin and gbw limits, and at 0.4 V the offset exceeds its
       bound.
     - The datasheet states that its rows hold at 0.9 V.
     - No bench yet.

Second review, cases S1 to S4
=============================

The four cases concern the chopper instrumentation amplifier, and its rules
are given with their figures in "Chopper instrumentation amplifier". Because
the ccia does not exist, only S1 could be simulated, on the chopper cell
alone. Each case stays open under the pending row quoted in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 28 30 12 25

   * - Id
     - Failing case
     - Rule for the part
     - Status
     - Pending row
   * - S1
     - The residual offset follows the CLK duty cycle. At 51 % duty a 1 mV
       first-stage offset leaves about 24 uV at the input, over the 20 uV
       offset row.
     - The chopping phases come from a divide-by-two of a 200 kHz CLK. The
       offset bench also runs with a 40 % duty CLK.
     - Held on the chopper cell alone. Demodulating 1 mV, the cell
       sb_chopper_wn2_wp4_l0p35 gives a whole-period mean 20.0 uV higher at
       51 % duty than at 50 % (pytest case
       test_duty_of_51_percent_leaves_20_uV, schematic, tt). The ccia is not
       built yet.
     - ``ccia:spec:offset`` second review S1: CLK duty cycle; the
       divide-by-two clock and the 40 % duty offset run are not built yet
   * - S2
     - Only the shortest bench of each block runs at the other corners. With
       res high at 125 C the noise of 57 nV/rtHz at ff_hot grows to about
       65 nV/rtHz, over the 60 nV/rtHz noise row.
     - Before each release every bench of each block runs at the other
       crossings of process, supply, temperature and passives, outside CI.
       Each miss is listed.
     - Not simulated, because the ccia is not built yet. The primitives
       already run every bench at six more crossings with ``make crossings``.
     - ``crossings:ccia:*`` second review S2: every bench at the other corner
       crossings before a release is not run yet
   * - S3
     - At ss_cold RST falls at 2 us with VCMI at 0.4 V. The n pair is nearly
       off, the output sits flat at a wrong level, and the start-up row
       reports a short settling time.
     - The burst measurement fails unless the mean output at the end of the
       burst is within 1 % of 32 x Ud.
     - Not built yet.
     - ``ccia:spec:startup`` second review S3 and S4: the burst end-value
       check and the RST-low burst run are not built yet
   * - S4
     - With RST low, raising EN releases the internal reset before bias and
       VCMI start. The OTA inputs stay near VSS for seconds.
     - The internal reset is held after EN rises until a detector reports
       bias and VCMI ready, whatever RST does. A burst run keeps RST low
       throughout.
     - Not built yet.
     - ``ccia:spec:startup`` second review S3 and S4: the burst end-value
       check and the RST-low burst run are not built yet

Findings on the primitive library
=================================

A random draw of 36 new sizes at commit 7fc23c6 (widths up to 20 um, lengths
up to 8 um) passed the kit's KLayout deck, LVS and extraction at every size,
but two failed Magic's full rules and three failed the project's symmetry
check. Each boundary was found by bisecting one parameter at a time. Every
generator now keeps its parameter limits in one table at the top of its
module, which the datasheet's limit tables are written from (see "Primitive
library", section "Parameter limits").

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - Id
     - Failing case
     - Fix
     - Test
   * - P1
     - A fet array wider than 14.06 um a finger failed LU.2 and LU.3 in
       Magic (diffusion more than 15 um from a tap licon's centre). Every
       row geometry had such a width: a ring at 27.535 um, a one-row pair at
       26.04 um, a two-row pair at 25.77 um, a mirror at 27.015 um and the
       chopper's switches at 13.085 um.
     - The fet array draws a second tap band above the row, tied to the
       first on met1 at both ends, so a finger may be 27.665 um wide. Each
       generator measures, on the drawn cell, the distance from the
       diffusion's edges to the contacted tap bands that face it, and
       refuses a width whose farthest point lies beyond 14.915 um of a
       merged licon (the 15 um of LU.2 less half a licon, as Magic grows
       it). The measured limits equal the bisected boundaries above.
     - ``tests/test_limits.py``: the computed limit of each one-band
       geometry against the boundary found in Magic, and for every limit a
       size just inside that builds and 5 nm past that is refused with the
       rule in its message. The widest legal cell of each row geometry is
       signed off in ``cells.toml``. Drawn without the limit, a 27.67 um
       fet array failed LU.2 (nfet) and LU.3 (pfet) in Magic, and
       27.665 um passed.
   * - P2
     - A res_xhigh_po string with l = 0.505 or 0.5 um failed Magic's
       P+ poly.1a at both the narrowest and the widest kit width.
     - Magic reads each head as the poly beyond poly_res plus 0.08 um of the
       body (licon.8a), and the body left between must be 0.35 um long, so
       the least l is 0.51 um, computed from those two rules.
     - ``tests/test_limits.py`` and ``tests/test_rstring.py``. The shortest
       legal strings at w = 0.35 and 5.73 um are signed off.
   * - P3
     - A string of one resistor, such as a nulling resistor, was drawn but
       failed the symmetry check with "only one device".
     - The symmetry check judges a lone resistor on its centroid against the
       centre of every segment of the row, dummies included, and on its end
       dummies. A fet structure and a MIM array still need two devices,
       which their generators always draw.
     - ``tests/test_symmetry.py``: a centred lone resistor passes and one
       moved by 5 nm fails. ``sb_rstring_w5p73_l0p51_s1_d1`` is signed off
       and passes ``make checks``.
   * - P4
     - A MIM array with ``dummies = false`` failed the symmetry check at
       every size, because capacitor units sat on the array's edge.
     - The generator refuses ``dummies = false`` and says why.
     - ``tests/test_mim.py``.
   * - P5
     - A MIM array of 251 units, a prime, was drawn as 1 by 251.
     - Arrays of any legal count are drawn near square, with dummy units in
       the spare places, point-symmetric about the centre.
     - ``tests/test_mim.py``: every total from 2 to 256 within 2 to 1 in
       aspect, and arrays with spares through both layout checks.
   * - P6
     - The pairs' gates, the mirror's DIN gate bar and the chopper's clocks
       were labelled on li1 inside rings covered by met1, so a block routed
       on met2 and met3 would have had to reach into a primitive. Only the
       two-row pair brought its gates out, and its pin label stayed on li1.
     - Every port of every primitive runs out on met2 to the cell's left or
       right edge, and that run is labelled as the pin. The chopper brings
       each clock and supply out at both ends, so that it stays its own
       mirror image, and its n and p bar zones stand 0.67 um apart (0.5 um
       before) to let IP and IN out between the clock exits.
     - ``surebridge.checks.pins`` in ``make checks``, with
       ``tests/test_pins.py``: a pin 5 nm short of the edge, a pin on met1
       or met3 only, a port with no pin and a label of no port each fail.
   * - P7
     - In both two-row pairs the tap strip between the rows was a net of its
       own, joined to the upper row's dummy gates and to B only through the
       substrate or the n-well. LVS passed while the strip did nothing
       against latch-up.
     - The strip is tied to the ring's sides on met1. The ring check now
       confirms that every tap of every cell with tap is tied on metal to
       the body of the devices it serves.
     - Fault ``untied_strip`` removes the tie again and fails the ring check
       on exactly the cells whose names end in ``_x2`` (three since P1 added
       the widest two-row pair).
   * - P8
     - A pair whose left dummies were tied to G1 passed make checks, DRC,
       LVS and the rows, because its schematic is written from the same row
       as its layout. Its extracted G1 capacitance was 286.0 fF against
       247.2 fF on G2 (+15.7 %). A mirror with every gate on DOUT passed as
       well, and the mirror bench could not see it, because it held DOUT at
       V(DIN).
     - The symmetry check judges every finger's gate by the rules of its
       kind: G1 for DA, G2 for DB, DIN for every mirror finger, the body for
       every dummy. The mirror bench also holds each output 0.3 V above and
       below the input's drain voltage of its operating point and prints
       ``ratio_hi_pct`` and ``ratio_lo_pct``. The project's row
       ``mirror_output_lo`` bounds the second at 20 %. The first cannot be
       bounded, because at ff_hot the lvt mirrors have only 0.31 V between
       VDD and DIN and a correct mirror reads -89.6 % there.
     - Faults ``dummies_on_g1`` and ``mirror_gates_on_dout`` fail the
       symmetry check, and ``mirror_gates_on_dout_bench`` fails the row
       ``mirror_output_lo``. The bench's figures are checked against a
       resistor of known value planted across an output.
   * - P9
     - A second random draw of 157 sizes at commit 7fc23c6, over the whole
       range that each generator accepted, found that each output leg of a
       mirror lowers its widest legal finger by 0.52 um, to 25.455 um with
       four legs, because each leg's strap moves the ring's top side out.
       Mirrors of 1024 fingers or more drew a poly polygon of over 4096
       points, whose GDS record KLayout and Magic read only as unsigned.
       Every other size passed both decks, LVS and both layout checks.
     - The reach limit of P1 is measured on the drawn mirror, legs
       included, and the datasheet gives it for one to four legs. The GDS
       writer splits polygons of more than 4000 points.
     - ``tests/test_limits.py``: the measured limits for two, three and
       four legs equal the boundaries bisected in Magic.
       ``tests/test_grid.py``: the largest mirror writes no polygon of more
       than 4000 points.
