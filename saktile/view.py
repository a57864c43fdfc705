"""The project's RC view of the amplifier's sub-cells: Magic's extraction with resistance kept on the nets where it
moves a figure, and those networks reduced without changing what they do at DC."""

import argparse
import collections
import concurrent.futures
import heapq
import os
import pathlib
import re
import subprocess
import sys

from saktile.stitch import NUMBER, StitchError, blocks, net_of, node_count

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "extract_view.tcl"
SUPPLIES = ("vdd", "vss")
DROP = 1e-6         # relative conductance below which a fill-in of the reduction is left out
MERGE = 10.0        # Ohm: a resistor below this joins its two pieces into one

# RESISTIVE NETS of each sub-cell: the supplies everywhere, whose drop moves every bias current, and in stage2_half
# the nets of the Rz and Cc path, whose wiring adds to Rz. In the extraction study the other nets' resistance moved
# the unity-gain frequency by at most 0.6% and the phase margin by at most 0.3 degrees.
RESISTIVE = {
    "stage1": SUPPLIES,
    "cmfb1": SUPPLIES,
    "stage2_half": SUPPLIES + ("o1", "xz", "out"),
    "cmfb2": SUPPLIES,
    "bias": SUPPLIES,
}
UNITS = {"": 1, "k": 1e3, "meg": 1e6, "g": 1e9, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ViewError(Exception):
    pass


def value(word):
    m = NUMBER.match(word)
    if not m or m[3].lower() not in UNITS:
        raise ViewError(f"{word!r} is not a value")
    return float(word[:len(word) - len(m[3])]) * UNITS[m[3].lower()]


# MAGIC

def extract(cell, gds, labels, folder, ports, nets):
    """Runs the project's Magic script on one sub-cell; returns the text of the netlist that it writes."""
    folder.mkdir(parents=True, exist_ok=True)
    rc = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise ViewError(f"{rc}: no Magic set-up for sky130A (PDK_ROOT)")
    env = os.environ | {"VIEW_CELL": cell, "VIEW_GDS": str(pathlib.Path(gds).resolve()),
                        "VIEW_LABELS": str(pathlib.Path(labels).resolve()), "VIEW_DIR": str(folder.resolve()),
                        "VIEW_PORTS": " ".join(ports), "VIEW_NETS": " ".join(nets)}
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)], cwd=folder,
                          capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    (folder / "magic.log").write_text(log)
    if "SCRIPT FINISHED" not in log or re.search(r"(?m)^Error", log):
        raise ViewError(f"{cell}: Magic failed; see {folder / 'magic.log'}")
    made = re.search(r"(?m)^LABELS (\d+) PORTS (\d+)$", log)
    if not made or int(made[2]) != len(ports):
        raise ViewError(f"{cell}: Magic made {made[2] if made else 'no'} of the {len(ports)} ports")
    return (folder / "view.spice").read_text()


# NETLIST

def rename(text, cell, ports):
    """Magic's netlist as the sub-cell's subcircuit: its name, the ports in the schematic's order, and a piece of net
    n (n.t3, n.n12) written n__t3, as signoff names the pieces of an RC netlist."""
    found = [p for p in blocks(text, cell) if p[0] == "subckt"]
    if len(found) != 1:
        raise ViewError(f"{cell}: Magic wrote {len(found)} subcircuits, not one")
    _, _, magic_ports, lines = found[0]
    if magic_ports != list(ports):
        raise ViewError(f"{cell}: Magic's ports {' '.join(magic_ports)}, the schematic's {' '.join(ports)}")
    out = [f".subckt {cell} {' '.join(ports)}"]
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].upper() not in "RCX":
            raise ViewError(f"{cell}: {words[0]}, an element that the view does not know")
        count = node_count(words)
        nodes = [w.replace(".", "__") for w in words[1:1 + count]]
        out.append(" ".join([words[0]] + nodes + words[1 + count:]))
    out.append(f".ends {cell}")
    return out


def reduce(cards, resistive):
    """The cards with each resistive net's network reduced. On a supply, gate and body terminals, the terminals of
    a device wholly on it and a resistor's body carry no current, so they move to the port node. The two pieces of a
    resistor under MERGE become one. Every piece that no device terminal holds is then taken out, fewest neighbours
    first, by the exact star-to-mesh step, which keeps the resistance between the pieces that are left, and its
    capacitors go to its best-joined neighbour; on a signal net a piece with a capacitor stays. Capacitors between
    the same two pieces are added into one."""
    resistive = set(resistive)
    head, tail = cards[0], cards[-1]
    devices, resistors, capacitors = [], [], []
    for card in cards[1:-1]:
        words = card.split()
        kind = words[0][0].upper()
        if kind == "R":
            resistors.append((words[1], words[2], value(words[3])))
            if resistors[-1][2] <= 0:
                raise ViewError(f"{words[0]}: a resistor of {resistors[-1][2]} Ohm")
        elif kind == "C":
            capacitors.append([words[1], words[2], value(words[3])])
        elif kind == "X":
            devices.append(words)
        else:
            raise ViewError(f"{words[0]}: an element that the view does not know")

    # terminals that carry no current
    moved = []
    for words in devices:
        plain = [i for i, w in enumerate(words[1:], 1) if "=" not in w]
        nodes, model = plain[:-1], words[plain[-1]]
        quiet = []
        if "fet" in model:
            on_one = {net_of(words[i]) for i in nodes[:3]}
            quiet = nodes if len(on_one) == 1 else [nodes[1], nodes[3]]
        elif "res" in model:
            quiet = nodes[2:]
        for i in quiet:
            if net_of(words[i]) in resistive & set(SUPPLIES):
                words[i] = net_of(words[i])
        moved.append(words)

    # pieces joined by a resistor below MERGE are one piece
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for a, b, r in resistors:
        if r < MERGE:
            ra, rb = root(a), root(b)
            if ra != rb:
                keep_name = min((ra, rb), key=lambda n: ("__" in n, n))
                parent[ra if keep_name == rb else rb] = keep_name
    resistors = [(root(a), root(b), r) for a, b, r in resistors]
    for words in moved:
        for i, w in enumerate(words[1:], 1):
            if "=" not in w:
                words[i] = root(w)
    for cap in capacitors:
        cap[0], cap[1] = root(cap[0]), root(cap[1])

    # network of each resistive net
    conductance = collections.defaultdict(lambda: collections.defaultdict(float))
    for a, b, r in resistors:
        if a == b:
            continue
        conductance[a][b] += 1 / r
        conductance[b][a] += 1 / r
    kept = {w for words in moved for w in words[1:] if "=" not in w} | {net_of(n) for n in conductance}
    kept |= {n for a, b, _ in capacitors for n in (a, b) if net_of(n) not in SUPPLIES}
    caps_at = collections.defaultdict(list)
    for cap in capacitors:
        caps_at[cap[0]].append((cap, 0))
        caps_at[cap[1]].append((cap, 1))

    def eliminate(node):
        neighbours = conductance.pop(node)
        for other in neighbours:
            del conductance[other][node]
        if caps_at.get(node):
            target = max(neighbours, key=neighbours.get) if neighbours else net_of(node)
            for cap, side in caps_at.pop(node):
                cap[side] = target
                caps_at[target].append((cap, side))
        total = sum(neighbours.values())
        names = list(neighbours)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                g = neighbours[a] * neighbours[b] / total
                # a fill-in far weaker than both ends' own joins carries no current worth a resistor
                if g < DROP * min(sum(conductance[a].values()), sum(conductance[b].values())):
                    continue
                conductance[a][b] += g
                conductance[b][a] += g

    # fewest neighbours first, so that the network grows least
    heap = [(len(conductance[n]), n) for n in conductance if n not in kept]
    heapq.heapify(heap)
    while heap:
        degree, node = heapq.heappop(heap)
        if node not in conductance:
            continue
        if degree != len(conductance[node]):
            heapq.heappush(heap, (len(conductance[node]), node))
            continue
        neighbours = list(conductance[node])
        eliminate(node)
        for other in neighbours:
            if other not in kept:
                heapq.heappush(heap, (len(conductance[other]), other))

    out = [head]
    out += [" ".join(words) for words in moved]
    count = 0
    for a in sorted(conductance):
        for b in sorted(conductance[a]):
            if a < b:
                count += 1
                out.append(f"R{count} {a} {b} {1 / conductance[a][b]:.6g}")
    # capacitors between the same two pieces, one each
    between = collections.defaultdict(float)
    for a, b, c in capacitors:
        if a != b:
            between[min(a, b), max(a, b)] += c
    for k, ((a, b), c) in enumerate(sorted(between.items())):
        out.append(f"C{k} {a} {b} {c:.6g}")
    out.append(tail)
    return out


# COMPARISON with another form, figure by figure: (figure, bound, relative)
AGREE = [("dc_gain_db", 0.5, False), ("ugb_mhz", 0.03, True), ("pm_deg", 1.0, False), ("idd_ma", 0.01, True)]


def compare(view, reference):
    """The figures of the view that differ from the reference's by more than their bound, as messages; a figure
    missing from either side is a difference too."""
    misses = []
    for name, bound, relative in AGREE:
        if name not in view or name not in reference:
            misses.append(f"{name}: not in {'the view' if name not in view else 'the reference'}")
            continue
        a, b = view[name], reference[name]
        difference = abs(a - b) / abs(b) if relative else abs(a - b)
        if not difference <= bound:
            apart, limit = (f"{100 * difference:.2f}%", f"{100 * bound:g}%") if relative else \
                (f"{difference:.3g}", f"{bound:g}")
            misses.append(f"{name}: {a:.6g} against {b:.6g}, {apart} apart, more than {limit}")
    return misses


# VIEW OF EVERY SUB-CELL

def view_cell(cell, ports, gds_dir, labels_dir, work, out):
    text = extract(cell, gds_dir / f"{cell}.gds", labels_dir / f"{cell}.labels", work / cell, ports,
                   RESISTIVE[cell])
    cards = reduce(rename(text, cell, ports), RESISTIVE[cell])
    path = out / f"{cell}.spice"
    path.write_text(f"* {cell}: the project's RC view, written by saktile.view (make stitched); a build file\n" +
                    "\n".join(cards) + "\n")
    return path, sum(1 for card in cards if card[:1] == "R")


def schematic_ports(schematic, cells):
    defined = {p[1]: p[2] for p in blocks(schematic.read_text(), str(schematic)) if p[0] == "subckt"}
    missing = [c for c in cells if c not in defined]
    if missing:
        raise ViewError(f"{schematic}: no .subckt {' '.join(missing)}")
    return {c: defined[c] for c in cells}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saktile.view")
    parser.add_argument("--schematic", type=pathlib.Path, default=pathlib.Path("netlists/amplifier.spice"))
    parser.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds"))
    parser.add_argument("--labels", type=pathlib.Path, default=pathlib.Path("build/view"))
    parser.add_argument("--work", type=pathlib.Path, default=pathlib.Path("build/view/runs"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/stitched/view"))
    parser.add_argument("--cells", default=",".join(RESISTIVE))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    cells = args.cells.split(",")
    try:
        unknown = [c for c in cells if c not in RESISTIVE]
        if unknown:
            raise ViewError(f"no resistive nets named for {' '.join(unknown)}")
        ports = schematic_ports(args.schematic, cells)
        args.out.mkdir(parents=True, exist_ok=True)
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            futures = {c: pool.submit(view_cell, c, ports[c], args.gds, args.labels, args.work, args.out)
                       for c in cells}
            for cell, future in futures.items():
                path, count = future.result()
                print(f"view: wrote {path}, {count} resistors")
    except (OSError, ViewError, StitchError) as error:
        print(f"view: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
