from dataclasses import dataclass

from saktile.circuit import Circuit, Device, Group, Instance, Member
from saktile.primitives.group import check_group, matched_group, segment_row
from saktile.primitives.interleave import LETTERS, family_pattern
from saktile.tech.parameters import check_flag, check_name, shown
from saktile.tech.templates import KIT, ParameterError, check_whole


@dataclass
class FamilyMember:
    """One member of a mirror family: its instance name in the family, the name of its own subcircuit, its units
    and whether it is the diode-connected reference, whose drain is the family's gate line."""
    name: str
    cell: str
    units: int
    diode: bool = False


def family_ports(members):
    """A family's ports: each output member's drain, d_NAME, then the gate line g, the sources s and the ring b."""
    return [f"d_{m.name}" for m in members if not m.diode] + ["g", "s", "b"]


def check_members(members, matched):
    if not isinstance(members, (list, tuple)) or not members:
        raise ParameterError(f"members = {shown(members)} must list at least one member")
    if len(members) > len(LETTERS):
        raise ParameterError(f"members = {shown(members)} lists more than the {len(LETTERS)} that a family holds")
    for m in members:
        if not isinstance(m, FamilyMember):
            raise ParameterError(f"member {shown(m)} is not a FamilyMember")
        check_name(m.name, "member name", optional=False)
        check_name(m.cell, "member cell", optional=False)
        check_whole(m.units, f"units of member {m.name}", 1, " of two-finger units")
        check_flag(m.diode, f"diode of member {m.name}")
    names = [m.name for m in members]
    if len(set(names)) != len(names):
        raise ParameterError(f"members {names} name one member twice")
    if sum(m.diode for m in members) > 1:
        raise ParameterError("a family holds at most one diode-connected reference")
    outputs = {m.name: m for m in members if not m.diode}
    for pair in matched:
        if len(pair) != 2 or not set(pair) <= set(outputs) or pair[0] == pair[1]:
            raise ParameterError(f"matched pair {shown(pair)} must name two output members")
        if outputs[pair[0]].units != outputs[pair[1]].units:
            raise ParameterError(f"matched members {pair[0]} and {pair[1]} hold {outputs[pair[0]].units} and "
                                 f"{outputs[pair[1]].units} units, not equal counts")
    if len({name for pair in matched for name in pair}) != 2 * len(matched):
        raise ParameterError(f"matched = {shown(matched)} names a member in two pairs")


def family(kind, w, l, members, rows=1, dummies=1, matched=(), name=None, kit=KIT):
    """The members of one mirror that share a device kind, W, L, gate line and source net, drawn as one array of
    two-finger units in one guard ring: each member's units interleaved with the others' (saktile.primitives.
    interleave.family_pattern), one pair of end dummies a row, and for a p family one n-well.

    members lists FamilyMember entries. A diode member is the mirror's reference: its drains are on the gate line g.
    Each output member's drains are on its own port d_NAME. matched names pairs of output members of equal units
    whose drain nets are routed alike, as the two sides of a differential branch: their met2 tracks lie at mirrored
    places in each row, swapped in odd rows, and their met3 joins span the same height.

    The circuit is the family's subcircuit: one instance of each member's own subcircuit (ports d g s b, or d s b
    for the diode, as a unit array has), the end dummies, and a matched group naming each member and its devices.
    Members that share a cell name must come out the same device for device. Returns the design, its circuit and its
    area report.
    """
    matched = tuple(tuple(pair) for pair in matched)
    check_members(members, matched)
    total = sum(m.units for m in members)
    check_whole(rows, "rows", 1, " of units")
    if rows > total:
        raise ParameterError(f"rows = {rows} is more than the {total} units of the family")
    letters = {m.name: LETTERS[i] for i, m in enumerate(members)}
    pattern = family_pattern({letters[m.name]: m.units for m in members}, rows)
    check_group(kind, w, l, dummies, name, [2 * len(row) for row in pattern], "members", tuple(m.units for m in members),
                kit, rows_given=("rows", rows))
    name = name or f"{kind}mos_family_w{w:g}_l{l:g}_{'_'.join(m.name for m in members)}".replace(".", "p")

    # NETS of each letter, and the tracks: matched drains at mirrored places, the rest between them. With nothing
    # but the sources between, the sources lie between the matched tracks; with more, source tracks lie below and
    # above all of them, so that each matched track has the same neighbours as its mate once the rows swap them.
    drain = {letters[m.name]: "g" if m.diode else f"d_{m.name}" for m in members}
    gates = dict.fromkeys(drain, "g")
    left = [f"d_{a}" for a, _ in matched]
    right = [f"d_{b}" for _, b in reversed(matched)]
    paired = set(left) | set(right)
    middle = (["g"] if any(m.diode for m in members) else [])
    middle += [f"d_{m.name}" for m in members if not m.diode and f"d_{m.name}" not in paired]
    shield = "s" if matched and middle else None
    if shield is None:
        middle = ["s"] + middle
    swap = {f"d_{a}": f"d_{b}" for a, b in matched} | {f"d_{b}": f"d_{a}" for a, b in matched}
    row_list = []
    for index, row in enumerate(pattern):
        tracks = left + middle + right
        if index % 2:
            tracks = [swap.get(net, net) for net in tracks]
        row_list.append(segment_row(row, drains=drain, gates=gates, dummies=dummies, sd_nets=tracks,
                                    gate_nets=["g"], shield=shield, gate_shield=False))
    ports = family_ports(members)
    # every net but the matched ones joins between them, so that the matched joins stand at mirrored places
    joins = left + (["s"] if shield else []) + middle + (["g"] if "g" not in middle else []) + right
    design, drawn, report = matched_group(name, kind, w, l, row_list, ports, ring_net="b", join_order=joins,
                                          matched=[(f"d_{a}", f"d_{b}") for a, b in matched], kit=kit,
                                          given=("rows", rows))

    # CIRCUIT: each member's devices in its own subcircuit, the dummies in the family's
    circuit = Circuit(name=name, ports=ports, ring=drawn.ring, ring_net="b", rows=drawn.rows)
    circuit.devices = [d for d in drawn.devices if d.dummy]
    group = Group(name=name, kind=kind, ring=drawn.ring, rows=drawn.rows)
    made = {}
    for m in members:
        letter = letters[m.name]
        own = [d for d in drawn.devices if not d.dummy and d.name.startswith(f"M{letter}_")]
        local = {"g": "d" if m.diode else "g", "s": "s", "b": "b", drain[letter]: "d"}
        devices = [Device(**dict(vars(d), name=f"MU_{k}", d=local[d.d], g=local[d.g], s=local[d.s], b=local[d.b]))
                   for k, d in enumerate(own)]
        cell = Circuit(name=m.cell, ports=["d", "s", "b"] if m.diode else ["d", "g", "s", "b"], devices=devices)
        if m.cell in made and made[m.cell].devices != devices:
            raise ParameterError(f"members of cell {m.cell} come out unlike each other")
        cell = made.setdefault(m.cell, cell)
        nets = ["g", "s", "b"] if m.diode else [f"d_{m.name}", "g", "s", "b"]
        circuit.instances.append(Instance(m.name, cell, nets))
        group.members.append(Member(cell=name, role="reference" if m.diode else "output", rows=[], name=m.name,
                                    devices=[d.name for d in own]))
    circuit.groups.append(group)
    return design, circuit, report
