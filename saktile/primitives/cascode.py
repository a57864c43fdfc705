from saktile.primitives.group import GroupRow, check_group, matched_group
from saktile.tech.templates import KIT, check_whole


def cascode_nets(devices):
    inner = [f"x{i}" for i in range(1, devices)]
    return ["s"] + inner + ["d"], [f"g{i}" for i in range(1, devices + 1)]


def cascode(kind, w, l, devices=2, units=1, dummies=1, name=None, kit=KIT):
    """A stack of devices in series, M1 at the source s up to Mk at the drain d, gates g1 to gk.

    Each unit runs s, M1, x1, ..., Mk, d, Mk, ..., M1, s, so the inner nodes x1 to xk-1 and the drain
    share diffusion between neighbouring fingers; units share their sources. The inner nodes are ports,
    for a folded stage that feeds one of them.
    """
    check_whole(devices, "devices", 2, " of stacked devices")
    check_whole(units, "units", 1, " of units")
    driver, value = ("devices", devices) if devices >= units else ("units", units)
    check_group(kind, w, l, dummies, name, [2 * devices * units], driver, value, kit)
    chain, gate_nets = cascode_nets(devices)
    columns = ["s"] * dummies
    gates = ["s"] * dummies
    labels = [None] * dummies
    for _ in range(units):
        columns += chain[:-1] + chain[::-1][:-1]
        gates += gate_nets + gate_nets[::-1]
        labels += [str(i) for i in range(1, devices + 1)] + [str(i) for i in range(devices, 0, -1)]
    columns += ["s"] * (dummies + 1)
    gates += ["s"] * dummies
    labels += [None] * dummies
    row = GroupRow(columns, gates, labels, sd_nets=chain, gate_nets=gate_nets, dummies=dummies)
    name = name or f"{kind}mos_cascode_w{w:g}_l{l:g}_{devices}x{units}".replace(".", "p")
    ports = ["d"] + gate_nets[::-1] + chain[1:-1][::-1] + ["s", "b"]
    return matched_group(name, kind, w, l, [row], ports, ring_net="b", source_order=chain[:-1], kit=kit,
                         given=(driver, value))
