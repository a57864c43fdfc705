"""Each sub-cell's largest drop from its supply port to a MOS source, and each current mirror's difference between
its reference's and its outputs' source potentials, from an operating point of the amplifier's stitched netlist.

    python3 scripts/supply_drop.py build/stitched/amplifier_rc.spice --corner tt
    python3 scripts/supply_drop.py NETLIST --op build/supply_drop/amplifier_rc_tt/supply_op.raw

Exits 1 when a figure misses its limit, 2 when the check can't run."""

import argparse
import collections
import dataclasses
import json
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from saktile.stitch import net_of                   # noqa: E402
from saktile.view import ViewError, value          # noqa: E402

DECK = ROOT / "benches" / "parts" / "supply_op.sp"
CONFIG = ROOT / "signoff" / "amplifier.toml"
SCHEMATIC = ROOT / "netlists" / "amplifier.spice"
CIRCUITS = ROOT / "build" / "report" / "circuits.json"
TOP = "amplifier"
DROP_MV = 2.0
MIRROR_MV = 0.7
# the way a source drops from each supply's port: down from vdd, up from vss
SUPPLIES = {"vdd": 1, "vss": -1}
MOS = re.compile(r"(?i)^sky130_fd_pr__([np])fet_")
# the start-up file that signoff gives ngspice for sky130
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
NGSPICE_ERROR = re.compile(r"(?mi)^\s*(error|fatal)\b.*$|simulation\(s\) aborted|timestep too small|no such command|"
                           r"unable to open.*$|^too (few|many) parameters for subcircuit.*$|^undefined parameter.*$")
RAW_HEADER = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points")


class DropError(Exception):
    pass


# NETLISTS

@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str          # the subcircuit or model of an X or M card, "" for R and C
    params: dict


@dataclasses.dataclass
class Leaf:
    """A device below a sub-cell: the instances above it as (instance, subcircuit), and its nodes on the
    sub-cell's own nets (a port, an inner net, or INSTANCE.NET further down)."""
    path: tuple
    element: Element
    nodes: list

    def label(self):
        return ".".join(instance.removeprefix("x") for instance, _ in self.path)


def cards(text, source):
    """The cards of a netlist as (line number, words), continuations joined and comments dropped."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise DropError(f"{source} line {number}: a continuation opens the netlist")
            out[-1][1].extend(stripped[1:].split())
            continue
        out.append((number, stripped.split()))
    return out


def element(words, where):
    words = [w.lower() for w in words]
    kind = words[0][0]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    plain = [w for w in words[1:] if "=" not in w]
    if kind in "rc" and len(plain) >= 3:
        return Element(words[0], plain[:2], "", params | {"value": plain[2]})
    if kind == "x" and len(plain) >= 2:
        return Element(words[0], plain[:-1], plain[-1], params)
    if kind == "m" and len(plain) >= 5:
        return Element(words[0], plain[:4], plain[4], params)
    if kind == "d" and len(plain) >= 3:
        return Element(words[0], plain[:2], plain[2], params)
    raise DropError(f"{where}: a card that the script does not know: {' '.join(words)!r}")


def subcircuits(text, source):
    """Every .subckt of a netlist as name: (ports, [Element]); cards outside them are left alone."""
    found, current = {}, None
    for number, words in cards(text, source):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise DropError(f"{source} line {number}: .subckt opens inside .subckt {current}")
            if len(words) < 2:
                raise DropError(f"{source} line {number}: .subckt without a name")
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            if current is None:
                raise DropError(f"{source} line {number}: .ends outside any .subckt")
            current = None
        elif current is not None:
            found[current][1].append(element(words, f"{source} line {number}"))
    if current is not None:
        raise DropError(f"{source}: .subckt {current} has no .ends")
    return found


def flatten(subckts, name, nodes=None, prefix="", path=()):
    """The devices below subcircuit name, each with its nodes as seen from name."""
    if len(path) > 20:
        raise DropError(f"subcircuit {name} lies 20 levels deep: does it place itself?")
    nodes = nodes or {}
    leaves = []
    for e in subckts[name][1]:
        outer = [nodes.get(n, n if n == "0" else prefix + n) for n in e.nodes]
        if e.name.startswith("x") and e.model in subckts:
            ports = subckts[e.model][0]
            if len(ports) != len(outer):
                raise DropError(f"{e.name} in {name} gives {len(outer)} nodes to {e.model}, which has {len(ports)} "
                                f"ports")
            leaves += flatten(subckts, e.model, dict(zip(ports, outer)), f"{prefix}{e.name}.",
                              path + ((e.name, e.model),))
        else:
            leaves.append(Leaf(path, e, outer))
    return leaves


def is_mos(leaf):
    return leaf.element.name[0] in "xm" and MOS.match(leaf.element.model) is not None


def dimension(leaf, key):
    word = leaf.element.params.get(key)
    if word is None:
        raise DropError(f"{leaf.element.name} ({leaf.element.model}) has no {key}")
    try:
        return round(value(word), 6)
    except ViewError as error:
        raise DropError(f"{leaf.element.name}: {error}") from None


def terminals(leaf):
    """A MOS's model, W, L, gate net and the nets of its two channel ends; the extraction may swap drain and source,
    so they are a set."""
    d, g, s = leaf.nodes[:3]
    ends = frozenset((net_of(d), net_of(s)))
    return leaf.element.model, dimension(leaf, "w"), dimension(leaf, "l"), net_of(g), ends


def is_dummy(leaf):
    return len({net_of(n) for n in leaf.nodes[:3]}) == 1


# DESIGN: the sub-cells as placed in the top, their sources on each supply and the mirrors' members

@dataclasses.dataclass
class Source:
    device: str         # the extracted device's name in its sub-cell
    label: str          # its schematic member, found by its terminals
    node: str           # the deck's node of its end on the supply
    current: str        # the deck's vector of its drain current


@dataclasses.dataclass
class SubCell:
    label: str
    cell: str
    prefix: str         # the deck's path to the sub-cell's inner nodes
    ports: dict         # port: the deck's node
    leaves: list
    sources: dict = dataclasses.field(default_factory=dict)     # supply: [Source]

    def node(self, name):
        return self.ports.get(name) or (name if name == "0" else self.prefix + name)


@dataclasses.dataclass
class Member:
    label: str
    role: str
    supply: str
    sources: list       # [Source]


@dataclasses.dataclass
class Mirror:
    name: str
    supply: str
    reference: Member
    outputs: list


@dataclasses.dataclass
class Design:
    subcells: list
    mirrors: list
    mirrors_from: str


def deck_instance(deck, top, ports):
    """The top cell's instance in the deck, and the deck's node on each of its ports."""
    for number, words in cards(deck.read_text(), str(deck)):
        plain = [w.lower() for w in words if "=" not in w]
        if plain[0].startswith("x") and plain[-1] == top:
            if len(plain) - 2 != len(ports):
                raise DropError(f"{deck} line {number}: {len(plain) - 2} nodes for the {len(ports)} ports of {top}")
            return plain[0], dict(zip(ports, plain[1:-1]))
    raise DropError(f"{deck}: no instance of {top}")


def current_vector(prefix, leaf):
    path = prefix + "".join(f"{instance}." for instance, _ in leaf.path) + leaf.element.name
    inner = f".m{leaf.element.model}" if leaf.element.name.startswith("x") else ""
    return f"@m.{path}{inner}[id]"


def placed_subcells(stitched, deck, top):
    if top not in stitched:
        raise DropError(f"the netlist has no .subckt {top}")
    instance, outer = deck_instance(deck, top, stitched[top][0])
    placed = [e for e in stitched[top][1] if e.name.startswith("x") and e.model in stitched]
    if not placed:
        raise DropError(f".subckt {top} places no sub-cell")
    counts = collections.Counter(e.model for e in placed)
    subcells = []
    for e in placed:
        label = e.model if counts[e.model] == 1 else f"{e.model}[{e.name.removeprefix('x')}]"
        ports = {port: outer.get(net, f"{instance}.{net}") for port, net in zip(stitched[e.model][0], e.nodes)}
        prefix = f"{instance}.{e.name}."
        subcells.append(SubCell(label, e.model, prefix, ports, flatten(stitched, e.model)))
    return subcells


def find_sources(subcell, labels):
    """The ends on each supply of the sub-cell's MOS devices that conduct to another net; a device wholly on the
    supply (a dummy) carries no current and is left out. A supply with no resistor shows no drop, so it fails."""
    for supply in SUPPLIES:
        if supply not in subcell.ports:
            raise DropError(f"{subcell.label} has no port {supply}")
        resistors = [leaf for leaf in subcell.leaves if leaf.element.name.startswith("r")
                     and {net_of(n) for n in leaf.nodes} == {supply}]
        if not resistors:
            raise DropError(f"{subcell.label}: no resistor on {supply}, so the netlist can show no drop there "
                            f"(a capacitance-only netlist?)")
        found = []
        for leaf in subcell.leaves:
            if not is_mos(leaf):
                continue
            ends = [n for n in (leaf.nodes[0], leaf.nodes[2]) if net_of(n) == supply]
            if len(ends) == 1:
                found.append(Source(leaf.element.name, labels.get(leaf.element.name, "no schematic device"),
                                    subcell.node(ends[0]), current_vector(subcell.prefix, leaf)))
        if not found:
            raise DropError(f"{subcell.label}: no MOS source on {supply}")
        subcell.sources[supply] = found


def schematic_labels(subcell, schematic_leaves):
    """Each extracted MOS's schematic member, by its terminals, or every member that shares them."""
    by_terminals = collections.defaultdict(set)
    for leaf in schematic_leaves:
        if is_mos(leaf) and not is_dummy(leaf):
            by_terminals[terminals(leaf)].add(leaf.label())
    return {leaf.element.name: "/".join(sorted(by_terminals[terminals(leaf)])) or "no schematic device"
            for leaf in subcell.leaves if is_mos(leaf)}


# MIRRORS

def split_groups(circuits, top):
    """The mirrors as (name, [(cell, member name, role)]) and where they come from. saktile.build writes only the
    sub-cells into circuits.json, so without a top entry the split groups come from the block's own table, each
    device as the cell that it is drawn in (amp_DEVICE), wherever it is placed."""
    if top in circuits:
        groups = [(g["name"], [(m["cell"].lower(), m.get("name", "").lower(), m["role"]) for m in g["members"]])
                  for g in circuits[top].get("groups", []) if g.get("members")]
        return groups, f"the {top} entry of the circuit description"
    from saktile.blocks.amplifier import PREFIX, SPLIT
    groups = [(name, [(PREFIX + reference, "", "reference")] + [(PREFIX + o, "", "output") for o in outputs])
              for name, (_, reference, outputs) in SPLIT.items()]
    return groups, f"saktile.blocks.amplifier.SPLIT (the circuit description has no {top} entry)"


def expected_devices(circuits, top):
    """(cell, member): device count, from the sub-cells' groups of the circuit description: each named member of a
    family, and each group without members as a whole, dummies left out."""
    expected = {}
    for name, entry in circuits.items():
        if name == top:
            continue
        for group in entry.get("groups", []):
            if group.get("members"):
                for member in group["members"]:
                    if member.get("name"):
                        expected[group["name"].lower(), member["name"].lower()] = len(member.get("devices", []))
            else:
                count = sum(not d.get("dummy") for row in group.get("rows", []) for d in row["devices"])
                expected[group["name"].lower(), ""] = count
    return expected


def occurrences(leaves, cell, name):
    """The placements of one member below a sub-cell, as path: [leaf]: each instance of cell, or with a name, the
    instance xNAME inside each instance of cell. Dummies mirror nothing and are left out."""
    found = collections.defaultdict(list)
    for leaf in leaves:
        if not is_mos(leaf) or is_dummy(leaf):
            continue
        for i, (instance, subckt) in enumerate(leaf.path):
            if subckt != cell:
                continue
            if not name:
                found[leaf.path[:i + 1]].append(leaf)
            elif i + 1 < len(leaf.path) and leaf.path[i + 1][0] == f"x{name}":
                found[leaf.path[:i + 2]].append(leaf)
    return found


def description_count(expected, path, label):
    """The device count that the circuit description gives for a placed member: a family's member, or a group."""
    member = (path[-2][1], path[-1][0].removeprefix("x")) if len(path) >= 2 else None
    group = (path[-1][1], "")
    for entry in (member, group):
        if entry in expected:
            return expected[entry], entry
    raise DropError(f"member {label} is in no group of the circuit description")


def member_sources(subcell, schematic_leaves, leaves, label):
    """The extracted devices of one placed member, found by terminals (model, W, L, gate net, channel-end nets):
    exact only when every schematic device with those terminals is the member's and the extraction holds as many."""
    extracted = collections.defaultdict(list)
    for leaf in subcell.leaves:
        if is_mos(leaf):
            extracted[terminals(leaf)].append(leaf)
    schematic = collections.Counter(terminals(leaf) for leaf in schematic_leaves if is_mos(leaf))
    wanted = collections.Counter(terminals(leaf) for leaf in leaves)
    supplies = {net_of(leaf.nodes[2]) for leaf in leaves}
    if len(supplies) != 1 or not supplies <= set(SUPPLIES):
        raise DropError(f"member {label} has its sources on {', '.join(sorted(supplies))}, not on one supply")
    supply = supplies.pop()
    sources = []
    for key, count in wanted.items():
        model, w, l, gate, ends = key
        shown = f"gate {gate}, channel on {' and '.join(sorted(ends))}, {model} W={w:g} L={l:g}"
        if schematic[key] != count:
            raise DropError(f"member {label}: {schematic[key] - count} other schematic devices share its terminals "
                            f"({shown}), so no extracted device can be told apart")
        if len(extracted[key]) != count:
            raise DropError(f"member {label}: {count} devices in the schematic, {len(extracted[key])} extracted with "
                            f"{shown}" + ("; it finds no device" if not extracted[key] else ""))
        for leaf in extracted[key]:
            end = next(n for n in (leaf.nodes[0], leaf.nodes[2]) if net_of(n) == supply)
            sources.append(Source(leaf.element.name, label, subcell.node(end), current_vector(subcell.prefix, leaf)))
    return supply, sources


def mirrors(subcells, schematic_leaves, circuits, top):
    """Each split group as a mirror, its members placed in the sub-cells and their extracted devices found."""
    groups, mirrors_from = split_groups(circuits, top)
    expected = expected_devices(circuits, top)
    covered, found = set(), []
    for name, members in groups:
        placed = {"reference": [], "output": []}
        for cell, member_name, role in members:
            if role not in placed:
                raise DropError(f"split group {name}: member {f'{cell} {member_name}'.strip()} has the role "
                                f"{role!r}")
            count = 0
            for subcell in subcells:
                for path, leaves in sorted(occurrences(schematic_leaves[subcell.cell], cell, member_name).items()):
                    label = f"{subcell.label} {'.'.join(i.removeprefix('x') for i, _ in path)}"
                    want, entry = description_count(expected, path, label)
                    if want != len(leaves):
                        raise DropError(f"member {label}: {want} devices in the circuit description, {len(leaves)} "
                                        f"in the schematic")
                    covered.add(entry)
                    supply, sources = member_sources(subcell, schematic_leaves[subcell.cell], leaves, label)
                    placed[role].append(Member(label, role, supply, sources))
                    count += 1
            if not count:
                raise DropError(f"split group {name}: member {f'{cell} {member_name}'.strip()} is placed in no "
                                f"sub-cell, so it finds no device")
        if len(placed["reference"]) != 1:
            raise DropError(f"split group {name} has {len(placed['reference'])} placed references, not one")
        reference = placed["reference"][0]
        for member in placed["output"]:
            if member.supply != reference.supply:
                raise DropError(f"split group {name}: {member.label} is on {member.supply}, its reference on "
                                f"{reference.supply}")
        found.append(Mirror(name, reference.supply, reference, placed["output"]))

    # every family member in some mirror
    present = {c for s in subcells for leaf in schematic_leaves[s.cell] for _, c in leaf.path}
    left = sorted(f"{cell} {member}" for cell, member in expected if member and cell in present
                  and (cell, member) not in covered)
    if left:
        raise DropError(f"family members in no split group: {', '.join(left)}")
    return found, mirrors_from


def read_json(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise DropError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DropError(f"{path}: not JSON ({error})") from None


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise DropError(f"{path}: {error.strerror}") from None


def design(netlist, schematic=SCHEMATIC, circuits=CIRCUITS, deck=DECK, top=TOP):
    stitched = subcircuits(read_text(netlist), str(netlist))
    schematic_subckts = subcircuits(read_text(schematic), str(schematic))
    description = read_json(circuits)
    subcells = placed_subcells(stitched, pathlib.Path(deck), top)
    schematic_leaves = {}
    for subcell in subcells:
        if subcell.cell not in schematic_subckts:
            raise DropError(f"the schematic has no .subckt {subcell.cell}")
        schematic_leaves.setdefault(subcell.cell, flatten(schematic_subckts, subcell.cell))
        find_sources(subcell, schematic_labels(subcell, schematic_leaves[subcell.cell]))
    found, mirrors_from = mirrors(subcells, schematic_leaves, description, top)
    return Design(subcells, found, mirrors_from)


# OPERATING POINT, as ngspice writes it with filetype=ascii

@dataclasses.dataclass
class OperatingPoint:
    source: str
    voltages: dict
    currents: dict

    def voltage(self, node):
        if node == "0":
            return 0.0
        if node not in self.voltages:
            raise DropError(f"{self.source}: no node {node} in the operating point")
        return self.voltages[node]


def read_op(path):
    text = read_text(path)
    lines = text.splitlines()
    if not text.strip():
        raise DropError(f"{path}: the operating point is empty")

    def garbled(number, why):
        return DropError(f"{path} line {number}: {why}: {lines[number - 1]!r}")

    # header
    header, i = {}, 0
    while i < len(lines) and lines[i].strip() != "Variables:":
        match = re.match(r"^([A-Za-z. ]+):\s*(.*)$", lines[i])
        if not match or match[1] not in RAW_HEADER:
            raise garbled(i + 1, "not a line of an ngspice ASCII raw file")
        header[match[1]] = match[2].strip()
        i += 1
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise DropError(f"{path}: no '{key}:' line before the variables")
    if header["Plotname"].lower() != "operating point":
        raise DropError(f"{path}: a plot of {header['Plotname']!r}, not an operating point")
    if header["Flags"] != "real":
        raise DropError(f"{path}: flags {header['Flags']!r}, where an operating point is real")
    if not header["No. Variables"].isdigit() or header["No. Points"] != "1":
        raise DropError(f"{path}: {header['No. Variables']} variables and {header['No. Points']} points, where an "
                        f"operating point has one point")
    count = int(header["No. Variables"])

    # variables
    names = []
    for k in range(count):
        i += 1
        if i >= len(lines):
            raise DropError(f"{path}: the file ends within its {count} variables")
        match = re.match(r"^\s*(\d+)\s+(\S+)\s+(voltage|current)\s*$", lines[i])
        if not match or int(match[1]) != k:
            raise garbled(i + 1, f"not variable {k}")
        names.append((match[2].lower(), match[3]))
    i += 1
    if i >= len(lines) or lines[i].strip() != "Values:":
        raise DropError(f"{path}: no 'Values:' line after the {count} variables")

    # values
    values = []
    for k in range(count):
        i += 1
        if i >= len(lines):
            raise DropError(f"{path}: the file ends after {k} of its {count} values")
        match = re.match(r"^\s*0\s+(\S+)\s*$" if k == 0 else r"^\s+(\S+)\s*$", lines[i])
        try:
            values.append(float(match[1]))
        except (TypeError, ValueError):
            raise garbled(i + 1, f"not value {k}") from None
    for j in range(i + 1, len(lines)):
        if lines[j].strip():
            raise garbled(j + 1, "a line after the last value")

    voltages, currents = {}, {}
    for (name, kind), volts in zip(names, values):
        if kind == "voltage":
            voltages[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = volts
        else:
            currents[name[2:-1] if name.startswith("i(") and name.endswith(")") else name] = volts
    return OperatingPoint(str(path), voltages, currents)


# NGSPICE at one of signoff's corners

def corners(config):
    """The [[corner]] tables of a signoff configuration and of the files that it includes."""
    found = []
    data = tomllib.loads(read_text(config))
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        found += corners(ROOT / path)
    return found + data.get("corner", [])


def corner(config, name):
    for entry in corners(config):
        if entry.get("name") == name:
            if entry.get("res", "typ") != entry.get("cap", "typ"):
                raise DropError(f"corner {name}: res and cap differ, which the kit's sections can't give")
            return entry
    raise DropError(f"{config}: no corner {name} (there are {', '.join(c['name'] for c in corners(config))})")


def deck_text(netlist, at, deck, currents):
    """The deck as signoff writes a bench's: the corner's model section, seed, temperature and supply, the netlist,
    the bench, and the supply and the section's parameters again, as the last .param wins."""
    from saktile.sizing import sweep

    try:
        models = sweep.section(sweep.kit_folder(), at["process"], at.get("res", "typ"))
    except (SystemExit, ValueError) as error:
        raise DropError(str(error)) from None
    lines = read_text(deck).splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    params = [line for line in models.splitlines() if line.startswith(".param")]
    return "\n".join([f"* supply_op at {at['name']} on {netlist}", models.rstrip("\n"), ".option seed=1",
                      f".temp {at['temp']}", f".param vdd={at['vdd']}", f'.include "{pathlib.Path(netlist).resolve()}"',
                      ".save all", *(f".save {vector}" for vector in currents), *body, f".param vdd={at['vdd']}",
                      *params, ".end"]) + "\n"


def run_ngspice(netlist, at, deck, currents, work, minutes=60):
    work.mkdir(parents=True, exist_ok=True)
    raw = work / "supply_op.raw"
    raw.unlink(missing_ok=True)
    (work / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (work / "supply_op.sp").write_text(deck_text(netlist, at, deck, currents))
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "supply_op.sp"], cwd=work, capture_output=True, text=True,
                              timeout=60 * minutes, env=os.environ | {"OMP_NUM_THREADS": "1",
                                                                      "SPICE_USERINIT_DIR": str(work)})
    except FileNotFoundError:
        raise DropError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DropError(f"ngspice ran past {minutes} minutes in {work}") from None
    seconds = time.monotonic() - start
    log = done.stdout + done.stderr
    (work / "ngspice.log").write_text(log)
    errors = [match[0].strip() for match in NGSPICE_ERROR.finditer(log)]
    if done.returncode or errors:
        raise DropError(f"ngspice failed at {at['name']}: {errors[0] if errors else f'exit code {done.returncode}'}; "
                        f"see {work / 'ngspice.log'}")
    temperatures = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if len(temperatures) != 1 or abs(temperatures.pop() - float(at["temp"])) > 0.01:
        raise DropError(f"ngspice ran at no single temperature of {at['temp']} C; see {work / 'ngspice.log'}")
    if not raw.is_file():
        raise DropError(f"ngspice wrote no {raw}; see {work / 'ngspice.log'}")
    notes = ["the operating point converged only by ngspice's transient fallback"] * ("Transient op finished" in log)
    return raw, seconds, notes


# FIGURES

@dataclasses.dataclass
class Figure:
    what: str           # sub-cell and supply, or mirror and member
    millivolts: float
    limit: float
    detail: str
    magnitude: bool = False     # judged by its size either way

    def missed(self):
        return (abs(self.millivolts) if self.magnitude else self.millivolts) > self.limit


def drops(design, op, limit):
    """The largest drop of each sub-cell on each supply, from its port to a MOS source, in mV."""
    out = []
    for subcell in design.subcells:
        for supply, sign in SUPPLIES.items():
            port = op.voltage(subcell.node(supply))
            worst = None
            for source in subcell.sources[supply]:
                drop = 1000 * sign * (port - op.voltage(source.node))
                if worst is None or drop > worst[0]:
                    worst = (drop, source)
            drop, source = worst
            out.append(Figure(f"{subcell.label} {supply}", drop, limit, f"{source.device} {source.label}"))
    return out


def devices(member):
    return f"{len(member.sources)} device{'s' * (len(member.sources) != 1)}"


def mean_source(member, op):
    volts = [op.voltage(source.node) for source in member.sources]
    return sum(volts) / len(volts), 1000 * (max(volts) - min(volts))


def mirror_differences(design, op, limit):
    """Each output member's source potential less its reference's, in mV. A member's potential is the mean over
    its devices, since its current follows that mean; the spread of its devices is shown beside it."""
    out = []
    for mirror in design.mirrors:
        reference, _ = mean_source(mirror.reference, op)
        for member in mirror.outputs:
            volts, spread = mean_source(member, op)
            out.append(Figure(f"{mirror.name} {member.label}", 1000 * (volts - reference), limit,
                              f"{devices(member)}, spread {spread:.3f} mV", magnitude=True))
    return out


DROP_AGREE_MV = 0.1


def drop_agreement(figures, reference, bound=DROP_AGREE_MV):
    """The sub-cells and supplies whose largest drop in figures differs from reference's by more than bound mV, as
    lines; both lists come from drops() on two forms of one design, and one that lacks a figure of the other fails."""
    ours, theirs = {f.what: f.millivolts for f in figures}, {f.what: f.millivolts for f in reference}
    if set(ours) != set(theirs) or not ours:
        raise DropError(f"the two forms' drops name different sub-cells and supplies: {sorted(set(ours) ^ set(theirs))}")
    return [f"{what}: {ours[what]:.4f} against {theirs[what]:.4f} mV, {ours[what] - theirs[what]:+.4f} past {bound:g}"
            for what in sorted(ours) if abs(ours[what] - theirs[what]) > bound]


def report(design, op, drop_limit, mirror_limit, title):
    """The printed figures and the misses."""
    drop_figures = drops(design, op, drop_limit)
    mirror_figures = mirror_differences(design, op, mirror_limit)
    lines = [*title, f"mirrors from {design.mirrors_from}", "",
             f"DROPS from each sub-cell's port to its farthest MOS source, mV (limit {drop_limit:g})"]
    width = max(len(f.what) for f in drop_figures)
    lines += [f"  {f.what:<{width}} {f.millivolts:9.3f}  {f.detail}{'  MISS' * f.missed()}" for f in drop_figures]
    lines += ["", f"MIRRORS: each output's source potential less its reference's, mV (limit {mirror_limit:g} "
                  f"either way)"]
    figures = iter(mirror_figures)
    for mirror in design.mirrors:
        volts, spread = mean_source(mirror.reference, op)
        lines.append(f"  {mirror.name} on {mirror.supply}: reference {mirror.reference.label}, "
                     f"{devices(mirror.reference)} at {volts:.6f} V, spread {spread:.3f} mV")
        for member in mirror.outputs:
            f = next(figures)
            lines.append(f"    {member.label:<36} {f.millivolts:9.3f}  {f.detail}{'  MISS' * f.missed()}")
    misses = [f for f in drop_figures + mirror_figures if f.missed()]
    if misses:
        lines += ["", "MISSES"]
        lines += [f"  {f.what}: {f.millivolts:.3f} mV past {f.limit:g} mV ({f.detail})" for f in misses]
    lines.append(f"supply_drop: {len(misses)} misses" if misses else "supply_drop: every figure within its limit")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/supply_drop.py")
    parser.add_argument("netlist", type=pathlib.Path, help="the stitched netlist")
    given = parser.add_mutually_exclusive_group(required=True)
    given.add_argument("--corner", help="run ngspice at this corner of the signoff configuration")
    given.add_argument("--op", type=pathlib.Path, help="an operating point that ngspice wrote with filetype=ascii")
    parser.add_argument("--schematic", type=pathlib.Path, default=SCHEMATIC)
    parser.add_argument("--circuits", type=pathlib.Path, default=CIRCUITS, help="the circuit description")
    parser.add_argument("--deck", type=pathlib.Path, default=DECK)
    parser.add_argument("--config", type=pathlib.Path, default=CONFIG, help="the signoff configuration of the corners")
    parser.add_argument("--work", type=pathlib.Path, help="folder of the deck and the operating point "
                                                          "(default build/supply_drop/NETLIST_CORNER)")
    parser.add_argument("--drop-mv", type=float, default=DROP_MV)
    parser.add_argument("--mirror-mv", type=float, default=MIRROR_MV)
    args = parser.parse_args(argv)
    try:
        start = time.monotonic()
        found = design(args.netlist, args.schematic, args.circuits, args.deck)
        title = [f"supply_drop: {args.netlist}"]
        if args.corner:
            at = corner(args.config, args.corner)
            work = args.work or ROOT / "build" / "supply_drop" / f"{args.netlist.stem}_{args.corner}"
            currents = list(dict.fromkeys(s.current for c in found.subcells for sources in c.sources.values()
                                           for s in sources))
            raw, seconds, notes = run_ngspice(args.netlist, at, args.deck, currents, work)
            op = read_op(raw)
            supply = op.voltage(found.subcells[0].node("vdd"))
            if abs(supply - float(at["vdd"])) > 1e-6:
                raise DropError(f"{raw}: vdd is {supply} V, not the corner's {at['vdd']} V")
            title += [f"corner {at['name']}: {at['process']}, {at['vdd']} V, {at['temp']} C; operating point {raw}",
                      f"ngspice {seconds:.1f} s", *(f"note: {note}" for note in notes)]
        else:
            op = read_op(args.op)
            title.append(f"operating point {args.op}")
        if "vdd" in op.currents:
            title.append(f"supply current {-1000 * op.currents['vdd']:.4f} mA")
        lines, misses = report(found, op, args.drop_mv, args.mirror_mv, title)
        lines.append(f"time {time.monotonic() - start:.1f} s")
    except DropError as error:
        print(f"supply_drop: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
