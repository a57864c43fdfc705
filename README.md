# saktile

saktile is a Python library of laygo2 templates, grids and generators for the SKY130 thick-oxide devices nfet_g5v0d10v5 and pfet_g5v0d10v5, the MiM capacitor cap_mim_m3_1 and the poly resistor res_high_po. It will be proved by a fully differential two-stage amplifier at 3.3 V, signed off over corners and mismatch after extraction.

The library holds the technology (layers, rules, grids and templates that we draw ourselves, because the kit's KLayout PCells do not load) and the generators of unit rows, guard rings, differential pairs, ratioed mirrors, unit arrays, split mirrors whose members are cells of their own, mirror families (the members of one mirror in one array and one ring), cascode stacks, MiM capacitor arrays, high-poly strip arrays and the common-mode sense resistor. Fifteen rows, five matched groups, two unit arrays, a split mirror and five passive cells are signed off, with benches of the mirror ratio and its mismatch, the pair's mismatch offset and the passives' values on their extracted layouts. The netlists carry the junction areas and perimeters of the drawn diffusion. The amplifier is sized in code from operating-point tables of both devices over the five processes and three temperatures, into design/amplifier.toml, and its schematic netlist, built from that file in five sub-cells, meets every row of the specification over the 21 corners and the mismatch samples, with benches of gain, bandwidth and margin, both common-mode loops' margins by double injection, supply current, start-up, rejection, noise, swing, settling and offset. Its five sub-cells are placed and routed from the same description, the members of each mirror in a sub-cell drawn as one family, the cells abutted at their rings, the nets routed over the cells and the supplies fed from a met4 grid, and signed off alone in DRC, LVS and extraction, with the differential nets of each routed as mirror images; every pattern and fold follows the design file's unit counts, and designs drawn by seed from the sizing code build and pass DRC, LVS and extraction too. The top cell that assembles them is not built yet. Everything not built yet is listed in signoff/pending.

## Set-up

On a fresh machine two commands do all set-up and checking:

```
make
make check
```

`make` creates .venv, installs the package and its dependencies, and builds every layout, netlist and report from source into build/. It also draws the kit's own device with Magic's generator for an area comparison, runs the operating-point sweeps into build/lookup, and sizes the amplifier into build/design/amplifier.toml. Last, its target `stitched` extracts the amplifier's five sub-cells and writes the amplifier's netlist with each sub-cell replaced by its extracted netlist, in three forms: build/stitched/amplifier_c.spice (capacitance only), amplifier_rc.spice (signoff's RC) and amplifier_view.spice (the project's RC view). Any bench of the amplifier runs on one of them with `signoff sim signoff/amplifier.toml ac --corner tt -D netlist=build/stitched/amplifier_view.spice`.

`make lookup` renews the committed operating-point tables in data/lookup (ngspice, two runs at a time; `make lookup JOBS=4` runs four), and `make sizing` renews design/amplifier.toml from them and prints each branch current at tt and the sizing code's assertions.

The netlists in netlists/ are committed views. signoff's rebuilt check fails when one of them differs from the netlist that `make` has just written into build/netlists, or when a cell has one and not the other. `make netlists` renews the committed copies after a change of the generators, and `make amplifier-netlist` the amplifier's alone. The tables in data/lookup and design/amplifier.toml are held the same way against build/lookup and build/design.

`make check` is the test command. It runs the pytest suite in tests/, then our ring and dummy check on every built cell (`make rings` runs it alone), then `make draws`, which sizes two designs from random choices of fixed seeds that the sizing accepts, builds their sub-cells into build/draws and runs signoff's DRC, LVS and extraction on them, then `signoff run` on each configuration in signoff/, then `signoff sim` of the offset row over its 30 samples on the stitched view, then prints signoff/pending. `make subcells` rebuilds the amplifier's five sub-cells alone, as the faults that patch a family do.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC (KLayout and Magic), LVS (Magic and netgen), extraction and the specification table |
| Magic, netgen, KLayout, ngspice | called by `signoff`; Magic also draws the kit reference device, and the bench tests run ngspice |
| patch | applies the deliberate test bugs of tests/faults in signoff's fault runs and in a test |
| Python 3.11 | the package and its tests |
| the SKY130 kit under `$PDK_ROOT` | sky130A, with its Magic and KLayout set-up |

The last line that `signoff run` prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending.

The Python dependencies are laygo2 0.6.9, gdstk, numpy, klayout, pytest, pyyaml and matplotlib (laygo2 0.6.9 imports the last two without declaring them). Every one of them is served by PyPI here, so none was replaced.

## Layout of the repository

| folder | contents |
|---|---|
| saktile/tech | layers, rules (each with the kit's rule name), grids and templates |
| saktile/primitives | generators: row, ring, pair, mirror, cascode, unit array, split mirror and mirror family, the matched-group drawing they share and the patterns of pairs and families (interleave.py); capacitor, resistor and the common-mode sense resistor |
| saktile/checks | the ring and dummy check of every matched group |
| saktile/sizing | the operating-point sweeps, their look-up, and the amplifier's sizing code |
| saktile/blocks | the amplifier's circuit description, from design/amplifier.toml; the placer and router of a sub-cell, and the amplifier's five sub-cells drawn with it |
| data/lookup | operating-point tables and passive figures, generated by `make lookup` and committed |
| design/ | design/amplifier.toml, generated by `make sizing` and committed |
| saktile/circuit.py, export.py | the circuit description, GDS and SPICE writing, area reports |
| saktile/stitch.py, view.py | the stitched netlists of the amplifier, and the project's RC view of its sub-cells, made with scripts/extract_view.tcl in Magic |
| benches/primitives | ngspice decks of the mirror ratio, the pair's mismatch offset, and the capacitance and resistance of the passive cells |
| benches/parts | the balance bench, which reads each differential pair's capacitance from a sub-cell's extracted netlist; the cells bench, which reads a sub-cell's placed cells and outline from its GDS and its devices from its extracted netlist; the estimate bench, which reads the top-cell estimate that `make` writes; and the operating-point deck of the drop script |
| benches/amplifier | the amplifier's ngspice decks (ac, supply, startup, rejection, noise, swing, settling, offset), the common-mode loops' command bench, and the scripts that read their runs |
| netlists/ | schematic netlists of the signed-off cells, of the amplifier and of each of its sub-cells, generated and committed |
| signoff/ | configurations, the copies of the locked limits, pending |
| scripts/ | the Magic Tcl scripts that draw the kit reference device and extract the RC view, the designs drawn by seed (draw_designs.py, run by `make draws`), the size sweeps of rows, groups and passives, the tables' accuracy against ngspice, and the extraction study's runs, net resistances and supply drops (supply_drop.py), and the pictures of the sub-cells (draw_pictures.py, `make pictures`) (outside CI) |
| doc/ | design notes, design review, library guide |
| tests/ | pytest tests; cases/ for inputs we write, fixtures/ for files from elsewhere, faults/ for the deliberate test bugs |
| build/ | everything built (not committed) |

## Use

```python
from saktile.primitives.row import row
from saktile.export import write_gds, spice_file

design, circuit, report = row("n", w=4, l=1, nf=4, dummies=1)
write_gds(design, "nmos.gds")
print(spice_file(circuit, "my script"))
print(report["area_um2"])

from saktile.primitives.pair import pair
from saktile.primitives.mirror import mirror
from saktile.primitives.cascode import cascode

design, circuit, report = pair("p", w=4, l=1, style="common_centroid")
design, circuit, report = mirror("n", w=4, l=1, ratio=6)
design, circuit, report = cascode("n", w=4, l=1, devices=2)

from saktile.primitives.family import FamilyMember, family

# a mirror's reference and two matched outputs in one array, one ring and one n-well
design, circuit, report = family("p", w=4, l=2, members=[FamilyMember("ref", "p_ref", 2, diode=True),
                                                         FamilyMember("outp", "p_out", 6),
                                                         FamilyMember("outn", "p_out", 6)],
                                 rows=2, matched=[("outp", "outn")])
```

The amplifier's sub-cells are drawn from design/amplifier.toml; each drawing gives its routing per net:

```python
from saktile.blocks import amplifier_layout

cells, circuits = amplifier_layout.subcells()
drawn = amplifier_layout.draw(cells, circuits["stage1"])
write_gds(drawn.design, "stage1.gds", "stage1")
print(drawn.wiring["o1p"], drawn.wiring["o1n"])          # met2 and met3 um, via counts: equal
```

The operating-point tables answer gm/ID questions at any of the five processes and three temperatures:

```python
from saktile.sizing import lookup

table = lookup.table("nfet_g5v0d10v5", "ss", -40)
vgs = table.vgs_for(2, 0.625, 0.5)           # L in um, uA per um of W, VDS
print(table.at(2, vgs, 0.5)["gm_id"], table.at(2, vgs, 0.5)["vdsat_v"])
```

W is per finger, in um, on the 5 nm grid, within the kit's bins (0.42 to 1000 um); L runs from 0.5 to 20 um. doc/library.rst describes each generator.
