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

The geometry comes from ``mos_plan`` in saktile/tech/templates.py, and every number in it is a rule of saktile/tech/rules.py or a sum of such rules. A test finds each rule's value in the kit's own files (the DRC and GDS output sections of sky130A.tech, sky130A_mr.drc and the model bins).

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
- Every active gate has its own contact and a met1 stub of 290 nm up to the gate tracks above the row. Each stub runs to the topmost gate track, and each track spans the whole row, so the two sides of a pair see the same wire lengths and the same count of contacts. The area report lists that wiring for every net, and a test holds ``da`` equal to ``db`` and ``ga`` equal to ``gb``.
- The lowest gate track sits 130 nm above the bottom of the gate contact, so that its via1 keeps 85 nm of met1 below it (via.5a) and a stub with one track meets the met1 area rule (met1.6).
- Rows are stacked upwards at the least height that keeps each layer's spacing to the row below. HVNTM keeps its 700 nm (hvntm.2) as well, because Magic grows its own HVNTM around every n diffusion whatever the GDS holds. The ring's thick-oxide marker covers every row.
- Every diffusion must lie within 15 um of a tap (LU.2 for n diffusion, LU.3 for p). Where the ring alone would leave a row beyond that reach, a tap bar of the ring's kind is drawn across the ring between each two rows, at the ring's clearances on both sides, and it merges with the ring's side bars. A row that is beyond reach even between two bars (one finger wider than about 28 um) is refused with an error, by the row generator too.
- A net with more than one track (a net of several rows, or the mirror's gate and input drain) is joined by a met3 strap with one via2 on each of its tracks. The straps of a pair are placed in the order ``ga``, ``da``, ``s``, ``db``, ``gb`` about the middle of the rows, so the two sides' straps are mirror images.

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

The 96-finger pair takes 1410 um2. With no mismatch the same bench reads an offset of 0.15 to 0.19 uV at the three corners (``signoff sim signoff/primitives.toml pair --samples 0``), so the wiring of the two sides adds no offset of its own.

The mirror and the pair are extracted with wire resistance (``parasitics = "rc"``), because a mirror's error at equal drain voltages comes from the resistance of its source and drain wiring. With capacitance alone the mirror bench read 2e-10 %, which says only that the units are drawn alike. With wire resistance the clean-clone CI run at commit 5b10903 gave a mirror error of 0.028 % at ff_hot_3v6, 0.032 % at tt and 0.038 % at ss_cold_3v0, against the specification's 1 %.

Benches
~~~~~~~

The mirror bench feeds 20 uA into the diode-connected reference (10 uA a finger, VGS about 1.0 V at tt and 1.08 V at ss_cold_3v0), and an ideal follower holds the output drain at the reference's drain voltage. The error is the output current against six times the input. The pair bench connects each side as a diode, draws 60 uA from each drain and reads the difference of the two gate voltages. Both benches live in benches/primitives and are tested against a hand calculation, the mirror against one unit simulated alone at the bench's gate voltage, and the pair against a single finger of L = 1.2 um beside one of L = 1 um.

Size sweep
~~~~~~~~~~

Beyond the signed-off cells, ``python scripts/sweep.py groups`` draws every group shape (interdigitated and common-centroid pairs, a pair of four rows, 2:1 and 6:1 mirrors, a stack of two and one of three devices in two units) for both kinds at the four corners of W (0.42 and 20 um) and L (0.5 and 20 um), and 30 random sizes of seed 2026 with one or two dummies. Its first run found two problems, both mended as described above. Magic flagged HVNTM spacing in a common-centroid pair of W = 3.355 um, and LU.2 and LU.3 in pairs of two rows of W = 20 um and of four rows from W = 6.69 um (L = 17.4 um). After the two changes, all 86 cells passed ``signoff run build/sweep_groups/sweep.toml --only drc,lvs`` and the ring and dummy check. The sweep is run outside CI.

Ring and dummy check
~~~~~~~~~~~~~~~~~~~~

The check traces each end gate's net through poly, licon, li and the metals up to met3 with klayout.db's netlist extraction. A gate counts as a dummy only when it is on one net with both diffusion pieces beside it. A gate tied to one of its pieces alone is not enough, because a diode-connected device, such as a mirror's reference unit placed at the end of a row, would then pass as a dummy. The tests draw that case at each end and expect a failure. A ring encloses what lies inside its tap's outer edge, so a ring with tap bars across it encloses the gates of every row between them, while a gap in the ring opens the row beside it.

The faults ring_deleted (the 6:1 mirror drawn without its ring) and dummies_deleted (the upper row of each common-centroid pair drawn without dummies) are patches in tests/faults. signoff plants each in a copy of the tree, rebuilds it with ``make`` and expects ``make rings`` to fail and name the group.

CI timing
---------

One run of .ci/run on a clean clone of main at commit c7095dd, with an empty HOME, under ``taskset -c 0,1``, on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Part
     - Time (s)
   * - install (venv and Python packages)
     - 24
   * - build (kit reference in Magic, 15 rows, 5 matched groups)
     - 7
   * - make check: pytest (267 tests, of which the bench tests run ngspice)
     - 42
   * - make check: signoff run primitives (drc, lvs, pex, spec with 3 mirror runs and 30 pair samples, two faults)
     - 40
   * - make check: signoff run amplifier
     - 1
   * - whole run
     - 120

The primitives' simulations are 33 ngspice runs, a small part of the 30 minutes allotted to simulation.

Start-up bench, not built yet
-----------------------------

The specification's start-up row reads one figure, ``startup.ibias_ratio``, for two runs: a 10 us supply ramp, and a start from the zero-current state at full supply. The bench will print each run's ratio under its own name (``ibias_ratio_ramp``, ``ibias_ratio_zero``) and set ``ibias_ratio`` once, to whichever of the two lies farther from 1. Taking the lesser of the two, or printing the name twice, would let a ramp that ends at 1.25 pass beside a zero-state start at 1.00. The choice will be tested with one high and one low value in each run.
