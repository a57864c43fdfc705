"""The amplifier's five sub-cells placed and routed, each from its part of the circuit description.

Each floorplan lists its bands bottom to top; an element is a column of instances bottom to top, and each
instance names the exit of each of its cell's ports (saktile.blocks.floorplan). The halves of stage1, cmfb1 and
cmfb2 are mirror images about the sub-cell's axis. stage2_half is drawn for the amplifier's left edge: its output
devices on the outer (left) side, the Cc and Rz arrays between them and the first-stage port o1 on the right.
"""
from saktile.blocks import amplifier as amp
from saktile.blocks.floorplan import Place, mirrored, subcell_layout

# the two nets of each differential pair that a sub-cell routes as mirror images
PARTNERS = {
    "stage1": [("inp", "inn"), ("foldp", "foldn"), ("pfoldp", "pfoldn"), ("o1p", "o1n")],
    "cmfb1": [("o1p", "o1n"), ("cm1tp", "cm1tn")],
    "stage2_half": [],
    "cmfb2": [("outp", "outn"), ("cm2l", "cm2")],
    "bias": [],
}

# the input pair and the folding-node devices, which only the mirrored trunks of partner nets may cross
KEEP_OUT = {
    "stage1": ("mpin", "cm1_family", "nbias_family", "mnncascp", "mnncascn"),
}


# where the trunks of a net over separate cells meet, where the lowest gap that it reaches is not the place
JOINS = {"bias": {"ncas": 1}}


def _floorplans():
    def family(name, sides, **more):
        """A mirror family: its matched members' drains tapped on the sides given, as {member: side}, its gate
        and every other port as more gives, its source and ring on the grid."""
        exits = {f"d_{member}": side for member, side in sides.items()} | {"s": "grid", "b": "grid"}
        return [[(name, exits | more, False)]]

    cascode = {"d": "left", "s": "left", "b": "grid"}
    stage1 = [
        family("cm1_family", {"mntrimp": "left", "mntrimn": "right"}, g="down@left"),
        family("nbias_family", {"mnsinkp": "left", "mnsinkn": "right"}, g="up@left"),
        [
            [("mnncascp", cascode | {"g": "down"}, False), ("mppcascp", cascode | {"g": "up"}, False)],
            [("mpin", {"da": "down@left", "db": "down@right", "ga": "down@left", "gb": "down@right",
                       "s": "up"}, False)],
            [("mnncascn", mirrored(cascode) | {"g": "down"}, True), ("mppcascn", mirrored(cascode) | {"g": "up"},
                                                                         True)],
        ],
        # the tail's and the gate line's exits cross the sources' rows on the axis, past both branches alike
        family("pbias_family", {"mpsrcp": "left", "mpsrcn": "right", "mptail": "down"}, g="up"),
    ]

    pair_left = {"da": "down@left", "db": "down@right", "ga": "left", "gb": "down", "s": "up@left"}
    cmfb1 = [
        [[("mncm1load", {"d": "up", "s": "grid", "b": "grid"}, False)],
         [("mncm1", {"d": "up", "s": "grid", "b": "grid"}, True)]],
        [[("mpcm1pairp", pair_left, False)], [("mnrep", {"d": "up", "s": "grid", "b": "grid"}, False)],
         [("mpcm1pairn", mirrored(pair_left), True)]],
        family("pbias_family", {"mpcm1tailp": "down@left", "mpcm1tailn": "down@right", "mprepsrc": "down"},
               g="up"),
    ]

    stage2_half = [[
        [("mnout", {"d": "left", "g": "left", "s": "grid", "b": "grid"}, False),
         ("mpload", {"d": "left", "g": "left", "s": "grid", "b": "grid"}, False),
         ("rz", {"r0": "left", "r1": "up", "b": "grid"}, False)],
        [("cc", {"bot": "down", "top": "up"}, False)],
    ]]

    cmfb2 = [
        [[("sense", {"outp": "up", "cm": "up", "outn": "up", "b": "left@top"}, False)]],
        [[("mncm2tail", {"d": "up", "g": "left", "s": "grid", "b": "grid"}, False)]],
        [[("mncm2pair", {"da": "left", "db": "right", "ga": "down@left", "gb": "down@right",
                         "s": "down@right", "b": "grid"}, False)]],
        [[("mpcm2load", {"d": "left", "s": "grid", "b": "grid"}, False)],
         [("mpcm2", {"d": "right", "s": "grid", "b": "grid"}, True)]],
    ]

    resistor = {"r0": "down", "r1": "grid", "b": "grid"}
    bias = [[
        [("mnref", {"d": "left", "g": "left", "s": "grid", "b": "grid"}, False),
         ("mnfol", {"d": "left", "g": "left", "s": "left", "b": "grid"}, False),
         ("nbias_family", {"d_mnlegpcas": "left", "g": "left", "s": "grid", "b": "grid"}, False),
         ("pbias_family", {port: "left" for port in ("d_mpcore", "d_mpsusense", "d_mplegn", "d_mplegncas", "g")} |
          {"s": "grid", "b": "grid"}, False),
         ("mpsuinject", {"d": "up@left", "g": "up@right", "s": "grid", "b": "grid"}, False)],
        [("rsu", resistor, False)],
        [("rref", resistor, False), ("mnncas", {"d": "left", "s": "left", "b": "grid"}, False),
         ("mppcas", {"d": "up@left", "s": "up@right", "b": "up"}, False)],
        [("rncas", resistor, False)],
        [("rpcas", {"r0": "up", "r1": "up", "b": "grid"}, False)],
    ]]
    return {"stage1": stage1, "cmfb1": cmfb1, "stage2_half": stage2_half, "cmfb2": cmfb2, "bias": bias}


FLOORPLANS = _floorplans()
# x in a cell's own frame set on its element's centre line: the sense's cm tap, between its outp and outn taps, on
# the axis; Rz towards the outer edge, so that its trunk to o1 passes the load's joins
CENTRES = {"sense": 6055, "rz": 15000}


def subcells(design=None, cells=None):
    """The cells that the sub-cells place, made once (or those given), and the five sub-cells' circuits."""
    cells = cells or amp.Cells(design or amp.load())
    return cells, amp.subcircuits(cells)


def draw(cells, circuit):
    """Places and routes one sub-cell from its circuit. Returns the floorplan's Layout."""
    instances = {i.name: i for i in circuit.instances}
    bands = []
    named = set()
    for band in FLOORPLANS[circuit.name]:
        elements = []
        for element in band:
            column = []
            for name, exits, flip in element:
                instance = instances[name]
                nets = dict(zip(instance.cell.ports, instance.nets))
                if set(exits) != set(nets):
                    raise ValueError(f"{circuit.name}.{name}: exits for {sorted(exits)}, ports {sorted(nets)}")
                cell = instance.cell
                ring = (cell.ring, nets[cell.ring_net]) if cell.ring and cell.ring_net in nets else None
                column.append(Place(name=name, design=cells.drawn[cell.name], nets=nets, exits=exits, flip=flip,
                                    cell=cell.name, centre=CENTRES.get(name), ring=ring))
                named.add(name)
            elements.append(column)
        bands.append(elements)
    missing = set(instances) - named
    if missing:
        raise ValueError(f"{circuit.name}: the floorplan places no {', '.join(sorted(missing))}")
    return subcell_layout(circuit.name, bands, PARTNERS[circuit.name], circuit.ports, cells.reports,
                          KEEP_OUT.get(circuit.name, ()), JOINS.get(circuit.name))


def net_wiring(cells, circuit, routing):
    """Each sub-cell net's wire per layer and its vias: the sub-cell's routing, and the wiring that each placed
    group draws on its ports."""
    total = {net: dict(amounts) for net, amounts in routing.items()}
    for instance in circuit.instances:
        inner = cells.reports[instance.cell.name].get("wiring", {})
        for port, net in zip(instance.cell.ports, instance.nets):
            for what, amount in inner.get(port, {}).items():
                entry = total.setdefault(net, {})
                entry[what] = round(entry.get(what, 0) + amount, 4)
    return {net: total[net] for net in sorted(total)}


# FLOORPLAN ESTIMATE of the top cell, two ways. In rows, as the plan lays the block out: a stage2_half at each
# outer edge of stage1, then cmfb1, cmfb2 (on the axis, below stage1) and bias side by side below them, the
# sub-cells abutted, since the nets between them run over the cells. As tiles: the sub-cells' areas alone, as if
# they tiled the block without a gap, which no floorplan beats. Both add the block's p-tap ring round the outside;
# the supply ring runs on met4 over the outer device rows and takes no area of its own.
TOP_NETS = ("inp", "inn", "outp", "outn", "vocm", "vdd", "vss", "o1p", "o1n", "pbias", "nbias", "ncas", "pcas", "cm1",
            "cm2")
ROW_1 = ("stage2_half", "stage1", "stage2_half")
ROW_2 = ("cmfb1", "cmfb2", "bias")
BLOCK_RING_UM = 1.5         # the p-tap ring, each side
ABUT_UM = 2.0               # between two sub-cells whose facing rings are of different nets
PLAN_UM2 = 20000
SPEC_UM2 = 30000
TOP_BUDGET_UM2 = 27000      # the specification's limit less room for the assembly
CELLS_BUDGET = 1.8          # the plan's steps: each sub-cell's placed cells over its devices,
SUBCELLS_BUDGET = 1.25      # each sub-cell over its placed cells,
TOP_BUDGET = 1.1            # the top cell over its sub-cells and ring,
STEPS_BUDGET = 2.5          # and all three together
DEVICES_BUDGET_UM2 = 9800   # the devices of the block


def placed_cells_um2(layout):
    """The area that a sub-cell's placed cells cover: the union of their boxes, a shared bar counted once."""
    import klayout.db as db
    region = db.Region()
    for place in layout.places.values():
        region.insert(db.Box(*place.box))
    return region.merged().area() / 1e6


def estimate(reports):
    """The top cell's estimated size from the sub-cells' reports (cell: area report)."""
    ring = 2 * BLOCK_RING_UM
    rows = [(sum(reports[c]["width_um"] for c in row) + (len(row) - 1) * ABUT_UM,
             max(reports[c]["height_um"] for c in row)) for row in (ROW_1, ROW_2)]
    width = max(w for w, _ in rows) + ring
    height = sum(h for _, h in rows) + ABUT_UM + ring
    placed = ROW_1 + ROW_2
    subcells = sum(reports[c]["area_um2"] for c in placed)
    side = subcells ** 0.5
    with_ring = (side + ring) ** 2
    return {
        "width_um": round(width, 2),
        "height_um": round(height, 2),
        "area_um2": round(width * height),
        "tiled_um2": round(with_ring),
        "subcells_um2": round(subcells),
        "cells_um2": round(sum(reports[c]["cells_um2"] for c in placed)),
        "device_area_um2": round(sum(reports[c]["device_area_um2"] for c in placed)),
        "top_over_subcells": round(width * height / with_ring, 3),
        "plan_um2": PLAN_UM2,
        "spec_um2": SPEC_UM2,
        "subcell_areas_um2": {c: reports[c]["area_um2"] for c in dict.fromkeys(placed)},
        "subcell_cells_um2": {c: reports[c]["cells_um2"] for c in dict.fromkeys(placed)},
        "subcell_devices_um2": {c: reports[c]["device_area_um2"] for c in dict.fromkeys(placed)},
    }


def estimate_table(e):
    def verdict(value, budget):
        return "within" if value <= budget else "over"

    lines = ["Generated by saktile.build (make) from the sub-cells just drawn; do not edit.", "",
             "| sub-cell | copies | area (um2) | its placed cells (um2) | its devices (um2) | cells over devices "
             f"(budget {CELLS_BUDGET:g}) | sub-cell over cells (budget {SUBCELLS_BUDGET:g}) |",
             "|---|---|---|---|---|---|---|"]
    for cell, area in e["subcell_areas_um2"].items():
        copies = 2 if cell == "stage2_half" else 1
        cells, devices = e["subcell_cells_um2"][cell], e["subcell_devices_um2"][cell]
        lines.append(f"| {cell} | {copies} | {area:.0f} | {cells:.0f} | {devices:.0f} | {cells / devices:.3f}, "
                     f"{verdict(cells / devices, CELLS_BUDGET)} | {area / cells:.3f}, "
                     f"{verdict(area / cells, SUBCELLS_BUDGET)} |")
    steps = e["area_um2"] / e["device_area_um2"]
    lines += ["",
              f"Devices (gate, MiM plate and resistor body area) {e['device_area_um2']} um2, "
              f"{verdict(e['device_area_um2'], DEVICES_BUDGET_UM2)} the plan's {DEVICES_BUDGET_UM2} um2; the placed "
              f"cells {e['cells_um2']} um2 ({e['cells_um2'] / e['device_area_um2']:.2f} times the devices); the "
              f"sub-cells {e['subcells_um2']} um2 ({e['subcells_um2'] / e['cells_um2']:.2f} times the cells). The "
              "placed cells are the union of their boxes, so that a bar that two rings share counts once.",
              f"Top cell in the plan's rows, the sub-cells abutted {ABUT_UM:g} um apart inside a {BLOCK_RING_UM:g} um "
              f"p-tap ring: {e['width_um']} x {e['height_um']} um = {e['area_um2']} um2, "
              f"{e['top_over_subcells']:.3f} times the sub-cells with the ring ({e['tiled_um2']} um2; budget "
              f"{TOP_BUDGET:g}), {steps:.2f} times the devices (budget {STEPS_BUDGET:g}), "
              f"{verdict(e['area_um2'], TOP_BUDGET_UM2)} the {TOP_BUDGET_UM2} um2 that the assembly may take. The "
              f"plan aims at {e['plan_um2']} um2 and the specification allows {e['spec_um2']} um2."]
    return "\n".join(lines) + "\n"
