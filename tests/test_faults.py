import json
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

FAULTS = [fault for config in ("primitives", "amplifier_parts", "amplifier")
          for fault in tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text()).get("fault", [])]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
PYTHON = str(ROOT / ".venv" / "bin" / "python")
SUBCELLS = ("stage1", "cmfb1", "stage2_half", "cmfb2", "bias")


def test_every_patch_is_planted_by_a_fault():
    planted = {f["patch"] for f in FAULTS if "patch" in f}
    assert planted == {str(p.relative_to(ROOT)) for p in PATCHES}
    assert {f["name"] for f in FAULTS} >= {"ring_deleted", "dummies_deleted", "startup_deleted", "comp_cap_quarter",
                                          "cm2_tail_one_unit", "family_ring_deleted", "family_dummies_deleted"}


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_says_it_is_a_test_bug_and_still_applies(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    run = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAILED" not in run.stdout and "fuzz" not in run.stdout, run.stdout


def copy_of_the_project(folder):
    """The files of the working tree that git tracks or would add, copied into folder."""
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, check=True).stdout.decode().split("\0")
    for name in filter(None, listed):
        # a tracked file deleted in the working tree is still listed
        if (ROOT / name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, folder / name)
    return folder


def test_family_ring_deleted_fails_every_member_of_the_family(tmp_path):
    # The copy runs on the project's environment, whose editable install points at the working tree; python -m puts
    # the copy's own folder first on the path, so its patched package is the one imported.
    copy = copy_of_the_project(tmp_path / "project")
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "family_ring_deleted.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    out = tmp_path / "build"
    built = subprocess.run([PYTHON, "-m", "saktile.build", "--out", str(out), *SUBCELLS], cwd=copy,
                           capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stdout + built.stderr
    check = [PYTHON, "-m", "saktile.checks.rings", str(out / "gds"), str(out / "report" / "circuits.json")]
    done = subprocess.run(check, cwd=copy, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()

    circuits = json.loads((out / "report" / "circuits.json").read_text())
    assert sorted(circuits) == sorted(SUBCELLS)
    family, = [g for g in circuits["bias"]["groups"] if g["name"] == "amp_bias_pbias"]
    members = [m["name"] for m in family["members"]]
    assert len(members) > 1
    failing = [line for line in lines if line.startswith("FAIL")]
    assert [line.split(" (")[0] for line in failing] == [f"FAIL group amp_bias_pbias member {m}" for m in members]
    assert all("n ring missing" in line for line in failing)
    passing = [line for line in lines if line.startswith("PASS group ")]
    assert len(failing) + len(passing) == len(lines) - 1
    groups = {g["name"] for c in circuits.values() for g in c["groups"]}
    assert {line.split()[2] for line in passing} == groups - {"amp_bias_pbias"}
    assert lines[-1] == f"rings: {len(groups) - 1} groups passed, 1 failed"
