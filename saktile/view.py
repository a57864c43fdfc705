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
SUBSTRATE = "vss"
DROP = 1e-8         # relative conductance below which a fill-in of the reduction is left out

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


def dead_ends(graph, port, active):
    """The pieces of one net's network that hang from a single piece with no active piece beyond it, each mapped to
    the piece it hangs from, whose potential it shares since no current flows there."""
    index, low, parent, order = {port: 0}, {port: 0}, {port: None}, [port]
    stack = [(port, iter(graph[port]))]
    while stack:
        node, rest = stack[-1]
        for other in rest:
            if other not in index:
                parent[other] = node
                index[other] = low[other] = len(order)
                order.append(other)
                stack.append((other, iter(graph[other])))
                break
            if other != parent[node]:
                low[node] = min(low[node], index[other])
        else:
            stack.pop()
            if stack:
                low[stack[-1][0]] = min(low[stack[-1][0]], low[node])

    # active pieces under each piece of the search tree
    size = dict.fromkeys(order, 1)
    live = {node: node in active for node in order}
    for node in reversed(order[1:]):
        size[parent[node]] += size[node]
        live[parent[node]] |= live[node]

    anchor = {}
    for node in order[1:]:
        up = parent[node]
        if node not in anchor and low[node] >= index[up] and not live[node]:
            for other in order[index[node]:index[node] + size[node]]:
                anchor[other] = up
    return anchor


def reduce(cards, resistive):
    """The cards with each resistive net's network reduced, unchanged at DC.

    The terminals of a device whose drain, gate and source share one net carry no current, and those on a supply move
    to its port node. Every other terminal stays on its piece, a gate or a body too, since it sits at its piece's
    potential and not at the port's; only where its piece hangs from the rest of the net by a single piece, with no
    current-carrying terminal beyond, does it move to that piece, at the same potential. No two pieces are joined by
    their resistance alone: a grid or a wire of many small pieces joined so would lose its drop.

    Pieces that no terminal holds are then taken out by the exact star-to-mesh step, which keeps the resistance
    between the pieces that are left, and their capacitors go to the best-joined neighbour. They go in the order
    that makes fewest new resistors, and only as far as the count of resistors is least: past that, each step joins
    pieces that were far apart and the network grows dense. Capacitors between the same two pieces are added into
    one, and those that Magic writes twice are left out."""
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
            # extresist writes each coupling of a resistive net a second time, spread over the net's pieces as
            # capacitance to the substrate; the net's own node holds its true capacitance to it
            if SUBSTRATE in words[1:3] and any("__" in n and net_of(n) in resistive for n in words[1:3]):
                continue
            capacitors.append([words[1], words[2], value(words[3])])
        elif kind == "X":
            devices.append(words)
        else:
            raise ViewError(f"{words[0]}: an element that the view does not know")

    # devices that carry no current, and the gates and bodies of the others
    supplies = resistive & set(SUPPLIES)
    quiet, active = [], set()
    for words in devices:
        plain = [i for i, w in enumerate(words[1:], 1) if "=" not in w]
        nodes, model = plain[:-1], words[plain[-1]]
        if "fet" in model and len({net_of(words[i]) for i in nodes[:3]}) == 1:
            for i in nodes:
                if net_of(words[i]) in supplies:
                    words[i] = net_of(words[i])
            continue
        silent = [nodes[1], nodes[3]] if "fet" in model else nodes[2:] if "res" in model else []
        quiet += [(words, i) for i in silent if net_of(words[i]) in resistive]
        active |= {words[i] for i in nodes if i not in silent}

    # network of each resistive net
    conductance = collections.defaultdict(lambda: collections.defaultdict(float))
    for a, b, r in resistors:
        if a == b:
            continue
        conductance[a][b] += 1 / r
        conductance[b][a] += 1 / r
    caps_at = collections.defaultdict(list)
    for cap in capacitors:
        caps_at[cap[0]].append((cap, 0))
        caps_at[cap[1]].append((cap, 1))

    def move_capacitors(node, target):
        for cap, side in caps_at.pop(node, []):
            cap[side] = target
            caps_at[target].append((cap, side))

    # gates and bodies in a dead end move to the piece that it hangs from, and the dead end goes
    for net in sorted(resistive & set(conductance)):
        anchor = dead_ends(conductance, net, active | {net})
        for words, i in quiet:
            words[i] = anchor.get(words[i], words[i])
        for node in anchor:
            for other in conductance.pop(node):
                conductance[other].pop(node, None)
            move_capacitors(node, anchor[node])
    for node in [n for n in conductance if not conductance[n]]:
        del conductance[node]

    kept = {w for words in devices for w in words[1:] if "=" not in w} | {net_of(n) for n in conductance}

    def eliminate(graph, node, capacitors_too=True):
        neighbours = graph.pop(node)
        for other in neighbours:
            del graph[other][node]
        if capacitors_too and caps_at.get(node):
            move_capacitors(node, max(neighbours, key=neighbours.get) if neighbours else net_of(node))
        total = sum(neighbours.values())
        names = list(neighbours)
        own = {a: sum(graph[a].values()) for a in names}
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                g = neighbours[a] * neighbours[b] / total
                # a fill-in far weaker than both ends' own joins carries no current worth a resistor
                if g < DROP * min(own[a], own[b]):
                    continue
                graph[a][b] += g
                graph[b][a] += g

    def growth(graph, node):
        """The new resistors that taking node out makes, and its neighbours."""
        names = list(graph[node])
        return sum(1 for i, a in enumerate(names) for b in names[i + 1:] if b not in graph[a]), len(names)

    def order_of(net):
        """The pieces of a net to take out: a prefix of the least-growth order, where the resistors are fewest."""
        graph = collections.defaultdict(lambda: collections.defaultdict(float))
        for node in conductance:
            if net_of(node) == net:
                graph[node] = collections.defaultdict(float, conductance[node])
        count = sum(len(joins) for joins in graph.values()) // 2
        heap = [(growth(graph, n), n) for n in graph if n not in kept]
        heapq.heapify(heap)
        order, counts = [], [count]
        # once the count is twice its least, the rest of the order only fills the network in
        while heap and count <= 2 * min(counts):
            key, node = heapq.heappop(heap)
            if node not in graph:
                continue
            now = growth(graph, node)
            if now != key:
                heapq.heappush(heap, (now, node))
                continue
            neighbours = list(graph[node])
            before = sum(len(graph[a]) for a in neighbours)
            eliminate(graph, node, capacitors_too=False)
            count += (sum(len(graph[a]) for a in neighbours) - before + len(neighbours)) // 2 - len(neighbours)
            order.append(node)
            counts.append(count)
            for other in neighbours:
                if other not in kept:
                    heapq.heappush(heap, (growth(graph, other), other))
        best = min(range(len(counts)), key=lambda k: (counts[k], -k))
        return order[:best]

    for net in sorted({net_of(n) for n in conductance}):
        for node in order_of(net):
            eliminate(conductance, node)

    out = [head]
    out += [" ".join(words) for words in devices]
    count = 0
    for a in sorted(conductance):
        for b in sorted(conductance[a]):
            if a < b:
                count += 1
                out.append(f"R{count} {a} {b} {1 / conductance[a][b]:.9g}")
    # capacitors between the same two pieces, one each
    between = collections.defaultdict(float)
    for a, b, c in capacitors:
        if a != b:
            between[min(a, b), max(a, b)] += c
    for k, ((a, b), c) in enumerate(sorted(between.items())):
        out.append(f"C{k} {a} {b} {c:.6g}")
    out.append(tail)
    return out


# COMPARISON with another form, figure by figure: (figure, bound, relative); the offset is the offset bench's with no
# mismatch, in mV
AGREE = [("dc_gain_db", 0.5, False), ("ugb_mhz", 0.03, True), ("pm_deg", 1.0, False), ("idd_ma", 0.01, True),
         ("vos_mv", 0.2, False)]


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
