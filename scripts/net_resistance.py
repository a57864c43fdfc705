"""Each net of an RC netlist: the greatest resistance from a device terminal on it to the net's port node, by the
terminal's role (d, g, s, body of a MOS, r0, r1, body of a resistor, the plates of a capacitor).

    python3 scripts/net_resistance.py build/stitched/rc/stage1.spice"""

import collections
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from saktile.stitch import net_of                     # noqa: E402
from saktile.view import ViewError, value          # noqa: E402

ROLES = {"fet": ["d", "g", "s", "body"], "res": ["r0", "r1", "body"], "cap": ["top", "bottom"]}


class NetError(Exception):
    pass


def laplacian(resistors):
    """The nodes of a resistor network and its conductance matrix."""
    nodes = sorted({n for a, b, _ in resistors for n in (a, b)})
    index = {n: i for i, n in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, r in resistors:
        i, j = index[a], index[b]
        matrix[i, i] += 1 / r
        matrix[j, j] += 1 / r
        matrix[i, j] -= 1 / r
        matrix[j, i] -= 1 / r
    return nodes, matrix


def to_node(resistors, node):
    """The resistance from every other node of the network to node, as node: ohm."""
    nodes, matrix = laplacian(resistors)
    keep = [i for i, n in enumerate(nodes) if n != node]
    try:
        z = np.linalg.inv(matrix[np.ix_(keep, keep)])
    except np.linalg.LinAlgError:
        raise NetError(f"a piece of the network of {node} is joined to no other") from None
    return {nodes[i]: z[p, p] for p, i in enumerate(keep)}


def read(text):
    """The netlist's ports, resistors (a, b, ohm) and terminals (node: [role])."""
    ports, resistors, terminals = [], [], collections.defaultdict(list)
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() == ".ends":
            continue
        kind = words[0][0].upper()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif kind == "R":
            if len(words) < 4:
                raise NetError(f"line {number}: too few words for a resistor")
            try:
                resistors.append((words[1], words[2], value(words[3])))
            except ViewError as error:
                raise NetError(f"line {number}: {error}") from None
            if resistors[-1][2] <= 0:
                raise NetError(f"line {number}: a resistor of {resistors[-1][2]} Ohm")
        elif kind == "X":
            plain = [w for w in words[1:] if "=" not in w]
            family = next((f for f in ROLES if f in plain[-1]), None)
            if family is None:
                raise NetError(f"line {number}: a device {plain[-1]} of no known family")
            for node, role in zip(plain[:-1], ROLES[family]):
                terminals[node].append(role)
        elif kind != "C":
            raise NetError(f"line {number}: an element that the script does not know: {words[0]}")
    return ports, resistors, terminals


def worst(text):
    """For each net that has resistors: (net, port node, nodes, {role: greatest resistance to the port})."""
    ports, resistors, terminals = read(text)
    joined = collections.defaultdict(list)
    for a, b, r in resistors:
        if net_of(a) != net_of(b):
            raise NetError(f"a resistor joins two nets, {a} and {b}")
        joined[net_of(a)].append((a, b, r))
    out = []
    for net, rs in sorted(joined.items()):
        nodes = {n for a, b, _ in rs for n in (a, b)}
        if net not in nodes:
            raise NetError(f"net {net} has no node {net} to measure from")
        roles = {}
        for node, ohm in to_node(rs, net).items():
            for role in terminals.get(node, []):
                roles[role] = max(roles.get(role, 0.0), ohm)
        out.append((net, net, len(nodes), roles))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        for path in argv:
            for net, port, count, roles in worst(open(path).read()):
                print(f"{path} {net}: {count} pieces, to {port}: " +
                      ", ".join(f"{role} {ohm:.1f}" for role, ohm in sorted(roles.items())))
    except (OSError, NetError) as error:
        print(f"net_resistance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
