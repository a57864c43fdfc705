import json
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "parts" / "estimate.py"
GOOD = {"area_um2": 30000, "tiled_um2": 25000, "subcells_um2": 24000, "device_area_um2": 10000,
        "top_over_subcells": 1.2}


def run(tmp_path, content, netlist=".subckt stage1 a b\n.ends\n"):
    if content is not None:
        (tmp_path / "report").mkdir()
        (tmp_path / "report" / "floorplan.json").write_text(content)
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_NETLIST"}
    if netlist is not None:
        (tmp_path / "cell.spice").write_text(netlist)
        env["SIGNOFF_NETLIST"] = str(tmp_path / "cell.spice")
    done = subprocess.run([sys.executable, str(BENCH), str(tmp_path)], capture_output=True, text=True, env=env)
    return done.returncode, dict(line.split(" = ") for line in done.stdout.splitlines()), done.stderr


def test_the_bench_prints_the_estimate_and_its_factors(tmp_path):
    status, figures, _ = run(tmp_path, json.dumps(GOOD))
    assert status == 0
    assert float(figures["area_um2"]) == 30000
    assert float(figures["top_factor"]) == pytest.approx(1.2)
    assert float(figures["steps_factor"]) == pytest.approx(3.0)


@pytest.mark.parametrize("content, message", [
    (None, "no floorplan estimate"),
    ("{not json", "not JSON"),
    (json.dumps({k: v for k, v in GOOD.items() if k != "top_over_subcells"}), "no figure for top_over_subcells"),
    (json.dumps(GOOD | {"area_um2": "big"}), "no figure for area_um2"),
])
def test_a_missing_or_garbled_estimate_fails(tmp_path, content, message):
    status, figures, errors = run(tmp_path, content)
    assert status == 1 and figures == {} and message in errors


@pytest.mark.parametrize("netlist, message", [(None, "SIGNOFF_NETLIST is not set"), ("* empty\n", "no extracted sub-cell")])
def test_an_estimate_without_the_built_netlist_fails(tmp_path, netlist, message):
    status, figures, errors = run(tmp_path, json.dumps(GOOD), netlist=netlist)
    assert status == 1 and figures == {} and message in errors
