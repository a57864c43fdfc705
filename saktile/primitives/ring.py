from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from saktile.circuit import Circuit
from saktile.export import layer_bboxes, shapes
from saktile.tech import rules as R
from saktile.tech.grids import placement_grid
from saktile.tech.parameters import check_choice, check_name, shown
from saktile.tech.templates import TAP_BAR_WIDTH, TAP_LICON_GAP, TAP_M1_OVERHANG, ParameterError, tap_template

# Ring contacts stay clear of the crossing bar's contacts at each corner
CORNER_KEEPOUT = TAP_LICON_GAP + R.LICON.value + R.MCON_SPACE.value - R.TAP_LICON_ENCL_END.value


class BeyondReach(ParameterError):
    """Diffusion that lies beyond a tap's reach. A generator lays it to its own parameter with blame()."""

    def __init__(self, reach):
        self.reach = reach
        super().__init__(self.text("diffusion lies"))

    def text(self, lead):
        return (f"{lead} {self.reach / 1000:.3f} um from the nearest tap, beyond the "
                f"{R.LATCHUP_TAP_REACH.value / 1000:g} um of {R.LATCHUP_TAP_REACH.name}: "
                f"draw more fingers of a smaller W")

    def blame(self, name, value):
        """The refusal laid to a width in um."""
        return ParameterError(self.text(f"{name} = {shown(value)} um puts diffusion"))


def clearances(kind):
    """Space from each layer of the enclosed group to the inner edge of a ring of this tap kind."""
    return {
        "diff": R.MV_NDIFF_PTAP_SPACE.value if kind == "p" else R.MV_DIFF_TAP_SPACE.value,
        "poly": R.POLY_TAP_SPACE.value,
        "licon": R.PC_PDIFF_SPACE.value if kind == "p" else R.PC_DIFF_SPACE.value,
        "npc": R.LICON_NPC_SPACE.value - TAP_LICON_GAP,
        "li": R.LI_SPACE.value,
        "met1": R.M1_SPACE.value + TAP_M1_OVERHANG,
        "nsdm" if kind == "p" else "psdm": R.IMPLANT_ENCL.value,
    }


def inner_edges(boxes, kind, keep=None):
    """Inner edge of a ring's tap around layers whose bounding boxes are given; keep adds or widens the
    space to some layers, as a poly resistor needs."""
    spaces = clearances(kind)
    for layer, space in (keep or {}).items():
        spaces[layer] = max(space, spaces.get(layer, 0))
    edges = []
    for layer, space in spaces.items():
        if layer in boxes:
            x0, y0, x1, y1 = boxes[layer]
            edges.append((x0 - space, y0 - space, x1 + space, y1 + space))
    if not edges:
        raise ParameterError("ring around nothing that it keeps clear of")
    return (R.snap_down(min(e[0] for e in edges)), R.snap_down(min(e[1] for e in edges)),
            R.snap_up(max(e[2] for e in edges)), R.snap_up(max(e[3] for e in edges)))


def farthest_from_taps(diffusions, levels):
    """Greatest vertical distance from any point of the diffusion boxes to the nearest of the tap bars,
    each given as (y0, y1) and spanning the whole width."""
    levels = sorted(levels)
    worst = 0
    for _, y0, _, y1 in diffusions:
        for (_, below), (above, _) in zip(levels, levels[1:]):
            low, high = max(y0, below), min(y1, above)
            if low > high:
                continue
            y = min(max((below + above) / 2, low), high)
            worst = max(worst, min(y - below, above - y))
    return worst


def tap_reach(diffusions, iy0, iy1, inner_bars=()):
    """Farthest that any diffusion lies from a tap, with the ring's inner edges at iy0 and iy1 and an
    inner bar across the ring at the bottom edge of each of inner_bars."""
    bar = TAP_BAR_WIDTH
    levels = [(iy0 - bar, iy0), (iy1, iy1 + bar)] + [(y, y + bar) for y in inner_bars]
    return farthest_from_taps(diffusions, levels)


def ring(design, kind, net="b", inner_bars=(), keep=None):
    """Draws a closed contacted tap ring around everything already in the design.

    kind 'p' is a p-tap ring in the substrate, kind 'n' an n-tap ring in its own n-well. inner_bars gives
    the bottom edge of each extra tap bar across the ring, between rows that would otherwise lie too far
    from a tap. keep widens the space from some layers to the ring (see inner_edges). Returns the design, the
    ring's part of the circuit description and the ring's area report.
    """
    if not isinstance(design, Design):
        raise ParameterError(f"design = {design!r} must be a laygo2 Design")
    check_choice(kind, "kind", ("p", "n"))
    check_name(net, "net", optional=False)
    boxes = layer_bboxes(design)
    if not boxes:
        raise ParameterError("ring around an empty design")
    ix0, iy0, ix1, iy1 = inner_edges(boxes, kind, keep)
    bar = TAP_BAR_WIDTH
    for y in inner_bars:
        if not iy0 < y < y + bar < iy1:
            raise ParameterError(f"inner tap bar at y = {y} nm is not inside the ring")

    # LATCH-UP: every diffusion within reach of a tap bar
    diffusions = [box[2:] for box in shapes(design) if box[:2] == ("diff", "drawing")]
    reach = tap_reach(diffusions, iy0, iy1, inner_bars)
    if reach >= R.LATCHUP_TAP_REACH.value:
        raise BeyondReach(reach)

    # FOUR BARS, the vertical ones running over the corners, and any inner bars
    ox0, oy0, ox1, oy1 = ix0 - bar, iy0 - bar, ix1 + bar, iy1 + bar
    template = tap_template(kind)
    grid = placement_grid()
    step = R.GRID.value
    # Every bar holds its contacts back from both corners, so that a neighbour whose ring has an equal side can lay
    # that side on one of these bars, the two rings sharing it, with no contact of one near a contact of the other.
    horizontal = dict(length=ox1 - ox0, keepout=(CORNER_KEEPOUT, CORNER_KEEPOUT))
    vertical = dict(length=oy1 - oy0, vertical=True, keepout=(CORNER_KEEPOUT, CORNER_KEEPOUT))
    bars = [("ring_bottom", horizontal, ox0, oy0), ("ring_top", horizontal, ox0, iy1),
            ("ring_left", vertical, ox0, oy0), ("ring_right", vertical, ix1, oy0)]
    bars += [(f"ring_inner{i}", horizontal, ox0, y) for i, y in enumerate(inner_bars)]
    for name, params, x, y in bars:
        design.place(template.generate(name=name, params=params), grid, [x // step, y // step])

    # WELL AND THICK OXIDE over the whole ring
    if kind == "n":
        e = R.NWELL_NTAP_ENCL.value
        marker = (ox0 - e, oy0 - e, ox1 + e, oy1 + e)
        design.append(Rect(xy=[marker[:2], marker[2:]], layer=["nwell", "drawing"], name="ring_nwell"))
    else:
        e = R.HVI_ENCL.value
        marker = (ox0 - e, oy0 - e, ox1 + e, oy1 + e)
    design.append(Rect(xy=[marker[:2], marker[2:]], layer=["hvi", "drawing"], name="ring_hvi"))

    design.append(Pin(xy=[[ox0, oy0], [ox1, oy0 + bar]], layer=["met1", "pin"], netname=net, name=net))

    part = Circuit(name=f"{design.cellname}_ring", ports=[net], ring=kind)
    width, height = (marker[2] - marker[0]) / 1000, (marker[3] - marker[1]) / 1000
    inner = (ix1 - ix0) * (iy1 - iy0) / 1e6
    report = {"cell": part.name, "width_um": round(width, 3), "height_um": round(height, 3),
              "area_um2": round(width * height, 4), "gate_area_um2": 0.0, "dummy_gate_area_um2": 0.0,
              "device_share": 0.0, "inner_area_um2": round(inner, 4)}
    return design, part, report
