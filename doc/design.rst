Design notes
============

Thick-oxide unit row
--------------------

A row is one strip of diffusion crossed by its gates. Every source and drain column is contacted and is 290 nm wide, which is the 170 nm licon with 60 nm to each gate (licon.11 asks for 55 nm) and also the least width of thick-oxide diffusion (diff/tap.14). The finger pitch is therefore L + 290 nm.

- Each gate has one poly contact above the diffusion, 190 nm away for NMOS (licon.14) and 235 nm for PMOS (licon.9 + psdm.5a). One li strip and one met1 bar join the active gates, and the met1 bar is the pin ``g``.
- Each column carries an li strip over its licons and a met1 column 260 nm wide, wide enough to take a via1 with its 55 nm enclosure.
- Sources and drains are joined on two met2 tracks that run over the diffusion, ``s`` below and ``d`` above, with a via1 only where the column belongs to that net. The tracks are the pins ``s`` and ``d``. Where W is too small for two tracks, the met1 columns reach beyond the diffusion and the gate contacts move up to keep met1 spacing.
- A dummy finger sits at each end (or as many as asked). Its outer column is on the source net, and its gate is tied on li to that column, so every terminal of a dummy is on ``s``. The dummies are in the schematic netlist too, and netgen matches them as devices.
- Thick oxide (HVI) and the implants enclose the diffusion by 185 nm and 125 nm, as Magic's GDS output draws them. An NMOS row also carries HVNTM, 185 nm past its diffusion.

The geometry comes from ``mos_plan`` in saktile/tech/templates/transistors.py, and every number in it is a rule of saktile/tech/rules.py or a sum of such rules. A test finds each rule's value in the kit's own files (the DRC and GDS output sections of sky130A.tech, sky130A_mr.drc and the model bins).

Guard rings
-----------

The ring generator reads the bounding box of every layer already in the design and sets the inner edge of the tap on each side from the layer that needs the most room.

.. list-table::
   :header-rows: 1

   * - Layer of the group
     - Space to the tap (nm)
     - Rule
   * - n-diffusion, to a p-tap ring
     - 370
     - diff/tap.15b
   * - p-diffusion, to an n-tap ring
     - 270
     - diff/tap.3
   * - poly
     - 55
     - poly.5
   * - poly contact, to a p-tap ring
     - 235
     - licon.9 + psdm.5a (the p-tap counts as p-diffusion)
   * - poly contact, to an n-tap ring
     - 190
     - licon.14
   * - NPC
     - 90 (the ring's licons sit at the inner edge of the tap)
     - licon.4
   * - li
     - 170
     - li.3
   * - met1
     - 170 (140 to the ring's met1, which overhangs the tap by 30)
     - met1.2
   * - the other implant
     - 125
     - no overlap of nsdm and psdm

The ring is four contacted tap bars, each one licon wide (170 nm), with li of the same width. The licons touch both long edges of the tap, which licon.6 allows (it only forbids a licon that straddles the tap), and licon.7 asks for its 120 nm along the bar, where the tap runs on. The met1 over the bar is 230 nm wide, so that it encloses each mcon by 30 nm (met1.4). The vertical bars keep their contacts 360 nm from each outer corner, so that the contacts of crossing bars keep licon and mcon spacing. An n-tap ring also draws its n-well, 330 nm past the tap (diff/tap.19), and the thick-oxide marker over the whole well (nwell.9). A p-tap ring draws the marker 185 nm past the tap.

The first DRC run failed Magic's licon.9 + psdm.5a on the NMOS row, because the ring was placed 190 nm from the poly contacts. A sweep of 40 random sizes (W from 0.42 to 20 um, L from 0.5 to 20 um, one to eight fingers, zero to two dummies) then found off-grid gate contacts at L = 0.505 um and li spacing faults between two dummy ties at L = 0.5 um. The dummy gates of one end now share one li strip and the contacts are snapped to the 5 nm grid.

``python scripts/sweep.py rows`` repeats such a sweep with a fixed seed. It draws every corner of the range (both kinds, W of 0.42 and 20 um, L of 0.5, 0.505 and 20 um, one and eight fingers, no dummies and two) and 40 random sizes, and writes a signoff configuration for them. With the ring one licon wide, all 88 sizes of seed 2026 passed ``signoff run build/sweep_rows/sweep.toml --only drc,lvs``, and again once the ring generator checked the latch-up reach, and 200 random sizes of the same seed did too. The sweep is run outside CI. Fifteen sizes from the range are signed off in CI.

Unit row area
-------------

The specification's users asked for rows whose area can be compared. The reference is the kit's Magic device generator drawing of the same device (W = 4 um, L = 1 um, four fingers, guard ring on), which has no dummies. Our rows without dummies compare with it like for like, and their goal is 0.85 times its area. Our rows with a dummy at each end have a goal of 0.9 times its area, which they miss.

.. list-table::
   :header-rows: 1

   * - Cell
     - Dummies at each end
     - Area (um2)
     - Kit generator (um2)
     - Ratio
     - Goal, area at most (um2)
   * - nmos_row_w4_l1_nf4
     - 1
     - 53.80
     - 47.18
     - 1.140
     - 42.46
   * - pmos_row_w4_l1_nf4
     - 1
     - 56.22
     - 51.93
     - 1.083
     - 46.74
   * - nmos_row_w4_l1_nf4_d0
     - 0
     - 39.16
     - 47.18
     - 0.830
     - 40.10
   * - pmos_row_w4_l1_nf4_d0
     - 0
     - 41.07
     - 51.93
     - 0.791
     - 44.14

The areas are bounding boxes measured by gdstk, from build/report/kit_reference.md of ``make`` at commit 608d021. The kit's cell is drawn by scripts/kit_reference.tcl and is never used in a layout.

Where the area goes, for nmos_row_w4_l1_nf4_d0 (6.90 x 5.675 um):

- Across the row, five contacted columns of 290 nm and four gates of 1 um give 5.45 um of diffusion. Each side adds 370 nm of diffusion to tap (diff/tap.15b), 170 nm of tap and 185 nm of thick-oxide marker.
- Up the row, 4 um of W, 370 nm of diffusion to tap below, and 595 nm above for the gate contact (190 nm to the diffusion by licon.14, 170 nm of licon, 235 nm to the p-tap by licon.9 + psdm.5a). Each side adds 170 nm of tap and 185 nm of marker.

Three places were looked at.

- The gate contact head costs 225 nm more than the plain diffusion-to-tap spacing, 1.55 um2 on this row. Each of its three terms is at its rule's least, and the kit's generator puts a head on both sides, so it was left as it is.
- The marker lies 185 nm past the tap, as Magic's GDS output grows it. Magic's own spacing of LV to MV diffusion (360 nm, diff/tap.23 + diff/tap.22) implies 180 nm for the enclosure of a tap by HVI, so 5 nm a side could go (0.13 um2). We keep the 185 nm that Magic writes.
- The ring bars were 290 nm wide, with 60 nm of tap on each side of their licons. They are now one licon wide, with met1 of 230 nm over them, as the guard-ring notes above describe. That takes 120 nm off each side, 3.1 um2 on this row, and is where the goal was met.

The first drawing of the rows without dummies (290 nm bars, drawn at commit cd271f9 and measured by gdstk) gave 42.23 um2 for NMOS and 44.14 um2 for PMOS, 0.895 and 0.850 of the kit's cells. The second drawing is in the table.

The rows with dummies have six gates where the kit's cell has four, and the two dummies cost 2 x 1.29 um x 5.675 um = 14.6 um2 on the NMOS row. Even with no gate contact head the NMOS row would be 9.48 um x 5.45 um = 51.7 um2, above the 42.46 um2 that its goal allows, so that goal is out of reach for a ring and dummies at the kit's spacings. Three NMOS drawings have been made (57.06 um2, which failed licon.9 + psdm.5a, then 57.49 um2 and 53.80 um2), and two PMOS drawings (59.89 um2 and 56.22 um2). Both goals stay on signoff/pending with their best figures.

Matched groups
--------------

The pair, the mirror and the cascode stack are drawn by one routine, ``matched_group`` in saktile/primitives/group.py, from rows of the group row template. A group row names the net of every diffusion column and every gate, so that one diffusion can carry both sides of a pair or every device of a stack.

- Every column takes one via1 to the met2 track of its net. The tracks run over the diffusion at a pitch of 420 nm, which leaves room for the 280 nm met2 pad under a via2 (via2.4) beside a neighbouring track (met2.2).
- A pair draws a shield track on ``s`` below and above each group of its tracks: ``s``, ``da``, ``db``, ``s`` over the diffusion and ``s``, ``ga``, ``gb``, ``s`` above the gates, so that each side lies between a shield and the other side. Every source column takes a via1 on both source tracks. Odd rows swap the two sides' tracks (``db`` below ``da``, ``gb`` below ``ga``). Why, and what it costs, is under Balance of a pair's sides below.
- Every active gate has its own contact and a met1 stub of 290 nm up to the gate tracks above the row. Each stub runs to the topmost gate track, and each track spans the whole row, so the two sides of a pair see the same wire lengths and the same count of contacts. The area report lists that wiring for every net, and a test holds ``da`` equal to ``db`` and ``ga`` equal to ``gb``.
- The lowest gate track sits 130 nm above the bottom of the gate contact, so that its via1 keeps 85 nm of met1 below it (via.5a) and a stub with one track meets the met1 area rule (met1.6).
- Rows are stacked upwards at the least height that keeps each layer's spacing to the row below. HVNTM keeps its 700 nm (hvntm.2) as well, because Magic grows its own HVNTM around every n diffusion whatever the GDS holds. The ring's thick-oxide marker covers every row.
- Every diffusion must lie within 15 um of a tap (LU.2 for n diffusion, LU.3 for p). Where the ring alone would leave a row beyond that reach, a tap bar of the ring's kind is drawn across the ring between each two rows, at the ring's clearances on both sides, and it merges with the ring's side bars. A row that is beyond reach even between two bars (one finger wider than about 28 um) is refused with an error, by the row generator too.
- A net with more than one track (a net of several rows, or the mirror's gate and input drain) is joined by a met3 strap with one via2 on each of its tracks. The straps of a pair are placed in the order ``ga``, ``da``, ``s``, ``db``, ``gb`` about the middle of the rows, so the two sides' straps are mirror images. Because odd rows swap the sides' tracks, the lowest and highest track of ``da`` need not be level with those of ``db``; each strap of a pair therefore runs from the lowest track of either side to the highest, and the two sides keep the same met3 length.

The unit of the pair and the mirror is two fingers, source, gate, drain, gate, source, so neighbouring units share their sources and every drain sits inside its unit. The interdigitated pair is one row ABBA. The common-centroid pair is ABBA over BAAB, and each row's two sides share one centroid. A PMOS pair sits in its own n-well. The well's n-tap ring is tied to the common source by a via1 from the lowest source track down to the left ring bar, on a met1 pad that grows outwards from the bar, so it comes no nearer to the devices than the bar does.

The mirror is one row, OOOROOO, so the reference unit sits at the centroid of the six output units. Its gates are on ``din``, and the gate track is joined to the input drain track by a met3 strap. The cascode stack runs s, M1, x1, M2, d, M2, x1, M1, s, so the inner node and the drain each share one column between two fingers. The inner node is a port, for a folded stage that feeds it.

Every end of every row has one dummy, with its gate and both its columns on the row's source, so that LVS drops it as a shorted device.

Signed-off groups
~~~~~~~~~~~~~~~~~

All five groups use fingers of W = 4 um and L = 1 um, and pass DRC, LVS and extraction in ``signoff run signoff/primitives.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arrangement
     - Fingers a side or device
   * - pmos_pair_cc
     - four rows, ABBAABBAABBAABBAABBAABBA over BAABBAABBAABBAABBAABBAAB, twice
     - 96
   * - nmos_pair_id
     - one row ABBA
     - 4
   * - nmos_mirror_6to1
     - one row OOOROOO
     - 2 (reference), 12 (output)
   * - nmos_cascode, pmos_cascode
     - one row s M1 x1 M2 d M2 x1 M1 s
     - 2

The size of the common-centroid pair is set by the specification's pair offset row, a sigma of at most 1.0 mV over the fixed-seed Monte Carlo of 30 samples. The kit's threshold mismatch for the thick-oxide PMOS is about 12 mV um for one device, so the sigma of the difference is about 8.5 mV over the square root of the fingers a side (each finger 4 um2). The runs gave:

.. list-table::
   :header-rows: 1

   * - Fingers a side
     - Offset sigma, 30 samples (mV)
     - Run
   * - 8
     - 3.14
     - the pair bench on the drawn cell, ``signoff run --only spec`` on a copy of the tree before commit 5b10903, C extraction
   * - 16
     - 2.45
     - the pair bench on a schematic stand-in, ``signoff sim --schematic --samples 30``
   * - 96
     - 0.93
     - the pair bench on the signed-off cell, RC extraction, ``make check`` at commit 5b10903
   * - 96
     - 0.87
     - the same, drawn with the source tracks of drawing 4 (Balance of a pair's sides), clean-clone CI run of the merge at commit df5c201

The 96-finger pair takes 1632 um2 with its shield tracks, 1410 um2 without them. With no mismatch the same bench reads an offset of 0.15 to 0.19 uV at the three corners (``signoff sim signoff/primitives.toml pair --samples 0``), so the wiring of the two sides adds no offset of its own.

The mirror and the pair are extracted with wire resistance (``parasitics = "rc"``), because a mirror's error at equal drain voltages comes from the resistance of its source and drain wiring. With capacitance alone the mirror bench read 2e-10 %, which says only that the units are drawn alike. With wire resistance the clean-clone CI run at commit 5b10903 gave a mirror error of 0.028 % at ff_hot_3v6, 0.032 % at tt and 0.038 % at ss_cold_3v0, against the specification's 1 %.

Balance of a pair's sides
~~~~~~~~~~~~~~~~~~~~~~~~~

Until this change every row of a pair put its tracks in one order, ``da``, ``s``, ``db`` over the diffusion and ``ga``, ``gb`` above the gates, so each side always lay next to the same neighbours: ``db`` next to ``ga``, ``ga`` right over the gate contacts and poly heads of the other side, and ``gb`` beside the ring's top bar or the next row's lowest track. The aim is the capacitance of each side, summed over all its extracted pieces by ``net_capacitance_ff`` in saktile/measure.py, within 0.3 % of the other side's, as ``signoff extract`` gives it for both signed-off pairs. tests/test_pair_balance.py holds it.

Four drawings were measured, each by one run of ``signoff extract`` on both pairs; the fourth is kept. Figures are in fF, each side summed over every capacitor that touches it, with the relative difference over the mean:

.. list-table::
   :header-rows: 1

   * - Drawing
     - Cell
     - ``da`` / ``db``
     - Apart
     - ``ga`` / ``gb``
     - Apart
   * - before: one order in every row
     - pmos_pair_cc
     - 105.19 / 106.43
     - 1.17 %
     - 130.85 / 133.90
     - 2.30 %
   * -
     - nmos_pair_id
     - 4.488 / 4.494
     - 0.13 %
     - 5.416 / 5.560
     - 2.64 %
   * - 1: odd rows swap the order
     - pmos_pair_cc
     - 105.15 / 106.68
     - 1.45 %
     - 133.22 / 131.87
     - 1.02 %
   * -
     - nmos_pair_id
     - unchanged, one row
     -
     -
     -
   * - 2: shields on ``s``, odd rows swap
     - pmos_pair_cc
     - 126.24 / 126.27
     - 0.023 %
     - 160.40 / 160.33
     - 0.049 %
   * -
     - nmos_pair_id
     - 5.495 / 5.506
     - 0.20 %
     - 6.675 / 6.633
     - 0.62 %
   * - 3: as 2, with ``s`` also between ``da`` and ``db`` and a met1 stub on every dummy gate
     - pmos_pair_cc
     - 128.33 / 128.33
     - 0.004 %
     - 160.90 / 160.83
     - 0.049 %
   * -
     - nmos_pair_id
     - 5.579 / 5.588
     - 0.16 %
     - 6.723 / 6.653
     - 1.05 %
   * - 4: as 2, with ``s`` also between ``da`` and ``db`` (kept)
     - pmos_pair_cc
     - 128.32 / 128.33
     - 0.004 %
     - 160.85 / 160.77
     - 0.050 %
   * -
     - nmos_pair_id
     - 5.578 / 5.587
     - 0.16 %
     - 6.696 / 6.653
     - 0.65 %

The swap alone moved the imbalance rather than removing it. Each row's own tracks now balance those of the next row, but the rows still meet each other and the ring unevenly. Two of the three boundaries between rows put ``gb`` over ``db`` and one puts ``ga`` over ``da``, and ``db`` to ``gb`` rose from 24.6 to 28.0 fF where ``da`` to ``ga`` rose from 24.3 to 26.1 fF. The top row's upper gate track is now ``ga``, which took over the coupling past the ring: ``ga`` to the substrate 2.84 fF, ``gb`` 0.89 fF, the reverse of before.

The shields remove those neighbours. The ring, the next row and the gate contacts now face a source track, each drain track lies between two source tracks, and the two gate tracks are mirror images of each other, the stubs included: they run up to the upper shield and end as far past it as they start below the lower one. pmos_pair_cc meets the aim with a wide margin. nmos_pair_id's gates do not. Drawn the same way, one row BAAB reads ``ga`` less than ``gb`` by 0.078 fF where ABBA reads it more by 0.042 fF, so the units at the two ends of the row gain 0.060 fF, mostly towards the ring, and the lower gate track loses 0.018 fF. In one row ABBA the A gates stand at both ends, and no order of the tracks can move them. Drawing 3 tried to hide the ends behind met1 stubs on the dummy gates: the gates' coupling to the ring fell, but their coupling to the dummies' stubs, which are on ``s``, rose by more. The test of nmos_pair_id's gates stays as an expected failure with the figures of drawing 4. A one-row pattern with one end unit of each side, such as ABBABAAB, would remove the cause, but it is another cell than the interdigitated pair of four units, and it was not drawn.

The shields cost area and capacitance. Each row grows by the two gate-side shields, 840 nm; the three source tracks over the diffusion fit over W = 4 um. pmos_pair_cc grows from 1410 to 1632 um2 and nmos_pair_id from 90.0 to 102.3 um2. Each side's total rises by about a fifth (``ga`` from 131 to 161 fF on pmos_pair_cc). In drawing 2 the drain tracks were neighbours and ``da`` to ``db`` rose from 6.4 to 33.1 fF; with a source track between them (drawing 4) it is 4.9 fF, ``ga`` to ``gb`` falls from 52.0 to 45.5 fF, and each drain's coupling to the other side's gate from about 9 to 1.5 fF, all below the drawing before these changes.

Benches
~~~~~~~

The mirror bench feeds 20 uA into the diode-connected reference (10 uA a finger, VGS about 1.0 V at tt and 1.08 V at ss_cold_3v0), and an ideal follower holds the output drain at the reference's drain voltage. The error is the output current against six times the input. The pair bench connects each side as a diode, draws 60 uA from each drain and reads the difference of the two gate voltages. Both benches live in benches/primitives and are tested against a hand calculation, the mirror against one unit simulated alone at the bench's gate voltage, and the pair against a single finger of L = 1.2 um beside one of L = 1 um.

Size sweep
~~~~~~~~~~

Beyond the signed-off cells, ``python scripts/sweep.py groups`` draws every group shape (interdigitated and common-centroid pairs, a pair of four rows, 2:1 and 6:1 mirrors, a stack of two and one of three devices in two units) for both kinds at the four corners of W (0.42 and 20 um) and L (0.5 and 20 um), and 30 random sizes of seed 2026 with one or two dummies. Its first run found two problems, both mended as described above. Magic flagged HVNTM spacing in a common-centroid pair of W = 3.355 um, and LU.2 and LU.3 in pairs of two rows of W = 20 um and of four rows from W = 6.69 um (L = 17.4 um). After the two changes, all 86 cells passed ``signoff run build/sweep_groups/sweep.toml --only drc,lvs`` and the ring and dummy check. The sweep is run outside CI. With the pairs' source tracks of drawing 4 (Balance of a pair's sides), all 96 cells that the sweep now draws passed both again, in one run.

Ring and dummy check
~~~~~~~~~~~~~~~~~~~~

The check traces each end gate's net through poly, licon, li and the metals up to met3 with klayout.db's netlist extraction. A gate counts as a dummy only when it is on one net with both diffusion pieces beside it. A gate tied to one of its pieces alone is not enough, because a diode-connected device, such as a mirror's reference unit placed at the end of a row, would then pass as a dummy. The tests draw that case at each end and expect a failure. A ring encloses what lies inside its tap's outer edge, so a ring with tap bars across it encloses the gates of every row between them, while a gap in the ring opens the row beside it.

The faults ring_deleted (the 6:1 mirror drawn without its ring) and dummies_deleted (the upper row of each common-centroid pair drawn without dummies) are patches in tests/faults. signoff plants each in a copy of the tree, rebuilds it with ``make`` and expects ``make rings`` to fail and name the group. A mirror family is analysed once and reported member by member: a member fails when the family's ring is missing or open, when one of its own gates lies outside the closed ring (the check attributes each layout gate to the description's device in the same row and place), or when a row that holds one of its devices lacks an end dummy. Its faults are in the amplifier's sub-cells (Sub-cells, Groups and rings).

Unit arrays and split groups
----------------------------

Several mirrors of the amplifier reach across its sub-cells, so their members cannot share one cell and one ring. The unit array is the output member of such a mirror: a row of two-finger units (source, gate, drain, gate, source) drawn by ``matched_group`` from the same group row as the mirror, with a gate track ``g`` that the block feeds from outside, a dummy at each end and its own ring. Any count from one is drawn, because the output-stage CMFB tail must be cut to a single unit by its fault. With ``diode`` its gate track is joined to its drain track by a met3 strap, as in the mirror, and it serves as the reference member.

A split group names its members in the circuit description, each with its cell and role, and the ring and dummy check finds each member's cell by name anywhere below the cell that holds the description. The GDS therefore keeps a placed member as a cell reference, where export.py flattened every placement before. ``split_mirror`` draws the signed-off example: nmos_mirror_6to1_split_ref (one diode-connected unit) and nmos_mirror_6to1_split_out (six units), 2 um apart so that their thick-oxide markers and wells keep the spacing of two separate wells. Both members have the same row, so their tracks line up, and din and s run straight across on met2 from one member's track to the other's. The rings are joined on met1 along their bottom bars.

The faults split_output_ring_deleted and split_reference_dummies_deleted are patches in tests/faults that draw the output member without its ring and the reference member without its dummies. signoff plants each in a copy, rebuilds it and expects ``make rings`` to fail and name the member. A member drawn without its ring still builds, since the join of the rings then ends at the member's edge, so the fault reaches the ring check instead of stopping the build.

``python scripts/sweep.py arrays`` draws arrays of one, two, four and seven units of both kinds at the four corners of W (0.42 and 20 um) and L (0.5 and 20 um), a split 3:1 mirror of each kind at the same corners, and 30 random sizes of seed 2026 with 1 to 9 units, one or two dummies, and 4 of them diode-connected. All 70 cells passed ``signoff run build/sweep_arrays/sweep.toml --only drc,lvs`` and the ring and dummy check in one run outside CI.

Junction capacitance
--------------------

Every transistor in the netlists carries the AD, AS, PD and PS of its drawn diffusion, so schematic figures include the junction capacitance that extraction will find. A contacted column is 0.29 um wide and W tall. An inner column is shared equally by the two gates beside it and an end column belongs to its one gate, and the perimeter runs round the whole column, the gate edges included. This is how Magic shares them too: extraction of nmos_row_w4_l1_nf4, pmos_row_w2p5_l4_nf3 and nmos_row_w4_l1_nf4_d0 gives every active finger the same four figures as ours and the drain net the same sums (tests/test_junctions.py, which also checks an odd and an even row against hand figures).

Magic differs on a dummy whose every terminal is on the source. It writes the whole source node's area and perimeter on one such dummy and nothing on another, so its source net reads more than the drawn diffusion (9.86 um2 against 5.80 um2 for nmos_row_w4_l1_nf4). That net is a supply or a common source, and the netlists keep the drawn figure.

Passive arrays
--------------

The compensation capacitor Cc, the zero-nulling resistor Rz and the output stage's common-mode sense are three cells drawn by the capacitor and resistor generators, and signed off in ``signoff run signoff/primitives.toml`` with DRC, LVS and extraction like the transistor cells. Their values come from two benches on the extracted cells, benches/primitives/capacitor.sp and resistor.sp, and tests/test_passives.py holds each value to a hand figure from the drawn geometry within 5%. A missing unit of the twelve in Cc is 8% and a factor of two is 50%, so either fails; three hand-written netlists in tests/cases/passives show that they do.

MiM units
~~~~~~~~~

A unit is a square capm on the shared met3 bottom plate, which reaches 140 nm past it (capm.3), with units 0.84 um apart (capm.2a). One plate under the whole array has no 1.2 um spacing between plates to keep (capm.2b). The top plates are joined on met4 through a 2 um pad of 25 via3 at each unit's centre, one strap along each row and one up the left. A met4 sheet over the plates would be the kit generator's way, but Magic counts met4 over a capm, and the fringe of its edges, as met4 to met3 capacitance, although the capm between them is at the top plate's potential. ``signoff extract`` of one 10 um unit read 9.2 fF of that under a sheet (4.5% of the unit), 8.7 fF under a ladder of six met4 fingers, and 0.85 fF under the pad. The first two drawings were tried during this work and not kept. The bottom plate's pin is a 1 um met3 strip along the left edge.

With ``dummy_ring=True`` every site round the active units, and every empty site of a part-filled last row, holds a dummy unit whose pad runs out over the gap on its outer side to a via3 on the bottom plate, so its two plates are one net and LVS drops it. The top plate then leaves by a met4 strap up the gap left of the first active column, which the dummies' pads keep clear of.

Strips
~~~~~~

A strip is res_high_po poly of one of the five widths that the kit models, with a 2.16 um head at each end (licon.1c + li.5) holding one 0.19 x 2.0 um contact slot under li and six mcons to a met1 pad. The body marker (66/13) is drawn at the model's length l and reaches 80 nm into each head, as Magic writes it, so Magic extracts the drawn l: the extracted netlists carry l = 7.07 and 29.185. Strips sit 0.21 um apart (poly.2, between precision resistors), closer than the 0.48 um of the kit's generator, under one RPM, NPC and PSDM. The p-tap ring keeps 0.48 um from the poly (poly.9), and one PSDM covers the ring and all inside it, because the strips' implant and the ring's would otherwise lie 0.25 um apart, under psdm.1. The dummy strips at each end are shorted on met1 to the ring's nearer side.

``python scripts/sweep.py passives`` draws 60 cells of seed 2026 outside CI: MiM arrays of 2 and 30 um units, one and four units, one and two columns, with and without the dummy ring, every modelled strip width in series and in parallel at l = 0.51 and 40 um, three sense resistors, and 20 random sizes. Its first run failed Magic's P+ poly.1a on every strip of l = 0.5 um, the least length of the kit's generator, because Magic takes the body as the marker less 80 nm at each head; the generator now refuses l under 0.51 um, and all 60 cells pass ``signoff run build/sweep_passives/sweep.toml --only drc,lvs``.

Kit figures
~~~~~~~~~~~

signoff simulates the kit's combined models (libs.tech/combined), and the hand figures use them too. Measured here at tt and 27 C with no DC across the device:

.. list-table::
   :header-rows: 1

   * - Device
     - Figure
     - Where it was measured
   * - cap_mim_m3_1, 10 um square
     - 206.05 fF, 2.06 fF/um2: the model is 2.00 fF/um2 over the plate grown by 0.15 um, which is 0.15 fF per um of perimeter
     - ``test_hand_mim_figure_is_the_measured_2p06_for_a_10_um_square``
   * - res_high_po_0p35
     - 348 Ohm a square of body and 0.96 kOhm for both ends, fitted from strips of 10 and 40 um
     - the ``strip`` fixture of tests/test_passives.py, held by ``test_strip_figures_are_those_of_the_design_notes``

The architecture's 358 Ohm a square for res_high_po_0p35 has the ends lumped in, which holds near l = 34 um. It reads the 29 um sense strips 0.5% low, but Rz's 7 um strips, whose ends are 12% of each, 9.6% low. That test case stays in as a listed miss (xfail, strict). The ngspice folder's library (libs.tech/ngspice) models res_high_po_0p35 by its own legacy subcircuit, which reads 8 to 10% above the combined one for strips of 10 to 40 um (389 Ohm a square and 0.72 kOhm of ends, from a deck run once during this work and not kept), so the passive tests load the combined library's tt section and not the one that the transistor bench tests load.

Cells
~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Drawn
     - Hand figure
     - Extracted, tt
   * - cc_array
     - twelve 10 um units in three rows of four, no dummies
     - 12 x 206.05 fF = 2.473 pF
     - 2.498 pF (+1.0%)
   * - rz_array
     - four 0.35 x 7.07 um strips in parallel
     - (0.96 kOhm + 20.2 squares x 348 Ohm) / 4 = 1.999 kOhm, with the fitted figures unrounded
     - 1.999 kOhm
   * - cm_sense_resistor
     - ten 0.35 x 29.185 um strips a side in series, 7 um MiM unit across each side
     - 10 x (0.96 kOhm + 83.4 squares x 348 Ohm) = 300.0 kOhm; 102.2 fF
     - 300.0 kOhm; 101.5 fF a side (-0.7%)

The extracted figures are those of the clean-clone CI run at commit ecc5b77, and the sense resistor's those of the run at commit d6f0de1, after its lead capacitors were placed side by side with their plates facing (101.47 fF a side; 101.6 and 101.7 fF in the first drawing, 101.5 with the plates reaching outwards). The strips' values agree so closely because Magic extracts the drawn count and length and the bench simulates the same model. What they leave out is the met1 of the heads and joins: the passive cells are extracted with capacitance only, since Magic's resistance extraction can fail on cells with no MOS, and a few ohms of met1 are below the figures' resolution. The capacitor bench reads the current that the bottom plate takes, and the lead capacitor the current that reaches cm, so neither counts what the plates and strips couple to the substrate.

Cc is 2.5 pF, as the architecture asks, and Rz 2.0 kOhm. The common-mode sense is 300 kOhm a side, so a full 4 V differential swing draws 3.3 uA through it, and its 0.10 pF lead capacitor puts the zero at 5.2 MHz, with each output loaded by 5% of the bench's 2 pF. The sizing code (Sizing below) keeps the sense and its lead capacitor and sets Cc at 13 units and Rz at four strips of 5.175 um; the generators take any count and size, and these three cells stay as signed-off examples.

The sense cell places its two capacitors below the ring as mirror images about the cm tap, side by side with their plates facing across the cm landing, which sits on met3 straight under the cm tap, 1.34 um from either capm (capm.11) and so 1.2 um from either bottom plate (capm.2b). Each capacitor's pin strip lies on its outer side, and a met2 jog below the ring takes the outp and outn taps out to them. The bottom plates are on outp and outn, so the high-impedance cm node carries only the top plates. The pair of capacitors is as narrow as capm.11 allows whatever the strips' width, so any even count of strips a side is drawn. The first two drawings placed each capacitor with its pin strip under the tap it serves: the first with both plates reaching right and cm across to a landing beside outn's strip, the second as mirror images with the plates reaching outwards, which extracted outp and outn equal to the last attofarad but made the cell 26.2 um wide for 13 um of strips. The third drawing, with the plates facing, is 19.3 um wide and 828 um2 in place of 1,121.

Bad input
---------

Every generator checks what it is given in saktile/tech/parameters.py before it draws a shape, so that a wrong value is refused at once with a message that names it. The bounds are ours, chosen so that no check stops a cell that a die could hold: at most 10,000 of any count, and devices spanning at most 2 mm on a side. The span is worked out from the parameters alone (a row's diffusion is (gates + 1) x 0.29 um + gates x L), so a refusal costs no drawing. A row of 2500 fingers at L = 0.5 um, just inside the bound, took 8.7 s to draw in one run on this machine, most of it in laygo2's rectangles; a cell at the count bound would take longer still, so the tests show each case just inside a bound to pass every check by swapping the generator's drawing for an exception, and draw each generator once at an ordinary size.

A probe script, run once on this machine and not committed, called the generators with the values that the review listed (W = "4", None, [4] and True; nf, units, devices and ratio of 2**40; a strip of l = 1e6 um) and with others of our choosing (negative and huge W, numpy integers, a float and a numpy boolean as a finger count, a pair pattern of a million rows and one of a row of two million units, a dummy_ring of 1). Each was refused by a ParameterError that named the parameter, the slowest in 16 ms (the pattern row of two million units, which is read once).

The templates were split by family in the same change: saktile/tech/templates/transistors.py (the row of one device, the group row and the tap bar), passives.py (MiM unit and strip), vias.py, and shapes.py for what they share. ``python scripts/same_shapes.py OLD NEW`` compares two folders of GDS shape by shape (every polygon and label of each flattened top cell, each as often). It found the 25 cells of ``make`` equal to those built at commit 79b65a8, and the 264 cells of the three fixed-seed sweeps of scripts/sweep.py (rows, groups, passives) equal to the same sweeps drawn by the code of that commit; the netlists of both were equal too.

Operating-point tables
----------------------

The sizing code reads the thick-oxide devices from tables of ngspice operating points rather than from hand figures, so that every corner and every size is worked out the same way. ``make lookup`` runs saktile/sizing/sweep.py, which writes one deck for each device, process and temperature (30 decks) and one for the passives at each passive corner and temperature (9 decks), runs them two at a time with one ngspice thread each, each in its own folder under build/lookup/runs, and writes data/lookup/. Each deck loads the section of the kit's combined library that signoff loads, with the resistor and capacitor parameters of the low or high corner swapped in the way signoff swaps them.

Each transistor deck holds one finger of W = 4 um for each length, all on the same four nodes, and runs one DC sweep of VGS for each VSB and VDS of the grid. The capacitances are read during the sweep, and at the one point tried they agree with those of an ``op`` to the table's four digits.

.. list-table::
   :header-rows: 1

   * - Axis
     - Grid points
   * - L (um)
     - 0.5, 1, 2, 4
   * - VSB (V)
     - 0, 0.4, 0.8, 1.2
   * - VDS (V)
     - 0.15, 0.3, 0.45, 0.65, 1, 1.5, 2.2, 3.3
   * - VGS (V)
     - 0.5 to 2.5 in steps of 50 mV

Every figure is per um of W, and a PMOS is given in magnitudes (VSG, VSD, VBS). The columns are the drain current (uA/um), gm/ID, gds/ID, gmb/ID, the gate capacitances cgg, cgs and cgd (fF/um, overlaps included, so cgg is the whole capacitance that an AC gate current reads), VDSAT and VTH. Each of the 30 tables holds 5248 rows, and all 31 files take 12 MB.

passives.tsv holds the body resistance per square and the two ends of each modelled strip width, fitted from strips of 10 and 40 um, and the area and perimeter capacitance of cap_mim_m3_1, fitted from squares of 5 and 20 um. It covers every process as well as every passive corner, because the strip's model takes its width from the process's poly CD (``sw_polycd``). The first tables held the passives at tt alone, and the threshold reference then read 3.4% under ngspice at ss, -40 C and 3.0 V.

.. list-table::
   :header-rows: 1

   * - res_high_po_0p35 at 27 C, body (Ohm a square)
     - low
     - typ
     - high
   * - tt, sf, fs
     - 296.8
     - 348.2
     - 396.4
   * - ss
     - 287.1
     - 336.9
     - 383.5
   * - ff
     - 307.2
     - 360.4
     - 410.3

cap_mim_m3_1 gives 1.780, 2.000 and 2.229 fF/um2 of area at the low, typical and high corner, at every process and temperature.

saktile/sizing/lookup.py reads a table and interpolates it. Lengths are never interpolated, because the models change bin at 1, 2 and 4 um, so a length off the grid is refused. Along VGS and VDS the look-up is cubic through the four nearest points. Along VSB it takes the curves at equal VGS - VTH, because the body mostly shifts the threshold, and in weak inversion the current depends on that shift exponentially. Interpolating at equal VGS instead read the current up to 8% off at VSB = 0.2 V. A point outside the grid is refused with the axis and the range, and so is a VGS whose shifted points leave the table, which happens only within about 0.1 V of the VGS range's ends. A missing table, a cut short or garbled one, a value that is not a number and a wrong header each fail with the file and the fault.

``python scripts/lookup_accuracy.py`` compares the look-up with ngspice operating points at random points between the grid's points (outside CI). With seed 1 over 196 points of both devices at tt, ss and sf, the greatest errors were 0.91% on ID and 0.78% on gm/ID. With seed 2 over 491 points at all five processes they were 1.88% on ID and 2.28% on gm/ID, both in the triode region (VDS 0.2 V below a VDSAT near 0.3 V, and VGS 1.95 V at VDS 0.76 V). tests/test_sizing.py holds one point between the grid's points at tt and sf for both devices within 2% on ID, gm and the gate capacitance, the last against the gate's AC current.

``make`` writes the tables again into build/lookup, and the ``[[rebuilt]]`` entries of signoff/amplifier.toml hold the committed ones equal to them. The sweeps take about 10 s on two cores.

Sizing
------

``make sizing`` runs saktile/sizing, which turns a short list of design choices into every device size of the amplifier, works out the operating point at each corner from the tables, asserts the bounds below and writes design/amplifier.toml. The choices (currents, lengths, the cascodes' headroom, the unity-gain aim) sit at the top of saktile/sizing/design.py and nowhere else. Every finger is 4 um wide and every mirror is built of two-finger units, so a ratio is a count of units and no mirror mixes model bins.

Circuit
~~~~~~~

The netlist will be built from design/amplifier.toml. Its nets and devices are named here as the sizing code names them.

- Bias. mn_ref's VGS sits across r_ref (rtop to vss), mn_fol carries r_ref's current up from rtop into the diode mp_ref, whose gate is pbias, and mp_core feeds mn_ref. Every PMOS source is a copy of mp_ref. Three legs of 5 uA make the NMOS bias line (diode mn_nbias) and the two cascode gates. Each cascode gate is a diode at the cascode's own density whose source sits on a strip resistor (r_ncas, r_pcas), so the resistor's drop is what the cascode leaves across the sink or source below it: 0.4 V for the folding sinks and 0.8 V for the branch sources at tt. The drop is the reference current times a strip of the same material as r_ref, so it follows the NMOS threshold and not the resistor corner.
- Start-up. r_su pulls su down, and mp_su_inject then lifts refd, the follower's gate, until the bias runs and mp_su_sense, a copy of mp_ref, holds su at vdd. The first drawing pulled pbias down from su instead. ngspice found a second state of that circuit at fs, -40 C and 3.6 V, with pbias held at 0.9 V, mn_fol in triode and rtop too low to switch the start-up off, so it was redrawn. The leg draws 3 uA once started.
- Stage 1. The tail mp_tail feeds the input pair mp_in, 96 fingers a side in its own well. The NMOS folding sinks are a fixed part on nbias (mn_sink) and a part on cm1 (mn_trim) that the stage 1 loop sets, each half of the sink. The branches run up through mn_ncasc and mp_pcasc to the sources mp_src.
- Stage 1 loop. Two PMOS pairs compare o1p and o1n with vrep, the VGS of mn_rep, a replica of the output NMOS fed by mp_rep_src. The replica sides feed the diode mn_cm1, which sets mn_trim. A rising o1 common mode moves current to the replica sides and pulls o1 back down. The ratio of mn_trim to mn_cm1 is the smallest within 1% of the trimmed current over one loop tail at tt, so the pair is balanced there and o1 sits at vrep.
- Stage 2. mn_out on each side, gate on o1, with the load mp_load on cm2. Rz and Cc run in series from each output back to o1 on the same side.
- Stage 2 loop. The NMOS pair mn_cm2_pair compares the sense resistor's midpoint with vocm, on the tail mn_cm2_tail of six units. The diode mp_cm2 on the vocm side sets every stage 2 load, so a rising output common mode raises cm2 and the loop is negative.

Model
~~~~~

At each corner the threshold reference is solved first: the current for which mn_ref, fed by mp_core at its own drain voltage, sits at the VGS that r_ref drops. Every mirror then copies its reference at the copy's own VDS, found by repeated substitution with the nodes it sets (the tail node with the input pair, the folding node with the NMOS cascode), so the output conductance of each copy is in its current. The stage 1 loop makes up what the fixed sinks leave of the tail and the branch, and the stage 2 current is the output NMOS at o1 = vrep with its drain at vocm. The resistors and Cc take the corner's process and passive corner from passives.tsv.

The small-signal figures come from the same operating point: gm1 and gm2, the first-stage output with both cascodes, the second loaded by the sense resistor, the second pole gm2 Cc / (C1 C2 + Cc (C1 + C2)), Rz's zero and its own pole, and the folding node's pole. C1 holds the 100 fF of routing that the layout plan allows each first-stage output. The unity-gain frequency is where that transfer function reaches one, and the phase margin is read there. Cc is sized for gm1 / (2 pi Cc) = 50 MHz at tt, and Rz puts the zero on the second pole. The offset figure takes the kit's threshold mismatch (8.2 and 12 mV um) of the pair, the sources, the sinks and the cascodes, referred to the input.

Assertions
~~~~~~~~~~

``make sizing`` prints each of these and writes nothing when one fails. The figures are those of ``make sizing`` in the clean-clone CI run at commit b49a713.

.. list-table::
   :header-rows: 1

   * - Bound
     - Where
     - Figure
   * - supply current at most 0.9 mA
     - fs, -40 C, 3.6 V, low passives
     - 0.826 mA
   * - unity-gain frequency at least 20 MHz (the specification's row)
     - sf, 85 C, 3.0 V, high passives
     - 25.5 MHz
   * - VDS at least VDSAT + 0.1 V across every tail and current source
     - sf and fs, -40 C, 3.0 V, each passive corner, inputs at 1.2 V, outputs at both ends of a 4 V differential swing
     - 0.154 V, least at mn_cm2_tail, fs, low passives
   * - L at least 1 um for the replica and the output NMOS
     - as sized
     - 1 um
   * - stage 2 current within 10% of the replica's times the ratio, with gds at vocm
     - every 3.6 V corner of the specification and the supply crossing
     - 4.1%, greatest at sf, 85 C, 3.6 V
   * - folded branch at least 1.2 times half the tail
     - the 21 corners and both crossings
     - 1.34, least at ff, 85 C, 3.6 V
   * - at least four unit cells in the stage 2 loop tail
     - as sized
     - 6

The branch bound is met with the branch sources at 0.8 V and the tail near 1.3 V, where the tail gains current over its diode and the sources lose it. A design of 1.25 times half the tail with the sources at 0.5 V came out at 1.22 at ff, 85 C, 3.6 V, so the choice is now 1.35 with the sources at 0.8 V. At L = 0.5 um the output NMOS runs 30 to 44% above its replica (the architecture's finding), and a test sizes that design and sees both stage 2 bounds fail.

At tt the sizing expects 574 uA from vdd, gm1 of 848 uS, Cc of 2.68 pF (13 units of 10 um), Rz of 1.53 kOhm, a unity-gain frequency of 49 MHz, a phase margin of 73 degrees and a DC gain of 121 dB. The least phase margin over the 21 corners is 64 degrees at sf, 85 C, 3.0 V. The offset sigma is 1.28 mV, or 3.8 mV at three sigma against the specification's 5 mV. The stage 1 loop tails keep 0.45 V over VDSAT at ss, -40 C, 3.0 V and the stage 2 loop tail 0.21 V; at sf, 85 C, 3.0 V they keep 0.87 and 0.38 V.

Sized operating point
~~~~~~~~~~~~~~~~~~~~~

Each device's current (one instance, uA), gm/ID (1/V) and VDSAT (V) at tt and at the two crossings, from build/report/sizing.rst of ``make`` in the same run. A device of a differential half is given once.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - tt, 27 C, 3.3 V: uA, gm/ID, VDSAT
     - fs, -40 C, 3.6 V, low passives: uA, gm/ID, VDSAT
     - sf, 85 C, 3 V, high passives: uA, gm/ID, VDSAT
   * - mn_ref
     - threshold reference: its VGS sits across r_ref
     - 10.1, 16.8, 0.073
     - 14.4, 19.8, 0.067
     - 7.0, 14.9, 0.076
   * - mp_core
     - feeds the reference NMOS
     - 10.1, 7.3, 0.224
     - 14.4, 7.2, 0.221
     - 7.0, 7.8, 0.216
   * - mn_nbias
     - diode of the NMOS bias line
     - 5.2, 8.1, 0.193
     - 7.5, 8.4, 0.185
     - 3.6, 8.3, 0.189
   * - mn_ncas
     - NMOS cascode gate: diode on r_ncas
     - 5.1, 15.1, 0.100
     - 7.4, 17.1, 0.092
     - 3.5, 13.9, 0.102
   * - mp_pcas
     - PMOS cascode gate: diode on r_pcas
     - 5.2, 11.2, 0.176
     - 7.5, 11.0, 0.171
     - 3.6, 11.5, 0.171
   * - mn_rep
     - replica of the output NMOS: its VGS is o1's common mode
     - 10.4, 11.6, 0.128
     - 15.0, 12.3, 0.119
     - 7.2, 11.2, 0.129
   * - mp_tail
     - stage 1 tail
     - 100.2, 7.3, 0.224
     - 145.1, 7.2, 0.221
     - 68.4, 7.8, 0.216
   * - mp_in
     - input pair, a side, in its own well on the tail
     - 50.1, 16.9, 0.085
     - 72.6, 19.0, 0.079
     - 34.2, 15.3, 0.087
   * - mp_src
     - folded branch source
     - 68.7, 7.3, 0.224
     - 99.3, 7.2, 0.221
     - 47.0, 7.8, 0.216
   * - mp_pcasc
     - PMOS cascode
     - 68.7, 11.5, 0.171
     - 99.3, 11.4, 0.167
     - 47.0, 11.9, 0.166
   * - mn_ncasc
     - NMOS cascode
     - 68.7, 15.2, 0.100
     - 99.3, 17.2, 0.092
     - 47.0, 14.0, 0.102
   * - mn_sink
     - folding sink, fixed part
     - 61.5, 8.1, 0.193
     - 88.7, 8.4, 0.185
     - 42.0, 8.2, 0.189
   * - mn_trim
     - folding sink, part set by the stage 1 loop
     - 57.3, 14.0, 0.100
     - 83.2, 15.6, 0.093
     - 39.2, 13.1, 0.101
   * - mp_cm1_tail
     - stage 1 loop tail, one a pair
     - 10.0, 7.3, 0.224
     - 14.4, 7.2, 0.221
     - 6.9, 7.8, 0.216
   * - mp_cm1_ref
     - stage 1 loop pair, replica side
     - 5.0, 11.2, 0.159
     - 7.2, 11.2, 0.152
     - 3.4, 11.4, 0.156
   * - mn_cm1
     - diode of the trimmed sinks, fed by the replica side
     - 10.2, 14.0, 0.100
     - 14.7, 15.6, 0.093
     - 7.0, 13.1, 0.101
   * - mn_out
     - output NMOS
     - 118.0, 11.5, 0.128
     - 169.4, 12.3, 0.119
     - 81.6, 11.2, 0.129
   * - mp_load
     - stage 2 load
     - 118.0, 7.0, 0.230
     - 169.4, 7.0, 0.227
     - 81.6, 7.5, 0.222
   * - mp_cm2
     - diode of the stage 2 loads, vocm side
     - 15.8, 7.1, 0.230
     - 22.7, 7.0, 0.227
     - 11.0, 7.6, 0.222
   * - mn_cm2_tail
     - stage 2 loop tail
     - 30.9, 8.1, 0.193
     - 44.5, 8.4, 0.185
     - 21.3, 8.3, 0.189
   * - mn_cm2_pair
     - stage 2 loop pair, a side (sense, vocm)
     - 15.5, 15.3, 0.101
     - 22.3, 17.2, 0.092
     - 10.7, 14.2, 0.104

What it leaves out
~~~~~~~~~~~~~~~~~~

- The tables hold no junction capacitance, so the sizing's C1, C2 and folding node's capacitance are gates and overlaps only. The netlists carry AD, AS, PD and PS (Junction capacitance).
- The common-mode loops' gains and margins are not modelled, nor the offset that a loop leaves where its pair runs unbalanced. The model holds o1 at vrep. The trim mirror is therefore sized so that the stage 1 loop's pair is balanced at tt (its replica sides carry 10.1 uA of their 20 uA), and the stage 2 loop's vocm side carries 15.8 uA of its 31 uA.
- The expected supply current and stage 2 current are compared with the amplifier's netlist in tests/test_amplifier.py (The amplifier at transistor level). Two tests in tests/test_sizing.py compare the threshold reference with its start-up and the stage 1 tail copying it with ngspice, at fs, -40 C, 3.6 V with the low passives and at ss, -40 C, 3.0 V, within 1%. A one-off run of the reference and start-up alone at all 21 corners and both crossings, by ``op`` and by a 10 us supply ramp, landed on the model's current within 0.2% every time.

The amplifier at transistor level
---------------------------------

saktile/blocks/amplifier.py reads design/amplifier.toml and builds the amplifier's circuit description from the generators' circuit parts: every device is a unit array, a member of a mirror family, a pair, a resistor, a MiM array or the sense resistor, named ``amp_`` and the device's name in the design file (a family ``amp_`` and its sub-cell and gate line, as amp_stage1_pbias). ``make`` writes netlists/amplifier.spice from it, a subcircuit for each cell and sub-cell, each written once before it is placed. A ratio is a count of repeated unit instances, and no subcircuit of ours carries m=. Every array and every family carries its end dummies, a family's in its own subcircuit beside its members', and every transistor carries its junction areas.

.. list-table::
   :header-rows: 1

   * - Sub-cell
     - Ports
     - Contents
   * - bias
     - vdd vss pbias nbias ncas pcas
     - the threshold reference (mn_ref, mn_fol, mp_ref, mp_core, r_ref between rtop and vss), the start-up (mp_su_inject, a one-unit array with its own ring like every device of the block, mp_su_sense, r_su) and the three bias legs; mp_ref with every PMOS source of the sub-cell is one family, mn_nbias with mn_leg_pcas another
   * - stage1
     - inp inn o1p o1n pbias pcas ncas nbias cm1 vdd vss
     - the tail, the input pair (the signed-off common-centroid pair, its well on the tail), and on each side the branch source, both cascodes, the fixed sink and the trimmed sink; the tail with both branch sources, both fixed sinks and both trimmed sinks are three families
   * - cmfb1
     - o1p o1n cm1 pbias vdd vss
     - the replica and its source, a PMOS pair on its own tail for each side, and the diodes mn_cm1 and mn_cm1_load; the replica's source and both tails are one family
   * - stage2_half
     - o1 out cm2 vdd vss
     - the output NMOS, its load, and Rz in series with Cc from o1 to out, Cc's bottom plate on out; placed once a side
   * - cmfb2
     - outp outn vocm cm2 nbias vdd vss
     - the sense resistor with its lead capacitors, the NMOS pair on its tail, and the diodes mp_cm2 and mp_cm2_load

inp's side folds into o1p and drives outp, so outp - outn follows inp - inn. The two common-mode control nets are cm1 and cm2, and the reference resistor lies between rtop and vss. The description also names the five mirrors that reach across sub-cells as split groups (pbias, nbias, cm1, cm2 and the replica with the output NMOS), each with its reference and output members, for the layout.

Benches
~~~~~~~

The benches in benches/amplifier load 2 pF on each output, drive vocm at VDD/2 and hold the inputs at a common mode of 1.0 V.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - ac
     - open-loop differential AC from 0.1 Hz to 1 GHz; a servo feeds the DC differential output back to the inputs through an RC of 1e9 s, so the loop is closed at DC and open from about 1 mHz up
     - dc_gain_db at 0.1 Hz, ugb_mhz, pm_deg at unity feedback, vod_mv at the operating point
   * - supply
     - the operating point, with the same servo
     - idd_ma, the whole current from vdd
   * - startup
     - the operating point, then a 10 us supply ramp from 0 V and a start from the zero state at full supply, 30 us each; the reference current is read as the voltage on rtop
     - ibias_ratio_ramp 20 us after the ramp ends, ibias_ratio_zero 20 us after the start, ibias_zero_start just after it, startup_su_v, and ibias_ratio from benches/amplifier/startup_ratio.py

The zero state is made by ``.ic`` on refd (the follower's gate) and rtop, without uic, so ngspice finds each run's initial solution with both held at 0 V. In the ramp both nodes are at 0 V anyway. The second run starts the supply at its full value: the source's first point is a parameter that ``alterparam`` and ``reset`` raise from 0 to vdd. The bench first did this with ``alter`` on the source's PWL points, which ngspice ignored without a word, so the second run was a second ramp; the bench now prints the supply at the start of that run. The script after the deck sets ibias_ratio to whichever run lies farther from 1, and it fails the run when a figure is missing, printed twice or no number, when the zero-state run starts away from the operating point's supply by more than 1%, or when its current at the start is 1% of the DC current or more, which would show that the held nodes did not exist. Steps of 100 ns read the same ratios as steps of 20 ns at tt, in a third of the time. ngspice's ``ic`` command is not available in the ngspice that signoff runs, so the deck holds the nodes with ``.ic``. startup_su_v is the start-up leg's sense node (su), which holds the injector off near vdd; it was first the leg's current read by the instance name of mp_su_sense, which an extracted netlist renumbers, so the bench failed on every stitched netlist of the extraction study.

Every deck of ours runs in the kit's compatibility mode (``set ngbehavior=hsa``), as signoff does. The same netlist gave a phase margin of 66 degrees without that mode and 47 degrees with it at ss, 85 C, 3.6 V, before the change below.

Stage 1 loop balance
~~~~~~~~~~~~~~~~~~~~

The first netlist held o1 20 mV below vrep at tt, and stage 2 ran 21% under its design current (93 against 118 uA). The stage 1 loop's pair was unbalanced: mn_cm1 had 2 units against 5 of mn_trim, so at balance it would have asked the trimmed sinks for 25 uA where the fixed sinks left 21.8 uA, and the pair took up the difference at the cost of an offset. The sizing now sets the trim mirror's ratio from the trimmed current at tt, which brought o1 to 6 mV above vrep and stage 2 to within 7% of its design. At ss, 85 C, 3.6 V the offset still cost 30% of the stage 2 current and the phase margin fell to 47 degrees, because the fixed sinks (NMOS) and the tail and branches (PMOS) move apart over the process corners and the trimmed fifth of the sink had to take all of it. With the trimmed part at half of each sink (``sink_trimmed_share``), a given drift is a smaller part of the trimmed current, and that corner's margin rose to 63 degrees.

Figures at the 21 corners
~~~~~~~~~~~~~~~~~~~~~~~~~

Every row of the specification on the schematic, from the clean-clone CI run at commit d6f0de1 (``signoff run signoff/amplifier.toml``, whose run folders under build/signoff/amplifier/spec hold each figure). Every binding row is met at every corner, and each stays on signoff/pending only because the amplifier has no layout yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Unity gain (MHz)
     - Phase margin (deg)
     - Stage 1 loop margin (deg)
     - Stage 2 loop margin (deg)
     - Supply (mA)
     - Start-up ratio
   * - tt
     - 120.7
     - 54.3
     - 74.1
     - 61.7
     - 66.0
     - 0.584
     - 1.000
   * - tt_cold_3v0
     - 125.2
     - 102.2
     - 75.9
     - 63.9
     - 67.2
     - 0.662
     - 1.000
   * - tt_cold_3v6
     - 126.9
     - 104.4
     - 74.7
     - 63.5
     - 67.2
     - 0.661
     - 1.000
   * - tt_hot_3v0
     - 114.7
     - 36.9
     - 66.8
     - 61.0
     - 66.3
     - 0.513
     - 1.000
   * - tt_hot_3v6
     - 115.9
     - 37.7
     - 66.2
     - 60.2
     - 65.7
     - 0.515
     - 1.000
   * - ss_cold_3v0
     - 122.2
     - 102.3
     - 76.2
     - 63.0
     - 66.7
     - 0.694
     - 1.000
   * - ss_cold_3v6
     - 123.0
     - 101.8
     - 74.8
     - 62.0
     - 66.4
     - 0.685
     - 1.000
   * - ss_hot_3v0
     - 112.7
     - 38.7
     - 66.3
     - 60.0
     - 65.6
     - 0.547
     - 1.000
   * - ss_hot_3v6
     - 113.0
     - 39.6
     - 64.3
     - 58.2
     - 64.4
     - 0.544
     - 1.000
   * - ff_cold_3v0
     - 125.1
     - 96.8
     - 76.3
     - 63.8
     - 67.5
     - 0.617
     - 1.000
   * - ff_cold_3v6
     - 126.6
     - 98.9
     - 75.1
     - 63.2
     - 67.1
     - 0.617
     - 1.000
   * - ff_hot_3v0
     - 114.0
     - 34.4
     - 66.5
     - 60.8
     - 66.5
     - 0.474
     - 1.000
   * - ff_hot_3v6
     - 115.1
     - 35.2
     - 65.8
     - 59.9
     - 65.9
     - 0.476
     - 1.000
   * - sf_cold_3v0
     - 124.4
     - 85.9
     - 78.5
     - 63.4
     - 67.2
     - 0.610
     - 1.000
   * - sf_cold_3v6
     - 125.8
     - 87.9
     - 77.3
     - 62.7
     - 66.8
     - 0.610
     - 1.000
   * - sf_hot_3v0
     - 112.4
     - 32.9
     - 64.7
     - 60.5
     - 66.6
     - 0.465
     - 1.000
   * - sf_hot_3v6
     - 113.5
     - 33.6
     - 64.0
     - 59.6
     - 65.9
     - 0.467
     - 1.000
   * - fs_cold_3v0
     - 125.6
     - 121.0
     - 71.7
     - 64.0
     - 66.8
     - 0.714
     - 1.000
   * - fs_cold_3v6
     - 127.6
     - 123.0
     - 70.5
     - 64.2
     - 67.6
     - 0.713
     - 1.000
   * - fs_hot_3v0
     - 116.3
     - 41.1
     - 68.8
     - 61.4
     - 65.9
     - 0.562
     - 1.000
   * - fs_hot_3v6
     - 117.7
     - 42.0
     - 68.2
     - 60.8
     - 65.7
     - 0.564
     - 1.000

The stretch rows at the same corners. CMRR and PSRR of the symmetric schematic are numerical residue; the mismatch rows below carry them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (V)
     - CMRR (dB)
     - PSRR (dB)
     - Noise (nV/rtHz)
     - Settling (ns)
   * - tt
     - 6.58
     - 256.8
     - 266.9
     - 11.19
     - 74.1
   * - tt_cold_3v0
     - 5.99
     - 246.7
     - 239.5
     - 8.90
     - 62.2
   * - tt_cold_3v6
     - 7.19
     - 269.5
     - 250.9
     - 8.74
     - 61.4
   * - tt_hot_3v0
     - 5.98
     - 266.8
     - 234.3
     - 13.83
     - 88.1
   * - tt_hot_3v6
     - 7.17
     - 254.1
     - 235.3
     - 13.59
     - 87.1
   * - ss_cold_3v0
     - 5.98
     - 255.6
     - 235.9
     - 8.75
     - 60.8
   * - ss_cold_3v6
     - 7.18
     - 255.3
     - 275.8
     - 8.52
     - 60.1
   * - ss_hot_3v0
     - 5.97
     - 253.3
     - 237.9
     - 13.38
     - 84.9
   * - ss_hot_3v6
     - 7.17
     - 259.4
     - 230.0
     - 12.99
     - 83.8
   * - ff_cold_3v0
     - 5.99
     - 250.1
     - 235.7
     - 9.07
     - 64.3
   * - ff_cold_3v6
     - 7.19
     - 255.4
     - 240.6
     - 8.91
     - 63.6
   * - ff_hot_3v0
     - 5.98
     - 263.4
     - 236.3
     - 14.28
     - 92.3
   * - ff_hot_3v6
     - 7.18
     - 248.0
     - 260.8
     - 14.03
     - 91.4
   * - sf_cold_3v0
     - 5.99
     - 254.8
     - 236.9
     - 9.21
     - 65.6
   * - sf_cold_3v6
     - 7.19
     - 258.1
     - 242.5
     - 9.03
     - 64.7
   * - sf_hot_3v0
     - 5.97
     - 249.0
     - 255.7
     - 14.48
     - 94.4
   * - sf_hot_3v6
     - 7.17
     - 268.2
     - 228.0
     - 14.22
     - 93.5
   * - fs_cold_3v0
     - 5.99
     - 274.2
     - 247.5
     - 8.63
     - 59.2
   * - fs_cold_3v6
     - 7.19
     - 270.3
     - 261.6
     - 8.48
     - 58.4
   * - fs_hot_3v0
     - 5.98
     - 247.4
     - 234.7
     - 13.25
     - 82.7
   * - fs_hot_3v6
     - 7.18
     - 267.9
     - 238.7
     - 13.04
     - 81.8

Over the 30 fixed-seed samples at tt: the stage 1 loop's margin from 59.0 to 64.6 degrees and the stage 2 loop's from 63.6 to 68.2, CMRR from 84.6 to 120.6 dB and PSRR from 82.8 to 120.2 dB, and the offset from -2.54 to +2.96 mV with a mean of +0.00 mV and a sigma of 1.15 mV. signoff's three sigma about the mean reads 3.45 mV on the high side against 5 mV, and -3.45 mV on the low side. The servo's residue vod_mv is the same offset, within 3.0 mV in every sample.

The mirror families changed the netlist: each member's subcircuit lost its own end dummies, and each family's subcircuit holds the dummies of its rows. The 30 samples therefore draw other numbers for each device again. The CI run at commit 0d71294 read a sigma of 1.58 mV and three sigma of 4.98 mV over its 30 samples, and that at b49a713 1.34 and 3.63 mV; 100 samples at tt had read 1.40 mV on the netlist of 0d71294 (one-off runs outside CI), so the spread of 30 samples moves by about as much as these runs differ, and no 100-sample run was made on this netlist. The least or greatest figure of each binding row over the 21 corners is the same as in the run at 0d71294, to the digits that signoff/pending gives.

The routing over the cells refolded some rows (Sub-cells, Floorplans), which changed the dummies of the netlist at commit f07e624, and the 30 samples drew other numbers again. On that netlist (``signoff sim signoff/amplifier.toml offset --corner tt --samples 30``, outside CI) the offset reads -2.25 to +3.51 mV with a mean of +0.60 mV and a sigma of 1.53 mV, so three sigma about the mean reads +5.20 mV against the specification's 5 mV and -4.00 mV on the low side. The row is a stretch row, which signoff prints and which gates nothing, and it stands as a miss of this netlist. The same run with 100 samples reads a sigma of 1.48 mV and a mean of -0.02 mV, -4.48 and +4.43 mV at three sigma, on the stitched capacitance-only netlist 1.31 mV, -3.87 and +3.96 mV, and on the stitched view 1.30 mV, -3.86 and +3.97 mV (one run each). The 30 samples on the stitched view that ``make check`` runs read -3.19 to +1.26 mV with a sigma of 0.95 mV, -3.03 and +2.66 mV at three sigma. Each form draws each device's numbers in its own order, so these are separate draws of one spread. The 100-sample sigmas of the stitched forms lie 12% under the schematic's, a variance ratio of 1.3 that 100 samples give by chance about once in ten, and the view's 30-sample sigma 38% under it, a ratio of 2.6 that 30 samples give about once in two hundred. The stitched forms draw alike, since their devices are the same; no cause in the extraction was found. The view's 100 samples lie within finding 21's 4.5 mV on both sides on this netlist; the sizing's own 100-sample run on the view is the sizing issue's. Finding 21 asks for a systematic offset of at most 0.3 mV, which the grid gives (Extraction study, On the supply grid), and for 4.5 mV over 100 samples on the stitched view, which the sizing with the layout's parasitics takes up.

Against the sizing code
~~~~~~~~~~~~~~~~~~~~~~~

tests/test_amplifier.py runs the netlist in ngspice at the corners that the design review named, and a one-off run of the same decks gave these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Sizing code
     - Netlist
     - Test holds
   * - supply current
     - fs, -40 C, 3.6 V, low passives
     - 0.826 mA
     - 0.845 mA (+2.3%)
     - within 5%
   * - stage 2 current, a side
     - tt, 27 C, 3.3 V
     - 118.0 uA
     - 123.5 uA (+4.7%)
     - within 10%
   * - stage 2 current, a side
     - tt, 27 C, 3.6 V
     - 119.8 uA
     - 122.2 uA (+2.0%)
     - within 10%
   * - VDS - VDSAT of the stage 1 and stage 2 loop tails
     - ss, -40 C, 3.0 V
     - 0.45 and 0.21 V
     - 0.445 and 0.200 V
     - at least 0.1 V
   * - VDS - VDSAT of the stage 1 and stage 2 loop tails
     - sf, 85 C, 3.0 V
     - 0.87 and 0.38 V
     - 0.870 and 0.379 V
     - at least 0.1 V

Faults
~~~~~~

startup_deleted removes mp_su_inject, the device that starts the reference, from a copy's bias cell; signoff rebuilds the netlist there and the startup row must fail. In a one-off run of the patched netlist at tt, both runs stayed at zero (ratios of 1.6e-4), and signoff caught it, comp_cap_quarter and cm2_tail_one_unit in the clean-clone CI runs at commits b49a713, 0d71294 and d6f0de1. comp_cap_quarter cuts every MiM array of the amplifier to a quarter of its units, so each Cc holds 3 units in place of 13, and the phase margin row must fail; in a one-off run of the patched netlist at ss, 85 C, 3.6 V, the margin fell from 63 to 0 degrees.

Rejection, noise and swing
--------------------------

Each of these benches holds the amplifier as the ac bench does (2 pF on each output, vocm at VDD/2, the inputs at 1.0 V, the 1 GOhm and 1 F servo closing the differential loop at DC only), and each method was first run on a toy in its test.

- rejection: three AC runs at 1 kHz, each driving one source at 1 V: the differential input, both inputs together, and a source in series between the supply and the amplifier's vdd pin. cmrr_db and psrr_db are the differential gain over the common-mode-to-differential and supply-to-differential gains, and psrr_cm_db the differential gain over the supply-to-output-common-mode gain, for the datasheet. Each gain goes through ``db`` on its own before the difference is taken, so a zero or a nan gain stops ngspice with an error and voids the run rather than printing an infinite figure. On the symmetric schematic the common-mode and supply paths to the differential output are numerical residue (over 200 dB), so the mismatch rows carry the specification. Its toy, of known gains with a pole at 1 kHz, reads all three figures within 0.001 dB, and a toy whose common mode gains more than its differential reads negative figures.
- noise: one source drives both inputs through noiseless behavioural sources, half each in antiphase, and ``.noise`` of v(outp, outn) runs at 1 MHz with ``sqrnoise`` set, so each element's share prints in V2/Hz. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which without ``sqrnoise`` shows only as a nan in its own line while the total reads low. benches/amplifier/noise_density.py therefore fails the run and names every element whose share or part is negative or not finite, and it also checks that the run is at 1 MHz, that the shares add up to the total, and that nothing outside the amplifier adds more than a millionth of the output noise power (the servo's 1 GOhm resistor adds about 3e-27 of it). vn_nv is the square root of the input-referred density. At tt stage 1's sinks set most of it (the trimmed sinks about 44%, the fixed sinks 28%, the input pair 16% and the PMOS sources 12%). Its toy, 10 kOhm in series with each input of a noiseless gain, reads the hand figure of sqrt(8kTR), 18.21 nV/rtHz, to 2e-7, and the same toy driven on one side only reads twice that.
- swing: a 50 mV sine at 100 kHz across the inputs, one and a half periods from the operating point; vpp_diff_v is the peak to peak of v(outp) - v(outn) from 5 to 15 us. The figure is the clip's only where the amplifier is overdriven, so the bench first runs one AC point at 100 kHz with the sine's amplitude as its drive and prints vsmall_v, the peak to peak that the gain alone would give, and the run fails unless vsmall_v is at least twice vpp_diff_v: a measurement looks for the sine reaching vtwice_mv, the input at which the gain alone would span twice the swing, and a later line uses it. The drive was 10 mV, which overdrives the amplifier only where the differential gain at 100 kHz exceeds about 250; on a stand-in of 12 MHz unity-gain frequency the bench read the gain-limited 2.52 V, not the clip. At 50 mV the check holds down to a unity-gain frequency of about 9 to 13 MHz, under the specification's 20 MHz. At tt (signoff sim, one run on this change) it read vpp_diff_v 6.58 V with vsmall_v 48.9 V, 7.4 times the swing. Its toy clips each output at known levels and reads them within 1%, and two toys with the same clip behind a 200 kHz pole, at 1.98 and 2.02 times the swing, must fail and pass. Where the amplifier is fully overdriven the figure reads where the outputs clip, within 10 mV of the rails, and says nothing about the swing over which the tails keep their headroom. The method is the specification's and is kept.

Settling and offset
-------------------

The settling bench closes the amplifier in a resistive loop of gain -1, 20 kOhm in and 20 kOhm back on each side. The outputs' common mode, through an RC of 1e9 s, sets the sources' common mode so that the inputs sit at 1.0 V at DC and the sources hold still during the steps. The output steps up by 1 V at 10 ns and down at 310 ns, and each edge is named by the output's sense. wrdata writes the source and output differentials to settling.txt, and benches/amplifier/settling_time.py reads each edge's time from the input's midpoint to the output's last exit from a band of 1% of its step around its last value before the next step, the slew rate as the slope between the first crossings of 10% and 90% of the step, and t1pct_ns as the worse edge. It fails the run on a missing, garbled or backward waveform, on an input that does not step once each way, on an output step that is not the input's inverted within 10%, and on an edge still outside the band in the last third of its window. Its toys: a first-order loop of 10 ns reads 4.605 time constants on both edges within 0.01%, and a slew-limited toy (20 and 10 uA into 1 pF) reads both slew rates and takes the slower edge in either order.

The resistors are a trade. The inputs sit 0.65 V under the outputs, so each output feeds 33 uA into its resistors at rest, against the 123 uA of its output stage, and the output common mode sits 45 mV under vocm at tt. Against that, the resistors and the pair's gate capacitance, about 0.6 pF a side, make a pole near 30 MHz in the feedback, near the loop's crossing. In a first draft at tt, without the servo, the settling time was 38, 48, 74 and 148 ns at 5, 10, 20 and 40 kOhm, with 0.5, 3, 12 and 26% overshoot. 20 kOhm was chosen on load current and the feedback pole before the corner runs and was not tuned after them.

The differential edges are mirror images, so the bench's differential slew rates agree by symmetry (their ratio is 1.000 at every corner) and cannot show the asymmetry that the design review feared. The deck therefore also writes outp alone, and the script prints outp's slew on each edge (slew_outp_rise_v_us, slew_outp_fall_v_us and their ratio); a synthetic case of equal differential edges and an outp that rises at 10 and falls at 5 V/us, in both orders, holds it. In ``signoff sim`` runs of the bench outp rose at 17.2 and fell at 17.8 V/us at tt (ratio 0.96) and at 13.1 and 13.3 V/us at sf, 85 C, 3.0 V (0.98), within the review's 20%, and a one-off run found the folding nodes between 0.38 and 0.53 V, so neither cascode cut off.

The offset bench runs the same loop at DC, with the same servo. A 0 V source in series with inp is set to 1 mV in a second operating point, which gives the loop's gain from the amplifier's input (2.000). vos_mv is the first point's differential output over that gain, positive when outp sits above outn. Its toy, a known 1.00 mV source in series with one input, reads +1.000 mV with the source on inp and -1.000 mV on inn. The offset that the sizing code expects is compared with 30 samples of the bench in tests/test_offset.py, which holds the two within a factor of 1.5 (30 samples in the CI run at commit 0d71294 gave a sigma of 1.58 mV against 1.28 mV expected). By the sizing code's model the pair gives 46% of the variance, the branch sources 27%, the trimmed sinks 20% and the fixed sinks 7%. signoff's three-sigma statistic is taken about the mean, so the row judges the mean plus three sigma against its lone maximum, and the other end of the spread is not judged.

Common-mode loops
-----------------

Each common-mode loop is broken at its control net, between the diode that sets the net and the gates that it drives: cm1 between mn_cm1 and the trimmed sinks, cm2 between mp_cm2 and the stage 2 loads. benches/amplifier/cmloop.py is the command bench of both. It reads the netlist that signoff hands it, flattens every subcircuit of the file into one list of elements (inner nets take their path, as xstage1_foldp), and moves to a probe node the gate of every MOS finger whose gate lies on the control net or any piece of it (cm1, cm1__1 and so on) while its drain and source do not. That leaves the diode on the driving side. It fails unless the fingers moved are exactly those that design/amplifier.toml gives for the load side (92 for cm1, 88 for cm2), and on a netlist that it cannot read. It never reads a device's name, so it serves the extracted netlist as well.

At the break it places Tian's probe: a voltage source from the control net to the probe node and a current source into the control net. One AC run drives the voltage source and one the current source, from 1 Hz to 1 GHz, with the differential loop closed at DC by the ac bench's servo. The loop gain is T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)), where v is the control net's voltage and i the current through the voltage source, 1 in the voltage run and 2 in the current run. That is (y12 + y21) / (y11 + y22) of the two-port that the break sees, which is y12 / (y11 + y22) for a loop without reverse transmission, worked out here for the probe's polarity. The bench prints pm_deg (180 degrees plus T's phase where its magnitude first falls through 1), gain_db at 1 Hz, the crossing frequency and vod_mv.

tests/test_cmloop.py checks the probe three ways.

- On a toy loop of ideal elements (tests/cases/cmloop/toy_loop.sp), two transconductors whose second pole is the driver's resistance against the load side's capacitance, the probe reads the phase margin of the toy's own transfer function within 1 degree, at 43 and 71 degrees. The voltage injection alone reads that toy wrong: the source drives the load, so the second pole drops out and the ratio grows without bound where the load shorts.
- On the amplifier at tt, with no injection, the spliced netlist's operating point equals the unspliced one within 1 mV on every one of its 71 nodes, for both control nets.
- At tt, a 10 mV step of vocm moves the outputs' common mode, and the damping read from the decay of the first overshoot to the undershoot after it agrees within 30% with the damping of a second-order loop of the stage 2 loop's probed margin. The size of the first overshoot (14%) is not compared, because the step also reaches the outputs through the sense divider's pole and the lead capacitors' zero, which lie outside the loop's poles.

The first run of the benches found the stage 1 loop at 41.8 degrees at tt, under the specification's 45. Its non-dominant pole is the control net cm1: mn_cm1's transconductance against the gates of the trimmed sinks, which at L = 4 um and half of each sink came to about 2.8 pF. With the trim mirror at L = 2 um the same currents take a quarter of that gate, and the margin rose to 61.7 degrees at tt. The offset that the sizing code expects rose from 1.19 to 1.28 mV sigma, 3.8 mV at three sigma against the specification's 5 mV.

The fault cm2_tail_one_unit draws the stage 2 loop's tail as one unit cell. In one-off runs of a patched copy, the loop is starved: cmloop2 finds no loop gain above 1 at 1 Hz and fails, and the DC gain falls to 74.8, 66.9 and 70.0 dB at ss_cold_3v0, ss_hot_3v0 and tt, against the specification's 75. The fault's entry therefore names spec:dc_gain.

Sub-cells
---------

saktile/blocks/amplifier_layout.py draws the five sub-cells of the plan's hierarchy from the same circuit description as netlists/amplifier.spice, and ``make`` writes netlists/NAME.spice for each: the amplifier's subcircuit of that name with the cells that it places, which tests/test_subcells.py holds equal, text for text, to the subcircuits of netlists/amplifier.spice. signoff/amplifier_parts.toml signs each sub-cell off alone (drc, lvs, pex, rebuilt, a balance bench on its extracted netlist, and the cells' area against the devices'), and ``make rings`` checks every group that the sub-cells place. The configuration is named amplifier-parts, a variant of the amplifier, since its open items are the amplifier's.

The figures of this section are from the build of commit f07e624 (``make``, then ``signoff run signoff/amplifier_parts.toml``: build/report/NAME.area.json, build/report/floorplan.md and the run's build/signoff/amplifier-parts), unless a sentence names another run. The build is the same from run to run, and the clean-clone CI run of CI timing repeats it.

Mirror families
~~~~~~~~~~~~~~~

The first drawing stood every member of a mirror in its own ring, well and end dummies. The members of one mirror that sit in one sub-cell, with one device kind, one W and L, one gate line and one source net, are now one mirror family: one array of two-finger units, the members interleaved, one pair of end dummies a row, one ring and, for PMOS, one well (``family`` in the library guide). A one-unit member joins its family's array like any other. The netlists keep each member's subcircuit, the devices of a unit array of its count without the dummies, placed in the family's subcircuit beside the family's dummies, so LVS and every bench see the same devices as before; a member's devices come out the same wherever it stands in the rows, because every active finger shares both its columns once the rows carry end dummies.

.. list-table::
   :header-rows: 1

   * - Sub-cell
     - Family
     - Members (units)
     - L (um), rows
     - Size (um), area (um2)
     - Its members' cells before (um2)
   * - stage1
     - amp_stage1_pbias
     - mptail (20), mpsrcp and mpsrcn (14 each)
     - 2, 2
     - 116.3 x 10.8, 1,252
     - 1,510
   * - stage1
     - amp_stage1_nbias
     - mnsinkp and mnsinkn (12 each)
     - 4, 2
     - 113.3 x 10.8, 1,223
     - 1,417
   * - stage1
     - amp_stage1_cm1
     - mntrimp and mntrimn (23 each)
     - 2, 2
     - 111.7 x 10.8, 1,206
     - 1,364
   * - cmfb1
     - amp_cmfb1_pbias
     - mprepsrc, mpcm1tailp and mpcm1tailn (2 each)
     - 2, 2
     - 20.2 x 10.8, 217
     - 279
   * - bias
     - amp_bias_pbias
     - mpref (2, the reference), mpcore (2), mpsusense (3), mplegn and mplegncas (1 each)
     - 2, 1
     - 47.6 x 6.0, 284
     - 437
   * - bias
     - amp_bias_nbias
     - mnnbias (1, the reference), mnlegpcas (1)
     - 4, 1
     - 27.5 x 5.7, 158
     - 217

Every pattern and fold comes from the design file's unit counts, and the table of fixed patterns is gone. ``pair_pattern`` draws a common-centroid pair of any count, ABBA along each row with AB at the end of an odd count and the sides swapped in odd rows, at most 12 units a side a row: the input pair's 48 units a side come out as the four rows of the signed-off pair, and the loops' pairs as the rows of the first drawing. ``family_pattern`` shares each member's units evenly over the rows, spreads them along each row mirrored about its middle, and reverses odd rows. stage1's families fold to the width of the input pair's band, the pair with a column of the two cascodes on each side, so that all four bands stand within 5 um of 116 um; an array in a column folds to at most a set count of units a row (``ROW_UNITS``).

The two members of a differential branch in one family (stage1's sources and both sinks, cmfb1's tails) are matched. Their drain tracks lie at mirrored places in each row and swap places in odd rows, and their met3 joins stand at mirrored places with every other net's join between them. The first drawing of cmfb1's family, in one row, read its tails 1.36% apart after extraction, and in two rows 1.57%: the row below and the gates above each row gave the lower and the upper track different neighbours, and the joins stood in a row with the gate line's next to one side. With the sources' tracks below and above all drain tracks, the joins at mirrored places and two rows, the tails read 0.03% apart. A family with matched members therefore takes an even count of rows.

Cells abut
~~~~~~~~~~

Cells stand as close as their rings allow (``clearance`` in saktile/blocks/floorplan.py), in place of the first drawing's 2 um between every two cells.

- Two rings of one tap kind on one net whose facing sides are equal lay one bar on the other and share it. Every ring bar holds its contacts back from both corners, so that the shared bar's contacts and its neighbours' never come near. Two PMOS groups on vdd share so (mp_cm2_load and mp_cm2 in cmfb2).
- Two NMOS groups do not share a bar, because their HVNTM would then stand 0.54 um apart, against hvntm.2's 0.7 um. Widening every NMOS ring by the 0.08 um that sharing needs was tried and cost stage1 more than it saved, since no two of its NMOS groups have equal sides. They keep their taps 0.3 um apart instead, with p implant drawn over the gap so that the two rings' implants merge (psdm.1); two wells on one net do the same with n implant.
- A p-tap ring beside an n-well keeps the two thick-oxide markers 0.7 um apart (hvi.5, which lets markers touch or stand 0.7 um apart and no closer), which also holds the n-tap 1.2 um from the p-tap, past diff/tap.20's 0.76 um.
- Two n-wells on different nets keep nwell.8's 2 um, and a side with no ring (the Cc array) keeps 2 um.
- Layers inside two rings that face each other keep their own spacings too (rpm, hvntm, npc, diffusion and poly): two resistors that abut keep their RPM 0.84 um apart.

The sub-cells are routed over their cells (Routing over the cells), and their supplies come from a met4 grid (Supply grid).

Routing over the cells
~~~~~~~~~~~~~~~~~~~~~~

saktile/blocks/floorplan.py places a sub-cell's cells in bands and saktile/blocks/routing.py routes them. The first drawing kept a channel at each side of every sub-cell with a met3 trunk for each net, a routing gap between every two bands and a bridge band under the lowest; those are gone. Bands abut as their rings allow, and a gap stands between two only where met2 tracks must run across, as wide as its tracks.

- Every port of a placed cell names its way out. A tap (``left``, ``right`` or ``both``) is a pin that its net's met3 trunk lands on where it crosses it: a via2 on a met2 track, a via1 and via2 on a ring bar or a resistor's head. An exit ``up`` or ``down`` runs met3 from the pin to its net's met2 track in the gap above or below the band. A port on vdd or vss takes the grid.
- A net's taps that one x reaches form a cluster, and each cluster gets one vertical met3 trunk over the cells at the x nearest the cluster's middle that keeps met3.2 (0.4 um from met3 wider than 3 um) to every cell's met3 and via2, to the other nets' routing and to the vertical exits still to be drawn. The trunk spans its taps and the tracks of the net's vertical exits. A net with two clusters joins them in one gap, the gap of its vertical exits or one that the floorplan names.
- The two nets of a differential pair take trunks at x and -x over the heights of both, and share one track index in a gap, so that they get the same wire on every layer (tests/test_subcells.py holds every declared pair equal per layer and per via kind).
- The input pair, the folding-node families and the NMOS cascodes are keep-outs in stage1: only the mirrored trunks of partner nets may cross them, which then cross every row of them. No other stage1 net needs a trunk, since its vertical exits meet in one gap.
- Vertical exits of one net that meet its track less than a pitch apart share one via2, their met3 joined along the track.
- The router's own short check covers every layer that it draws (met1 to met4 and the three vias), and tests/test_floorplan.py holds it with two nets at exactly each layer's space and 5 nm closer, in both orders.

The MiM arrays stay at a sub-cell's edge and take no trunk over them; their top plates leave upwards on met4 to a landing past the bottom plate, as before.

Supply grid
~~~~~~~~~~~

Each cell with a port on the grid lies under a met4 plate of that supply: the supply of its rows' sources, or else its ring's. The plates of one supply are joined across any gap or channel narrower than 4 um and kept 0.3 um from the other supply's and 0.3 um from a MiM array's met4; a plate that still stands apart from its supply's largest is joined to it by a met3 trunk with a via3 at each end. Under the plates:

- every source column of every row on a supply gets a via2 and via3 stack from the row's met2 source track up to the plate, unless the cell's own met3 or a trunk stands there, or the stack's mirror image about the axis could not be placed, so that the grid keeps a symmetric sub-cell symmetric;
- each supply ring gets a via1, via2 and via3 stack near both ends of its bottom and top bars;
- a resistor's head on a supply gets one stack along the head.

A supply pin that no plate of its net covers (the sense resistor's ring in cmfb2, r_pcas's vdd end and the PMOS cascode diode's ring in bias) is routed as a signal is, with a trunk that lands on the plate of its net. A sub-cell's vdd and vss ports are labelled on their largest plates.

``scripts/supply_drop.py`` reads an operating point of a stitched netlist and prints each sub-cell's largest drop on each supply, from its port to a MOS source terminal, and, for each mirror, each output's mean source potential less its reference's, on either supply; it takes the mirrors that cross sub-cells from the amplifier's split groups and every member's devices from the circuit description, matched to the extracted devices by model, W, L, gate and channel nets. It fails on a drop over 2 mV, a mirror difference over 0.7 mV, and on an operating point that is missing, garbled or lacks a node that it needs. tests/test_supply_drop.py holds each bound with a case 5 uV inside and outside, the greatest of two drops in both orders, and the missing and garbled cases; and, on signoff's RC netlist, one stage1 source's drop against the sum over every source of its current times its transfer resistance, whose own term equals scripts/net_resistance.py's figure for that source.

On the stitched netlists of this build (one run of the script at each corner, outside CI):

.. list-table::
   :header-rows: 1

   * - Sub-cell, supply
     - Largest drop (mV), signoff's RC, tt and fs_cold_3v6
     - The project's view, tt and fs_cold_3v6
   * - stage1, vdd
     - 0.330, 0.405
     - 0.330, 0.405
   * - stage1, vss
     - 0.185, 0.228
     - 0.185, 0.228
   * - cmfb1, vdd
     - 0.337, 0.412
     - 0.337, 0.412
   * - cmfb1, vss
     - 0.177, 0.216
     - 0.177, 0.217
   * - stage2_half, vdd
     - 0.407, 0.494
     - 0.407, 0.495
   * - stage2_half, vss
     - 0.355, 0.431
     - 0.355, 0.432
   * - cmfb2, vdd
     - 0.201, 0.243
     - 0.202, 0.244
   * - cmfb2, vss
     - 0.174, 0.213
     - 0.175, 0.214
   * - bias, vdd
     - 0.363, 0.443
     - 0.364, 0.443
   * - bias, vss
     - 0.177, 0.216
     - 0.177, 0.217

Every drop lies within the plan's 2 mV, where the first drawing's stage1 read 5.24 mV on vdd and 3.52 mV on vss at tt (the same script on the build of commit fb5be14). Every mirror's outputs lie within 0.2 mV of its reference on signoff's RC netlist at tt (the largest: stage2_half's loads 0.200 mV under cmfb2's diode on vdd, and its output NMOS 0.186 mV over the replica on vss) and within 0.25 mV at fs_cold_3v6, against the plan's 0.7 mV; the first drawing read stage1's branch sources 3.9 mV under bias's diode. On the view every largest drop lies within 0.002 mV of signoff's RC figure at both corners, and every mirror difference within 0.001 mV, against the 0.1 mV that the view's comparison allows for a drop; the view is the one that ``make`` writes from this build with the reduction of The project's RC view (Extraction study).

Floorplans
~~~~~~~~~~

The bands, bottom to top, as placed in the build of this section:

.. list-table::
   :header-rows: 1

   * - Sub-cell
     - Bands, bottom to top (p side left, its mirror image right)
     - Size (um)
     - Area (um2)
     - Placed cells (um2)
   * - stage1
     - the trimmed sinks' family; the fixed sinks' family; the NMOS cascode under the PMOS cascode, the input pair on the axis, and their mirror images; the family of the tail and the branch sources
     - 116.3 x 63.1
     - 7,343
     - 6,273
   * - cmfb1
     - mn_cm1_load and mn_cm1 as mirror images, two units a row; the two pairs with the replica between them on the axis; the family of the replica's source and the two tails
     - 30.9 x 33.8
     - 1,043
     - 728
   * - stage2_half
     - one band: the output NMOS in one row under its load, with Rz above it towards the outer edge; the Cc array on the inner side, towards stage1
     - 79.7 x 46.2
     - 3,681
     - 2,805
   * - cmfb2
     - the sense resistor, its cm tap on the axis; the tail, two units a row; the pair on the axis; mp_cm2_load and mp_cm2 as mirror images, one unit a row
     - 27.5 x 85.8
     - 2,358
     - 1,731
   * - bias
     - one band: the NMOS of the reference, the NMOS bias family, the PMOS bias family (folded to the reference's width) and the start-up injector stacked on the left; r_su; r_ref under the NCAS diode and the PMOS cascode diode; r_ncas; r_pcas
     - 65.3 x 51.6
     - 3,368
     - 2,540

Pictures of the built sub-cells (``make pictures``, scripts/draw_pictures.py, from the GDS of this build; each PNG says so in a comment chunk): diffusion green, poly red, met1 blue, met2 magenta, met3 cyan, met4 orange, MiM top plates brown.

.. figure:: pictures/stage1.png

   stage1. The vss plate covers the two NMOS families and the NMOS cascodes; the vdd plate the PMOS cascodes and the PMOS family. The folding nodes' and the PMOS branch nodes' trunks stand at mirrored places at the outer parts of the bands.

.. figure:: pictures/cmfb1.png

   cmfb1.

.. figure:: pictures/stage2_half.png

   stage2_half, drawn for the amplifier's left edge.

.. figure:: pictures/cmfb2.png

   cmfb2.

.. figure:: pictures/bias.png

   bias.

Routing balance
~~~~~~~~~~~~~~~

After Magic's RC extraction (the balance benches of the sub-cells' configuration, in a run of ``signoff run signoff/amplifier_parts.toml`` on this build, which read every capacitor of each net and its pieces):

.. list-table::
   :header-rows: 1

   * - Sub-cell
     - Pair
     - Capacitance (fF)
     - Apart
   * - stage1
     - inp, inn
     - 162.92, 162.83
     - 0.06%
   * - stage1
     - foldp, foldn
     - 287.90, 287.21
     - 0.24%
   * - stage1
     - pfoldp, pfoldn
     - 112.49, 111.61
     - 0.78%
   * - stage1
     - o1p, o1n
     - 51.13, 51.36
     - 0.46%
   * - cmfb1
     - o1p, o1n
     - 3.70, 3.71
     - 0.15%
   * - cmfb1
     - cm1tp, cm1tn
     - 35.89, 35.77
     - 0.31%
   * - cmfb2
     - outp, outn
     - 8.38, 8.37
     - 0.02%
   * - cmfb2
     - cm2l, cm2
     - 26.29, 26.29
     - 0.03%

Every pair lies within the plan's 1%. pfoldp and pfoldn come closest: the PMOS family's own rows put them 0.60% apart, and the vertical exits of the tail and the gate line, which cross the sources' rows, stand on the axis so as to pass both branches alike (0.92% with both at the left end). Two first routings missed: cmfb2's outp and outn read 6.4% apart while the cm net's trunk ran 5 um beside outp's exit over the whole sense resistor (cm now leaves upwards on the axis, between the two exits), and cmfb1's o1p and o1n 5.0% apart while their gate exits ran down past unlike neighbours (they are now taps at mirrored places).

o1p carries 51.1 fF in stage1, 3.7 fF in cmfb1 and o1 32.3 fF in stage2_half (``signoff extract`` of each with signoff's RC, one run on this build outside CI): 87.1 fF of the plan's 100 fF for a first-stage output before the top cell joins them, 2.7 fF less than after the mirror families.

Groups and rings
~~~~~~~~~~~~~~~~

Each sub-cell's entry in build/report/circuits.json lists the groups of every cell that it places, a family with its rows and each member's name, role and devices. ``make rings`` checks 24 groups in the five sub-cells, 6 of them families with 17 members between them, and 32 with the primitives, all passing in the CI run. A family is analysed once and reported member by member (library guide, Generators). The faults family_ring_deleted (amp_bias_pbias drawn without its ring's tap) and family_dummies_deleted (the lowest row of amp_stage1_cm1 drawn without end dummies) are patches in tests/faults, planted by the sub-cells' configuration, which rebuilds the copy's sub-cells with ``make subcells`` and expects ``make rings`` to fail: the first names all five members of amp_bias_pbias, the second both members of the trimmed sinks. tests/test_faults.py plants the first in a copy of the tree and holds that every member is named and every other group passes. A split group as a whole names members in several sub-cells and is checked on the top cell, where they all meet.

Area
~~~~

.. list-table::
   :header-rows: 1

   * - Stage
     - First drawing (um2)
     - After the mirror families (um2)
     - Now (um2)
   * - devices: gate area, MiM plates and resistor bodies of the six placed sub-cells
     - 8,893
     - 8,893
     - 8,893
   * - the placed cells, with their rings, dummies, wells and internal wiring, a shared bar counted once
     - 17,922 (2.02 times the devices)
     - 16,703 (1.88)
     - 16,881 (1.90)
   * - the sub-cells, with the space between cells, the empty parts of bands and the gaps
     - 33,417 (1.86 times the cells)
     - 31,224 (1.87)
     - 21,473 (1.27)
   * - the top cell in the plan's rows: the two stage2_half beside stage1, then cmfb1, cmfb2 and bias side by side, the sub-cells 2 um apart inside a 1.5 um p-tap ring
     - 64,699 (with channels)
     - 58,882 (with channels)
     - 43,515 (282.7 x 153.9 um), 1.95 times the sub-cells with the ring, 4.89 times the devices

The plan's budgets are goals of the sub-cells' configuration: the cells within 1.8 times their devices and the devices within 9,800 um2 (the first step), each sub-cell within 1.25 times its placed cells (the second), and the top-cell estimate within 1.1 times the sub-cells with the ring, within 2.5 times the devices and under 27,000 um2 (the third). The cells bench (benches/parts/cells.py) reads the union of the placed cells' boxes and the sub-cell's outline from its GDS, and the live devices' area from its extracted netlist (a device whose terminals all lie on one net is a dummy); tests/test_cells_bench.py holds the outline's factor at 1 for two abutted cells and with a 0.54 um gap between them. The estimate bench (benches/parts/estimate.py) reads the estimate that ``make`` writes to build/report/floorplan.json.

.. list-table::
   :header-rows: 1

   * - Sub-cell
     - Devices (um2)
     - Placed cells (um2), over devices
     - Sub-cell (um2), over cells
   * - stage1
     - 3,488
     - 6,273, 1.798
     - 7,343, 1.171
   * - cmfb1
     - 264
     - 728, 2.758
     - 1,043, 1.433
   * - stage2_half (twice)
     - 1,747
     - 2,805, 1.605
     - 3,681, 1.312
   * - cmfb2
     - 638
     - 1,731, 2.712
     - 2,358, 1.362
   * - bias
     - 1,008
     - 2,540, 2.519
     - 3,368, 1.326

stage1 meets both steps' budgets, stage2_half the cells' alone, and the others neither. Three drawings of the sub-cells' outlines were recorded (each figure is the sub-cell over its placed cells):

- Drawing 1: the routing over the cells and the grid on the floorplans of the mirror families, with r_ref and the injector moved beside bias's resistors. stage1 1.17, cmfb1 2.43, stage2_half 1.47, cmfb2 1.80, bias 1.40.
- Drawing 2: mn_cm1 and mn_cm1_load in two rows of two (cmfb1 1.75); the output NMOS in one row and Rz stacked over the load (stage2_half 1.31); the NCAS diode over r_ref (bias 1.33); the stage 2 loop's tail at two units a row and its diodes at one (cmfb2 1.36).
- Drawing 3: the replica between cmfb1's two pairs (cmfb1 1.43), and the grid's stacks placed in mirror-image pairs.

The folds of drawing 2 cost the first step: cmfb1's cells rose from 2.56 to 2.76 times its devices, cmfb2's from 2.49 to 2.71, since every row carries its end dummies; together drawings 2 and 3 took 2,210 um2 off the sub-cells' outlines (stage2_half counted twice) and added 140 um2 of cells. A trial of cmfb1 in rows of one unit read 1.48 for 122 um2 more cells, and was not kept. What is left in each:

- cmfb1: its pbias family (20.2 um) and its NMOS band (25.5 um) are narrower than the band of the two pairs and the replica (30.9 um), and a 2.26 um gap carries cm1l, cm1 and vrep.
- stage2_half: the Cc array's 13 units take a 4 by 4 grid with three places empty, and Rz leaves 25 um of the column beside it empty.
- cmfb2: the sense resistor, 19.3 um wide, stands in a band 27.5 um wide, since the tail is not folded narrower than two units of L = 4 um a row.
- bias: the injector stands above the resistors' height, and the gap above the band carries six nets.

The top-cell estimate misses its budgets by far, because the outlines do not tile in the plan's rows. The first row (the two stage2_half beside stage1) is 283 um wide and 63 um high, the second (cmfb1, cmfb2 and bias) 131 um wide and 86 um high: half of the estimate's box is empty, most of it beside cmfb2, whose stack of sense resistor, tail, pair and diodes on the axis stands 86 um high against 34 and 52 um beside it, and under the stage2_half, which are 46 um high against stage1's 63. The sub-cells' outlines must therefore be drawn to the top cell's floorplan, tall stage2_half beside stage1 and a wide, low cmfb2, which is the assembly's work. The three area rows stay on signoff/pending with these figures.

Designs drawn by seed
~~~~~~~~~~~~~~~~~~~~~

scripts/draw_designs.py draws designs as a review outside the project did: for each seed, the tail current from 80 to 120 uA, stage 2's current from 90 to 120 uA a side, the unity-gain frequency from 43 to 59 MHz, the stage 2 loop's tail from 4 to 8 units and the pair's offset sigma from 0.75 to 1.14 mV, drawn uniformly until the sizing code accepts one (every assertion met) within 20 draws. It builds that design's five sub-cells and runs signoff's DRC, LVS and extraction on them through a configuration of its own, and fails on a build that stops or an item that fails. The sizing takes the tail in steps of 10 uA and stage 2's current in steps of 10 uA, and refuses an odd count of the loop's tail units, since its diodes take half each; the script draws every count and the sizing refuses those. ``make draws`` runs seeds 1 and 2 in CI.

Seeds 1 to 12, drawn from commit 17b371f, whose layout code is that of commit d6f0de1 (``scripts/draw_designs.py 1 2 ... 12``, one run outside CI, 6 minutes on eight cores). Every seed passed DRC, LVS and extraction. The areas are the sub-cells' in um2, with their placed cells over their devices.

.. list-table::
   :header-rows: 1

   * - Seed
     - Tail, stage 2 (uA), UGB (MHz), loop tail, sigma (mV)
     - Counts that differ from the committed design
     - stage1
     - cmfb1
     - stage2_half
     - cmfb2
   * - 1
     - 90, 90, 51, 4, 1.06
     - mp_tail 20 to 18, mp_src 14 to 13, mp_pcasc 14 to 13, mn_ncasc 14 to 13, mn_sink 12 to 11, mn_trim 23 to 21, mn_out 11 to 9, mp_load 22 to 18, mp_cm2 3 to 2, mp_cm2_load 3 to 2, mn_cm2_tail 6 to 4, mn_cm2_pair 3 to 2, cc 13 to 12
     - 9085 (1.83)
     - 2249 (2.56)
     - 3422 (1.38)
     - 3095 (2.67)
   * - 2
     - 80, 90, 45.5, 6, 0.85
     - mp_tail 20 to 16, mp_in 48 to 72, mp_src 14 to 11, mp_pcasc 14 to 11, mn_ncasc 14 to 11, mn_sink 12 to 9, mn_trim 23 to 24, mn_cm1 4 to 5, mn_cm1_load 4 to 5, mn_out 11 to 9, mp_load 22 to 18, cc 13 to 12
     - 11054 (1.95)
     - 2554 (2.46)
     - 3422 (1.38)
     - 3805 (2.49)
   * - 3
     - 90, 100, 54.5, 8, 1.05
     - mp_tail 20 to 18, mp_src 14 to 13, mp_pcasc 14 to 13, mn_ncasc 14 to 13, mn_sink 12 to 11, mn_trim 23 to 21, mn_out 11 to 10, mp_load 22 to 20, mp_cm2 3 to 4, mp_cm2_load 3 to 4, mn_cm2_tail 6 to 8, mn_cm2_pair 3 to 4, cc 13 to 11
     - 9085 (1.83)
     - 2249 (2.56)
     - 3252 (1.49)
     - 4810 (2.49)
   * - 4
     - 90, 90, 45, 4, 1
     - mp_tail 20 to 18, mp_src 14 to 13, mp_pcasc 14 to 13, mn_ncasc 14 to 13, mn_sink 12 to 11, mn_trim 23 to 21, mn_out 11 to 9, mp_load 22 to 18, mp_cm2 3 to 2, mp_cm2_load 3 to 2, mn_cm2_tail 6 to 4, mn_cm2_pair 3 to 2
     - 9085 (1.83)
     - 2249 (2.56)
     - 4423 (1.59)
     - 3095 (2.67)
   * - 5
     - 100, 110, 49, 8, 0.88
     - mp_cm2 3 to 4, mp_cm2_load 3 to 4, mn_cm2_tail 6 to 8, mn_cm2_pair 3 to 4
     - 9160 (1.80)
     - 2249 (2.56)
     - 4423 (1.62)
     - 4810 (2.49)
   * - 6
     - 120, 90, 58.5, 6, 0.77
     - mp_tail 20 to 24, mp_in 48 to 72, mp_src 14 to 17, mp_pcasc 14 to 17, mn_ncasc 14 to 17, mn_sink 12 to 15, mn_trim 23 to 20, mn_cm1 4 to 3, mn_cm1_load 4 to 3, mn_out 11 to 9, mp_load 22 to 18, cc 13 to 14
     - 13005 (1.87)
     - 1944 (2.69)
     - 4423 (1.50)
     - 3805 (2.49)
   * - 7
     - 100, 100, 55.5, 4, 0.79
     - mp_in 48 to 72, mn_out 11 to 10, mp_load 22 to 20, mp_cm2 3 to 2, mp_cm2_load 3 to 2, mn_cm2_tail 6 to 4, mn_cm2_pair 3 to 2, cc 13 to 12
     - 11062 (1.90)
     - 2249 (2.56)
     - 3252 (1.39)
     - 3095 (2.67)
   * - 8
     - 110, 90, 44.5, 6, 0.9
     - mp_tail 20 to 22, mp_src 14 to 15, mp_pcasc 14 to 15, mn_ncasc 14 to 15, mn_sink 12 to 13, mn_trim 23 to 25, mn_out 11 to 9, mp_load 22 to 18, cc 13 to 16
     - 9803 (1.80)
     - 2249 (2.56)
     - 4423 (1.34)
     - 3805 (2.49)
   * - 9
     - 80, 90, 47, 8, 1.12
     - mp_tail 20 to 16, mp_src 14 to 11, mp_pcasc 14 to 11, mn_ncasc 14 to 11, mn_sink 12 to 9, mn_trim 23 to 19, mn_out 11 to 9, mp_load 22 to 18, mp_cm2 3 to 4, mp_cm2_load 3 to 4, mn_cm2_tail 6 to 8, mn_cm2_pair 3 to 4, cc 13 to 12
     - 8723 (1.87)
     - 2249 (2.56)
     - 3422 (1.38)
     - 4810 (2.49)
   * - 10
     - 90, 90, 58.5, 6, 0.79
     - mp_tail 20 to 18, mp_in 48 to 72, mp_src 14 to 13, mp_pcasc 14 to 13, mn_ncasc 14 to 13, mn_sink 12 to 11, mn_trim 23 to 21, mn_out 11 to 9, mp_load 22 to 18, cc 13 to 11
     - 10285 (1.94)
     - 2249 (2.56)
     - 3422 (1.48)
     - 3805 (2.49)
   * - 11
     - 90, 90, 57, 6, 0.84
     - mp_tail 20 to 18, mp_in 48 to 72, mp_src 14 to 13, mp_pcasc 14 to 13, mn_ncasc 14 to 13, mn_sink 12 to 11, mn_trim 23 to 21, mn_out 11 to 9, mp_load 22 to 18, cc 13 to 11
     - 10285 (1.94)
     - 2249 (2.56)
     - 3422 (1.48)
     - 3805 (2.49)
   * - 12
     - 80, 110, 58, 6, 1.04
     - mp_tail 20 to 16, mp_src 14 to 11, mp_pcasc 14 to 11, mn_ncasc 14 to 11, mn_sink 12 to 9, mn_trim 23 to 19, cc 13 to 9
     - 8723 (1.87)
     - 2249 (2.56)
     - 3020 (1.50)
     - 3805 (2.49)

bias is 7,164 um2 (2.48) in every draw, since none of the five choices reaches it. stage1 meets its 1.8 in seed 5, whose stage1 is the committed design's, and in seed 8 (1.798); elsewhere it reads 1.83 to 1.95, the most where the pair has 72 units a side, because the pair's rows are 2.1 times their gate. The draws leave parts of the layout unexercised: bias, an input pair of other than 48 and 72 units a side, and an odd loop tail.

Extraction study
----------------

The block is signed off after extraction, so we measured what extraction does to it before the top cell exists. ``make`` (its target ``stitched``) extracts the five sub-cells and writes, in build/stitched, the amplifier's netlist with each sub-cell's subcircuit replaced by its extracted netlist, in three forms:

.. list-table::
   :header-rows: 1

   * - Form
     - Sub-cells from
     - Resistors
   * - amplifier_c.spice
     - ``signoff extract`` with ``parasitics = "c"`` (capacitance only)
     - 0
   * - amplifier_rc.spice
     - ``signoff extract`` with ``parasitics = "rc"``, as signoff signs the sub-cells off
     - 31,799
   * - amplifier_view.spice
     - the project's RC view (saktile/view.py and scripts/extract_view.tcl, below)
     - 13,079

The counts are those of the sub-cells on their supply grid (commit f07e624), stage2_half's counted twice; on the first drawing they were 29,014 and 2,649, with the view's reduction of that time.

saktile/stitch.py does the replacing. It fails when a sub-cell is not in the schematic or has no extracted file, when the extracted subcircuit's ports differ from the schematic's in name or order, and on a card it cannot read (tests/test_stitch.py). Every bench of the amplifier runs on each form through signoff, for example ``signoff sim signoff/amplifier.toml ac --corner ff_hot_3v6 -D netlist=build/stitched/amplifier_rc.spice``, since the schematic path of signoff/amplifier.toml is the entry ``netlist`` of its ``[vars]``. Nothing under build/stitched is committed.

Two benches had to change to run on an extracted netlist. The startup bench read the start-up leg's current by a device's schematic name, which extraction renumbers, so it failed on all three forms; it now prints the leg's sense node. cmloop.py gave a piece of a sub-cell's port net (cm1__t3 inside stage1) the instance's path, so the splice found no finger on the control net; a piece of a port net now stays a piece of the net that the port is on (tests/test_cmloop.py).

The figures of this section up to After the mirror families are from runs of scripts/extraction_study.py on 2026-12-25, on the first drawing's build (commit 0536e54); the later subsections name their own builds. Each run is one ``signoff sim`` of one bench at one corner with no mismatch samples, on one core, and the script writes the figures and times to build/study/results.json.

Figures on the three forms
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - C only
     - Signoff's RC
     - Project's view
   * - DC gain (dB)
     - tt
     - 120.65
     - 120.65
     - 120.39
     - 120.56
   * - 
     - ff_hot_3v6
     - 115.10
     - 115.10
     - 114.57
     - 114.72
   * - unity-gain frequency (MHz)
     - tt
     - 54.31
     - 52.27
     - 44.69
     - 43.92
   * - 
     - ff_hot_3v6
     - 35.16
     - 34.08
     - 30.28
     - 29.80
   * - phase margin (deg)
     - tt
     - 74.13
     - 67.50
     - 65.75
     - 65.42
   * - 
     - ff_hot_3v6
     - 65.81
     - 60.19
     - 58.09
     - 57.60
   * - stage 1 loop margin (deg)
     - tt
     - 61.69
     - 58.87
     - 58.80
     - 58.15
   * - 
     - ff_hot_3v6
     - 59.90
     - 57.17
     - 56.87
     - 56.39
   * - stage 2 loop margin (deg)
     - tt
     - 65.99
     - 61.43
     - 61.83
     - 61.45
   * - 
     - ff_hot_3v6
     - 65.89
     - 61.19
     - 61.37
     - 61.11
   * - supply current (mA)
     - tt
     - 0.5845
     - 0.5845
     - 0.5242
     - 0.5200
   * - 
     - ff_hot_3v6
     - 0.4757
     - 0.4757
     - 0.4320
     - 0.4293
   * - offset with no mismatch (mV)
     - tt
     - 0.00
     - 0.00
     - 2.12
     - 3.51
   * - 
     - ff_hot_3v6
     - 0.00
     - 0.00
     - 1.17
     - 2.28
   * - 1% settling (ns)
     - tt
     - 74.1
     - 104.7
     - 112.5
     - 113.4
   * - 
     - ff_hot_3v6
     - 91.4
     - 127.0
     - 134.3
     - 136.1
   * - CMRR, PSRR at 1 kHz with no mismatch (dB)
     - tt
     - 248, 232
     - 177, 180
     - 90.6, 90.4
     - 87.1, 85.6
   * - start-up ratio
     - tt, ff_hot_3v6
     - 1.00
     - 1.00
     - 1.00
     - 1.00

Capacitance alone costs 6.6 degrees of phase margin at tt and 5.6 at ff_hot_3v6, and the resistance of signoff's RC netlist 1.8 and 2.1 more, leaving 58.1 degrees at ff_hot_3v6 against the specification's 55 before the top cell adds a wire. The resistance also takes 10.3% of the supply current at tt and 9.2% at ff_hot_3v6, 14.5% and 11.1% of the unity-gain frequency, and puts 2.1 mV of systematic offset on a netlist with no mismatch. CMRR and PSRR with no mismatch fall from numerical residue to about 90 dB. The loop margins move by less than half a degree.

What moves them
~~~~~~~~~~~~~~~

We split signoff's RC netlist by net and by sub-cell: each variant keeps the resistance of some nets and shorts the rest, every piece of a shorted net joined on one node (``short_nets`` in saktile/stitch.py).

.. list-table::
   :header-rows: 1

   * - Resistance kept
     - Corner
     - Unity-gain frequency (MHz)
     - Phase margin (deg)
     - Supply current (mA)
     - Offset (mV)
   * - none (C only)
     - tt
     - 52.27
     - 67.50
     - 0.5845
     - 0.00
   * - every net (signoff's RC)
     - tt
     - 44.69
     - 65.75
     - 0.5242
     - 2.12
   * - vdd and vss only, every sub-cell
     - tt
     - 42.98
     - 64.80
     - 0.5218
     - 2.11
   * - every net but vdd and vss
     - tt
     - 55.75
     - 68.29
     - 0.5870
     - 0.00
   * - every net of stage1, C only elsewhere
     - tt
     - 43.78
     - 65.79
     - 0.5286
     - 2.10
   * - vdd of stage1 only
     - tt
     - 40.23
     - 59.00
     - 0.4798
     - -7.90
   * - vss of stage1 only
     - tt
     - 58.12
     - 74.38
     - 0.6607
     - 10.55
   * - every net of stage2_half but vdd and vss
     - tt
     - 55.32
     - 68.44
     - 0.5844
     - 0.00
   * - vdd and vss, and o1, xz and out of stage2_half
     - tt
     - 44.56
     - 66.60
     - 0.5217
     - 2.11
   * - every net of stage1 but vdd and vss, C only elsewhere
     - tt
     - 52.34
     - 67.24
     - 0.5844
     - 0.00
   * - every net of cmfb1, cmfb2 and bias but vdd and vss, C only elsewhere
     - tt
     - 52.58
     - 67.66
     - 0.5871
     - 0.00
   * - vdd and vss only, every sub-cell
     - ff_hot_3v6
     - 29.76
     - 56.75
     - 0.4304
     - 1.16
   * - every net but vdd and vss
     - ff_hot_3v6
     - 35.03
     - 62.09
     - 0.4774
     - 0.00
   * - every net of stage2_half but vdd and vss
     - ff_hot_3v6
     - 34.88
     - 61.98
     - 0.4757
     - 0.00
   * - vdd and vss, and o1, xz and out of stage2_half
     - ff_hot_3v6
     - 30.24
     - 58.62
     - 0.4304
     - 1.16

Two things move the figures.

- The supply wiring of stage1. Its vdd and vss are met3 trunks in one side channel, fed at the port label, and the sources of its tail, branch sources and sinks sit up to 212 ohm (vdd) and 129 ohm (vss) from that label (scripts/net_resistance.py on signoff's RC netlist). An ``op`` of the stitched RC netlist at tt (one ngspice run outside CI) put the farthest piece of stage1's vdd 17 mV below the pin and of its vss 8 mV above it, against at most 2.1 mV in the other sub-cells. With pbias and nbias made in bias, whose supplies barely drop, the PMOS in stage1 see 17 mV less source-gate voltage and the NMOS 8 mV less, so the tail and the branches run 10% short, and the unity-gain frequency, which follows the input pair's gm, falls by 14.5%. vdd alone and vss alone move the current in opposite senses and the offset by -7.9 and +10.6 mV; together they leave 2.1 mV, because the drops differ between the two sides of the folding branches, which are mirror images about the axis while the port pins of both supplies stand in the left channel. The supplies' resistance alone gives the whole current drop and the offset, and a unity-gain frequency 1.7 MHz under the full RC netlist's, which the Rz path gives back.
- The wiring of the Rz and Cc path in stage2_half (o1, xz and out): it puts about 100 ohm in series with Rz's 1,528 ohm (27 ohm from o1's port to the resistor's head and 71 ohm from its other head to xz's), which moves the zero down and raises the unity-gain frequency by 3 MHz (5.8%) and the phase margin by 0.9 degrees on its own. That is why the signal nets raise the unity-gain frequency while the supplies lower it.

The resistance of every other net (the gates, the folding nodes, the bias lines and the loops' nets) moves the unity-gain frequency by at most 0.6%, the supply current by at most 0.5%, the phase margin by at most 0.3 degrees and each loop margin by at most 0.1 degrees (the last rows: the signal nets of stage1 and of cmfb1, cmfb2 and bias with ac and supply alone, and every net but the supplies against stage2_half's signal nets).

Signoff's RC netlist
~~~~~~~~~~~~~~~~~~~~

Signoff's RC netlists of the five sub-cells hold 29,014 resistors with stage2_half counted twice, and 6,139 of them are above 1 MOhm, up to 7.2e14 Ohm, 5,719 of those on vss. They are not bodies hanging on near-open resistors. Magic's own network (build/stitched/logs_rc/cells/NAME/rc/flat.spice) tops out at 73 kOhm; signoff takes out its inner nodes, and the values above 1 MOhm are the meshes that this leaves between terminals, each in parallel with a path of a few hundred ohm. scripts/net_resistance.py solves each net's network and gives the greatest resistance from each kind of terminal to the net's port node:

.. list-table::
   :header-rows: 1

   * - Sub-cell
     - Net
     - Sources (ohm)
     - Bodies (ohm)
     - Gates (ohm)
   * - stage1
     - vdd, vss
     - 212, 129
     - 165, 211
     - 500, 499
   * - cmfb1
     - vdd, vss
     - 141, 96
     - 127, 188
     - 429, 434
   * - stage2_half
     - vdd, vss
     - 94, 50
     - 46, 137
     - 382, 389
   * - cmfb2
     - vdd, vss
     - 125, 58
     - 111, 80
     - 413, 429
   * - bias
     - vdd, vss
     - 83, 55
     - 71, 125
     - 384, 414

Every body reaches its tap net through at most 211 ohm, and no terminal of any net is farther than 630 ohm from its port (the gate of vrep in cmfb1). Shorting every resistor above 1 MOhm, as the review did, shorts parts of the supply meshes and takes out a part of the drop, which is why the current rose halfway back. The netlist is physically right as far as we could measure it, so it needs no 'tool:' row. Its fault is its cost: 8 to 12 times the capacitance-only time per run (below).

The project's RC view
~~~~~~~~~~~~~~~~~~~~~

saktile/view.py runs scripts/extract_view.tcl in Magic on each sub-cell's GDS and reduces the netlist that it writes. The Magic script flattens the cell, drops its cells' own pin labels and labels every net once with its schematic name, from build/view/NAME.labels, which the build writes from the floorplan: each label is a point, for a port at the middle of its pin, where the GDS has the pin's text, and for an inner net on the first cell pin on it. A label over a whole pin would join the wire under it into one node. Magic then names the nets as the schematic does, and the view writes a piece n.t3 as n__t3, as signoff does. A net labelled twice would lose its resistance between the two labels, since Magic joins them into one node; a first try with a label at every cell pin put the whole supply drop of stage1 on the port node. The script gives resistance (``extresist include``) only to the nets where it moves a figure: vdd and vss in every sub-cell, and o1, xz and out in stage2_half. The reduction then, on each resistive net:

- moves every terminal of a dummy wholly on a supply to the port node;
- leaves every other terminal on its own piece, a gate's or a body's too, except where that piece hangs from the rest of the net by a single piece with no current-carrying terminal beyond it, in which case the terminal moves to that piece, at the same potential, and the dead end goes;
- joins no two pieces by their resistance, however small;
- takes out the pieces that no terminal holds, each by the exact star-to-mesh step, in the order that adds fewest resistors and only as far as the count of resistors is least, leaving out a fill-in under 1e-8 of both ends' conductance, so the resistance between the pieces that stay is kept;
- leaves out the capacitance to vss that extresist writes a second time over a resistive net's pieces (on stage2_half's xz, o1 and out its sum equals the net's couplings to other nets, 28.5 against 28.7 fF on xz and 89.1 against 89.1 fF on out), moves the capacitors of a piece taken out to its best-joined neighbour, and adds those between the same two pieces into one.

tests/test_view.py holds the reduction exact on a small network; a chain of ten 0.5 ohm pieces on a supply, which must keep its end-to-end drop; a body on an inner piece of a strap, which must stay there, and one at a dead end, which must sit at its tap's potential; a gate on a supply piece that carries current; a chain of small pieces on xz, which must keep its 30 ohm to the Cc plate; the capacitance written twice; and a refusal of each garbled card. The rest of this subsection and Run times describe the first drawing's sub-cells and the reduction of that time, which joined the two pieces of every resistor under 10 ohm and moved the gates and bodies on a supply to the port (design review, finding 19); On the supply grid gives the figures of the reduction above. On the first drawing the view held 2,649 resistors, 11.0 times fewer than signoff's 29,014, and 685 capacitors against 1,565; stage1 takes 2,305 of the resistors, as meshes among the sources of each trunk. A copy of the sub-cells' configuration with ``extracted = "build/stitched/view/{cell}.spice"`` passed signoff's pex on all five sub-cells (one run outside CI), which holds a view to the schematic and to at least half of Magic's capacitance.

Against signoff's RC netlist, the view lies within the bounds that the plan sets at both corners:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - tt
     - ff_hot_3v6
   * - DC gain
     - 0.5 dB
     - +0.17 dB
     - +0.15 dB
   * - unity-gain frequency
     - 3%
     - -1.7%
     - -1.6%
   * - phase margin
     - 1 degree
     - -0.33
     - -0.49
   * - stage 1 loop margin
     - 1 degree
     - -0.65
     - -0.48
   * - stage 2 loop margin
     - 1 degree
     - -0.38
     - -0.26
   * - supply current
     - 1%
     - -0.8%
     - -0.6%

The offset with no mismatch is not within such a bound: 3.5 mV on the view against 2.1 mV at tt, and 2.3 against 1.2 mV at ff_hot_3v6. It is the difference of two drops of 8 to 17 mV on the two sides of stage1, so a small difference in the supply networks shows in it several times larger: the view joins pieces under 10 ohm and puts quiet terminals on the port, and Magic's network for the view is simplified where signoff's is not. Both forms say the same thing: stage1's supplies must be fed symmetrically before the offset row can be judged after extraction. With the 30-sample three sigma of 4.7 mV about the mean from the schematic, a mean of 2.1 mV would put the offset's upper side at 6.9 mV, over the specification's 5 mV.

tests/test_view.py runs ac and supply at tt on the view and on signoff's RC netlist and holds the four figures of the plan within their bounds, and shows that the comparison catches what it must: the capacitance-only netlist, which is the view with every resistor network lost, misses on the supply current, and the view with every capacitance doubled misses on the unity-gain frequency or the phase margin.

Run times
~~~~~~~~~

One run of scripts/extraction_study.py at tt, every bench on the three forms in turn on one core (``--cores 2``), no other simulation on that core, gives each bench's time, model loading included:

.. list-table::
   :header-rows: 1

   * - Bench
     - C only (s)
     - Project's view (s)
     - Signoff's RC (s)
     - View / C
     - RC / C
   * - ac
     - 4.6
     - 6.2
     - 44.3
     - 1.35
     - 9.6
   * - supply
     - 3.5
     - 4.3
     - 19.6
     - 1.23
     - 5.6
   * - noise
     - 4.8
     - 6.7
     - 36.2
     - 1.40
     - 7.5
   * - offset
     - 3.9
     - 5.8
     - 54.1
     - 1.49
     - 13.9
   * - rejection
     - 6.8
     - 8.4
     - 62.5
     - 1.24
     - 9.2
   * - cmloop1
     - 5.9
     - 8.0
     - 61.3
     - 1.36
     - 10.4
   * - cmloop2
     - 5.9
     - 8.0
     - 57.3
     - 1.36
     - 9.7
   * - startup (transient)
     - 10.4
     - 13.5
     - 106.1
     - 1.30
     - 10.2
   * - swing (transient)
     - 7.9
     - 11.7
     - 99.3
     - 1.48
     - 12.6
   * - settling (transient)
     - 12.2
     - 14.1
     - 148.6
     - 1.16
     - 12.2

Every AC, DC and noise bench on the view lies within the plan's 1.5 times its capacitance-only time in this run, the offset bench at the edge: five paired runs of the offset bench alone under farm-bench (view and C only in turn on one core) read 1.57 at the median, 1.52 to 1.65, so it stays on signoff/pending. The cost is the operating point, not the resistors' share of each solve: the view's takes about 1,300 Newton iterations at tt against about 770 on the capacitance-only netlist (one ngspice run of the offset deck each), and every bench pays it once; with stage1's view alone it took 1,240 and with stage2_half's alone 1,020. The offset bench, one operating point and one AC point, pays it most. Its second operating point, which gave the loop's gain from a 1 mV step, is now an AC point at 1 mHz from the first one's small signal, which read the same offset on both forms and took the view's ratio from 1.75 to 1.49 in the same kind of run. The ceiling that we set for each transient on the view is 1.5 times its capacitance-only time and 15 s a run at tt on one core; startup, swing and settling meet it. Signoff's RC netlist costs 5.6 to 13.9 times the capacitance-only time.

Not timed here: the 21 corners and the mismatch samples, which the projection below takes from these runs, and ``make stitched`` itself, which took 18 to 25 s on two cores (two ``signoff extract`` runs and the view's five Magic runs).

The decision
~~~~~~~~~~~~

The top cell will be signed off on the project's view. Its configuration will name the view that saktile.view writes from the top cell's GDS with ``extracted = "path"``, which signoff holds to the schematic and to at least half of Magic's capacitance; the five sub-cells' views already pass that check. Signoff's own RC netlist is physically right, and it stays the reference that the view is compared with (tests/test_view.py at tt, and the study at two corners), but it does not fit: the amplifier's sign-off on it would take about 3.4 hours on two cores.

The projection takes the runs of the amplifier's last sign-off on the schematic (signoff run signoff/amplifier.toml on this change, outside CI: 309 runs of spec and 63 of the three faults, each fault 21 corners of its row's bench) and the times per run of the table above:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - On the view (core-s)
     - On signoff's RC (core-s)
   * - ac (21 corners, and the faults comp_cap_quarter and cm2_tail_one_unit)
     - 63
     - 391
     - 2,791
   * - supply
     - 21
     - 90
     - 412
   * - startup (21 corners, and the fault startup_deleted)
     - 42
     - 567
     - 4,456
   * - rejection (21 corners, 30 samples)
     - 51
     - 428
     - 3,188
   * - noise
     - 21
     - 141
     - 760
   * - swing
     - 21
     - 246
     - 2,085
   * - settling
     - 21
     - 296
     - 3,121
   * - offset (30 samples)
     - 30
     - 174
     - 1,623
   * - cmloop1 (21 corners, 30 samples)
     - 51
     - 408
     - 3,126
   * - cmloop2 (21 corners, 30 samples)
     - 51
     - 408
     - 2,922
   * - all
     - 372
     - 3,149 (26 minutes on two cores)
     - 24,484 (3.4 hours)

With the primitives' and the sub-cells' simulations (175 s and 17 s in the CI run at 0536e54) the amplifier on the view comes to about 29 minutes of the 40 that the plan allows every simulation on two cores, before the top cell's own wires, which will add resistors to the view and time to each run that this study did not measure. No bench needs a shorter form on the view. On signoff's RC netlist every bench would need one. The figure to hold is the full CI run under ``taskset -c 0,1`` on the top cell, before the view is adopted (design review, finding 14).

Each fault of the amplifier patches its circuit, so on the top cell each must simulate a view of its own patched layout (design review, finding 17). Today the faults build with ``make amplifier-netlist`` and run on the schematic. With the top cell, the build of each fault becomes a target that remakes the amplifier's netlist, the layouts of the sub-cells and of the top, and then the view, from the patched copy, so that signoff's run of the fault finds a view extracted from what the patch drew. The view's Magic runs took about 4 s for the five sub-cells in ``make stitched``, so the three faults add about 15 s of extraction to CI on top of their rebuilds. The test that a fault copy's view differs from the clean view in the patched devices, and keeps the net naming (NET__* pieces, the labelled nets, x1_n for an inner net of the top), comes with the top cell.

After the mirror families
~~~~~~~~~~~~~~~~~~~~~~~~~

The same benches ran on the sub-cells of commit d6f0de1 (``scripts/extraction_study.py --variants schematic,c,rc,view --benches ac,supply,cmloop1,cmloop2,offset --corners tt,ff_hot_3v6``, one run outside CI on the build of ``make``). Against the first drawing's figures above:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - C only, first drawing and now
     - Signoff's RC, first drawing and now
     - Project's view, first drawing and now
   * - unity-gain frequency (MHz)
     - tt
     - 52.27, 52.18
     - 44.69, 52.05
     - 43.92, 53.77
   * - 
     - ff_hot_3v6
     - 34.08, 34.04
     - 30.28, 33.57
     - 29.80, 34.29
   * - phase margin (deg)
     - tt
     - 67.50, 67.07
     - 65.75, 66.96
     - 65.42, 66.52
   * - 
     - ff_hot_3v6
     - 60.19, 59.80
     - 58.09, 60.23
     - 57.60, 60.14
   * - stage 1 loop margin (deg)
     - tt
     - 58.87, 58.54
     - 58.80, 59.98
     - 58.15, 58.68
   * - 
     - ff_hot_3v6
     - 57.17, 56.83
     - 56.87, 57.89
     - 56.39, 57.01
   * - stage 2 loop margin (deg)
     - tt
     - 61.43, 61.25
     - 61.83, 62.90
     - 61.45, 61.29
   * - 
     - ff_hot_3v6
     - 61.19, 61.01
     - 61.37, 62.27
     - 61.11, 61.13
   * - supply current (mA)
     - tt
     - 0.5845, 0.5845
     - 0.5242, 0.5715
     - 0.5200, 0.5809
   * - 
     - ff_hot_3v6
     - 0.4757, 0.4757
     - 0.4320, 0.4654
     - 0.4293, 0.4737
   * - offset with no mismatch (mV)
     - tt
     - 0.00, 0.00
     - 2.12, 0.11
     - 3.51, 0.01
   * - 
     - ff_hot_3v6
     - 0.00, 0.00
     - 1.17, 0.09
     - 2.28, 0.01

The supplies moved most. stage1's families take their sources out of both sides, each from a source track that spans its array, so every source reaches a channel within half a family's width, and the supply current on signoff's RC netlist lies 2.2% under the schematic's at tt in place of 10.3%; the unity-gain frequency follows the current, and the offset with no mismatch falls to 0.1 mV. An intermediate drawing, whose sources left stage1's families at one side only, read the unity-gain frequency at 55.82 and 35.05 MHz with the supplies' resistance shorted (the study's variant ``rc_no_supplies``, one run), against the first drawing's 55.75 and 35.03, and at 42.18 and 28.71 MHz with the supplies' resistance alone kept: the supply wiring makes the whole difference.

Capacitance costs a little more than it did, since each folding node's track now spans its family (Sub-cells, Routing balance): on the capacitance-only netlist every margin lies 0.2 to 0.4 degrees under the first drawing's and the unity-gain frequency 0.1 to 0.2% under it. On the project's view every figure is better than the first drawing's at both corners but one: the stage 2 loop's margin at tt, 61.29 against 61.45 degrees, 0.16 degrees under. Its capacitance-only figure moved by as much (61.25 against 61.43). Stitching the capacitance-only netlists of the two drawings sub-cell by sub-cell (one-off runs outside CI, tt) puts it on stage1 and cmfb1: with the first drawing's stage1 in place of the new one the margin reads 61.38, with its cmfb1 61.39, and with its cmfb2 61.15, since the new cmfb2 gains 0.10 degrees; stage2_half and bias move it by less than 0.01. The new stage1's folding nodes carry more (pfoldp 107 fF against 64, foldp 273 against 243, the tail 634 against 595), because each member's drain track spans its family's rows and lies between source tracks, and cmfb1's o1 1.0 fF more, 0.7 fF of it to vrep, which leaves the PMOS family on both sides. It stays a miss of this drawing, small against the row's 45 degrees.

The view and signoff's RC netlist no longer agree within the view's bounds at tt: the view reads the unity-gain frequency 3.3% and the supply current 1.6% above signoff's RC (53.77 against 52.05 MHz, 0.5809 against 0.5715 mA). The families' source tracks now carry most of the supply current, and their pieces between two column vias are 2 to 3 ohm each, which the view joins into one node, so it hides the drop along them (design review, finding 19). tests/test_view.py kept that comparison as a listed miss until the grid (On the supply grid). Two trials of the remedy that finding 19 asks for were run outside the tree and dropped: joining no supply pieces read the frequency 4.2% under signoff's RC, and keeping every body on its own piece as well read it 3.8% under, with 43,044 resistors against signoff's 28,499.

On the supply grid
~~~~~~~~~~~~~~~~~~

The same benches ran on the sub-cells routed over their cells on the met4 grid (the build of commit f07e624, with the view that ``make`` writes from it with the reduction of The project's RC view), at three corners: ``scripts/extraction_study.py --variants schematic,c,rc,view --benches ac,supply,cmloop1,cmloop2,offset --corners tt,ff_hot_3v6,fs_cold_3v6``, one run outside CI on six cores, no mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - C only
     - Signoff's RC
     - Project's view
     - View against RC
   * - DC gain (dB)
     - tt
     - 120.65
     - 120.65
     - 120.54
     - 120.63
     - +0.09
   * -
     - ff_hot_3v6
     - 115.10
     - 115.10
     - 114.97
     - 115.08
     - +0.11
   * -
     - fs_cold_3v6
     - 127.60
     - 127.60
     - 127.52
     - 127.58
     - +0.06
   * - unity-gain frequency (MHz)
     - tt
     - 54.31
     - 52.15
     - 54.09
     - 53.88
     - -0.39%
   * -
     - ff_hot_3v6
     - 35.16
     - 34.04
     - 34.52
     - 34.46
     - -0.17%
   * -
     - fs_cold_3v6
     - 123.02
     - 112.61
     - 122.18
     - 120.58
     - -1.31%
   * - phase margin (deg)
     - tt
     - 74.13
     - 67.02
     - 67.97
     - 67.78
     - -0.19
   * -
     - ff_hot_3v6
     - 65.81
     - 59.73
     - 61.24
     - 60.97
     - -0.27
   * -
     - fs_cold_3v6
     - 70.53
     - 62.02
     - 57.27
     - 58.06
     - +0.80
   * - stage 1 loop margin (deg)
     - tt
     - 61.69
     - 58.91
     - 59.31
     - 59.20
     - -0.11
   * -
     - ff_hot_3v6
     - 59.90
     - 57.25
     - 57.58
     - 57.48
     - -0.10
   * -
     - fs_cold_3v6
     - 64.22
     - 61.42
     - 61.93
     - 61.81
     - -0.12
   * - stage 2 loop margin (deg)
     - tt
     - 65.99
     - 62.06
     - 62.35
     - 62.33
     - -0.02
   * -
     - ff_hot_3v6
     - 65.89
     - 61.93
     - 62.20
     - 62.16
     - -0.04
   * -
     - fs_cold_3v6
     - 67.64
     - 63.82
     - 64.15
     - 64.18
     - +0.02
   * - supply current (mA)
     - tt
     - 0.5845
     - 0.5845
     - 0.5823
     - 0.5830
     - +0.13%
   * -
     - ff_hot_3v6
     - 0.4757
     - 0.4757
     - 0.4743
     - 0.4748
     - +0.11%
   * -
     - fs_cold_3v6
     - 0.7134
     - 0.7134
     - 0.7100
     - 0.7110
     - +0.15%
   * - offset with no mismatch (mV)
     - tt
     - 0.000
     - 0.000
     - 0.014
     - 0.013
     - -0.001
   * -
     - ff_hot_3v6
     - 0.000
     - 0.000
     - 0.012
     - 0.012
     - -0.001
   * -
     - fs_cold_3v6
     - 0.000
     - 0.000
     - 0.016
     - 0.016
     - 0.000

With the grid the stitched forms lose little to their supplies. The supply current on signoff's RC netlist lies 0.38% under the schematic's at tt and 0.30% under it at ff_hot_3v6, against 10.3% on the first drawing and the plan's 2%, and the offset with no mismatch is 0.014 and 0.012 mV, against 2.1 and 1.2 mV and the plan's 0.3 mV (design review, finding 21). The largest drops and the mirror differences are in Sub-cells, Supply grid. The unity-gain frequency, the phase margin and both loop margins on the view are better than the first drawing's and the mirror families' at tt and ff_hot_3v6 (After the mirror families). The margin lost against the schematic is now capacitance, as the C-only column shows, and the sizing with the layout's parasitics takes it up.

The view lies within every bound of its comparison with signoff's RC netlist at all three corners: DC gain within 0.5 dB, unity-gain frequency within 3%, each margin within 1 degree, supply current within 1%, offset within 0.2 mV, and each sub-cell's largest drop within 0.1 mV (0.002 mV at most, Sub-cells, Supply grid). tests/test_view.py holds the four figures of the ac and supply benches and the offset at tt, and each sub-cell's largest drop at tt through scripts/supply_drop.py; the comparison at ff_hot_3v6 and fs_cold_3v6 is this run's.

Two changes of the reduction brought it there. The first is finding 19's: no supply pieces joined by their resistance, and every body kept on its own piece. The second came from the cold corner. With the pieces of o1, xz and out in stage2_half still joined under 10 ohm, the view read the unity-gain frequency 3.8% under signoff's RC at fs_cold_3v6 (117.58 against 122.18 MHz) and the phase margin 2.05 degrees over it. Single-net variants of the study at that corner, one ac run each with every other sub-cell capacitance only, put it on stage2_half's own nets: signoff's RC of stage2_half alone reads 121.22 MHz, of its o1, xz and out alone 123.08, of xz alone 118.63, and the view's stage2_half 117.64. xz runs from Rz's end to the Cc array in pieces that are each under 10 ohm, so the view joined it into one node and lost the wiring resistance that adds to Rz; the same view with no pieces joined on the three nets read 120.99 MHz. The reduction now joins no pieces on any net, which gives the figures above. A copy of the sub-cells' configuration with ``extracted = "build/stitched/view/{cell}.spice"`` passes signoff's pex on all five sub-cells with this view (one run, ``--only pex``).

Run time
^^^^^^^^

Keeping every body on its own piece costs run time, though it moves no figure. The stitched view holds 13,079 resistors (stage2_half's counted twice, as the study counts them), against 31,799 on signoff's RC netlist, because each body's piece stays a node and the pieces of the rings between them stay meshed. Five paired runs of each bench at tt under farm-bench, the view and the capacitance-only netlist in turn on one core, with other simulations on other cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - C only (s)
     - Project's view (s)
     - View / C
     - Bodies on the nearest current-carrying piece (s)
     - That form / C
   * - ac
     - 4.47
     - 16.82
     - 3.73
     - 7.24
     - 1.43
   * - offset
     - 4.06
     - 13.01
     - 3.17
     - 6.82
     - 1.53
   * - startup (transient)
     - 9.20
     - 28.13
     - 3.06
     - 13.06
     - 1.38

The medians are given; the second form's startup was three pairs. Every bench on the view is over the plan's 1.5 times its capacitance-only time, and the startup transient is over the ceiling of 15 s a run at tt. At those ratios the projection of Run times for the amplifier's sign-off on the view comes to about 3.2 times its 3,149 core-s, about 84 minutes on two cores against the 40 that the plan allows every simulation. The row saktile:study:view_run_time on signoff/pending carries it.

The table's second form, built once outside the tree, moves each gate and body on a resistive net to the current-carrying piece nearest its own by path resistance, in place of keeping its piece. It holds 3,374 resistors and read the same figures as the view within 0.001 MHz and 0.01 degrees at tt, 0.01 MHz and 0.01 degrees at fs_cold_3v6 and ff_hot_3v6, the same offset to 1 uV and the same drops to 0.001 mV. A body then sits at most the drop between its piece and that source's piece from its own potential, a small fraction of the 0.5 mV largest drop. Its run times fit the plan. Moving bodies to the port, finding 19's fault, read the same figures as keeping them on the reduction before the second change (53.225 against 53.224 MHz, 67.407 against 67.408 degrees and 0.0132 mV of offset on both at tt, one run each), with 3,122 resistors and 1.44 times the capacitance-only offset time in three paired runs. On this grid the drops are too small for a body's potential to show. Whether the top cell's view keeps each body on its piece, as finding 19 asks, or takes the second form to fit CI is decided with the top cell, where the view's run time is measured on the whole block.

CI timing
---------

One run of .ci/run on a clean clone of main at commit 75e3246, with an empty HOME, under ``taskset -c 0,1``, on 2026-12-26. It took 2,362 s in all, 39.4 minutes of CI's 60.

.. list-table::
   :header-rows: 1

   * - Part
     - Time (s)
   * - install (venv and Python packages)
     - 17
   * - build (kit reference in Magic, 28 signed-off cells, the amplifier's netlist, its five sub-cells placed and routed on their supply grid, 39 ngspice sweeps of the operating-point tables, the sizing, and the stitched netlists: two ``signoff extract`` runs of the sub-cells and the project's RC view)
     - 92
   * - make check: pytest (1446 tests and two listed misses; the bench, passive, sizing and amplifier tests run ngspice, the passive, pair and sub-cell tests signoff extract, the offset test 30 samples through signoff sim, the view's tests ac, supply and offset at tt on four stitched netlists and the drop script on two, the drop script's test an operating point of signoff's RC netlist, and the fault test a build of the sub-cells in a copy)
     - 504
   * - make check: the ring and dummy check, and ``make draws`` (two designs drawn by seed, each sized, built and run through signoff's DRC, LVS and extraction)
     - 74 for the draws
   * - make check: signoff run primitives (drc, lvs, pex, spec with 69 ngspice runs, four faults)
     - 268
   * - make check: signoff run amplifier_parts (drc, lvs, pex of the five sub-cells, rebuilt, the three balance benches, the five cells benches and the estimate bench, goals, and two faults)
     - 34
   * - make check: signoff run amplifier (rebuilt, spec of 21 corners for ac, supply, startup, swing, rejection, noise, settling, cmloop1 and cmloop2, 30 samples for cmloop1, cmloop2, rejection and offset, goals, and three faults)
     - 1094
   * - make check: the offset row's 30 samples on the stitched view (``signoff sim``)
     - 187

pytest took 181 s more than in the run at d6f0de1. The view's tests now run the offset bench on signoff's RC netlist and on the view, and the drop script takes two operating points of signoff's RC netlist and one of the view in the tests; how the growth splits among the tests was not measured. The primitives' sign-off took 268 s against 185 with the same runs, and no cause was looked for.

Start-up ratio
--------------

The specification's start-up row reads one figure, ``startup.ibias_ratio``, for two runs: a 10 us supply ramp, and a start from the zero-current state at full supply. benches/amplifier/startup_ratio.py prints each run's ratio under its own name (``ibias_ratio_ramp``, ``ibias_ratio_zero``) and sets ``ibias_ratio`` once, to whichever of the two lies farther from 1, so that a ramp that ends at 1.25 cannot pass beside a zero-state start at 1.00. tests/test_startup_ratio.py holds the choice with either run high or low and with one high and the other low, in both orders.
