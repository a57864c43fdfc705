import cmath
import math
import re
import subprocess

import pytest

from conftest import ROOT, load_script

cmloop = load_script(ROOT / "benches" / "amplifier" / "cmloop.py")
CASES = ROOT / "tests" / "cases" / "cmloop"
PARAMS = re.compile(r"(?m)^\.param (.*)$")


# TOY LOOP: the probe against the loop gain worked out from the elements

def toy_params(text):
    return {k: float(v.replace("m", "e-3").replace("k", "e3").replace("n", "e-9").replace("p", "e-12"))
            for k, v in (w.split("=") for w in PARAMS.search(text)[1].split())}


def toy_margin(p):
    """The toy's phase margin from its own transfer function, T = gm1 Zb gm2 (rx || rl || 1/s(cx + cl))."""
    def gain(f):
        s = 2j * math.pi * f
        zb = p["rb"] / (1 + s * p["rb"] * p["cb"])
        r = p["rx"] * p["rl"] / (p["rx"] + p["rl"])
        zx = r / (1 + s * r * (p["cx"] + p["cl"]))
        return p["gm1"] * zb * p["gm2"] * zx
    low, high = 1.0, 1e10
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(gain(mid)) > 1 else (low, mid)
    return 180 + math.degrees(cmath.phase(gain(low)))


def run_toy(tmp_path, cl):
    text = (CASES / "toy_loop.sp").read_text().replace("cl=1p", f"cl={cl}")
    deck = "\n".join([text, *cmloop.probe_cards("x", cmloop.PROBE), ".control",
                      *cmloop.probe_control("x", 1, 1e10), ".endc", ".end", ""])
    (tmp_path / "toy.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    gain = cmloop.loop_gain(cmloop.read_run(tmp_path / "probe_voltage.txt"),
                            cmloop.read_run(tmp_path / "probe_current.txt"))
    return gain, toy_params(text)


# The load side's capacitance on the driver's output resistance sets the second pole: about 40 and about 70 degrees
@pytest.mark.parametrize("cl, near", [("100p", 40), ("22p", 70)])
def test_probe_reads_the_toy_margin_within_a_degree(tmp_path, cl, near):
    gain, params = run_toy(tmp_path, cl)
    gain_db, pm, _ = cmloop.margin(gain)
    truth = toy_margin(params)
    assert abs(truth - near) < 8, truth
    assert pm == pytest.approx(truth, abs=1.0)
    assert gain_db == pytest.approx(20 * math.log10(1e-3 * 100e3 * 1e-3 * 5e3), abs=0.1)


def test_a_single_voltage_injection_would_read_the_toy_wrong(tmp_path):
    """The voltage injection alone gives -v(driver)/v(load), in which the source drives the load: the pole of the
    driver's resistance and the load's capacitance drops out, and where the load shorts the ratio grows without
    bound, so it reads no margin at all here."""
    gain, params = run_toy(tmp_path, "100p")
    _, pm, _ = cmloop.margin(gain)
    runs = cmloop.read_run(tmp_path / "probe_voltage.txt")
    single = [(f, -v / (v - 1)) for f, v, _ in runs]
    try:
        _, pm_single, _ = cmloop.margin(single)
    except cmloop.SpliceError:
        pm_single = None
    assert pm == pytest.approx(toy_margin(params), abs=1.0)
    assert pm_single is None or abs(pm_single - pm) > 30, (pm_single, pm)


# SPLICE

def spliced(case, net="cm1", fingers=3):
    leaves = cmloop.flatten((CASES / case).read_text())
    return cmloop.splice(leaves, net, fingers)


def gates(leaves):
    return sorted(name for name, nodes, rest in leaves if len(nodes) == 4 and nodes[1] == cmloop.PROBE)


def test_every_piece_of_the_control_net_is_moved_and_the_diode_kept():
    leaves = spliced("flat.spice")
    assert gates(leaves) == ["X1", "X2", "X3"]
    diode = next(nodes for name, nodes, _ in leaves if name == "X0")
    assert diode == ["cm1", "cm1", "vss", "vss"]
    # the net's pieces and its wiring stay where they were
    assert next(nodes for name, nodes, _ in leaves if name == "R0") == ["cm1", "cm1__1"]


def test_a_hierarchical_netlist_is_flattened_first():
    leaves = spliced("hierarchical.spice", fingers=2)
    assert gates(leaves) == ["Xxhalfp_xtrim_MU_0", "Xxhalfp_xtrim_MU_1"]
    assert ("Xxdiode_MU_0", ["cm1", "cm1", "vss", "vss"]) in [(n, d) for n, d, _ in leaves]


def test_the_pieces_of_a_control_net_inside_a_stitched_rc_sub_cell_are_moved():
    leaves = spliced("stitched_rc.spice", fingers=2)
    assert gates(leaves) == ["Xxhalfp_0", "Xxhalfp_1"]
    # each piece stays a piece of the net that the port is on, and inner nets take the instance's path
    assert ("Rxhalfp_1", ["cm1__xhalfp_t2", "cm1__xhalfp_t3"]) in [(n, d) for n, d, _ in leaves]
    assert ("Rxhalfp_3", ["foldp__xhalfp_t1", "foldp__xhalfp_t2"]) in [(n, d) for n, d, _ in leaves]


def test_names_of_devices_do_not_matter():
    text = (CASES / "flat.spice").read_text()
    renamed = text.replace("X1 ", "X9 ").replace("X2 ", "Xfoo ")
    leaves = cmloop.splice(cmloop.flatten(renamed), "cm1", 3)
    assert gates(leaves) == ["X3", "X9", "Xfoo"]


@pytest.mark.parametrize("fingers", [2, 4], ids=["one too many in the netlist", "one too few in the netlist"])
def test_a_finger_count_other_than_the_design_file_fails(fingers):
    with pytest.raises(cmloop.SpliceError, match=f"3 gate fingers on the load side of cm1, where the design file "
                                                 f"gives {fingers}"):
        spliced("flat.spice", fingers=fingers)


@pytest.mark.parametrize("case, message", [
    ("no_control_net.spice", "the netlist has no net cm1"),
    ("garbled.spice", ".subckt amplifier has no .ends"),
    ("unknown_element.spice", "Q1: an element that the splice does not know"),
])
def test_a_missing_net_or_a_garbled_netlist_fails(case, message):
    with pytest.raises(cmloop.SpliceError, match=re.escape(message)):
        spliced(case)


def test_design_file_gives_both_loads():
    assert cmloop.load_side_fingers("cm1") == 2 * 2 * block_units("mn_trim")
    assert cmloop.load_side_fingers("cm2") == 2 * 2 * block_units("mp_load")


def block_units(name):
    import tomllib
    return tomllib.loads((ROOT / "design" / "amplifier.toml").read_text())["mos"][name]["units"]


def test_the_amplifier_netlist_splices_at_both_control_nets():
    leaves = cmloop.flatten((ROOT / "netlists" / "amplifier.spice").read_text())
    for net in cmloop.LOOPS:
        assert len(gates(cmloop.splice(leaves, net, cmloop.load_side_fingers(net)))) == cmloop.load_side_fingers(net)


# THE SPLICED AMPLIFIER: with no injection its operating point is the unspliced one

def amplifier_op(tmp_path, name, elements, probe):
    from conftest import simulate
    lines = [".temp 27", ".param vdd=3.3", ".param vicm=1.0", f'.include "{tmp_path / name}.spice"',
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vocm vocm 0 {vdd/2}", "Vinp inp 0 {vicm}", "Vinn inn 0 {vicm}",
             *probe, ".control", "op", "print all", ".endc"]
    (tmp_path / f"{name}.spice").write_text(cmloop.write_elements(elements))
    return simulate(tmp_path / f"{name}_run", "tt", "typ", lines)


def test_with_no_injection_the_spliced_operating_point_is_the_plain_one(tmp_path):
    leaves = cmloop.flatten((ROOT / "netlists" / "amplifier.spice").read_text())
    plain = amplifier_op(tmp_path, "plain", leaves, [])
    for net in cmloop.LOOPS:
        spliced_leaves = cmloop.splice(leaves, net, cmloop.load_side_fingers(net))
        probed = amplifier_op(tmp_path, f"spliced_{net}", spliced_leaves, cmloop.probe_cards(net, cmloop.PROBE))
        shared = [k for k in plain if k.startswith("v(") or re.fullmatch(r"[a-z_0-9]+", k)]
        assert len(shared) > 50
        worst = max(abs(plain[k] - probed[k]) for k in shared if k in probed)
        assert worst < 1e-3, (net, worst)
        assert probed[cmloop.PROBE] == pytest.approx(probed[net], abs=1e-9)


# SECOND SIMULATION: the stage 2 loop's step response against the margin that the probe reads, at tt. The step
# of vocm reaches the outputs through the sense divider's pole and the lead capacitors' zero as well as through the
# loop, so the size of the first overshoot is not the loop's alone. The decay from that overshoot to the undershoot
# after it is set by the closed loop's poles only, so the damping is read from it.

def damping_from_margin(pm_deg):
    """The damping factor of a second-order loop whose phase margin is pm_deg."""
    low, high = 0.01, 2.0
    for _ in range(100):
        zeta = (low + high) / 2
        pm = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
        low, high = (zeta, high) if pm < pm_deg else (low, zeta)
    return zeta


def damping_from_decay(ratio):
    """The damping factor from the ratio of an undershoot to the overshoot half a period before it."""
    decrement = -math.log(ratio)
    return decrement / math.sqrt(math.pi ** 2 + decrement ** 2)


def test_second_order_damping_by_hand():
    assert damping_from_margin(51.8) == pytest.approx(0.5, abs=0.01)
    assert damping_from_margin(65.2) == pytest.approx(0.7, abs=0.01)
    assert damping_from_decay(math.exp(-math.pi * 0.5 / math.sqrt(0.75))) == pytest.approx(0.5, abs=1e-9)


def extremes(path, start):
    """The first peak after start, the trough after it and the final value of a wrdata waveform."""
    rows = [tuple(map(float, line.split()[:2])) for line in path.read_text().splitlines() if line.strip()]
    after = [(t, v) for t, v in rows if t > start]
    peak = max(range(len(after)), key=lambda k: after[k][1])
    trough = min(range(peak, len(after)), key=lambda k: after[k][1])
    return after[peak][1], after[trough][1], after[-1][1]


def test_stage2_loop_step_damping_agrees_with_the_probed_margin(tmp_path):
    from conftest import simulate
    bench = [".temp 27", ".param vdd=3.3", ".param vicm=1.0", "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Cloadp outp 0 2p", "Cloadn outn 0 2p", "Eout outd 0 outp outn 1", "Rservo outd servo 1G",
             "Cservo servo 0 1", "Einp inp 0 vol='vicm - v(servo)/2'", "Einn inn 0 vol='vicm + v(servo)/2'"]
    leaves = cmloop.flatten((ROOT / "netlists" / "amplifier.spice").read_text())

    # the probe
    probed = cmloop.splice(leaves, "cm2", cmloop.load_side_fingers("cm2"))
    (tmp_path / "probed.spice").write_text(cmloop.write_elements(probed))
    simulate(tmp_path / "probe", "tt", "typ", [f'.include "{tmp_path / "probed.spice"}"', *bench,
                                               "Vocm vocm 0 {vdd/2}", *cmloop.probe_cards("cm2", cmloop.PROBE),
                                               ".control", "op", *cmloop.probe_control("cm2"), ".endc"])
    _, pm, _ = cmloop.margin(cmloop.loop_gain(cmloop.read_run(tmp_path / "probe" / "probe_voltage.txt"),
                                              cmloop.read_run(tmp_path / "probe" / "probe_current.txt")))

    # a 10 mV step of vocm at 1 us, the outputs' common mode followed for 3 us
    (tmp_path / "plain.spice").write_text(cmloop.write_elements(leaves))
    simulate(tmp_path / "step", "tt", "typ", [
        f'.include "{tmp_path / "plain.spice"}"', *bench, "Vocm vocm 0 pwl(0 1.65 1u 1.65 1.001u 1.66)",
        ".control", "tran 1n 4u", "let cm = (v(outp) + v(outn)) / 2", "wrdata step.txt cm", ".endc"])
    peak, trough, final = extremes(tmp_path / "step" / "step.txt", 1e-6)
    assert peak > final > trough, (peak, final, trough)
    measured = damping_from_decay((final - trough) / (peak - final))
    expected = damping_from_margin(pm)
    assert 40 < pm < 80, pm
    assert measured == pytest.approx(expected, rel=0.3), (pm, measured, expected)


# THE SERVO'S RESIDUE: every bench that prints vod_mv has a row at its corners, one over its samples where the loop
# has mismatch rows, and a goal of 20 mV in magnitude on each; 20.01 mV lies outside and 19.99 mV inside

def test_every_vod_figure_is_bounded_to_20_mv():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "amplifier.toml").read_text())
    rows = {row["name"]: row for row in config["spec"] if row["figure"].endswith(".vod_mv")}
    benches = {row["figure"].split(".")[0] for row in rows.values()}
    assert benches == {"ac", "cmloop1", "cmloop2"}
    assert {row["figure"] for row in rows.values() if row.get("samples") == 30} == {"cmloop1.vod_mv", "cmloop2.vod_mv"}
    goals = {goal["figure"]: goal for goal in config["goal"]}
    for name in rows:
        goal = goals[f"spec.{name}.schematic"]
        assert (goal["min"], goal["max"]) == (-20, 20)
        assert not goal["min"] <= 20.01 <= goal["max"] and not goal["min"] <= -20.01 <= goal["max"]
        assert goal["min"] <= 19.99 <= goal["max"] and goal["min"] <= -19.99 <= goal["max"]
