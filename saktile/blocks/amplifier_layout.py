"""The amplifier's five sub-cells placed and routed, each from its part of the circuit description.

Each floorplan lists its bands bottom to top; an element is a column of instances bottom to top, and each
instance names the exit of each of its cell's ports (saktile.blocks.floorplan). The halves of stage1, cmfb1 and
cmfb2 are mirror images about the sub-cell's axis. stage2_half is drawn for the amplifier's left edge: its output
devices on the outer (left) side, the Cc and Rz arrays between them and the first-stage port o1 on the right.
"""
from saktile.blocks import amplifier as amp
from saktile.blocks.floorplan import Place, mirrored, subcell_layout

LEFT_ARRAY = {"d": "left", "g": "left", "s": "left", "b": "left"}
LEFT_DIODE = {"d": "left", "s": "left", "b": "left"}
LEFT_PAIR = {"da": "left", "db": "left", "ga": "left", "gb": "left", "s": "left"}

# the two nets of each differential pair that a sub-cell routes as mirror images
PARTNERS = {
    "stage1": [("inp", "inn"), ("foldp", "foldn"), ("pfoldp", "pfoldn"), ("o1p", "o1n")],
    "cmfb1": [("o1p", "o1n"), ("cm1tp", "cm1tn")],
    "stage2_half": [],
    "cmfb2": [("outp", "outn"), ("cm2l", "cm2")],
    "bias": [],
}


def _floorplans():
    def pair_of(name, exits):
        """An instance on the axis's left and its mirror image, named ...p and ...n."""
        return [(f"{name}p", exits, False)], [(f"{name}n", mirrored(exits), True)]

    def family(name, sides, way="both", **more):
        """A mirror family spanning its band: its matched members' drains leave on the sides given, as
        {member: side}, every other port both ways or as more gives."""
        exits = {f"d_{member}": side for member, side in sides.items()} | {"g": way, "s": way, "b": way}
        return [[(name, exits | {port: w for port, w in more.items()}, False)]]

    stage1 = [
        family("cm1_family", {"mntrimp": "left", "mntrimn": "right"}, g="down@left", b="down@left"),
        family("nbias_family", {"mnsinkp": "left", "mnsinkn": "right"}, g="up@left", b="up@left"),
        [
            [("mnncascp", LEFT_ARRAY, False), ("mppcascp", LEFT_ARRAY, False)],
            [("mpin", {"da": "down@left", "db": "down@right", "ga": "down@left", "gb": "down@right",
                       "s": "up@left"}, False)],
            [("mnncascn", mirrored(LEFT_ARRAY), True), ("mppcascn", mirrored(LEFT_ARRAY), True)],
        ],
        family("pbias_family", {"mpsrcp": "left", "mpsrcn": "right", "mptail": "down@left"}, g="up@left", b="up@left"),
    ]

    cmfb1 = [
        [[("mncm1load", LEFT_DIODE, False)], [("mnrep", {"d": "down", "s": "up@left", "b": "up@right"}, False)],
         [("mncm1", mirrored(LEFT_DIODE), True)]],
        list(pair_of("mpcm1pair", LEFT_PAIR)),
        family("pbias_family", {"mpcm1tailp": "down@left", "mpcm1tailn": "down@right", "mprepsrc": "both"}),
    ]

    stage2_half = [[
        [("mnout", {"d": "left", "g": "down>right", "s": "left", "b": "left"}, False),
         ("mpload", LEFT_ARRAY, False)],
        [("cc", {"bot": "down", "top": "up>right"}, False)],
        [("rz", {"r0": "right", "r1": "right", "b": "right"}, False)],
    ]]

    cmfb2 = [
        [[("sense", {"outp": "up", "cm": "down", "outn": "up", "b": "left@top"}, False)]],
        # vss leaves on both sides, so that each of outp's and outn's trunks has a vss trunk beside it
        [[("mncm2tail", {"d": "up", "g": "left", "s": "left", "b": "right"}, False)]],
        [[("mncm2pair", {"da": "up@left", "db": "up@right", "ga": "down@left", "gb": "down@right",
                         "s": "down@right", "b": "right"}, False)]],
        [[("mpcm2load", LEFT_DIODE, False)], [("mpcm2", mirrored(LEFT_DIODE), True)]],
    ]

    resistor_down = {"r0": "down", "r1": "down", "b": "down"}
    right_array = mirrored(LEFT_ARRAY)
    right_diode = mirrored(LEFT_DIODE)
    bias = [[
        [("mnref", LEFT_ARRAY, False), ("mnfol", LEFT_ARRAY, False),
         ("nbias_family", {"d_mnlegpcas": "left", "g": "left", "s": "left", "b": "left"}, False),
         ("mnncas", LEFT_DIODE, False)],
        [("rsu", resistor_down, False)],
        [("rref", resistor_down, False)],
        [("rncas", resistor_down, False)],
        [("rpcas", resistor_down, False)],
        [("pbias_family", {port: "right" for port in ("d_mpcore", "d_mpsusense", "d_mplegn", "d_mplegncas", "g", "s",
                                                      "b")}, False),
         ("mpsuinject", right_array, False), ("mppcas", right_diode, False)],
    ]]
    return {"stage1": stage1, "cmfb1": cmfb1, "stage2_half": stage2_half, "cmfb2": cmfb2, "bias": bias}


FLOORPLANS = _floorplans()
CENTRES = {"sense": 6055}       # the sense's cm tap, between its outp and outn taps, on the axis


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
                                    centre=CENTRES.get(name), ring=ring))
                named.add(name)
            elements.append(column)
        bands.append(elements)
    missing = set(instances) - named
    if missing:
        raise ValueError(f"{circuit.name}: the floorplan places no {', '.join(sorted(missing))}")
    return subcell_layout(circuit.name, bands, PARTNERS[circuit.name], circuit.ports)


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
# outer edge of stage1, then cmfb1, cmfb2 (on the axis, below stage1) and bias side by side below them, with a
# routing channel between neighbours and between the rows. As tiles: each placed sub-cell with a channel along one
# side and one end, as if the sub-cells tiled the block without a gap, which no floorplan beats. Both add the
# block's tap and supply ring round the outside.
TOP_NETS = ("inp", "inn", "outp", "outn", "vocm", "vdd", "vss", "o1p", "o1n", "pbias", "nbias", "ncas", "pcas", "cm1",
            "cm2")
ROW_1 = ("stage2_half", "stage1", "stage2_half")
ROW_2 = ("cmfb1", "cmfb2", "bias")
BLOCK_RING_UM = 5.0         # p-tap ring and the met4 supply ring, each side
PLAN_UM2 = 20000
SPEC_UM2 = 30000
CELLS_BUDGET = 1.8          # the plan's first step: each sub-cell's placed cells over its devices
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
    from saktile.blocks.floorplan import PITCH, TRACK_MARGIN
    channel = (len(TOP_NETS) * PITCH + 2 * TRACK_MARGIN) / 1000
    ring = 2 * BLOCK_RING_UM
    rows = [(sum(reports[c]["width_um"] for c in row) + (len(row) - 1) * channel,
             max(reports[c]["height_um"] for c in row)) for row in (ROW_1, ROW_2)]
    width = max(w for w, _ in rows) + ring
    height = sum(h for _, h in rows) + channel + ring
    placed = ROW_1 + ROW_2
    tiles = sum((reports[c]["width_um"] + channel) * (reports[c]["height_um"] + channel) for c in placed)
    side = tiles ** 0.5
    return {
        "channel_um": round(channel, 3),
        "width_um": round(width, 2),
        "height_um": round(height, 2),
        "area_um2": round(width * height),
        "tiled_um2": round((side + ring) ** 2),
        "subcells_um2": round(sum(reports[c]["area_um2"] for c in placed)),
        "cells_um2": round(sum(reports[c]["cells_um2"] for c in placed)),
        "device_area_um2": round(sum(reports[c]["device_area_um2"] for c in placed)),
        "plan_um2": PLAN_UM2,
        "spec_um2": SPEC_UM2,
        "subcell_areas_um2": {c: reports[c]["area_um2"] for c in dict.fromkeys(placed)},
        "subcell_cells_um2": {c: reports[c]["cells_um2"] for c in dict.fromkeys(placed)},
        "subcell_devices_um2": {c: reports[c]["device_area_um2"] for c in dict.fromkeys(placed)},
    }


def estimate_table(e):
    lines = ["Generated by saktile.build (make) from the sub-cells just drawn; do not edit.", "",
             "| sub-cell | copies | area (um2) | its placed cells (um2) | its devices (um2) | cells over devices "
             f"(budget {CELLS_BUDGET:g}) |", "|---|---|---|---|---|---|"]
    for cell, area in e["subcell_areas_um2"].items():
        copies = 2 if cell == "stage2_half" else 1
        cells, devices = e["subcell_cells_um2"][cell], e["subcell_devices_um2"][cell]
        verdict = "within" if cells / devices <= CELLS_BUDGET else "over"
        lines.append(f"| {cell} | {copies} | {area:.0f} | {cells:.0f} | {devices:.0f} | {cells / devices:.3f}, "
                     f"{verdict} |")
    devices_verdict = "within" if e["device_area_um2"] <= DEVICES_BUDGET_UM2 else "over"
    lines += ["",
              f"Devices (gate, MiM plate and resistor body area) {e['device_area_um2']} um2, {devices_verdict} the "
              f"plan's {DEVICES_BUDGET_UM2} um2; the placed cells {e['cells_um2']} um2 "
              f"({e['cells_um2'] / e['device_area_um2']:.2f} times the devices); the sub-cells {e['subcells_um2']} um2 "
              f"({e['subcells_um2'] / e['cells_um2']:.2f} times the cells). The placed cells are the union of their "
              "boxes, so that a bar that two rings share counts once.",
              f"Top cell in the plan's rows: {e['width_um']} x {e['height_um']} um = {e['area_um2']} um2; as tiles "
              f"with no gap: {e['tiled_um2']} um2. Channels of {e['channel_um']} um carry {len(TOP_NETS)} nets, and "
              f"a {BLOCK_RING_UM:g} um ring goes round. The plan aims at {e['plan_um2']} um2 and the specification "
              f"allows {e['spec_um2']} um2."]
    return "\n".join(lines) + "\n"
