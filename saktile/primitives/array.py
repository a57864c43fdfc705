from saktile.primitives.group import check_group, matched_group, segment_row
from saktile.tech.parameters import check_flag
from saktile.tech.templates import KIT, ParameterError, check_whole


def array_name(kind, w, l, units, diode=False, rows=1):
    return (f"{kind}mos_array_w{w:g}_l{l:g}_u{units}" + (f"_r{rows}" if rows > 1 else "") +
            ("_diode" if diode else "")).replace(".", "p")


def unit_array(kind, w, l, units, dummies=1, diode=False, rows=1, name=None, kit=KIT):
    """A member of a split mirror: units two-finger units in rows rows (the lower rows take one more where
    the units do not share out evenly), drains on d, sources on s, with dummies at both ends of each row and
    its own ring on b.

    The gates are on one met2 line g, fed from outside, so the array is an output member of any count from one.
    diode ties the gates to d instead, for a reference member; it then has no g. An n array sits in a p-tap ring,
    a p array in its own n-well with an n-tap ring.
    """
    check_whole(units, "units", 1, " of two-finger units")
    check_flag(diode, "diode")
    check_whole(rows, "rows", 1, " of units")
    if rows > units:
        raise ParameterError(f"rows = {rows} is more than the {units} units")
    counts = [units // rows + (i < units % rows) for i in range(rows)]
    check_group(kind, w, l, dummies, name, [2 * n for n in counts], "units", units, kit, rows_given=("rows", rows))
    gate = "d" if diode else "g"
    name = name or array_name(kind, w, l, units, diode, rows)
    row_list = [segment_row("U" * n, drains={"U": "d"}, gates={"U": gate}, dummies=dummies,
                            sd_nets=["s", "d"], gate_nets=[gate]) for n in counts]
    ports = ["d", "s", "b"] if diode else ["d", "g", "s", "b"]
    return matched_group(name, kind, w, l, row_list, ports, ring_net="b", kit=kit, given=("rows", rows))
