import pathlib
import tomllib

from saktile.circuit import Circuit, Group, Instance, Member
from saktile.primitives.array import unit_array
from saktile.primitives.capacitor import capacitor
from saktile.primitives.pair import pair
from saktile.primitives.resistor import resistor
from saktile.primitives.sense import sense_resistor

DESIGN = pathlib.Path(__file__).resolve().parents[2] / "design" / "amplifier.toml"
PINS = ["inp", "inn", "outp", "outn", "vocm", "vdd", "vss"]
UNIT_W = 4                  # um, every finger of the design file
PREFIX = "amp_"

# Unit patterns of the pairs. The input pair is the signed-off common-centroid pair, 48 units a side. The stage 1
# loop has one unit a side, the stage 2 loop three a side, each in one row.
PAIR_PATTERNS = {
    "mp_in": ("ABBA" * 6, "BAAB" * 6) * 2,
    "cm1_pair": ("AB",),
    "cm2_pair": ("ABBAAB",),
}


# Arrays folded into more than one row, so that a sub-cell's bands stay near one width
ROWS = {"mp_tail": 3, "mp_src": 3, "mp_pcasc": 2, "mn_ncasc": 2, "mn_sink": 3, "mn_trim": 3, "mp_load": 4, "mn_out": 2,
        "mn_ref": 2, "mn_fol": 2, "mn_cm2_tail": 2}


def load(path=DESIGN):
    return tomllib.loads(pathlib.Path(path).read_text())


class Cells:
    """The group and passive cells of the amplifier, each made once from the design file and named after the
    device it holds."""

    def __init__(self, design):
        self.design = design
        self.made = {}
        self.drawn = {}         # cell name: its laygo2 design
        self.reports = {}       # cell name: its area report

    def _keep(self, name, make):
        if name not in self.made:
            design, circuit, report = make(PREFIX + name)
            self.made[name] = circuit
            self.drawn[circuit.name] = design
            self.reports[circuit.name] = report
        return self.made[name]

    def array(self, name, diode=False):
        """The unit array of one device of the design file: ports d g s b, or d s b for a diode."""
        mos = self.design["mos"][name]
        if mos["w_um"] != UNIT_W or mos["fingers"] != 2:
            raise ValueError(f"{name}: the design file gives fingers of W = {mos['w_um']} um, {mos['fingers']} a "
                             f"unit, where every unit array has two of {UNIT_W} um")
        return self._keep(name, lambda cell: unit_array(mos["kind"], UNIT_W, mos["l_um"], mos["units"], diode=diode,
                                                        rows=ROWS.get(name, 1), name=cell))

    def pair(self, name, sides):
        """A pair whose side A is the device sides[0] of the design file and side B sides[1]."""
        first, second = (self.design["mos"][side] for side in sides)
        pattern = PAIR_PATTERNS[name]
        for mos in (first, second):
            if (mos["kind"], mos["l_um"]) != (first["kind"], first["l_um"]):
                raise ValueError(f"{name}: the two sides differ in kind or L")
        for side, letter in ((first, "A"), (second, "B")):
            if sum(r.count(letter) for r in pattern) != side["units"]:
                raise ValueError(f"{name}: pattern {pattern} has no {side['units']} units of {letter}")
        return self._keep(name, lambda cell: pair(first["kind"], UNIT_W, first["l_um"], pattern=pattern, name=cell))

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


# SUB-CELLS, as in the plan's hierarchy

def bias(cells):
    """Threshold reference with its start-up, the PMOS bias line and the legs that make nbias, ncas and pcas."""
    a = cells.array
    return subcell("bias", "vdd vss pbias nbias ncas pcas", [
        # threshold reference: I = VGS(mn_ref) / r_ref
        ("mpref", a("mp_ref", diode=True), "pbias vdd vdd"),
        ("mpcore", a("mp_core"), "refd pbias vdd vdd"),
        ("mnref", a("mn_ref"), "refd rtop vss vss"),
        ("mnfol", a("mn_fol"), "pbias refd rtop vss"),
        ("rref", cells.strips("r_ref"), "rtop vss vss"),
        # start-up: r_su pulls su down until the bias runs, mp_su_inject lifts refd meanwhile
        ("mpsuinject", a("mp_su_inject"), "refd su vdd vdd"),
        ("mpsusense", a("mp_su_sense"), "su pbias vdd vdd"),
        ("rsu", cells.strips("r_su"), "su vss vss"),
        # bias legs
        ("mplegn", a("mp_leg_n"), "nbias pbias vdd vdd"),
        ("mnnbias", a("mn_nbias", diode=True), "nbias vss vss"),
        ("mplegncas", a("mp_leg_ncas"), "ncas pbias vdd vdd"),
        ("mnncas", a("mn_ncas", diode=True), "ncas xncas vss"),
        ("rncas", cells.strips("r_ncas"), "xncas vss vss"),
        ("mnlegpcas", a("mn_leg_pcas"), "pcas nbias vss vss"),
        ("mppcas", a("mp_pcas", diode=True), "pcas xpcas vdd"),
        ("rpcas", cells.strips("r_pcas"), "vdd xpcas vss"),
    ])


def stage1(cells):
    """Folded cascode: the PMOS input pair in its own well on the tail, PMOS sources and cascodes, NMOS cascodes,
    fixed sinks and the sinks that the stage 1 loop trims. inp's side folds into o1p."""
    a = cells.array
    parts = [
        ("mptail", a("mp_tail"), "tail pbias vdd vdd"),
        ("mpin", cells.pair("mp_in", ("mp_in", "mp_in")), "foldp foldn inp inn tail"),
    ]
    for side in "pn":
        parts += [
            (f"mpsrc{side}", a("mp_src"), f"pfold{side} pbias vdd vdd"),
            (f"mppcasc{side}", a("mp_pcasc"), f"o1{side} pcas pfold{side} vdd"),
            (f"mnncasc{side}", a("mn_ncasc"), f"o1{side} ncas fold{side} vss"),
            (f"mnsink{side}", a("mn_sink"), f"fold{side} nbias vss vss"),
            (f"mntrim{side}", a("mn_trim"), f"fold{side} cm1 vss vss"),
        ]
    return subcell("stage1", "inp inn o1p o1n pbias pcas ncas nbias cm1 vdd vss", parts)


def cmfb1(cells):
    """Stage 1 loop: a PMOS pair on each first-stage output against the replica's VGS, each on its own tail. The
    replica sides feed mn_cm1, the diode of the trimmed sinks, so a rising o1 trims them harder."""
    a = cells.array
    parts = [
        ("mprepsrc", a("mp_rep_src"), "vrep pbias vdd vdd"),
        ("mnrep", a("mn_rep", diode=True), "vrep vss vss"),
        ("mncm1", a("mn_cm1", diode=True), "cm1 vss vss"),
        ("mncm1load", a("mn_cm1_load", diode=True), "cm1l vss vss"),
    ]
    for side in "pn":
        parts += [
            (f"mpcm1tail{side}", a("mp_cm1_tail"), f"cm1t{side} pbias vdd vdd"),
            (f"mpcm1pair{side}", cells.pair("cm1_pair", ("mp_cm1_sense", "mp_cm1_ref")), f"cm1l cm1 o1{side} vrep cm1t{side}"),
        ]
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


# MATCHED GROUPS that reach across sub-cells, each a reference member and its output members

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
        members = [(reference, "reference")] + [(output, "output") for output in outputs]
        top.groups.append(Group(name=name, kind=kind, ring="p" if kind == "n" else "n", rows=[], members=[
            Member(cell=PREFIX + device, role=role, rows=cells.made[device].groups[0].rows)
            for device, role in members]))
    return top
