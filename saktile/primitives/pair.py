from saktile.primitives.group import matched_group, segment_row
from saktile.tech.templates import ParameterError

STYLES = {
    "interdigitated": ("ABBA",),
    "common_centroid": ("ABBA", "BAAB"),
}


def pair(kind, w, l, style="interdigitated", pattern=None, dummies=1, name=None):
    """A differential pair of two-finger units, A on da/ga and B on db/gb, with a common source s.

    style 'interdigitated' is one row ABBA, 'common_centroid' is ABBA over BAAB; pattern gives the rows
    in full instead (such as ("ABBAABBA", "BAABBAAB")). An n pair sits in a p-tap ring on b. A p pair sits
    in its own n-well, whose n-tap ring is tied to s, so it has no b.
    """
    if pattern is None:
        if style not in STYLES:
            raise ParameterError(f"style = {style!r} must be one of {sorted(STYLES)}")
        pattern = STYLES[style]
    pattern = tuple(pattern)
    if sum(r.count("A") for r in pattern) != sum(r.count("B") for r in pattern):
        raise ParameterError(f"pattern {pattern} has unequal numbers of A and B units")
    name = name or f"{kind}mos_pair_w{w:g}_l{l:g}_{'_'.join(pattern).lower()}".replace(".", "p")
    rows = [segment_row(row, drains={"A": "da", "B": "db"}, gates={"A": "ga", "B": "gb"}, dummies=dummies,
                        sd_nets=["da", "s", "db"], gate_nets=["ga", "gb"]) for row in pattern]
    ring_net = "b" if kind == "n" else "s"
    ports = ["da", "db", "ga", "gb", "s"] + (["b"] if kind == "n" else [])
    return matched_group(name, kind, w, l, rows, ports, ring_net=ring_net,
                         join_order=["ga", "da", "s", "db", "gb"])
