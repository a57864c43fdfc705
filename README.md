# saktile

saktile is a Python library of laygo2 templates, grids and generators for the SKY130 thick-oxide devices nfet_g5v0d10v5 and pfet_g5v0d10v5, the MiM capacitor cap_mim_m3_1 and the poly resistor res_high_po. It will be proved by a fully differential two-stage amplifier at 3.3 V, signed off over corners and mismatch after extraction.

The library holds the technology (layers, rules, grids and templates that we draw ourselves, because the kit's KLayout PCells do not load) and the generators of unit rows, guard rings, differential pairs, ratioed mirrors, cascode stacks, MiM capacitor arrays, high-poly strip arrays and the common-mode sense resistor. Fifteen rows, five matched groups and five passive cells are signed off, with benches of the mirror ratio, the pair's mismatch offset and the passives' values on their extracted layouts. Everything not built yet is listed in signoff/pending.

## Set-up

On a fresh machine two commands do all set-up and checking:

```
make
make check
```

`make` creates .venv, installs the package and its dependencies, and builds every layout, netlist and report from source into build/. It also draws the kit's own device with Magic's generator for an area comparison.

The netlists in netlists/ are committed views. signoff's rebuilt check fails when one of them differs from the netlist that `make` has just written into build/netlists, or when a cell has one and not the other. `make netlists` renews the committed copies after a change of the generators.

`make check` is the test command. It runs the pytest suite in tests/, then our ring and dummy check on every built cell (`make rings` runs it alone), then `signoff run` on each configuration in signoff/, then prints signoff/pending.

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
| saktile/primitives | generators: row, ring, pair, mirror, cascode and the matched-group drawing they share; capacitor, resistor and the common-mode sense resistor |
| saktile/checks | the ring and dummy check of every matched group |
| saktile/circuit.py, export.py | the circuit description, GDS and SPICE writing, area reports |
| benches/primitives | ngspice decks of the mirror ratio, the pair's mismatch offset, and the capacitance and resistance of the passive cells |
| netlists/ | schematic netlists of the signed-off cells, generated and committed |
| signoff/ | configurations, the copies of the locked limits, pending |
| scripts/ | the Magic Tcl script that draws the kit reference device, and the size sweeps of rows, groups and passives (outside CI) |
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
```

W is per finger, in um, on the 5 nm grid, within the kit's bins (0.42 to 1000 um); L runs from 0.5 to 20 um. doc/library.rst describes each generator.
