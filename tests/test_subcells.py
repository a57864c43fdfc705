import os
import re
import subprocess
import sys

import pytest

from saktile.blocks import amplifier_layout
from saktile.export import pins
from saktile.measure import balanced, net_capacitance_ff, relative_difference

from conftest import ROOT, signoff_extract

SUBCELLS = ("stage1", "cmfb1", "stage2_half", "cmfb2", "bias")
BALANCE = ROOT / "benches" / "parts" / "balance.py"
CASES = ROOT / "tests" / "cases" / "balance"


@pytest.fixture(scope="module")
def drawn():
    cells, circuits = amplifier_layout.subcells()
    return cells, circuits, {name: amplifier_layout.draw(cells, circuits[name]) for name in SUBCELLS}


PAIRS = [(name, pair) for name in SUBCELLS for pair in amplifier_layout.PARTNERS[name]]


@pytest.mark.parametrize("name, pair", PAIRS, ids=[f"{n}-{a}-{b}" for n, (a, b) in PAIRS])
def test_the_two_nets_of_each_pair_get_the_same_wire_and_vias(drawn, name, pair):
    cells, circuits, layouts = drawn
    a, b = pair
    routing = layouts[name].wiring
    assert routing[a] == routing[b]
    # with the wiring that the placed groups draw on their ports
    total = amplifier_layout.net_wiring(cells, circuits[name], routing)
    assert total[a] == total[b]


def test_mirror_images_sit_at_mirrored_places(drawn):
    _, _, layouts = drawn
    checked = 0
    for layout in layouts.values():
        for name, place in layout.places.items():
            mate = layout.places.get(name[:-1] + "n") if name.endswith("p") else None
            if mate is None or mate is place:
                continue
            assert mate.flip and not place.flip
            assert (mate.box[0], mate.box[2]) == (-place.box[2], -place.box[0])
            assert (mate.box[1], mate.box[3]) == (place.box[1], place.box[3])
            checked += 1
    assert checked == 3     # the two cascode pairs of stage1 and cmfb1's pairs; the diode pairs are named apart


@pytest.mark.parametrize("name", ["stage1", "cmfb1"])
def test_families_that_hold_both_sides_sit_on_the_axis(drawn, name):
    _, _, layouts = drawn
    families = [place for place in layouts[name].places.values() if place.name.endswith("_family")]
    assert families
    for place in families:
        assert abs(place.box[0] + place.box[2]) <= 10, place.name


@pytest.mark.parametrize("name", SUBCELLS)
def test_every_port_is_labelled_on_met3_or_a_supply_on_its_plate_and_every_instance_placed(drawn, name):
    _, circuits, layouts = drawn
    labelled = {(net, str(layer)) for net, layer, *_ in pins(layouts[name].design)}
    assert labelled == {(port, "met4" if port in ("vdd", "vss") else "met3") for port in circuits[name].ports}
    assert sorted(layouts[name].places) == sorted(i.name for i in circuits[name].instances)


def test_met4_carries_only_the_cc_arrays_top_plate_out():
    cells, circuits = amplifier_layout.subcells()
    for name in SUBCELLS:
        layout = amplifier_layout.draw(cells, circuits[name])
        on_met4 = sorted(net for net, amounts in layout.wiring.items() if "met4_um" in amounts)
        assert on_met4 == (["xz"] if name == "stage2_half" else [])


def subckts(path):
    text = path.read_text()
    return {m[1]: m[0] for m in re.finditer(r"(?ms)^\.subckt (\S+).*?^\.ends \1$", text)}


@pytest.mark.parametrize("name", SUBCELLS)
def test_each_sub_cells_netlist_is_the_amplifiers_subcircuit_of_that_name(name):
    amplifier = subckts(ROOT / "netlists" / "amplifier.spice")
    own = subckts(ROOT / "netlists" / f"{name}.spice")
    assert own[name] == amplifier[name]
    for cell, text in own.items():
        assert amplifier[cell] == text


# EXTRACTION: every differential pair of stage1 within 1% after Magic's RC extraction

@pytest.fixture(scope="module")
def extracted_stage1(built, tmp_path_factory):
    out, _ = built
    ports = " ".join(amplifier_layout.subcells()[1]["stage1"].ports)
    return signoff_extract(out, {"stage1": {"ports": ports, "parasitics": "rc"}}, tmp_path_factory.mktemp("stage1"))


@pytest.mark.parametrize("pair", amplifier_layout.PARTNERS["stage1"], ids="-".join)
def test_stage1s_pairs_of_nets_agree_within_one_percent_after_extraction(extracted_stage1, pair):
    figures = net_capacitance_ff(extracted_stage1 / "stage1.spice", list(pair))
    a, b = (figures[net] for net in pair)
    assert balanced(a, b, limit=0.01), f"{pair}: {a:.3f} and {b:.3f} fF, {relative_difference(a, b):.3%} apart"


# THE BALANCE BENCH'S SCRIPT

def run_balance(netlist, *pairs):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_NETLIST"}
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = str(netlist)
    done = subprocess.run([sys.executable, str(BALANCE), *pairs], capture_output=True, text=True, env=env)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {k: float(v) for k, v in figures.items()}, done.stderr


@pytest.mark.parametrize("case", ["inside_da_larger", "inside_db_larger"])
def test_balance_prints_each_net_and_the_pairs_difference_over_their_mean(case):
    status, figures, _ = run_balance(CASES / f"{case}.spice", "da:db", "ga:gb")
    assert status == 0
    da, db = (100.30, 100.0) if case == "inside_da_larger" else (100.0, 100.30)
    assert figures["da_ff"] == pytest.approx(da) and figures["db_ff"] == pytest.approx(db)
    # worked out: 0.30 fF over a mean of 100.15 fF
    assert figures["da_db_pct"] == pytest.approx(100 * 0.30 / 100.15, rel=1e-5)
    assert figures["ga_gb_pct"] == pytest.approx(0)


@pytest.mark.parametrize("order", [("da:db", "ga:gb"), ("ga:gb", "da:db")])
def test_balance_takes_the_worst_pair_in_either_order(order):
    status, figures, _ = run_balance(CASES / "past_da_larger.spice", *order)
    assert status == 0
    assert figures["worst_pct"] == figures["da_db_pct"] > figures["ga_gb_pct"]


@pytest.mark.parametrize("netlist, pairs, message", [
    ("missing_net.spice", ["da:db"], "no capacitor touches db"),
    ("garbled.spice", ["da:db"], "a capacitor needs two nodes and a value"),
    ("empty.spice", ["da:db"], "empty netlist"),
    ("absent.spice", ["da:db"], "no such netlist"),
    ("inside_da_larger.spice", ["da"], "give each pair of nets as A:B"),
    ("inside_da_larger.spice", [], "give each pair of nets as A:B"),
    (None, ["da:db"], "SIGNOFF_NETLIST is not set"),
])
def test_balance_fails_and_prints_no_figure_on_bad_input(netlist, pairs, message):
    status, figures, errors = run_balance(None if netlist is None else CASES / netlist, *pairs)
    assert status == 1 and figures == {}
    assert message in errors


# NET LABELS of the project's RC view

@pytest.mark.parametrize("name", SUBCELLS)
def test_every_net_is_labelled_once_and_each_port_on_its_own_pin(drawn, name, tmp_path):
    from saktile import build

    _, circuits, layouts = drawn
    path = tmp_path / f"{name}.labels"
    build.write_net_labels(layouts[name], path)
    rows = [line.split() for line in path.read_text().splitlines()[1:]]
    labelled = [row[0] for row in rows]
    assert len(labelled) == len(set(labelled))
    inner = {net for instance in circuits[name].instances for net in instance.nets}
    assert set(labelled) == inner | set(circuits[name].ports)
    ports = {net: (str(layer), box) for net, layer, *box in pins(layouts[name].design)}
    for net, layer, *box in rows:
        if net in ports:
            assert layer == ("met4" if net in ("vdd", "vss") else "met3") and [float(v) for v in box] == pytest.approx([v / 1000 for v in ports[net][1]])


# FOLDS of a unit array in a column

@pytest.mark.parametrize("units, most, rows", [
    (5, 2, 2),      # 2, 2 and 1 would leave one unit beside two: 3 and 2
    (7, 2, 3),      # 3, 2 and 2
    (3, 1, 3),      # rows of one unit each are all alike
    (4, 2, 2),
    (22, 6, 4),
    (1, 2, 1),
])
def test_an_array_folds_into_the_fewest_rows_with_no_lone_unit_beside_longer_rows(units, most, rows):
    from saktile.blocks.amplifier import fold_rows
    assert fold_rows(units, most) == rows
