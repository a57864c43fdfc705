Design review
=============

The findings of the review of the first plan, the cases of the second review that held, the findings on the matched groups, the passive arrays and the sizing code, and those of the review of the area, parasitics and extraction plan, each with the test or run that covers it. A row whose test belongs to a part that is not built yet says so, and its part stays on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - One series voltage source at the break of a common-mode loop reads 88 degrees on a loop whose true margin is 40, so a failing loop passes.
     - high
     - Tian's double injection (a voltage and a current injection, two AC runs) at the break.
     - tests/test_cmloop.py: a toy loop of ideal elements read within 1 degree at 43 and 71 degrees, where the voltage injection alone reads no margin at all; and the stage 2 loop's damping from a vocm step at tt within 30% of that of its probed margin (design notes, Common-mode loops).
   * - The extracted netlist is flat and renumbered, so a deck that instantiates the block cannot insert a probe, and under a layout fault it would probe the wrong net.
     - high
     - cmloop1 and cmloop2 are command benches that splice ``$SIGNOFF_NETLIST``, moving exactly the design file's count of load-side gate fingers (every ``NET__*`` piece included) to a probe node. Both control nets and both ends of the reference resistor are labelled in the top cell.
     - tests/test_cmloop.py: with no injection the spliced amplifier's operating point equals the unspliced one within 1 mV on all 71 nodes for both control nets; a missing control net, a finger too few or too many, a garbled netlist and an unknown element each fail; every piece of the net is moved and device names do not matter. Both control nets are labelled in the top cell when the layout issue lands.
   * - With a gain near 5600 and an offset sigma near 1.7 mV, most open-loop mismatch samples rail the outputs and the common-mode figures mean nothing.
     - high
     - Every bench that runs the amplifier open at AC closes the differential loop at DC with a bench-side servo, prints ``vod_mv``, and a goal bounds it to 20 mV.
     - The ac, cmloop1 and cmloop2 benches print ``vod_mv``; stretch rows of signoff/amplifier.toml record it at all 21 corners and over the 30 mismatch samples of both loops, and a goal bounds each to 20 mV. In the run before the layout the samples left 3.1 mV at most.
   * - Both the operating point and a slow supply ramp land in the on state without any start-up circuit, so the start-up row cannot see it missing.
     - high
     - The startup bench also starts from the zero state at full supply (bias gates forced off by ``.ic`` without ``uic``) and prints the start-up leg's sense node. The fault startup_deleted must fail the startup row.
     - The fault startup_deleted in signoff/amplifier.toml, run by signoff on the schematic (design notes, The amplifier at transistor level); in a one-off run at tt both runs of the patched netlist stayed at zero. The run also checks itself: it is void unless the zero-state run starts at the operating point's supply, within 1%, with its current under 1% of DC.
   * - One start-up figure stands for two runs. Taking the least of the two, or keeping the last printed, lets a supply ramp that ends at 1.25 pass beside a zero-state start at 1.00.
     - high
     - Each run's ratio is printed under its own name, and ``ibias_ratio`` is set once, to whichever run lies farther from 1.
     - tests/test_startup_ratio.py: one high and one low value in each run, in both orders, a zero-state start just under and just over 1%, and a missing, garbled or twice-printed figure, each failing.
   * - A PMOS sense pair in the output-stage CMFB needs VOCM + VSG + VDSAT, about 3.1 V, and its tail has 0.04 V at sf and 3.0 V.
     - high
     - The stage 1 CMFB uses PMOS pairs and the stage 2 CMFB an NMOS pair. The sizing code asserts VDSAT + 0.1 V across every tail at sf and fs, -40 C, 3.0 V.
     - ``make sizing`` asserts it at sf and fs, -40 C, 3.0 V at each passive corner, with the inputs at 1.2 V and the outputs at both ends of the swing (least 0.154 V over VDSAT, at the stage 2 loop tail), and prints both loop tails at ss_cold_3v0 and sf_hot_3v0. tests/test_sizing.py has the assertion at 0.0999 and 0.1001 V, and the least of two margins in either order. On the netlist, tests/test_amplifier.py holds both loop tails at VDSAT + 0.1 V at ss_cold_3v0 and sf_hot_3v0 (0.445 and 0.200 V, and 0.870 and 0.379 V).
   * - The supply budget was checked at the fast NMOS, but the threshold reference's current peaks with the slow NMOS (fs here), at cold and with a low resistor, reaching 930 to 950 uA.
     - high
     - Nominal budget 620 uA, operating-point tables for all five processes at three temperatures, and the sizing code prints the current at fs, -40 C, 3.6 V with the low resistor (at most 0.9 mA) and the unity-gain frequency at sf, 85 C, 3.0 V with the high resistor (at least 20 MHz).
     - ``make sizing`` prints 0.826 mA at that crossing and 25.5 MHz at the other, and tests/test_sizing.py holds each bound just past and just inside. tests/test_amplifier.py holds the netlist's supply current at that crossing within 5% of the sizing code's (0.845 against 0.826 mA). The threshold reference and the stage 1 tail, from which every branch is copied, agree with ngspice within 1% at that crossing and at ss_cold_3v0.
   * - At L = 0.5 um the diode replica's drain sits at VGS and the output drains at VOCM, so the output current is 30 to 44% above design.
     - high
     - L of at least 1 um for the replica and the output NMOS; the sizing code models gds at VOCM and checks 3.6 V.
     - ``make sizing`` asserts L of at least 1 um and the stage 2 current within 10% of its replica's at every 3.6 V corner (4.1% at worst), and a test sizes the design at L = 0.5 um and sees both bounds fail. tests/test_amplifier.py holds the netlist's stage 2 current within 10% of the sizing code's at tt, 3.3 V and 3.6 V (123.5 against 118.0 uA, 122.2 against 119.8 uA); the first netlist was 21% under, from an unbalanced stage 1 loop (design notes, Stage 1 loop balance).
   * - Folding sinks of 120 uA under a 160 uA tail let a slewing input cut off the cascode on one side, so the step response is asymmetric.
     - medium
     - Tail 120 uA at gm/ID about 13, branches of 72 uA, each at least 1.2 times half the tail.
     - ``make sizing`` asserts each branch at 1.2 times half the tail or more over the 21 corners and both crossings (1.34 at worst), with each copy's output conductance in its current. The settling bench prints the differential rising and falling slew rates, which agree by symmetry alone, and outp's own rising and falling slew rates, which ``signoff sim`` runs of the bench read at 17.2 and 17.8 V/us at tt and 13.1 and 13.3 V/us at sf, 85 C, 3.0 V, within 4% (design notes, Settling and offset). tests/test_settling.py holds outp's figures on a case of equal differential edges and unequal outp edges, in both orders.
   * - About 390 ngspice runs of 4 s each, with transients, layout, extraction and faults, do not fit 60 minutes on two cores.
     - high
     - 30 minutes of simulation for both configurations, short transients, a single named row per fault, and fault builds that rebuild only the layout and netlists.
     - A full CI run under ``taskset -c 0,1`` with times per part in the design notes (CI timing). Last run at commit 75e3246, with every bench of the amplifier on the schematic and the five sub-cells signed off alone: 2362 s in all, of which the sign-off runs of the three configurations took 1396 s (23.3 minutes of the 30 allotted) with the three amplifier faults' 194 s, the offset row's 30 samples on the stitched view 187 s, and pytest 504 s. The top cell's extraction and its faults on the layout are not in it yet.
   * - The ring and dummy check took a gate tied to either of its own diffusion pieces as a dummy, so a diode-connected reference unit at the end of a mirror row would pass as one.
     - medium
     - A dummy must have its gate and both diffusion pieces beside it on one net, which is how our generators draw it and how LVS drops it.
     - tests/test_rings.py draws a diode-connected end finger at the left and at the right end, and expects each to fail.
   * - With capacitance alone in the extraction, the mirror bench reads an error of 2e-10 %, so source and drain wiring that unbalances the mirror could never fail its row.
     - medium
     - The mirror and the pair are extracted with wire resistance (``parasitics = "rc"``).
     - The clean-clone CI run at commit 5b10903 reads 0.028 to 0.038 % over the three corners.
   * - A common-centroid pair of 8 fingers a side (W = 4 um, L = 1 um) has an offset sigma of 3.1 mV over the 30 samples, three times the specification's 1.0 mV.
     - medium
     - The pair cell has 96 fingers a side, four rows of ABBA over BAAB.
     - The pair bench in ``signoff run signoff/primitives.toml`` reads 0.93 mV (0.87 mV since the pair's source tracks), and a table of the design notes (Matched groups) gives each size that was run.
   * - Stacked rows of an NMOS group kept only the drawn HVNTM apart, which a fill covered, but Magic grows its own HVNTM around each n diffusion, so rows closer than 1.07 um failed hvntm.2.
     - medium
     - Rows keep HVNTM spacing as a layer of their own, and the fill is gone.
     - The group sweep (design notes, Matched groups), a common-centroid pair of W = 3.355 um among its 86 cells.
   * - A group of several tall rows, or a row of one finger wider than about 28 um, leaves diffusion more than 15 um from the ring's tap (LU.2, LU.3).
     - high
     - Tap bars across the ring between rows where the ring alone would not reach, and an error for a row beyond reach between two bars.
     - The group sweep's pairs of W = 20 um, tests of the reach with unequal rows in both orders, a row of W = 30 um refused, and the ring check on a ring with a bar across it.
   * - The architecture's 358 Ohm a square for res_high_po_0p35 has the strip's ends lumped in. For Rz's 7 um strips, whose ends are 12% of each, a hand figure from it reads 9.6% low, past the 5% that is to catch a missing strip.
     - medium
     - Hand figures take 348 Ohm a square of body and 0.96 kOhm for both ends, fitted from two lengths of the kit's combined model.
     - tests/test_passives.py: the fit, each extracted strip cell within 5% of it, and the lumped figure against both cells, which stays in as a listed miss for Rz.
   * - The kit's two model libraries differ for res_high_po_0p35: the ngspice folder's legacy subcircuit reads 8 to 10% above the combined library, which signoff simulates, so a test on the former would disagree with sign-off.
     - medium
     - The passive tests load the combined library's tt section.
     - The benches on the extracted cells agree with the hand figures within 1.0% in the clean-clone CI run at commit ecc5b77.
   * - Magic counts met4 over a MiM's capm, and the fringe of its edges, as met4 to met3 capacitance, 9.2 fF on a 10 um unit under a met4 sheet (4.5%), which the capm in fact screens. The Cc array would read high by that much.
     - low
     - A 2 um met4 pad at each unit's centre, joined by straps, in place of a sheet.
     - One unit extracted at 0.85 fF under the pad (a drawing tried during this work), and the Cc array's bench at 1.0% above its hand figure.
   * - A strip of l = 0.5 um, the least that the kit's Magic generator offers for res_high_po_0p35, fails Magic's P+ poly.1a, because Magic takes the body as the marker less 80 nm at each head, 0.34 um.
     - medium
     - The strip generator refuses l under 0.51 um, and its rule names P+ poly.1a.
     - The passive sweep (design notes, Passive arrays), whose strips of l = 0.51 um at every width pass, and a test that refuses l = 0.505 um and draws 0.51 um.
   * - Interpolating the tables at equal VGS across VSB reads the drain current up to 8% off in weak inversion at VSB = 0.2 V, because the body shifts the threshold and the current depends on it exponentially.
     - medium
     - Along VSB the look-up takes the curves at equal VGS - VTH.
     - tests/test_sizing.py holds one point at VSB = 0.2 V within 2% at tt and sf for both devices, and scripts/lookup_accuracy.py read 0.91% at worst over 196 random points (design notes, Operating-point tables).
   * - The strips' figures were tabled at tt alone, but res_high_po takes its width from the process's poly CD, so the threshold reference read 3.4% low at ss, -40 C, 3.0 V.
     - medium
     - passives.tsv holds every process as well as every passive corner.
     - The threshold reference against ngspice at ss_cold_3v0 within 1% (tests/test_sizing.py), and a one-off run at all 21 corners within 0.2%.
   * - A start-up device that pulls pbias down can hold the follower in triode, with rtop too low to turn the start-up off: ngspice found that state at fs, -40 C, 3.6 V, with pbias at 0.9 V.
     - high
     - The start-up lifts the follower's gate (refd) instead, and a copy of the PMOS bias holds it off once the bias runs.
     - The reference with its start-up at two corners in tests/test_sizing.py, which also holds su within 0.1 V of vdd, and a one-off run by ``op`` and by a 10 us supply ramp at all 21 corners and both crossings. The start-up bench and startup_deleted wait for the amplifier.
   * - A probe of every generator with wrong values found answers other than a clear refusal: W = "4" raised a format error, None or [4] a TypeError, True was taken as 1 um, and nf = 2**40, units = 2**40, a strip of l = 1e6 um, devices = 2**40 and a mirror ratio of 2**40 ran past 20 s or ran out of memory.
     - medium
     - saktile/tech/parameters.py checks every generator's input before it draws: numbers that are no booleans, strings or lists, counts from their least to 10,000, and devices spanning at most 2 mm a side. Each refusal names the parameter (library guide, Bad input).
     - tests/test_parameters.py runs every generator over wrong kinds of value and over a case just inside and just past each bound, with the drawing swapped for an exception so that each refusal is shown to come before any shape. The values of the probe were refused in at most 16 ms each in one run of a probe script (design notes, Bad input).
   * - Given a description of ungrouped cells alone, the ring and dummy check printed "rings: 0 groups passed, 0 failed" and exited 0, so a build that lost every group's description would pass.
     - medium
     - The check fails when it has checked no group, and says so on its last line.
     - tests/test_rings.py: a description of one ungrouped cell fails in the library and on the command line; an empty description fails.
   * - saktile/tech/templates.py held six templates in 656 lines.
     - low
     - Split by device family into saktile/tech/templates/ (transistors and taps, passives, vias, and the shapes they share), with the input checks in saktile/tech/parameters.py.
     - scripts/same_shapes.py found the 25 built cells equal shape by shape to those of commit 79b65a8, and the netlists unchanged, as did the three sweeps of scripts/sweep.py drawn by both (design notes, Bad input).
   * - The 6:1 mirror's ratio was held at three corners but never under mismatch.
     - low
     - The mirror bench prints the ratio's signed deviation from 6, and the stretch row mirror_ratio_mismatch gives its sigma over 30 fixed-seed samples at tt.
     - signoff's mismatch run on the extracted mirror (library guide, Signed-off cells); tests/test_benches.py holds the deviation's sense on mirrors of 5 and 7 units.
   * - Mirrors that cross sub-cells (the stage 2 loads from the diodes in cmfb2, the output NMOS from the replica, the trimmed sinks, the bias legs) would have output-only parts drawn as plain rows, which the ring and dummy check never visits, so a stage 2 load without a ring would pass.
     - high
     - Split groups: the circuit description names each member of such a mirror with its cell and role, each member is a unit array with its own ring and dummies, and the ring check checks every member and names the one that fails.
     - tests/test_rings.py on drawn split groups (both members clean, one a level down, each member broken in turn, garbled descriptions) and on drawn mirror families (clean, ring deleted, one row's dummies deleted, gates outside the ring, garbled descriptions); the signed-off split mirror nmos_mirror_6to1_split; the faults split_output_ring_deleted and split_reference_dummies_deleted, which ``make rings`` must fail naming the member; and the faults family_ring_deleted and family_dummies_deleted on the amplifier's sub-cells, which it must fail naming every member of the family or of the row (design notes, Sub-cells, Groups and rings).
   * - The mirror generator refuses a ratio under 2 and any odd ratio, so a patch that cuts the output-stage CMFB tail to one unit would stop the fault copy's build, which signoff counts as no catch.
     - medium
     - The unit array draws any count of units from one, odd counts included, on a gate line fed from outside.
     - The arrays sweep (one, two, four and seven units at the corners of W and L, and random sizes), whose 70 cells passed DRC, LVS and the ring check in one run outside CI (design notes, Unit arrays and split groups); nmos_array_w4_l1_u1 and pmos_array_w4_l1_u7 are signed off. The fault cm2_tail_one_unit is caught on the schematic; on the layout it waits for the top cell. Designs drawn by seed with loop tails of 4, 6 and 8 units pass DRC, LVS and extraction (design notes, Sub-cells, Designs drawn by seed).
   * - The schematic netlists carried no AD or AS, so schematic figures missed the junction capacitance that extraction finds.
     - medium
     - Every transistor carries the AD, AS, PD and PS of its drawn diffusion, shared between the gates beside each column as Magic shares them.
     - tests/test_junctions.py: an odd and an even row against hand figures, and three rows against Magic's extraction (every active finger and the drain net equal; the source net differs only where Magic writes a whole node on a shorted dummy, as the design notes say).
   * - Every row of a pair put its tracks in one order (da, s, db and ga, gb), so the common-centroid pair's sides were 1.1% apart on the drains and 2.3% on the gates after extraction, and assembly could not bring the input pair within 1%.
     - medium
     - Each drain track lies between two source tracks and each gate track between a source track and the other gate track, and odd rows swap the two sides' tracks, with each side's met3 strap spanning the same height (design notes, Balance of a pair's sides).
     - tests/test_pair_balance.py on ``signoff extract`` of pmos_pair_cc (0.004% on the drains, 0.050% on the gates) and nmos_pair_id (0.16% on the drains); nmos_pair_id's gates read 0.65% apart after four drawings, because the A units stand at both ends of its one row, and that case stays in as a listed miss.
   * - The trim mirror of the stage 1 loop was sized by rounding, so at tt the loop's pair ran unbalanced to make up the difference: o1 sat 20 mV below vrep and stage 2 ran 21% under its design; at ss, 85 C, 3.6 V the phase margin fell to 47 degrees.
     - high
     - The sizing sets the trim mirror's ratio from the trimmed current at tt (within 1%), and the trimmed part is half of each folding sink, so that drift over the corners is a small part of it.
     - signoff's spec rows on the schematic at all 21 corners (least phase margin 62 degrees), and tests/test_amplifier.py's stage 2 current at tt within 10% of the sizing code's.

   * - The stage 1 loop's control net carried the gates of the trimmed sinks at L = 4 um, about 2.8 pF, whose pole with the diode mn_cm1 left the loop 41.8 degrees of margin at tt.
     - high
     - The trim mirror at L = 2 um, a quarter of the gate for the same currents.
     - cmloop1 over the 21 corners and 30 samples in signoff (least 58.3 degrees at the corners, 58.9 over the samples, in the run before the layout).
   * - A threefold RC view does not fit CI's time: at 18 s an AC run, the amplifier's 500 runs take 62 minutes on two cores against 40 for all simulation, before the transients are priced.
     - high
     - Each AC, DC and noise bench on the project's RC view within 1.5 times its capacitance-only time and a stated ceiling for each transient, shown in one full CI run under ``taskset -c 0,1`` before the view is adopted.
     - The extraction study's run times, bench by bench on the three stitched forms in one run (design notes, Extraction study, Run times). The full CI run on the view waits for the top cell, which the view will sign off.
   * - Steps that land halfway put the block over the limit: 1.71, 1.56 and 1.28 give 3.41 times today's devices, 30,300 um2.
     - high
     - The devices allowed 9,800 um2 and the three steps 2.5 times together, with the cells at 1.8 times their devices; stage1 is redrawn first and its factors measured before the other sub-cells follow.
     - The goals of the sub-cells' configuration for the three steps (design notes, Sub-cells, Area): the cells of stage1 (1.798) and stage2_half (1.605) within 1.8 and those of cmfb1, cmfb2 and bias over it; each sub-cell over its cells, stage1 within 1.25 (1.171) and the others over it (1.31 to 1.43) after three drawings of the outlines; the devices 8,893 um2 within 9,800; the top-cell estimate 43,515 um2 in the plan's rows, over 27,000 and 1.95 times the sub-cells with the ring. Every unmet goal is on signoff/pending with its figure and the analysis.
   * - Routing over the cells breaks the differential balance: a 20 um met2 wire over one drain track adds about 1 fF to one side of the input pair, whose 1% is about 1 fF.
     - high
     - The input pair, the folding-node devices and the first-stage output wires are kept out of over-cell routing, except for wires that cross every row and are mirrored about the axis; nets pass the MiM arrays on met2.
     - The balance benches of every sub-cell, routed over their cells with stage1's input pair, folding-node families and NMOS cascodes kept out but for the mirrored trunks of partner nets: every pair within 0.78% (stage1's pfoldp and pfoldn), inp and inn 0.06% (design notes, Sub-cells, Routing balance). The same pairs on the top cell's extraction are the assembly's.
   * - Faults run on a stale extracted view: with ``extracted = "path"`` a fault build that rebuilds only the netlist and layout leaves the clean view in place, so a fault passes or errors, which is no catch.
     - high
     - Each fault's build target re-extracts the patched layout into the view, and the extractions count in CI's time.
     - The top cell's faults will build with the target that remakes the layout and the view (design notes, Extraction study, The decision). The view keeps signoff's net naming already: tests/test_view.py writes Magic's pieces as NET__*, the labelled nets keep their schematic names, and cmloop1, cmloop2 and the startup bench's ``.ic`` on refd and rtop run on the stitched view at tt and ff_hot_3v6. The test that a fault copy's view differs from the clean one in the patched devices comes with the top cell.
   * - The margin reserve was held on the wrong view: 58 degrees on a stitched netlist without saying which, while signoff judges the RC view, which moved the unity-gain frequency by 17% and the supply current by 11% at tt.
     - medium
     - The margins are held on the stitched RC view chosen by the extraction study: 59 degrees at the 21 corners, 58 at the crossings with the passive corners, and 23 MHz at both.
     - The sizing with the layout's parasitics, which runs the 21 corners and the crossings on the view. The extraction study read 57.6 degrees on the view and 58.1 on signoff's RC netlist at ff_hot_3v6 on the first drawing, and on the supply grid 61.0 and 61.2 there and 58.1 and 57.3 at fs_cold_3v6, under the 59 that the sizing must reach (design notes, Extraction study, On the supply grid).
   * - The crossings were listed as not run, while the phase margin with the sub-cells extracted falls under 55 degrees at three crossings with the low passive corners.
     - medium
     - signoff/pending lists those three as failing.
     - Its rows saktile:study:crossings and amplifier:spec:phase_margin.
   * - The RC view merges a supply grid into its port: a met4 grid tapped at every unit column is made of pieces under 10 ohm, which the view joined into one node, so it showed no drop and no offset where signoff's RC netlist shows both, and a body moved to the port gained a back-gate bias equal to the local drop.
     - high
     - The view joins no supply pieces by an absolute resistance and keeps every body on its own piece; the drops and the offset with no mismatch are read on signoff's RC netlist as well, and the view's comparison holds its offset within 0.2 mV and its drops within 0.1 mV of it.
     - tests/test_view.py: a chain of small resistors on vss that carries a current keeps its end-to-end drop through the reduction, a body on an inner piece stays there, and at tt the view's four figures, its offset and each sub-cell's largest drop agree with signoff's RC netlist. On the stitched forms of the sub-cells on their grid (design notes, Extraction study, On the supply grid): the view's largest drop in each sub-cell within 0.002 mV of signoff's RC at tt and fs_cold_3v6, its offset with no mismatch within 0.001 mV of it, and every figure of its comparison within bounds at tt, ff_hot_3v6 and fs_cold_3v6. Keeping each body on its own piece triples the view's run time; that stays on signoff/pending (saktile:study:view_run_time). The same comparison on the top cell at three corners is the assembly's.
   * - Drop targets per port do not bound mirrors that cross sub-cells: 2 mV in a sub-cell and 1 mV between ports let a reference's source and an output's differ by 3 mV, at least 1.05% of current per mV on vdd and 1.44% on vss.
     - medium
     - A target per mirror, at most 0.7 mV between its reference's sources and each output's on either supply, at tt and fs_cold_3v6, on the stitched RC netlist and then on the top cell.
     - scripts/supply_drop.py and tests/test_supply_drop.py (cases 5 uV inside and outside 0.7 mV in both senses, unequal differences in both orders, a missing and a garbled operating point). On signoff's RC netlist of the stitched sub-cells every mirror lies within 0.200 mV at tt and 0.244 mV at fs_cold_3v6, every drop within 0.494 mV (design notes, Sub-cells, Supply grid). The top cell's figures, with the mirrors that span its sub-cells fed from one grid, are the assembly's.
   * - The plan's systematic offset puts the offset row over its limit: mean plus three sigma read 4.98 mV in CI's 30 samples, so 0.5 mV of systematic offset reads 5.48 mV.
     - medium
     - The systematic offset on the stitched view at most 0.3 mV, and the sizing's 100-sample offset at most 4.5 mV.
     - The stitched forms' offset with no mismatch: 0.014 mV at tt and 0.012 mV at ff_hot_3v6 on signoff's RC netlist, 0.013 and 0.012 mV on the view (design notes, Extraction study, On the supply grid), against 2.1 mV on the first drawing; CI's offset row over its 30 samples runs on the stitched view as well as on the schematic (``make check``). The 100-sample run is the sizing issue's.
   * - A supply ring at the edge does not fit the top cell's factor of 1.1: a met4 ring outside the cells for 0.3 mA over 200 um within 1 mV needs about 2.8 um a supply, which with a p-tap ring makes about 6.5 um, 20% of the block.
     - low
     - The supply ring runs on met4 over the outer device rows, clear of the MiM arrays, and the p-tap ring is at most 1.5 um wide.
     - The top-cell estimate of the sub-cells' configuration counts a 1.5 um p-tap ring and no area for the supply ring; its goal of 1.1 times the sub-cells with the ring stays on signoff/pending (1.95, because the sub-cells' outlines do not tile in the plan's rows). The ring itself is drawn with the top cell.
