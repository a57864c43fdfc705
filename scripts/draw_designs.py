#!/usr/bin/env python3
import argparse
import dataclasses
import hashlib
import json
import os
import pathlib
import random
import re
import shutil
import subprocess
import sys
import tomllib
import traceback

from saktile.sizing import design as sizing, lookup
from saktile.sizing.__main__ import design_toml, evaluate

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARTS = ROOT / "signoff" / "amplifier_parts.toml"
COMMITTED = ROOT / "design" / "amplifier.toml"
TRIES = 20
GROUPS = ("drc", "lvs", "pex")
GROUP_LINE = re.compile(r"^(?P<status>[A-Z][A-Z/]*)\s+(?P<group>\w+)\s+(?P<text>(?:(?P<passed>\d+) of (?P<of>\d+) "
                        r"items passed)?.*)$")
ITEMS_SHOWN = 6

# THE DRAWN CHOICES: least, greatest and step. The sizing takes tail_ua only in steps of two units of i_unit_ua,
# as each folding sink carries half of it in whole units, and stage2_ua only in whole units of replica_ua; any
# other value is refused. An odd cmfb2_tail_units is refused too (its diodes take half each), and is drawn all
# the same, as the review drew it.
RANGES = {
    "tail_ua": (80, 120, 2 * sizing.CHOICES["i_unit_ua"]),
    "stage2_ua": (90, 120, sizing.CHOICES["replica_ua"]),
    "ugb_mhz": (43, 59, 0.5),
    "cmfb2_tail_units": (4, 8, 1),
    "pair_sigma_mv": (0.75, 1.14, 0.01),
}

# the parts of the sub-cells' configuration that a draw's signoff run leaves out
LEFT_OUT = ("bench", "spec", "rebuilt", "fault", "goal")


class Refused(Exception):
    pass


@dataclasses.dataclass
class Accepted:
    seed: int
    draws: int
    choices: dict
    design: object
    text: str                   # the design file
    refusals: list


@dataclasses.dataclass
class Result:
    seed: int
    choices: dict = None
    draws: int = 0
    changed: list = dataclasses.field(default_factory=list)
    areas: dict = dataclasses.field(default_factory=dict)
    factors: dict = dataclasses.field(default_factory=dict)     # placed cells over devices, by sub-cell
    passed: bool = False
    reason: str = ""


# DRAWING AND SIZING

def draw(rng):
    """One draw of the five choices, each uniform over the points of its step."""
    choices = {}
    for name, (low, high, step) in RANGES.items():
        value = low + step * rng.randint(0, round((high - low) / step))
        choices[name] = value if isinstance(step, int) else round(float(value), 6)
    return choices


def accept(seed, tries=TRIES):
    """The first draw of the seed that the sizing accepts, with its design file. Raises Refused after tries."""
    rng = random.Random(seed)
    refusals = []
    for count in range(1, tries + 1):
        choices = draw(rng)
        try:
            design = sizing.size(choices)
            nominal, points, signals, checks = evaluate(design)
        except (sizing.SizingError, lookup.OutsideTable) as error:
            refusals.append((choices, str(error)))
            continue
        failed = [check for check in checks if not check.met]
        if failed:
            refusals.append((choices, "; ".join(str(check) for check in failed)))
            continue
        text = design_toml(design, nominal, signals[nominal["corner"]], checks)
        return Accepted(seed, count, choices, design, text, refusals)
    reasons = [reason for _, reason in refusals]
    common = max(set(reasons), key=reasons.count) if reasons else "no draw"
    raise Refused(f"no draw of {tries} accepted by the sizing; most often: {common}")


def unit_counts(design_file):
    """Every count of units or strips in a design file, by device."""
    counts = {}
    for kind, key in (("mos", "units"), ("mim", "units"), ("strips", "strips")):
        for name, entry in design_file.get(kind, {}).items():
            counts[name] = entry[key]
    return counts


def changed_counts(design_file, committed):
    ours, theirs = unit_counts(design_file), unit_counts(committed)
    return [f"{name} {theirs.get(name)}>{count}" for name, count in ours.items() if theirs.get(name) != count]


# BUILDING

def build(folder, design_path):
    """The five sub-cells of the design file: GDS, netlists and area reports under folder. Returns their areas and
    their placed cells' area over their devices'."""
    from saktile import build as builder
    from saktile.blocks import amplifier

    for part in ("netlists", "report"):
        (folder / part).mkdir(parents=True, exist_ok=True)
    cells = amplifier.Cells(amplifier.load(design_path))
    reports = builder.build_subcells(folder, list(builder.SUBCELLS), {}, cells)
    builder.write_area_table(reports, folder / "report" / "areas.md")
    return ({report["cell"]: report["area_um2"] for report in reports},
            {report["cell"]: report["cells_um2"] / report["device_area_um2"] for report in reports})


# SIGNOFF

def value(item):
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, list):
        return "[" + ", ".join(value(v) for v in item) + "]"
    return repr(item)


def configuration(folder, parts=PARTS):
    """The sub-cells' configuration, its layout and schematic taken from folder, without benches, specs and the
    checks of committed files."""
    data = tomllib.loads(parts.read_text())
    try:
        place = folder.resolve().relative_to(ROOT)
    except ValueError:
        place = folder.resolve()
    data["library"]["layout"] = f"{place}/gds/{{cell}}.gds"
    data["library"]["schematic"] = f"{place}/netlists/{{cell}}.spice"
    lines = []
    tables = []
    for key, item in data.items():
        if key in LEFT_OUT:
            continue
        if isinstance(item, dict):
            tables.append((f"[{key}]", item))
        elif isinstance(item, list) and item and isinstance(item[0], dict):
            tables += [(f"[[{key}]]", entry) for entry in item]
        else:
            lines.append(f"{key} = {value(item)}")
    for header, entries in tables:
        lines += ["", header] + [f"{key} = {value(item)}" for key, item in entries.items()]
    return "\n".join(lines) + "\n"


def judge(output, returncode=0):
    """PASS or FAIL of a signoff run --only drc,lvs,pex from its printed output: a PASS line of each group with all
    of its items passed, no failing item, and the verdict SIGNOFF PARTIAL. Returns (passed, reason)."""
    lines = [line.rstrip() for line in output.splitlines() if line.strip()]
    if not lines:
        return False, "signoff printed nothing"
    groups = {}
    items = []
    for line in lines:
        match = GROUP_LINE.match(line)
        if match and match["group"] in GROUPS:
            groups[match["group"]] = match
        elif re.match(r"^\s+(fail|error)\b", line):
            items.append(line.strip())

    reasons = []
    for group in GROUPS:
        match = groups.get(group)
        if match is None:
            reasons.append(f"no result line for {group}")
        elif match["status"] != "PASS":
            reasons.append(f"{group} {match['status']} ({match['text']})")
        elif not (match["passed"] and match["passed"] == match["of"] and int(match["of"]) > 0):
            reasons.append(f"{group} PASS without all of its items passed ({match['text']})")
    shown = [item[:160] for item in items[:ITEMS_SHOWN]]
    if len(items) > ITEMS_SHOWN:
        shown.append(f"and {len(items) - ITEMS_SHOWN} more")
    reasons += shown
    if not lines[-1].startswith("SIGNOFF PARTIAL "):
        reasons.append(f"verdict: {lines[-1][:160]}")
    if returncode != 0:
        reasons.append(f"exit status {returncode}")
    return not reasons, "; ".join(reasons)


def signoff(folder, seed):
    config = folder / f"draw_seed_{seed}.toml"
    config.write_text(configuration(folder))
    command = ["signoff", "run", str(config), "--only", ",".join(GROUPS), "--out", str(folder / "signoff")]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    except OSError as error:
        return False, f"signoff did not run: {error}"
    output = done.stdout + done.stderr
    (folder / "signoff.log").write_text(output)
    passed, reason = judge(output, done.returncode)
    agrees, disagreement = judge_report(folder / "signoff" / "report.json")
    if passed and not agrees:
        return False, disagreement
    return passed, reason


def judge_report(path):
    """The same judgement from signoff's report.json, so that a printed PASS with no report behind it fails."""
    try:
        report = json.loads(path.read_text())
        statuses = {group: report["checks"][group]["status"] for group in GROUPS}
        verdict = report["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        return False, f"signoff report {path} unreadable: {type(error).__name__}: {error}"
    wrong = [f"{group} {status}" for group, status in statuses.items() if status != "pass"]
    if verdict != "PARTIAL":
        wrong.append(f"verdict {verdict}")
    return not wrong, f"signoff report: {', '.join(wrong)}"


# ONE SEED

def run_seed(seed, out, committed, tries=TRIES):
    result = Result(seed)
    folder = out / f"seed_{seed}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        accepted = accept(seed, tries)
    except Refused as error:
        result.reason = str(error)
        return result
    result.choices, result.draws = accepted.choices, accepted.draws
    (folder / "refusals.txt").write_text("".join(f"{choices}: {reason}\n" for choices, reason in accepted.refusals))
    design_path = folder / "amplifier.toml"
    design_path.write_text(accepted.text)
    result.changed = changed_counts(tomllib.loads(accepted.text), committed)

    try:
        result.areas, result.factors = build(folder, design_path)
    except Exception as error:
        (folder / "build.log").write_text(traceback.format_exc())
        result.reason = f"build: {type(error).__name__}: {error}"
        return result

    result.passed, result.reason = signoff(folder, seed)
    return result


# OUTPUT

def line(result):
    choices = " ".join(f"{key}={value:g}" for key, value in (result.choices or {}).items()) or "none accepted"
    changed = ", ".join(result.changed) or "none"
    areas = " ".join(f"{cell} {area:.0f} ({result.factors[cell]:.2f})" for cell, area in result.areas.items()) or "none"
    verdict = "PASS" if result.passed else f"FAIL: {result.reason}"
    return (f"seed {result.seed}: {choices} (draw {result.draws}) | counts changed: {changed} | "
            f"areas um2: {areas} | {verdict}")


def source():
    """The commit and a digest of the package's Python source. The layout code changes in the working tree between
    commits, so the digest names the code that a run drew with."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip() or "unknown"
    except OSError:
        commit = "unknown"
    digest = hashlib.sha256()
    for path in sorted((ROOT / "saktile").rglob("*.py")):
        digest.update(path.relative_to(ROOT).as_posix().encode() + b"\0" + path.read_bytes())
    return f"commit {commit}, saktile source sha256 {digest.hexdigest()[:12]}"


def summary(results, origin):
    cells = ("stage1", "cmfb1", "stage2_half", "cmfb2", "bias")
    header = ["seed", *RANGES, "counts changed", *(f"{cell} (um2, cells over devices)" for cell in cells), "result"]
    rows = [f"Drawn from {origin}.", "", "| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for r in results:
        choices = [f"{r.choices[key]:g}" if r.choices else "" for key in RANGES]
        areas = [f"{r.areas[c]:.0f}, {r.factors[c]:.2f}" if c in r.areas else "" for c in cells]
        verdict = "PASS" if r.passed else "FAIL: " + r.reason.replace("|", "/")
        rows.append(f"| {r.seed} | " + " | ".join(choices) + f" | {', '.join(r.changed)} | " + " | ".join(areas) +
                    f" | {verdict} |")
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizes designs from random choices that the sizing accepts, builds "
                                                 "their sub-cells and signs them off (drc, lvs, pex)")
    parser.add_argument("seeds", nargs="+", type=int)
    parser.add_argument("--out", default="build/draws", help="folder of the draws, one seed_N folder each")
    parser.add_argument("--tries", type=int, default=TRIES, help="draws of a seed before it fails")
    parser.add_argument("--summary", help="the markdown table of the seeds (default OUT/summary.md)")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    committed = tomllib.loads(COMMITTED.read_text())
    origin = source()
    print(f"draws: {origin}", flush=True)

    results = []
    for seed in args.seeds:
        try:
            result = run_seed(seed, out, committed, args.tries)
        except Exception as error:
            result = Result(seed, reason=f"crash: {type(error).__name__}: {error}")
        results.append(result)
        print(line(result), flush=True)
        (out / f"seed_{seed}").mkdir(parents=True, exist_ok=True)
        (out / f"seed_{seed}" / "result.txt").write_text(line(result) + "\n")

    path = pathlib.Path(args.summary) if args.summary else out / "summary.md"
    path.write_text(summary(results, origin))
    failed = [r.seed for r in results if not r.passed]
    print(f"draws: {len(results) - len(failed)} of {len(results)} passed; areas of the sub-cells with their placed "
          "cells over their devices in brackets" +
          (f"; failed: {' '.join(map(str, failed))}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
