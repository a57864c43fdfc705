"""Routing of a placed sub-cell over its cells, and its met4 supply grid."""
from dataclasses import dataclass

import klayout.db as db
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from saktile.export import layer_bboxes, pins, shapes
from saktile.primitives.group import MET3_PAD
from saktile.tech import rules as R
from saktile.tech import templates
from saktile.tech.templates import TAP_BAR_WIDTH, TAP_M1_OVERHANG, TRACK_WIDTH, VIA2_PAD, add_rect

SUPPLIES = ("vdd", "vss")
PITCH = R.snap_up(MET3_PAD + R.M3_SPACE.value)  # met3 trunks, vertical exits and met2 gap tracks
TRACK_MARGIN = 500          # from a band's edge to the centre of the nearest gap track
VIA = R.VIA.value
VIA2 = R.VIA2.value
VIA3 = R.VIA3.value
M1_PAD = (VIA + 2 * R.M1_VIA_ENCL_END.value, VIA + 2 * R.M1_VIA_ENCL.value)   # across, along a ring bar
VIA2_REACH = VIA2 // 2 + R.M2_VIA2_ENCL_END.value
M3_LONG = R.snap_up(R.M3_AREA.value / MET3_PAD)  # least met3 length for met3.6
M4_PAD = VIA3 + 2 * R.M4_VIA3_ENCL.value
M3_LANDING = VIA3 + 2 * R.M3_VIA3_ENCL_END.value
STACK_PAD = max(MET3_PAD, M3_LANDING)           # met3 of a via2 under a via3, across
STACK_TALL = 2 * R.snap_up(R.M3_AREA.value / STACK_PAD / 2)  # and along, for met3.6
# a met3 landing under a MiM's top-plate strap keeps capm.11 to the plates
LANDING_CLEAR = R.CAPM_M3_SPACE.value + R.M3_CAPM_ENCL.value + 200
SPACE = {"met1": R.M1_SPACE.value, "met2": R.M2_SPACE.value, "met3": R.M3_SPACE.value, "met4": R.M4_SPACE.value,
         "via": R.VIA_SPACE.value, "via2": R.VIA2_SPACE.value, "via3": R.VIA3_SPACE.value}
CLOSE = 2000                # half the widest gap that one supply's plates bridge
BAR_STACKS = 2              # via stacks from a supply ring's bottom and top bars up to the grid, at each end


class FloorplanError(Exception):
    pass


@dataclass
class Exit:
    """A vertical exit: met3 from a pin at (x, y) up or down to its net's track in the gap beside the band."""
    net: str
    place: str                  # instance.port
    kind: str                   # up or down
    x: int
    y: int
    gap: int = 0                # the gap that it reaches: g lies below band g
    track: int | None = None    # the track's height


@dataclass
class Tap:
    """A pin that its net's trunk lands on where it crosses it: a met2 track, or a met1 bar or head through a
    via1, or a MiM's met3 strip. side is left or right for the two nets of a differential pair, whose trunks are
    mirror images."""
    net: str
    place: str
    layer: str
    box: tuple
    side: str = ""
    bar: tuple | None = None    # the ring's bars, where the pin is one
    top: bool = False           # landed on the ring's top bar, not its bottom one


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


def flip_box(box, flip):
    x0, y0, x1, y1 = box
    return (-x1, y0, -x0, y1) if flip else (x0, y0, x1, y1)


def shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def _near(a, b, gap):
    return a[0] < b[2] + gap and b[0] < a[2] + gap and a[1] < b[3] + gap and b[1] < a[3] + gap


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

    def via3(self, x, y, net):
        """via3 with its met3 landing, tall enough to stand alone, and its met4 pad."""
        self.cut("via3", x, y, net)
        self.rect("met3", (x - STACK_PAD // 2, y - STACK_TALL // 2, x + STACK_PAD // 2, y + STACK_TALL // 2), net,
                  wire=False)
        self.rect("met4", (x - M4_PAD // 2, y - M4_PAD // 2, x + M4_PAD // 2, y + M4_PAD // 2), net, wire=False)

    def on(self, layer, net=None):
        """The routing's boxes on a layer, of every net but net."""
        return [box for lay, box, n in self.shapes if lay == layer and n != net]

    def check_shorts(self):
        """Any two routing shapes of different nets on one layer that touch or come within the layer's space."""
        found = []
        by_layer = {}
        for layer, box, net in self.shapes:
            by_layer.setdefault(layer, []).append((box, net))
        for layer, items in by_layer.items():
            items.sort(key=lambda item: item[0][0])
            gap = SPACE[layer]
            for i, (a, net_a) in enumerate(items):
                for b, net_b in items[i + 1:]:
                    if b[0] >= a[2] + gap:
                        break
                    if net_a != net_b and b[1] < a[3] + gap and a[1] < b[3] + gap:
                        found.append(f"{layer}: {net_a} {a} and {net_b} {b}")
        if found:
            raise FloorplanError(f"{len(found)} routing shape(s) of different nets too close: " + "; ".join(found[:6]))


# CELLS' OWN SHAPES, in the sub-cell's frame

def pin_boxes(place):
    """Each port's pin in the sub-cell's frame, as (layer, box)."""
    out = {}
    for net, layer, x0, y0, x1, y1 in pins(place.design):
        if net not in out:
            out[net] = (str(layer), shift(flip_box((x0, y0, x1, y1), place.flip), place.x, place.y))
    return out


def wide_grown(boxes):
    """Boxes of met3, those wider than 3 um each way grown by the extra space that met3.3d asks of them."""
    extra = R.M3_WIDE_SPACE.value - R.M3_SPACE.value
    return [(b[0] - extra, b[1] - extra, b[2] + extra, b[3] + extra)
            if b[2] - b[0] >= R.M3_WIDE.value and b[3] - b[1] >= R.M3_WIDE.value else b for b in boxes]


def cell_shapes(place):
    """The cell's drawn boxes by layer, in the sub-cell's frame, made once."""
    if place.shapes is None:
        place.shapes = {}
        for layer, purpose, x0, y0, x1, y1 in shapes(place.design):
            if purpose == "drawing":
                place.shapes.setdefault(layer, []).append(shift(flip_box((x0, y0, x1, y1), place.flip), place.x,
                                                                place.y))
    return place.shapes


def cell_tracks(place, report):
    """The met2 tracks of every row of a group cell as (port, box), in the sub-cell's frame."""
    out = []
    for port, x0, y0, x1, y1 in (report or {}).get("tracks", []):
        out.append((port, shift(flip_box((x0, y0, x1, y1), place.flip), place.x, place.y)))
    return out


def ring_bars(place):
    """The met1 of the cell's ring: the tap ring's x span, and the bottom and top bars' met1 spans in y."""
    tap = layer_bboxes(place.design).get("tap")
    if tap is None:
        return None
    x0, y0, x1, y1 = shift(flip_box(tap, place.flip), place.x, place.y)
    bottom = (y0 - TAP_M1_OVERHANG, y0 + TAP_BAR_WIDTH + TAP_M1_OVERHANG)
    top = (y1 - TAP_BAR_WIDTH - TAP_M1_OVERHANG, y1 + TAP_M1_OVERHANG)
    return (x0, x1), bottom, top


def is_bar(layer, box, bars):
    x0, y0, x1, y1 = box
    return (layer == "met1" and bars is not None and (x1 - x0) > 4 * (y1 - y0) and
            y0 >= bars[1][0] - 5 and y1 <= bars[1][1] + 5)


def bar_via(bar, x, top, router, net):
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


# FREE COLUMNS

def free_x(lo, hi, blocked, prefer):
    """The grid x in [lo, hi] nearest prefer that lies in none of the open intervals blocked, or None."""
    step = R.GRID.value
    segments, start = [], lo
    for a, b in sorted((a, b) for a, b in blocked if b > lo and a < hi):
        if a >= start:
            segments.append((start, a))
        start = max(start, b)
    if start <= hi:
        segments.append((start, hi))
    best = None
    for a, b in segments:
        a, b = R.snap_up(a), R.snap_down(b)
        if b < a:
            continue
        x = min(max(round(prefer / step) * step, a), b)
        if best is None or abs(x - prefer) < abs(best - prefer):
            best = x
    return best


def blocked_x(boxes, y0, y1, keep):
    """Open intervals of x where a vertical wire of half width keep less the space, spanning y0 to y1, would come
    within keep of one of boxes."""
    return [(b[0] - keep, b[2] + keep) for b in boxes if b[1] < y1 + keep and b[3] > y0 - keep]


# VERTICAL EXITS

def _vertical_x(span, end, taken, blocked):
    """An x for a vertical exit inside span, as near the given end as the cell's met3 and the other vertical
    exits of the cell allow."""
    x0, x1 = span
    lo, hi = x0 + VIA2_REACH + 100, x1 - VIA2_REACH - 100
    keep = MET3_PAD // 2 + R.M3_SPACE.value
    bad = [(t - PITCH, t + PITCH) for t in taken] + [(b[0] - keep, b[2] + keep) for b in blocked]
    x = free_x(lo, hi, bad, lo if end == "left" else hi if end == "right" else (lo + hi) / 2)
    if x is None:
        raise FloorplanError(f"no room for a vertical exit in {span}")
    return x


def _spread(xs):
    """Positions as near the given ones as keeps neighbours a pitch apart, pushed out from their middle."""
    order = sorted(range(len(xs)), key=lambda i: xs[i])
    out = [xs[i] for i in order]
    for k in range(1, len(out)):
        out[k] = max(out[k], out[k - 1] + PITCH)
    shift_by = R.snap_down((sum(xs) - sum(out)) / len(out)) if out else 0
    placed = [x + shift_by for x in out]
    return {order[k]: placed[k] for k in range(len(placed))}


def exits_of(place, router, band):
    """The ways out of one placed cell: a Tap for each port that its trunk lands on, an Exit for each that leaves
    upwards or downwards, whose shapes up to the pin's via are drawn here. Ports on a supply take the grid."""
    taps, verticals = [], []
    pin_box = pin_boxes(place)
    blocked = wide_grown(cell_shapes(place).get("met3", [])) + cell_shapes(place).get("via2", [])
    taken = []
    bars = ring_bars(place)
    # heads (met1 pins that are no ring bar) leaving upwards or downwards move sideways on met2 first, so that
    # heads closer than a met3 pitch get met3 exits of their own
    heads = [port for port, way in place.exits.items() if parse(way)[0] in ("up", "down")
             and port in pin_box and pin_box[port][0] == "met1" and not is_bar(*pin_box[port], bars)]
    centres = [R.snap_down((pin_box[port][1][0] + pin_box[port][1][2]) / 2) for port in heads]
    moved = {heads[i]: x for i, x in _spread(centres).items()}
    for port, way in place.exits.items():
        net = place.nets[port]
        kind, end, _ = parse(way)
        if port not in pin_box:
            raise FloorplanError(f"{place.name}: the cell has no pin {port}")
        layer, (x0, y0, x1, y1) = pin_box[port]
        where = f"{place.name}.{port}"
        if kind == "grid":
            if net not in SUPPLIES:
                raise FloorplanError(f"{where}: only a supply takes the grid, not {net}")
            continue
        if kind in ("left", "right", "both", "tap"):
            taps.append(Tap(net, where, layer, (x0, y0, x1, y1), kind if kind in ("left", "right") else "",
                            bars if is_bar(layer, (x0, y0, x1, y1), bars) else None, end == "top"))
            continue
        if kind not in ("up", "down"):
            raise FloorplanError(f"{where}: exit {way!r} is not a tap, up, down or grid")
        gap = band + 1 if kind == "up" else band
        yc = R.snap_down((y0 + y1) / 2)
        if layer == "met4":
            # a MiM's top plate: met4 from the pin up past the bottom plate, via3 to a met3 landing
            if kind != "up":
                raise FloorplanError(f"{where}: a top plate leaves upwards only")
            xv = R.snap_down((x0 + x1) / 2)
            yv = R.snap_up(place.box[3] + LANDING_CLEAR + M3_LANDING // 2)
            router.rect("met4", (xv - M4_PAD // 2, y0, xv + M4_PAD // 2, yv + M4_PAD // 2), net)
            router.cut("via3", xv, yv, net)
            router.rect("met3", (xv - M3_LANDING // 2, yv - M3_LANDING // 2, xv + M3_LANDING // 2,
                                 yv + M3_LANDING // 2), net, wire=False)
        elif layer == "met3":
            # a MiM's bottom-plate strip: met3 straight on from the strip's end
            xv = R.snap_down((x0 + x1) / 2)
            yv = y0 if kind == "down" else y1
        elif is_bar(layer, (x0, y0, x1, y1), bars):
            xv = _vertical_x((x0, x1), end or None, taken, blocked)
            yv = bar_via(bars[1] if kind == "down" else bars[2], xv, kind == "up", router, net)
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
            own = [b for b in cell_shapes(place).get("met2", []) if b[0] <= xv <= b[2] and b[1] <= y1 and b[3] >= y0]
            far = max(b[3] for b in own) if kind == "up" else min(b[1] for b in own)
            landing = [b for b in cell_shapes(place).get("met3", []) if b[0] <= xv <= b[2] and b[1] <= far <= b[3]]
            if landing:
                yv = max(b[3] for b in landing) if kind == "up" else min(b[1] for b in landing)
            else:
                yv = far - VIA2_REACH if kind == "up" else far + VIA2_REACH
                router.via2(xv, yv, net, tall=True)
        elif layer == "met2":
            try:
                xv = _vertical_x((x0, x1), end or None, taken, blocked)
            except FloorplanError as error:
                raise FloorplanError(f"{where}: {error}") from None
            yv = yc
            router.via2(xv, yv, net)
        else:
            raise FloorplanError(f"{where}: no {kind} exit from {layer}")
        taken.append(xv)
        verticals.append(Exit(net, where, kind, xv, yv, gap))
    return taps, verticals


# SUPPLY GRID. Every cell with a port on a supply lies under a met4 plate of that supply: its own source supply
# where its rows have one, else its ring's. Each row's source track is joined up to the plate at every source
# column that the cell's own met3 leaves free, and a supply ring's bars near each end; a supply pin of another
# shape (a resistor's head) at its middle.

def _plate_net(place, report):
    tracks = {port for port, *_ in (report or {}).get("tracks", [])}
    gridded = {port for port, way in place.exits.items() if parse(way)[0] == "grid"}
    sources = [place.nets[port] for port in place.nets if port in tracks and port in gridded]
    if sources:
        return sources[0]
    if place.ring is not None and place.ring[1] in SUPPLIES and "b" in gridded:
        return place.ring[1]
    on = [place.nets[port] for port in gridded]
    return on[0] if on else None


def _stack_clear(place, x, y, layers):
    """Whether a via stack's pads at (x, y) keep their space to the cell's own shapes on the layers given, each as
    (layer, half width, half height, the pin's box that the pad may touch or None)."""
    own = cell_shapes(place)
    for layer, half_x, half_y, pin in layers:
        pad = (x - half_x, y - half_y, x + half_x, y + half_y)
        for box in wide_grown(own.get(layer, [])) if layer == "met3" else own.get(layer, []):
            if pin is not None and box[1] <= pin[1] and box[3] >= pin[3] and box[0] <= pin[2] and box[2] >= pin[0]:
                continue
            if _near(pad, box, SPACE[layer]):
                return False
    return True


def supply_plates(places, reports, router):
    """Draws the plates of both supplies. Returns {net: [plate boxes]}."""
    plates = {net: db.Region() for net in SUPPLIES}
    keep_out = db.Region()
    owner = {}
    for p in places:
        if "met4" in cell_shapes(p) or "capm" in cell_shapes(p):
            keep_out.insert(db.Box(*p.box))
            continue
        net = _plate_net(p, reports.get(p.cell))
        if net is not None:
            owner[p.name] = net
            plates[net].insert(db.Box(*p.box))
    keep_out += db.Region([db.Box(*b) for b in router.on("met4")])
    space = R.M4_SPACE.value
    drawn = {}
    for net in SUPPLIES:
        other = plates["vss" if net == "vdd" else "vdd"].merged()
        # boxes of one net closer than twice CLOSE join across the gap or channel between them
        closed = plates[net].merged().sized(CLOSE).merged().sized(-CLOSE)
        region = closed - other.sized(space // 2 + 5) - keep_out.sized(space)
        region = region.merged()
        boxes = [(b.left, b.bottom, b.right, b.top) for b in region.decompose_trapezoids_to_region().each()
                 for b in [b.bbox()]]
        for box in boxes:
            if box[2] - box[0] >= R.M4_WIDTH.value and box[3] - box[1] >= R.M4_WIDTH.value:
                router.rect("met4", box, net, wire=False)
        drawn[net] = [b for b in boxes if b[2] - b[0] >= R.M4_WIDTH.value and b[3] - b[1] >= R.M4_WIDTH.value]
    return drawn


def supply_stacks(places, reports, router, drawn, pending=(), heads=False):
    """Draws the stacks from every supply pin on the grid up to the plate of its net above it, and the ring ties,
    clear of the routing's met3 and of the vertical exits pending as (net, box): those of the heads (a resistor's
    ends) alone if heads, which go before the trunks, else every other. Returns the supply pins that no plate of
    their net covers, as (net, place, port)."""

    def under(net, x, y):
        return any(b[0] + M4_PAD // 2 <= x <= b[2] - M4_PAD // 2 and b[1] + M4_PAD // 2 <= y <= b[3] - M4_PAD // 2
                   for b in drawn[net])

    def met3_clear(net, x, y):
        boxes = router.on("met3", net) + [box for other, box in pending if other != net]
        pad = (x - STACK_PAD // 2, y - STACK_TALL // 2, x + STACK_PAD // 2, y + STACK_TALL // 2)
        if any(_near(pad, b, R.M3_SPACE.value) and not _near(pad, b, 0) for b in
               [b for layer, b, n in router.shapes if n == net and layer == "met3"]):
            return False
        cuts = [b for layer in ("via", "via2", "via3") for b in router.on(layer)] + [
            b for layer, b, n in router.shapes if n == net and layer in ("via", "via2", "via3")]
        return not any(_near(pad, b, R.M3_SPACE.value) for b in boxes) and not any(
            _near((x, y, x, y), b, VIA3 // 2 + R.VIA3_SPACE.value) for b in cuts)

    uncovered = []
    columns = {}            # (x, y): (place, net, track, port) of each source column on the grid
    covered = set()
    for p in places:
        report = reports.get(p.cell)
        tracks = cell_tracks(p, report)
        vias = cell_shapes(p).get("via", [])
        bars = ring_bars(p)
        pin_box = pin_boxes(p)
        for port, net in p.nets.items():
            if net not in SUPPLIES or parse(p.exits.get(port, ""))[0] != "grid":
                continue
            done = 0
            own = [box for name, box in tracks if name == port]
            layer, box = pin_box.get(port, (None, None))
            # a ring without its tap bars is tied at its pin, as a head is
            is_head = not own and layer == "met1" and not (p.ring is not None and p.ring[1] == net and port == "b"
                                                           and bars is not None)
            if is_head != heads:
                continue
            # source tracks: at every source column that is clear, and whose mirror image about the axis is
            # clear too where it is a source column, so that the grid keeps a symmetric block symmetric
            for box in own:
                yc = (box[1] + box[3]) // 2
                for via in vias:
                    xc = (via[0] + via[2]) // 2
                    if box[0] + VIA2_REACH <= xc <= box[2] - VIA2_REACH and box[1] <= (via[1] + via[3]) // 2 <= box[3]:
                        columns[(xc, yc)] = (p, net, box, port)
            layer, box = pin_box.get(port, (None, None))
            if not is_head and p.ring is not None and p.ring[1] == net and port == "b" and bars is not None:
                # ring bars: near both ends of the bottom and top bars
                (x0, x1), bottom, top = bars
                for bar, is_top in ((bottom, False), (top, True)):
                    ys = bar[0] + R.M1_VIA_ENCL.value + VIA // 2 if is_top else bar[1] - R.M1_VIA_ENCL.value - VIA // 2
                    for k in range(BAR_STACKS):
                        for xc in _bar_columns(x0, x1, k):
                            if under(net, xc, ys) and _stack_clear(p, xc, ys, [
                                    ("met2", VIA2_REACH, VIA2_PAD // 2, None),
                                    ("met3", STACK_PAD // 2, STACK_TALL // 2, None)]) and met3_clear(
                                    net, xc, ys) and not any(
                                    _near((xc, ys, xc, ys), b, VIA2_REACH + R.M2_SPACE.value)
                                    for b in router.on("met2", net)):
                                bar_via(bar, xc, is_top, router, net)
                                router.via2(xc, ys, net)
                                router.via3(xc, ys, net)
                                done += 1
                                break
            elif not own and layer == "met1":
                # a head: at its middle, or else near either end
                reach = VIA // 2 + R.M1_VIA_ENCL_END.value
                tall = box[3] - box[1] >= box[2] - box[0]
                lo, hi = (box[1], box[3]) if tall else (box[0], box[2])
                middle = R.snap_down((lo + hi) / 2)
                along = sorted(range(R.snap_up(lo + reach), R.snap_down(hi - reach) + 1, 50),
                               key=lambda v: abs(v - middle)) or [middle]
                across = R.snap_down((box[0] + box[2]) / 2 if tall else (box[1] + box[3]) / 2)
                for xc, yc in ((across, v) if tall else (v, across) for v in along):
                    if under(net, xc, yc) and met3_clear(net, xc, yc) and _stack_clear(p, xc, yc, [
                            ("met2", VIA2_REACH, VIA2_PAD // 2, None), ("met3", STACK_PAD // 2, STACK_TALL // 2, None)]):
                        router.via1(xc, yc, net, wide=box[2] - box[0] > box[3] - box[1])
                        router.via2(xc, yc, net)
                        router.via3(xc, yc, net)
                        done += 1
                        break
            if done:
                covered.add((p.name, port))
            elif not own:
                uncovered.append((net, p.name, port))

    def clear(p, net, box, xc, yc):
        return under(net, xc, yc) and met3_clear(net, xc, yc) and _stack_clear(p, xc, yc, [
            ("met2", VIA2_REACH, VIA2_PAD // 2, box), ("met3", STACK_PAD // 2, STACK_TALL // 2, None),
            ("via2", VIA2 // 2, VIA2 // 2, None)])

    fit = {at: clear(p, net, box, *at) for at, (p, net, box, _) in columns.items()}
    for (xc, yc), (p, net, box, port) in sorted(columns.items()):
        mirror = (-xc, yc)
        if fit[(xc, yc)] and fit.get(mirror, True) and clear(p, net, box, xc, yc):
            router.via2(xc, yc, net)
            router.via3(xc, yc, net)
            covered.add((p.name, port))
    for p in places:
        for port, net in p.nets.items():
            if net in SUPPLIES and parse(p.exits.get(port, ""))[0] == "grid" and (p.name, port) not in covered \
                    and any(key[0] is p and key[3] == port for key in columns.values()):
                uncovered.append((net, p.name, port))
    return uncovered


def _bar_columns(x0, x1, k):
    """Candidate x of the k-th tie from a ring bar: inwards from the left end for even k, from the right for odd."""
    step = PITCH
    start = x0 + 600 if k % 2 == 0 else x1 - 600
    sign = 1 if k % 2 == 0 else -1
    return [R.snap_down(start + sign * i * step) for i in range((x1 - x0) // (2 * step))]


# TRUNKS. A net whose pins lie in more than one gap, or that taps a pin, gets one met3 trunk over the cells, at the
# x nearest its pins' middle that every pin it taps spans and that keeps clear of the cells' met3, the other
# nets' routing, and the vertical exits yet to be drawn. The trunks of two partner nets are mirror images. A net
# whose vertical exits all reach one gap is joined by its met2 track there alone.

HALF = MET3_PAD // 2
KEEP = HALF + R.M3_SPACE.value


def _tap_span(tap):
    x0, y0, x1, y1 = tap.box
    if tap.layer == "met4":
        return x0 + M4_PAD // 2 + 100, x1 - M4_PAD // 2 - 100
    if tap.layer == "met2":
        return x0 + VIA2_REACH, x1 - VIA2_REACH
    if tap.layer == "met3":
        return x0 + HALF, x1 - HALF
    corner = 300 if tap.bar else 0
    return x0 + corner + M1_PAD[0] // 2, x1 - corner - M1_PAD[0] // 2


def _tap_y(tap):
    if tap.layer == "met4":
        return tap.side
    if tap.bar is not None and tap.top:
        return tap.bar[2][0] + R.M1_VIA_ENCL.value + VIA // 2
    if tap.bar is not None:
        return tap.bar[1][1] - R.M1_VIA_ENCL.value - VIA // 2
    return R.snap_down((tap.box[1] + tap.box[3]) / 2)


def _trunk_blocks(net, taps, ys, places, router, pending, keep_out):
    """Open intervals of x where net's trunk over ys may not stand."""
    y0, y1 = min(ys), max(ys)
    own_pins = [t.box for t in taps if t.layer == "met3"]
    boxes = []
    for p in places:
        for layer in ("met3", "via2"):
            for box in wide_grown(cell_shapes(p).get(layer, [])) if layer == "met3" else cell_shapes(p).get(layer, []):
                if not any(_near(box, pin, 0) for pin in own_pins):
                    boxes.append(box)
    boxes += router.on("met3", net)
    boxes += [box for other, box in pending if other != net]
    if net not in router.partners:
        boxes += keep_out
    out = blocked_x(boxes, y0 - HALF, y1 + HALF, KEEP)
    # a landing on a plate is wider than the trunk
    for tap in taps:
        if tap.layer == "met4":
            y = _tap_y(tap)
            out += blocked_x(boxes, y - STACK_TALL // 2, y + STACK_TALL // 2, STACK_PAD // 2 + R.M3_SPACE.value)
    # where the trunk lands a via on a met1 or met2 pin, its met2 pad keeps clear of the cell's other met2
    for tap in taps:
        if tap.layer == "met4":
            y = _tap_y(tap)
            out += [(b[0] - STACK_PAD // 2 - R.M3_SPACE.value, b[2] + STACK_PAD // 2 + R.M3_SPACE.value)
                    for b in router.on("met3", net)
                    if b[1] < y + STACK_PAD // 2 + R.M3_SPACE.value and b[3] > y - STACK_PAD // 2 - R.M3_SPACE.value]
        if tap.layer in ("met1", "met2"):
            y = _tap_y(tap)
            cell = next(p for p in places if p.name == tap.place.split(".")[0])
            pads = [b for b in cell_shapes(cell).get("met2", [])
                    if not (tap.layer == "met2" and b[1] <= tap.box[1] and b[3] >= tap.box[3])]
            out += [(b[0] - VIA2_REACH - R.M2_SPACE.value, b[2] + VIA2_REACH + R.M2_SPACE.value) for b in pads
                    if b[1] < y + VIA2_PAD // 2 + R.M2_SPACE.value and b[3] > y - VIA2_PAD // 2 - R.M2_SPACE.value]
            out += [(b[0] - VIA2_REACH - R.M2_SPACE.value, b[2] + VIA2_REACH + R.M2_SPACE.value)
                    for b in router.on("met2", net)
                    if b[1] < y + VIA2_PAD // 2 + R.M2_SPACE.value and b[3] > y - VIA2_PAD // 2 - R.M2_SPACE.value]
    return out


def trunk_x(net, taps, ys, prefer, core, places, router, pending, keep_out, mate=None):
    """The trunk's x for net, and for its partner mate (taps, ys) at -x where given, or None."""
    lo, hi = core
    for tap in taps:
        a, b = _tap_span(tap)
        lo, hi = max(lo, a), min(hi, b)
    blocks = _trunk_blocks(net, taps, ys, places, router, pending, keep_out)
    if mate is not None:
        mate_net, mate_taps, mate_ys = mate
        for tap in mate_taps:
            a, b = _tap_span(tap)
            lo, hi = max(lo, -b), min(hi, -a)
        blocks += [(-b, -a) for a, b in _trunk_blocks(mate_net, mate_taps, mate_ys, places, router, pending,
                                                      keep_out)]
        side = [t.side for t in taps if t.side and t.layer != "met4"]
        if side:
            if side[0] == "left":
                hi = min(hi, -PITCH // 2)
            else:
                lo = max(lo, PITCH // 2)
    if hi < lo:
        return None
    return free_x(lo, hi, blocks, min(max(prefer, lo), hi))


def draw_trunk(net, x, taps, ys, router):
    """The trunk's met3 over ys and its via on every pin it taps."""
    y0, y1 = min(ys), max(ys)
    if y1 - y0 < M3_LONG:
        y1 = y0 + M3_LONG
    router.rect("met3", (x - HALF, y0 - HALF, x + HALF, y1 + HALF), net)
    for tap in taps:
        y = _tap_y(tap)
        if tap.layer == "met4":
            router.via3(x, y, net)
            continue
        if tap.layer == "met3":
            continue
        if tap.bar is not None:
            bar_via(tap.bar[2] if tap.top else tap.bar[1], x, tap.top, router, net)
        elif tap.layer == "met1":
            router.via1(x, y, net, wide=True)
        router.via2(x, y, net)
    return (x, y0 - HALF, y1 + HALF)


def plate_tap(net, plates, ys):
    """A tap on the box of plates, a list of met4 boxes of net, nearest the heights ys, landed a pad inside its
    edge nearest them: its side holds the landing's height."""
    if not plates:
        raise FloorplanError(f"{net} has pins off the grid and no plate to join them to")
    middle = sum(ys) / len(ys)

    def distance(box):
        return 0 if box[1] <= middle <= box[3] else min(abs(middle - box[1]), abs(middle - box[3]))

    box = min(plates, key=lambda b: (distance(b), -(b[2] - b[0])))
    inset = M4_PAD // 2 + 100
    y = min(max(R.snap_down(middle), box[1] + inset), box[3] - inset)
    return Tap(net, "plate", "met4", box, side=R.snap_down(y))


def clusters(taps):
    """The taps of one net in groups that one trunk's x reaches, each as narrow as its members make it."""
    groups = []
    for tap in sorted(taps, key=lambda t: (_tap_span(t)[1] - _tap_span(t)[0], t.place)):
        a, b = _tap_span(tap)
        for group in groups:
            if max(group[0], a) <= min(group[1], b):
                group[0], group[1] = max(group[0], a), min(group[1], b)
                group[2].append(tap)
                break
        else:
            groups.append([a, b, [tap]])
    return [group[2] for group in groups]


def plate_parts(boxes):
    """The boxes of one supply's plates in touching groups, the largest group first."""
    groups = []
    for box in boxes:
        joined = [g for g in groups if any(_near(box, other, 1) for other in g)]
        merged = [box] + [b for g in joined for b in g]
        groups = [g for g in groups if g not in joined] + [merged]
    return sorted(groups, key=lambda g: -sum((b[2] - b[0]) * (b[3] - b[1]) for b in g))
