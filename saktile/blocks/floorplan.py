"""Placement of a sub-cell's cells in bands, and the sub-cell drawn: placed, gridded and routed over its cells.

A sub-cell is a stack of bands, bottom to top. A band holds elements side by side, centred on the sub-cell's
vertical axis, and an element is a column of placed cells, bottom to top. A cell placed mirrored (MY) turns about
its own vertical axis, so that a band of one cell and its mirror image is symmetric about the axis. Bands abut as
their cells allow, with a gap between two only where met2 tracks must run across (saktile.blocks.routing).
"""
from dataclasses import dataclass, field

from laygo2.object.physical import Pin

from saktile.blocks import routing
from saktile.blocks.routing import (PITCH, SUPPLIES, TRACK_MARGIN, FloorplanError, Router, flip_box, mirrored,
                                    parse, pin_boxes, shift)
from saktile.export import as_cell, bbox, layer_bboxes
from saktile.primitives.group import MET3_PAD
from saktile.tech import rules as R
from saktile.tech.grids import placement_grid
from saktile.tech.templates import TAP_BAR_WIDTH, TRACK_WIDTH, add_rect

__all__ = ["FloorplanError", "Place", "Layout", "Router", "mirrored", "parse", "subcell_layout", "clearance",
           "implant_fillers", "net_pins", "PITCH", "SPACE", "TAP_SPACE", "NTAP_PTAP_SPACE"]

SPACE = 2000                # beside a cell side with no ring: nwell.8 between separate thick-oxide wells
TAP_SPACE = max(R.MV_DIFF_SPACE.value, R.MV_DIFF_TAP_SPACE.value)   # between the taps of two rings that abut
NTAP_PTAP_SPACE = R.MV_NTAP_PTAP_SPACE.value
# layers inside a cell's ring that keep their spacing to another cell's across the rings between them
INNER = {"rpm": R.RPM_SPACE.value, "hvntm": R.HVNTM_SPACE.value, "npc": R.NPC_SPACE.value,
         "diff": R.MV_DIFF_SPACE.value, "poly": R.POLY_SPACE.value}
LANDING_LIFT = routing.LANDING_CLEAR + routing.M3_LANDING


@dataclass
class Place:
    """One cell placed in a sub-cell: name is the circuit's instance name, cell the name of the cell it places,
    nets the sub-cell net on each of the cell's ports, exits the way out of each port: a tap (left, right or
    both: its net's trunk lands on the pin where it crosses it, left and right naming the side of the axis for a
    partner net), up or down (met3 to a met2 track in the gap above or below the band), or grid for a port on a
    supply; '@left' or '@right' takes a vertical exit near that end of its pin."""
    name: str
    design: object
    nets: dict
    exits: dict
    flip: bool = False
    cell: str = ""
    centre: int | None = None   # x in the cell's own frame to set on its element's centre line (default: its box's)
    ring: tuple | None = None   # the cell's guard ring as (tap kind, sub-cell net), or None for a cell with none
    size: tuple = ()            # its box in its own frame, flipped as placed
    tap: tuple | None = None    # its ring's tap box in the same frame
    layers: dict = field(default_factory=dict)      # each layer's box in the same frame
    x: int = 0                  # placed origin
    y: int = 0
    box: tuple = ()             # placed bounding box
    shapes: dict | None = None  # its drawn boxes by layer as placed, made on first use


@dataclass
class Layout:
    design: object
    wiring: dict = field(default_factory=dict)      # net: {"met2_um": ..., "via2": ...}
    places: dict = field(default_factory=dict)
    trunks: dict = field(default_factory=dict)      # net: (x, y0, y1)
    plates: dict = field(default_factory=dict)      # supply: [met4 boxes]
    gaps: list = field(default_factory=list)        # height of each gap, bottom to top


def net_pins(layout):
    """Every sub-cell net at each placed cell's pin on it, as (net, layer, box), in the order placed."""
    out = []
    for place in layout.places.values():
        for port, (layer, box) in pin_boxes(place).items():
            if port in place.nets:
                out.append((place.nets[port], layer, box))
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
    box, tap = shift(place.size, x, y), shift(place.tap, x, y)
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
            inset_low = shift(low.size, *low_at)[far] - shift(low.layers[layer], *low_at)[far]
            inset_high = shift(high.layers[layer], *high_at)[near] - shift(high.size, *high_at)[near]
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
            a, b = shift(p.tap, p.x, p.y), shift(q.tap, q.x, q.y)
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
            box_p, box_q = shift(p.size, *at), shift(q.size, *bt)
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


def _place_bands(bands):
    """x of every cell and y within its band; returns each band's height."""
    heights = []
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
                p.y = y
                height = max(height, p.y + p.size[3])
            x += width + (between[e] if e < len(between) else 0)
        heights.append(height)
    return heights


def _check_exits(bands):
    for band in bands:
        for element in band:
            for k, p in enumerate(element):
                for port, way in p.exits.items():
                    kind = parse(way)[0]
                    if kind == "up" and k != len(element) - 1 or kind == "down" and k != 0:
                        raise FloorplanError(f"{p.name}.{port}: {'an' if kind == 'up' else 'a'} {kind} exit from a "
                                             f"cell with another {'above' if kind == 'up' else 'below'} it")


def _gap_nets(bands, partners, extra=()):
    """Each gap's nets in track order, bottom to top, from the vertical exits into it: the nets that come up from
    below first, partner nets side by side on one track. Returns [[(track, net), ...] per gap] and the least
    room that each gap's first track keeps above its lower band (a MiM top plate's landing)."""
    into = [dict() for _ in range(len(bands) + 1)]
    lift = [0] * (len(bands) + 1)
    for b, band in enumerate(bands):
        for element in band:
            for k, p in enumerate(element):
                for port, way in p.exits.items():
                    kind = parse(way)[0]
                    if kind not in ("up", "down"):
                        continue
                    gap = b + 1 if kind == "up" else b
                    into[gap].setdefault(p.nets[port], set()).add(kind)
                    layer = pin_boxes(p).get(port, ("",))[0]
                    if kind == "up" and layer == "met4":
                        lift[gap] = max(lift[gap], LANDING_LIFT)
    for net, gap in extra:
        into[gap].setdefault(net, set()).add("up")
    mate = {a: b for a, b in partners} | {b: a for a, b in partners}
    out = []
    for nets in into:
        order = sorted(nets, key=lambda n: ("down" in nets[n], "up" not in nets[n],
                                            min(n, mate.get(n, n)), n))
        tracks, index, seen = [], 0, {}
        for net in order:
            if mate.get(net) in seen:
                tracks.append((seen[mate[net]], net))
                continue
            seen[net] = index
            tracks.append((index, net))
            index += 1
        out.append(tracks)
    return out, lift


def _joining_gaps(bands, given):
    """The gap where the trunks of each net with more than one cluster of taps meet: the one given as {net: gap},
    the lowest gap of its vertical exits, or else the gap above the highest band that it taps."""
    taps, gaps, band_of = {}, {}, {}
    for b, band in enumerate(bands):
        for element in band:
            for p in element:
                boxes = pin_boxes(p)
                for port, way in p.exits.items():
                    kind = parse(way)[0]
                    net = p.nets[port]
                    if kind in ("left", "right", "both", "tap") and port in boxes:
                        taps.setdefault(net, []).append(routing.Tap(net, p.name, boxes[port][0], boxes[port][1]))
                        band_of[net] = max(band_of.get(net, 0), b)
                    elif kind in ("up", "down"):
                        gaps.setdefault(net, []).append(b + 1 if kind == "up" else b)
    return {net: given[net] if net in given else min(gaps[net]) if net in gaps else band_of[net] + 1
            for net, found in taps.items() if len(routing.clusters(found)) > 1}


def subcell_layout(name, bands, partners=(), ports=(), reports=None, keep_out=(), joins=None):
    """Places, grids and routes a sub-cell. bands lists, bottom to top, the elements of each band left to right, an
    element being a list of Place bottom to top; reports gives each placed cell's report by its cell name (its
    tracks); keep_out names the placed cells that only the trunks of partner nets may cross; joins names the gap
    where a net's trunks meet, as {net: gap}, where the lowest gap of its exits is not the one. Returns a Layout."""
    reports = reports or {}
    router = Router(name, partners)
    design = router.design
    step = R.GRID.value
    places = {}
    for band in bands:
        for element in band:
            for p in element:
                p.size = flip_box(bbox(p.design), p.flip)
                p.layers = {layer: flip_box(box, p.flip) for layer, box in layer_bboxes(p.design).items()}
                p.tap = p.layers.get("tap")
                places[p.name] = p
    _check_exits(bands)
    band_heights = _place_bands(bands)
    joins = _joining_gaps(bands, joins or {})
    gap_nets, lift = _gap_nets(bands, partners, joins.items())

    # GAPS: tracks where vertical exits arrive, else as close as the two bands' cells allow
    gaps = []
    for g in range(len(bands) + 1):
        count = 1 + max([k for k, _ in gap_nets[g]], default=-1)
        need = 0
        if 0 < g < len(bands):
            low = [p for element in bands[g - 1] for p in element]
            high = [p for element in bands[g] for p in element]
            need = _gap(low, [(p.x, p.y) for p in low], band_heights[g - 1], high, [(p.x, p.y) for p in high], 0,
                        True)
        if count:
            need = max(need, 2 * TRACK_MARGIN + lift[g] + (count - 1) * PITCH)
        gaps.append(R.snap_up(need))
    band_y, y = [], gaps[0]
    for index, height in enumerate(band_heights):
        band_y.append(y)
        y += height + gaps[index + 1]
    grid = placement_grid()
    for index, band in enumerate(bands):
        for element in band:
            for p in element:
                p.y += band_y[index]
                bx0, by0, bx1, by1 = p.size
                p.box = (p.x + bx0, p.y + by0, p.x + bx1, p.y + by1)
                p.shapes = None
                if p.x % step or p.y % step:
                    raise FloorplanError(f"{p.name} placed off the grid")
                design.place(as_cell(p.design, p.name, "MY" if p.flip else "R0"), grid, [p.x // step, p.y // step])
    for k, (layer, box) in enumerate(implant_fillers(list(places.values()))):
        add_rect(design, layer, box, f"filler{k}")

    # EXITS, and where each vertical one meets its track
    taps, verticals = [], []
    for b, band in enumerate(bands):
        for element in band:
            for p in element:
                found_taps, found = routing.exits_of(p, router, b)
                taps += found_taps
                verticals += found
    track_y = {}
    for g, tracks in enumerate(gap_nets):
        base = 0 if g == 0 else band_y[g - 1] + band_heights[g - 1]
        for k, net in tracks:
            track_y[(net, g)] = base + TRACK_MARGIN + lift[g] + k * PITCH
    # a vertical exit and its mirror image leave from pins at unequal heights where a cell puts the two nets'
    # tracks one above the other; both then run their met3 from the track to the farther pin
    segments = []
    for ex in verticals:
        ex.track = track_y[(ex.net, ex.gap)]
        mates = [other for other in verticals if ex.net in router.partners and other.gap == ex.gap
                 and other.net == router.partners[ex.net] and abs(other.x + ex.x) < PITCH]
        mate = min(mates, key=lambda other: abs(other.x + ex.x)) if mates else None
        ys = [ex.y] + ([mate.y] if mate is not None and mate.gap == ex.gap else [])
        far = max(ys) if ex.kind == "down" else min(ys)
        half = MET3_PAD // 2
        segments.append((ex.net, (ex.x - half, min(far, ex.track) - half, ex.x + half, max(far, ex.track) + half)))

    # SUPPLY PLATES, whose stacks follow the trunks and fill the columns that they leave
    plates = routing.supply_plates(list(places.values()), reports, router)
    uncovered = routing.supply_stacks(list(places.values()), reports, router, plates, segments, heads=True)

    # TRUNKS, partner pairs first, then the nets with the narrowest taps
    nets = {}
    for tap in taps:
        nets.setdefault(tap.net, ([], []))[0].append(tap)
    for ex in verticals:
        nets.setdefault(ex.net, ([], []))[1].append(ex)
    core_boxes = [p.box for p in places.values()]
    core = (min(b[0] for b in core_boxes), max(b[2] for b in core_boxes))
    blocked_by = [places[n].box for n in keep_out]

    # a supply pin off the grid is routed as a signal is, to the plate of its net nearest its pins; a plate apart
    # from its net's largest is joined to it by a trunk of its own
    for net in SUPPLIES:
        if net in nets:
            net_taps, net_exits = nets[net]
            ys = [routing._tap_y(t) for t in net_taps] + [track_y[(net, ex.gap)] for ex in net_exits]
            net_taps.append(routing.plate_tap(net, plates.get(net, []), ys))
    plate_jobs = []
    for net in SUPPLIES:
        parts = routing.plate_parts(plates.get(net, []))
        for part in parts[1:]:
            near = routing.plate_tap(net, parts[0], [(b[1] + b[3]) / 2 for b in part])
            far = routing.plate_tap(net, part, [near.side])
            if len(routing.clusters([near, far])) > 1:
                raise FloorplanError(f"a plate of {net} at {part[0]} lies beside its net's largest, where no trunk "
                                     f"reaches both: give its pins exits to a gap")
            span = [routing._tap_span(t) for t in (near, far)]
            plate_jobs.append((f"{net}", 100 + len(plate_jobs), [near, far], sorted({near.side, far.side}),
                               (max(a for a, _ in span) + min(b for _, b in span)) / 2))

    # each cluster of taps that one x reaches takes a trunk; where a net has more than one, all reach the track of
    # its joining gap, and the first reaches the tracks of its vertical exits too
    jobs = []           # (net, index, taps, ys, prefer)
    for net, (net_taps, net_exits) in sorted(nets.items()):
        gaps_of = sorted({ex.gap for ex in net_exits})
        groups = routing.clusters(net_taps)
        if not groups and len(gaps_of) < 2:
            continue
        if len(groups) > 1 and net not in joins:
            raise FloorplanError(f"{net}: its taps need {len(groups)} trunks but have no gap to join them in")
        for index, group in enumerate(groups or [[]]):
            ys = [routing._tap_y(t) for t in group]
            if index == 0:
                ys += [track_y[(net, g)] for g in gaps_of]
            if net in joins:
                ys.append(track_y[(net, joins[net])])
            if group:
                spans = [routing._tap_span(t) for t in group]
                prefer = (max(a for a, _ in spans) + min(b for _, b in spans)) / 2
            else:
                xs = sorted(ex.x for ex in net_exits)
                prefer = xs[len(xs) // 2]
            jobs.append((net, index, group, sorted(set(ys)), prefer))

    jobs += plate_jobs

    def width(job):
        spans = [routing._tap_span(t) for t in job[2]]
        return min(b for _, b in spans) - max(a for a, _ in spans) if spans else core[1] - core[0]

    trunks = {}         # net: [(x, y0, y1), ...]
    done = set()
    for job in sorted(jobs, key=lambda j: (j[0] not in router.partners, width(j), j[0], j[1])):
        net, index, group, ys, prefer = job
        if (net, index) in done:
            continue
        mate_net = router.partners.get(net)
        mate_job = next((j for j in jobs if j[0] == mate_net and j[1] == index), None)
        mate = (mate_net, mate_job[2], mate_job[3]) if mate_job else None
        if mate is not None:
            # partner trunks span the heights of both, so that the two nets get the same wire
            ys = sorted(set(ys) | set(mate[2]))
            mate = (mate[0], mate[1], ys)
            mate_job = mate_job[:3] + (ys,) + mate_job[4:]
        x = routing.trunk_x(net, group, ys, prefer, core, list(places.values()), router, segments, blocked_by, mate)
        if x is None:
            spans = [(t.place, routing._tap_span(t)) for t in group]
            raise FloorplanError(f"no room for the trunk of {net}" + (f" mirrored with {mate_net}" if mate else "") +
                                 f" over {ys[0]}..{ys[-1]} within {spans}")
        trunks.setdefault(net, []).append(routing.draw_trunk(net, x, group, ys, router))
        done.add((net, index))
        if mate is not None:
            trunks.setdefault(mate_net, []).append(routing.draw_trunk(mate_net, -x, mate_job[2], mate_job[3], router))
            done.add((mate_net, index))

    uncovered += routing.supply_stacks(list(places.values()), reports, router, plates, segments)
    if uncovered:
        raise FloorplanError("supply pins under no plate of their net: " +
                             ", ".join(f"{place}.{port} ({net})" for net, place, port in uncovered))

    # TRACKS in the gaps, and the vertical exits down or up to them; exits of one net that meet its track less
    # than a pitch apart from a trunk or from each other share one via2, their met3 joined along the track
    landed = {}
    for (net, g), y_track in track_y.items():
        xs = [ex.x for ex in verticals if ex.net == net and ex.gap == g]
        reaching = [t for t in trunks.get(net, []) if t[1] <= y_track <= t[2]]
        for x, _, _ in reaching:
            xs.append(x)
            router.via2(x, y_track, net)
            landed.setdefault((net, y_track), []).append(x)
        if len(xs) > 1 or reaching:
            reach = routing.VIA2_REACH
            router.rect("met2", (min(xs) - reach, y_track - TRACK_WIDTH // 2, max(xs) + reach,
                                 y_track + TRACK_WIDTH // 2), net)
    for ex, (net, box) in zip(verticals, segments):
        router.rect("met3", box, net)
        near = [x for x in landed.get((net, ex.track), []) if abs(x - ex.x) < PITCH]
        if near:
            half = MET3_PAD // 2
            router.rect("met3", (min(near[0], ex.x) - half, ex.track - half, max(near[0], ex.x) + half,
                                 ex.track + half), net)
            continue
        router.via2(ex.x, ex.track, net)
        landed.setdefault((net, ex.track), []).append(ex.x)
    router.check_shorts()

    # PORTS: a supply on its largest plate, any other net on its trunk, its track or its exit
    for net in ports:
        if net in SUPPLIES:
            if not plates.get(net):
                raise FloorplanError(f"port {net} has no plate")
            box = max(plates[net], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            design.append(Pin(xy=[list(box[:2]), list(box[2:])], layer=["met4", "pin"], netname=net, name=net))
            continue
        if net in trunks:
            x, y0, y1 = trunks[net][0]
            box = (x - MET3_PAD // 2, y0, x + MET3_PAD // 2, y1)
            layer = "met3"
        else:
            own = [box for n, box in segments if n == net]
            if not own:
                raise FloorplanError(f"port {net} reaches no trunk, track or exit")
            box, layer = own[0], "met3"
        design.append(Pin(xy=[list(box[:2]), list(box[2:])], layer=[layer, "pin"], netname=net, name=net))
    return Layout(design=design, wiring={n: router.wiring[n] for n in sorted(router.wiring)}, places=places,
                  trunks=trunks, plates=plates, gaps=gaps)
