from saktile.primitives.group import check_group, matched_group, segment_row
from saktile.tech.templates import KIT, ParameterError, check_whole


def mirror_pattern(ratio):
    """The reference unit R in the middle of the output units O, which must split evenly about it."""
    check_whole(ratio, "ratio", 2, " of output units")
    if ratio % 2:
        raise ParameterError(f"ratio = {ratio} is odd, so one reference unit can't sit at the centroid")
    half = "O" * (ratio // 2)
    return half + "R" + half


def mirror(kind, w, l, ratio=6, dummies=1, name=None, kit=KIT):
    """A ratio:1 mirror of two-finger units in one row: the diode-connected reference R on din and the
    output units O on dout, all gates on din, sources on s.

    An n mirror sits in a p-tap ring on b, a p mirror in its own n-well with an n-tap ring on b.
    """
    pattern = mirror_pattern(ratio)
    check_group(kind, w, l, dummies, name, [2 * len(pattern)], "ratio", ratio, kit)
    name = name or f"{kind}mos_mirror_w{w:g}_l{l:g}_{ratio}to1".replace(".", "p")
    row = segment_row(pattern, drains={"R": "din", "O": "dout"}, gates={"R": "din", "O": "din"},
                      dummies=dummies, sd_nets=["din", "s", "dout"], gate_nets=["din"])
    return matched_group(name, kind, w, l, [row], ["din", "dout", "s", "b"], ring_net="b", kit=kit,
                         given=("ratio", ratio))
