from laygo2.object.database import Design
from laygo2.object.physical import Pin

from saktile.circuit import Circuit, Passive
from saktile.export import area_report, layer_bboxes
from saktile.primitives.ring import inner_edges, ring
from saktile.tech import rules as R
from saktile.tech import templates
from saktile.tech.grids import placement_grid
from saktile.tech.parameters import check_choice, check_name, check_side
from saktile.tech.templates import TAP_BAR_WIDTH, ParameterError, add_rect, check_whole

PORTS = ["r0", "r1", "b"]       # the two ends, then the ring, which is the strips' body
CONNECTIONS = ("series", "parallel")
# The ring keeps a resistor's poly, heads included, 480 nm from its tap (poly.9)
KEEP = {"poly": R.HRPOLY_DIFF_SPACE.value}


def resistor_name(w, l, strips, connect="series", dummies=1):
    name = f"hrpoly_w{w:g}_l{l:g}_{connect[0]}{strips}" + (f"_d{dummies}" if dummies != 1 else "")
    return name.replace(".", "p")


def chain_heads(nodes):
    """Nets of the (bottom, top) heads of strips in series from nodes[0] to nodes[-1], one strip between
    each pair of nodes, turning at alternate ends."""
    return [(a, b) if i % 2 == 0 else (b, a) for i, (a, b) in enumerate(zip(nodes, nodes[1:]))]


def strip_array(design, w, l, heads, ring_net):
    """Places one strip for each (bottom, top) pair of head nets, left to right, and joins neighbouring heads
    of a net with met1. Heads on ring_net are dummies' and are left for the ring to take.

    Returns the met1 box of each net's heads as {net: [box, ...]} and the dummies' runs of heads as
    (x0, y0, x1, y1), which the caller joins to the ring.
    """
    template = templates.strip_template()
    params = dict(w=w, l=l)
    plan = templates.strip_plan(**params)
    pitch = plan["w"] + R.HRPOLY_SPACE.value
    step = R.GRID.value
    for i in range(len(heads)):
        design.place(template.generate(name=f"strip{i}", params=params), placement_grid(), [i * pitch // step, 0])

    # JOINS: a net's heads in a row must sit side by side, so that one met1 bar takes them all
    boxes, ring_runs = {}, []
    for row, side in enumerate(("bottom", "top")):
        nets = [pair[row] for pair in heads]
        pad = plan["pads"][side]
        runs = []
        for i, net in enumerate(nets):
            if runs and runs[-1][0] == net:
                runs[-1][2] = i
            else:
                runs.append([net, i, i])
        seen = [net for net, _, _ in runs if net != ring_net]
        twice = sorted({net for net in seen if seen.count(net) > 1})
        if twice:
            raise ParameterError(f"{side} heads of net(s) {twice} are not side by side")
        for net, first, last in runs:
            box = (first * pitch + pad[0], pad[1], last * pitch + pad[2], pad[3])
            if last > first:
                add_rect(design, "met1", box, f"{side}_{first}")
            if net == ring_net:
                ring_runs.append(box)
            else:
                boxes.setdefault(net, []).append(box)

    # RPM, NPC AND PSDM over the whole array
    for layer, box in templates.strip_covers(0, 0, (len(heads) - 1) * pitch + plan["w"], plan["length"]).items():
        add_rect(design, layer, box, "array")
    return boxes, ring_runs


def ring_with_dummies(design, ring_runs, ring_net):
    """A p-tap ring around the strips, with each run of dummy heads joined on met1 to the ring's nearer side.

    One PSDM covers the ring and all inside it, since the strips' implant and the ring's would otherwise
    lie closer than psdm.1 allows.
    """
    ix0, _, ix1, _ = inner_edges(layer_bboxes(design), "p", KEEP)
    _, part, _ = ring(design, "p", net=ring_net, keep=KEEP)
    add_rect(design, "psdm", layer_bboxes(design)["psdm"], "ring")
    middle = (ix0 + ix1) / 2
    for i, (x0, y0, x1, y1) in enumerate(ring_runs):
        box = (ix0 - TAP_BAR_WIDTH, y0, x1, y1) if (x0 + x1) / 2 < middle else (x0, y0, ix1 + TAP_BAR_WIDTH, y1)
        add_rect(design, "met1", box, f"dummy_tie{i}")
    return part


def ringed_strips(design, w, l, heads, dummies, ring_net):
    """Strips for the heads given, between dummies strips at each end, in a p-tap ring on ring_net.
    Returns the met1 box of each net's heads."""
    dummy_heads = [(ring_net, ring_net)] * dummies
    boxes, ring_runs = strip_array(design, w, l, dummy_heads + list(heads) + dummy_heads, ring_net)
    ring_with_dummies(design, ring_runs, ring_net)
    return boxes


def check_dummies(dummies):
    check_whole(dummies, "dummies", 1, " of dummy strips at each end")


def check_width(w_nm, strips, dummies, name, value):
    """Refuses strips side by side, dummies included, that span more than a cell may. name and value give the
    parameter that sets the strips, which is blamed unless the dummies outnumber them."""
    count = strips + 2 * dummies
    if 2 * dummies > strips:
        name, value = "dummies", dummies
    check_side(count * w_nm + (count - 1) * R.HRPOLY_SPACE.value, name, value, f"{count} strips side by side")


def strip_passives(w, l, chains, ring_net, dummies, model):
    """One resistor per strip, in chain order, with the dummies at both ends shorted to the ring."""
    out = []
    for i in range(dummies):
        out.append(Passive(name=f"RD{i}", model=model, nodes=[ring_net] * 3, w=w, l=l, dummy=True))
    for i, (a, b) in enumerate(chains):
        out.append(Passive(name=f"R{i}", model=model, nodes=[a, b, ring_net], w=w, l=l))
    for i in range(dummies):
        out.append(Passive(name=f"RD{dummies + i}", model=model, nodes=[ring_net] * 3, w=w, l=l, dummy=True))
    return out


def resistor(w, l, strips, connect="series", dummies=1, name=None, kit=templates.KIT):
    """An array of res_high_po strips of width w and body length l um, in series (a meander that turns at
    alternate ends) or in parallel, with dummies strips at each end, inside a p-tap ring.

    Ports r0 and r1 are the array's ends on met1, b the ring. Returns the laygo2 design, its circuit and its
    area report.
    """
    templates.check_kit(kit)
    check_name(name)
    w_nm, l_nm = templates.check_strip(w, l)
    check_whole(strips, "strips", 1, " of strips")
    check_dummies(dummies)
    check_width(w_nm, strips, dummies, "strips", strips)
    check_choice(connect, "connect", CONNECTIONS)
    name = name or resistor_name(w, l, strips, connect, dummies)
    ring_net = "b"
    if connect == "series":
        nodes = ["r0"] + [f"x{i}" for i in range(1, strips)] + ["r1"]
        heads = chain_heads(nodes)
        chains = list(zip(nodes, nodes[1:]))
    else:
        heads = chains = [("r0", "r1")] * strips
    design = Design(name=name, libname=templates.LIBNAME)
    boxes = ringed_strips(design, w, l, heads, dummies, ring_net)
    for net in ("r0", "r1"):
        box = boxes[net][0]
        design.append(Pin(xy=[list(box[:2]), list(box[2:])], layer=["met1", "pin"], netname=net, name=net))

    model = templates.RES_MODELS[w_nm]
    circuit = Circuit(name=name, ports=list(PORTS), ring="p", ring_net=ring_net,
                      passives=strip_passives(w_nm / 1000, l_nm / 1000, chains, ring_net, dummies, model))
    return design, circuit, area_report(design, circuit)
