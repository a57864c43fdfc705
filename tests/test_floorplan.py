import pytest

from saktile.blocks import amplifier_layout
from saktile.blocks.floorplan import (NTAP_PTAP_SPACE, PITCH, SPACE, TAP_SPACE, FloorplanError, Place, Router, _shift,
                                     _spread, implant_fillers, mirrored, subcell_layout)
from saktile.primitives.array import unit_array
from saktile.primitives.capacitor import capacitor
from saktile.primitives.resistor import resistor
from saktile.tech import rules as R
from saktile.tech.templates import TAP_BAR_WIDTH


# MIRRORED EXITS

def test_a_mirror_image_swaps_sides_ends_and_channels_and_keeps_vertical_exits():
    exits = {"d": "left", "g": "right", "s": "up@left", "b": "down@right>left", "x": "up>right", "y": "down"}
    assert mirrored(exits) == {"d": "right", "g": "left", "s": "up@right", "b": "down@left>right", "x": "up>left",
                               "y": "down"}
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

def router_with(*shapes):
    router = Router("probe", [])
    for layer, box, net in shapes:
        router.rect(layer, box, net)
    return router


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("layer, space", [("met2", R.M2_SPACE.value), ("met3", R.M3_SPACE.value)])
def test_routing_of_two_nets_at_the_layers_space_passes_and_just_closer_fails(order, layer, space):
    a = (layer, (0, 0, 1000, 300), "a")
    at_space = (layer, (0, 300 + space, 1000, 600 + space), "b")
    closer = (layer, (0, 300 + space - 5, 1000, 600 + space), "b")
    router_with(*[a, at_space][::order]).check_shorts()
    with pytest.raises(FloorplanError, match=f"{layer}: "):
        router_with(*[a, closer][::order]).check_shorts()


def test_routing_shapes_of_one_net_may_overlap_and_other_layers_may_cross():
    router_with(("met2", (0, 0, 1000, 300), "a"), ("met2", (500, 0, 2000, 300), "a"),
                ("met3", (0, 0, 300, 3000), "b")).check_shorts()


# PLACEMENT RULES

@pytest.fixture(scope="module")
def unit():
    return unit_array("n", 4, 1, 1, name="probe_unit")[0]


def place(unit, name, exits, flip=False):
    return Place(name=name, design=unit, nets={"d": f"{name}_d", "g": "g", "s": "s", "b": "b"}, exits=exits,
                 flip=flip)


ALL_LEFT = {"d": "left", "g": "left", "s": "left", "b": "left"}


def test_a_mirrored_band_routes_its_partner_nets_alike(unit):
    left = place(unit, "ml", ALL_LEFT)
    right = place(unit, "mr", mirrored(ALL_LEFT), flip=True)
    layout = subcell_layout("probe", [[[left], [right]]], partners=[("ml_d", "mr_d")], ports=["g"])
    assert layout.wiring["ml_d"] == layout.wiring["mr_d"]
    assert left.box[0] == -right.box[2] and left.box[2] == -right.box[0]


@pytest.mark.parametrize("exits, message", [
    ({"d": "right", "g": "left", "s": "left", "b": "left"}, "a right exit from an element with a neighbour"),
    ({"d": "sideways", "g": "left", "s": "left", "b": "left"}, "is not left, right, up or down"),
])
def test_an_exit_that_would_cross_a_neighbour_or_is_unknown_is_refused(unit, exits, message):
    bands = [[[place(unit, "ml", exits)], [place(unit, "mr", mirrored(ALL_LEFT), flip=True)]]]
    with pytest.raises(FloorplanError, match=message):
        subcell_layout("probe", bands)


def test_an_up_exit_under_another_cell_is_refused(unit):
    lower = place(unit, "lo", {"d": "up", "g": "left", "s": "left", "b": "left"})
    upper = place(unit, "hi", ALL_LEFT)
    with pytest.raises(FloorplanError, match="an up exit from a cell with another above"):
        subcell_layout("probe", [[[lower, upper]]])


def test_a_port_that_reaches_no_channel_is_refused(unit):
    with pytest.raises(FloorplanError, match="port vocm reaches no channel"):
        subcell_layout("probe", [[[place(unit, "m", ALL_LEFT)]]], ports=["vocm"])


# FLOORPLAN ESTIMATE at one point, worked out from the rule in the module's comment

def test_the_estimate_adds_channels_and_ring_as_the_plan_lays_out_the_sub_cells():
    size = {"stage1": (100, 50), "cmfb1": (60, 20), "stage2_half": (40, 90), "cmfb2": (50, 30), "bias": (300, 40)}
    reports = {c: {"width_um": w, "height_um": h, "area_um2": w * h, "device_area_um2": 1.0, "cells_um2": 2.0}
               for c, (w, h) in size.items()}
    e = amplifier_layout.estimate(reports)
    channel = 15 * 0.63 + 2 * 1.0           # 15 top-level nets at the 0.63 um pitch, 1 um margins: 11.45 um
    assert e["channel_um"] == pytest.approx(channel)
    # rows: halves and stage1, 180 um and two channels, 90 high; then 60 + 50 + 300 and two channels, 40 high;
    # the second row is the wider
    assert e["width_um"] == pytest.approx(410 + 2 * channel + 10)
    assert e["height_um"] == pytest.approx(90 + 40 + channel + 10)
    assert e["area_um2"] == round(e["width_um"] * e["height_um"])
    tiles = sum((w + channel) * (h + channel) for w, h in
                [size["stage2_half"]] * 2 + [size[c] for c in ("stage1", "cmfb1", "cmfb2", "bias")])
    assert e["tiled_um2"] == round((tiles ** 0.5 + 10) ** 2)
    assert e["subcells_um2"] == 2 * 3600 + 5000 + 1200 + 1500 + 12000
    assert e["cells_um2"] == 12 and e["device_area_um2"] == 6


def test_a_down_exit_that_names_its_channel_is_still_refused_over_another_cell(unit):
    lower = place(unit, "lo", ALL_LEFT)
    upper = place(unit, "hi", {"d": "down>right", "g": "left", "s": "left", "b": "left"})
    with pytest.raises(FloorplanError, match="a down exit from a cell with another below"):
        subcell_layout("probe", [[[lower, upper]]])


# WIRING REPORT at one point, worked out from the exit rule: one unit cell whose drain leaves to the left

def test_a_left_exits_wire_is_its_run_to_the_trunk_and_a_trunk_of_the_least_length(unit):
    from saktile.blocks.floorplan import M3_LONG, MET3_PAD
    from saktile.export import pins
    cell = place(unit, "m", ALL_LEFT)
    layout = subcell_layout("probe", [[[cell]]])
    d_pin = [p for p in pins(unit) if p[0] == "d"][0]
    pin_left = cell.x + d_pin[2]                       # the cell is drawn as is, so its pin's left end moves by x
    trunk_x = layout.trunks[("m_d", "left")][0]
    # the run from the trunk's centre to the pin's end, one via2, and a trunk that holds only that via, stretched
    # to met3.6's least length and capped by half a pad at each end
    assert layout.wiring["m_d"] == {"met2_um": round((pin_left - trunk_x) / 1000, 4), "via2": 1,
                                    "met3_um": round((M3_LONG + MET3_PAD) / 1000, 4)}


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


# ABUTMENT

def cell_place(name, design, kind, net, exits=ALL_LEFT):
    ports = {"d": f"{name}_d", "g": "g", "s": "s", "b": net}
    return Place(name=name, design=design, nets=ports, exits=exits, ring=(kind, net))


def laid_side_by_side(left, right):
    right.exits = mirrored(right.exits)
    layout = subcell_layout("probe", [[[left], [right]]])
    return layout.places[left.name], layout.places[right.name]


def taps(place):
    return _shift(place.tap, place.x, place.y)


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
    hvntm_left, hvntm_right = (_shift(p.layers["hvntm"], p.x, p.y) for p in (left, right))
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
    exits = {"r0": "down", "r1": "down", "b": "down"}
    left = Place(name="r1", design=strips, nets={"r0": "x", "r1": "y", "b": "vss"}, exits=exits, ring=("p", "vss"))
    right = Place(name="r2", design=strips, nets={"r0": "z", "r1": "w", "b": "vss"}, exits=exits, flip=True,
                  ring=("p", "vss"))
    left, right = laid_side_by_side(left, right)
    rpm_left = _shift(left.layers["rpm"], left.x, left.y)
    rpm_right = _shift(right.layers["rpm"], right.x, right.y)
    assert rpm_right[0] - rpm_left[2] >= R.RPM_SPACE.value


def test_a_both_exit_reaches_both_channels():
    unit = unit_array("n", 4, 1, 2, name="probe_two")[0]
    place = cell_place("m", unit, "p", "vss", {"d": "both", "g": "left", "s": "right", "b": "both"})
    layout = subcell_layout("probe", [[[place]]])
    assert {side for net, side in layout.trunks if net == "m_d"} == {"left", "right"}
    assert {side for net, side in layout.trunks if net == "vss"} == {"left", "right"}


def test_cells_stacked_at_their_rings_route_their_ring_exits_without_a_short():
    # each ring leaves from low on its side bar, so that neither via's pad reaches the cell that abuts below
    unit = unit_array("n", 4, 1, 2, name="probe_two")[0]
    wide = unit_array("n", 4, 1, 4, name="probe_wide")[0]
    lower, upper = cell_place("lo", wide, "p", "vss"), cell_place("hi", unit, "p", "vss")
    layout = subcell_layout("probe", [[[lower, upper]]])
    assert layout.places["hi"].box[1] < layout.places["lo"].box[3]
