import json
import random
import subprocess

import klayout.db as db
import pytest

from saktile import export
from saktile.build import write_circuits
from saktile.checks.rings import DEVICE_KEYS, GROUP_KEYS, check_all, check_group
from saktile.primitives import family as family_module, group as group_module
from saktile.primitives.family import FamilyMember, family
from saktile.tech.layers import gds_number

from conftest import ROOT

# DRAWN GROUP, in nm: fingers of W = 1 um and L = 0.5 um between contacted columns 400 nm wide
W = 1000
L = 500
COLUMN = 400
PITCH = L + COLUMN
HEAD = W + 300          # bottom of the gate contacts, above the row's diffusion
BAR = 170               # tap bar, one licon wide
CLEAR = 600             # from the group to the inner edge of its ring
ROW_STEP = 2600
IMPLANT = 125

FOUR = ["dummy", "active", "active", "dummy"]
SIX = ["dummy", "active", "active", "active", "active", "dummy"]
MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
RING_FOR = {"n": "p", "p": "n"}
PYTHON = str(ROOT / ".venv" / "bin" / "python")


class Sketch:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1, purpose="drawing"):
        self.cell.shapes(self.layout.layer(*gds_number(layer, purpose))).insert(db.Box(x0, y0, x1, y1))

    def pin(self, layer, net, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1, "pin")
        text = db.Text(net, db.Trans((x0 + x1) // 2, (y0 + y1) // 2))
        self.cell.shapes(self.layout.layer(*gds_number(layer, "pin"))).insert(text)


def via_stack(sketch, x, y, via2=True):
    """mcon from li up to met3 through every metal, centred on (x, y)."""
    sketch.box("mcon", x - 85, y - 85, x + 85, y + 85)
    sketch.box("met1", x - 150, y - 150, x + 150, y + 150)
    sketch.box("via", x - 75, y - 75, x + 75, y + 75)
    sketch.box("met2", x - 150, y - 150, x + 150, y + 150)
    if via2:
        sketch.box("via2", x - 100, y - 100, x + 100, y + 100)
    sketch.box("met3", x - 165, y - 165, x + 165, y + 165)


def draw_row(sketch, y, fingers, kind):
    """One diffusion row; each finger is 'active' (on the gate strap), 'dummy' (gate tied on li to both
    its columns), 'gate' (a dummy on the gate strap), 'diode' (gate tied to its inner column only, as a
    diode-connected device), 'stack' (a dummy tied through met3), 'broken' (the same without the via2 at
    the gate) or 'pin' (a dummy whose tie is drawn on the li pin layer only)."""
    count = len(fingers)
    x1 = count * PITCH + COLUMN
    sketch.box("diff", 0, y, x1, y + W)
    sketch.box("nsdm" if kind == "n" else "psdm", -IMPLANT, y - IMPLANT, x1 + IMPLANT, y + W + IMPLANT)

    # CONTACTED COLUMNS
    for i in range(count + 1):
        x = i * PITCH
        sketch.box("licon", x + 115, y + 415, x + 285, y + 585)
        sketch.box("li", x + 115, y + 100, x + 285, y + W - 100)

    # GATES with a contact each
    strap = []
    head = y + HEAD
    for i, finger in enumerate(fingers):
        x0 = i * PITCH + COLUMN
        xc = x0 + L // 2
        outer = 200 if i < count / 2 else count * PITCH + 200
        inner = (i + 1) * PITCH + 200 if i < count / 2 else i * PITCH + 200
        sketch.box("poly", x0, y - 150, x0 + L, head + 250)
        sketch.box("licon", xc - 85, head, xc + 85, head + 170)
        sketch.box("li", xc - 100, head - 30, xc + 100, head + 200)
        if finger in ("active", "gate"):
            sketch.box("mcon", xc - 85, head, xc + 85, head + 170)
            strap.append(xc)
        elif finger in ("dummy", "pin", "diode"):
            purpose = "pin" if finger == "pin" else "drawing"
            columns = [inner] if finger == "diode" else [outer, inner]
            for x in columns:
                sketch.box("li", x - 85, y + W - 300, x + 85, head + 200, purpose)
            sketch.box("li", min(columns + [xc]) - 100, head - 30, max(columns + [xc]) + 100, head + 200, purpose)
        elif finger in ("stack", "broken"):
            via_stack(sketch, xc, head + 85, via2=finger == "stack")
            via_stack(sketch, outer, y + 500)
            via_stack(sketch, inner, y + 500)
            sketch.box("met3", min(outer, inner) - 165, y + 335, max(outer, inner) + 165, y + 665)
            sketch.box("met3", outer - 165, y + 335, outer + 165, head + 250)
            sketch.box("met3", min(outer, xc) - 165, head - 80, max(outer, xc) + 165, head + 250)
        else:
            raise ValueError(finger)
    if strap:
        sketch.box("met1", min(strap) - 150, head - 30, max(strap) + 150, head + 200)
        sketch.pin("met1", "g", min(strap) - 150, head - 30, max(strap) + 150, head + 200)
    return (-IMPLANT, y - 150, x1 + IMPLANT, head + 250)


def draw_ring(sketch, inner, kind="p", implant=None, gap=False):
    x0, y0, x1, y1 = inner
    bars = [(x0 - BAR, y0 - BAR, x1 + BAR, y0), (x0 - BAR, y1, x1 + BAR, y1 + BAR),
            (x0 - BAR, y0, x0, y1), (x1, y0, x1 + BAR, y1)]
    taps = list(bars)
    if gap:
        # the cut is in the tap alone, so the implant and li still run across it
        bottom, middle = taps.pop(0), (x0 + x1) // 2
        taps += [(bottom[0], bottom[1], middle - 85, bottom[3]), (middle + 85, bottom[1], bottom[2], bottom[3])]
    for box in taps:
        sketch.box("tap", *box)
    for box in bars:
        sketch.box(implant or ("psdm" if kind == "p" else "nsdm"),
                   box[0] - IMPLANT, box[1] - IMPLANT, box[2] + IMPLANT, box[3] + IMPLANT)
        sketch.box("li", *box)
    if kind == "n":
        sketch.box("nwell", x0 - BAR - 330, y0 - BAR - 330, x1 + BAR + 330, y1 + BAR + 330)


def devices(fingers, kind, row):
    out = []
    for i, finger in enumerate(fingers):
        dummy = finger != "active"
        out.append({"name": f"M{'D' if dummy else ''}{row}_{i}", "model": MODELS[kind],
                    "d": "s" if dummy else "d", "g": "s" if dummy else "g", "s": "s", "b": "b",
                    "w": W / 1000, "l": L / 1000, "dummy": dummy})
    return out


def draw_group(layout, name, rows=(FOUR,), kind="n", ring=None, implant=None, gap=False, right=None,
               rings=None, row_step=ROW_STEP, across=False):
    """Draws a group cell and returns its description. rings lists the rows inside each ring (by default
    one ring around them all), right moves the right bar of each ring, and across draws a tap bar across
    the ring between the first two rows."""
    ring = ring or RING_FOR[kind]
    sketch = Sketch(layout, name)
    boxes = [draw_row(sketch, i * row_step, fingers, kind) for i, fingers in enumerate(rows)]
    if kind == "p" and ring == "p":
        # the devices' own well, short of the ring
        sketch.box("nwell", -300, -300, max(b[2] for b in boxes) + 300, boxes[-1][3] + 300)
    for inside in rings or [range(len(rows))]:
        parts = [boxes[i] for i in inside]
        inner = [min(b[0] for b in parts) - CLEAR, min(b[1] for b in parts) - CLEAR,
                 max(b[2] for b in parts) + CLEAR, max(b[3] for b in parts) + CLEAR]
        if right is not None:
            inner[2] = right
        draw_ring(sketch, inner, ring, implant, gap)
        if across:
            y = (boxes[0][3] + boxes[1][1] - BAR) // 2
            bar = (inner[0], y, inner[2], y + BAR)
            sketch.box("tap", *bar)
            sketch.box(implant or ("psdm" if ring == "p" else "nsdm"),
                       bar[0], bar[1] - IMPLANT, bar[2], bar[3] + IMPLANT)
            sketch.box("li", *bar)
    return {"name": name, "kind": kind, "ring": RING_FOR[kind],
            "rows": [{"cell": name, "devices": devices(fingers, kind, i)} for i, fingers in enumerate(rows)]}


def write(tmp_path, name="grp", **options):
    layout = db.Layout()
    layout.dbu = 0.001
    group = draw_group(layout, name, **options)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path, group


def circuits_of(*groups_of_cells):
    return {cell: {"ports": ["d", "g", "s", "b"], "ring": "p", "rows": [], "groups": groups}
            for cell, groups in groups_of_cells}


def run(*args):
    return subprocess.run([PYTHON, "-m", "saktile.checks.rings", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# CLEAN GROUPS

@pytest.mark.parametrize("rows, findings", [
    ((FOUR,), "4/4 gates inside, 1 row of 4 gates, end dummies both"),
    ((FOUR, SIX), "10/10 gates inside, 2 rows of 4+6 gates, end dummies both / both"),
], ids=["one row", "two rows"])
def test_clean_n_group_passes(tmp_path, rows, findings):
    path, group = write(tmp_path, rows=rows)
    result, = check_group(path, group)
    assert result.passed, result.line()
    assert result.reasons == []
    assert (result.kind, result.ring, result.ring_state) == ("n", "p", "closed")
    assert [r.gates for r in result.rows] == [len(r) for r in rows]
    assert [r.tied for r in result.rows] == [(True, True)] * len(rows)
    assert result.line() == f"PASS group grp in grp.gds (n group, p ring closed, {findings})"


def test_clean_p_group_in_its_n_ring_passes(tmp_path):
    path, group = write(tmp_path, rows=(SIX, FOUR), kind="p")
    result, = check_group(path, group)
    assert result.passed, result.line()
    assert (result.ring, result.ring_state, result.gates_inside) == ("n", "closed", 10)


def test_ring_with_a_tap_bar_across_it_encloses_both_rows(tmp_path):
    path, group = write(tmp_path, rows=(FOUR, SIX), across=True)
    result, = check_group(path, group)
    assert result.passed, result.line()
    assert (result.ring_state, result.gates_inside, result.gates_total) == ("closed", 10, 10)


def test_ring_with_a_tap_bar_across_it_and_a_gap_below_fails(tmp_path):
    # the lower row's hole is open through the gap, so only the upper row is enclosed
    path, group = write(tmp_path, rows=(FOUR, SIX), across=True, gap=True)
    result, = check_group(path, group)
    assert not result.passed
    assert (result.ring_state, result.gates_inside) == ("closed", 6)
    assert result.reasons == ["4 of 10 gates lie outside the p-tap ring"]


def test_dummies_tied_through_the_metal_stack_pass(tmp_path):
    path, group = write(tmp_path, rows=(["stack", "active", "active", "stack"],))
    result, = check_group(path, group)
    assert result.passed, result.line()
    assert result.rows[0].tied == (True, True)


# RINGS

def test_ring_with_a_gap_of_one_tap_unit_fails(tmp_path):
    path, group = write(tmp_path, gap=True)
    result, = check_group(path, group)
    assert not result.passed
    assert result.ring_state == "open"
    assert result.gates_inside == 0
    assert "the p-tap ring is open" in result.reason
    assert result.line().startswith("FAIL group grp in grp.gds (n group, p ring open, 0/4 gates inside")


def test_ring_under_the_wrong_implant_fails(tmp_path):
    path, group = write(tmp_path, implant="nsdm")
    result, = check_group(path, group)
    assert not result.passed
    assert result.ring_state == "missing"
    assert "no p-tap" in result.reason


def test_n_ring_around_an_n_group_fails(tmp_path):
    path, group = write(tmp_path, ring="n")
    result, = check_group(path, group)
    assert not result.passed
    assert result.ring_state == "missing"
    assert "no p-tap" in result.reason
    assert "there is a closed n-tap" in result.reason
    assert "are not under nsdm outside any n-well" in result.reason


def test_p_ring_around_a_p_group_fails(tmp_path):
    path, group = write(tmp_path, kind="p", ring="p")
    result, = check_group(path, group)
    assert not result.passed
    assert "no n-tap" in result.reason


def test_description_asking_for_the_wrong_ring_fails(tmp_path):
    path, group = write(tmp_path)
    group["ring"] = "n"
    result, = check_group(path, group)
    assert not result.passed
    assert result.ring_state == "closed"
    assert "asks for an n ring around n devices, which need a p ring" in result.reason


def test_ring_that_misses_one_gate_fails(tmp_path):
    # a lone dummy finger on its own diffusion, above the ring
    path, group = write(tmp_path, rows=(FOUR, ["dummy"]), rings=[[0]], row_step=3600)
    result, = check_group(path, group)
    assert not result.passed
    assert (result.ring_state, result.gates_inside, result.gates_total) == ("closed", 4, 5)
    assert result.reasons == ["1 of 5 gates lie outside the p-tap ring"]


def test_ring_bar_across_the_device_implant_is_open(tmp_path):
    # The right bar runs down the last inner column to leave the right dummy outside. Where it crosses
    # the row's nsdm it is no p-tap, so the ring is open rather than short of one gate.
    path, group = write(tmp_path, right=3 * PITCH + 115)
    result, = check_group(path, group)
    assert not result.passed
    assert (result.ring_state, result.gates_inside) == ("open", 0)
    assert "the p-tap ring is open" in result.reason


@pytest.mark.parametrize("rows", [(FOUR, SIX), (SIX, FOUR)], ids=["larger on top", "larger below"])
def test_most_gates_in_one_ring_is_reported_in_both_orders(tmp_path, rows):
    path, group = write(tmp_path, rows=rows, rings=[[0], [1]], row_step=3600)
    result, = check_group(path, group)
    assert not result.passed
    assert (result.gates_inside, result.gates_total) == (6, 10)
    assert result.reasons == ["4 of 10 gates lie outside the p-tap ring"]


# DUMMIES

@pytest.mark.parametrize("missing, kept, fingers, x, device", [
    ("left", "right", ["active", "active", "dummy"], 0.400, "M0_0"),
    ("right", "left", ["dummy", "active", "active"], 2.200, "M0_2"),
])
def test_row_without_one_end_dummy_fails(tmp_path, missing, kept, fingers, x, device):
    path, group = write(tmp_path, rows=(fingers,))
    result, = check_group(path, group)
    assert not result.passed
    assert result.rows[0].ends == f"{kept} only"
    assert (f"row 1: the {missing} end gate at x = {x:.3f} um is not shorted to both of its diffusion pieces"
            in result.reasons)
    assert f"row 1: the description does not flag its {missing} end device {device} as a dummy" in result.reasons
    assert f"{kept} end" not in result.reason


def test_end_gate_on_its_gate_net_fails(tmp_path):
    # drawn and described as a dummy, but strapped to the gate net
    path, group = write(tmp_path, rows=(FOUR, ["dummy", "active", "active", "gate"]))
    result, = check_group(path, group)
    assert not result.passed
    assert result.rows[0].ends == "both"
    assert result.rows[1].ends == "left only"
    assert result.reasons == ["row 2: the right end gate at x = 3.100 um is not shorted to both of its diffusion pieces"]


@pytest.mark.parametrize("side, fingers, x", [("left", ["diode", "active", "active", "dummy"], 0.400),
                                              ("right", ["dummy", "active", "active", "diode"], 3.100)])
def test_diode_connected_end_finger_is_no_dummy(tmp_path, side, fingers, x):
    # a gate on one of its columns only, as a mirror's reference unit at the end of a row would be
    path, group = write(tmp_path, rows=(fingers,))
    result, = check_group(path, group)
    assert not result.passed
    assert result.reasons == [f"row 1: the {side} end gate at x = {x:.3f} um is not shorted to both of its diffusion pieces"]


def test_dummy_tie_broken_in_the_metal_stack_fails(tmp_path):
    path, group = write(tmp_path, rows=(["broken", "active", "active", "stack"],))
    result, = check_group(path, group)
    assert not result.passed
    assert result.rows[0].tied == (False, True)
    assert result.reasons == ["row 1: the left end gate at x = 0.400 um is not shorted to both of its diffusion pieces"]


def test_dummy_tied_on_a_pin_layer_only_fails(tmp_path):
    path, group = write(tmp_path, rows=(["dummy", "active", "active", "pin"],))
    result, = check_group(path, group)
    assert not result.passed
    assert result.reasons == ["row 1: the right end gate at x = 3.100 um is not shorted to both of its diffusion pieces"]


def test_end_dummy_not_flagged_in_the_description_fails(tmp_path):
    path, group = write(tmp_path)
    group["rows"][0]["devices"][-1]["dummy"] = False
    result, = check_group(path, group)
    assert not result.passed
    assert result.rows[0].ends == "left only"
    assert result.reasons == ["row 1: the description does not flag its right end device MD0_3 as a dummy"]


def test_described_dummy_gate_off_its_diffusion_nets_fails(tmp_path):
    path, group = write(tmp_path)
    group["rows"][0]["devices"][0]["g"] = "g"
    result, = check_group(path, group)
    assert not result.passed
    assert result.reasons == ["row 1: dummy MD0_0 has its gate on g, on neither of its diffusion nets"]


# DESCRIPTION AGAINST THE LAYOUT

def test_row_count_disagreement_fails(tmp_path):
    path, group = write(tmp_path, rows=(FOUR, SIX))
    del group["rows"][1]
    result, = check_group(path, group)
    assert not result.passed
    assert result.reasons == ["the layout has 2 rows of gated diffusion, the description 1"]


def test_gate_count_disagreement_fails(tmp_path):
    path, group = write(tmp_path, rows=(FOUR, SIX))
    del group["rows"][1]["devices"][2]
    result, = check_group(path, group)
    assert not result.passed
    assert result.reasons == ["row 2: the layout has 6 gates, the description 5 devices"]


def test_model_of_the_other_kind_fails(tmp_path):
    path, group = write(tmp_path)
    group["rows"][0]["devices"][1]["model"] = MODELS["p"]
    result, = check_group(path, group)
    assert not result.passed
    assert result.reasons == ["devices of this n group that are no nfet_g5v0d10v5: "
                              "M0_1 (sky130_fd_pr__pfet_g5v0d10v5)"]


# SEVERAL GROUPS

def two_groups(tmp_path, bad_first):
    layout = db.Layout()
    layout.dbu = 0.001
    good = draw_group(layout, "good")
    bad = draw_group(layout, "bad", gap=True)
    top = layout.create_cell("pair")
    top.insert(db.CellInstArray(layout.cell("good").cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(layout.cell("bad").cell_index(), db.Trans(10000, 0)))
    layout.write(str(tmp_path / "pair.gds"))
    return circuits_of(("pair", [bad, good] if bad_first else [good, bad]))


@pytest.mark.parametrize("bad_first", [True, False], ids=["bad first", "bad second"])
def test_one_bad_group_of_two_fails_the_whole(tmp_path, bad_first):
    summary = check_all(tmp_path, two_groups(tmp_path, bad_first))
    assert not summary.passed
    assert summary.failed_groups == ["bad"]
    assert sorted((r.group, r.passed) for r in summary.results) == [("bad", False), ("good", True)]
    lines = summary.report()
    assert lines[-1] == "rings: 1 groups passed, 1 failed"
    failing = [line.split(" (")[0] for line in lines[:-1] if line.startswith("FAIL")]
    assert failing == ["FAIL group bad in pair.gds"]


@pytest.mark.parametrize("bad_first", [True, False], ids=["bad first", "bad second"])
def test_one_bad_cell_of_two_fails_the_whole(tmp_path, bad_first):
    good_path, good = write(tmp_path, "good")
    bad_path, bad = write(tmp_path, "bad", rows=(["active", "active", "dummy"],))
    cells = [("bad", [bad]), ("good", [good])]
    summary = check_all(tmp_path, circuits_of(*(cells if bad_first else cells[::-1])))
    assert not summary.passed
    assert summary.failed_groups == ["bad"]
    assert summary.report()[-1] == "rings: 1 groups passed, 1 failed"


def test_cell_without_groups_is_reported_and_passes(tmp_path):
    path, group = write(tmp_path, "grp")
    write(tmp_path, "unit")
    circuits = circuits_of(("grp", [group]))
    circuits["unit"] = {"ports": ["d", "g", "s", "b"], "ring": "p", "rows": []}
    summary = check_all(tmp_path, circuits)
    assert summary.passed, summary.report()
    assert summary.ungrouped == ["unit"]
    assert summary.report()[1:] == ["unit: no matched group", "rings: 1 groups passed, 0 failed"]


# INPUTS THAT CANNOT BE READ

def test_missing_gds_fails(tmp_path):
    _, group = write(tmp_path)
    result, = check_group(tmp_path / "absent.gds", group)
    assert not result.passed
    assert "absent.gds: no such GDS file" in result.reason
    assert result.line().startswith("FAIL group grp in absent.gds: ")


def test_missing_gds_of_a_grouped_cell_fails_the_whole(tmp_path):
    _, group = write(tmp_path)
    circuits = circuits_of(("grp", [group]), ("gone", [dict(group, name="gone")]))
    summary = check_all(tmp_path, circuits)
    assert not summary.passed
    assert summary.failed_groups == ["gone"]
    assert "gone.gds: no such GDS file" in summary.results[1].reason


def test_missing_gds_of_an_ungrouped_cell_fails(tmp_path):
    summary = check_all(tmp_path, {"unit": {"ports": [], "ring": "p", "rows": []}})
    assert not summary.passed
    assert summary.errors and "no such GDS file" in summary.errors[0]
    assert summary.report()[-1] == "rings: 0 groups passed, 0 failed, 1 input error: FAIL, no matched group to check"


# A DESCRIPTION WITH NO GROUP: nothing was shown, so the check fails

def test_description_of_ungrouped_cells_only_fails(tmp_path):
    write(tmp_path, "unit")
    summary = check_all(tmp_path, {"unit": {"ports": ["d", "g", "s", "b"], "ring": "p", "rows": []}})
    assert not summary.passed
    assert summary.report() == ["unit: no matched group",
                                "rings: 0 groups passed, 0 failed: FAIL, no matched group to check"]


def test_empty_description_fails(tmp_path):
    summary = check_all(tmp_path, {})
    assert not summary.passed
    assert summary.report()[-1] == "rings: error: circuits: lists no cells"


def test_command_line_fails_on_a_description_with_no_group(tmp_path):
    write(tmp_path, "unit")
    (tmp_path / "circuits.json").write_text(json.dumps({"unit": {"ports": [], "ring": "p", "rows": []}}))
    done = run(tmp_path, tmp_path / "circuits.json")
    assert done.returncode != 0
    assert done.stdout.splitlines()[-1] == "rings: 0 groups passed, 0 failed: FAIL, no matched group to check"


@pytest.mark.parametrize("garble", ["random", "truncated", "text"])
def test_garbled_gds_fails(tmp_path, garble):
    path, group = write(tmp_path)
    good = path.read_bytes()
    path.write_bytes({"random": random.Random(2026).randbytes(4096),
                      "truncated": good[:len(good) // 2],
                      "text": b"this is not a stream file\n"}[garble])
    result, = check_group(path, group)
    assert not result.passed
    assert "not a readable GDS file" in result.reason


def test_group_absent_from_the_gds_fails(tmp_path):
    path, group = write(tmp_path)
    group["name"] = "elsewhere"
    result, = check_group(path, group)
    assert not result.passed
    assert "grp.gds has no cell named 'elsewhere' (cells: grp)" in result.reason


def test_gds_without_its_top_cell_fails(tmp_path):
    path, group = write(tmp_path)
    path.rename(tmp_path / "other.gds")
    summary = check_all(tmp_path, circuits_of(("other", [group])))
    assert not summary.passed
    assert "has no cell named 'other'" in summary.results[0].reason


def test_missing_circuits_file_fails(tmp_path):
    summary = check_all(tmp_path, tmp_path / "circuits.json")
    assert not summary.passed
    assert "no such circuits file" in summary.fatal
    assert summary.report()[-1].startswith("rings: error: ")


@pytest.mark.parametrize("text", [b'{"grp": {"groups": [', b"[1, 2]", b"{}", b"\xff\xfe\x00garbage"],
                         ids=["cut short", "a list", "no cells", "not text"])
def test_garbled_circuits_file_fails(tmp_path, text):
    (tmp_path / "circuits.json").write_bytes(text)
    summary = check_all(tmp_path, tmp_path / "circuits.json")
    assert not summary.passed
    assert summary.fatal and "circuits.json" in summary.fatal


@pytest.mark.parametrize("key", GROUP_KEYS)
def test_group_without_a_key_fails(tmp_path, key):
    path, group = write(tmp_path)
    del group[key]
    result, = check_group(path, group)
    assert not result.passed
    assert f"group description lacks key '{key}'" in result.reason


@pytest.mark.parametrize("key", DEVICE_KEYS)
def test_device_without_a_key_fails(tmp_path, key):
    path, group = write(tmp_path)
    del group["rows"][0]["devices"][1][key]
    result, = check_group(path, group)
    assert not result.passed
    assert f"device 2 of row 1 of the description lacks key '{key}'" in result.reason


def test_row_without_devices_fails(tmp_path):
    path, group = write(tmp_path)
    del group["rows"][0]["devices"]
    result, = check_group(path, group)
    assert not result.passed
    assert "row 1 of the description lacks key 'devices'" in result.reason


def test_named_cell_absent_from_the_description_fails(tmp_path):
    path, group = write(tmp_path)
    summary = check_all(tmp_path, circuits_of(("grp", [group])), ["grp", "nothere"])
    assert not summary.passed
    assert summary.errors == ["nothere: not in the circuits description"]


# COMMAND LINE

def test_command_line_passes_a_clean_group(tmp_path):
    _, group = write(tmp_path)
    (tmp_path / "circuits.json").write_text(json.dumps(circuits_of(("grp", [group]))))
    done = run(tmp_path, tmp_path / "circuits.json")
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("PASS group grp in grp.gds (")
    assert lines[-1] == "rings: 1 groups passed, 0 failed"


def test_command_line_fails_on_a_garbled_gds(tmp_path):
    path, group = write(tmp_path)
    (tmp_path / "circuits.json").write_text(json.dumps(circuits_of(("grp", [group]))))
    path.write_bytes(random.Random(7).randbytes(2048))
    done = run(tmp_path, tmp_path / "circuits.json")
    assert done.returncode != 0
    lines = done.stdout.splitlines()
    assert lines[0].startswith("FAIL group grp in grp.gds: ")
    assert "not a readable GDS file" in lines[0]
    assert lines[-1] == "rings: 0 groups passed, 1 failed"


def test_command_line_fails_on_a_missing_circuits_file(tmp_path):
    done = run(tmp_path, tmp_path / "circuits.json")
    assert done.returncode != 0
    assert done.stdout.splitlines()[-1].startswith("rings: error: ")
    assert "no such circuits file" in done.stdout


def test_command_line_fails_on_a_group_without_a_key(tmp_path):
    _, group = write(tmp_path)
    del group["kind"]
    (tmp_path / "circuits.json").write_text(json.dumps(circuits_of(("grp", [group]))))
    done = run(tmp_path, tmp_path / "circuits.json", "grp")
    assert done.returncode != 0
    assert "group description lacks key 'kind'" in done.stdout


# SPLIT GROUPS: each member a ringed cell of its own, placed in a sub-cell of the cell that the description names

def write_split(tmp_path, reference=None, output=None, deeper=False):
    """A cell 'top' placing a reference member and an output member side by side; each member is drawn by
    draw_group with the options given. deeper puts the output member inside a sub-cell of its own."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    members = []
    for i, (cell, role, options) in enumerate((("ref", "reference", reference or {}),
                                               ("out", "output", output or {}))):
        group = draw_group(layout, cell, **options)
        holder = top
        if deeper and role == "output":
            holder = layout.create_cell("half")
            top.insert(db.CellInstArray(holder.cell_index(), db.Trans(0, 0)))
        holder.insert(db.CellInstArray(layout.cell(cell).cell_index(), db.Trans(i * 20000, 0)))
        members.append({"cell": cell, "role": role, "rows": group["rows"]})
    layout.write(str(tmp_path / "top.gds"))
    return {"name": "mirror", "kind": "n", "ring": "p", "rows": [], "members": members}


@pytest.mark.parametrize("deeper", [False, True], ids=["members in the top cell", "one member a level down"])
def test_clean_split_group_checks_every_member(tmp_path, deeper):
    group = write_split(tmp_path, deeper=deeper)
    summary = check_all(tmp_path, circuits_of(("top", [group])))
    assert summary.passed, summary.report()
    assert [line.split(" (")[0] for line in summary.report()[:2]] == [
        "PASS group mirror member ref", "PASS group mirror member out"]
    assert summary.report()[-1] == "rings: 1 groups passed, 0 failed"


@pytest.mark.parametrize("broken", ["reference", "output"])
def test_split_group_names_the_member_that_fails(tmp_path, broken):
    faults = {"reference": dict(reference={"rows": (["active", "active", "active", "dummy"],)}),
              "output": dict(output={"gap": True})}
    group = write_split(tmp_path, **faults[broken])
    summary = check_all(tmp_path, circuits_of(("top", [group])))
    assert not summary.passed
    assert summary.failed_groups == ["mirror"]
    failing = [line for line in summary.report() if line.startswith("FAIL")]
    cell = "ref" if broken == "reference" else "out"
    assert len(failing) == 1 and failing[0].startswith(f"FAIL group mirror member {cell} ({broken}) in top.gds")
    assert summary.report()[-1] == "rings: 0 groups passed, 1 failed"


def test_split_group_with_a_member_not_in_the_layout_fails(tmp_path):
    group = write_split(tmp_path)
    group["members"][1]["cell"] = "gone"
    summary = check_all(tmp_path, circuits_of(("top", [group])))
    assert not summary.passed
    assert "has no cell named 'gone'" in summary.results[1].reason


@pytest.mark.parametrize("change, message", [
    (lambda g: g.update(members=[]), "split group description has no members"),
    (lambda g: g["members"][0].update(role="input"), "role 'input' must be one of reference, output"),
    (lambda g: g["members"][1].update(role="reference"), "it needs one reference and at least one output"),
    (lambda g: g["members"][0].pop("rows"), "member 1 of the description lacks key 'rows'"),
    (lambda g: g["members"][1].update(cell="ref"), "names one member cell twice"),
    (lambda g: g.update(rows=g["members"][0]["rows"]), "has rows of its own"),
], ids=["no members", "unknown role", "no output", "member without rows", "a member twice", "rows and members"])
def test_garbled_split_description_fails(tmp_path, change, message):
    group = write_split(tmp_path)
    change(group)
    summary = check_all(tmp_path, circuits_of(("top", [group])))
    assert not summary.passed
    assert message in summary.report()[0]


# FAMILIES: the members of one mirror interleaved in one ring, drawn by the project's generator

CLEAN = (("ref", 1, True), ("a", 2, False), ("b", 1, False))
FAR = 10 ** 9           # nm, beyond any drawn shape


def write_family(tmp_path, members=CLEAN, rows=1, w=4, kind="n", edit=None):
    """Draws a family 'fam' of L = 1 um into fam.gds and returns its group's description, as the build writes it.
    members lists (name, units, diode); edit takes the flattened cell's tap region and returns the one to keep."""
    parts = [FamilyMember(name, f"cell_{name}", units, diode) for name, units, diode in members]
    design, circuit, _ = family(kind, w, 1, parts, rows=rows, name="fam")
    path = export.write_gds(design, tmp_path / "fam.gds", "fam")
    if edit:
        layout = db.Layout()
        layout.read(str(path))
        top = layout.top_cell()
        top.flatten(True)
        shapes = top.shapes(layout.layer(*gds_number("tap")))
        taps = db.Region(shapes).merged()
        shapes.clear()
        shapes.insert(edit(taps))
        layout.write(str(path))
    write_circuits({"fam": circuit}, tmp_path / "circuits.json")
    return json.loads((tmp_path / "circuits.json").read_text())["fam"]["groups"][0]


def inner_bar(taps):
    """Bottom and top edge of the one tap bar across a two-row ring."""
    ring, = [p for p in taps.each() if p.holes() == 2]
    lower, upper = sorted((db.Region(db.Polygon(list(ring.each_point_hull()))) - taps).each(),
                          key=lambda hole: hole.bbox().bottom)
    return lower.bbox().top, upper.bbox().bottom


def keep_upper_loop(taps):
    return taps - db.Region(db.Box(-FAR, -FAR, FAR, inner_bar(taps)[0]))


def keep_lower_loop(taps):
    return taps - db.Region(db.Box(-FAR, inner_bar(taps)[1], FAR, FAR))


def split_inner_bar(taps):
    # a cut along the middle of the bar leaves two closed rings, one around each row
    bottom, top = inner_bar(taps)
    middle = (bottom + top) // 2
    return taps - db.Region(db.Box(-FAR, middle - 20, FAR, middle + 20))


def family_lines(tmp_path, group):
    summary = check_all(tmp_path, circuits_of(("fam", [group])))
    return summary, {line.split(" member ")[1].split(" ")[0]: line for line in summary.report()[:-1]}


def test_clean_family_passes_and_names_every_member(tmp_path):
    summary, lines = family_lines(tmp_path, write_family(tmp_path))
    assert summary.passed, summary.report()
    assert [line.split(" (")[0] for line in summary.report()[:3]] == [
        "PASS group fam member ref", "PASS group fam member a", "PASS group fam member b"]
    assert lines["a"] == ("PASS group fam member a (output) in fam.gds (n family, p ring closed, 4/4 of its gates "
                          "inside, in row 1 of 1, end dummies both)")
    assert lines["ref"].startswith("PASS group fam member ref (reference) in fam.gds (")
    assert summary.report()[-1] == "rings: 1 groups passed, 0 failed"


def test_clean_p_family_on_the_command_line_passes(tmp_path):
    group = write_family(tmp_path, kind="p", rows=2, members=(("a", 5, False), ("b", 1, False)))
    (tmp_path / "circuits.json").write_text(json.dumps(circuits_of(("fam", [group]))))
    done = run(tmp_path, tmp_path / "circuits.json")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == [
        "PASS group fam member a (output) in fam.gds (p family, n ring closed, 10/10 of its gates inside, in rows 1, 2 "
        "of 2, end dummies both / both)",
        "PASS group fam member b (output) in fam.gds (p family, n ring closed, 2/2 of its gates inside, in row 2 of 2, "
        "end dummies both)",
        "rings: 1 groups passed, 0 failed"]


def test_family_without_its_ring_fails_every_member(tmp_path):
    summary, lines = family_lines(tmp_path, write_family(tmp_path, edit=lambda taps: db.Region()))
    assert not summary.passed
    assert summary.failed_groups == ["fam"]
    assert sorted(lines) == ["a", "b", "ref"]
    for name, line in lines.items():
        assert line.startswith(f"FAIL group fam member {name} ("), line
        assert "p ring missing" in line and line.endswith("no p-tap (tap under psdm, outside any n-well) in the group")


@pytest.mark.parametrize("row, failing", [(0, ["a"]), (1, ["a", "b"])], ids=["lower row", "upper row"])
def test_row_without_end_dummies_fails_the_members_of_that_row(tmp_path, monkeypatch, row, failing):
    # the lower row holds units a a a, the upper a b a, so b has no device in the lower row
    patterns = []

    def segment_row(pattern, *args, **options):
        if len(patterns) == row:
            options["dummies"] = 0
        patterns.append(pattern)
        return group_module.segment_row(pattern, *args, **options)

    monkeypatch.setattr(family_module, "segment_row", segment_row)
    summary, lines = family_lines(tmp_path, write_family(tmp_path, rows=2, members=(("a", 5, False), ("b", 1, False))))
    assert not summary.passed
    assert [name for name, line in lines.items() if line.startswith("FAIL")] == failing
    for name in failing:
        assert f"row {row + 1}: the left end gate at x = 0.290 um is not shorted" in lines[name]
        assert f"row {row + 1}: the description does not flag its left end device" in lines[name]
    if "b" not in failing:
        assert lines["b"].startswith("PASS group fam member b (output) in fam.gds (n family, p ring closed, 2/2 of its "
                                     "gates inside, in row 2 of 2, end dummies both)")


@pytest.mark.parametrize("order, edit, kept", [
    ((("a", 3, False), ("b", 1, False)), keep_upper_loop, 2),
    ((("b", 1, False), ("a", 3, False)), keep_lower_loop, 1),
], ids=["outside member first", "outside member last"])
def test_member_with_gates_outside_the_ring_fails(tmp_path, order, edit, kept):
    # Two rows of two units with a tap bar across the ring between them, and only the loop around b's row left. b
    # has its one unit in the upper row when listed last and in the lower when listed first; a has units in both.
    group = write_family(tmp_path, members=order, rows=2, w=20, edit=edit)
    summary, lines = family_lines(tmp_path, group)
    assert not summary.passed
    assert list(lines) == [name for name, _, _ in order]
    assert lines["b"].startswith("PASS group fam member b (output) in fam.gds (n family, p ring closed, 2/2 of its "
                                 f"gates inside, in row {kept} of 2")
    assert lines["a"].startswith("FAIL group fam member a (output) in fam.gds (n family, p ring closed, 2/6 of its "
                                 "gates inside, in rows 1, 2 of 2, end dummies both / both): ")
    outside = [d["name"] for d in group["rows"][2 - kept]["devices"] if not d["dummy"]]
    assert lines["a"].endswith(": 4 of its 6 gates lie outside the p-tap ring: " + ", ".join(outside))
    assert "of 12 gates lie outside" not in lines["a"]


@pytest.mark.parametrize("flip", [False, True], ids=["larger row below", "larger row above"])
def test_member_in_the_ring_with_the_most_gates_passes(tmp_path, flip):
    # rows of four and three units, each in a ring of its own; b has its one unit in the larger row
    group = write_family(tmp_path, members=(("a", 6, False), ("b", 1, False)), rows=2, w=20, edit=split_inner_bar)
    if flip:
        layout = db.Layout()
        layout.read(str(tmp_path / "fam.gds"))
        layout.top_cell().transform(db.Trans.M0)
        layout.write(str(tmp_path / "fam.gds"))
        group["rows"].reverse()
    larger = 2 if flip else 1
    summary, lines = family_lines(tmp_path, group)
    assert not summary.passed
    assert lines["b"].startswith(f"PASS group fam member b (output) in fam.gds (n family, p ring closed, 2/2 of its "
                                 f"gates inside, in row {larger} of 2")
    assert lines["a"].startswith("FAIL group fam member a (output) in fam.gds (n family, p ring closed, 6/12 of its "
                                 "gates inside")
    assert lines["a"].endswith(": 6 of its 12 gates lie outside the p-tap ring: MA_6, MA_7, MA_8, MA_9, ...")


def test_family_row_shorter_in_the_description_fails_every_member(tmp_path):
    group = write_family(tmp_path)
    del group["rows"][0]["devices"][1]
    group["members"][0]["devices"].remove("MA_0")
    summary, lines = family_lines(tmp_path, group)
    assert not summary.passed
    for name, line in lines.items():
        assert line.startswith(f"FAIL group fam member {name} (")
        assert "its gates not matched to the layout's" in line
        assert line.endswith(": row 1: the layout has 10 gates, the description 9 devices")


@pytest.mark.parametrize("change, message", [
    (lambda g: g["members"][1].update(devices=["MX_9", "MB_1"]),
     "member a: device 'MX_9' is not in the family's rows"),
    (lambda g: g["members"][1]["devices"].append("MD_0"), "member a: device MD_0 is a dummy"),
    (lambda g: g["members"][2]["devices"].append("MB_0"), "device MB_0 is claimed by member a and by member b"),
    (lambda g: g["members"][1].update(role="reference"), "family has 2 references (ref, a); it holds at most one"),
    (lambda g: g["members"][1].pop("name"), "member 2 of the description lacks key 'name'"),
    (lambda g: g["members"][1].update(name=""), "member 2: name '' is not a member name"),
    (lambda g: g["members"][1].pop("devices"), "member 2 of the description lacks key 'devices'"),
    (lambda g: g["members"][1].update(devices=[]), "member a has no devices"),
    (lambda g: g["members"][2]["devices"].pop(), "devices of the family's rows that belong to no member: MC_1"),
    (lambda g: g.update(members=[]), "family description has no members"),
    (lambda g: g["members"][1].update(cell="other"), "member a: cell 'other' is not its family's cell 'fam'"),
    (lambda g: g["members"][2].update(name="a"), "family names one member twice"),
    (lambda g: g["members"][1].update(rows=g["rows"]), "member 2 of the description has rows of its own"),
], ids=["device not in the rows", "dummy device", "device of two members", "two references", "member without name",
        "empty name", "member without devices", "no devices", "device of no member", "no members",
        "member of another cell", "a member twice", "rows and members"])
def test_garbled_family_description_fails(tmp_path, change, message):
    group = write_family(tmp_path)
    change(group)
    summary = check_all(tmp_path, circuits_of(("fam", [group])))
    assert not summary.passed
    assert summary.failed_groups == ["fam"]
    assert len(summary.results) == 1
    assert summary.report()[0].startswith("FAIL group fam in fam.gds: ")
    assert message in summary.report()[0]
