import re

import pytest

from saktile.blocks import amplifier as block
from saktile.primitives.array import unit_array
from saktile.primitives.family import FamilyMember, family
from saktile.primitives.interleave import family_pattern, pair_pattern, share, spread
from saktile.tech.templates import ParameterError


def centroid(rows, letter):
    places = [(i, j) for i, row in enumerate(rows) for j, ch in enumerate(row) if ch == letter]
    return sum(j for _, j in places) / len(places), sum(i for i, _ in places) / len(places)


# PATTERNS

def test_shares_differ_by_one_at_most_and_the_first_take_the_extra():
    assert share(23, 3) == [8, 8, 7]
    assert share(6, 3) == [2, 2, 2]


def test_the_input_pair_of_the_first_drawing_comes_back_from_its_unit_counts():
    assert pair_pattern(48, 4) == ("ABBA" * 6, "BAAB" * 6) * 2
    assert pair_pattern(3, 1) == ("ABBAAB",)
    assert pair_pattern(1, 1) == ("AB",)


@pytest.mark.parametrize("units, rows", [(2, 1), (4, 1), (72, 6), (5, 2), (13, 3)])
def test_a_pair_of_any_count_holds_that_many_units_a_side(units, rows):
    pattern = pair_pattern(units, rows)
    assert len(pattern) == rows
    assert sum(r.count("A") for r in pattern) == sum(r.count("B") for r in pattern) == units


def test_a_pair_refuses_more_rows_than_units():
    with pytest.raises(ParameterError, match="rows = 3 is more than the 2 units a side"):
        pair_pattern(2, 3)


def test_spread_keeps_each_letter_near_its_even_share():
    sequence = spread({"T": 10, "P": 7, "N": 7})
    assert len(sequence) == 24
    for letter, count in (("T", 10), ("P", 7), ("N", 7)):
        for k in range(1, 25):
            assert abs(sequence[:k].count(letter) - count * k / 24) < 1.5


@pytest.mark.parametrize("counts, rows", [
    ({"T": 20, "P": 14, "N": 14}, 2), ({"P": 23, "N": 23}, 2), ({"P": 12, "N": 12}, 2),
    ({"R": 2, "C": 2, "S": 3, "N": 1, "K": 1}, 1), ({"A": 1, "B": 1}, 1), ({"T": 20, "P": 14, "N": 14}, 3),
])
def test_a_family_holds_every_unit_in_rows_of_equal_length(counts, rows):
    pattern = family_pattern(counts, rows)
    assert len(pattern) == rows
    assert max(map(len, pattern)) - min(map(len, pattern)) <= 1
    for letter, count in counts.items():
        assert sum(r.count(letter) for r in pattern) == count


def test_members_of_equal_counts_share_one_centroid_across_two_rows():
    pattern = family_pattern({"T": 20, "P": 14, "N": 14}, 2)
    assert centroid(pattern, "P") == pytest.approx(centroid(pattern, "N"))
    assert centroid(pattern, "P")[0] == pytest.approx((len(pattern[0]) - 1) / 2)


def test_an_odd_count_takes_the_middle_of_an_odd_row():
    assert family_pattern({"R": 2, "S": 3}, 1) == ("RSSSR",)


@pytest.mark.parametrize("counts, rows, message", [
    ({}, 1, "counts = {} must name"),
    ({"AB": 2}, 1, "member letter 'AB' must be one character"),
    ({"A": 0}, 1, "units of member A = 0 must be"),
    ({"A": 2.5}, 1, "units of member A = 2.5 must be"),
    ({"A": 1, "B": 1}, 3, "rows = 3 is more than the 2 units"),
    ({"A": 1}, 0, "rows = 0 must be"),
])
def test_a_family_pattern_refuses_bad_counts(counts, rows, message):
    with pytest.raises(ParameterError, match=f"^{re.escape(message)}"):
        family_pattern(counts, rows)


# GENERATOR

STAGE1 = [FamilyMember("mptail", "t_tail", 5), FamilyMember("mpsrcp", "t_src", 3), FamilyMember("mpsrcn", "t_src", 3)]


@pytest.fixture(scope="module")
def stage1_like():
    return family("p", 4, 2, STAGE1, rows=2, matched=[("mpsrcp", "mpsrcn")], name="t_family")


def test_a_family_keeps_each_members_subcircuit_and_holds_the_dummies_itself(stage1_like):
    _, circuit, _ = stage1_like
    assert circuit.ports == ["d_mptail", "d_mpsrcp", "d_mpsrcn", "g", "s", "b"]
    assert [(i.name, i.cell.name, i.nets) for i in circuit.instances] == [
        ("mptail", "t_tail", ["d_mptail", "g", "s", "b"]), ("mpsrcp", "t_src", ["d_mpsrcp", "g", "s", "b"]),
        ("mpsrcn", "t_src", ["d_mpsrcn", "g", "s", "b"])]
    # the two source members are one subcircuit, as the netlist writes them once
    assert circuit.instances[1].cell is circuit.instances[2].cell
    for instance, units in zip(circuit.instances, (5, 3, 3)):
        assert len(instance.cell.devices) == 2 * units and not any(d.dummy for d in instance.cell.devices)
    assert len(circuit.devices) == 4 and all(d.dummy for d in circuit.devices)     # one a row end, two rows


def test_a_members_devices_are_those_of_a_unit_array_of_its_count_without_its_dummies(stage1_like):
    _, circuit, _ = stage1_like
    _, alone, _ = unit_array("p", 4, 2, 3)
    live = [d for d in alone.devices if not d.dummy]
    assert [(d.d, d.g, d.s, d.b, d.w, d.l, d.drain_area, d.source_area) for d in circuit.instances[1].cell.devices] == \
        [(d.d, d.g, d.s, d.b, d.w, d.l, d.drain_area, d.source_area) for d in live]


def test_the_group_names_every_member_and_its_devices_in_the_rows(stage1_like):
    _, circuit, _ = stage1_like
    group = circuit.groups[0]
    in_rows = {d.name for row in group.rows for d in row.devices if not d.dummy}
    assert [m.name for m in group.members] == ["mptail", "mpsrcp", "mpsrcn"]
    assert {d for m in group.members for d in m.devices} == in_rows
    assert all(m.cell == "t_family" and m.role == "output" for m in group.members)


def test_matched_members_are_wired_alike(stage1_like):
    _, _, report = stage1_like
    assert report["wiring"]["d_mpsrcp"] == report["wiring"]["d_mpsrcn"]


def test_a_diode_member_is_the_reference_on_the_gate_line():
    _, circuit, _ = family("p", 4, 2, [FamilyMember("ref", "t_ref", 2, diode=True), FamilyMember("out", "t_out", 1)],
                           name="t_mirror")
    assert circuit.ports == ["d_out", "g", "s", "b"]
    ref = circuit.instances[0]
    assert ref.cell.ports == ["d", "s", "b"] and ref.nets == ["g", "s", "b"]
    assert all(d.g == "d" and d.d == "d" for d in ref.cell.devices)
    assert [m.role for m in circuit.groups[0].members] == ["reference", "output"]


def test_a_one_unit_member_joins_the_array():
    _, circuit, _ = family("n", 4, 4, [FamilyMember("diode", "t_d", 1, diode=True), FamilyMember("leg", "t_l", 1)],
                           name="t_pair_of_units")
    assert [len(i.cell.devices) for i in circuit.instances] == [2, 2]


@pytest.mark.parametrize("members, matched, message", [
    ([], (), "members = [] must list"),
    ([FamilyMember("a", "c", 1, True), FamilyMember("b", "c2", 1, True)], (), "a family holds at most one"),
    ([FamilyMember("a", "c", 1), FamilyMember("a", "c", 1)], (), "members ['a', 'a'] name one member twice"),
    ([FamilyMember("a", "c", 1), FamilyMember("b", "c", 2)], [("a", "b")], "matched members a and b hold 1 and 2"),
    ([FamilyMember("a", "c", 1), FamilyMember("b", "c", 1)], [("a", "x")], "matched pair ('a', 'x') must name"),
    ([FamilyMember("a", "c", 0)], (), "units of member a = 0 must be"),
    ([FamilyMember("1a", "c", 1)], (), "member name = '1a' must be"),
])
def test_a_family_refuses_bad_members(members, matched, message):
    with pytest.raises(ParameterError, match=f"^{re.escape(message)}"):
        family("p", 4, 2, members, matched=matched)


def test_members_of_one_cell_drawn_unlike_are_refused():
    # a member of one unit and one of two units may not share a subcircuit
    with pytest.raises(ParameterError, match="members of cell c come out unlike each other"):
        family("p", 4, 2, [FamilyMember("a", "c", 1), FamilyMember("b", "c", 2)])


# FOLDS OF THE AMPLIFIER'S CELLS

@pytest.fixture(scope="module")
def cells():
    return block.Cells(block.load())


def test_a_fold_brings_the_array_nearest_the_width(cells):
    one = unit_array("p", 4, 2, 1)[2]["width_um"]
    unit = 2 * (2 + 0.29)
    # 48 units: two rows of 24 land nearest a width of 24 units and three of 16 nearest 16; in even rows, four of
    # 12 lie nearer 16 than two of 24
    assert cells.fold("p", 2, 48, one + 23 * unit) == 2
    assert cells.fold("p", 2, 48, one + 15 * unit) == 3
    assert cells.fold("p", 2, 48, one + 15 * unit, step=2) == 4


def test_on_a_tie_the_fewer_rows_win(cells):
    one = unit_array("n", 4, 4, 1)[2]["width_um"]
    unit = 2 * (4 + 0.29)
    # 12 units: four a row (3 rows) and six a row (2 rows) lie equally far from five a row
    assert cells.fold("n", 4, 12, one + 4 * unit) == 2


def test_a_family_with_matched_members_takes_an_even_count_of_rows(cells):
    block.cmfb1(cells)
    assert len(cells.made["cmfb1_pbias"].groups[0].rows) == 2


def test_stage1s_families_fill_the_pair_band_within_a_unit(cells):
    block.stage1(cells)
    pair = cells.reports["amp_mp_in"]["width_um"]
    cascode = max(cells.reports[f"amp_{n}"]["width_um"] for n in ("mp_pcasc", "mn_ncasc"))
    width = pair + 2 * cascode + 4
    for name, l in (("stage1_pbias", 2), ("stage1_nbias", 4), ("stage1_cm1", 2)):
        assert abs(cells.reports[f"amp_{name}"]["width_um"] - width) <= 2 * (l + 0.29), name
