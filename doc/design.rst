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

The specification's users asked for rows whose area can be compared, and our aim was a row with its ring and dummies in at most 0.9 times the area of the kit's Magic device generator drawing of the same device (W = 4 um, L = 1 um, four fingers, guard ring on). The aim is not met, and the rows stand as goals on signoff/pending.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Kit generator (um2)
     - Ratio
     - Without dummies (um2)
   * - nmos_row_w4_l1_nf4
     - 57.49
     - 47.18
     - 1.22
     - 42.23
   * - pmos_row_w4_l1_nf4
     - 59.89
     - 51.93
     - 1.15
     - 44.14

The areas are bounding boxes measured by gdstk, from ``make`` on 2026-12-25 (build/report/kit_reference.md). The kit's cell is drawn by scripts/kit_reference.tcl and is never used in a layout. The last column is the same drawing less its two dummy columns, calculated from the rule values.

The kit's drawing has four fingers, while ours has six gates because of the dummies, and two dummies cost 2 x 1.29 um x 5.915 um = 15.3 um2. The rest of the row is at the least that the rules allow. Across the row, 7 x 290 nm of contacted columns, 6 gates of 1 um, and on each side 370 nm of diffusion to tap, 290 nm of contacted tap and 185 nm of thick oxide give 9.72 um. Up the row, 4 um of W, 370 nm below, 595 nm above for the gate contact and its spacing to the p-tap, and 475 nm of ring and marker on each side give 5.915 um. Even with no gate contact at all the NMOS row would be 9.72 um x 5.69 um = 55.3 um2, above the 42.46 um2 that the aim allows, so the aim is out of reach for a ring and dummies at the kit's spacings. Two drawings were made (57.06 um2, which failed licon.9 + psdm.5a, then 57.49 um2), and the gate contacts already sit on one side only, where the kit's generator puts them on both.

CI timing
---------

One run of .ci/run on a clean clone of main at commit 4589db1, with an empty HOME, under ``taskset -c 0,1``, on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Part
     - Time (s)
   * - install (venv and Python packages)
     - 16
   * - build (kit reference in Magic, 13 rows, netlist check)
     - 2
   * - make check: build again
     - 2
   * - make check: pytest (146 tests)
     - 2
   * - make check: signoff run primitives
     - 6
   * - make check: signoff run amplifier
     - 1
   * - whole run
     - 29

No simulation runs yet, so the 30-minute allotment for simulation is untouched.

Start-up bench, not built yet
-----------------------------

The specification's start-up row reads one figure, ``startup.ibias_ratio``, for two runs: a 10 us supply ramp, and a start from the zero-current state at full supply. The bench will print each run's ratio under its own name (``ibias_ratio_ramp``, ``ibias_ratio_zero``) and set ``ibias_ratio`` once, to whichever of the two lies farther from 1. Taking the lesser of the two, or printing the name twice, would let a ramp that ends at 1.25 pass beside a zero-state start at 1.00. The choice will be tested with one high and one low value in each run.
