"""Placement and routing of one sub-cell of a block from its circuit description.

A sub-cell is a stack of bands, bottom to top. A band holds elements side by side, centred on the sub-cell's
vertical axis, and an element is a column of placed cells, bottom to top. A cell placed mirrored (MY) turns about
its own vertical axis, so that a band of one cell and its mirror image is symmetric about the axis.

Every port of every placed cell leaves the cell on an exit:

- left or right: met2 along the pin's own height out to the channel on that side. Only the first and last
  element of a band have a free side.
- up or down: met3 from the pin to a track in the gap above or below the band, then met2 along the gap to the
  channel on the side of the axis where the exit lies.

Each channel holds one met3 trunk per net that reaches it, so met2 runs across and met3 runs along, as the plan's
routing asks; a met2 run ends on its trunk through one via2. A net with trunks in both channels is joined by a
met2 bridge below the lowest band, and its two trunks span one height. Nets named as partners (the two nets of a
differential pair) take mirrored trunks and mirrored runs, and each partner trunk spans the height of both, so
that the two nets get the same wire on every layer.

The routing keeps met4 off, except the short strap that takes a MiM array's top plate out past its bottom plate.
"""
from dataclasses import dataclass, field

from laygo2.object.database import Design
from laygo2.object.physical import Pin

from saktile.export import as_cell, bbox, layer_bboxes, pins, shapes
from saktile.primitives.group import MET3_PAD
from saktile.tech import rules as R
from saktile.tech import templates
from saktile.tech.grids import placement_grid
from saktile.tech.templates import TAP_BAR_WIDTH, TAP_M1_OVERHANG, TRACK_WIDTH, VIA2_PAD, add_rect

PITCH = R.snap_up(MET3_PAD + R.M3_SPACE.value)  # met3 trunks, vertical exits and met2 gap tracks
SPACE = 2000                # beside a cell side with no ring: nwell.8 between separate thick-oxide wells
TAP_SPACE = max(R.MV_DIFF_SPACE.value, R.MV_DIFF_TAP_SPACE.value)   # between the taps of two rings that abut
NTAP_PTAP_SPACE = R.MV_NTAP_PTAP_SPACE.value
# layers inside a cell's ring that keep their spacing to another cell's across the rings between them
INNER = {"rpm": R.RPM_SPACE.value, "hvntm": R.HVNTM_SPACE.value, "npc": R.NPC_SPACE.value,
         "diff": R.MV_DIFF_SPACE.value, "poly": R.POLY_SPACE.value}
TRACK_MARGIN = 1000         # from a band's edge to the nearest gap track, and from the core to a channel
VIA = R.VIA.value
VIA2 = R.VIA2.value
VIA3 = R.VIA3.value
M1_PAD = (VIA + 2 * R.M1_VIA_ENCL_END.value, VIA + 2 * R.M1_VIA_ENCL.value)   # across, along a ring bar
VIA2_REACH = VIA2 // 2 + R.M2_VIA2_ENCL_END.value
M3_LONG = R.snap_up(R.M3_AREA.value / MET3_PAD)  # least met3 length for met3.6
M4_PAD = VIA3 + 2 * R.M4_VIA3_ENCL.value
M3_LANDING = VIA3 + 2 * R.M3_VIA3_ENCL_END.value
# a met3 landing under a MiM's top-plate strap keeps capm.11 to the plates
LANDING_CLEAR = R.CAPM_M3_SPACE.value + R.M3_CAPM_ENCL.value + 200


class FloorplanError(Exception):
    pass


@dataclass
class Place:
    """One cell placed in a sub-cell: name is the circuit's instance name, nets the sub-cell net on each of the
    cell's ports, exits the way out of each port: left, right, both (a left and a right exit), up or down; '@left' or
    '@right' takes a vertical exit near that end of its pin, '@top' a horizontal exit from a ring's top bar in place
    of its side bar, and '>left' or '>right' names the channel of a vertical exit."""
    name: str
    design: Design
    nets: dict
    exits: dict
    flip: bool = False
    centre: int | None = None   # x in the cell's own frame to set on its element's centre line (default: its box's)
    ring: tuple | None = None   # the cell's guard ring as (tap kind, sub-cell net), or None for a cell with none
    size: tuple = ()            # its box in its own frame, flipped as placed
    tap: tuple | None = None    # its ring's tap box in the same frame
    layers: dict = field(default_factory=dict)      # each layer's box in the same frame
    x: int = 0                  # placed origin
    y: int = 0
    box: tuple = ()             # placed bounding box


@dataclass
class Exit:
    net: str
    place: str                  # instance.port
    kind: str                   # left, right, up or down
    x: int                      # where the run starts: the pin's end, or the vertical exit's x
    y: int                      # the pin's height
    half: int = TRACK_WIDTH // 2  # half the width of a horizontal run
    track: int | None = None    # gap track height of a vertical exit
    channel: str = ""


@dataclass
class Layout:
    design: Design
    wiring: dict = field(default_factory=dict)      # net: {"met2_um": ..., "via2": ...}
    places: dict = field(default_factory=dict)
    trunks: dict = field(default_factory=dict)      # (net, side): (x, y0, y1)


def parse(way):
    """An exit's spelling 'KIND@END>CHANNEL' as (kind, end, channel), each but kind '' where not given."""
    way, _, channel = way.partition(">")
    kind, _, end = way.partition("@")
    return kind, end, channel


def mirrored(exits):
    """The exits of a cell's mirror image: left and right swapped, in the direction and in the end chosen."""
    swap = {"left": "right", "right": "left"}
    out = {}
    for port, way in exits.items():
        kind, end, channel = parse(way)
        out[port] = (swap.get(kind, kind) + (f"@{swap.get(end, end)}" if end else "") +
                     (f">{swap[channel]}" if channel else ""))
    return out


def _flip_box(box, flip):
    x0, y0, x1, y1 = box
    return (-x1, y0, -x0, y1) if flip else (x0, y0, x1, y1)


def _shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


class Router:
    def __init__(self, name, partners):
        self.design = Design(name=name, libname=templates.LIBNAME)
        self.partners = {a: b for a, b in partners} | {b: a for a, b in partners}
        self.wiring = {}
        self.shapes = []        # (layer, box, net) of the routing alone, for the short check
        self.count = 0

    def rect(self, layer, box, net, wire=True):
        x0, y0, x1, y1 = (int(v) for v in box)
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 <= x0 or y1 <= y0:
            return
        self.count += 1
        add_rect(self.design, layer, (x0, y0, x1, y1), f"r{self.count}_{net}")
        self.shapes.append((layer, (x0, y0, x1, y1), net))
        if wire and layer.startswith("met"):
            self.add_wire(net, f"{layer}_um", max(x1 - x0, y1 - y0) / 1000)

    def add_wire(self, net, what, amount):
        entry = self.wiring.setdefault(net, {})
        entry[what] = round(entry.get(what, 0) + amount, 4)

    def cut(self, via, x, y, net):
        half = {"via": VIA, "via2": VIA2, "via3": VIA3}[via] // 2
        self.rect(via, (x - half, y - half, x + half, y + half), net, wire=False)
        self.add_wire(net, {"via": "via1", "via2": "via2", "via3": "via3"}[via], 1)

    def via2(self, x, y, net, tall=False):
        """via2 with its met3 pad and a met2 pad long in x, or in y if tall."""
        self.cut("via2", x, y, net)
        ax, ay = (VIA2_PAD // 2, VIA2_REACH) if tall else (VIA2_REACH, VIA2_PAD // 2)
        self.rect("met2", (x - ax, y - ay, x + ax, y + ay), net, wire=False)
        self.rect("met3", (x - MET3_PAD // 2, y - MET3_PAD // 2, x + MET3_PAD // 2, y + MET3_PAD // 2), net,
                  wire=False)

    def via1(self, x, y, net, m1_pad=None, wide=False):
        """via1 with a met2 pad shaped as via2's, which a via2 above may share; m1_pad is the met1 pad's box,
        grown outwards from a ring bar, or else a pad long in x if wide and in y if not."""
        self.cut("via", x, y, net)
        self.rect("met2", (x - VIA2_REACH, y - VIA2_PAD // 2, x + VIA2_REACH, y + VIA2_PAD // 2), net, wire=False)
        if m1_pad is None:
            ax, ay = (M1_PAD[0] // 2, M1_PAD[1] // 2) if wide else (M1_PAD[1] // 2, M1_PAD[0] // 2)
            m1_pad = (x - ax, y - ay, x + ax, y + ay)
        self.rect("met1", m1_pad, net, wire=False)

    def check_shorts(self):
        """Any two routing shapes of different nets on one layer that touch or come within the layer's space."""
        space = {"met1": R.M1_SPACE.value, "met2": R.M2_SPACE.value, "met3": R.M3_SPACE.value,
                 "met4": R.M4_SPACE.value, "via": R.VIA_SPACE.value, "via2": R.VIA2_SPACE.value,
                 "via3": R.VIA3_SPACE.value}
        found = []
        by_layer = {}
        for layer, box, net in self.shapes:
            by_layer.setdefault(layer, []).append((box, net))
        for layer, items in by_layer.items():
            items.sort(key=lambda item: item[0][0])
            gap = space[layer]
            for i, (a, net_a) in enumerate(items):
                for b, net_b in items[i + 1:]:
                    if b[0] >= a[2] + gap:
                        break
                    if net_a != net_b and b[1] < a[3] + gap and a[1] < b[3] + gap:
                        found.append(f"{layer}: {net_a} {a} and {net_b} {b}")
        if found:
            raise FloorplanError(f"{len(found)} routing shape(s) of different nets too close: " + "; ".join(found[:6]))


# EXITS of one placed cell

def _pin_boxes(place):
    """Each port's pin in the sub-cell's frame, as (layer, box)."""
    out = {}
    for net, layer, x0, y0, x1, y1 in pins(place.design):
        if net not in out:
            out[net] = (str(layer), _shift(_flip_box((x0, y0, x1, y1), place.flip), place.x, place.y))
    return out


def net_pins(layout):
    """Every sub-cell net at each placed cell's pin on it, as (net, layer, box), in the order placed."""
    out = []
    for place in layout.places.values():
        for port, (layer, box) in _pin_boxes(place).items():
            if port in place.nets:
                out.append((place.nets[port], layer, box))
    return out


def _cell_shapes(place, layers=("met3", "via2")):
    """Boxes of the cell's own shapes on some layers, in the sub-cell's frame."""
    boxes = []
    for layer, purpose, x0, y0, x1, y1 in shapes(place.design):
        if layer in layers and purpose == "drawing":
            boxes.append(_shift(_flip_box((x0, y0, x1, y1), place.flip), place.x, place.y))
    return boxes


def _ring_bars(place):
    """The met1 of the cell's ring: bottom and top bars' met1 spans in y, and the tap ring's x span."""
    tap = layer_bboxes(place.design).get("tap")
    if tap is None:
        return None
    x0, y0, x1, y1 = _shift(_flip_box(tap, place.flip), place.x, place.y)
    bottom = (y0 - TAP_M1_OVERHANG, y0 + TAP_BAR_WIDTH + TAP_M1_OVERHANG)
    top = (y1 - TAP_BAR_WIDTH - TAP_M1_OVERHANG, y1 + TAP_M1_OVERHANG)
    return (x0, x1), bottom, top


def _vertical_x(span, end, taken, blocked, axis):
    """An x for a vertical exit inside span, as near the given end as the cell's met3 and the other vertical
    exits of the cell allow."""
    x0, x1 = span
    lo, hi = x0 + VIA2_REACH + 100, x1 - VIA2_REACH - 100
    if end is None:
        end = "left" if (x0 + x1) / 2 < axis else "right"
    start, step = (R.snap_up(lo), PITCH) if end == "left" else (R.snap_down(hi), -PITCH)
    x = start
    keep = MET3_PAD // 2 + R.M3_SPACE.value
    while lo <= x <= hi:
        clear = all(abs(x - t) >= PITCH for t in taken) and all(
            not (b[0] - keep < x < b[2] + keep) for b in blocked)
        if clear:
            return x
        x += step
    raise FloorplanError(f"no room for a vertical exit in {span}")


def _spread(xs):
    """Positions as near the given ones as keeps neighbours a pitch apart, pushed out from their middle."""
    order = sorted(range(len(xs)), key=lambda i: xs[i])
    out = [xs[i] for i in order]
    for k in range(1, len(out)):
        out[k] = max(out[k], out[k - 1] + PITCH)
    shift = R.snap_down((sum(xs) - sum(out)) / len(out)) if out else 0
    placed = [x + shift for x in out]
    return {order[k]: placed[k] for k in range(len(placed))}


def _bar_via(bar, x, top, router, net):
    """via1 on a ring's bar at x, the top bar's if top, its met1 pad grown outwards out of the ring. Returns
    the via's height."""
    if top:
        y = bar[0] + R.M1_VIA_ENCL.value + VIA // 2
        pad = (x - M1_PAD[0] // 2, bar[0], x + M1_PAD[0] // 2, y + M1_PAD[1] // 2)
    else:
        y = bar[1] - R.M1_VIA_ENCL.value - VIA // 2
        pad = (x - M1_PAD[0] // 2, y - M1_PAD[1] // 2, x + M1_PAD[0] // 2, bar[1])
    router.via1(x, y, net, pad)
    return y


def _side_bar_via(bars, side, router, net):
    """via1 low on the ring's left or right bar, just above the bottom bar, its met1 pad grown outwards only, since
    a cell that abuts may lie above or below. Returns the via's place."""
    (x0, x1), bottom, _ = bars
    half = VIA // 2
    inner = TAP_BAR_WIDTH + TAP_M1_OVERHANG - R.M1_VIA_ENCL.value - half     # from the tap's outer edge
    xv = x0 + inner if side == "left" else x1 - inner
    yv = R.snap_up(bottom[1] + R.M1_SPACE.value + M1_PAD[1] // 2)
    reach = half + R.M1_VIA_ENCL_END.value
    edge = (x0 + TAP_BAR_WIDTH + TAP_M1_OVERHANG) if side == "left" else (x1 - TAP_BAR_WIDTH - TAP_M1_OVERHANG)
    pad = (xv - reach if side == "left" else edge, yv - M1_PAD[1] // 2,
           edge if side == "left" else xv + reach, yv + M1_PAD[1] // 2)
    router.via1(xv, yv, net, pad)
    return xv, yv


def _is_bar(layer, box, bars):
    x0, y0, x1, y1 = box
    return (layer == "met1" and bars is not None and (x1 - x0) > 4 * (y1 - y0) and
            y0 >= bars[1][0] - 5 and y1 <= bars[1][1] + 5)


def exits_of(place, router, axis):
    """The exits of one placed cell; draws the shapes that take each pin to where its run starts."""
    found = []

    def leave(kind, x, y, **more):
        found.append(Exit(net, f"{place.name}.{port}", kind, x, y, channel=channel, **more))

    pin_boxes = _pin_boxes(place)
    blocked = _cell_shapes(place)
    taken = []
    bars = _ring_bars(place)
    # heads (met1 pins that are no ring bar) leaving upwards or downwards move sideways on met2 first, so that
    # heads closer than a met3 pitch get met3 exits of their own
    heads = [port for port, way in place.exits.items() if parse(way)[0] in ("up", "down")
             and port in pin_boxes and pin_boxes[port][0] == "met1"
             and not _is_bar(pin_boxes[port][0], pin_boxes[port][1], bars)]
    centres = [R.snap_down((pin_boxes[port][1][0] + pin_boxes[port][1][2]) / 2) for port in heads]
    moved = {heads[i]: x for i, x in _spread(centres).items()}
    ways = [(port, side) for port, way in place.exits.items()
            for side in (("left", "right") if way == "both" else (way,))]
    for port, way in ways:
        net = place.nets[port]
        kind, end, channel = parse(way)
        end = end or None
        if port not in pin_boxes:
            raise FloorplanError(f"{place.name}: the cell has no pin {port}")
        layer, (x0, y0, x1, y1) = pin_boxes[port]
        yc = R.snap_down((y0 + y1) / 2)
        is_bar = _is_bar(layer, (x0, y0, x1, y1), bars)
        if kind in ("left", "right"):
            if layer == "met2":
                start = x0 if kind == "left" else x1
                leave(kind, start, yc, half=(y1 - y0) // 2)
            elif is_bar and end == "top":
                # via1 in the corner of the ring's top bar
                xv = R.snap_down(x0 + 300 if kind == "left" else x1 - 300)
                leave(kind, xv, _bar_via(bars[2], xv, True, router, net))
            elif is_bar:
                leave(kind, *_side_bar_via(bars, kind, router, net))
            elif layer == "met1":
                xv, yv = R.snap_down((x0 + x1) / 2), yc
                router.via1(xv, yv, net, wide=x1 - x0 > y1 - y0)
                leave(kind, xv, yv)
            elif layer == "met3":
                xv = R.snap_down((x0 + x1) / 2)
                yv = R.snap_down((y0 + y1) / 2)
                router.via2(xv, yv, net)
                leave(kind, xv, yv)
            else:
                raise FloorplanError(f"{place.name}.{port}: no {kind} exit from {layer}")
            continue
        if kind not in ("up", "down"):
            raise FloorplanError(f"{place.name}.{port}: exit {way!r} is not left, right, up or down")
        if layer == "met4":
            # a MiM's top plate: met4 from the pin up past the bottom plate, via3 to a met3 landing
            if kind != "up":
                raise FloorplanError(f"{place.name}.{port}: a top plate leaves upwards only")
            xv = R.snap_down((x0 + x1) / 2)
            top = place.box[3] + LANDING_CLEAR
            yv = R.snap_up(top + M3_LANDING // 2)
            router.rect("met4", (xv - M4_PAD // 2, y0, xv + M4_PAD // 2, yv + M4_PAD // 2), net)
            router.cut("via3", xv, yv, net)
            router.rect("met3", (xv - M3_LANDING // 2, yv - M3_LANDING // 2, xv + M3_LANDING // 2,
                                 yv + M3_LANDING // 2), net, wire=False)
            leave(kind, xv, yv)
            taken.append(xv)
            continue
        if layer == "met3":
            # a MiM's bottom-plate strip: met3 straight on from the strip's end
            xv = R.snap_down((x0 + x1) / 2)
            yv = y0 if kind == "down" else y1
            leave(kind, xv, yv)
            taken.append(xv)
            continue
        if is_bar:
            xv = _vertical_x((x0, x1), end, taken, [], axis)
            yv = _bar_via(bars[1] if kind == "down" else bars[2], xv, kind == "up", router, net)
            router.via2(xv, yv, net)
        elif layer == "met1":
            xh, yv = R.snap_down((x0 + x1) / 2), yc
            xv = moved[port]
            router.via1(xh, yv, net, wide=x1 - x0 > y1 - y0)
            if xv != xh:
                router.rect("met2", (min(xh, xv) - VIA2_REACH, yv - VIA2_PAD // 2, max(xh, xv) + VIA2_REACH,
                                     yv + VIA2_PAD // 2), net)
            router.via2(xv, yv, net)
        elif layer == "met2" and x1 - x0 < 2 * VIA2_REACH + 200:
            # a pin too short for a via2 (a tap's landing): the exit leaves from the far end of the cell's met2 line
            # through the pin, through a new via2, or straight on from the cell's own met3 where the line ends on
            # one (the sense resistor's cm landing)
            xv = R.snap_down((x0 + x1) / 2)
            own = [b for b in _cell_shapes(place, ("met2",)) if b[0] <= xv <= b[2] and b[1] <= y1 and b[3] >= y0]
            end = max(b[3] for b in own) if kind == "up" else min(b[1] for b in own)
            landing = [b for b in _cell_shapes(place, ("met3",)) if b[0] <= xv <= b[2] and b[1] <= end <= b[3]]
            if landing:
                yv = max(b[3] for b in landing) if kind == "up" else min(b[1] for b in landing)
            else:
                yv = end - VIA2_REACH if kind == "up" else end + VIA2_REACH
                router.via2(xv, yv, net, tall=True)
        elif layer == "met2":
            try:
                xv = _vertical_x((x0, x1), end, taken, blocked, axis)
            except FloorplanError as error:
                raise FloorplanError(f"{place.name}.{port}: {error}") from None
            yv = yc
            router.via2(xv, yv, net)
        else:
            raise FloorplanError(f"{place.name}.{port}: no {kind} exit from {layer}")
        taken.append(xv)
        leave(kind, xv, yv)
    return found


def _channel(ex):
    """The channel of an exit: its own side, the one it names, or the side of the axis where it lies."""
    if ex.kind in ("left", "right"):
        return ex.kind
    return ex.channel or ("left" if ex.x < 0 else "right")


def _band_exits(bands, router):
    """Every placed cell's exits, band by band, each with its channel."""
    out = []
    for band in bands:
        found = [ex for element in band for p in element for ex in exits_of(p, router, 0)]
        for ex in found:
            ex.channel = _channel(ex)
        out.append(found)
    return out


# PLACEMENT. Cells abut at their rings. Two rings of one tap kind on one net whose facing sides are equal lay one
# bar on the other, so that the two share it, unless the layers inside them would come too close; otherwise their
# taps keep TAP_SPACE, with implant drawn between them. A p-tap ring and an n-well keep their thick-oxide markers
# hvi.5 apart, as markers that do not touch must, which holds the n-tap past diff/tap.20 from the p-tap; two n-wells
# on different nets keep nwell.8. A side without a ring keeps SPACE.

def _ring_side(place, x, y, side):
    """(kind, net, inset, tap box) of the ring on one side of the cell placed with its origin at (x, y), or None
    where that side of its box is no ring bar: the tap's edge must lie within a well's margin of the box's edge."""
    if place.tap is None or place.ring is None:
        return None
    box, tap = _shift(place.size, x, y), _shift(place.tap, x, y)
    index = {"left": 0, "bottom": 1, "right": 2, "top": 3}[side]
    inset = abs(box[index] - tap[index])
    if inset > R.NWELL_NTAP_ENCL.value:
        return None
    kind, net = place.ring
    return kind, net, inset, tap


def _inner_need(low, low_at, high, high_at, vertical):
    """Least space between the boxes of two cells for the layers inside their rings."""
    far, near = (3, 1) if vertical else (2, 0)
    need = None
    for layer, space in INNER.items():
        if layer in low.layers and layer in high.layers:
            inset_low = _shift(low.size, *low_at)[far] - _shift(low.layers[layer], *low_at)[far]
            inset_high = _shift(high.layers[layer], *high_at)[near] - _shift(high.size, *high_at)[near]
            gap = space - inset_low - inset_high
            need = gap if need is None else max(need, gap)
    return need


def clearance(low, low_at, high, high_at, vertical):
    """Least space from the box of the cell low, its origin at low_at, to that of high, which lies above it if
    vertical and to its right if not; negative where the two boxes overlap. Two thick-oxide markers must overlap or
    keep hvi.5 apart."""
    a = _ring_side(low, *low_at, "top" if vertical else "right")
    b = _ring_side(high, *high_at, "bottom" if vertical else "left")
    if a is None or b is None:
        return SPACE
    (kind_a, net_a, inset_a, tap_a), (kind_b, net_b, inset_b, tap_b) = a, b
    inner = _inner_need(low, low_at, high, high_at, vertical)
    if kind_a != kind_b:
        gap = NTAP_PTAP_SPACE - inset_a - inset_b
    elif kind_a == "n" and net_a != net_b:
        gap = R.HV_NWELL_SPACE.value
    else:
        along = (0, 2) if vertical else (1, 3)
        shared = -(inset_a + inset_b + TAP_BAR_WIDTH)
        if net_a == net_b and all(tap_a[i] == tap_b[i] for i in along) and (inner is None or shared >= inner):
            return shared
        gap = TAP_SPACE - inset_a - inset_b
    gap = max(gap, inner if inner is not None else gap)
    return R.HVI_SPACE.value if 0 < gap < R.HVI_SPACE.value else gap


def implant_fillers(places):
    """Implant between the facing taps of two rings of one kind and net that abut without sharing a bar, where the
    two rings' own implants would stand closer than their spacing: (layer, box) for each."""
    out = []
    reach = R.IMPLANT_SPACE.value + 2 * R.IMPLANT_ENCL.value
    ringed = [p for p in places if p.ring is not None and p.tap is not None]
    for i, p in enumerate(ringed):
        for q in ringed[i + 1:]:
            if p.ring != q.ring:
                continue
            a, b = _shift(p.tap, p.x, p.y), _shift(q.tap, q.x, q.y)
            layer = "psdm" if p.ring[0] == "p" else "nsdm"
            for lo, hi, across in ((0, 2, (1, 3)), (1, 3, (0, 2))):
                first, second = (a, b) if a[lo] <= b[lo] else (b, a)
                gap = second[lo] - first[hi]
                start = max(first[across[0]], second[across[0]]) - R.IMPLANT_ENCL.value
                stop = min(first[across[1]], second[across[1]]) + R.IMPLANT_ENCL.value
                if 0 < gap < reach and stop > start:
                    box = (first[hi], start, second[lo], stop) if lo == 0 else (start, first[hi], stop, second[lo])
                    out.append((layer, box))
    return out


def _element_x(p, width, x):
    """x of a cell's origin that centres it, or its given centre, in an element of that width starting at x."""
    bx0, _, bx1, _ = p.size
    middle = (bx0 + bx1) / 2 if p.centre is None else (-p.centre if p.flip else p.centre)
    # rounding half to even is odd-symmetric, so a cell and its mirror image land at x and -x
    return round((x + width / 2 - middle) / R.GRID.value) * R.GRID.value


def _stack(element, width):
    """Origins (x from the element's left edge, y from its bottom) of an element's cells, each abutting the one
    below it."""
    at = []
    for k, p in enumerate(element):
        x = _element_x(p, width, 0)
        if k == 0:
            y = -p.size[1]
        else:
            below = element[k - 1]
            top = below.size[3] + at[-1][1]
            y = top - p.size[1]
            y += clearance(below, at[-1], p, (x, y), True)
        at.append((x, R.snap_up(y)))
    return at


def _gap(low, low_at, low_edge, high, high_at, high_edge, vertical):
    """Least space from the edge low_edge of a group of placed cells to the edge high_edge of another that lies
    above it if vertical and to its right if not: the most that any two facing cells need, less the room that their
    places in their groups already leave between them."""
    far, near = (3, 1) if vertical else (2, 0)
    need = None
    for p, at in zip(low, low_at):
        for q, bt in zip(high, high_at):
            box_p, box_q = _shift(p.size, *at), _shift(q.size, *bt)
            if not _facing(box_p, box_q, vertical):
                continue
            room = (low_edge - box_p[far]) + (box_q[near] - high_edge)
            gap = clearance(p, at, q, bt, vertical) - room
            need = gap if need is None else max(need, gap)
    return 0 if need is None else need


def _facing(box_a, box_b, vertical):
    """Whether two boxes, one above the other if vertical or side by side if not, overlap across that axis or come
    within SPACE of it."""
    lo, hi = (0, 2) if vertical else (1, 3)
    return box_a[lo] < box_b[hi] + SPACE and box_b[lo] < box_a[hi] + SPACE


def subcell_layout(name, bands, partners=(), ports=()):
    """Places and routes a sub-cell. bands lists, bottom to top, the elements of each band left to right, an
    element being a list of Place bottom to top. Returns a Layout with the design and each net's wiring."""
    router = Router(name, partners)
    design = router.design
    grid = placement_grid()
    step = R.GRID.value
    places = {}
    for band in bands:
        for element in band:
            for p in element:
                p.size = _flip_box(bbox(p.design), p.flip)
                p.layers = {layer: _flip_box(box, p.flip) for layer, box in layer_bboxes(p.design).items()}
                p.tap = p.layers.get("tap")

    # x: elements side by side, each band centred on the axis at x = 0, neighbours as close as their cells allow;
    # y: the cells of an element stacked, each as close to the one below as the two allow
    band_heights = []
    for band in bands:
        widths = [max(p.size[2] - p.size[0] for p in element) for element in band]
        stacks = [_stack(element, width) for element, width in zip(band, widths)]
        between = []
        for e in range(len(band) - 1):
            right_at = [(x + widths[e], y) for x, y in stacks[e + 1]]
            between.append(_gap(band[e], stacks[e], widths[e], band[e + 1], right_at, widths[e], False))
        x = -(sum(widths) + sum(between)) / 2
        height = 0
        for e, (element, width) in enumerate(zip(band, widths)):
            for p, (_, y) in zip(element, stacks[e]):
                p.x = _element_x(p, width, x)
                p.y = y             # relative to the band's bottom for now
                places[p.name] = p
                height = max(height, p.y + p.size[3])
            x += width + (between[e] if e < len(between) else 0)
        band_heights.append(height)

    # exits, band by band, with the bands' y still relative to each band's bottom
    # each exit must leave by a free side: the band's ends for left and right, an element's ends for up and down
    for band in bands:
        for e, element in enumerate(band):
            for k, p in enumerate(element):
                bx0, by0, bx1, by1 = p.size
                p.box = (p.x + bx0, p.y + by0, p.x + bx1, p.y + by1)
                for port, way in p.exits.items():
                    kind = parse(way)[0]
                    if kind in ("left", "both") and e != 0 or kind in ("right", "both") and e != len(band) - 1:
                        raise FloorplanError(f"{p.name}.{port}: a {kind} exit from an element with a neighbour "
                                             f"on that side")
                    if kind == "up" and k != len(element) - 1 or kind == "down" and k != 0:
                        raise FloorplanError(f"{p.name}.{port}: {'an' if kind == 'up' else 'a'} {kind} exit from a "
                                             f"cell with another {'above' if kind == 'up' else 'below'} it")

    # gaps: count tracks first with a dry run of the exits on a scratch router
    per_band = _band_exits(bands, Router(name, partners))

    def gap_tracks(exits):
        """Tracks of exits that go into one gap from one side, mirror images sharing a track."""
        tracks = {}
        count = 0
        for ex in sorted(exits, key=lambda e: (e.x, e.net)):
            mirror = (router.partners.get(ex.net, ex.net), -ex.x)
            if mirror in tracks and mirror[1] != ex.x:
                tracks[(ex.net, ex.x)] = tracks[mirror]
            else:
                tracks[(ex.net, ex.x)] = count
                count += 1
        return tracks, count

    channel_nets = {"left": set(), "right": set()}
    for exits in per_band:
        for ex in exits:
            channel_nets[ex.channel].add(ex.net)
    bridged = sorted(channel_nets["left"] & channel_nets["right"])

    gaps = []           # per gap: (below-band up exits' tracks, count), (above-band down exits' tracks, count)
    for g in range(len(bands) + 1):
        ups = [ex for ex in per_band[g - 1] if ex.kind == "up"] if g > 0 else []
        downs = [ex for ex in per_band[g] if ex.kind == "down"] if g < len(bands) else []
        gaps.append((gap_tracks(ups), gap_tracks(downs)))

    # a gap's first track clears what an exit draws beyond its band (a MiM top plate's landing)
    lift, drop = [], []
    for g in range(len(bands) + 1):
        ups = [ex.y - band_heights[g - 1] for ex in per_band[g - 1] if ex.kind == "up"] if g > 0 else []
        downs = [-ex.y for ex in per_band[g] if ex.kind == "down"] if g < len(bands) else []
        lift.append(max([0] + [u + PITCH - TRACK_MARGIN for u in ups]))
        drop.append(max([0] + [d + PITCH - TRACK_MARGIN for d in downs]))

    def gap_height(g):
        (_, n_up), (_, n_down) = gaps[g]
        n = n_up + n_down + (len(bridged) if g == 0 else 0)
        if n == 0:
            if not 0 < g < len(bands):
                return 0
            low = [p for element in bands[g - 1] for p in element]
            high = [p for element in bands[g] for p in element]
            return R.snap_up(_gap(low, [(p.x, p.y) for p in low], band_heights[g - 1],
                                  high, [(p.x, p.y) for p in high], 0, True))
        return R.snap_up(max(SPACE, 2 * TRACK_MARGIN + lift[g] + drop[g] + (n - 1) * PITCH))

    # y: bands stacked over their gaps
    band_y = []
    y = gap_height(0)
    for index, height in enumerate(band_heights):
        band_y.append(y)
        y += height + gap_height(index + 1)
    for index, band in enumerate(bands):
        for element in band:
            for p in element:
                p.y += band_y[index]
                bx0, by0, bx1, by1 = p.size
                p.box = (p.x + bx0, p.y + by0, p.x + bx1, p.y + by1)
                if p.x % step or p.y % step:
                    raise FloorplanError(f"{p.name} placed off the grid")
                design.place(as_cell(p.design, p.name, "MY" if p.flip else "R0"), grid, [p.x // step, p.y // step])
    for k, (layer, box) in enumerate(implant_fillers(list(places.values()))):
        add_rect(design, layer, box, f"filler{k}")

    # exits for real, and the tracks' heights
    exits = _band_exits(bands, router)

    bridge_y = {}
    for g in range(len(bands) + 1):
        base = 0 if g == 0 else band_y[g - 1] + band_heights[g - 1]
        (up_tracks, n_up), (down_tracks, n_down) = gaps[g]
        first = base + TRACK_MARGIN + lift[g]
        if g == 0:
            for k, net in enumerate(bridged):
                bridge_y[net] = first + k * PITCH
            first += len(bridged) * PITCH
        if g > 0:
            for ex in exits[g - 1]:
                if ex.kind == "up":
                    ex.track = first + up_tracks[(ex.net, ex.x)] * PITCH
        if g < len(bands):
            for ex in exits[g]:
                if ex.kind == "down":
                    ex.track = first + (n_up + down_tracks[(ex.net, ex.x)]) * PITCH

    # channels: partner nets at mirrored slots, then the rest outwards
    core = [p.box for p in places.values()]
    core_x0 = min(b[0] for b in core) - TRACK_MARGIN
    core_x1 = max(b[2] for b in core) + TRACK_MARGIN
    edge = max(-core_x0, core_x1)
    slots = {"left": [], "right": []}
    for net in sorted(channel_nets["left"]):
        mate = router.partners.get(net, net)
        if mate in channel_nets["right"]:
            slots["left"].append(net)
            slots["right"].append(mate)
    for side in ("left", "right"):
        slots[side] += sorted(channel_nets[side] - set(slots[side]))
    trunk_x = {}
    for side, sign in (("left", -1), ("right", 1)):
        for k, net in enumerate(slots[side]):
            trunk_x[(net, side)] = sign * R.snap_up(edge + k * PITCH + MET3_PAD // 2)

    # runs from each exit to its trunk
    heights = {}
    all_exits = [ex for band in exits for ex in band]
    # a vertical exit and its mirror image leave from pins at unequal heights where a cell puts the two nets'
    # tracks one above the other; both then run their met3 from the track to the farther pin
    vertical = {(ex.net, ex.x): ex for ex in all_exits if ex.kind in ("up", "down")}
    for ex in all_exits:
        tx = trunk_x[(ex.net, ex.channel)]
        if ex.kind in ("left", "right"):
            y_run = ex.y
            router.rect("met2", (min(tx, ex.x), y_run - ex.half, max(tx, ex.x), y_run + ex.half), ex.net)
        else:
            y_run = ex.track
            mate = vertical.get((router.partners.get(ex.net), -ex.x)) if ex.net in router.partners else None
            ys = [ex.y] + ([mate.y] if mate is not None and mate.track == ex.track else [])
            far = max(ys) if ex.kind == "down" else min(ys)
            router.rect("met3", (ex.x - MET3_PAD // 2, min(far, y_run), ex.x + MET3_PAD // 2, max(far, y_run)),
                        ex.net)
            router.via2(ex.x, y_run, ex.net)
            router.rect("met2", (min(tx, ex.x), y_run - TRACK_WIDTH // 2, max(tx, ex.x), y_run + TRACK_WIDTH // 2),
                        ex.net)
        router.via2(tx, y_run, ex.net)
        heights.setdefault((ex.net, ex.channel), []).append(y_run)
    for net, y_b in bridge_y.items():
        xl, xr = trunk_x[(net, "left")], trunk_x[(net, "right")]
        router.rect("met2", (xl, y_b - TRACK_WIDTH // 2, xr, y_b + TRACK_WIDTH // 2), net)
        for side, x in (("left", xl), ("right", xr)):
            router.via2(x, y_b, net)
            heights[(net, side)].append(y_b)

    # trunks; a partner's trunk spans the heights of both, and so do a bridged net's two trunks, so that the
    # channels stay mirror images wherever the nets allow
    trunks = {}
    for (net, side), ys in heights.items():
        mate_side = "right" if side == "left" else "left"
        mate = (router.partners.get(net, net), mate_side)
        span = ys + heights.get(mate, [])
        y0, y1 = min(span), max(span)
        if y1 - y0 < M3_LONG:
            y1 = y0 + M3_LONG
        x = trunk_x[(net, side)]
        router.rect("met3", (x - MET3_PAD // 2, y0 - MET3_PAD // 2, x + MET3_PAD // 2, y1 + MET3_PAD // 2), net)
        trunks[(net, side)] = (x, y0 - MET3_PAD // 2, y1 + MET3_PAD // 2)
    router.check_shorts()

    # PORTS labelled on their trunks, the left one where a net has two
    for net in ports:
        found = [trunks[(net, side)] for side in ("left", "right") if (net, side) in trunks]
        if not found:
            raise FloorplanError(f"port {net} reaches no channel")
        x, y0, y1 = found[0]
        design.append(Pin(xy=[[x - MET3_PAD // 2, y0], [x + MET3_PAD // 2, y1]], layer=["met3", "pin"],
                          netname=net, name=net))
    return Layout(design=design, wiring={n: router.wiring[n] for n in sorted(router.wiring)}, places=places,
                  trunks=trunks)
