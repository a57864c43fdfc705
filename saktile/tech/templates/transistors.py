import math

import numpy as np
from laygo2.object.physical import Pin, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from saktile.tech import rules as R
from saktile.tech.parameters import MAX_SIDE, ParameterError, check_choice, check_whole, to_nm
from saktile.tech.templates.shapes import LIBNAME, Shapes, cut_array

MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}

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


def check_mos(kind, w, l, nf, dummies=1):
    check_choice(kind, "kind", tuple(MODELS))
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
    check_whole(dummies, "dummies", 0, " of dummy fingers at each end")
    return w_nm, l_nm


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


def row_length(gates, l_nm):
    """Length in nm of the diffusion of a row of that many gates of length l_nm."""
    return (gates + 1) * SD_WIDTH + gates * l_nm


def column_junctions(columns, w_nm):
    """Area (um2) and perimeter (um) of each diffusion column's share to one gate beside it: half of an inner
    column, the whole of an end one. The perimeter takes every edge of the column, the gate's included, as
    Magic extracts it."""
    out = []
    for i in range(columns):
        share = 1 if i in (0, columns - 1) else 2
        out.append((SD_WIDTH * w_nm / 1e6 / share, 2 * (SD_WIDTH + w_nm) / 1000 / share))
    return out


def finger_junctions(junctions, gate, drain_left):
    """The AD, AS, PD and PS of the finger at index gate, as Device fields, from column_junctions; its drain is
    the column on its left, or on its right."""
    drain = gate if drain_left else gate + 1
    source = 2 * gate + 1 - drain
    return dict(drain_area=junctions[drain][0], source_area=junctions[source][0],
                drain_perimeter=junctions[drain][1], source_perimeter=junctions[source][1])


def finger_plan(kind, w_nm, l_nm, column_net, gate_net, dummies, tracks, track_pitch):
    """Geometry of a row of fingers whose column and gate nets are given, dummies at both ends."""
    pitch = l_nm + SD_WIDTH
    columns = len(column_net)
    column_x = [SD_WIDTH // 2 + i * pitch for i in range(columns)]
    gate_x = [(SD_WIDTH + i * pitch, SD_WIDTH + i * pitch + l_nm) for i in range(columns - 1)]
    diff_x1 = row_length(columns - 1, l_nm)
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
# Shield tracks of one net, below and above the tracks over the diffusion and those above the gates, give
# a pair's two sides the same neighbours: each lies between a shield and the other side.

VIA2_PAD = R.VIA2.value + 2 * R.M2_VIA2_ENCL.value                  # met2 across a track under via2
GROUP_TRACK_PITCH = max(TRACK_WIDTH, VIA2_PAD) + R.M2_SPACE.value
STUB_WIDTH = R.MCON.value + 2 * R.M1_MCON_ENCL_END.value             # met1 over a gate contact
VIA1_REACH = R.VIA.value // 2 + R.M2_VIA_ENCL_END.value              # met2 past a via1 centre


def group_row_plan(kind, w, l, column_net, gate_net, dummies, sd_nets, gate_nets, shield=None, gate_shield=True):
    """Geometry of a row of a matched group; gate_net of a dummy is the net of its outer column.

    shield, if given, names the net of a met2 track drawn below and above both groups of tracks, or only the
    tracks over the diffusion where gate_shield is False; the columns of that net take a via1 on each of its tracks.
    """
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
    outer = [shield] if shield is not None else []
    sd_tracks, gate_tracks = outer + sd_nets + outer, (outer if gate_shield else []) + gate_nets + (outer if gate_shield else [])
    missing = sorted(set(column_net) - set(sd_tracks))
    if missing:
        raise ParameterError(f"column nets {missing} have no met2 track in {sd_tracks}")
    active = gate_net[dummies:len(gate_net) - dummies]
    missing = sorted(set(active) - set(gate_nets))
    if missing:
        raise ParameterError(f"gate nets {missing} have no gate track in {gate_nets}")
    for nets, what in ((sd_nets, "met2 tracks"), (gate_nets, "gate tracks")):
        if len(set(nets)) != len(nets):
            raise ParameterError(f"{what} {nets} name a net twice")

    plan = finger_plan(kind, w_nm, l_nm, column_net, gate_net, dummies, len(sd_tracks), GROUP_TRACK_PITCH)
    # the lowest gate track's via1 keeps its 85 nm of met1 below it, inside the stub
    lowest = plan["pc_y"][0] - R.M1_MCON_ENCL.value + R.M1_VIA_ENCL_END.value + R.VIA.value // 2
    gate_track_y = [lowest + i * GROUP_TRACK_PITCH for i in range(len(gate_tracks))]
    stub_top = gate_track_y[-1] + R.VIA.value // 2 + R.M1_VIA_ENCL_END.value
    plan.update(sd_nets=sd_nets, gate_nets=gate_nets, shield=shield, sd_tracks=sd_tracks,
                gate_tracks=gate_tracks, gate_track_y=gate_track_y, stub_top=stub_top,
                gate_centre=[R.snap_down((x0 + x1) / 2) for x0, x1 in plan["gate_x"]])
    return plan


def _group_tracks(plan):
    """Every met2 track of a group row as (net, x0, y0, x1, y1)."""
    half = TRACK_WIDTH // 2
    x0, x1 = plan["column_x"][0] - VIA1_REACH, plan["column_x"][-1] + VIA1_REACH
    tracks = [(net, x0, y - half, x1, y + half) for net, y in zip(plan["sd_tracks"], plan["track_y"])]
    active = [x for x, dummy in zip(plan["gate_centre"], plan["dummy"]) if not dummy]
    x0, x1 = active[0] - VIA1_REACH, active[-1] + VIA1_REACH
    tracks += [(net, x0, y - half, x1, y + half) for net, y in zip(plan["gate_tracks"], plan["gate_track_y"])]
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
        y = plan["gate_track_y"][plan["gate_tracks"].index(net)]
        s.add("via", xc - half_via, y - half_via, xc + half_via, y + half_via)

    # COLUMN VIAS
    for x, net in zip(plan["column_x"], plan["column_net"]):
        for track, y in zip(plan["sd_tracks"], plan["track_y"]):
            if track == net:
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
    check_choice(kind, "kind", tuple(MODELS))
    # a ring's bar runs a little past the devices that it surrounds, which span at most MAX_SIDE
    check_whole(length, "length", TAP_BAR_WIDTH, " of nm, the bar's width,", 2 * MAX_SIDE)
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

