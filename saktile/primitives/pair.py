from saktile.primitives.group import check_group, matched_group, segment_row
from saktile.tech.parameters import KIT, MAX_COUNT, ParameterError, check_choice, shown

STYLES = {
    "interdigitated": ("ABBA",),
    "common_centroid": ("ABBA", "BAAB"),
}


def check_pattern(pattern):
    """A list or tuple of rows, each a string of A and B units, with as many A as B in all."""
    if not isinstance(pattern, (list, tuple)) or not 1 <= len(pattern) <= MAX_COUNT:
        raise ParameterError(f"pattern = {shown(pattern)} must be a list or tuple of 1 to {MAX_COUNT} rows, "
                             f"such as ('ABBA', 'BAAB')")
    for row in pattern:
        if not isinstance(row, str) or not row or set(row) - set("AB") or len(row) > MAX_COUNT:
            raise ParameterError(f"pattern = {shown(tuple(pattern))} has a row {shown(row)} that is no string of "
                                 f"1 to {MAX_COUNT} units A and B")
    if sum(r.count("A") for r in pattern) != sum(r.count("B") for r in pattern):
        raise ParameterError(f"pattern = {shown(tuple(pattern))} has unequal numbers of A and B units")


def pair(kind, w, l, style="interdigitated", pattern=None, dummies=1, name=None, kit=KIT):
    """A differential pair of two-finger units, A on da/ga and B on db/gb, with a common source s.

    style 'interdigitated' is one row ABBA, 'common_centroid' is ABBA over BAAB; pattern gives the rows
    in full instead (such as ("ABBAABBA", "BAABBAAB")). An n pair sits in a p-tap ring on b. A p pair sits
    in its own n-well, whose n-tap ring is tied to s, so it has no b.
    """
    if pattern is None:
        check_choice(style, "style", tuple(STYLES))
        pattern = STYLES[style]
    check_pattern(pattern)
    pattern = tuple(pattern)
    check_group(kind, w, l, dummies, name, [2 * len(row) for row in pattern], "pattern", pattern, kit)
    name = name or f"{kind}mos_pair_w{w:g}_l{l:g}_{'_'.join(pattern).lower()}".replace(".", "p")
    # Each drain track lies between two source tracks, and each gate track between a source track and the other
    # gate track. Odd rows swap the two sides' tracks, so that each side takes the lower track as often as the
    # upper one.
    rows = []
    for index, row in enumerate(pattern):
        order = 1 if index % 2 == 0 else -1
        rows.append(segment_row(row, drains={"A": "da", "B": "db"}, gates={"A": "ga", "B": "gb"}, dummies=dummies,
                                sd_nets=["da", "s", "db"][::order], gate_nets=["ga", "gb"][::order], shield="s"))
    ring_net = "b" if kind == "n" else "s"
    ports = ["da", "db", "ga", "gb", "s"] + (["b"] if kind == "n" else [])
    return matched_group(name, kind, w, l, rows, ports, ring_net=ring_net,
                         join_order=["ga", "da", "s", "db", "gb"], matched=[("da", "db"), ("ga", "gb")], kit=kit,
                         given=("pattern", pattern))
