import math
import pathlib
import tomllib

from saktile.circuit import Circuit, Group, Instance, Member
from saktile.primitives.array import unit_array
from saktile.primitives.capacitor import capacitor
from saktile.primitives.family import FamilyMember, family
from saktile.primitives.interleave import pair_pattern
from saktile.primitives.pair import pair
from saktile.primitives.resistor import resistor
from saktile.primitives.sense import sense_resistor
from saktile.tech.templates import SD_WIDTH

DESIGN = pathlib.Path(__file__).resolve().parents[2] / "design" / "amplifier.toml"
PINS = ["inp", "inn", "outp", "outn", "vocm", "vdd", "vss"]
UNIT_W = 4                  # um, every finger of the design file
PREFIX = "amp_"

# FOLDING. A pair holds at most PAIR_ROW_UNITS units a side in a row. An array that stands in a column beside
# other cells holds at most ROW_UNITS units a row, so that the column keeps near its neighbours' height; the
# mirror families of stage1 fill their band to the width of the input pair's band instead.
PAIR_ROW_UNITS = 12
ROW_UNITS = {"mn_out": 11, "mp_load": 6, "mn_ref": 5, "mn_fol": 5, "mn_cm2_tail": 2, "mn_cm1": 2, "mn_cm1_load": 2, "mp_cm2": 1, "mp_cm2_load": 1}


def load(path=DESIGN):
    return tomllib.loads(pathlib.Path(path).read_text())


def rows_for(units, most):
    """The fewest rows that hold units with at most most units a row."""
    return max(1, math.ceil(units / most))


def fold_rows(units, most):
    """The fewest rows that hold units with at most most units a row, and no row of one unit beside longer ones,
    whose drain track would end short of the rows' met3 join."""
    rows = rows_for(units, most)
    while rows > 1 and units % rows and units // rows < 2:
        rows -= 1
    return rows


class Cells:
    """The group and passive cells of the amplifier, each made once from the design file and named after the
    device, pair or family that it holds."""

    def __init__(self, design):
        self.design = design
        self.made = {}
        self.drawn = {}         # cell name: its laygo2 design
        self.reports = {}       # cell name: its area report
        self.members = {}       # device of the design file: [(cell that draws it, member name or "")]
        self.unit_width = {}    # (kind, L): width in um of a one-unit array

    def _keep(self, name, make):
        if name not in self.made:
            design, circuit, report = make(PREFIX + name)
            self.made[name] = circuit
            self.drawn[circuit.name] = design
            self.reports[circuit.name] = report
            # a device drawn as a cell of its own is that cell's only member
            if name in self.design["mos"]:
                self.members.setdefault(name, [(circuit.name, "")])
        return self.made[name]

    def mos(self, name):
        mos = self.design["mos"][name]
        if mos["w_um"] != UNIT_W or mos["fingers"] != 2:
            raise ValueError(f"{name}: the design file gives fingers of W = {mos['w_um']} um, {mos['fingers']} a "
                             f"unit, where every unit array has two of {UNIT_W} um")
        return mos

    def array(self, name, diode=False, rows=None):
        """The unit array of one device of the design file: ports d g s b, or d s b for a diode. rows defaults to
        the fewest that keep ROW_UNITS, or one row."""
        mos = self.mos(name)
        rows = rows or fold_rows(mos["units"], ROW_UNITS.get(name, mos["units"]))
        return self._keep(name, lambda cell: unit_array(mos["kind"], UNIT_W, mos["l_um"], mos["units"], diode=diode,
                                                        rows=rows, name=cell))

    def family(self, name, members, rows=None, width_um=None, matched=()):
        """A mirror family of (instance, device, diode) members, which must share kind and L. It is folded into
        rows, or into the rows that bring it nearest width_um, or into one row. A family with matched members takes
        an even count of rows, since their tracks swap places from one row to the next and one row alone leaves
        one member's track nearer the gates."""
        mos = {device: self.mos(device) for _, device, _ in members}
        first = next(iter(mos.values()))
        for device, m in mos.items():
            if (m["kind"], m["l_um"]) != (first["kind"], first["l_um"]):
                raise ValueError(f"{name}: {device} differs from the family's kind or L")
        parts = [FamilyMember(instance, PREFIX + device, mos[device]["units"], diode)
                 for instance, device, diode in members]
        total = sum(p.units for p in parts)
        even = 2 if matched else 1
        if rows is None:
            rows = self.fold(first["kind"], first["l_um"], total, width_um, even) if width_um else even
        for instance, device, _ in members:
            entry = (PREFIX + name, instance)
            if entry not in self.members.setdefault(device, []):
                self.members[device].append(entry)
        return self._keep(name, lambda cell: family(first["kind"], UNIT_W, first["l_um"], parts, rows=rows,
                                                    matched=matched, name=cell))

    def fold(self, kind, l, units, width_um, step=1):
        """The rows, a multiple of step, that bring an array of units nearest width_um wide, the fewer on a tie. A
        row of u units is the one-unit array's width plus u - 1 units of two fingers at L + SD_WIDTH each."""
        if (kind, l) not in self.unit_width:
            self.unit_width[kind, l] = unit_array(kind, UNIT_W, l, 1)[2]["width_um"]
        one, unit = self.unit_width[kind, l], 2 * (l + SD_WIDTH / 1000)
        return min(range(step, units + 1, step),
                   key=lambda rows: (abs(one + (math.ceil(units / rows) - 1) * unit - width_um), rows))

    def pair(self, name, sides):
        """A pair whose side A is the device sides[0] of the design file and side B sides[1], in the
        common-centroid rows of pair_pattern."""
        first, second = (self.design["mos"][side] for side in sides)
        for mos in (first, second):
            if (mos["kind"], mos["l_um"], mos["units"]) != (first["kind"], first["l_um"], first["units"]):
                raise ValueError(f"{name}: the two sides differ in kind, L or units")
        units = first["units"]
        pattern = pair_pattern(units, rows_for(units, PAIR_ROW_UNITS))
        return self._keep(name, lambda cell: pair(first["kind"], UNIT_W, first["l_um"], pattern=pattern, name=cell))

    def width(self, circuit):
        return self.reports[circuit.name]["width_um"]

    def strips(self, name):
        strips = self.design["strips"][name]
        return self._keep(name, lambda cell: resistor(strips["w_um"], strips["l_um"], strips["strips"],
                                                      connect=strips["connect"], name=cell))

    def mim(self, name):
        mim = self.design["mim"][name]
        return self._keep(name, lambda cell: capacitor(mim["side_um"], mim["side_um"], mim["units"], name=cell))

    def sense(self):
        strips, lead = self.design["strips"]["sense"], self.design["mim"]["lead"]
        return self._keep("sense", lambda cell: sense_resistor(strips["w_um"], strips["l_um"], strips["strips"],
                                                               lead["side_um"], name=cell))


def subcell(name, ports, parts):
    """A sub-cell of the amplifier from (instance, cell, nets) parts; nets are written as one string."""
    circuit = Circuit(name=name, ports=ports.split() if isinstance(ports, str) else list(ports))
    for instance, cell, nets in parts:
        circuit.instances.append(Instance(instance, cell, nets.split()))
    return circuit


# SUB-CELLS, as in the plan's hierarchy. The members of one mirror that sit in one sub-cell, with one kind, W, L,
# gate line and source net, are one mirror family.

def bias(cells):
    """Threshold reference with its start-up, the PMOS bias line and the legs that make nbias, ncas and pcas."""
    a = cells.array
    return subcell("bias", "vdd vss pbias nbias ncas pcas", [
        # the PMOS bias line: its diode and every PMOS source of this sub-cell
        ("pbias_family", cells.family("bias_pbias", [("mpref", "mp_ref", True), ("mpcore", "mp_core", False),
                                                     ("mpsusense", "mp_su_sense", False), ("mplegn", "mp_leg_n", False),
                                                     ("mplegncas", "mp_leg_ncas", False)],
                                      width_um=cells.width(a("mn_ref"))),
         "refd su nbias ncas pbias vdd vdd"),
        # threshold reference: I = VGS(mn_ref) / r_ref
        ("mnref", a("mn_ref"), "refd rtop vss vss"),
        ("mnfol", a("mn_fol"), "pbias refd rtop vss"),
        ("rref", cells.strips("r_ref"), "rtop vss vss"),
        # start-up: r_su pulls su down until the bias runs, mp_su_inject lifts refd meanwhile
        ("mpsuinject", a("mp_su_inject"), "refd su vdd vdd"),
        ("rsu", cells.strips("r_su"), "su vss vss"),
        # bias legs: the NMOS bias line's diode with the leg that it feeds, and the cascode legs
        ("nbias_family", cells.family("bias_nbias", [("mnnbias", "mn_nbias", True), ("mnlegpcas", "mn_leg_pcas", False)]),
         "pcas nbias vss vss"),
        ("mnncas", a("mn_ncas", diode=True), "ncas xncas vss"),
        ("rncas", cells.strips("r_ncas"), "xncas vss vss"),
        ("mppcas", a("mp_pcas", diode=True), "pcas xpcas vdd"),
        ("rpcas", cells.strips("r_pcas"), "vdd xpcas vss"),
    ])


def stage1(cells):
    """Folded cascode: the PMOS input pair in its own well on the tail, PMOS sources and cascodes, NMOS cascodes,
    fixed sinks and the sinks that the stage 1 loop trims. inp's side folds into o1p. The mirror families fill their
    bands to the width of the pair's band, the pair with a column of the two cascodes on each side."""
    pair_cell = cells.pair("mp_in", ("mp_in", "mp_in"))
    pair_rows = len(pair_cell.groups[0].rows)
    cascode_rows = {name: min(math.ceil(pair_rows / 2), cells.mos(name)["units"]) for name in ("mp_pcasc", "mn_ncasc")}
    cascodes = {name: cells.array(name, rows=rows) for name, rows in cascode_rows.items()}
    width = cells.width(pair_cell) + 2 * max(cells.width(c) for c in cascodes.values()) + 4
    parts = [
        ("pbias_family", cells.family("stage1_pbias", [("mptail", "mp_tail", False), ("mpsrcp", "mp_src", False),
                                                       ("mpsrcn", "mp_src", False)],
                                      width_um=width, matched=[("mpsrcp", "mpsrcn")]),
         "tail pfoldp pfoldn pbias vdd vdd"),
        ("mpin", pair_cell, "foldp foldn inp inn tail"),
    ]
    for side in "pn":
        parts += [
            (f"mppcasc{side}", cascodes["mp_pcasc"], f"o1{side} pcas pfold{side} vdd"),
            (f"mnncasc{side}", cascodes["mn_ncasc"], f"o1{side} ncas fold{side} vss"),
        ]
    parts += [
        ("nbias_family", cells.family("stage1_nbias", [("mnsinkp", "mn_sink", False), ("mnsinkn", "mn_sink", False)],
                                      width_um=width, matched=[("mnsinkp", "mnsinkn")]),
         "foldp foldn nbias vss vss"),
        ("cm1_family", cells.family("stage1_cm1", [("mntrimp", "mn_trim", False), ("mntrimn", "mn_trim", False)],
                                    width_um=width, matched=[("mntrimp", "mntrimn")]),
         "foldp foldn cm1 vss vss"),
    ]
    return subcell("stage1", "inp inn o1p o1n pbias pcas ncas nbias cm1 vdd vss", parts)


def cmfb1(cells):
    """Stage 1 loop: a PMOS pair on each first-stage output against the replica's VGS, each on its own tail. The
    replica sides feed mn_cm1, the diode of the trimmed sinks, so a rising o1 trims them harder."""
    a = cells.array
    parts = [
        ("pbias_family", cells.family("cmfb1_pbias", [("mprepsrc", "mp_rep_src", False),
                                                      ("mpcm1tailp", "mp_cm1_tail", False),
                                                      ("mpcm1tailn", "mp_cm1_tail", False)],
                                      matched=[("mpcm1tailp", "mpcm1tailn")]),
         "vrep cm1tp cm1tn pbias vdd vdd"),
        ("mnrep", a("mn_rep", diode=True), "vrep vss vss"),
        ("mncm1", a("mn_cm1", diode=True), "cm1 vss vss"),
        ("mncm1load", a("mn_cm1_load", diode=True), "cm1l vss vss"),
    ]
    for side in "pn":
        parts.append((f"mpcm1pair{side}", cells.pair("cm1_pair", ("mp_cm1_sense", "mp_cm1_ref")),
                      f"cm1l cm1 o1{side} vrep cm1t{side}"))
    return subcell("cmfb1", "o1p o1n cm1 pbias vdd vss", parts)


def stage2_half(cells):
    """One side of stage 2: the output NMOS, its PMOS load on cm2, and Rz in series with Cc from o1 to out. Cc's
    bottom plate is on out, which the 2 pF load makes the quieter node."""
    return subcell("stage2_half", "o1 out cm2 vdd vss", [
        ("mnout", cells.array("mn_out"), "out o1 vss vss"),
        ("mpload", cells.array("mp_load"), "out cm2 vdd vdd"),
        ("rz", cells.strips("rz"), "o1 xz vss"),
        ("cc", cells.mim("cc"), "xz out"),
    ])


def cmfb2(cells):
    """Stage 2 loop: the sense resistors' midpoint cms against vocm in an NMOS pair, the diode of the stage 2 loads
    on the vocm side, so a rising output common mode raises cm2 and turns the loads down."""
    a = cells.array
    return subcell("cmfb2", "outp outn vocm cm2 nbias vdd vss", [
        ("sense", cells.sense(), "outp outn cms vss"),
        ("mncm2pair", cells.pair("cm2_pair", ("mn_cm2_pair", "mn_cm2_pair")), "cm2l cm2 cms vocm cm2t vss"),
        ("mncm2tail", a("mn_cm2_tail"), "cm2t nbias vss vss"),
        ("mpcm2", a("mp_cm2", diode=True), "cm2 vdd vdd"),
        ("mpcm2load", a("mp_cm2_load", diode=True), "cm2l vdd vdd"),
    ])


# MATCHED GROUPS that reach across sub-cells, each a reference device and its output devices

SPLIT = {
    "pbias_mirror": ("p", "mp_ref", ["mp_core", "mp_su_sense", "mp_leg_n", "mp_leg_ncas", "mp_tail", "mp_src",
                                     "mp_cm1_tail", "mp_rep_src"]),
    "nbias_mirror": ("n", "mn_nbias", ["mn_leg_pcas", "mn_sink", "mn_cm2_tail"]),
    "cm1_mirror": ("n", "mn_cm1", ["mn_trim"]),
    "cm2_mirror": ("p", "mp_cm2", ["mp_load"]),
    "replica": ("n", "mn_rep", ["mn_out"]),
}


def subcircuits(cells):
    """The five sub-cells' circuits, placing the cells made by cells."""
    return {"bias": bias(cells), "stage1": stage1(cells), "cmfb1": cmfb1(cells), "stage2_half": stage2_half(cells),
            "cmfb2": cmfb2(cells)}


def amplifier(design=None, cells=None):
    """The amplifier's circuit description: five sub-cells, stage2_half placed once a side. cells, if given, are
    the cells to place, such as those that the sub-cells' layout draws."""
    cells = cells or Cells(design or load())
    parts = subcircuits(cells)
    top = subcell("amplifier", PINS, [
        ("bias", parts["bias"], "vdd vss pbias nbias ncas pcas"),
        ("stage1", parts["stage1"], "inp inn o1p o1n pbias pcas ncas nbias cm1 vdd vss"),
        ("cmfb1", parts["cmfb1"], "o1p o1n cm1 pbias vdd vss"),
        ("halfp", parts["stage2_half"], "o1p outp cm2 vdd vss"),
        ("halfn", parts["stage2_half"], "o1n outn cm2 vdd vss"),
        ("cmfb2", parts["cmfb2"], "outp outn vocm cm2 nbias vdd vss"),
    ])
    for name, (kind, reference, outputs) in SPLIT.items():
        group = Group(name=name, kind=kind, ring="p" if kind == "n" else "n", rows=[])
        for device, role in [(reference, "reference")] + [(output, "output") for output in outputs]:
            for cell, member in cells.members[device]:
                drawn = next(c for c in cells.made.values() if c.name == cell)
                if member:
                    found = next(m for m in drawn.groups[0].members if m.name == member)
                    group.members.append(Member(cell=cell, role=role, rows=[], name=member, devices=found.devices))
                else:
                    group.members.append(Member(cell=cell, role=role, rows=drawn.groups[0].rows))
        top.groups.append(group)
    return top
