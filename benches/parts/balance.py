"""Capacitance of each differential pair of nets of one extracted sub-cell, and how far apart its two nets are.

Run by signoff as a command bench on the cell's extracted netlist ($SIGNOFF_NETLIST):

    python3 benches/parts/balance.py inp:inn foldp:foldn ...

For each pair A:B it prints A_ff and B_ff (every capacitor on the net or its pieces) and A_B_pct, their
difference over their mean in percent, and then worst_pct, the greatest of those. A missing or garbled netlist,
or a net that no capacitor touches, prints nothing and exits 1.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from saktile.measure import MeasureError, net_capacitance_ff, relative_difference  # noqa: E402


def figures(netlist, pairs):
    nets = [net for pair in pairs for net in pair]
    caps = net_capacitance_ff(netlist, nets)
    out = {}
    for a, b in pairs:
        out[f"{a}_ff"] = caps[a]
        out[f"{b}_ff"] = caps[b]
        out[f"{a}_{b}_pct"] = 100 * relative_difference(caps[a], caps[b])
    out["worst_pct"] = max(out[f"{a}_{b}_pct"] for a, b in pairs)
    return out


def main(argv):
    pairs = [tuple(arg.split(":")) for arg in argv]
    if not pairs or any(len(pair) != 2 or not all(pair) for pair in pairs):
        print("balance: give each pair of nets as A:B", file=sys.stderr)
        return 1
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("balance: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        found = figures(netlist, pairs)
    except MeasureError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
