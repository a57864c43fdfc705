import os
import re
import subprocess

import numpy
import pytest

from conftest import ROOT, load_script
from saktile import view
from saktile.view import ViewError

STITCHED = ROOT / "build" / "stitched"
CASES = ROOT / "tests" / "cases" / "view"
nets = load_script(ROOT / "scripts" / "net_resistance.py")
supply_drop = load_script(ROOT / "scripts" / "supply_drop.py")
FIGURE = re.compile(r"^(\w+) tt: (.*)$", re.MULTILINE)


def resistance(cards, a, b):
    """The resistance between two nodes of the cards' resistors."""
    rs = [(c.split()[1], c.split()[2], view.value(c.split()[3])) for c in cards if c[:1] == "R"]
    return nets.to_node(rs, b)[a]


def potentials(cards, currents, port="vss"):
    """The potential of every node of the cards' resistors with the port at 0 V and each of currents (node: A)
    flowing into the network at its node, as a source terminal's current does."""
    rs = [(c.split()[1], c.split()[2], view.value(c.split()[3])) for c in cards if c[:1] == "R"]
    nodes = sorted({n for a, b, _ in rs for n in (a, b)} - {port})
    index = {n: i for i, n in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for a, b, r in rs:
        for one, other in ((a, b), (b, a)):
            if one in index:
                matrix[index[one], index[one]] += 1 / r
                if other in index:
                    matrix[index[one], index[other]] -= 1 / r
    flowing = numpy.zeros(len(nodes))
    for node, amperes in currents.items():
        flowing[index[node]] += amperes
    return dict(zip(nodes, numpy.linalg.solve(matrix, flowing))) | {port: 0.0}


def terminals(cards, name):
    [card] = [c.split() for c in cards if c.split()[0] == name]
    return [w for w in card[1:] if "=" not in w][:-1]


def case(name):
    return view.rename((CASES / f"{name}.spice").read_text(), "cell", ["d", "g", "vss"])


# MAGIC'S NETLIST AS THE SUB-CELL

MAGIC = """* NGSPICE file created from view.ext - technology: sky130A
.subckt view vdd out
X0 out.t1 out.t0 vdd.t3 vdd.t2 sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
R0 vdd.t3 vdd.n1 40.5
C0 out vdd.n1 0.04419f
.ends
"""


def test_magics_pieces_are_renamed_as_signoff_names_them_and_values_kept():
    cards = view.rename(MAGIC, "half", ["vdd", "out"])
    assert cards[0] == ".subckt half vdd out"
    assert "X0 out__t1 out__t0 vdd__t3 vdd__t2 sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 " \
           "w=4 l=1" in cards
    assert "R0 vdd__t3 vdd__n1 40.5" in cards
    assert "C0 out vdd__n1 0.04419f" in cards
    assert cards[-1] == ".ends half"


def test_ports_in_another_order_than_the_schematics_fail():
    with pytest.raises(ViewError, match="Magic's ports vdd out, the schematic's out vdd"):
        view.rename(MAGIC, "half", ["out", "vdd"])


def test_an_element_that_the_view_does_not_know_fails():
    with pytest.raises(ViewError, match="does not know"):
        view.rename(MAGIC.replace("R0 vdd.t3", "L0 vdd.t3"), "half", ["vdd", "out"])


# REDUCTION

LADDER = [
    ".subckt cell vdd o",
    # the current-carrying sources of two devices, behind a shared strap
    "X1 o g__t1 vdd__t1 vdd__t9 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1",
    "X2 o g__t1 vdd__t2 vdd__t8 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1",
    # a dummy wholly on vdd
    "X3 vdd__t7 vdd__t7 vdd__t7 vdd__t7 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1",
    "R1 vdd vdd__n1 100", "R2 vdd__n1 vdd__n2 50", "R3 vdd__n2 vdd__t1 30", "R4 vdd__n2 vdd__t2 60",
    "R5 vdd__n1 vdd__n3 200", "R6 vdd__n3 vdd__t2 200",
    "R7 vdd__t1 vdd__x 4", "R8 vdd__t9 vdd__n1 500", "R9 vdd__t8 vdd 300", "R10 vdd__t7 vdd 80",
    "C1 vdd__n3 o 1e-15",
    ".ends cell",
]


def test_the_reduction_keeps_the_resistance_to_every_current_carrying_terminal():
    # exact but for the fill-ins that DROP leaves out
    out = view.reduce(list(LADDER), ["vdd"])
    for terminal in ("vdd__t1", "vdd__t2"):
        assert resistance(out, terminal, "vdd") == pytest.approx(resistance(LADDER, terminal, "vdd"), rel=1e-5)
    assert resistance(out, "vdd__t1", "vdd__t2") == pytest.approx(resistance(LADDER, "vdd__t1", "vdd__t2"),
                                                                  rel=1e-5)


def test_dummies_go_to_the_port_bodies_at_a_dead_end_to_their_tap_and_inner_pieces_go():
    out = view.reduce(list(LADDER), ["vdd"])
    devices = [c for c in out if c.startswith("X")]
    # X1's body hangs from vdd__n1 by a tap that carries no current, X2's from the port
    assert devices[0].split()[1:5] == ["o", "g__t1", "vdd__t1", "vdd__n1"]
    assert devices[1].split()[1:5] == ["o", "g__t1", "vdd__t2", "vdd"]
    assert devices[2].split()[1:5] == ["vdd"] * 4
    nodes = {w for c in out if c[:1] == "R" for w in c.split()[1:3]}
    assert nodes == {"vdd", "vdd__n1", "vdd__t1", "vdd__t2"}
    # the capacitor of a piece taken out goes to a piece that stays
    [capacitor] = [c.split() for c in out if c.startswith("C")]
    [piece] = set(capacitor[1:3]) - {"o"}
    assert piece in nodes and "o" in capacitor[1:3] and view.value(capacitor[3]) == 1e-15


# SUPPLY DROPS, from the cases: the reduced network solved for the same currents as Magic's

def test_a_chain_of_pieces_under_the_merge_value_on_a_supply_keeps_its_drop():
    cards = case("chain")
    out = view.reduce(list(cards), ["vss"])
    source = terminals(out, "X0")[2]
    drop = potentials(out, {source: 119e-6})[source]
    assert drop == pytest.approx(potentials(cards, {"vss__t1": 119e-6})["vss__t1"], rel=1e-6)
    assert drop == pytest.approx(119e-6 * 10 * 0.5, rel=1e-6)


def test_a_body_on_an_inner_piece_stays_there_and_one_at_a_dead_end_sits_at_its_taps_potential():
    cards = case("body_inner")
    out = view.reduce(list(cards), ["vss"])
    far, middle = terminals(out, "X0"), terminals(out, "X1")
    before = potentials(cards, {"vss__t1": 100e-6, "vss__t2": 50e-6})
    after = potentials(out, {far[2]: 100e-6, middle[2]: 50e-6})
    assert far[3] == "vss__n5"
    assert after["vss__n5"] == pytest.approx(before["vss__n5"], rel=1e-6)
    assert middle[3] != "vss" and after[middle[3]] == pytest.approx(before["vss__t3"], rel=1e-6)
    for node, piece in ((far[2], "vss__t1"), (middle[2], "vss__t2")):
        assert after[node] == pytest.approx(before[piece], rel=1e-6)
    # neither body sits at the port's potential, where the old view put it
    assert before["vss__n5"] > 1e-4 and before["vss__t3"] > 1e-4


def test_a_gate_on_a_supply_piece_that_carries_current_stays_on_it():
    cards = [".subckt cell d vss", "X1 d d vss__t1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1",
             "X2 d vss__n2 vss__t2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1",
             "R1 vss vss__n1 2", "R2 vss__n1 vss__n2 3", "R3 vss__n2 vss__t1 4", "R4 vss__n1 vss__t2 5",
             ".ends cell"]
    out = view.reduce(list(cards), ["vss"])
    gate = terminals(out, "X2")[1]
    assert gate == "vss__n2"
    currents = {"vss__t1": 1e-4, "vss__t2": 2e-4}
    assert potentials(out, currents)[gate] == pytest.approx(potentials(cards, currents)["vss__n2"], rel=1e-6)


def test_capacitors_between_the_same_two_pieces_become_one():
    cards = [".subckt cell vdd o", "X1 o g vdd__t1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1",
             "R1 vdd vdd__t1 40", "C1 o vdd__t1 1e-15", "C2 vdd__t1 o 2e-15", "C3 o vdd 5e-16", ".ends cell"]
    out = view.reduce(cards, ["vdd"])
    assert sorted(c.split()[1:] for c in out if c.startswith("C")) == [["o", "vdd", "5e-16"],
                                                                        ["o", "vdd__t1", "3e-15"]]


def test_the_coupling_that_magic_writes_again_as_capacitance_to_the_substrate_is_left_out():
    # the net's own node holds its true capacitance to vss; the copy of its coupling sits on its pieces
    cards = [".subckt cell xz out vss", "X1 xz__t1 out vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=2",
             "R1 xz xz__t1 40", "C1 xz vss 14e-15", "C2 xz out 28e-15", "C3 xz__t1 vss 28e-15", ".ends cell"]
    out = view.reduce(cards, ["xz"])
    assert sorted(c.split()[1:] for c in out if c.startswith("C")) == [["out", "xz", "2.8e-14"],
                                                                        ["vss", "xz", "1.4e-14"]]


@pytest.mark.parametrize("net", ["vdd", "xz"])
def test_a_small_resistor_keeps_its_pieces_apart_on_a_supply_and_on_a_signal_net(net):
    small = [f".subckt cell {net} o", f"X1 o g {net}__t1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1",
             f"R1 {net} {net}__t1 0.05", ".ends cell"]
    assert [c for c in view.reduce(list(small), [net]) if c[:1] == "R"] == [f"R1 {net} {net}__t1 0.05"]


def test_a_chain_of_small_pieces_on_a_signal_net_keeps_its_resistance_to_a_capacitor_plate():
    # xz from Rz's end to a Cc plate in ten pieces of 3 ohm, a gate tapped halfway
    cards = [".subckt cell xz o g", "X1 xz__t0 o vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=2",
             "X2 xz__t10 o sky130_fd_pr__cap_mim_m3_1 w=10 l=10", "X3 o xz__t5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1"]
    cards += [f"R{k} xz__t{k} xz__t{k + 1} 3" for k in range(10)] + ["R10 xz xz__t0 0.5", "C1 xz__t3 o 1e-15", ".ends cell"]
    out = view.reduce(list(cards), ["xz"])
    plate, end = terminals(out, "X2")[0], terminals(out, "X1")[0]
    assert resistance(out, end, plate) == pytest.approx(30, rel=1e-9)
    assert sum(view.value(c.split()[3]) for c in out if c.startswith("C")) == pytest.approx(1e-15)


@pytest.mark.parametrize("card, message", [("R1 vdd vdd__t1 -5", "a resistor of -5.0 Ohm"),
                                           ("R1 vdd vdd__t1 ten", "'ten' is not a value"),
                                           ("L1 vdd vdd__t1 1n", "does not know")])
def test_a_garbled_card_fails_the_reduction(card, message):
    with pytest.raises(ViewError, match=message):
        view.reduce([".subckt cell vdd", "X1 o g vdd__t1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1", card,
                     ".ends cell"], ["vdd"])


# COMPARISON

REFERENCE = {"dc_gain_db": 120.0, "ugb_mhz": 44.0, "pm_deg": 65.0, "idd_ma": 0.5, "vos_mv": 0.1}


@pytest.mark.parametrize("name, inside, outside", [
    ("dc_gain_db", 120.499, 120.501), ("dc_gain_db", 119.501, 119.499),
    ("ugb_mhz", 44 * 1.0299, 44 * 1.0301), ("ugb_mhz", 44 * 0.9701, 44 * 0.9699),
    ("pm_deg", 65.999, 66.001), ("pm_deg", 64.001, 63.999),
    ("idd_ma", 0.50499, 0.50501), ("idd_ma", 0.49501, 0.49499),
    ("vos_mv", 0.2999, 0.3001), ("vos_mv", -0.0999, -0.1001)])
def test_each_figure_agrees_just_inside_its_bound_and_misses_just_outside(name, inside, outside):
    assert view.compare(REFERENCE | {name: inside}, REFERENCE) == []
    misses = view.compare(REFERENCE | {name: outside}, REFERENCE)
    assert len(misses) == 1 and misses[0].startswith(f"{name}:")


def test_a_figure_missing_on_either_side_is_a_miss():
    partial = {k: v for k, v in REFERENCE.items() if k != "pm_deg"}
    assert view.compare(partial, REFERENCE) == ["pm_deg: not in the view"]
    assert view.compare(REFERENCE, partial) == ["pm_deg: not in the reference"]


# MAGIC

def test_a_missing_gds_fails_the_extraction(tmp_path):
    labels = tmp_path / "x.labels"
    labels.write_text("vdd met3 0 0 1 1\n")
    with pytest.raises(ViewError, match="Magic failed"):
        view.extract("x", tmp_path / "missing.gds", labels, tmp_path / "run", ["vdd"], ["vdd"])


def test_no_kit_fails_the_extraction(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ViewError, match="no Magic set-up"):
        view.extract("x", tmp_path / "x.gds", tmp_path / "x.labels", tmp_path / "run", ["vdd"], ["vdd"])


# THE VIEW AGAINST SIGNOFF'S RC NETLIST AT TT, AS SIMULATED

def simulate(netlist, folder):
    done = subprocess.run(["signoff", "sim", "signoff/amplifier.toml", "ac", "supply", "offset", "--corner",
                           "tt", "--samples", "0", "-D", f"netlist={netlist}", "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = {}
    for _, pairs in FIGURE.findall(done.stdout):
        for pair in pairs.split(", "):
            key, _, value = pair.partition("=")
            figures[key] = float(value)
    return figures


@pytest.fixture(scope="module")
def signoffs_rc(tmp_path_factory):
    netlist = STITCHED / "amplifier_rc.spice"
    assert netlist.is_file(), f"{netlist} is missing: make builds it (make stitched)"
    return simulate(netlist, tmp_path_factory.mktemp("rc"))


def test_the_view_agrees_with_signoffs_rc_netlist_at_tt(signoffs_rc, tmp_path):
    netlist = STITCHED / "amplifier_view.spice"
    assert netlist.is_file(), f"{netlist} is missing: make builds it (make stitched)"
    assert view.compare(simulate(netlist, tmp_path), signoffs_rc) == []


def test_a_view_that_lost_its_resistance_misses(signoffs_rc, tmp_path):
    # the capacitance-only netlist is the view with every resistor network lost. The supplies' drops show in the
    # current, the Rz path's wiring in the unity-gain frequency; over a met4 grid the drops are too small to miss.
    misses = view.compare(simulate(STITCHED / "amplifier_c.spice", tmp_path), signoffs_rc)
    assert any(m.startswith(("idd_ma:", "ugb_mhz:")) for m in misses), misses


def test_a_view_with_its_capacitance_doubled_misses(signoffs_rc, tmp_path):
    doubled = re.sub(r"(?m)^(C\S* \S+ \S+) (\S+)$", lambda m: f"{m[1]} {2 * view.value(m[2]):.6g}",
                     (STITCHED / "amplifier_view.spice").read_text())
    assert doubled != (STITCHED / "amplifier_view.spice").read_text()
    (tmp_path / "doubled.spice").write_text(doubled)
    misses = view.compare(simulate(tmp_path / "doubled.spice", tmp_path / "run"), signoffs_rc)
    assert any(m.startswith(("ugb_mhz:", "pm_deg:")) for m in misses), misses


def largest_drops(netlist, folder):
    found = supply_drop.design(netlist)
    currents = list(dict.fromkeys(s.current for c in found.subcells for v in c.sources.values() for s in v))
    raw, _, _ = supply_drop.run_ngspice(netlist, supply_drop.corner(supply_drop.CONFIG, "tt"), supply_drop.DECK,
                                        currents, folder)
    return supply_drop.drops(found, supply_drop.read_op(raw), supply_drop.DROP_MV)


def test_each_sub_cells_largest_drop_on_the_view_agrees_with_signoffs_rc_netlist_at_tt(tmp_path):
    netlists = [STITCHED / f"amplifier_{form}.spice" for form in ("view", "rc")]
    for netlist in netlists:
        assert netlist.is_file(), f"{netlist} is missing: make builds it (make stitched)"
    ours, theirs = (largest_drops(n, tmp_path / n.stem) for n in netlists)
    assert supply_drop.drop_agreement(ours, theirs) == []
