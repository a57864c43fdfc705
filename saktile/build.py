import argparse
import json
import pathlib
import sys
import tomllib

from saktile import export
from saktile.measure import gds_area_um2
from saktile.blocks import amplifier_layout, floorplan
from saktile.blocks.amplifier import Cells as amplifier_cells, amplifier, load as load_design
from saktile.circuit import Circuit
from saktile.primitives.array import unit_array
from saktile.primitives.capacitor import capacitor
from saktile.primitives.cascode import cascode
from saktile.primitives.mirror import mirror
from saktile.primitives.pair import pair
from saktile.primitives.resistor import resistor
from saktile.primitives.row import row, row_name
from saktile.primitives.sense import sense_resistor
from saktile.primitives.split import split_mirror

GENERATOR = "saktile.build (make)"

# SIGNED-OFF CELLS: the two unit rows, the same rows without dummies, then sizes at the kit's limits
# and odd grid points
ROWS = [
    ("n", 4, 1, 4, 1), ("p", 4, 1, 4, 1), ("n", 4, 1, 4, 0), ("p", 4, 1, 4, 0),
    ("n", 0.42, 0.5, 1, 1), ("n", 0.42, 0.505, 2, 0), ("n", 2.005, 0.505, 8, 2), ("n", 1.5, 0.6, 5, 2),
    ("n", 20, 8, 3, 1), ("n", 1, 20, 2, 1),
    ("p", 0.42, 0.505, 1, 2), ("p", 0.5, 2, 8, 0), ("p", 7, 0.8, 1, 1), ("p", 20, 0.8, 8, 2),
    ("p", 2.5, 4, 3, 1),
]
CELLS = {row_name(*spec): (lambda spec: lambda name: row(*spec[:4], dummies=spec[4], name=name))(spec)
         for spec in ROWS}

# MATCHED GROUPS of W = 4 um, L = 1 um fingers. The common-centroid pair has 96 fingers a side, four
# rows of ABBA over BAAB, because the kit's threshold mismatch needs that much gate for 1 mV of offset. The
# unit arrays are output members of split mirrors at the least count and an odd one, and the split mirror
# holds its reference and output members as two cells.
GROUPS = {
    "pmos_pair_cc": lambda name: pair("p", 4, 1, pattern=("ABBA" * 6, "BAAB" * 6) * 2, name=name),
    "nmos_pair_id": lambda name: pair("n", 4, 1, style="interdigitated", name=name),
    "nmos_mirror_6to1": lambda name: mirror("n", 4, 1, ratio=6, name=name),
    "nmos_cascode": lambda name: cascode("n", 4, 1, devices=2, name=name),
    "pmos_cascode": lambda name: cascode("p", 4, 1, devices=2, name=name),
    "nmos_array_w4_l1_u1": lambda name: unit_array("n", 4, 1, 1, name=name),
    "pmos_array_w4_l1_u7": lambda name: unit_array("p", 4, 1, 7, name=name),
    "nmos_mirror_6to1_split": lambda name: split_mirror("n", 4, 1, ratio=6, name=name),
}
CELLS.update(GROUPS)

# PASSIVES. The Cc array is twelve 10 um MiM units, 2.47 pF at the kit's 2.06 fF/um2; the compensation fault
# cuts units to a quarter. The strips are res_high_po_0p35, which the kit models at 348 Ohm a square of body and
# 0.96 kOhm for its two ends (design notes, Passive arrays). Rz is four 7.07 um strips in parallel, 2.0 kOhm;
# the common-mode sense is ten 29.185 um strips in series a side, 300 kOhm, with a 7 um MiM unit of 0.10 pF
# across each side. The last two cells hold the generators' other options: a dummy ring round a part-filled
# array, and a wide strip in series with two dummies at each end.
PASSIVES = {
    "cc_array": lambda name: capacitor(10, 10, units=12, columns=4, name=name),
    "rz_array": lambda name: resistor(0.35, 7.07, 4, connect="parallel", name=name),
    "cm_sense_resistor": lambda name: sense_resistor(0.35, 29.185, 10, 7, name=name),
    "mim_w4_l4_u5_ring": lambda name: capacitor(4, 4, units=5, columns=3, dummy_ring=True, name=name),
    "hrpoly_w1p41_l4_s3_d2": lambda name: resistor(1.41, 4, 3, connect="series", dummies=2, name=name),
}
CELLS.update(PASSIVES)


# BLOCKS, whose netlists are built from design/amplifier.toml; the amplifier's top cell comes later
BLOCKS = {"amplifier": amplifier}
# SUB-CELLS of the amplifier, placed, routed and signed off alone
SUBCELLS = ("stage1", "cmfb1", "stage2_half", "cmfb2", "bias")


def build(out, names=None):
    out = pathlib.Path(out)
    reports = []
    circuits = {}
    for folder in ("netlists", "report"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    blocks = list(BLOCKS) if names is None else [n for n in names if n in BLOCKS]
    wanted = [n for n in SUBCELLS if names is None or n in names]
    # the amplifier's cells are drawn once, for its netlist and for its sub-cells' layouts alike
    cells = amplifier_cells(load_design()) if blocks or wanted else None
    for name in blocks:
        (out / "netlists" / f"{name}.spice").write_text(export.spice_file(BLOCKS[name](cells=cells), GENERATOR))
    if wanted:
        reports += build_subcells(out, wanted, circuits, cells)
    for name in CELLS if names is None else [n for n in names if n in CELLS]:
        design, circuit, report = CELLS[name](name)
        export.write_gds(design, out / "gds" / f"{name}.gds", name)
        (out / "netlists" / f"{name}.spice").write_text(export.spice_file(circuit, GENERATOR))
        export.write_report(report, out / "report")
        reports.append(report)
        circuits[name] = circuit
    write_area_table(reports, out / "report" / "areas.md")
    export.write_fallbacks(out / "report" / "fallbacks.md")
    write_circuits(circuits, out / "report" / "circuits.json")
    return reports


def build_subcells(out, names, circuits, cells):
    """Draws the amplifier's sub-cells from its cells; writes each one's GDS, netlist and report, and the floorplan
    estimate."""
    cells, subcircuits = amplifier_layout.subcells(cells=cells)
    reports = []
    for name in names:
        circuit = subcircuits[name]
        drawn = amplifier_layout.draw(cells, circuit)
        export.write_gds(drawn.design, out / "gds" / f"{name}.gds", name)
        write_net_labels(drawn, out / "view" / f"{name}.labels")
        (out / "netlists" / f"{name}.spice").write_text(export.spice_file(circuit, GENERATOR))
        report = export.area_report(drawn.design, circuit)
        report["routing"] = drawn.wiring
        report["wiring"] = amplifier_layout.net_wiring(cells, circuit, drawn.wiring)
        report["partners"] = amplifier_layout.PARTNERS[name]
        report["cells_um2"] = round(amplifier_layout.placed_cells_um2(drawn), 1)
        export.write_report(report, out / "report")
        reports.append(report)
        # the ring and dummy check finds every group of the sub-cell by its cell's name in the sub-cell's GDS
        circuits[name] = export_groups(circuit)
    if set(names) == set(SUBCELLS):
        estimate = amplifier_layout.estimate({r["cell"]: r for r in reports})
        (out / "report" / "floorplan.md").write_text(amplifier_layout.estimate_table(estimate))
        (out / "report" / "floorplan.json").write_text(json.dumps(estimate, indent=2) + "\n")
    return reports


def write_net_labels(drawn, path):
    """One label for each net of a sub-cell (net, layer, box in um), for the project's RC view, whose extraction
    then names the nets as the schematic does: a port at its own pin, where signoff's extraction puts the port
    node, and an inner net at the first cell pin on it. Magic joins the labels of one net into one node, so a net
    labelled twice would lose its resistance between them."""
    lines = [f"# Written by saktile.build (make) from the floorplan of {path.stem}; net layer x0 y0 x1 y1 (um)"]
    done = set()
    for net, layer, *box in export.pins(drawn.design) + [(n, l, *b) for n, l, b in floorplan.net_pins(drawn)]:
        if net in done:
            continue
        done.add(net)
        lines.append(" ".join([net, str(layer)] + [f"{v * export.SCALE_UM:.3f}" for v in box]))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def export_groups(circuit):
    """A sub-cell's description for the ring and dummy check: the groups of every cell that it places, once."""
    groups = {}
    for instance in circuit.instances:
        for group in instance.cell.groups:
            groups.setdefault(group.name, group)
    return Circuit(name=circuit.name, ports=circuit.ports, groups=list(groups.values()))


def write_circuits(circuits, path):
    """The circuit description of every cell, with its matched groups, for the ring and dummy check."""
    pathlib.Path(path).write_text(json.dumps(
        {name: {"ports": c.ports, "ring": c.ring, "rows": [_row_json(r) for r in c.rows],
                "groups": [_group_json(g) for g in c.groups],
                "passives": [vars(p) for p in c.passives]}
         for name, c in circuits.items()}, indent=2) + "\n")


def _group_json(group):
    out = {"name": group.name, "kind": group.kind, "ring": group.ring, "rows": [_row_json(r) for r in group.rows]}
    if group.members:
        out["members"] = [{"cell": m.cell, "role": m.role, "rows": [_row_json(r) for r in m.rows]} |
                          ({"name": m.name, "devices": list(m.devices)} if m.name else {})
                          for m in group.members]
    return out


def _row_json(row):
    return {"cell": row.cell, "devices": [vars(d) for d in row.devices]}


def write_area_table(reports, path):
    lines = ["| cell | width (um) | height (um) | area (um2) | gate area (um2) | device area (um2) | device share |",
             "|---|---|---|---|---|---|---|"]
    for r in reports:
        lines.append(f"| {r['cell']} | {r['width_um']} | {r['height_um']} | {r['area_um2']} | "
                     f"{r['gate_area_um2']} | {r['device_area_um2']} | {r['device_share']} |")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# KIT REFERENCE: each of our cells beside the kit's Magic generator drawing of the same device. The kit's
# cell has no dummies, so only the rows without dummies compare like for like.
REFERENCE = {
    "nmos_row_w4_l1_nf4": "kit_nfet_g5v0d10v5_w4_l1_nf4",
    "pmos_row_w4_l1_nf4": "kit_pfet_g5v0d10v5_w4_l1_nf4",
    "nmos_row_w4_l1_nf4_d0": "kit_nfet_g5v0d10v5_w4_l1_nf4",
    "pmos_row_w4_l1_nf4_d0": "kit_pfet_g5v0d10v5_w4_l1_nf4",
}
CONFIG = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "primitives.toml"


def area_goals(config=CONFIG):
    """The area bound of each cell's [[goal]], as signoff will judge it."""
    goals = tomllib.loads(pathlib.Path(config).read_text()).get("goal", [])
    return {g["figure"].removesuffix(".area_um2"): g["max"] for g in goals if g["figure"].endswith(".area_um2")}


def compare_reference(out, reference):
    """Area of each cell against the kit generator's cell, both measured by gdstk on their GDS."""
    out, reference = pathlib.Path(out), pathlib.Path(reference)
    magic_bbox = {}
    for line in (reference / "kit_reference.txt").read_text().splitlines():
        cell, _, *numbers = line.split()
        x0, y0, x1, y1 = map(float, numbers)
        magic_bbox[cell] = (x1 - x0) * (y1 - y0)
    dummies = {row_name(*spec): spec[4] for spec in ROWS}
    goals = area_goals()
    lines = ["| cell | dummies at each end | area (um2) | kit cell | kit area (um2) | kit area by Magic (um2) | ratio | "
             "goal, area at most (um2) |",
             "|---|---|---|---|---|---|---|---|"]
    for ours, kit in REFERENCE.items():
        if ours not in goals:
            raise KeyError(f"{CONFIG} has no area [[goal]] for {ours}")
        area = gds_area_um2(out / "gds" / f"{ours}.gds", ours)
        kit_area = gds_area_um2(reference / f"{kit}.gds", kit)
        lines.append(f"| {ours} | {dummies[ours]} | {area:.2f} | {kit} | {kit_area:.2f} | {magic_bbox[kit]:.2f} | "
                     f"{area / kit_area:.3f} | {goals[ours]:.2f} |")
    (out / "report" / "kit_reference.md").write_text("\n".join(lines) + "\n")
    return lines


def update_netlists(built, committed, names=None):
    """Copies the netlists just built, of every cell and block or of those named, into the committed folder, and
    removes committed netlists of cells no longer built."""
    built, committed = pathlib.Path(built), pathlib.Path(committed)
    committed.mkdir(parents=True, exist_ok=True)
    for stale in committed.glob("*.spice"):
        if stale.stem not in CELLS and stale.stem not in BLOCKS and stale.stem not in SUBCELLS:
            stale.unlink()
    for name in names or list(BLOCKS) + list(SUBCELLS) + list(CELLS):
        (committed / f"{name}.spice").write_text((built / f"{name}.spice").read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saktile.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("--update-netlists", metavar="FOLDER",
                        help="copy the generated netlists into FOLDER, removing netlists of cells no longer built")
    parser.add_argument("--reference", metavar="FOLDER",
                        help="compare areas with the kit generator's cells drawn into FOLDER")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)
    unknown = [c for c in args.cells if c not in CELLS and c not in BLOCKS and c not in SUBCELLS]
    if unknown:
        parser.error(f"unknown cell(s): {' '.join(unknown)}")
    for report in build(args.out, args.cells or None):
        print(f"{report['cell']}: {report['width_um']} x {report['height_um']} um, {report['area_um2']} um2")
    if args.update_netlists:
        update_netlists(pathlib.Path(args.out) / "netlists", args.update_netlists, args.cells or None)
    if args.reference:
        print("\n".join(compare_reference(args.out, args.reference)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
