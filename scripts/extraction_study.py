"""The extraction study: the amplifier's benches on stitched netlists that differ in which resistance they keep.

Each variant starts from the sub-cells' extracted netlists of make stitched (build/stitched/c, rc, view, or the
folder given by --stitched) and may short the resistance of some nets; every run is one signoff sim of one bench at
one corner on one core, and the figures and wall times land in OUT/results.json (build/study by default), a JSON line
a run on standard output."""

import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from saktile.stitch import net_of, short_nets, stitch  # noqa: E402

CELLS = ["stage1", "cmfb1", "stage2_half", "cmfb2", "bias"]
SUPPLIES = {"vdd", "vss"}

# VARIANTS: the form of the sub-cells in rc_cells (every sub-cell by default; the others capacitance only), and
# the nets shorted in them: those of "short", or all but those of "keep", which may name them sub-cell by sub-cell
VARIANTS = {
    "schematic": None,
    "c": {"form": "c"},
    "rc": {"form": "rc"},
    "view": {"form": "view"},
    "rc_supplies_only": {"form": "rc", "keep": SUPPLIES},
    "rc_no_supplies": {"form": "rc", "short": SUPPLIES},
    "rc_stage1_only": {"form": "rc", "rc_cells": {"stage1"}},
    "rc_stage1_vdd_only": {"form": "rc", "rc_cells": {"stage1"}, "keep": {"vdd"}},
    "rc_stage1_vss_only": {"form": "rc", "rc_cells": {"stage1"}, "keep": {"vss"}},
    "rc_stage1_signals": {"form": "rc", "rc_cells": {"stage1"}, "short": SUPPLIES},
    "rc_stage2_signals": {"form": "rc", "rc_cells": {"stage2_half"}, "short": SUPPLIES},
    "rc_cmfb_bias_signals": {"form": "rc", "rc_cells": {"cmfb1", "cmfb2", "bias"}, "short": SUPPLIES},
    "rc_supplies_rz": {"form": "rc", "keep": {"stage2_half": SUPPLIES | {"o1", "xz", "out"}, "*": SUPPLIES}},
}
FIGURE = re.compile(r"^(\w+) (\S+): (.*)$")


def nets_of(text):
    return {net_of(w) for line in text.splitlines() if line[:1] in "RrCcXx"
            for w in line.split()[1:] if "=" not in w}


def variant_netlist(name, spec, out, stitched):
    """Writes the stitched netlist of one variant; returns its path and its resistor count."""
    if spec is None:
        return ROOT / "netlists" / "amplifier.spice", 0
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    extracted, resistors = {}, 0
    for cell in CELLS:
        form = spec["form"] if cell in spec.get("rc_cells", CELLS) else "c"
        path = stitched / form / f"{cell}.spice"
        text = path.read_text()
        if form != "c" and ("keep" in spec or "short" in spec):
            nets = nets_of(text)
            keep = spec.get("keep")
            if isinstance(keep, dict):
                keep = keep.get(cell, keep["*"])
            shorted = nets - keep if keep is not None else nets & spec["short"]
            text, _ = short_nets(text, shorted)
        count = sum(1 for line in text.splitlines() if line[:1] in "Rr")
        resistors += count * (2 if cell == "stage2_half" else 1)
        extracted[cell] = (text, str(path))
    netlist = folder / "amplifier.spice"
    netlist.write_text(stitch((ROOT / "netlists" / "amplifier.spice").read_text(), extracted,
                              f"Written by scripts/extraction_study.py: variant {name}; a build file"))
    return netlist, resistors


def run(job):
    variant, netlist, bench, corner, core, out = job
    folder = out / "runs" / f"{variant}.{bench}.{corner}"
    start = time.monotonic()
    done = subprocess.run(["taskset", "-c", str(core), "signoff", "sim", "signoff/amplifier.toml", bench,
                           "--corner", corner, "--samples", "0", "-D", f"netlist={netlist}", "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    seconds = time.monotonic() - start
    figures = {}
    for line in done.stdout.splitlines():
        m = FIGURE.match(line)
        if m and m[1] == bench and m[2] == corner:
            for pair in m[3].split(", "):
                key, _, value = pair.partition("=")
                try:
                    figures[key] = float(value)
                except ValueError:
                    pass
    return {"variant": variant, "bench": bench, "corner": corner, "seconds": round(seconds, 1),
            "ok": bool(figures), "row_missed": done.returncode != 0, "figures": figures,
            "log": (done.stdout + done.stderr)[-2000:] if not figures else ""}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--variants", default="schematic,c,rc")
    parser.add_argument("--benches", default="ac,supply,cmloop1,cmloop2")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--cores", default="2,3,4,5,6,7")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "study")
    parser.add_argument("--stitched", type=pathlib.Path, default=ROOT / "build" / "stitched",
                        help="the folder of the sub-cells' forms c/, rc/ and view/")
    args = parser.parse_args(argv)
    cores = [int(c) for c in args.cores.split(",")]
    netlists = {}
    for name in args.variants.split(","):
        netlists[name] = variant_netlist(name, VARIANTS[name], args.out, args.stitched.resolve())
        print(f"variant {name}: {netlists[name][1]} resistors", flush=True)
    # signoff's RC netlist last: its transients run longest
    jobs = sorted([(v, str(netlists[v][0]), b, c) for b in args.benches.split(",") for c in args.corners.split(",")
                   for v in netlists], key=lambda job: job[0] == "rc")
    results = []
    free = list(cores)
    with concurrent.futures.ThreadPoolExecutor(len(cores)) as pool:
        pending = {}
        queue = list(jobs)
        while queue or pending:
            while queue and free:
                core = free.pop(0)
                job = queue.pop(0)
                pending[pool.submit(run, (*job, core, args.out))] = core
            done, _ = concurrent.futures.wait(pending, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                free.append(pending.pop(future))
                result = future.result()
                results.append(result)
                print(json.dumps(result), flush=True)
    path = args.out / "results.json"
    old = json.loads(path.read_text()) if path.is_file() else []
    keys = {(r["variant"], r["bench"], r["corner"]) for r in results}
    merged = [r for r in old if (r["variant"], r["bench"], r["corner"]) not in keys] + results
    path.write_text(json.dumps(merged, indent=1) + "\n")
    counts = args.out / "resistors.json"
    known = json.loads(counts.read_text()) if counts.is_file() else {}
    counts.write_text(json.dumps(known | {n: r for n, (_, r) in netlists.items()}, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
