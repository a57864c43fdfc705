import os
import subprocess
import sys

import pytest
from laygo2.object.database import Design

from saktile.export import as_cell, write_gds
from saktile.measure import MeasureError, device_area_um2, placed_area_um2
from saktile.primitives.array import unit_array
from saktile.tech.grids import placement_grid

from conftest import ROOT

CELLS = ROOT / "benches" / "parts" / "cells.py"
CASES = ROOT / "tests" / "cases" / "cells"


# DEVICE AREA from an extracted netlist

def test_live_devices_count_and_dummies_do_not():
    # 4 x 2 and 4 x 1 of gate, a 0.35 x 10 strip and a 7 x 7 plate; the four devices on one net each are dummies
    assert device_area_um2(CASES / "live_and_dummies.spice") == pytest.approx(8 + 4 + 3.5 + 49)


def test_a_diode_connected_transistor_is_live():
    assert device_area_um2(CASES / "diode.spice") == pytest.approx(16)


@pytest.mark.parametrize("case, message", [
    ("only_dummies.spice", "no live device"),
    ("no_length.spice", "a device needs its W and L"),
    ("garbled_length.spice", "a device needs its W and L"),
    ("empty.spice", "empty netlist"),
    ("absent.spice", "no such netlist"),
])
def test_a_netlist_without_a_readable_live_device_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        device_area_um2(CASES / case)


# CELLS' AREA from a built layout

def two_cells(tmp_path, overlap):
    """Two one-unit arrays side by side in a top cell, their boxes overlapping by overlap nm."""
    unit, _, report = unit_array("n", 4, 1, 1, name="probe_unit")
    width = round(report["width_um"] * 1000)
    top = Design(name="top", libname="saktile")
    step = 5
    top.place(as_cell(unit, "a"), placement_grid(), [0, 0])
    top.place(as_cell(unit, "b"), placement_grid(), [(width - overlap) // step, 0])
    path = write_gds(top, tmp_path / "top.gds", "top")
    return path, report["area_um2"]


@pytest.mark.parametrize("overlap", [0, 540])
def test_the_placed_cells_count_once_where_they_overlap(tmp_path, overlap):
    path, one = two_cells(tmp_path, overlap)
    height = unit_array("n", 4, 1, 1, name="probe_unit")[2]["height_um"]
    assert placed_area_um2(path, "top") == pytest.approx(2 * one - overlap / 1000 * height, abs=1e-3)


def test_a_layout_that_cannot_be_read_fails(tmp_path):
    path, _ = two_cells(tmp_path, 0)
    with pytest.raises(MeasureError, match="no cell named 'other'"):
        placed_area_um2(path, "other")
    with pytest.raises(MeasureError, match="places no cell"):
        placed_area_um2(path, "probe_unit")
    with pytest.raises(MeasureError, match="no such GDS file"):
        placed_area_um2(tmp_path / "absent.gds", "top")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(MeasureError, match="not a readable GDS file"):
        placed_area_um2(garbled, "top")


# THE BENCH

def run_cells(*args, netlist=None):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_NETLIST"}
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = str(netlist)
    done = subprocess.run([sys.executable, str(CELLS), *args], capture_output=True, text=True, env=env, cwd=ROOT)
    return done.returncode, dict(line.split(" = ") for line in done.stdout.splitlines()), done.stderr


def test_the_bench_prints_cells_devices_and_their_ratio(tmp_path):
    path, one = two_cells(tmp_path, 0)
    (tmp_path / "gds").mkdir()
    path.rename(tmp_path / "gds" / "top.gds")
    status, figures, _ = run_cells("top", str(tmp_path), netlist=CASES / "live_and_dummies.spice")
    assert status == 0
    assert float(figures["cells_um2"]) == pytest.approx(2 * one, rel=1e-5)
    assert float(figures["devices_um2"]) == pytest.approx(64.5)
    assert float(figures["cells_factor"]) == pytest.approx(2 * one / 64.5, rel=1e-5)
    # two abutted boxes of one cell's height and twice its width: the outline is the cells, a factor of 1
    assert float(figures["subcell_um2"]) == pytest.approx(2 * one, rel=1e-5)
    assert float(figures["width_um"]) * float(figures["height_um"]) == pytest.approx(2 * one, rel=1e-5)
    assert float(figures["subcell_factor"]) == pytest.approx(1.0, rel=1e-5)


def test_a_gap_between_the_cells_counts_in_the_sub_cell_and_not_in_the_cells(tmp_path):
    # a second cell 540 nm apart: the outline grows by 540 nm of the cells' height, the cells do not
    path, one = two_cells(tmp_path, -540)
    (tmp_path / "gds").mkdir()
    path.rename(tmp_path / "gds" / "top.gds")
    status, figures, _ = run_cells("top", str(tmp_path), netlist=CASES / "live_and_dummies.spice")
    height = float(figures["height_um"])
    assert status == 0
    assert float(figures["cells_um2"]) == pytest.approx(2 * one, rel=1e-5)
    assert float(figures["subcell_um2"]) == pytest.approx(2 * one + 0.54 * height, rel=1e-5)
    assert float(figures["subcell_factor"]) == pytest.approx((2 * one + 0.54 * height) / (2 * one), rel=1e-5)


@pytest.mark.parametrize("args, netlist, message", [
    ((), CASES / "diode.spice", "give the sub-cell"),
    (("top", "build", "extra"), CASES / "diode.spice", "give the sub-cell"),
    (("top",), None, "SIGNOFF_NETLIST is not set"),
    (("absent_cell", "build"), CASES / "diode.spice", "no such GDS file"),
])
def test_the_bench_fails_and_prints_no_figure_on_bad_input(args, netlist, message):
    status, figures, errors = run_cells(*args, netlist=netlist)
    assert status == 1 and figures == {}
    assert message in errors


def test_cmfb1s_devices_are_the_sum_of_its_units(built):
    # W = 4 um fingers, two a unit: the replica's source and both tails, 2 units each at L = 2 um (96 um2); the
    # two diodes, 4 units each at L = 2 um (128); the replica, 1 unit at L = 1 um (8); both pairs, 1 unit a side at
    # L = 1 um (32)
    _, reports = built
    assert reports["cmfb1"]["device_area_um2"] == pytest.approx(96 + 128 + 8 + 32)
