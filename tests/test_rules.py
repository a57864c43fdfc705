import os
import pathlib
import re

import pytest

from saktile.tech import rules as R

TECH = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech"
MAGIC = TECH / "magic" / "sky130A.tech"
KLAYOUT = TECH / "klayout" / "drc" / "sky130A_mr.drc"
MODELS = TECH / "combined" / "continuous" / "models_fet.spice"


def magic_section(name):
    text = MAGIC.read_text()
    start = re.search(rf"^{name}\b", text, re.M).start()
    return text[start:text.index("\nend", start)]


def magic_statements(section):
    # a statement runs over continuation lines that end in a backslash
    return re.sub(r"\\\s*\n", " ", section).splitlines()


def found_in_kit(rule):
    if rule.source == "magic":
        for line in magic_statements(magic_section("drc")):
            if f"({rule.name})" not in line:
                continue
            if str(rule.value) in re.findall(r"\b\d+\b", line.split('"')[0]):
                return True
            # a rule that Magic builds from grown layers gives its value in the message alone
            if f"< {rule.value / 1000:.1f}um" in line.split('"', 1)[-1]:
                return True
    elif rule.source == "klayout":
        value = re.compile(rf"(?<![\d.]){re.escape(f'{rule.value / 1000:g}')}(?!\d)")
        lines = KLAYOUT.read_text().splitlines()
        # the value sits on the output line, or on the lines that build its edges just above it
        named = (f'.output("{rule.name}"', f'"{rule.name} :')
        return any(any(n in line for n in named) and
                   any(value.search(above.split(".output(")[0]) for above in lines[max(0, i - 3):i + 1])
                   for i, line in enumerate(lines))
    elif rule.source == "cifoutput":
        section = magic_section("cifoutput")
        block = re.search(rf"^ *(?:layer|templayer) +{re.escape(rule.name)}\b.*?(?=^ *(?:layer|templayer) )",
                          section, re.M | re.S)
        return bool(block) and re.search(rf"\b{rule.value}\b", block.group(0)) is not None
    elif rule.source == "model":
        device, key = rule.name.split()
        edge = model_limits(device)[key]
        if key.endswith("min"):
            return rule.value == edge
        return rule.value < edge <= rule.value * 1.02
    return False


def model_limits(device):
    """The outer edges of the kit's bins for one device, in nm."""
    text = MODELS.read_text()
    start = text.index(f".subckt  {device} ")
    model = re.search(r"\b(\w+_model)\b", text[start:start + 2000]).group(1)
    bins = []
    for match in re.finditer(rf"^\.model {model}\.\d+ ", text, re.M):
        chunk = text[match.end():match.end() + 400]
        bins.append({k: float(v) * 1e9 for k, v in re.findall(r"(lmin|lmax|wmin|wmax) = ([0-9.Ee+-]+)", chunk)})
    return {"lmin": round(min(b["lmin"] for b in bins)), "wmin": round(min(b["wmin"] for b in bins)),
            "lmax": round(max(b["lmax"] for b in bins)), "wmax": round(max(b["wmax"] for b in bins))}


@pytest.mark.parametrize("name, rule", sorted(R.all_rules().items()))
def test_rule_value_is_the_kits(name, rule):
    assert found_in_kit(rule), f"{name}: {rule.value} not found for {rule.name} in the kit's {rule.source} rules"


def test_a_wrong_value_is_not_found():
    assert not found_in_kit(R.Rule(380, "diff/tap.15b", "magic"))
    assert not found_in_kit(R.Rule(16000, "LU.2", "magic"))
    assert not found_in_kit(R.Rule(180, "thkox_area", "cifoutput"))
    assert not found_in_kit(R.Rule(60, "via.4a", "klayout"))
    assert not found_in_kit(R.Rule(400, "sky130_fd_pr__nfet_g5v0d10v5 wmin", "model"))
    assert not found_in_kit(R.Rule(21000, "sky130_fd_pr__nfet_g5v0d10v5 lmax", "model"))


def test_snapping_rounds_outward_on_the_grid():
    assert R.snap_up(35.5) == 40 and R.snap_up(35) == 35 and R.snap_up(-2.5) == 0
    assert R.snap_down(39.9) == 35 and R.snap_down(-0.5) == -5
