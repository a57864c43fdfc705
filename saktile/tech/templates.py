import math

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from saktile.tech import rules as R

KIT = "sky130"
MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
LIBNAME = "saktile"

# Contacted source/drain column, with 60 nm from licon to gate
SD_WIDTH = R.snap_up(max(R.LICON.value + 2 * R.LICON_GATE_SPACE.value, R.MV_DIFF_WIDTH.value))
SD_LICON_GAP = (SD_WIDTH - R.LICON.value) // 2
TRACK_WIDTH = R.VIA.value + 2 * R.M2_VIA_ENCL.value               # met2 strap over via1
TRACK_PITCH = TRACK_WIDTH + R.M2_SPACE.value
COLUMN_WIDTH = R.VIA.value + 2 * R.M1_VIA_ENCL.value               # met1 column that takes via1
LI_END = R.snap_up(R.LI_LICON_ENCL_END.value + R.GRID.value)       # keeps li pads above li.6
# Tap bars are one licon wide. licon.6 only keeps the licon from straddling the tap, and the 120 nm
# of licon.7 holds along the bar. The met1 over the bar is wider, for the 30 nm around each mcon.
TAP_BAR_WIDTH = max(R.LICON.value, R.TAP_WIDTH.value)
TAP_LICON_GAP = (TAP_BAR_WIDTH - R.LICON.value) // 2
TAP_M1_OVERHANG = (R.MCON.value + 2 * R.M1_MCON_ENCL.value - TAP_BAR_WIDTH) // 2


class ParameterError(ValueError):
    pass


def check_kit(kit):
    if kit != KIT:
        raise ParameterError(f"kit {kit!r} is not supported: saktile draws for {KIT} only")


def to_nm(value_um, name):
    try:
        nm = float(value_um) * 1000.0
    except (TypeError, ValueError):
        raise ParameterError(f"{name} = {value_um!r} is not a number of um") from None
    if not math.isfinite(nm):
        raise ParameterError(f"{name} = {value_um!r} is not a finite number of um")
    rounded = round(nm)
    if abs(nm - rounded) > 1e-6 or rounded % R.GRID.value:
        raise ParameterError(f"{name} = {value_um} um is off the {R.GRID.value} nm grid")
    return int(rounded)


def check_whole(value, name, least, what):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise ParameterError(f"{name} = {value!r} must be a whole number{what}, at least {least}")


def check_mos(kind, w, l, nf, dummies=1):
    if kind not in MODELS:
        raise ParameterError(f"kind = {kind!r} must be 'n' or 'p'")
    w_nm = to_nm(w, "w")
    l_nm = to_nm(l, "l")
    if not R.GATE_WIDTH_MIN.value <= w_nm <= R.GATE_WIDTH_MAX.value:
        raise ParameterError(
            f"w = {w} um is outside the kit's range {R.GATE_WIDTH_MIN.value / 1000} to "
            f"{R.GATE_WIDTH_MAX.value / 1000} um")
    if not R.GATE_LENGTH_MIN.value <= l_nm <= R.GATE_LENGTH_MAX.value:
        raise ParameterError(
            f"l = {l} um is outside the kit's range {R.GATE_LENGTH_MIN.value / 1000} to "
            f"{R.GATE_LENGTH_MAX.value / 1000} um")
    check_whole(nf, "nf", 1, " of fingers")
    check_whole(dummies, "dummies", 0, "")
    return w_nm, l_nm


class Shapes:
    def __init__(self):
        self.elements = {}

    def add(self, layer, x0, y0, x1, y1, purpose="drawing"):
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        name = f"{layer}_{len(self.elements)}"
        self.elements[name] = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose])
        return self.elements[name]


def add_rect(design, layer, box, tag):
    """Appends one drawn rectangle, box as (x0, y0, x1, y1) in nm, to a laygo2 design, named layer_tag."""
    x0, y0, x1, y1 = (int(v) for v in box)
    design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], name=f"{layer}_{tag}"))


def cut_array(span0, span1, size, space, encl):
    """Centres of the cuts that fit in [span0, span1] with the given end enclosure."""
    room = span1 - span0 - 2 * encl
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    start = R.snap_down(span0 + encl + (room - used) // 2)
    return [start + i * (size + space) + size // 2 for i in range(count)]


def mos_plan(kind, w, l, nf, dummies=1, tracks=2):
    """Coordinates of a thick-oxide row of one device, diffusion's lower left corner at the origin."""
    w_nm, l_nm = check_mos(kind, w, l, nf, dummies)
    check_whole(tracks, "tracks", 1, " of met2 tracks")

    # NETS OF COLUMNS AND GATES
    first, last = dummies, dummies + nf
    column_net = []
    for i in range(nf + 2 * dummies + 1):
        if first <= i <= last:
            column_net.append("s" if (i - first) % 2 == 0 else "d")
        else:
            column_net.append("s")
    gate_net = ["g" if first <= i < last else "s" for i in range(nf + 2 * dummies)]
    return finger_plan(kind, w_nm, l_nm, column_net, gate_net, dummies, tracks, TRACK_PITCH)


def finger_plan(kind, w_nm, l_nm, column_net, gate_net, dummies, tracks, track_pitch):
    """Geometry of a row of fingers whose column and gate nets are given, dummies at both ends."""
    pitch = l_nm + SD_WIDTH
    columns = len(column_net)
    column_x = [SD_WIDTH // 2 + i * pitch for i in range(columns)]
    gate_x = [(SD_WIDTH + i * pitch, SD_WIDTH + i * pitch + l_nm) for i in range(columns - 1)]
    diff_x1 = columns * SD_WIDTH + (columns - 1) * l_nm
    dummy = [i < dummies or i >= columns - 1 - dummies for i in range(columns - 1)]

    # CONTACT COLUMNS
    licon_y = cut_array(0, w_nm, R.LICON.value, R.LICON_SPACE.value, SD_LICON_GAP)
    li_y0 = licon_y[0] - R.LICON.value // 2 - LI_END
    li_y1 = licon_y[-1] + R.LICON.value // 2 + LI_END

    # STRAP TRACKS, centred on the diffusion, and the met1 columns that reach them
    centre = R.snap_down(w_nm // 2)
    track_y = [R.snap_down(centre + (i - (tracks - 1) / 2) * track_pitch) for i in range(tracks)]
    reach = R.VIA.value // 2 + R.M1_VIA_ENCL_END.value
    m1_y0 = min(li_y0, track_y[0] - reach)
    m1_y1 = max(li_y1, track_y[-1] + reach)
    mcon_y = cut_array(li_y0, li_y1, R.MCON.value, R.MCON_SPACE.value, R.M1_MCON_ENCL_END.value)

    # GATE CONTACTS above the diffusion
    pc_space = R.PC_DIFF_SPACE.value if kind == "n" else R.PC_PDIFF_SPACE.value
    pc_y0 = max(w_nm + pc_space,
                li_y1 + R.LI_SPACE.value,
                m1_y1 + R.M1_SPACE.value + R.M1_MCON_ENCL.value)
    pc_y0 = R.snap_up(pc_y0)
    pc_y1 = pc_y0 + R.LICON.value
    poly_y1 = pc_y1 + R.POLY_LICON_ENCL.value

    return dict(
        kind=kind, w=w_nm, l=l_nm, nf=dummy.count(False), dummies=dummies, tracks=tracks, pitch=pitch,
        columns=columns, column_x=column_x, gate_x=gate_x, diff_x1=diff_x1,
        column_net=list(column_net), gate_net=list(gate_net), dummy=dummy, licon_y=licon_y, li_y=(li_y0, li_y1),
        m1_y=(m1_y0, m1_y1), mcon_y=mcon_y, track_y=track_y, pc_y=(pc_y0, pc_y1),
        poly_y=(-R.POLY_ENDCAP.value, poly_y1),
    )


def _finger_shapes(plan):
    """Everything of a row but its gate wiring; returns the shapes and the centre of each gate."""
    s = Shapes()
    w, kind = plan["w"], plan["kind"]
    half_licon = R.LICON.value // 2
    half_mcon = R.MCON.value // 2

    # DIFFUSION, IMPLANT AND THICK OXIDE
    s.add("diff", 0, 0, plan["diff_x1"], w)
    implant = "nsdm" if kind == "n" else "psdm"
    e = R.IMPLANT_ENCL.value
    s.add(implant, -e, -e, plan["diff_x1"] + e, w + e)
    e = R.HVI_ENCL.value
    s.add("hvi", -e, -e, plan["diff_x1"] + e, w + e)
    if kind == "n":
        e = R.HVNTM_ENCL.value
        s.add("hvntm", -e, -e, plan["diff_x1"] + e, w + e)

    # SOURCE AND DRAIN COLUMNS
    li_y0, li_y1 = plan["li_y"]
    m1_y0, m1_y1 = plan["m1_y"]
    for x in plan["column_x"]:
        for y in plan["licon_y"]:
            s.add("licon", x - half_licon, y - half_licon, x + half_licon, y + half_licon)
        s.add("li", x - R.LI_WIDTH.value // 2, li_y0, x + R.LI_WIDTH.value // 2, li_y1)
        for y in plan["mcon_y"]:
            s.add("mcon", x - half_mcon, y - half_mcon, x + half_mcon, y + half_mcon)
        s.add("met1", x - COLUMN_WIDTH // 2, m1_y0, x + COLUMN_WIDTH // 2, m1_y1)

    # GATES, with one contact each above the diffusion
    pc_y0, pc_y1 = plan["pc_y"]
    poly_y0, poly_y1 = plan["poly_y"]
    centres = []
    for x0, x1 in plan["gate_x"]:
        s.add("poly", x0, poly_y0, x1, poly_y1)
        xc = R.snap_down((x0 + x1) / 2)
        centres.append(xc)
        s.add("licon", xc - half_licon, pc_y0, xc + half_licon, pc_y1)
    e = R.NPC_PC_ENCL.value
    s.add("npc", centres[0] - half_licon - e, pc_y0 - e, centres[-1] + half_licon + e, pc_y1 + e)

    # DUMMY GATES of each end on one li strip, tied to the outermost column
    dummies = plan["dummies"]
    half_li = R.LI_WIDTH.value // 2
    for gates, outer in ((range(dummies), 0), (range(len(centres) - dummies, len(centres)), plan["columns"] - 1)):
        if not gates:
            continue
        xo = plan["column_x"][outer]
        pads = [centres[i] for i in gates]
        s.add("li", xo - half_li, li_y1 - R.LI_WIDTH.value, xo + half_li, pc_y1)
        s.add("li", min(xo - half_li, min(pads) - half_licon - LI_END), pc_y0,
              max(xo + half_li, max(pads) + half_licon + LI_END), pc_y1)
    return s, centres


def _mos_shapes(plan):
    s, centres = _finger_shapes(plan)
    pc_y0, pc_y1 = plan["pc_y"]
    half_licon = R.LICON.value // 2
    half_mcon = R.MCON.value // 2

    # GATE STRAP on li and met1
    active = [xc for xc, dummy in zip(centres, plan["dummy"]) if not dummy]
    li_x0, li_x1 = active[0] - half_licon - LI_END, active[-1] + half_licon + LI_END
    s.add("li", li_x0, pc_y0, li_x1, pc_y1)
    for xc in active:
        s.add("mcon", xc - half_mcon, pc_y0, xc + half_mcon, pc_y1)
    m1_x0 = active[0] - half_mcon - R.M1_MCON_ENCL_END.value
    m1_x1 = active[-1] + half_mcon + R.M1_MCON_ENCL_END.value
    m1_h = R.MCON.value + 2 * R.M1_MCON_ENCL.value
    short = R.snap_up(max(0, math.ceil(R.M1_AREA.value / m1_h) - (m1_x1 - m1_x0)) / 2)
    gate_bar = (m1_x0 - short, pc_y0 - R.M1_MCON_ENCL.value, m1_x1 + short, pc_y1 + R.M1_MCON_ENCL.value)
    s.add("met1", *gate_bar)
    return s, gate_bar


def _mos_bbox(params):
    plan = mos_plan(**params)
    e = R.HVI_ENCL.value
    top = max(plan["w"] + e, plan["pc_y"][1] + R.NPC_PC_ENCL.value)
    return np.array([[-e, min(-e, plan["m1_y"][0])], [plan["diff_x1"] + e, top]])


def _mos_pins(params):
    plan = mos_plan(**params)
    _, gate_bar = _mos_shapes(plan)
    x0, y0, x1, y1 = gate_bar
    pins = {"g": Pin(xy=[[x0, y0], [x1, y1]], layer=["met1", "pin"], netname="g")}
    for i, (x, net) in enumerate(zip(plan["column_x"], plan["column_net"])):
        half = COLUMN_WIDTH // 2
        pins[f"sd{i}"] = Pin(xy=[[x - half, plan["m1_y"][0]], [x + half, plan["m1_y"][1]]],
                             layer=["met1", "pin"], netname=net)
    return pins


def _mos_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    plan = mos_plan(**params)
    shapes, _ = _mos_shapes(plan)
    bbox = _mos_bbox(params)
    return VirtualInstance(
        name=name, libname=LIBNAME, cellname=f"{plan['kind']}mos",
        xy=np.array([0, 0]), native_elements=shapes.elements,
        shape=shape, pitch=pitch, transform=transform,
        unit_size=bbox[1] - bbox[0], pins=_mos_pins(params), params=dict(params, plan=plan))


def mos_template(kind):
    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return _mos_generate(name, shape, pitch, transform, dict(params, kind=kind))

    return UserDefinedTemplate(
        bbox_func=lambda params: _mos_bbox(dict(params, kind=kind)),
        pins_func=lambda params: _mos_pins(dict(params, kind=kind)),
        generate_func=generate,
        name=f"{kind}mos_g5v0d10v5")


# MATCHED GROUP ROWS
# A group row carries several nets. Every diffusion column takes one via1 to the met2 track of its net,
# and every active gate a met1 stub up to the met2 track of its gate net. The stubs all run to the top
# gate track and the tracks all span the whole row, so every side of a group sees the same wiring.

VIA2_PAD = R.VIA2.value + 2 * R.M2_VIA2_ENCL.value                  # met2 across a track under via2
GROUP_TRACK_PITCH = max(TRACK_WIDTH, VIA2_PAD) + R.M2_SPACE.value
STUB_WIDTH = R.MCON.value + 2 * R.M1_MCON_ENCL_END.value             # met1 over a gate contact
VIA1_REACH = R.VIA.value // 2 + R.M2_VIA_ENCL_END.value              # met2 past a via1 centre


def group_row_plan(kind, w, l, column_net, gate_net, dummies, sd_nets, gate_nets):
    """Geometry of a row of a matched group; gate_net of a dummy is the net of its outer column."""
    w_nm, l_nm = check_mos(kind, w, l, 1, dummies)
    column_net, gate_net = list(column_net), list(gate_net)
    sd_nets, gate_nets = list(sd_nets), list(gate_nets)
    if len(column_net) != len(gate_net) + 1:
        raise ParameterError(f"{len(gate_net)} gates need {len(gate_net) + 1} column nets, not {len(column_net)}")
    if len(gate_net) <= 2 * dummies:
        raise ParameterError(f"a row of {len(gate_net)} gates has no active gate between {dummies} dummies at each end")
    gates = len(gate_net)
    for columns, ends in ((range(dummies + 1), range(dummies)), (range(gates - dummies, gates + 1), range(gates - dummies, gates))):
        nets = {column_net[i] for i in columns} | {gate_net[i] for i in ends}
        if dummies and len(nets) != 1:
            raise ParameterError(f"the dummies at an end must have every terminal on one net, not {sorted(nets)}")
    missing = sorted(set(column_net) - set(sd_nets))
    if missing:
        raise ParameterError(f"column nets {missing} have no met2 track in {sd_nets}")
    active = gate_net[dummies:len(gate_net) - dummies]
    missing = sorted(set(active) - set(gate_nets))
    if missing:
        raise ParameterError(f"gate nets {missing} have no gate track in {gate_nets}")
    for nets, what in ((sd_nets, "met2 tracks"), (gate_nets, "gate tracks")):
        if len(set(nets)) != len(nets):
            raise ParameterError(f"{what} {nets} name a net twice")

    plan = finger_plan(kind, w_nm, l_nm, column_net, gate_net, dummies, len(sd_nets), GROUP_TRACK_PITCH)
    # the lowest gate track's via1 keeps its 85 nm of met1 below it, inside the stub
    lowest = plan["pc_y"][0] - R.M1_MCON_ENCL.value + R.M1_VIA_ENCL_END.value + R.VIA.value // 2
    gate_track_y = [lowest + i * GROUP_TRACK_PITCH for i in range(len(gate_nets))]
    stub_top = gate_track_y[-1] + R.VIA.value // 2 + R.M1_VIA_ENCL_END.value
    plan.update(sd_nets=sd_nets, gate_nets=gate_nets, gate_track_y=gate_track_y, stub_top=stub_top,
                gate_centre=[R.snap_down((x0 + x1) / 2) for x0, x1 in plan["gate_x"]])
    return plan


def _group_tracks(plan):
    """Every met2 track of a group row as (net, x0, y0, x1, y1)."""
    half = TRACK_WIDTH // 2
    x0, x1 = plan["column_x"][0] - VIA1_REACH, plan["column_x"][-1] + VIA1_REACH
    tracks = [(net, x0, y - half, x1, y + half) for net, y in zip(plan["sd_nets"], plan["track_y"])]
    active = [x for x, dummy in zip(plan["gate_centre"], plan["dummy"]) if not dummy]
    x0, x1 = active[0] - VIA1_REACH, active[-1] + VIA1_REACH
    tracks += [(net, x0, y - half, x1, y + half) for net, y in zip(plan["gate_nets"], plan["gate_track_y"])]
    return tracks


def _group_shapes(plan):
    s, centres = _finger_shapes(plan)
    pc_y0, pc_y1 = plan["pc_y"]
    half_licon, half_mcon, half_via = R.LICON.value // 2, R.MCON.value // 2, R.VIA.value // 2

    # GATE STUBS, one per active gate
    for xc, net, dummy in zip(centres, plan["gate_net"], plan["dummy"]):
        if dummy:
            continue
        s.add("li", xc - half_licon - LI_END, pc_y0, xc + half_licon + LI_END, pc_y1)
        s.add("mcon", xc - half_mcon, pc_y0, xc + half_mcon, pc_y1)
        s.add("met1", xc - STUB_WIDTH // 2, pc_y0 - R.M1_MCON_ENCL.value, xc + STUB_WIDTH // 2, plan["stub_top"])
        y = plan["gate_track_y"][plan["gate_nets"].index(net)]
        s.add("via", xc - half_via, y - half_via, xc + half_via, y + half_via)

    # COLUMN VIAS
    for x, net in zip(plan["column_x"], plan["column_net"]):
        y = plan["track_y"][plan["sd_nets"].index(net)]
        s.add("via", x - half_via, y - half_via, x + half_via, y + half_via)

    for _, x0, y0, x1, y1 in _group_tracks(plan):
        s.add("met2", x0, y0, x1, y1)
    return s


def _shapes_bbox(shapes):
    boxes = [element.xy for element in shapes.elements.values()]
    return np.array([[min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)],
                     [max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)]])


def group_row_template(kind):
    """A row of a matched group; its pins are the met2 tracks, named after their nets."""
    def plan_of(params):
        return group_row_plan(kind, **params)

    def bbox(params):
        return _shapes_bbox(_group_shapes(plan_of(params)))

    def pins(params):
        return {f"track{i}": Pin(xy=[[x0, y0], [x1, y1]], layer=["met2", "pin"], netname=net)
                for i, (net, x0, y0, x1, y1) in enumerate(_group_tracks(plan_of(params)))}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        plan = plan_of(params)
        shapes = _group_shapes(plan)
        box = _shapes_bbox(shapes)
        return VirtualInstance(
            name=name, libname=LIBNAME, cellname=f"{kind}mos_group_row", xy=np.array([0, 0]),
            native_elements=shapes.elements, shape=shape, pitch=pitch, transform=transform,
            unit_size=box[1] - box[0], pins=pins(params), params=dict(params, plan=plan))

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate,
                               name=f"{kind}mos_g5v0d10v5_group_row")


# TAP BARS

def tap_plan(kind, length, vertical=False, keepout=(0, 0)):
    """A straight contacted tap bar, lower left corner at the origin.

    keepout holds back the contacts from each end, where a crossing bar has its own.
    """
    if kind not in MODELS:
        raise ParameterError(f"kind = {kind!r} must be 'n' or 'p'")
    length = int(length)
    if length < TAP_BAR_WIDTH:
        raise ParameterError(f"tap bar length {length} nm is under its width {TAP_BAR_WIDTH} nm")
    encl = max(R.TAP_LICON_ENCL_END.value, TAP_LICON_GAP)
    licon = cut_array(keepout[0], length - keepout[1], R.LICON.value, R.LICON_SPACE.value, encl)
    mcon = cut_array(keepout[0], length - keepout[1], R.MCON.value, R.MCON_SPACE.value,
                     max(R.M1_MCON_ENCL_END.value, encl))
    return dict(kind=kind, length=length, vertical=vertical, licon=licon, mcon=mcon)


def _tap_shapes(plan):
    s = Shapes()
    length, width = plan["length"], TAP_BAR_WIDTH

    def add(layer, a0, b0, a1, b1):
        # a runs along the bar, b across it
        if plan["vertical"]:
            s.add(layer, b0, a0, b1, a1)
        else:
            s.add(layer, a0, b0, a1, b1)

    add("tap", 0, 0, length, width)
    e = R.IMPLANT_ENCL.value
    add("psdm" if plan["kind"] == "p" else "nsdm", -e, -e, length + e, width + e)
    half = R.LICON.value // 2
    for a in plan["licon"]:
        add("licon", a - half, TAP_LICON_GAP, a + half, TAP_LICON_GAP + R.LICON.value)
    half = R.MCON.value // 2
    gap = (width - R.MCON.value) // 2
    for a in plan["mcon"]:
        add("mcon", a - half, gap, a + half, gap + R.MCON.value)
    add("li", 0, 0, length, width)
    e = TAP_M1_OVERHANG
    add("met1", -e, -e, length + e, width + e)
    return s


def _tap_size(plan):
    return (TAP_BAR_WIDTH, plan["length"]) if plan["vertical"] else (plan["length"], TAP_BAR_WIDTH)


def tap_template(kind):
    """kind is the tap's implant: 'p' for a substrate tap, 'n' for a well tap."""
    def bbox(params):
        width, height = _tap_size(tap_plan(kind, **params))
        return np.array([[0, 0], [width, height]])

    def pins(params):
        width, height = _tap_size(tap_plan(kind, **params))
        return {"b": Pin(xy=[[0, 0], [width, height]], layer=["met1", "pin"], netname="b")}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        plan = tap_plan(kind, **params)
        return VirtualInstance(
            name=name, libname=LIBNAME, cellname=f"{kind}tap", xy=np.array([0, 0]),
            native_elements=_tap_shapes(plan).elements, shape=shape, pitch=pitch,
            transform=transform, unit_size=np.array(_tap_size(plan)), pins=pins(params),
            params=dict(params, plan=plan))

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate,
                               name=f"{kind}tap")


# VIAS

VIA_STACK = {
    # name: (cut, size, bottom metal, bottom enclosure, bottom end enclosure, top metal, top enclosure, top end)
    "mcon": ("mcon", R.MCON.value, "li", 0, 0, "met1", R.M1_MCON_ENCL.value, R.M1_MCON_ENCL_END.value),
    "via1": ("via", R.VIA.value, "met1", R.M1_VIA_ENCL.value, R.M1_VIA_ENCL_END.value,
             "met2", R.M2_VIA_ENCL.value, R.M2_VIA_ENCL_END.value),
    "via2": ("via2", R.VIA2.value, "met2", R.M2_VIA2_ENCL.value, R.M2_VIA2_ENCL_END.value,
             "met3", R.M3_VIA2_ENCL.value, R.M3_VIA2_ENCL.value),
    "via3": ("via3", R.VIA3.value, "met3", R.M3_VIA3_ENCL.value, R.M3_VIA3_ENCL_END.value,
             "met4", R.M4_VIA3_ENCL.value, R.M4_VIA3_ENCL.value),
}


def via_template(via):
    cut, size, bottom, b_encl, b_end, top, t_encl, t_end = VIA_STACK[via]
    half = size // 2

    def bbox(params=None):
        reach = half + max(b_encl, b_end, t_encl, t_end)
        return np.array([[-reach, -reach], [reach, reach]])

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        s = Shapes()
        s.add(cut, -half, -half, half, half)
        # bottom metal long in y, top metal long in x
        s.add(bottom, -half - b_encl, -half - b_end, half + b_encl, half + b_end)
        s.add(top, -half - t_end, -half - t_encl, half + t_end, half + t_encl)
        return VirtualInstance(
            name=name, libname=LIBNAME, cellname=via, xy=np.array([0, 0]),
            native_elements=s.elements, shape=shape, pitch=pitch, transform=transform,
            unit_size=bbox()[1] - bbox()[0], pins={}, params=params)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=lambda params: {},
                               generate_func=generate, name=via)


# MIM UNIT of cap_mim_m3_1: capm top plate over met3, and a square met4 pad at its centre with via3 down to
# the capm. Magic counts met4 over the capm, and the fringe of its edges, as met4 to met3 capacitance that the
# capm in fact screens: about 9 fF for a met4 sheet over a 10 um unit, 4% of its value. A 2 um pad keeps that
# near 1 fF, and the capm spreads the current.

CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_PAD = 2000


def check_mim(w, l):
    w_nm, l_nm = to_nm(w, "w"), to_nm(l, "l")
    for value, name in ((w_nm, "w"), (l_nm, "l")):
        if not R.MIM_SIDE_MIN.value <= value <= R.MIM_SIDE_MAX.value:
            raise ParameterError(f"{name} = {value / 1000:g} um is outside the kit's MiM range "
                                 f"{R.MIM_SIDE_MIN.value / 1000:g} to {R.MIM_SIDE_MAX.value / 1000:g} um")
    return w_nm, l_nm


def mim_plan(w, l):
    """A MiM unit, its capm's lower left corner at the origin."""
    w_nm, l_nm = check_mim(w, l)
    room = min(w_nm, l_nm) - 2 * (R.CAPM_VIA3_ENCL.value - R.M4_VIA3_ENCL.value)
    side = R.snap_down(min(MIM_PAD, room))
    x0, y0 = R.snap_down((w_nm - side) / 2), R.snap_down((l_nm - side) / 2)
    pad = (x0, y0, x0 + side, y0 + side)
    vias_x = cut_array(pad[0], pad[2], R.VIA3.value, R.VIA3_SPACE.value, R.M4_VIA3_ENCL.value)
    vias_y = cut_array(pad[1], pad[3], R.VIA3.value, R.VIA3_SPACE.value, R.M4_VIA3_ENCL.value)
    centre = ((pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2)
    return dict(w=w_nm, l=l_nm, pad=pad, vias_x=vias_x, vias_y=vias_y, centre=centre)


def _mim_shapes(plan):
    s = Shapes()
    w, l = plan["w"], plan["l"]
    s.add("capm", 0, 0, w, l)
    e = R.M3_CAPM_ENCL.value
    s.add("met3", -e, -e, w + e, l + e)
    half = R.VIA3.value // 2
    for x in plan["vias_x"]:
        for y in plan["vias_y"]:
            s.add("via3", x - half, y - half, x + half, y + half)
    s.add("met4", *plan["pad"])
    return s


def mim_template():
    def bbox(params):
        plan = mim_plan(**params)
        e = R.M3_CAPM_ENCL.value
        return np.array([[-e, -e], [plan["w"] + e, plan["l"] + e]])

    def pins(params):
        pad = mim_plan(**params)["pad"]
        return {"top": Pin(xy=[list(pad[:2]), list(pad[2:])], layer=["met4", "pin"], netname="top")}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        plan = mim_plan(**params)
        box = bbox(params)
        return VirtualInstance(
            name=name, libname=LIBNAME, cellname="mim", xy=np.array([0, 0]),
            native_elements=_mim_shapes(plan).elements, shape=shape, pitch=pitch, transform=transform,
            unit_size=box[1] - box[0], pins=pins(params), params=dict(params, plan=plan))

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name="cap_mim_m3_1")


# HIGH-POLY STRIP of res_high_po: a P+ poly strip along y, its poly's lower left corner at the origin. The
# body marker is the model's length l and reaches 80 nm into each contact head, as Magic draws it, so that
# Magic extracts the same l. Each head has a contact slot under li, and mcons up to a met1 pad.

RES_MODELS = {350: "sky130_fd_pr__res_high_po_0p35", 690: "sky130_fd_pr__res_high_po_0p69",
              1410: "sky130_fd_pr__res_high_po_1p41", 2850: "sky130_fd_pr__res_high_po_2p85",
              5730: "sky130_fd_pr__res_high_po_5p73"}
HEAD_POLY = R.HRPOLY_HEAD.value - R.HRPOLY_MARKER_INTO_HEAD.value     # head poly beyond the body marker
SLOT_SPACE = 520                                                        # Magic's slots across a head


def check_strip(w, l):
    w_nm, l_nm = to_nm(w, "w"), to_nm(l, "l")
    if w_nm not in RES_MODELS:
        raise ParameterError(f"w = {w} um is not a width that the kit models for res_high_po: "
                             f"{', '.join(f'{v / 1000:g}' for v in RES_MODELS)} um")
    # Magic takes the body as the marker less 80 nm at each head, and P+ poly.1a holds it to 0.35 um each way,
    # so the kit generator's least l of 0.5 um fails Magic's own check
    least = R.HRPOLY_BODY_MIN.value + 2 * R.HRPOLY_MARKER_INTO_HEAD.value
    if l_nm < least:
        raise ParameterError(f"l = {l} um is under the least {least / 1000:g} um, at which Magic's body is the "
                             f"{R.HRPOLY_BODY_MIN.value / 1000:g} um of {R.HRPOLY_BODY_MIN.name}")
    return w_nm, l_nm


def strip_plan(w, l):
    w_nm, l_nm = check_strip(w, l)
    length = l_nm + 2 * HEAD_POLY
    slots = cut_array(0, w_nm, R.HRPOLY_LICON_WIDTH.value, SLOT_SPACE, R.HRPOLY_LICON_ENCL.value)
    head = R.HRPOLY_HEAD.value
    mcon_x = cut_array(0, w_nm, R.MCON.value, R.MCON_SPACE.value, 0)
    mcon_y = cut_array(0, head, R.MCON.value, R.MCON_SPACE.value, R.M1_MCON_ENCL_END.value)
    half = R.MCON.value // 2
    pad = (mcon_x[0] - half - R.M1_MCON_ENCL.value, mcon_y[0] - half - R.M1_MCON_ENCL_END.value,
           mcon_x[-1] + half + R.M1_MCON_ENCL.value, mcon_y[-1] + half + R.M1_MCON_ENCL_END.value)
    # the head at the top is the bottom one turned over
    pads = {"bottom": pad, "top": (pad[0], length - pad[3], pad[2], length - pad[1])}
    return dict(w=w_nm, l=l_nm, length=length, slots=slots, mcon_x=mcon_x, mcon_y=mcon_y, pads=pads,
                model=RES_MODELS[w_nm])


def strip_covers(x0, y0, x1, y1):
    """RPM, NPC and PSDM over poly that spans the box given."""
    e = R.RPM_ENCL.value
    rpm = [x0 - e, y0 - e, x1 + e, y1 + e]
    short = max(0, R.RPM_WIDTH.value - (rpm[2] - rpm[0]))
    rpm[0], rpm[2] = rpm[0] - R.snap_up(short / 2), rpm[2] + R.snap_up(short / 2)
    n, p = R.HRPOLY_NPC_ENCL.value, R.HRPOLY_PSDM_ENCL.value
    return {"rpm": tuple(rpm), "npc": (x0 - n, y0 - n, x1 + n, y1 + n), "psdm": (x0 - p, y0 - p, x1 + p, y1 + p)}


def _strip_shapes(plan):
    s = Shapes()
    w, length = plan["w"], plan["length"]
    s.add("poly", 0, 0, w, length)
    s.add("polyres", 0, HEAD_POLY, w, length - HEAD_POLY)
    for layer, box in strip_covers(0, 0, w, length).items():
        s.add(layer, *box)
    head, half_slot, half = R.HRPOLY_HEAD.value, R.HRPOLY_LICON_WIDTH.value // 2, R.MCON.value // 2
    # each slot starts 80 nm in from the poly's end and ends at the body marker's edge
    slot0 = R.HRPOLY_LICON_ENCL.value
    slot1 = slot0 + R.HRPOLY_LICON_LENGTH.value
    for y0, y1, flip in ((0, head, False), (length - head, length, True)):
        s.add("li", 0, y0, w, y1)
        for x in plan["slots"]:
            s.add("licon", x - half_slot, length - slot1 if flip else slot0,
                  x + half_slot, length - slot0 if flip else slot1)
        for x in plan["mcon_x"]:
            for y in plan["mcon_y"]:
                yc = length - y if flip else y
                s.add("mcon", x - half, yc - half, x + half, yc + half)
    for pad in plan["pads"].values():
        s.add("met1", *pad)
    return s


def strip_template():
    def bbox(params):
        plan = strip_plan(**params)
        return np.array([[0, 0], [plan["w"], plan["length"]]])

    def pins(params):
        plan = strip_plan(**params)
        return {side: Pin(xy=[list(pad[:2]), list(pad[2:])], layer=["met1", "pin"], netname=side)
                for side, pad in plan["pads"].items()}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        plan = strip_plan(**params)
        return VirtualInstance(
            name=name, libname=LIBNAME, cellname="hrpoly", xy=np.array([0, 0]),
            native_elements=_strip_shapes(plan).elements, shape=shape, pitch=pitch, transform=transform,
            unit_size=np.array([plan["w"], plan["length"]]), pins=pins(params), params=dict(params, plan=plan))

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name="res_high_po")
