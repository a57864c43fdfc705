import collections
import json
import os
import pathlib

import numpy as np
import pytest

from conftest import ROOT, load_script
from saktile.stitch import blocks

drop = load_script(ROOT / "scripts" / "supply_drop.py")
nets = load_script(ROOT / "scripts" / "net_resistance.py")
CASES = ROOT / "tests" / "cases" / "supply_drop"
NETLIST = CASES / "amplifier_rc.spice"
GIVEN = ["--schematic", str(CASES / "schematic.spice"), "--circuits", str(CASES / "circuits.json")]


def write_op(folder, volts=None, name="op.raw"):
    """The case's operating point with some variables set to other values."""
    lines = (CASES / "op.raw").read_text().splitlines()
    variables = [line.split("\t")[2] for line in lines[lines.index("Variables:") + 1:lines.index("Values:")]]
    start = lines.index("Values:") + 1
    for variable, value in (volts or {}).items():
        k = variables.index(variable)
        lines[start + k] = (" 0\t" if k == 0 else "\t") + f"{value:.15e}"
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, op, netlist=NETLIST, given=GIVEN):
    code = drop.main([str(netlist), "--op", str(op), *given])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def figure_line(out, what):
    return next(line for line in out.splitlines() if line.strip().startswith(what))


# THE CASE AS WRITTEN

def test_the_case_holds_every_limit_and_names_each_farthest_source(tmp_path, capsys):
    code, out, err = run(capsys, CASES / "op.raw")
    assert (code, err) == (0, "")
    assert figure_line(out, "stage1 vdd").split() == ["stage1", "vdd", "0.900", "x3", "pbias_family.mpsrcn"]
    assert figure_line(out, "half[halfn] vss").split()[2:4] == ["0.600", "x1"]
    assert figure_line(out, "stage1 pbias_family.mpsrcp").split()[2] == "-0.300"
    assert figure_line(out, "half[halfn] mnout").split()[2] == "0.300"
    assert "every figure within its limit" in out


# LIMITS, just past and just within

@pytest.mark.parametrize("volts, code", [(0.002005, 1), (0.001995, 0)])
def test_a_drop_just_past_2_mv_misses_and_one_just_within_holds(tmp_path, capsys, volts, code):
    found, out, _ = run(capsys, write_op(tmp_path, {"v(xamp.xstage1.vss__s2)": volts}))
    assert found == code
    assert ("  stage1 vss: 2.005 mV past 2 mV (x6 mnloadn)" in out.splitlines()) == (code == 1)
    assert out.count("MISS") == (2 if code else 0)      # the figure's mark and the MISSES heading


@pytest.mark.parametrize("nodes, volts, code, miss", [
    (["v(xamp.xhalfn.vss__s1)", "v(xamp.xhalfn.vss__s2)"], 0.000905, 1, "replica half[halfn] mnout: 0.705 mV"),
    (["v(xamp.xhalfn.vss__s1)", "v(xamp.xhalfn.vss__s2)"], 0.000895, 0, None),
    (["v(xamp.xstage1.vdd__s1)", "v(xamp.xstage1.vdd__s2)"], 3.298895, 1,
     "pbias_mirror stage1 pbias_family.mpsrcp: -0.705 mV"),
    (["v(xamp.xstage1.vdd__s1)", "v(xamp.xstage1.vdd__s2)"], 3.298905, 0, None),
])
def test_a_mirror_difference_just_past_0p7_mv_either_way_misses_and_one_just_within_holds(tmp_path, capsys, nodes,
                                                                                          volts, code, miss):
    found, out, _ = run(capsys, write_op(tmp_path, dict.fromkeys(nodes, volts)))
    assert found == code
    misses = [line.strip() for line in out.split("MISSES")[1].splitlines()[1:-2]] if code else []
    assert [m.split(" past")[0] for m in misses] == ([miss] if miss else [])


def test_the_limits_are_options(tmp_path, capsys):
    code, out, _ = run(capsys, CASES / "op.raw", given=GIVEN + ["--drop-mv", "0.85", "--mirror-mv", "0.35"])
    assert code == 1
    assert out.split("MISSES")[1].count("past") == 2      # stage1 vdd at 0.9 mV, mpsrcn at -0.4 mV


# THE GREATEST, in either order

@pytest.mark.parametrize("second, fourth, device", [(3.2992, 3.2991, "x3"), (3.2991, 3.2992, "x1")])
def test_the_larger_of_two_drops_is_reported_in_either_order(tmp_path, capsys, second, fourth, device):
    op = write_op(tmp_path, {"v(xamp.xstage1.vdd__s2)": second, "v(xamp.xstage1.vdd__s4)": fourth})
    _, out, _ = run(capsys, op)
    assert figure_line(out, "stage1 vdd").split()[2:4] == ["0.900", device]


@pytest.mark.parametrize("first, second, device", [(0.0011, 0.0013, "x1"), (0.0013, 0.0011, "x0")])
def test_the_larger_of_two_drops_on_vss_is_reported_in_either_order(tmp_path, capsys, first, second, device):
    op = write_op(tmp_path, {"v(xamp.xhalfp.vss__s1)": first, "v(xamp.xhalfp.vss__s2)": second})
    _, out, _ = run(capsys, op)
    assert figure_line(out, "half[halfp] vss").split()[2:4] == ["1.300", device]


# OPERATING POINTS THAT CAN'T BE READ: a message, no figure

def test_a_missing_operating_point_fails(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path / "missing.raw")
    assert (code, out) == (2, "")
    assert "missing.raw: No such file" in err


def test_a_garbled_operating_point_fails(capsys):
    code, out, err = run(capsys, CASES / "op_garbled.raw")
    assert (code, out) == (2, "")
    assert "line 34: not value 5: 'Reference value :  0.00000e+00'" in err


@pytest.mark.parametrize("change, message", [
    (("", ""), "the operating point is empty"),
    (("\t3.299400000000000e+00", "\t3.2994x"), "line 33: not value 4"),
    (("No. Points: 1", "No. Points: 2"), "where an operating point has one point"),
    (("Plotname: Operating Point", "Plotname: DC transfer characteristic"), "not an operating point"),
    (("No. Variables: 19", "No. Variables: 20"), "not variable 19"),
    (("Flags: real", "Flags: real\nOption: x"), "line 6: not a line of an ngspice ASCII raw file"),
    (("v(xamp.xstage1.vdd__s4)", "v(xamp.xstage1.vdd__s9)"), "no node xamp.xstage1.vdd__s4 in the operating point"),
])
def test_an_unreadable_operating_point_fails(tmp_path, capsys, change, message):
    text = (CASES / "op.raw").read_text()
    path = tmp_path / "op.raw"
    path.write_text(text.replace(*change, 1) if change[0] else "")
    code, out, err = run(capsys, path)
    assert (code, out) == (2, "")
    assert message in err


# NETLISTS AND DESCRIPTIONS THAT CAN'T BE JUDGED

def test_a_mirror_member_with_no_extracted_device_fails(tmp_path, capsys):
    netlist = tmp_path / "amplifier_rc.spice"
    netlist.write_text(NETLIST.read_text().replace("out__t1 o1 vss__s1", "out__t1 o1x vss__s1").replace(
        "vss__s2 o1 out__t1", "vss__s2 o1x out__t1"))
    code, out, err = run(capsys, CASES / "op.raw", netlist=netlist)
    assert (code, out) == (2, "")
    assert "member half[halfp] mnout: 2 devices in the schematic, 0 extracted" in err
    assert "it finds no device" in err


def test_a_capacitance_only_netlist_fails(tmp_path, capsys):
    netlist = tmp_path / "amplifier_c.spice"
    netlist.write_text("\n".join(line for line in NETLIST.read_text().splitlines() if not line.startswith("R")))
    code, out, err = run(capsys, CASES / "op.raw", netlist=netlist)
    assert (code, out) == (2, "")
    assert "bias: no resistor on vdd" in err


def test_a_family_member_in_no_mirror_fails(tmp_path, capsys):
    circuits = json.loads((CASES / "circuits.json").read_text())
    circuits["amplifier"]["groups"][0]["members"].pop()
    path = tmp_path / "circuits.json"
    path.write_text(json.dumps(circuits))
    code, out, err = run(capsys, CASES / "op.raw", given=["--schematic", str(CASES / "schematic.spice"),
                                                          "--circuits", str(path)])
    assert (code, out) == (2, "")
    assert "family members in no split group: amp_stage1_pbias mpsrcn" in err


def test_without_a_top_entry_the_mirrors_come_from_the_blocks_table(tmp_path, capsys):
    circuits = json.loads((CASES / "circuits.json").read_text())
    del circuits["amplifier"]
    path = tmp_path / "circuits.json"
    path.write_text(json.dumps(circuits))
    code, _, err = run(capsys, CASES / "op.raw", given=["--schematic", str(CASES / "schematic.spice"),
                                                        "--circuits", str(path)])
    # the case's small amplifier has no start-up, whose sense device is an output of the amplifier's pbias mirror
    assert code == 2
    assert "split group pbias_mirror: member amp_mp_su_sense is placed in no sub-cell" in err


# THE DECK

def test_the_deck_takes_the_corner_as_signoff_gives_it():
    at = drop.corner(drop.CONFIG, "fs_cold_3v6")
    assert (at["process"], at["vdd"], at["temp"]) == ("fs", 3.6, -40)
    text = drop.deck_text(NETLIST, at, drop.DECK, ["@m.xamp.xbias.x0.msky130_fd_pr__pfet_g5v0d10v5[id]"])
    lines = text.splitlines()
    assert any(line.startswith(".include") and line.rstrip('"').endswith("corners/fs.spice") for line in lines)
    assert ".temp -40" in lines
    assert lines.count(".param vdd=3.6") == 2 and lines.index(".param vdd=3.3") < max(
        i for i, line in enumerate(lines) if line == ".param vdd=3.6")
    assert "Xamp inp inn outp outn vocm vdd 0 amplifier" in lines
    assert ".save @m.xamp.xbias.x0.msky130_fd_pr__pfet_g5v0d10v5[id]" in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1


# A DROP AGAINST NET RESISTANCE, on signoff's RC netlist at tt. A source's own current times its resistance to the
# port is only a lower bound, as every source of stage1 shares the port's straps; the drop must equal the sum over
# every source of its current times the transfer resistance, whose diagonal is net_resistance's figure.

# It runs on the stitched RC netlist that make builds (about 40 s of ngspice), or on the one that SUPPLY_DROP_NETLIST
# names, and fails where there is none.
def test_the_farthest_stage1_source_drops_its_currents_times_the_net_resistance(tmp_path):
    netlist = pathlib.Path(os.environ.get("SUPPLY_DROP_NETLIST", ROOT / "build" / "stitched" / "amplifier_rc.spice"))
    assert netlist.is_file(), f"{netlist}: no stitched RC netlist; make builds it"
    found = drop.design(netlist, circuits=os.environ.get("SUPPLY_DROP_CIRCUITS", drop.CIRCUITS))
    raw, _, _ = drop.run_ngspice(netlist, drop.corner(drop.CONFIG, "tt"), drop.DECK,
                                 [s.current for c in found.subcells for v in c.sources.values() for s in v], tmp_path)
    op = drop.read_op(raw)
    stage1 = next(c for c in found.subcells if c.cell == "stage1")
    text = "\n".join(next(b[3] for b in blocks(netlist.read_text(), str(netlist)) if b[:2] == ("subckt", "stage1")))
    _, resistors, _ = nets.read(text)
    for supply, sign in drop.SUPPLIES.items():
        network = [r for r in resistors if drop.net_of(r[0]) == supply]
        to_port = nets.to_node(network, supply)
        nodes, matrix = nets.laplacian(network)
        inner = [i for i, n in enumerate(nodes) if n != supply]
        row = {nodes[i]: p for p, i in enumerate(inner)}

        # current out of the network at each node: each channel's, from its end at the higher potential
        out = collections.defaultdict(float)
        for leaf in filter(drop.is_mos, stage1.leaves):
            ends = [n for n in (leaf.nodes[0], leaf.nodes[2]) if drop.net_of(n) == supply]
            if len(ends) == 1:
                end, other = ends[0], ({leaf.nodes[0], leaf.nodes[2]} - set(ends)).pop()
                amps = abs(op.currents[drop.current_vector(stage1.prefix, leaf)])
                out[end] += amps if op.voltage(stage1.node(end)) > op.voltage(stage1.node(other)) else -amps

        figure = next(f for f in drop.drops(found, op, drop.DROP_MV) if f.what == f"stage1 {supply}")
        source = next(s for s in stage1.sources[supply] if figure.detail.startswith(f"{s.device} "))
        node = source.node.removeprefix(stage1.prefix)
        unit = np.zeros(len(inner))
        unit[row[node]] = 1
        transfer = np.linalg.solve(matrix[np.ix_(inner, inner)], unit)
        total = sign * sum(out.values())
        summed = 1000 * sign * sum(transfer[row[n]] * amps for n, amps in out.items() if n != supply)
        own = 1000 * sign * out[node] * to_port[node]
        print(f"stage1 {supply}: {source.device} {source.label} drops {figure.millivolts:.4f} mV; "
              f"{1e6 * sign * out[node]:.3f} uA x {to_port[node]:.2f} Ohm = {own:.4f} mV; sum over the "
              f"sources {summed:.4f} mV; {1e6 * total:.1f} uA x {to_port[node]:.2f} Ohm = "
              f"{1000 * total * to_port[node]:.2f} mV")
        assert transfer[row[node]] == pytest.approx(to_port[node], rel=1e-9)
        assert own <= figure.millivolts <= 1000 * total * to_port[node]
        assert summed == pytest.approx(figure.millivolts, rel=0.01)


# AGREEMENT OF TWO FORMS' DROPS, as the view's comparison with signoff's RC netlist judges it

def drop_figures(**millivolts):
    return [drop.Figure(what.replace("_", " "), mv, drop.DROP_MV, "") for what, mv in millivolts.items()]


@pytest.mark.parametrize("ours, misses", [(0.5999, 0), (0.6001, 1), (0.4001, 0), (0.3999, 1)])
def test_a_drop_just_past_0p1_mv_of_the_other_forms_misses_either_way(ours, misses):
    found = drop.drop_agreement(drop_figures(stage1_vdd=ours, stage1_vss=0.2), drop_figures(stage1_vdd=0.5,
                                                                                             stage1_vss=0.2))
    assert len(found) == misses
    assert all(line.startswith("stage1 vdd: ") for line in found)


def test_drops_that_name_different_sub_cells_fail_the_agreement():
    with pytest.raises(drop.DropError, match="bias vss"):
        drop.drop_agreement(drop_figures(stage1_vdd=0.5), drop_figures(stage1_vdd=0.5, bias_vss=0.1))
    with pytest.raises(drop.DropError):
        drop.drop_agreement([], [])
