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

    stage1 = []
    left, right = pair_of("mntrim", LEFT_ARRAY)
    stage1.append([left, right])
    left, right = pair_of("mnsink", LEFT_ARRAY)
    stage1.append([left, right])
    stage1.append([
        [("mnncascp", LEFT_ARRAY, False), ("mppcascp", LEFT_ARRAY, False)],
        [("mpin", {"da": "down@left", "db": "down@right", "ga": "down@left", "gb": "down@right",
                   "s": "up@left"}, False)],
        [("mnncascn", mirrored(LEFT_ARRAY), True), ("mppcascn", mirrored(LEFT_ARRAY), True)],
    ])
    left, right = pair_of("mpsrc", LEFT_ARRAY)
    stage1.append([left, [("mptail", {"d": "down@left", "g": "up@left", "s": "up@right", "b": "up@right"},
                           False)], right])

    cmfb1 = [
        [[("mncm1load", LEFT_DIODE, False)], [("mnrep", {"d": "up", "s": "down", "b": "down"}, False)],
         [("mncm1", mirrored(LEFT_DIODE), True)]],
        [[("mpcm1pairp", LEFT_PAIR, False)],
         [("mprepsrc", {"d": "down@left", "g": "up@left", "s": "up@right", "b": "up@right"}, False)],
         [("mpcm1pairn", mirrored(LEFT_PAIR), True)]],
        list(pair_of("mpcm1tail", LEFT_ARRAY)),
    ]

    stage2_half = [[
        [("mnout", {"d": "left", "g": "down>right", "s": "left", "b": "left"}, False),
         ("mpload", LEFT_ARRAY, False)],
        [("cc", {"bot": "down", "top": "up>right"}, False)],
        [("rz", {"r0": "right", "r1": "right", "b": "right"}, False)],
    ]]

    cmfb2 = [
        [[("sense", {"outp": "up", "cm": "up", "outn": "up", "b": "left"}, False)]],
        [[("mncm2tail", {"d": "up", "g": "left", "s": "left", "b": "left"}, False)]],
        [[("mncm2pair", {"da": "up@left", "db": "up@right", "ga": "down@left", "gb": "down@right",
                         "s": "down@right", "b": "left"}, False)]],
        [[("mpcm2load", LEFT_DIODE, False)], [("mpcm2", mirrored(LEFT_DIODE), True)]],
    ]

    resistor_down = {"r0": "down", "r1": "down", "b": "down"}
    right_array = mirrored(LEFT_ARRAY)
    right_diode = mirrored(LEFT_DIODE)
    bias = [[
        [("mnref", LEFT_ARRAY, False), ("mnfol", LEFT_ARRAY, False), ("mnnbias", LEFT_DIODE, False),
         ("mnlegpcas", LEFT_ARRAY, False), ("mnncas", LEFT_DIODE, False)],
        [("rsu", resistor_down, False)],
        [("rref", resistor_down, False)],
        [("rncas", resistor_down, False)],
        [("rpcas", resistor_down, False)],
        [("mpref", right_diode, False), ("mpcore", right_array, False), ("mpsusense", right_array, False),
         ("mpsuinject", right_array, False), ("mplegn", right_array, False), ("mplegncas", right_array, False),
         ("mppcas", right_diode, False)],
    ]]
    return {"stage1": stage1, "cmfb1": cmfb1, "stage2_half": stage2_half, "cmfb2": cmfb2, "bias": bias}


FLOORPLANS = _floorplans()
CENTRES = {"sense": 6055}       # the sense's cm tap, between its outp and outn taps, on the axis


def subcells(design=None):
    """The five sub-cells' circuits, each with the cells that it places, made once."""
    cells = amp.Cells(design or amp.load())
    half = amp.stage2_half(cells)
    circuits = {"bias": amp.bias(cells), "stage1": amp.stage1(cells), "cmfb1": amp.cmfb1(cells),
                "stage2_half": half, "cmfb2": amp.cmfb2(cells)}
    return cells, circuits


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
                column.append(Place(name=name, design=cells.drawn[instance.cell.name], nets=nets, exits=exits,
                                    flip=flip, centre=CENTRES.get(name)))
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


# FLOORPLAN ESTIMATE of the top cell, as the plan lays it out: the sub-cells on the axis top to bottom (cmfb1,
# stage1, cmfb2), a stage2_half at each outer edge beside them, bias across the bottom, a routing channel between
# neighbours, and the block's tap and supply ring round it all
TOP_NETS = ("inp", "inn", "outp", "outn", "vocm", "vdd", "vss", "o1p", "o1n", "pbias", "nbias", "ncas", "pcas", "cm1",
            "cm2")
CENTRE = ("cmfb1", "stage1", "cmfb2")
BLOCK_RING_UM = 5.0         # p-tap ring and the met4 supply ring, each side
PLAN_UM2 = 20000
SPEC_UM2 = 30000


def estimate(reports):
    """The top cell's estimated size from the sub-cells' reports (cell: area report)."""
    from saktile.blocks.floorplan import PITCH, TRACK_MARGIN
    channel = (len(TOP_NETS) * PITCH + 2 * TRACK_MARGIN) / 1000
    half, bias = reports["stage2_half"], reports["bias"]
    centre_w = max(reports[c]["width_um"] for c in CENTRE)
    centre_h = sum(reports[c]["height_um"] for c in CENTRE) + (len(CENTRE) - 1) * channel
    width = max(2 * half["width_um"] + centre_w + 2 * channel, bias["width_um"]) + 2 * BLOCK_RING_UM
    height = max(half["height_um"], centre_h) + channel + bias["height_um"] + 2 * BLOCK_RING_UM
    counts = {"stage1": 1, "cmfb1": 1, "stage2_half": 2, "cmfb2": 1, "bias": 1}
    subcells = sum(reports[c]["area_um2"] * n for c, n in counts.items())
    devices = sum(reports[c]["device_area_um2"] * n for c, n in counts.items())
    return {
        "channel_um": round(channel, 3),
        "width_um": round(width, 2),
        "height_um": round(height, 2),
        "area_um2": round(width * height, 0),
        "subcells_um2": round(subcells, 0),
        "device_area_um2": round(devices, 0),
        "plan_um2": PLAN_UM2,
        "spec_um2": SPEC_UM2,
        "subcell_areas_um2": {c: reports[c]["area_um2"] for c in counts},
        "cells_um2": {c: reports[c].get("cells_um2") for c in counts},
    }


def estimate_table(e):
    lines = ["# Floorplan estimate of the amplifier's top cell", "",
             "Generated by saktile.build (make) from the sub-cells just drawn; do not edit.", "",
             "| sub-cell | copies | area (um2) | placed cells' boxes (um2) |", "|---|---|---|---|"]
    for cell, area in e["subcell_areas_um2"].items():
        lines.append(f"| {cell} | {2 if cell == 'stage2_half' else 1} | {area:.0f} | {e['cells_um2'][cell]:.0f} |")
    lines += ["", f"Sub-cells together {e['subcells_um2']:.0f} um2, of which devices (gate, MiM plate and resistor "
              f"body area) {e['device_area_um2']:.0f} um2.",
              f"Top cell: {e['width_um']} x {e['height_um']} um = {e['area_um2']:.0f} um2, with channels of "
              f"{e['channel_um']} um for {len(TOP_NETS)} nets and a {BLOCK_RING_UM} um ring; the plan aims at "
              f"{e['plan_um2']} um2 and the specification allows {e['spec_um2']} um2."]
    return "\n".join(lines) + "\n"
