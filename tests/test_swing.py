import math
import re

import pytest

from conftest import ROOT
from saktile.sizing import sweep

CASES = ROOT / "tests" / "cases" / "swing"
BENCH = ROOT / "benches" / "amplifier" / "swing.sp"
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)")

# the clip toy's levels: outp from 0.2 to 3.0 V, outn from 0.5 to 3.1 V
HIGHEST = 3.0 - 0.5
LOWEST = 0.2 - 3.1
POLE_HZ = 200e3             # of the gain toys
SUFFIX = {"": 1, "m": 1e-3, "k": 1e3}


def run_bench(folder, toy, deck=None):
    title, rest = (deck or BENCH.read_text()).split("\n", 1)
    text = "\n".join([title, f'.include "{CASES / toy}"', rest])
    log = sweep.run(folder, text, "")
    return {name: float(value) for name, value in FIGURE.findall(log)}


def number(text):
    value, suffix = re.fullmatch(r"([-+.\d]+)([mk]?)", text).groups()
    return float(value) * SUFFIX[suffix]


def drive():
    """The sine's amplitude and frequency, its AC drive and the AC run's frequencies, as the bench gives them."""
    text = BENCH.read_text()
    ac, amplitude, frequency = re.search(r"(?m)^Vsig sig 0 dc 0 ac (\S+) sin\(0 (\S+) (\S+)\)$", text).groups()
    start, stop = re.search(r"(?m)^ac lin 1 (\S+) (\S+)$", text).groups()
    return number(amplitude), number(frequency), number(ac), [number(start), number(stop)]


def small_signal(toy):
    """A gain toy's output under the bench's drive, peak to peak, from its gain behind the pole."""
    gain = float(re.search(r"(?m)^\.param ad=(\S+)$", (CASES / toy).read_text())[1])
    amplitude, frequency, _, _ = drive()
    return 2 * amplitude * gain / math.sqrt(1 + (frequency / POLE_HZ) ** 2)


def test_the_bench_reads_the_clip_toy_within_1_percent(tmp_path):
    figures = run_bench(tmp_path, "clip_toy.spice")
    assert HIGHEST - LOWEST == pytest.approx(5.4)
    assert figures["vpp_diff_v"] == pytest.approx(HIGHEST - LOWEST, rel=0.01)
    # each output's own levels, which a swapped output or a single output's swing would misread
    assert [figures[name] for name in ("outp_max", "outp_min", "outn_max", "outn_min")] == pytest.approx(
        [3.0, 0.2, 3.1, 0.5], rel=0.01)


def test_the_first_half_period_is_left_out(tmp_path):
    """The overshoot toy puts 0.4 V more on outp in the first 4 us: the bench, which reads from 5 us, keeps the
    clip toy's figure, and the same deck read from 0 s takes the overshoot in."""
    assert run_bench(tmp_path / "bench", "overshoot_toy.spice")["vpp_diff_v"] == pytest.approx(
        HIGHEST - LOWEST, rel=0.01)
    text = BENCH.read_text()
    assert text.count("from=5u to=15u") == 7
    whole = run_bench(tmp_path / "whole", "overshoot_toy.spice", deck=text.replace("from=5u", "from=0"))
    assert whole["vpp_diff_v"] == pytest.approx(HIGHEST + 0.4 - LOWEST, rel=0.01)


# OVERDRIVE. The gain toys have the clip toy's levels behind a pole at 200 kHz, so an AC run at DC or at a low
# frequency would read them 12% high and pass the low one.

def test_the_small_signal_run_takes_the_sines_frequency_and_amplitude():
    amplitude, frequency, ac, frequencies = drive()
    assert amplitude == ac == pytest.approx(0.05)
    assert frequencies == [frequency, frequency] == [100e3, 100e3]


def test_a_gain_just_short_of_twice_the_swing_fails_the_run(tmp_path):
    assert small_signal("gain_just_low_toy.spice") / (HIGHEST - LOWEST) == pytest.approx(1.98, abs=0.005)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_bench(tmp_path, "gain_just_low_toy.spice")
    log = (tmp_path / "ngspice.out").read_text()
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    assert figures["vsmall_v"] == pytest.approx(small_signal("gain_just_low_toy.spice"), rel=1e-4)
    assert figures["vpp_diff_v"] == pytest.approx(HIGHEST - LOWEST, rel=0.01)
    assert re.search(r"(?m)^ *meas tran twice_at .* failed!$", log), log
    assert "twice_us" not in figures
    # signoff fails a run whose failed measure a later line takes up
    assert re.search(r"(?m)^let \w+ = twice_at\b", BENCH.read_text())


def test_a_gain_just_over_twice_the_swing_passes(tmp_path):
    assert small_signal("gain_just_enough_toy.spice") / (HIGHEST - LOWEST) == pytest.approx(2.02, abs=0.005)
    figures = run_bench(tmp_path, "gain_just_enough_toy.spice")
    assert figures["vsmall_v"] == pytest.approx(small_signal("gain_just_enough_toy.spice"), rel=1e-4)
    assert figures["vpp_diff_v"] == pytest.approx(HIGHEST - LOWEST, rel=0.01)
    assert figures["vsmall_v"] > 2 * figures["vpp_diff_v"]
    assert 10 < figures["twice_us"] < 12.5
    assert "Error" not in (tmp_path / "ngspice.out").read_text()
