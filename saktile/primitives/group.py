import functools
from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.physical import Pin

from saktile.circuit import Circuit, Device, Group, Row
from saktile.export import area_report, layer_bboxes
from saktile.primitives.ring import BeyondReach, clearances, inner_edges, ring, tap_reach
from saktile.tech import rules as R
from saktile.tech import templates
from saktile.tech.grids import placement_grid
from saktile.tech.parameters import check_name, check_side, shown
from saktile.tech.templates import ParameterError, add_rect

# Least space between stacked rows, layer by layer. Magic grows its own HVNTM around every n diffusion,
# so the drawn HVNTM keeps its spacing too. The ring's thick oxide covers every row and is not listed.
ROW_SPACE = {
    "diff": R.MV_DIFF_SPACE.value, "poly": R.POLY_SPACE.value, "licon": R.LICON_SPACE.value,
    "npc": R.NPC_SPACE.value, "li": R.LI_SPACE.value, "mcon": R.MCON_SPACE.value, "met1": R.M1_SPACE.value,
    "via": R.VIA_SPACE.value, "met2": R.M2_SPACE.value, "nsdm": R.IMPLANT_SPACE.value,
    "psdm": R.IMPLANT_SPACE.value, "hvntm": R.HVNTM_SPACE.value,
}
MET3_PAD = R.VIA2.value + 2 * R.M3_VIA2_ENCL.value
MET3_PITCH = MET3_PAD + R.M3_SPACE.value
VIA2_REACH = R.VIA2.value // 2 + R.M2_VIA2_ENCL_END.value     # met2 past a via2 centre, along the track


@dataclass
class GroupRow:
    """One row of a matched group: the net of every diffusion column and gate, left to right.

    labels names the device of each finger (None for a dummy); sd_nets and gate_nets give the order of
    the met2 tracks over the diffusion and above the gates, and shield the net of a track below and above
    each of those two groups.
    """
    columns: list
    gates: list
    labels: list
    sd_nets: list
    gate_nets: list
    dummies: int = 1
    shield: str | None = None
    gate_shield: bool = True        # the shield runs round the gate tracks too


def check_group(kind, w, l, dummies, name, gates, driver, value, kit, rows_given=None):
    """Checks what every matched group is given, before any shape is drawn: kit, kind, W, L, dummies and name,
    and that its rows, of gates active fingers each, span no more than a cell may. driver and value name the
    parameter that sets the rows' size, and rows_given (name, value) the one that sets their count where that is
    another. A row longer for its dummies than for its fingers is laid to dummies. Returns W and L in nm."""
    templates.check_kit(kit)
    check_name(name)
    w_nm, l_nm = templates.check_mos(kind, w, l, 1, dummies)
    longest = max(gates) + 2 * dummies
    length_given = ("dummies", dummies) if 2 * dummies > max(gates) else (driver, value)
    check_side(templates.row_length(longest, l_nm), *length_given, f"a row of {longest} fingers")
    check_side(len(gates) * w_nm, *(rows_given or (driver, value)), f"{len(gates)} rows of W = {w_nm / 1000:g} um")
    return w_nm, l_nm


def segment_row(pattern, drains, gates, source="s", dummies=1, sd_nets=None, gate_nets=None, shield=None,
                gate_shield=True):
    """A row of two-finger units with shared sources, one letter of pattern per unit (such as ABBA).

    Each unit is source, gate, drain, gate, source, so the drain sits in the middle of its unit.
    """
    if not pattern or set(pattern) - set(drains):
        raise ParameterError(f"pattern {pattern!r} must be made of the letters {sorted(drains)}")
    columns = [source] * (dummies + 1)
    gate_list = [source] * dummies
    labels = [None] * dummies
    for letter in pattern:
        columns += [drains[letter], source]
        gate_list += [gates[letter]] * 2
        labels += [letter] * 2
    columns += [source] * dummies
    gate_list += [source] * dummies
    labels += [None] * dummies
    sd_nets = sd_nets or [source] + sorted(set(drains.values()))
    gate_nets = gate_nets or sorted(set(gates.values()))
    return GroupRow(columns, gate_list, labels, sd_nets, gate_nets, dummies, shield, gate_shield)


def _row_bboxes(instance):
    probe = Design(name="probe", libname=templates.LIBNAME)
    probe.place(instance, placement_grid(), [0, 0])
    return layer_bboxes(probe)


def _shifted(boxes, y):
    return {layer: (b[0], b[1] + y, b[2], b[3] + y) for layer, b in boxes.items()}


def stack_offset(lower, upper):
    """Least height at which to place a row, drawn at the origin, so that every layer keeps its space
    to the row below, whose boxes are given where they are placed."""
    heights = [lower[layer][3] + space - upper[layer][1] for layer, space in ROW_SPACE.items()
               if layer in lower and layer in upper]
    if not heights:
        raise ParameterError("rows to stack share no layer")
    return R.snap_up(max(heights))


def stack(boxes, ring_kind, bars):
    """Height of each row, bottom to top, and the bottom edge of a tap bar between each two rows if bars."""
    heights, bottoms = [0], []
    space = clearances(ring_kind)
    for lower, upper in zip(boxes, boxes[1:]):
        lower = _shifted(lower, heights[-1])
        y = stack_offset(lower, upper)
        if bars:
            bottom = R.snap_up(max(lower[layer][3] + gap for layer, gap in space.items() if layer in lower))
            top = bottom + templates.TAP_BAR_WIDTH
            y = max(y, R.snap_up(max(top + gap - upper[layer][1] for layer, gap in space.items() if layer in upper)))
            bottoms.append(bottom)
        heights.append(y)
    return heights, bottoms


def _beyond_reach(boxes, heights, ring_kind):
    """Whether a diffusion of the stacked rows would lie beyond a tap's reach with the ring alone."""
    placed = [_shifted(b, y) for b, y in zip(boxes, heights)]
    union = {}
    for b in placed:
        for layer, (x0, y0, x1, y1) in b.items():
            u = union.get(layer, (x0, y0, x1, y1))
            union[layer] = (min(u[0], x0), min(u[1], y0), max(u[2], x1), max(u[3], y1))
    _, iy0, _, iy1 = inner_edges(union, ring_kind)
    return tap_reach([b["diff"] for b in placed], iy0, iy1) >= R.LATCHUP_TAP_REACH.value


# The refusal is laid around the whole drawing rather than the ring's call, whose lines the ring faults of
# tests/faults patch.
def _laid_to_w(draw):
    """draw with a refusal of tap reach laid to the group's W."""
    @functools.wraps(draw)
    def laid(name, kind, w, *args, **kwargs):
        try:
            return draw(name, kind, w, *args, **kwargs)
        except BeyondReach as error:
            raise error.blame("w", w) from None
    return laid


@_laid_to_w
def matched_group(name, kind, w, l, rows, ports, ring_net="b", join_order=(), source_order=("s",), matched=(),
                  kit=templates.KIT, given=None):
    """Draws a matched group as one cell: its rows stacked bottom to top, in its own guard ring.

    A net that has more than one met2 track (across rows, or a mirror's gate and input drain) is joined
    by a met3 strap with one via2 on each track. kind 'p' puts the group in the n-well of its n-tap ring,
    whose tap is on ring_net. The straps of the two nets of each pair in matched run over the same height,
    from the lowest track of either to the highest, so that rows which swap their tracks keep the two equal.
    given is (name, value) of the generator's parameter that sets how the units fall into rows, which a met3
    join that misses a track of its net is laid to. Returns the design, its circuit and its area report, which
    holds the wiring of every net.
    """
    templates.check_kit(kit)
    if kind not in templates.MODELS:
        raise ParameterError(f"kind = {kind!r} must be 'n' or 'p'")
    if not rows:
        raise ParameterError("a matched group needs at least one row")
    design = Design(name=name, libname=templates.LIBNAME)
    template = templates.group_row_template(kind)
    grid = placement_grid()
    wiring = {}

    def add_wire(net, what, amount):
        wiring.setdefault(net, {})
        wiring[net][what] = round(wiring[net].get(what, 0) + amount, 4)

    # ROWS, stacked bottom to top, with tap bars between them where a row would lie beyond a tap's reach
    ring_kind = "p" if kind == "n" else "n"
    instances = []
    for index, spec in enumerate(rows):
        params = dict(w=w, l=l, column_net=spec.columns, gate_net=spec.gates, dummies=spec.dummies,
                      sd_nets=spec.sd_nets, gate_nets=spec.gate_nets, shield=spec.shield, gate_shield=spec.gate_shield)
        instances.append(template.generate(name=f"row{index}", params=params))
    boxes = [_row_bboxes(instance) for instance in instances]
    heights, bars = stack(boxes, ring_kind, bars=False)
    if _beyond_reach(boxes, heights, ring_kind):
        heights, bars = stack(boxes, ring_kind, bars=True)

    tracks = []         # (net, x0, y0, x1, y1)
    for instance, y in zip(instances, heights):
        design.place(instance, grid, [0, y // R.GRID.value])
        plan = instance.params["plan"]
        for pin in instance.pins.values():         # pins of a placed instance are in the design's frame
            (x0, y0), (x1, y1) = pin.xy
            tracks.append((pin.netname, x0, y0, x1, y1))
            add_wire(pin.netname, "met2_um", (x1 - x0) / 1000)
        for net in plan["column_net"]:
            add_wire(net, "via1", plan["sd_tracks"].count(net))
        stub = (plan["stub_top"] - plan["pc_y"][0] + R.M1_MCON_ENCL.value) / 1000
        for net, dummy in zip(plan["gate_net"], plan["dummy"]):
            if not dummy:
                add_wire(net, "mcon", 1)
                add_wire(net, "via1", 1)
                add_wire(net, "met1_um", stub)

    # JOINS on met3, spread about the middle of the rows in join_order
    joined = [net for net in dict.fromkeys(t[0] for t in tracks) if sum(t[0] == net for t in tracks) > 1]
    order = list(join_order) + [net for net in joined if net not in join_order]
    order = [net for net in order if net in joined]
    middle = R.snap_down((min(t[1] for t in tracks) + max(t[3] for t in tracks)) / 2)
    partner = {a: b for pair in matched for a, b in (pair, pair[::-1])}
    for k, net in enumerate(order):
        x = R.snap_down(middle + (k - (len(order) - 1) / 2) * MET3_PITCH)
        own = [t for t in tracks if t[0] == net]
        for _, x0, y0, x1, y1 in own:
            if x0 + VIA2_REACH <= x <= x1 - VIA2_REACH:
                continue
            if given is None:
                raise ParameterError(f"the met3 join of {net} at x = {x} nm does not land on its track")
            raise ParameterError(f"{given[0]} = {shown(given[1])} leaves a track of {net} too short to land its "
                                 f"met3 join at x = {x} nm: draw more units a row")
        ys = [(t[2] + t[4]) // 2 for t in own]
        half_cut, half_pad, half_m3 = R.VIA2.value // 2, templates.VIA2_PAD // 2, MET3_PAD // 2
        for yc in ys:
            add_rect(design, "via2", (x - half_cut, yc - half_cut, x + half_cut, yc + half_cut), f"{net}_{yc}")
            add_rect(design, "met2", (x - VIA2_REACH, yc - half_pad, x + VIA2_REACH, yc + half_pad),
                     f"via2_pad_{net}_{yc}")
        span = ys + [(t[2] + t[4]) // 2 for t in tracks if t[0] == partner.get(net)]
        add_rect(design, "met3", (x - half_m3, min(span) - half_m3, x + half_m3, max(span) + half_m3), f"join_{net}")
        add_wire(net, "via2", len(ys))
        add_wire(net, "met3_um", (max(span) - min(span) + MET3_PAD) / 1000)

    # PINS on the first track of each port; the ring's net is pinned on the ring
    for net in ports:
        if net == ring_net:
            continue
        own = [t for t in tracks if t[0] == net]
        if not own:
            raise ParameterError(f"port {net} has no track in the group")
        _, x0, y0, x1, y1 = own[0]
        design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=["met2", "pin"], netname=net, name=net))

    ring(design, ring_kind, net=ring_net, inner_bars=bars)
    if any(t[0] == ring_net for t in tracks):
        _tie_to_ring(design, ring_net, tracks, add_wire)

    circuit = Circuit(name=name, ports=list(ports), ring=ring_kind, ring_net=ring_net)
    group = Group(name=name, kind=kind, ring=ring_kind, rows=[])
    counts = {}
    for spec in rows:
        devices = _row_devices(kind, w, l, spec, ring_net, source_order, counts)
        circuit.devices += devices
        circuit.rows.append(Row(cell=name, devices=devices))
        group.rows.append(Row(cell=name, devices=devices))
    circuit.groups.append(group)
    report = area_report(design, circuit)
    report["wiring"] = {net: wiring[net] for net in sorted(wiring)}
    report["tracks"] = [[net] + [int(v) for v in box] for net, *box in tracks]
    return design, circuit, report


def _tie_to_ring(design, net, tracks, add_wire):
    """Runs the net's lowest track out over the ring's left bar and drops it there on a via1."""
    x0, y0, x1, y1 = layer_bboxes(design)["tap"]
    own = min((t for t in tracks if t[0] == net), key=lambda t: t[2])
    _, tx0, ty0, tx1, ty1 = own
    yc = (ty0 + ty1) // 2
    half_via = R.VIA.value // 2
    # the via sits over the bar's tap and takes its met1 enclosure from a pad grown outwards only
    xc = x0 + templates.TAP_BAR_WIDTH + templates.TAP_M1_OVERHANG - R.M1_VIA_ENCL.value - half_via
    pad_x0 = xc - half_via - R.M1_VIA_ENCL.value
    pad_y = half_via + R.M1_VIA_ENCL_END.value
    add_rect(design, "met1", (pad_x0, yc - pad_y, x0 + templates.TAP_BAR_WIDTH + templates.TAP_M1_OVERHANG, yc + pad_y),
             f"tie_{net}")
    add_rect(design, "via", (xc - half_via, yc - half_via, xc + half_via, yc + half_via), f"tie_{net}")
    add_rect(design, "met2", (xc - templates.VIA1_REACH, ty0, tx0, ty1), f"tie_{net}")
    add_wire(net, "via1", 1)
    add_wire(net, "met2_um", (tx0 - xc + templates.VIA1_REACH) / 1000)


def _row_devices(kind, w, l, spec, body, source_order, counts):
    model = templates.MODELS[kind]
    rank = {net: r for r, net in enumerate(source_order)}
    junctions = templates.column_junctions(len(spec.columns), templates.to_nm(w, "w"))
    devices = []
    for i, (gate, label) in enumerate(zip(spec.gates, spec.labels)):
        left, right = spec.columns[i], spec.columns[i + 1]
        key = label or "D"
        name = f"M{key}_{counts.get(key, 0)}"
        counts[key] = counts.get(key, 0) + 1
        if label is None:
            drain, source = left, right
        else:
            source, drain = sorted((left, right), key=lambda net: rank.get(net, len(rank)))
        devices.append(Device(name=name, model=model, d=drain, g=gate, s=source, b=body, w=w, l=l,
                              dummy=label is None,
                              **templates.finger_junctions(junctions, i, label is None or left == drain)))
    return devices
