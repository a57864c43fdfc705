import itertools

import pytest

from saktile.blocks import amplifier_layout
from saktile.blocks.floorplan import (NTAP_PTAP_SPACE, SPACE, TAP_SPACE, Place, implant_fillers, mirrored,
                                     subcell_layout)
from saktile.blocks.routing import (M3_LONG, PITCH, VIA2_REACH, FloorplanError, Router, Tap, _spread, clusters,
                                    free_x, plate_parts, shift)
from saktile.primitives.array import unit_array
from saktile.primitives.capacitor import capacitor
from saktile.primitives.group import MET3_PAD
from saktile.primitives.resistor import resistor
from saktile.tech import rules as R
from saktile.tech.templates import TAP_BAR_WIDTH


# MIRRORED EXITS

def test_a_mirror_image_swaps_sides_and_ends_and_keeps_vertical_and_grid_exits():
    exits = {"d": "left", "g": "right", "s": "up@left", "b": "down@right", "t": "left@top", "x": "up", "y": "both",
             "z": "grid"}
    assert mirrored(exits) == {"d": "right", "g": "left", "s": "up@right", "b": "down@left", "t": "right@top",
                               "x": "up", "y": "both", "z": "grid"}
    assert mirrored(mirrored(exits)) == exits


# SPREAD OF VERTICAL EXITS FROM HEADS

@pytest.mark.parametrize("xs", [[0, 100], [100, 0]])
def test_heads_closer_than_a_pitch_move_apart_about_their_middle_in_either_order(xs):
    spread = _spread(xs)
    assert abs(spread[0] - spread[1]) == PITCH
    assert (spread[0] < spread[1]) == (xs[0] < xs[1])
    # the middle stays within a grid step of the heads' middle
    assert abs((spread[0] + spread[1]) / 2 - 50) <= R.GRID.value


def test_heads_a_pitch_apart_or_more_stay_where_they_are():
    assert _spread([0, PITCH, 5 * PITCH]) == {0: 0, 1: PITCH, 2: 5 * PITCH}


# SHORT CHECK OF THE ROUTING

ROUTED_LAYERS = ["met1", "met2", "met3", "met4", "via", "via2", "via3"]
LAYER_SPACE = {"met1": R.M1_SPACE.value, "met2": R.M2_SPACE.value, "met3": R.M3_SPACE.value,
               "met4": R.M4_SPACE.value, "via": R.VIA_SPACE.value, "via2": R.VIA2_SPACE.value,
               "via3": R.VIA3_SPACE.value}


def router_with(*shapes):
    router = Router("probe", [])
    for layer, box, net in shapes:
        router.rect(layer, box, net)
    return router


def apart(gap, across):
    """Two boxes of nets a and b, gap apart, b above a or, across, to its right."""
    a = (0, 0, 1000, 300)
    b = (1000 + gap, 0, 2000 + gap, 300) if across else (0, 300 + gap, 1000, 600 + gap)
    return (a, "a"), (b, "b")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("across", [False, True], ids=["above", "beside"])
@pytest.mark.parametrize("layer", ROUTED_LAYERS)
def test_routing_of_two_nets_at_the_layers_space_passes_and_just_closer_fails(order, across, layer):
    space = LAYER_SPACE[layer]
    at_space = [(layer, box, net) for box, net in apart(space, across)]
    closer = [(layer, box, net) for box, net in apart(space - 5, across)]
    router_with(*at_space[::order]).check_shorts()
    with pytest.raises(FloorplanError, match=f"{layer}: "):
        router_with(*closer[::order]).check_shorts()


@pytest.mark.parametrize("layer", ROUTED_LAYERS)
def test_routing_shapes_of_one_net_may_overlap_and_other_layers_may_cross(layer):
    other = "met1" if layer != "met1" else "met2"
    router_with((layer, (0, 0, 1000, 300), "a"), (layer, (500, 0, 2000, 300), "a"),
                (other, (0, 0, 300, 3000), "b")).check_shorts()


# FREE COLUMNS

def test_the_free_x_nearest_the_preferred_one_is_on_the_grid():
    assert free_x(0, 10000, [], 4321) == 4320


@pytest.mark.parametrize("prefer, expected", [(2500, 3000), (1500, 1000), (500, 500)])
def test_a_blocked_x_moves_to_the_nearer_end_of_its_interval_which_is_free(prefer, expected):
    assert free_x(0, 10000, [(1000, 3000)], prefer) == expected


def test_an_x_where_two_blocked_intervals_meet_is_free():
    assert free_x(0, 10000, [(1000, 2000), (2000, 3000)], 2100) == 2000


def test_no_free_x_gives_none():
    assert free_x(0, 10000, [(-100, 6000), (5000, 10100)], 5000) is None
    assert free_x(0, 10000, [(5000, 10100), (-100, 6000)], 5000) is None


@pytest.mark.parametrize("prefer", [1800, 2600, 5900, 7500])
def test_blocked_intervals_in_either_order_give_the_same_x(prefer):
    blocked = [(1000, 3000), (2500, 6000), (7000, 8000)]
    assert free_x(0, 10000, blocked, prefer) == free_x(0, 10000, blocked[::-1], prefer)


# CLUSTERS OF TAPS

def tap_over(name, x0, x1):
    """A met2 tap whose span, where its via2's pad fits, runs from x0 to x1."""
    return Tap("n", name, "met2", (x0 - VIA2_REACH, 0, x1 + VIA2_REACH, 260))


def grouped(taps):
    return sorted(sorted(t.place for t in group) for group in clusters(taps))


@pytest.mark.parametrize("order", [1, -1])
def test_taps_whose_spans_overlap_share_a_cluster_and_disjoint_ones_do_not(order):
    taps = [tap_over("a", 0, 2000), tap_over("b", 1500, 4000), tap_over("c", 5000, 6000)][::order]
    assert grouped(taps) == [["a", "b"], ["c"]]


@pytest.mark.parametrize("order", [1, -1])
def test_taps_whose_spans_meet_at_one_x_share_a_cluster(order):
    assert grouped([tap_over("a", 0, 2000), tap_over("b", 2000, 4000)][::order]) == [["a", "b"]]


# PLATE PARTS

@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_touching_plates_are_one_part_whichever_order_they_come_in(order):
    boxes = [(0, 0, 1000, 1000), (1000, 0, 2000, 1000), (2000, 500, 3000, 1500)]
    parts = plate_parts([boxes[k] for k in order])
    assert len(parts) == 1 and sorted(parts[0]) == sorted(boxes)


# a plate apart, larger than either box of the touching pair, and smaller or larger than the two together
@pytest.mark.parametrize("apart, first", [((2010, 0, 3500, 1000), "pair"), ((2010, 0, 4500, 1000), "apart")])
@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_plates_apart_are_two_parts_the_largest_first(order, apart, first):
    pair = [(0, 0, 1000, 1000), (1000, 0, 2000, 1000)]
    boxes = pair + [apart]
    parts = [sorted(part) for part in plate_parts([boxes[k] for k in order])]
    assert parts == ([pair, [apart]] if first == "pair" else [[apart], pair])


# SUB-CELLS

@pytest.fixture(scope="module")
def unit():
    design, _, report = unit_array("n", 4, 1, 2, name="probe_unit")
    return design, report


def routed(layout, layer, net):
    """The routing's boxes of one net on one layer."""
    out = []
    for name, rect in layout.design.rects.items():
        if name.startswith(f"{layer}_r") and name.endswith(f"_{net}"):
            (x0, y0), (x1, y1) = rect.xy.tolist()
            out.append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    return out


def place(unit, name, exits, flip=False):
    design = unit[0]
    return Place(name=name, design=design, nets={"d": f"{name}_d", "g": "g", "s": "vss", "b": "vss"}, exits=exits,
                 flip=flip, cell=design.cellname, ring=("p", "vss"))


def laid_out(unit, bands, **more):
    return subcell_layout("probe", bands, reports={unit[0].cellname: unit[1]}, **more)


ON_GRID = {"d": "left", "g": "left", "s": "grid", "b": "grid"}


def test_a_mirrored_band_gives_its_partner_nets_mirrored_trunks_and_equal_wiring(unit):
    left = place(unit, "ml", ON_GRID)
    right = place(unit, "mr", mirrored(ON_GRID), flip=True)
    layout = laid_out(unit, [[[left], [right]]], partners=[("ml_d", "mr_d")], ports=["g"])
    [(x, y0, y1)] = layout.trunks["ml_d"]
    assert x < 0
    assert layout.trunks["mr_d"] == [(-x, y0, y1)]
    assert layout.wiring["ml_d"] == layout.wiring["mr_d"]
    assert left.box[0] == -right.box[2] and left.box[2] == -right.box[0]


def test_a_band_on_the_grid_gets_a_plate_stacks_on_its_source_track_and_a_met4_port(unit):
    cell = place(unit, "m", ON_GRID)
    layout = laid_out(unit, [[[cell]]], ports=["vss"])
    [plate] = layout.plates["vss"]
    assert plate[0] <= cell.box[0] and plate[2] >= cell.box[2]
    assert plate[1] <= cell.box[1] and plate[3] >= cell.box[3]
    [source] = [shift(box, cell.x, cell.y) for port, *box in unit[1]["tracks"] if port == "s"]
    on_track = [b for b in routed(layout, "via3", "vss")
                if source[0] <= b[0] and b[2] <= source[2] and source[1] <= (b[1] + b[3]) / 2 <= source[3]]
    assert on_track
    [pin] = [p for p in layout.design.pins.values() if p.netname == "vss"]
    assert pin.layer[0] == "met4"
    assert tuple(int(v) for v in pin.xy.flatten()) == plate


def test_a_supply_port_off_the_grid_reaches_the_plate_by_a_trunk(unit):
    cell = place(unit, "m", {"d": "left", "g": "left", "s": "grid", "b": "left"})
    layout = laid_out(unit, [[[cell]]])
    [plate] = layout.plates["vss"]
    [(x, _, _)] = layout.trunks["vss"]
    landed = [b for b in routed(layout, "via3", "vss") if (b[0] + b[2]) // 2 == x]
    assert landed and all(plate[1] <= b[1] and b[3] <= plate[3] for b in landed)
    assert any((b[0] + b[2]) // 2 == x for b in routed(layout, "via", "vss"))


@pytest.mark.parametrize("exits, message", [
    ({"d": "grid", "g": "left", "s": "grid", "b": "grid"}, "m.d: only a supply takes the grid, not m_d"),
    ({"d": "sideways", "g": "left", "s": "grid", "b": "grid"}, "exit 'sideways' is not a tap, up, down or grid"),
])
def test_a_grid_exit_off_a_supply_or_an_unknown_exit_is_refused(unit, exits, message):
    with pytest.raises(FloorplanError, match=message):
        laid_out(unit, [[[place(unit, "m", exits)]]])


@pytest.mark.parametrize("lower_d, upper_d, message", [
    ("up", "left", "lo.d: an up exit from a cell with another above it"),
    ("left", "down", "hi.d: a down exit from a cell with another below it"),
])
def test_a_vertical_exit_over_another_cell_is_refused(unit, lower_d, upper_d, message):
    lower = place(unit, "lo", ON_GRID | {"d": lower_d})
    upper = place(unit, "hi", ON_GRID | {"d": upper_d})
    with pytest.raises(FloorplanError, match=message):
        laid_out(unit, [[[lower, upper]]])


def test_a_port_that_reaches_no_trunk_track_or_exit_is_refused(unit):
    with pytest.raises(FloorplanError, match="port vocm reaches no trunk, track or exit"):
        laid_out(unit, [[[place(unit, "m", ON_GRID)]]], ports=["vocm"])


# WIRING REPORT at one point, worked out from the tap rule: one unit cell whose drain track its trunk taps

def test_a_tapped_tracks_wire_is_one_via2_and_a_trunk_of_the_least_length(unit):
    layout = laid_out(unit, [[[place(unit, "m", ON_GRID)]]])
    # a trunk that holds only that via, stretched to met3.6's least length and capped by half a pad at each end
    assert layout.wiring["m_d"] == {"met3_um": round((M3_LONG + MET3_PAD) / 1000, 4), "via2": 1}


def test_a_nets_wiring_adds_the_cells_wiring_on_its_ports_and_leaves_their_inner_nets_out():
    from types import SimpleNamespace as NS
    inner = NS(name="inner", ports=["a", "b"])
    circuit = NS(instances=[NS(cell=inner, nets=["x", "y"]), NS(cell=inner, nets=["y", "z"])])
    cells = NS(reports={"inner": {"wiring": {"a": {"met2_um": 1.5, "via1": 2}, "b": {"met3_um": 0.25},
                                             "hidden": {"met2_um": 9.0}}}})
    routing = {"y": {"met2_um": 1.0}, "w": {"via2": 1}}
    assert amplifier_layout.net_wiring(cells, circuit, routing) == {
        "w": {"via2": 1},
        "x": {"met2_um": 1.5, "via1": 2},
        "y": {"met2_um": 2.5, "met3_um": 0.25, "via1": 2},
        "z": {"met3_um": 0.25},
    }


# FLOORPLAN ESTIMATE at one point, worked out from the rule in the module's comment

def test_the_estimate_abuts_the_sub_cells_in_the_plans_rows_inside_the_ring():
    size = {"stage1": (100, 50), "cmfb1": (60, 20), "stage2_half": (40, 90), "cmfb2": (50, 30), "bias": (300, 40)}
    reports = {c: {"width_um": w, "height_um": h, "area_um2": w * h, "device_area_um2": 1.0, "cells_um2": 2.0}
               for c, (w, h) in size.items()}
    e = amplifier_layout.estimate(reports)
    # rows: the halves and stage1, 180 um and two 2 um abutments, 90 high; then 60 + 50 + 300 and two
    # abutments, 40 high; the second row is the wider; a 2 um abutment between the rows and a 1.5 um ring each side
    assert e["width_um"] == pytest.approx(414 + 3)
    assert e["height_um"] == pytest.approx(90 + 40 + 2 + 3)
    assert e["area_um2"] == 417 * 135
    assert e["subcells_um2"] == 2 * 3600 + 5000 + 1200 + 1500 + 12000
    tiled = (26900 ** 0.5 + 3) ** 2
    assert e["tiled_um2"] == round(tiled)
    assert e["top_over_subcells"] == round(417 * 135 / tiled, 3)
    assert e["cells_um2"] == 12 and e["device_area_um2"] == 6


# ABUTMENT

def cell_place(name, design, kind, net):
    exits = {"d": "left", "g": "left", "s": "left", "b": "grid" if net in ("vdd", "vss") else "left"}
    ports = {"d": f"{name}_d", "g": "g", "s": "s", "b": net}
    return Place(name=name, design=design, nets=ports, exits=exits, ring=(kind, net))


def laid_side_by_side(left, right):
    right.exits = mirrored(right.exits)
    layout = subcell_layout("probe", [[[left], [right]]])
    return layout.places[left.name], layout.places[right.name]


def taps(place):
    return shift(place.tap, place.x, place.y)


def test_two_wells_of_one_net_with_equal_sides_share_the_bar_between_them():
    unit = unit_array("p", 4, 1, 2, name="probe_p")[0]
    left, right = laid_side_by_side(cell_place("a", unit, "n", "vdd"), cell_place("b", unit, "n", "vdd"))
    a, b = taps(left), taps(right)
    assert b[0] == a[2] - TAP_BAR_WIDTH
    assert (a[1], a[3]) == (b[1], b[3])


def test_two_n_groups_with_equal_sides_share_no_bar_since_their_hvntm_would_come_too_close():
    unit = unit_array("n", 4, 1, 2, name="probe_two")[0]
    left, right = laid_side_by_side(cell_place("a", unit, "p", "vss"), cell_place("b", unit, "p", "vss"))
    assert taps(right)[0] - taps(left)[2] == TAP_SPACE
    hvntm_left, hvntm_right = (shift(p.layers["hvntm"], p.x, p.y) for p in (left, right))
    assert hvntm_right[0] - hvntm_left[2] >= R.HVNTM_SPACE.value


@pytest.mark.parametrize("order", [1, -1])
def test_rings_of_one_net_with_unequal_sides_keep_their_taps_apart_and_fill_the_implant(order):
    short = unit_array("n", 4, 1, 2, name="probe_short")[0]
    tall = unit_array("n", 4, 1, 4, rows=2, name="probe_tall")[0]
    pair = [cell_place("a", short, "p", "vss"), cell_place("b", tall, "p", "vss")][::order]
    left, right = laid_side_by_side(*pair)
    assert taps(right)[0] - taps(left)[2] == TAP_SPACE
    fillers = implant_fillers([left, right])
    assert [layer for layer, _ in fillers] == ["psdm"]
    box = fillers[0][1]
    assert (box[0], box[2]) == (taps(left)[2], taps(right)[0])


def test_rings_of_two_nets_of_one_kind_keep_apart_as_taps_do():
    unit = unit_array("n", 4, 1, 2, name="probe_two")[0]
    left, right = laid_side_by_side(cell_place("a", unit, "p", "vss"), cell_place("b", unit, "p", "other"))
    assert taps(right)[0] - taps(left)[2] == TAP_SPACE
    assert implant_fillers([left, right]) == []


def test_n_wells_on_two_nets_keep_nwell_8_apart():
    unit = unit_array("p", 4, 1, 2, name="probe_p")[0]
    left, right = laid_side_by_side(cell_place("a", unit, "n", "vdd"), cell_place("b", unit, "n", "tail"))
    assert right.box[0] - left.box[2] == R.HV_NWELL_SPACE.value


@pytest.mark.parametrize("order", [1, -1])
def test_an_n_well_beside_a_p_tap_ring_keeps_both_markers_apart_and_the_taps_beyond_diff_tap_20(order):
    n_unit = unit_array("n", 4, 1, 2, name="probe_n")[0]
    p_unit = unit_array("p", 4, 1, 2, name="probe_p")[0]
    pair = [cell_place("a", n_unit, "p", "vss"), cell_place("b", p_unit, "n", "vdd")][::order]
    left, right = laid_side_by_side(*pair)
    assert right.box[0] - left.box[2] == R.HVI_SPACE.value
    assert taps(right)[0] - taps(left)[2] >= NTAP_PTAP_SPACE


def test_a_cell_side_with_no_ring_keeps_the_plain_space():
    mim = capacitor(4, 4, 1, name="probe_mim")[0]
    unit = unit_array("n", 4, 1, 2, name="probe_two")[0]
    left = Place(name="c", design=mim, nets={"top": "t", "bot": "u"}, exits={"top": "up", "bot": "left"})
    left, right = laid_side_by_side(left, cell_place("b", unit, "p", "vss"))
    assert right.box[0] - left.box[2] == SPACE


def test_resistors_that_abut_keep_their_rpm_apart():
    strips = resistor(0.35, 5, 2, name="probe_res")[0]
    exits = {"r0": "down", "r1": "down", "b": "grid"}
    left = Place(name="r1", design=strips, nets={"r0": "x", "r1": "y", "b": "vss"}, exits=exits, ring=("p", "vss"))
    right = Place(name="r2", design=strips, nets={"r0": "z", "r1": "w", "b": "vss"}, exits=exits, flip=True,
                  ring=("p", "vss"))
    left, right = laid_side_by_side(left, right)
    rpm_left = shift(left.layers["rpm"], left.x, left.y)
    rpm_right = shift(right.layers["rpm"], right.x, right.y)
    assert rpm_right[0] - rpm_left[2] >= R.RPM_SPACE.value


def test_cells_stacked_at_their_rings_tie_both_rings_to_the_grid_without_a_short():
    unit = unit_array("n", 4, 1, 2, name="probe_two")[0]
    wide = unit_array("n", 4, 1, 4, name="probe_wide")[0]
    lower, upper = cell_place("lo", wide, "p", "vss"), cell_place("hi", unit, "p", "vss")
    layout = subcell_layout("probe", [[[lower, upper]]])
    assert layout.places["hi"].box[1] < layout.places["lo"].box[3]
    stacks = routed(layout, "via3", "vss")
    for p in layout.places.values():
        assert any(p.box[0] < b[0] and b[2] < p.box[2] and p.box[1] < b[1] and b[3] < p.box[3] for b in stacks)
