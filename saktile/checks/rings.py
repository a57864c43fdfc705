import argparse
import json
import pathlib
import sys
from dataclasses import dataclass, field

import klayout.db as db

from saktile.tech.layers import gds_number

GDS_HEADER = b"\x00\x06\x00\x02"     # the HEADER record that opens every GDS stream
DRAWN = ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3",
         "nsdm", "psdm")
MODELS = {"n": "nfet_g5v0d10v5", "p": "pfet_g5v0d10v5"}
RING_FOR = {"n": "p", "p": "n"}     # device kind: tap kind of its ring
TAPS = {"p": "p-tap (tap under psdm, outside any n-well)", "n": "n-tap (tap under nsdm, inside an n-well)"}
GROUP_KEYS = ("name", "kind", "ring", "rows")
ROW_KEYS = ("cell", "devices")
MEMBER_KEYS = ("cell", "role", "rows")
FAMILY_MEMBER_KEYS = MEMBER_KEYS + ("name", "devices")
ROLES = ("reference", "output")
DEVICE_KEYS = ("name", "model", "d", "g", "s", "b", "w", "l", "dummy")

# CONNECTIVITY from poly and the diffusion terminals up to met3
CONDUCTORS = ("poly", "sd", "tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")
CONNECTIONS = (("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
               ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"))


class RingCheckError(Exception):
    pass


# RESULTS

@dataclass
class RowResult:
    gates: int                          # gates on this diffusion row of the layout
    devices: int | None = None          # devices of the described row it is matched with
    tied: tuple = (False, False)        # left and right end gate shorted to both its diffusion pieces
    flagged: tuple | None = None        # the same in the description; None when no described row matches
    inside: list = field(default_factory=list)      # whether each gate, left to right, lies inside the ring

    @property
    def ends(self):
        flagged = self.flagged or (True, True)
        left, right = (t and f for t, f in zip(self.tied, flagged))
        return {(True, True): "both", (True, False): "left only",
                (False, True): "right only", (False, False): "none"}[(left, right)]


@dataclass
class GroupResult:
    group: str
    layout: str                         # name of the GDS file
    member: str | None = None           # the member's cell for a split group, its name for a family
    role: str | None = None             # the member's role: reference or output
    held: list | None = None            # rows, from 1, that hold a family member's devices
    kind: str | None = None             # device kind, n or p
    ring: str | None = None             # tap kind the group needs
    ring_state: str | None = None       # closed, open or missing
    gates_inside: int = 0               # most gates inside any one closed ring of that kind
    gates_total: int = 0
    rows: list = field(default_factory=list)        # RowResult per diffusion row, bottom to top
    rows_described: int | None = None
    reasons: list = field(default_factory=list)
    scopes: dict = field(default_factory=dict)      # reason: the row it concerns, or "outside" for the gate count
    analysed: bool = False

    @property
    def passed(self):
        return self.analysed and not self.reasons

    @property
    def ring_closed(self):
        return self.ring_state == "closed"

    @property
    def reason(self):
        return "; ".join(self.reasons)

    def findings(self):
        if self.held is not None:
            return self.member_findings()
        rows = len(self.rows)
        gates = "+".join(str(r.gates) for r in self.rows) or "0"
        ends = " / ".join(r.ends for r in self.rows) or "none"
        return (f"{self.kind} group, {self.ring} ring {self.ring_state}, "
                f"{self.gates_inside}/{self.gates_total} gates inside, "
                f"{rows} row{'s' if rows != 1 else ''} of {gates} gates, end dummies {ends}")

    def member_findings(self):
        held = ", ".join(map(str, self.held))
        ends = " / ".join(self.rows[i - 1].ends for i in self.held if i <= len(self.rows)) or "none"
        gates = ("its gates not matched to the layout's" if self.gates_inside is None
                 else f"{self.gates_inside}/{self.gates_total} of its gates inside")
        return (f"{self.kind} family, {self.ring} ring {self.ring_state}, {gates}, "
                f"in row{'s' if len(self.held) != 1 else ''} {held} of {len(self.rows)}, end dummies {ends}")

    def line(self):
        what = f"group {self.group}" + (f" member {self.member} ({self.role})" if self.member else "")
        if not self.analysed:
            return f"FAIL {what} in {self.layout}: {self.reason or 'not analysed'}"
        verdict = "PASS" if self.passed else "FAIL"
        text = f"{verdict} {what} in {self.layout} ({self.findings()})"
        return f"{text}: {self.reason}" if self.reasons else text


@dataclass
class Summary:
    results: list = field(default_factory=list)     # GroupResult, in the order of the description
    ungrouped: list = field(default_factory=list)   # cells without a matched group
    errors: list = field(default_factory=list)      # inputs that could not be read, outside any group
    fatal: str | None = None                        # the check could not start
    lines: list = field(default_factory=list)

    @property
    def passed(self):
        # a run that checked no group at all has shown nothing, so it fails
        return (self.fatal is None and not self.errors and bool(self.results)
                and all(r.passed for r in self.results))

    def verdicts(self):
        """Whether each group passed, in the order of the description; a split group or a family passes when all
        its members do."""
        out = {}
        for r in self.results:
            out[r.group] = out.get(r.group, True) and r.passed
        return out

    @property
    def failed_groups(self):
        return [group for group, passed in self.verdicts().items() if not passed]

    def report(self):
        if self.fatal is not None:
            return self.lines + [f"rings: error: {self.fatal}"]
        verdicts = self.verdicts()
        passed = sum(verdicts.values())
        last = f"rings: {passed} groups passed, {len(verdicts) - passed} failed"
        if self.errors:
            last += f", {len(self.errors)} input error{'s' if len(self.errors) != 1 else ''}"
        if not self.results:
            last += ": FAIL, no matched group to check"
        return self.lines + [last]


# INPUTS

def read_layout(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RingCheckError(f"{path}: no such GDS file")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise RingCheckError(f"{path}: cannot be read ({error})") from None
    # KLayout also reads OASIS, DXF, CIF and text layouts, so a stray file of another format would load.
    if head != GDS_HEADER:
        raise RingCheckError(f"{path}: not a readable GDS file (it does not open with a GDS header)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RingCheckError(f"{path}: not a readable GDS file ({error})") from None
    return layout


def find_cell(layout, name, path):
    cell = layout.cell(name)
    if cell is None:
        names = sorted(c.name for c in layout.each_cell())
        shown = ", ".join(names[:12]) + (", ..." if len(names) > 12 else "")
        raise RingCheckError(f"{pathlib.Path(path).name} has no cell named {name!r} (cells: {shown or 'none'})")
    return cell


def load_circuits(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RingCheckError(f"{path}: no such circuits file")
    try:
        circuits = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RingCheckError(f"{path}: not a readable circuits file ({error})") from None
    return check_circuits(circuits, path)


def check_circuits(circuits, source="circuits"):
    if not isinstance(circuits, dict):
        raise RingCheckError(f"{source}: not an object of cells")
    if not circuits:
        raise RingCheckError(f"{source}: lists no cells")
    return circuits


def first_line(error):
    return (str(error).splitlines() or [""])[0]


def group_label(group):
    if isinstance(group, dict) and isinstance(group.get("name"), str) and group["name"]:
        return group["name"]
    return "(unnamed)"


def need_keys(item, keys, what):
    if not isinstance(item, dict):
        raise RingCheckError(f"{what} is not an object")
    missing = [k for k in keys if k not in item]
    if missing:
        raise RingCheckError(f"{what} lacks key{'s' if len(missing) > 1 else ''} "
                             f"{', '.join(repr(k) for k in missing)}")


def read_rows(rows, kind, where):
    """The device lists of described rows, and the devices that are not of the group's kind."""
    if not isinstance(rows, list) or not rows:
        raise RingCheckError(f"{where} has no rows")
    others = []
    for i, row in enumerate(rows, 1):
        need_keys(row, ROW_KEYS, f"row {i} of {where}")
        devices = row["devices"]
        if not isinstance(devices, list) or not devices:
            raise RingCheckError(f"row {i} of {where} has no devices")
        for j, device in enumerate(devices, 1):
            need_keys(device, DEVICE_KEYS, f"device {j} of row {i} of {where}")
            if not isinstance(device["dummy"], bool):
                raise RingCheckError(f"device {device['name']} of row {i}: dummy = {device['dummy']!r} "
                                     "is not true or false")
            if MODELS[kind] not in str(device["model"]):
                others.append(f"{device['name']} ({device['model']})")
    return [row["devices"] for row in rows], others


def read_family(name, described, members):
    """Each member of a family as (name, role, places), places being (row, index) of each of its devices in the
    family's rows, counted from 0."""
    if not isinstance(members, list) or not members:
        raise RingCheckError("family description has no members")
    places = {}
    for i, devices in enumerate(described):
        for j, device in enumerate(devices):
            if device["name"] in places:
                raise RingCheckError(f"the family's rows name device {device['name']} twice")
            places[device["name"]] = (i, j)

    owners = {}
    out = []
    for i, member in enumerate(members, 1):
        need_keys(member, MEMBER_KEYS, f"member {i} of the description")
        if member["rows"]:
            raise RingCheckError(f"member {i} of the description has rows of its own, and so has the group: a "
                                 "family's rows are the group's, a split group's are its members'")
        need_keys(member, FAMILY_MEMBER_KEYS, f"member {i} of the description")
        label, cell, role, devices = member["name"], member["cell"], member["role"], member["devices"]
        if not isinstance(label, str) or not label:
            raise RingCheckError(f"member {i}: name {label!r} is not a member name")
        if cell != name:
            raise RingCheckError(f"member {label}: cell {cell!r} is not its family's cell {name!r}")
        if role not in ROLES:
            raise RingCheckError(f"member {label}: role {role!r} must be one of {', '.join(ROLES)}")
        if not isinstance(devices, list) or not devices:
            raise RingCheckError(f"member {label} has no devices")
        for device in devices:
            if not isinstance(device, str) or device not in places:
                raise RingCheckError(f"member {label}: device {device!r} is not in the family's rows")
            row, index = places[device]
            if described[row][index]["dummy"]:
                raise RingCheckError(f"member {label}: device {device} is a dummy")
            if device in owners:
                raise RingCheckError(f"device {device} is claimed by member {owners[device]} and by member {label}")
            owners[device] = label
        out.append((label, role, [places[d] for d in devices]))

    labels = [label for label, _, _ in out]
    if len(set(labels)) != len(labels):
        raise RingCheckError("family names one member twice")
    references = [label for label, role, _ in out if role == "reference"]
    if len(references) > 1:
        raise RingCheckError(f"family has {len(references)} references ({', '.join(references)}); it holds at "
                             "most one")
    unclaimed = [d["name"] for devices in described for d in devices if not d["dummy"] and d["name"] not in owners]
    if unclaimed:
        shown = ", ".join(unclaimed[:4]) + (", ..." if len(unclaimed) > 4 else "")
        raise RingCheckError(f"devices of the family's rows that belong to no member: {shown}")
    return out


def read_group(group):
    """Name and kind of a group description, and each cell to check as (cell, role, rows, notes, members): the
    group's own cell, or every member of a split group. members lists a family's members (read_family), and is None
    for any other group. Notes are disagreements that do not stop the check."""
    need_keys(group, GROUP_KEYS, "group description")
    name, kind, ring, rows = (group[k] for k in GROUP_KEYS)
    if not isinstance(name, str) or not name:
        raise RingCheckError(f"group name {name!r} is not a cell name")
    if kind not in RING_FOR:
        raise RingCheckError(f"group kind {kind!r} must be 'n' or 'p'")
    if ring not in ("n", "p"):
        raise RingCheckError(f"group ring {ring!r} must be 'p' or 'n'")
    notes = []
    if ring != RING_FOR[kind]:
        notes.append(f"the description asks for an {ring} ring around {kind} devices, "
                     f"which need a {RING_FOR[kind]} ring")

    def kind_note(others):
        if not others:
            return []
        shown = ", ".join(others[:4]) + (", ..." if len(others) > 4 else "")
        return [f"devices of this {kind} group that are no {MODELS[kind]}: {shown}"]

    if "members" not in group:
        described, others = read_rows(rows, kind, "the description")
        return name, kind, [(name, None, described, notes + kind_note(others), None)]
    members = group["members"]
    if rows:
        described, others = read_rows(rows, kind, "the description")
        family = read_family(name, described, members)
        return name, kind, [(name, None, described, notes + kind_note(others), family)]
    if not isinstance(members, list) or not members:
        raise RingCheckError("split group description has no members")
    cells = []
    for i, member in enumerate(members, 1):
        need_keys(member, MEMBER_KEYS, f"member {i} of the description")
        cell, role = member["cell"], member["role"]
        if not isinstance(cell, str) or not cell:
            raise RingCheckError(f"member {i}: cell {cell!r} is not a cell name")
        if role not in ROLES:
            raise RingCheckError(f"member {cell}: role {role!r} must be one of {', '.join(ROLES)}")
        described, others = read_rows(member["rows"], kind, f"member {cell}")
        cells.append((cell, role, described, notes + kind_note(others), None))
    roles = [role for _, role, _, _, _ in cells]
    if roles.count("reference") != 1 or "output" not in roles:
        raise RingCheckError(f"split group has members {', '.join(roles)}: it needs one reference and at least "
                             "one output")
    if len({cell for cell, *_ in cells}) != len(cells):
        raise RingCheckError("split group names one member cell twice")
    return name, kind, cells


# GEOMETRY

def flat_regions(layout, cell):
    shapes = {}
    for name in DRAWN:
        number = layout.find_layer(*gds_number(name))
        shapes[name] = (db.Region() if number is None
                        else db.Region(layout.begin_shapes(cell.cell_index(), number)).merged())
    return shapes


def tap_regions(shapes):
    tap, nwell = shapes["tap"], shapes["nwell"]
    return {"p": (tap & shapes["psdm"]) - shapes["nsdm"] - nwell,
            "n": ((tap & shapes["nsdm"]) - shapes["psdm"]) & nwell}


def device_region(shapes, kind):
    if kind == "n":
        return (shapes["nsdm"] - shapes["psdm"]) - shapes["nwell"]
    return (shapes["psdm"] - shapes["nsdm"]) & shapes["nwell"]


def best_ring(taps, gates):
    """The closed piece of the merged tap region that encloses the most gates, as (gates, the area inside its outer
    edge), or None when no piece has a hole; of pieces that enclose as many, the lowest, then the leftmost.

    A piece encloses what lies inside its outer edge, so a ring with tap bars across it, which has a hole
    between each two bars, encloses the gates of every hole.
    """
    best = None
    for polygon in taps.each_merged():
        if not polygon.holes():
            continue
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        key = (gates.inside(hull).count(), -polygon.bbox().bottom, -polygon.bbox().left)
        if best is None or key > best[0]:
            best = (key, hull)
    return None if best is None else (best[0][0], best[1])


def most_gates_in_a_ring(taps, gates):
    """The most gates enclosed by one closed piece of the merged tap region, or None when no piece has a hole."""
    best = best_ring(taps, gates)
    return None if best is None else best[0]


def inner_point(polygon):
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    count = len(points)
    return db.Point(round(sum(p.x for p in points) / count), round(sum(p.y for p in points) / count))


def extract(shapes, sd, dbu):
    l2n = db.LayoutToNetlist("rings", dbu)
    layers = {}
    for name in CONDUCTORS:
        # Registering hands the region over to the extractor, so it gets a copy.
        layers[name] = (sd if name == "sd" else shapes[name]).dup()
        l2n.register(layers[name], name)
        l2n.connect(layers[name])
    for lower, upper in CONNECTIONS:
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def held_off(l2n, layers, gate, terminals):
    """Whether the gate's poly and both diffusion pieces beside it are on one net.

    Only such a shorted finger is a dummy. A gate on just one of its pieces may be a diode-connected
    device, such as a mirror's reference unit at the end of a row.
    """
    gate_net = l2n.probe_net(layers["poly"], inner_point(gate))
    if gate_net is None:
        return False
    pieces = list(terminals.interacting(db.Region(gate)).each())
    if len(pieces) != 2:
        return False
    for piece in pieces:
        net = l2n.probe_net(layers["sd"], inner_point(piece))
        if net is None or net.cluster_id != gate_net.cluster_id:
            return False
    return True


# CHECK

def analyse(result, layout, cell, described):
    shapes = flat_regions(layout, cell)
    gates = (shapes["poly"] & shapes["diff"]).merged()
    result.gates_total = gates.count()
    result.rows_described = len(described)
    if not result.gates_total:
        raise RingCheckError(f"cell {cell.name} has no gates (poly over diff)")
    kind, ring = result.kind, result.ring

    # DEVICE TYPE
    wrong = gates.not_inside(device_region(shapes, kind)).count()
    if wrong:
        where = "under nsdm outside any n-well" if kind == "n" else "under psdm inside an n-well"
        result.reasons.append(f"{wrong} of {result.gates_total} gates are not {where}, as {kind} devices are")

    # RING
    taps = tap_regions(shapes)
    best = best_ring(taps[ring], gates)
    inside, hull = best if best else (None, db.Region())
    result.gates_inside = inside or 0
    if taps[ring].is_empty():
        result.ring_state = "missing"
        other = RING_FOR[ring]
        also = ""
        if most_gates_in_a_ring(taps[other], gates) is not None:
            also = f"; there is a closed {TAPS[other]} ring"
        result.reasons.append(f"no {TAPS[ring]} in the group{also}")
    elif inside is None:
        result.ring_state = "open"
        result.reasons.append(f"the {ring}-tap ring is open: its merged tap has no hole")
    else:
        result.ring_state = "closed"
        if inside < result.gates_total:
            reason = f"{result.gates_total - inside} of {result.gates_total} gates lie outside the {ring}-tap ring"
            result.reasons.append(reason)
            result.scopes[reason] = "outside"

    # ROWS, bottom to top, each with its gates left to right
    strips = sorted(shapes["diff"].interacting(gates).each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    sd = shapes["diff"] - shapes["poly"]
    l2n, layers = extract(shapes, sd, layout.dbu)
    if len(strips) != len(described):
        result.reasons.append(f"the layout has {len(strips)} rows of gated diffusion, "
                              f"the description {len(described)}")
    for i, strip in enumerate(strips, 1):
        strip = db.Region(strip)
        row_gates = sorted(gates.inside(strip).each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
        terminals = sd & strip
        row = RowResult(gates=len(row_gates))
        row.inside = [not db.Region(gate).inside(hull).is_empty() for gate in row_gates]
        row.tied = tuple(held_off(l2n, layers, gate, terminals) for gate in (row_gates[0], row_gates[-1]))
        for side, tied, gate in zip(("left", "right"), row.tied, (row_gates[0], row_gates[-1])):
            if not tied:
                x = gate.bbox().left * layout.dbu
                reason = (f"row {i}: the {side} end gate at x = {x:.3f} um is not shorted to both of its "
                          "diffusion pieces")
                result.reasons.append(reason)
                result.scopes[reason] = i
        if len(strips) == len(described):
            devices = described[i - 1]
            row.devices = len(devices)
            row.flagged = (devices[0]["dummy"], devices[-1]["dummy"])
            if row.devices != row.gates:
                result.reasons.append(f"row {i}: the layout has {row.gates} gates, "
                                      f"the description {row.devices} devices")
        result.rows.append(row)

    # DESCRIBED DUMMIES
    for i, devices in enumerate(described, 1):
        for side, device in (("left", devices[0]), ("right", devices[-1])):
            if not device["dummy"]:
                reason = f"row {i}: the description does not flag its {side} end device {device['name']} as a dummy"
            elif device["g"] not in (device["d"], device["s"]):
                reason = (f"row {i}: dummy {device['name']} has its gate on {device['g']}, on neither of its "
                          "diffusion nets")
            else:
                continue
            result.reasons.append(reason)
            result.scopes[reason] = i
    result.analysed = True


def judge_member(family, described, name, role, places):
    """The result of one member of an analysed family: the family's findings on the whole cell and on the rows
    that hold the member's devices, and those of its own gates outside the ring in place of the family's count.
    Layout row i is matched with described row i and its gate j with device j, which needs equal counts."""
    held = sorted({row + 1 for row, _ in places})
    result = GroupResult(group=family.group, layout=family.layout, member=name, role=role, kind=family.kind,
                         ring=family.ring, ring_state=family.ring_state, gates_total=len(places), rows=family.rows,
                         rows_described=family.rows_described, held=held, analysed=family.analysed)
    matched = (family.analysed and len(family.rows) == len(described)
               and all(row.gates == len(devices) for row, devices in zip(family.rows, described)))
    for reason in family.reasons:
        scope = family.scopes.get(reason)
        if scope is None or scope in held or (scope == "outside" and not matched):
            result.reasons.append(reason)
    if not matched:
        result.gates_inside = None
        return result

    outside = [described[row][index]["name"] for row, index in places if not family.rows[row].inside[index]]
    result.gates_inside = len(places) - len(outside)
    if family.ring_closed and outside:
        shown = ", ".join(outside[:4]) + (", ..." if len(outside) > 4 else "")
        result.reasons.append(f"{len(outside)} of its {len(places)} gates lie outside the {family.ring}-tap ring: "
                              f"{shown}")
    return result


def check_group(layout_path, group, layout=None):
    """Checks one matched group in its GDS file; layout is the file already read, if the caller has it. A split
    group or a family gives one result for each member."""
    layout_path = pathlib.Path(layout_path)
    label = group_label(group)
    try:
        name, kind, cells = read_group(group)
        if layout is None:
            layout = read_layout(layout_path)
    except RingCheckError as error:
        return [GroupResult(group=label, layout=layout_path.name, reasons=[str(error)])]
    except Exception as error:
        return [GroupResult(group=label, layout=layout_path.name,
                            reasons=[f"check crashed: {type(error).__name__}: {first_line(error)}"])]
    results = []
    for cell, role, described, notes, members in cells:
        result = GroupResult(group=name, layout=layout_path.name, member=cell if role else None, role=role,
                             kind=kind, ring=RING_FOR[kind], reasons=list(notes))
        try:
            analyse(result, layout, find_cell(layout, cell, layout_path), described)
        except RingCheckError as error:
            result.analysed = False
            result.reasons.append(str(error))
        except Exception as error:
            result.analysed = False
            result.reasons.append(f"check crashed: {type(error).__name__}: {first_line(error)}")
        if members is None:
            results.append(result)
            continue
        for member in members:
            try:
                results.append(judge_member(result, described, *member))
            except Exception as error:
                results.append(GroupResult(group=name, layout=layout_path.name, member=member[0], role=member[1],
                                           reasons=[f"check crashed: {type(error).__name__}: {first_line(error)}"]))
    return results


def check_all(gds_folder, circuits, cells=None):
    """Checks the groups of every cell (or of the named ones); circuits is a path or the loaded description."""
    summary = Summary()
    gds_folder = pathlib.Path(gds_folder)
    try:
        if isinstance(circuits, (str, pathlib.Path)):
            circuits = load_circuits(circuits)
        else:
            circuits = check_circuits(circuits)
        if not gds_folder.is_dir():
            raise RingCheckError(f"{gds_folder}: no such GDS folder")
    except RingCheckError as error:
        summary.fatal = str(error)
        return summary

    for cell in cells or list(circuits):
        def input_error(message):
            summary.errors.append(f"{cell}: {message}")
            summary.lines.append(f"ERROR {cell}: {message}")

        if cell not in circuits:
            input_error("not in the circuits description")
            continue
        entry = circuits[cell]
        if not isinstance(entry, dict):
            input_error("its description is not an object")
            continue
        groups = entry.get("groups", [])
        if not isinstance(groups, list):
            input_error("its groups are not a list")
            continue

        path = gds_folder / f"{cell}.gds"
        try:
            layout = read_layout(path)
            find_cell(layout, cell, path)
        except RingCheckError as error:
            if not groups:
                input_error(str(error))
            for group in groups:
                result = GroupResult(group=group_label(group), layout=path.name, reasons=[str(error)])
                summary.results.append(result)
                summary.lines.append(result.line())
            continue

        if not groups:
            summary.ungrouped.append(cell)
            summary.lines.append(f"{cell}: no matched group")
        for group in groups:
            for result in check_group(path, group, layout):
                summary.results.append(result)
                summary.lines.append(result.line())
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m saktile.checks.rings",
        description="Checks that every matched group has a closed tap ring of its kind and dummies at both "
                    "ends of each row.")
    parser.add_argument("gds_folder", help="folder of CELL.gds files")
    parser.add_argument("circuits", help="circuits.json written by saktile.build")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell of the description)")
    args = parser.parse_args(argv)
    try:
        summary = check_all(args.gds_folder, args.circuits, args.cells or None)
        lines, status = summary.report(), 0 if summary.passed else 1
    except Exception as error:
        lines, status = [f"rings: error: check crashed: {type(error).__name__}: {first_line(error)}"], 1
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
