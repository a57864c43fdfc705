Library guide
=============

saktile draws SKY130 thick-oxide layout with laygo2 objects and templates of our own. Coordinates are integer nanometres on the 5 nm manufacturing grid, and W, L and every other size that a user gives are in micrometres.

Technology
----------

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - saktile/tech/layers.py
     - GDS layer and purpose numbers for every layer drawn, with ``pin`` (datatype 16) and ``label`` (datatype 5) purposes on li and met1 to met4
   * - saktile/tech/rules.py
     - every rule value that a template uses, in nm, each with the kit's rule name and the file that holds it
   * - saktile/tech/grids.py
     - the placement grid (5 nm) and laygo2 routing grids for li and met1 to met4, each pair joined by its via template
   * - saktile/tech/parameters.py
     - the checks of every generator's input and the bounds below, with ``ParameterError``
   * - saktile/tech/templates/transistors.py
     - ``mos_template("n" | "p")`` for nfet_g5v0d10v5 and pfet_g5v0d10v5 rows (any W, L, finger and dummy count that the kit models), ``group_row_template("n" | "p")`` for a row of a matched group whose every column and gate names its net, and ``tap_template("p" | "n")`` for contacted tap bars
   * - saktile/tech/templates/passives.py
     - ``mim_template()`` for a cap_mim_m3_1 unit with its met4 pad, and ``strip_template()`` for a res_high_po strip with its two contact heads
   * - saktile/tech/templates/vias.py
     - ``via_template`` for mcon and via1 to via3

``from saktile.tech import templates`` reaches every template and constant of the three modules.

Bad input
---------

Every generator checks its input before it draws anything, and refuses it with a ``ParameterError`` whose message starts with the parameter's name and value, such as ``nf = 20000 must be a whole number of fingers, at least 1 and at most 10000``. It refuses:

- a boolean, string, None, list or complex number where a number is asked, even where Python would take it as one (True is not 1 um, and "4" is not 4 um), and NaN or infinity;
- a count (fingers, dummies, units, columns, strips, stacked devices, output units of a mirror, rows and units of a pair's pattern) that is not a whole number from its least to 10,000;
- a length over 2000 um, or a cell whose devices would span more than 2 mm on a side: the diffusion of a row, the summed W of a group's stacked rows, the strips of a resistor side by side, or the MiM plates of an array across or up. At L = 0.5 um a row holds at most 2531 gates, dummies included; at W = 0.35 um a resistor at most 3571 strips; MiM plates of 30 um at most 64 a side;
- a kind, style or connection that is not one of the words listed, a kit other than sky130, and a cell or net name that is not letters, digits and underscores from a letter;
- a W outside 0.42 to 1000 um, an L outside 0.5 to 20 um, and any size off the 5 nm grid. A MiM side outside the kit generator's 2 to 30 um is refused, as is a strip width other than the five that the kit models (0.35, 0.69, 1.41, 2.85 and 5.73 um) or a strip body under 0.51 um, which is where Magic's view of the body, 80 nm short of the marker at each head, reaches the 0.35 um of P+ poly.1a.

A row or group row that would leave diffusion more than 15 um from a tap (LU.2, LU.3), as one finger wider than about 28 um does, is refused when its ring is drawn. tests/test_parameters.py runs every generator over these values, with a case just inside and just past each bound, and holds that each refusal comes before the generator starts a drawing.

Generators
----------

Every generator returns the laygo2 design, its part of the circuit description (saktile/circuit.py) and an area report. The report gives the width, height and area of the bounding box in um and um2, the summed gate area of the active fingers, the gate area of the dummies, the device area, and the device share (device area over cell area). The device area is the active gate area, plus the plate area of every active MiM unit and the body area (w times l) of every strip that is not a dummy. Every generator also takes ``kit`` as its last argument, which must be ``"sky130"``.

.. list-table::
   :header-rows: 1

   * - Generator
     - Call
     - Draws
   * - row
     - ``row(kind, w, l, nf, dummies=1, name=None)``
     - a row of ``nf`` fingers with shared diffusion and ``dummies`` dummy fingers at each end, gates on met1 (``g``), sources and drains on met2 (``s``, ``d``), in its guard ring (``b``); an NMOS row sits in a p-tap ring, a PMOS row in its own n-well with an n-tap ring
   * - ring
     - ``ring(design, kind, net="b")``
     - a closed contacted tap ring around everything already in ``design``, at the spacing that each of its layers needs; ``kind`` ``"p"`` is a substrate tap ring, ``"n"`` an n-tap ring with its n-well; every bar holds its contacts back from the corners, so that a neighbour's ring with an equal side can share one of its bars
   * - pair
     - ``pair(kind, w, l, style="interdigitated", pattern=None, dummies=1, name=None)``
     - a differential pair of two-finger units, side A on ``da``, ``ga`` and side B on ``db``, ``gb``, with the common source ``s``; ``style`` ``"interdigitated"`` is one row ABBA, ``"common_centroid"`` is ABBA over BAAB, and ``pattern`` gives the rows in full, such as ``("ABBA" * 6, "BAAB" * 6) * 2``; an NMOS pair has its p-tap ring on ``b``, a PMOS pair its own n-well with the n-tap ring on ``s``
   * - mirror
     - ``mirror(kind, w, l, ratio=6, dummies=1, name=None)``
     - a ratio:1 mirror of two-finger units in one row, the diode-connected reference unit on ``din`` at the centroid of the ``ratio`` output units on ``dout``; ``ratio`` must be even
   * - cascode
     - ``cascode(kind, w, l, devices=2, units=1, dummies=1, name=None)``
     - a stack of ``devices`` in series in one diffusion, M1 at ``s`` up to Mk at ``d``, gates ``g1`` to ``gk``, the inner nodes ``x1`` to ``xk-1`` as ports
   * - unit_array
     - ``unit_array(kind, w, l, units, dummies=1, diode=False, rows=1, name=None)``
     - the member of a split mirror: ``units`` two-finger units (any count from one) in ``rows`` rows, the lower rows taking one more where the units do not share out evenly, with drains on ``d``, sources on ``s`` and gates on one met2 line ``g`` fed from outside, end dummies on every row, and its own ring on ``b`` (a p-tap ring for NMOS, an n-well with an n-tap ring for PMOS); ``diode`` ties the gates to ``d`` for a reference member, which then has no ``g``
   * - family
     - ``family(kind, w, l, members, rows=1, dummies=1, matched=(), name=None)``
     - a mirror family: the members of one mirror that share kind, W, L, gate line and source net, each a ``FamilyMember(name, cell, units, diode=False)``, drawn as one array of two-finger units in ``rows`` rows, interleaved member by member, with one pair of end dummies a row and one ring on ``b`` (and for PMOS one n-well); gates on ``g``, sources on ``s``, each output member's drains on ``d_NAME`` and a diode member's (the reference, at most one) on ``g``; ``matched`` names pairs of output members of equal units whose drain tracks lie at mirrored places and swap in odd rows, so that the two nets are wired alike
   * - split_mirror
     - ``split_mirror(kind, w, l, ratio=6, dummies=1, name=None)``
     - a ratio:1 mirror as a split group: a reference member ``NAME_ref`` (one diode-connected unit array) and an output member ``NAME_out`` (``ratio`` units, odd counts included), each a GDS cell of its own, side by side and joined on met2 (``din``, ``s``) and met1 (``b``); ``dout`` is the output member's drain
   * - capacitor
     - ``capacitor(w, l, units, columns=None, dummy_ring=False, name=None)``
     - ``units`` cap_mim_m3_1 units of w x l um in rows of ``columns`` from the bottom left, on one met3 bottom plate (``bot``, pin on a 1 um strip at its left) and joined by met4 straps through a 2 um pad at the centre of each unit (``top``); ``dummy_ring`` puts a ring of dummy units round them and fills the last row, each dummy tied to the bottom plate, and the top strap leaves through the ring's gap left of the first column. ``units`` may be cut to any smaller count, which is how the compensation fault will cut the Cc array to a quarter
   * - resistor
     - ``resistor(w, l, strips, connect="series", dummies=1, name=None)``
     - ``strips`` res_high_po strips of width w and body length l um side by side at 0.21 um, in series (a meander that turns at alternate ends, inner nodes ``x1`` up) or in parallel, between ``r0`` and ``r1`` on met1, with ``dummies`` strips at each end shorted to a p-tap ring ``b``, which is the strips' body
   * - sense_resistor
     - ``sense_resistor(w, l, strips, cap, dummies=1, name=None)``
     - the output stage's common-mode sense: ``strips`` strips in series from ``outp`` to ``cm`` and as many from ``cm`` to ``outn``, one meander in a p-tap ring (``b``), with a cap x cap um MiM lead capacitor across each side below the ring, the two mirror images about the cm tap with their plates facing across the cm landing (capm.11 from it on each side) and their pin strips outwards, bottom plates on ``outp`` and ``outn`` reached by met2 jogs from the taps, and top plates joined on met4 through the landing under the cm tap; ``strips`` must be even

The pair, mirror, cascode and unit array are matched groups. Each is its own GDS cell named after the group, sits in its own guard ring, and has dummies at both ends of every row, each dummy with its gate and both columns on the row's source. The area report of a group also gives the wiring of each net (met1 to met3 lengths and the count of each kind of contact), which is equal for the two sides of a pair. A pair's drain tracks each lie between two tracks of its source, its gate tracks between a source track and each other, and odd rows swap the two sides' tracks, so that the two sides' extracted capacitances agree within 0.3 % on pmos_pair_cc; the one-row nmos_pair_id agrees on its drains, but its gates are 0.65 % apart, because side A's units stand at both ends of the row (design notes, Balance of a pair's sides). A group whose rows the ring alone would leave beyond a tap's reach gets a tap bar across its ring between each two rows.

A split group is a matched group whose members are cells of their own, so that a mirror can reach across the sub-cells of a block (the stage 2 loads from the diodes in cmfb2, every bias leg from the reference). Its description in the circuit description has no rows; it names each member cell with its role (one ``reference`` and one or more ``output``) and the member's rows. Each member is a unit array, with its own ring and end dummies, and it may sit anywhere below the cell whose description names the group. ``split_mirror`` draws one as an example.

A mirror family is the part of such a mirror that lies in one sub-cell, drawn by ``family`` as one matched group. Its description has the family's rows and names each member, its role and its devices in those rows. The netlist keeps each member's own subcircuit, the devices of a unit array of its count without the dummies, placed in the family's subcircuit beside the family's dummies, so that LVS and every bench see the same devices as before. Members of one subcircuit (the two sides of a branch) must come out device for device the same, which the end dummies ensure, since every active finger then shares both its columns. The patterns come from saktile/primitives/interleave.py: ``pair_pattern(units, rows)`` gives a common-centroid pair of any count (ABBA along each row, AB at the end of an odd count, the sides swapped in odd rows), and ``family_pattern(counts, rows)`` shares each member's units evenly over the rows, spreads them along each row mirrored about its middle, and reverses odd rows.

saktile/checks/rings.py is our own layout check. It reads every built GDS with klayout.db and the matched groups of build/report/circuits.json, and fails when a group lacks a closed tap ring of the right type around all of its gates, or when the gate at either end of any of its rows is not a dummy (gate and both diffusion pieces on one net, traced through the layout). A split group is checked member by member, each member's cell found by name in the GDS hierarchy, and a failing line names the member and its role, as in ``FAIL group nmos_mirror_6to1_split member nmos_mirror_6to1_split_out (output)``; the group passes when every member does. A family is analysed once and reported member by member: a member fails when the family's ring is missing or open, when one of its own gates lies outside the closed ring, or when a row that holds one of its devices lacks an end dummy, so that a family without its ring fails naming every member (``FAIL group amp_bias_pbias member mpref (reference) in bias.gds``). It also fails on a GDS, a cell or a description that it cannot read, and when it has checked no group at all, as on a description of ungrouped cells alone. ``make rings`` runs it, and ``make check`` runs it and prints its result.

saktile/export.py writes GDS through gdstk, because laygo2's own GDS export goes through gdspy and applies no instance transforms. That is the one place so far where laygo2 does not do the job, and ``make`` lists it in build/report/fallbacks.md. The MiM and strip templates draw only rectangles, so the passive generators add no entry there; the sense resistor places the capacitor generator's design as one laygo2 instance, which export.py flattens like any other. ``export.as_cell(design, name)`` places another generator's design as a GDS cell of its own, which the GDS keeps as a reference (laygo2 transforms R0, R180, MX and MY); the split mirror places its members so. The same module writes the SPICE subcircuit from the circuit description, so the netlist and the layout of a cell come from one call. Every transistor line carries the AD, AS, PD and PS of its drawn diffusion: each contacted column (0.29 um wide) is shared equally by the gates beside it, so an inner column gives half its area to each and an end column all of it, and the perimeter runs round the whole column, its gate edges included, as Magic extracts it.

Blocks
------

``saktile.blocks.amplifier.amplifier()`` reads design/amplifier.toml and returns the amplifier's circuit description: five sub-cells (bias, stage1, cmfb1, stage2_half placed once a side, cmfb2), each placing the generators' circuit parts, every device a unit array, pair, resistor, MiM array or sense resistor named ``amp_`` and its name in the design file, and the five mirrors that reach across sub-cells named as split groups. The members of one mirror that sit in one sub-cell are drawn as a mirror family (stage1's PMOS sources with the tail, its fixed sinks and its trimmed sinks; cmfb1's PMOS sources; bias's PMOS bias line with its diode and its NMOS bias line with its diode). Every pattern and fold comes from the design file's unit counts: a pair holds at most 12 units a side in a row, stage1's families fold to the width of the input pair's band, a family with matched members takes an even count of rows, and an array that stands in a column folds to at most ``ROW_UNITS`` units a row. The start-up's mp_su_inject is a one-unit array too, so no device of the amplifier stands in a plain row. ``export.spice_file`` writes it as hierarchical subcircuits, each once, a ratio as repeated instances. The design notes (The amplifier at transistor level) give its nets and ports.

``saktile.blocks.amplifier_layout`` draws the five sub-cells from the same description: ``subcells()`` returns the cells and the sub-cells' circuits, and ``draw(cells, circuit)`` places and routes one of them by its floorplan in ``FLOORPLANS``. ``make`` writes build/gds/NAME.gds and netlists/NAME.spice for each (the netlist is the amplifier's subcircuit of that name with the cells that it places), and build/report/NAME.area.json, which gives the sub-cell's area, its routing per net (``routing``: met2, met3 and met4 lengths in um and via1, via2 and via3 counts) and each net's routing together with the wiring that the placed groups draw on their ports (``wiring``). build/report/floorplan.md holds the estimate of the top cell (design notes, Sub-cells).

``saktile.blocks.floorplan.subcell_layout(name, bands, partners, ports, reports, keep_out, joins)`` is the placer under it, for any block, and ``saktile.blocks.routing`` the router. A sub-cell is a stack of bands, bottom to top; a band holds elements side by side, centred on the sub-cell's vertical axis; an element is a column of ``Place`` cells, each with the net on each of its cell's ports, the exit of each port and whether it is the mirror image (MY) of its cell. Bands abut as their rings allow, with a gap between two only where met2 tracks run across. An exit is a tap (``left``, ``right`` or ``both``: the net's met3 trunk over the cells lands on the pin where it crosses it, and left or right names the side of the axis for a partner net; ``@top`` lands on a ring's top bar), ``up`` or ``down`` (met3 to the net's met2 track in the gap above or below the band, only from the top or bottom cell of an element; ``@left`` or ``@right`` takes it near that end of its pin), or ``grid`` for a port on vdd or vss. Each cluster of a net's taps that one x reaches gets a trunk, and a net's clusters meet in one gap, the gap of its vertical exits or the one that ``joins`` names. Nets given as partners take trunks at x and -x over the heights of both and share a track index, so the two nets get equal wire on every layer; the cells named in ``keep_out`` take only partners' trunks over them. The grid lays a met4 plate of its supply over every cell with a port on it, joins the plates of one supply that stand less than 4 um apart, and stacks vias from every source column, every supply ring's bars and every supply head up to the plate; ``reports`` gives each placed cell's report, whose ``tracks`` locate its rows' source tracks. ``mirrored(exits)`` gives the exits of a mirror image. Every port is labelled on its trunk, track or exit in met3, and vdd and vss on their largest plates in met4.

Cells abut at their rings (``clearance`` in the same module). Two rings of one tap kind on one net whose facing sides are equal lay one bar on the other and share it, unless the layers inside the rings would then come too close (HVNTM keeps two NMOS rings from sharing, so they keep their taps 0.3 um apart, with implant drawn between them); unequal sides keep their taps 0.3 um apart. A p-tap ring beside an n-well keeps the two thick-oxide markers 0.7 um apart (hvi.5), which also holds the n-tap 0.76 um from the p-tap (diff/tap.20); two n-wells on different nets keep nwell.8's 2 um; a side with no ring, such as a MiM array's, keeps 2 um. The router checks its own shapes before it returns: two shapes of different nets on one layer closer than that layer's space stop it with a FloorplanError; the cells' own shapes are left to DRC and LVS.

Stitched netlists and the RC view
---------------------------------

``saktile.stitch.stitch(schematic, extracted, title)`` returns a schematic netlist with each subcircuit named in ``extracted`` (name: (text, source)) replaced by that extracted netlist; it refuses a subcircuit that the schematic lacks, ports in another order and a card it cannot read. ``short_nets(text, nets)`` drops the resistors of some nets of an RC netlist and joins their pieces. ``python -m saktile.view`` writes the project's RC view of the amplifier's sub-cells into build/stitched/view: Magic's extraction by scripts/extract_view.tcl, with every net labelled by its schematic name from build/view/NAME.labels, resistance on the nets of ``RESISTIVE``, and each resistive network reduced by ``reduce`` without changing its resistance between the terminals that carry current, with no pieces joined by their resistance and every gate and body on its own piece. ``compare(view, reference)`` lists the figures that differ by more than ``AGREE`` allows, the offset with no mismatch among them, and scripts/supply_drop.py's ``drop_agreement`` each sub-cell's largest drop that differs by more than 0.1 mV. ``make`` builds the three stitched forms (design notes, Extraction study).

Operating-point look-up
-----------------------

``saktile.sizing.lookup`` reads the tables of data/lookup, written by ``make lookup`` from ngspice on the kit's combined models. ``lookup.table(device, process, temp)`` gives one device (``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``) at one process (tt, ss, ff, sf, fs) and temperature (-40, 27 or 85 C), for fingers of W = 4 um.

.. list-table::
   :header-rows: 1

   * - Call
     - Returns
   * - ``table.at(l, vgs, vds, vsb=0)``
     - a dict of ``id_ua_um``, ``gm_id``, ``gds_id``, ``gmb_id``, ``cgg_ff_um``, ``cgs_ff_um``, ``cgd_ff_um``, ``vdsat_v`` and ``vth_v``, per um of W; a PMOS in magnitudes
   * - ``table.vgs_for(l, id_ua_um, vds, vsb=0)``
     - the VGS that carries that current density
   * - ``lookup.passives().strip_ohm(w, l, process, corner, temp)``
     - one res_high_po strip with both ends, at the passive corner ``low``, ``typ`` or ``high``
   * - ``lookup.passives().mim_ff(w, l, process, corner, temp)``
     - one cap_mim_m3_1 unit

L must be one of 0.5, 1, 2 and 4 um, because the models change bin between them. VGS runs from 0.5 to 2.5 V, VDS from 0.15 to 3.3 V and VSB from 0 to 1.2 V. A point outside the tables, a length off the grid, a temperature other than the three, or a process that the kit does not have is refused with an error that names it. The design notes (Operating-point tables) give the grid and the accuracy.

Signed-off cells
----------------

Every cell below is a GDS top cell of its own, with each port labelled on metal, and passes the kit's KLayout and Magic DRC, netgen LVS with device sizes, and Magic extraction in ``signoff run signoff/primitives.toml``. The figures come from build/report/areas.md of ``make`` at commit 5b10903, and they equal the areas that signoff measures; the two pairs' rows, the two unit arrays and the split mirror come from the build of the change that added them, whose clean-clone CI run is named in the design notes (CI timing). The gate area counts active fingers only, and the device share is the gate area over the cell's area.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width x height (um)
     - Area (um2)
     - Gate area (um2)
     - Device share
   * - nmos_row_w4_l1_nf4
     - 9.48 x 5.675
     - 53.80
     - 16.00
     - 0.297
   * - pmos_row_w4_l1_nf4
     - 9.57 x 5.875
     - 56.22
     - 16.00
     - 0.285
   * - nmos_row_w4_l1_nf4_d0
     - 6.9 x 5.675
     - 39.16
     - 16.00
     - 0.409
   * - pmos_row_w4_l1_nf4_d0
     - 6.99 x 5.875
     - 41.07
     - 16.00
     - 0.390
   * - nmos_row_w0p42_l0p5_nf1
     - 4.11 x 2.225
     - 9.14
     - 0.21
     - 0.023
   * - nmos_row_w0p42_l0p505_nf2_d0
     - 3.33 x 2.225
     - 7.41
     - 0.42
     - 0.057
   * - nmos_row_w2p005_l0p505_nf8_d2
     - 11.28 x 3.68
     - 41.51
     - 8.10
     - 0.195
   * - nmos_row_w1p5_l0p6_nf5_d2
     - 9.75 x 3.175
     - 30.96
     - 4.50
     - 0.145
   * - nmos_row_w20_l8_nf3
     - 43.19 x 21.675
     - 936.14
     - 480.00
     - 0.513
   * - nmos_row_w1_l20_nf2
     - 82.9 x 2.675
     - 221.76
     - 40.00
     - 0.180
   * - pmos_row_w0p42_l0p505_nf1_d2
     - 5.805 x 2.43
     - 14.11
     - 0.21
     - 0.015
   * - pmos_row_w0p5_l2_nf8_d0
     - 20.15 x 2.43
     - 48.96
     - 8.00
     - 0.163
   * - pmos_row_w7_l0p8_nf1
     - 5.1 x 8.875
     - 45.26
     - 5.60
     - 0.124
   * - pmos_row_w20_l0p8_nf8_d2
     - 14.91 x 21.875
     - 326.16
     - 128.00
     - 0.392
   * - pmos_row_w2p5_l4_nf3
     - 23.28 x 4.375
     - 101.85
     - 30.00
     - 0.295
   * - pmos_pair_cc
     - 66.33 x 24.61
     - 1632.38
     - 768.00
     - 0.470
   * - nmos_pair_id
     - 14.64 x 6.99
     - 102.33
     - 32.00
     - 0.313
   * - nmos_mirror_6to1
     - 22.38 x 5.73
     - 128.24
     - 56.00
     - 0.437
   * - nmos_cascode
     - 9.48 x 6.15
     - 58.30
     - 16.00
     - 0.274
   * - pmos_cascode
     - 9.57 x 6.385
     - 61.10
     - 16.00
     - 0.262
   * - nmos_array_w4_l1_u1
     - 6.9 x 5.73
     - 39.54
     - 8.00
     - 0.202
   * - pmos_array_w4_l1_u7
     - 22.47 x 5.965
     - 134.03
     - 56.00
     - 0.418
   * - nmos_mirror_6to1_split
     - 28.7 x 5.73
     - 164.45
     - 56.00
     - 0.341

The 6:1 mirror's ratio under mismatch is the stretch row mirror_ratio_mismatch: the sigma of the ratio's deviation from 6 over 30 fixed-seed samples at tt, on the extracted cell, with 20 uA into the reference (2.5 uA per um of W). The clean-clone CI run at commit f81de03 gave 2.90%. A user sizing a mirror from these units should expect that spread from a reference of one two-finger unit of W = 4 um, L = 1 um. The threshold mismatch alone accounts for 2.75% of it (8.2 mV um over the reference's 8 um2 and the output's 48 um2, times the tables' gm/ID of 8.8 /V at the bench's current density), and the rest is the current factor's mismatch.

The suffix ``_d0`` or ``_d2`` gives the dummies at each end where there are not one. The unit rows against the kit's Magic device generator, from build/report/kit_reference.md of the same run:

.. list-table::
   :header-rows: 1

   * - Cell
     - Dummies at each end
     - Area (um2)
     - Kit generator's cell, guard ring on (um2)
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

The kit's cells are drawn by scripts/kit_reference.tcl (``magic::gencell`` with W = 4, L = 1, nf = 4, guard 1), written to GDS and measured by gdstk in the same way as ours, and never used in a layout. The script also records Magic's own bounding box, which gives 47.05 um2 for the NMOS cell, because the thick-oxide marker that Magic's GDS output grows lies 5 nm outside it.

The kit's cell has no dummies, so the rows with ``_d0`` are the like-for-like comparison, and both meet their goal of 0.85. The rows with a dummy at each end miss their goal of 0.9, because two dummy fingers cost about 15 um2. The design notes (Unit row area) give the analysis, and both goals stay on signoff/pending.

The passive cells, from build/report/areas.md and build/signoff/primitives/spec/values.csv of the clean-clone CI run at commit ecc5b77. Each value is its bench's reading on the Magic-extracted cell at tt (the capacitor bench and the resistor bench of benches/primitives), and the density is that value over the cell's area: femtofarads a square micrometre for the Cc array, and ohms or kilohms for the resistors, both sides counted for the sense resistor. The sense resistor's row is from the CI run at commit d6f0de1, after its lead capacitors were placed side by side with their plates facing across the cm landing. The last two cells hold the generators' other options (a dummy ring round a part-filled array; a 1.41 um strip in series with two dummies at each end) and no bench reads them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width x height (um)
     - Area (um2)
     - Device area (um2)
     - Value at tt
     - Density
   * - cc_array
     - 43.8 x 31.96
     - 1399.85
     - 1200.00
     - 2.498 pF
     - 1.784 fF/um2
   * - rz_array
     - 4.82 x 12.9
     - 62.18
     - 9.90
     - 1.999 kOhm
     - 32.2 Ohm/um2
   * - cm_sense_resistor
     - 19.34 x 42.795
     - 827.66
     - 302.30
     - 300.0 kOhm and 0.1015 pF a side
     - 0.725 kOhm/um2
   * - mim_w4_l4_u5_ring
     - 25.22 x 19.38
     - 488.76
     - 80.00
     - no bench
     - no bench
   * - hrpoly_w1p41_l4_s3_d2
     - 12.8 x 9.83
     - 125.82
     - 16.92
     - no bench
     - no bench

The resistance moves with temperature, not with the process corner, since no corner of signoff/primitives.toml sets the resistor corner: Rz reads 1.886 kOhm at ss_cold_3v0 (-40 C) and 2.130 kOhm at ff_hot_3v6 (85 C), and each sense side 282.2 and 320.6 kOhm. The capacitances do not move. The design notes (Passive arrays) give the hand figures and their agreement.
