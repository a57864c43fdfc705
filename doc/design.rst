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

scripts/row_sweep.py repeats such a sweep with a fixed seed. It draws every corner of the range (both kinds, W of 0.42 and 20 um, L of 0.5, 0.505 and 20 um, one and eight fingers, no dummies and two) and 40 random sizes, and writes a signoff configuration for them. With the ring one licon wide, all 88 sizes of seed 2026 passed ``signoff run build/sweep/sweep.toml --only drc,lvs``, and 200 random sizes of the same seed did too. The sweep is run outside CI. Fifteen sizes from the range are signed off in CI.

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

CI timing
---------

One run of .ci/run on a clean clone of main at commit 66d57db, with an empty HOME, under ``taskset -c 0,1``, on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Part
     - Time (s)
   * - install (venv and Python packages)
     - 26
   * - build (kit reference in Magic, 15 rows)
     - 5
   * - make check: build again
     - 4
   * - make check: pytest (149 tests)
     - 5
   * - make check: signoff run primitives
     - 11
   * - make check: signoff run amplifier
     - 1
   * - whole run
     - 53

No simulation runs yet, so the 30-minute allotment for simulation is untouched.

Start-up bench, not built yet
-----------------------------

The specification's start-up row reads one figure, ``startup.ibias_ratio``, for two runs: a 10 us supply ramp, and a start from the zero-current state at full supply. The bench will print each run's ratio under its own name (``ibias_ratio_ramp``, ``ibias_ratio_zero``) and set ``ibias_ratio`` once, to whichever of the two lies farther from 1. Taking the lesser of the two, or printing the name twice, would let a ramp that ends at 1.25 pass beside a zero-state start at 1.00. The choice will be tested with one high and one low value in each run.
