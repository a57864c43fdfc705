import random
import tomllib

import pytest

from conftest import ROOT, load_script
from saktile.sizing.limits import Check
from saktile.sizing.model import SizingError

draws = load_script(ROOT / "scripts" / "draw_designs.py")
CASES = ROOT / "tests" / "cases" / "draws"

# the ranges of the review's draws
RANGES = {"tail_ua": (80, 120), "stage2_ua": (90, 120), "ugb_mhz": (43, 59), "cmfb2_tail_units": (4, 8),
          "pair_sigma_mv": (0.75, 1.14)}


def met(name="supply current"):
    return Check(name, 0.5, 0.9, "max", "mA", "at tt")


def unmet(name="supply current"):
    return Check(name, 1.2, 0.9, "max", "mA", "at tt")


@pytest.fixture
def stub_sizing(monkeypatch):
    """A sizing that refuses odd loop tails, as the real one does, and accepts the rest; its calls are counted."""
    calls = []

    def size(choices):
        calls.append(dict(choices))
        if choices["cmfb2_tail_units"] % 2:
            raise SizingError("odd tail")
        return choices

    monkeypatch.setattr(draws.sizing, "size", size)
    monkeypatch.setattr(draws, "evaluate", lambda design: ({"corner": "tt"}, {}, {"tt": {}}, [met()]))
    monkeypatch.setattr(draws, "design_toml", lambda design, nominal, tt, checks: "# stub\n")
    return calls


# DRAWS

def test_a_seed_gives_the_same_choices_twice(stub_sizing):
    first, second = draws.accept(5), draws.accept(5)
    assert (first.choices, first.draws) == (second.choices, second.draws)
    sequence = [draws.draw(random.Random(3)) for _ in range(2)]
    assert sequence[0] == sequence[1]
    assert draws.accept(6).choices != first.choices


def test_the_draws_stay_within_the_ranges():
    seen = {name: set() for name in RANGES}
    for seed in range(40):
        rng = random.Random(seed)
        for _ in range(50):
            choices = draws.draw(rng)
            assert list(choices) == list(RANGES)
            for name, value in choices.items():
                low, high = RANGES[name]
                assert low <= value <= high, (name, value)
                seen[name].add(value)
            assert isinstance(choices["cmfb2_tail_units"], int)
            assert choices["tail_ua"] % 10 == 0 and choices["stage2_ua"] % 10 == 0
            assert choices["ugb_mhz"] * 2 == round(choices["ugb_mhz"] * 2)
            assert choices["pair_sigma_mv"] == round(choices["pair_sigma_mv"], 2)
    for name, (low, high) in RANGES.items():
        assert min(seen[name]) == low and max(seen[name]) == high, name


def test_a_refused_draw_is_drawn_again(stub_sizing):
    accepted = draws.accept(8)
    assert accepted.draws == 4 and accepted.choices["cmfb2_tail_units"] == 8
    assert len(stub_sizing) == 4


def test_a_seed_that_the_sizing_always_refuses_fails_after_the_count(monkeypatch):
    calls = []

    def refuse(choices):
        calls.append(choices)
        raise SizingError("refused")

    monkeypatch.setattr(draws.sizing, "size", refuse)
    with pytest.raises(draws.Refused, match="no draw of 7 accepted"):
        draws.accept(1, tries=7)
    assert len(calls) == 7


def test_a_failed_assertion_is_a_refusal(monkeypatch, tmp_path):
    monkeypatch.setattr(draws.sizing, "size", lambda choices: choices)
    monkeypatch.setattr(draws, "evaluate", lambda design: ({"corner": "tt"}, {}, {"tt": {}}, [met("a"), unmet()]))

    def no_build(folder, design_path):
        raise AssertionError("a refused seed is not built")

    monkeypatch.setattr(draws, "build", no_build)
    result = draws.run_seed(2, tmp_path, {}, tries=3)
    assert not result.passed
    assert "no draw of 3 accepted" in result.reason and "supply current" in result.reason
    assert "FAIL" in draws.line(result)
    assert "| 2 |" in draws.summary([result], "a test")


def test_a_crash_fails_the_seed_and_the_run(monkeypatch, tmp_path, capsys):
    def crash(seed, out, committed, tries):
        raise RuntimeError("layout code mid-edit")

    monkeypatch.setattr(draws, "run_seed", crash)
    assert draws.main(["4", "--out", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "seed 4: none accepted" in printed and "FAIL: crash: RuntimeError: layout code mid-edit" in printed
    assert "FAIL: crash" in (tmp_path / "summary.md").read_text()


# SIGNOFF'S OUTPUT

def test_a_passing_run_passes():
    assert draws.judge((CASES / "pass.txt").read_text()) == (True, "")


def test_a_failing_run_fails_with_its_items():
    passed, reason = draws.judge((CASES / "fail.txt").read_text(), 1)
    assert not passed
    assert "drc FAIL" in reason and "lvs FAIL" in reason
    assert "fail cmfb1: Xpbias_family/Xmprepsrc/XMU_0" in reason
    assert "fail stage2_half/m1.1" in reason
    assert "exit status 1" in reason


@pytest.mark.parametrize("case", ["garbled.txt", "empty.txt"])
def test_an_unreadable_output_fails(case):
    passed, reason = draws.judge((CASES / case).read_text())
    assert not passed and reason


@pytest.mark.parametrize("change", ["no verdict", "a group missing", "exit status"])
def test_a_passing_output_cut_or_refused_fails(change):
    lines = (CASES / "pass.txt").read_text().splitlines()
    status = 0
    if change == "no verdict":
        lines = lines[:-1]
    elif change == "a group missing":
        lines = [line for line in lines if not line.startswith("PASS  pex")]
    else:
        status = 1
    assert not draws.judge("\n".join(lines), status)[0]


def test_a_missing_report_fails(tmp_path):
    passed, reason = draws.judge_report(tmp_path / "report.json")
    assert not passed and "unreadable" in reason


# CONFIGURATION

def test_the_configuration_keeps_cells_and_ports_and_points_at_the_draw():
    folder = ROOT / "build" / "draws" / "seed_9"
    written = tomllib.loads(draws.configuration(folder))
    parts = tomllib.loads(draws.PARTS.read_text())
    assert written["cell"] == parts["cell"]
    assert written["library"]["cells"] == parts["library"]["cells"]
    assert written["library"]["layout"] == "build/draws/seed_9/gds/{cell}.gds"
    assert written["library"]["schematic"] == "build/draws/seed_9/netlists/{cell}.spice"
    assert not set(written) & {"bench", "spec", "rebuilt", "fault", "goal"}
