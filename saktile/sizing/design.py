import dataclasses
import math

from saktile.sizing import lookup, model
from saktile.sizing.model import MISMATCH_MV_UM, NFET, PFET, SizingError

W_UM = 4                    # every finger, so that mirrors keep one model bin
FINGERS = 2                 # a unit: source, gate, drain, gate, source

# DESIGN CHOICES at tt, 27 C, 3.3 V. The sizing code turns them into device sizes through the operating-point
# tables and the passives' figures; a choice changes here and nowhere else.
CHOICES = {
    "vdd_v": 3.3,
    "vicm_v": 1.0,                  # every bench holds the inputs here
    "vicm_max_v": 1.2,              # the highest input common mode that the headroom checks take
    "swing_vpp": 4.0,               # the specification's differential output swing
    "i_ref_ua": 10.0,               # each of the two branches of the threshold reference
    "i_unit_ua": 5.0,               # a unit of the bias mirrors
    "i_startup_ua": 3.0,            # the start-up leg once started, through its resistor
    "startup_sense_ratio": 4.0,     # mp_su_sense's copy of the bias over that current, so su stays high
    "tail_ua": 100.0,
    "branch_ratio": 1.35,           # folded branch against half the tail, before output conductance
    "sink_trimmed_share": 0.5,      # part of each folding sink that the stage 1 loop sets
    "cmfb1_tail_ua": 10.0,          # each of the two PMOS pairs
    "replica_ua": 10.0,
    "stage2_ua": 110.0,             # each side
    "cmfb2_tail_units": 6,
    "nbias_leg_ua": 5.0,
    "cascode_leg_ua": 5.0,          # each cascode bias leg, and a unit of the cascodes
    "fold_v": 0.4,                  # across each folding sink, set by the NMOS cascode's leg
    "source_v": 0.8,                # across each PMOS branch source, set by the PMOS cascode's leg
    "pair_sigma_mv": 0.9,           # input pair's offset sigma, under the primitives' 1.0 mV row
    "ugb_mhz": 50.0,                # gm1 / (2 pi Cc) at tt
    "load_ff": 2000.0,              # on each output in every bench
    "wiring_ff": 100.0,             # routing on each first-stage output, the layout plan's budget
    "sense_kohm": 300.0,            # each side of the output common-mode sense
    "lead_side_um": 7.0,            # MiM lead capacitor across each side of the sense
    "cc_side_um": 10.0,
    "strip_w_um": 0.35,
    # lengths: the bias mirrors long for matching and output resistance, the signal devices at 1 um
    "l_ref_um": 2, "l_pbias_um": 2, "l_nbias_um": 4, "l_trim_um": 2, "l_pair_um": 1, "l_cascode_um": 1,
    "l_out_um": 1, "l_load_um": 2, "l_cmfb_pair_um": 1, "l_startup_um": 1,
    "ref_density_ua_um": 0.156,     # the reference NMOS in weak inversion, gm/ID near 16
    "cmfb_pair_density_ua_um": 0.625,
}

@dataclasses.dataclass(frozen=True)
class Mos:
    kind: str                       # "n" or "p"
    l: float
    units: int
    role: str
    gate: str                       # the gate's net; a mirror's members share it
    copies: int = 1                 # identical instances, two for each half of a differential circuit
    fingers: int = FINGERS
    w: float = W_UM

    @property
    def device(self):
        return NFET if self.kind == "n" else PFET

    @property
    def width(self):
        return self.w * self.fingers * self.units


@dataclasses.dataclass(frozen=True)
class Strips:
    w: float
    l: float
    strips: int
    connect: str                    # "series" or "parallel"
    role: str
    copies: int = 1

    def ohm(self, passives, process="tt", corner="typ", temp=27):
        one = passives.strip_ohm(self.w, self.l, process, corner, temp)
        return one * self.strips if self.connect == "series" else one / self.strips


@dataclasses.dataclass(frozen=True)
class Mim:
    side: float
    units: int
    role: str
    copies: int = 1

    def ff(self, passives, process="tt", corner="typ", temp=27):
        return self.units * passives.mim_ff(self.side, self.side, process, corner, temp)


@dataclasses.dataclass
class Design:
    choices: dict
    mos: dict
    strips: dict
    mim: dict
    figures: dict                   # what the sizing worked out at tt on the way


def units_for(current_ua, unit_ua):
    units = round(current_ua / unit_ua)
    if units < 1 or not math.isclose(units * unit_ua, current_ua, rel_tol=1e-6):
        raise SizingError(f"{current_ua:g} uA is not a whole number of {unit_ua:g} uA units")
    return units


def strips_for(ohm, passives, w, connect, role, copies=1, strips=None, longest=None):
    """Strips of width w whose series or parallel value is ohm at tt and 27 C. The count is given, or else it is the
    least that keeps each strip within longest um in series; the length is then solved on the 5 nm grid."""
    square, ends = passives.strips["tt", "typ", 27, w]
    if strips is None:
        strips = max(1, math.ceil(ohm / (ends + square * longest / w)))
    one = ohm / strips if connect == "series" else ohm * strips
    length = round((one - ends) * w / square / 0.005) * 0.005
    if length < 0.51:
        raise SizingError(f"{role}: {strips} strips of {w} um would be {length:.3f} um long, under the least 0.51 um")
    return Strips(w, round(length, 3), strips, connect, role, copies)


# SIZING

def size(choices=None):
    """Every size of the amplifier from the choices, at tt and 27 C."""
    c = dict(CHOICES, **(choices or {}))
    passives = lookup.passives()
    n = lookup.table(NFET, "tt", 27)
    unit = c["i_unit_ua"]
    vdd = c["vdd_v"]
    figures = {}
    mos = {}

    # BIAS: the reference NMOS in weak inversion, its VGS across the resistor
    ref_units = math.ceil(c["i_ref_ua"] / (c["ref_density_ua_um"] * W_UM * FINGERS))
    mos["mn_ref"] = Mos("n", c["l_ref_um"], ref_units, "threshold reference: its VGS sits across r_ref", "rtop")
    mos["mn_fol"] = Mos("n", c["l_ref_um"], ref_units, "reference follower: carries r_ref's current", "refd")
    core_units = units_for(c["i_ref_ua"], unit)
    mos["mp_ref"] = Mos("p", c["l_pbias_um"], core_units, "diode of the PMOS bias line, reference of every PMOS source",
                        "pbias")
    mos["mp_core"] = Mos("p", c["l_pbias_um"], core_units, "feeds the reference NMOS", "pbias")
    vgs_ref = n.vgs_for(c["l_ref_um"], c["i_ref_ua"] / mos["mn_ref"].width, 2.0)
    figures["vgs_ref_v"] = vgs_ref
    strips = {"r_ref": strips_for(vgs_ref / c["i_ref_ua"] * 1e6, passives, c["strip_w_um"], "series",
                                  "threshold reference resistor, rtop to vss", longest=40)}

    # START-UP: r_su pulls su down and mp_su_inject lifts refd until pbias turns mp_su_sense on. It lifts the
    # follower's gate rather than pulling pbias down, because a device that pulls pbias down can hold the follower
    # in triode with rtop too low to switch it off again: ngspice found that state at fs, -40 C, 3.6 V.
    strips["r_su"] = strips_for(vdd / c["i_startup_ua"] * 1e6, passives, c["strip_w_um"], "series",
                                "start-up pull-down, su to vss", longest=40)
    mos["mp_su_inject"] = Mos("p", c["l_startup_um"], 1, "start-up: lifts refd while su is low", "su")
    sense_units = math.ceil(c["startup_sense_ratio"] * c["i_startup_ua"] / unit)
    mos["mp_su_sense"] = Mos("p", c["l_pbias_um"], sense_units, "start-up: holds su high once pbias is down", "pbias")

    # BIAS LEGS: the NMOS bias line, and one leg for each cascode gate, a diode on a resistor that stands for the
    # source it protects, at the cascode's own density
    nbias_units = units_for(c["nbias_leg_ua"], unit)
    mos["mp_leg_n"] = Mos("p", c["l_pbias_um"], nbias_units, "feeds the NMOS bias line", "pbias")
    mos["mn_nbias"] = Mos("n", c["l_nbias_um"], nbias_units, "diode of the NMOS bias line", "nbias")
    leg_units = units_for(c["cascode_leg_ua"], unit)
    mos["mp_leg_ncas"] = Mos("p", c["l_pbias_um"], leg_units, "feeds the NMOS cascode leg", "pbias")
    mos["mn_ncas"] = Mos("n", c["l_cascode_um"], 1, "NMOS cascode gate: diode on r_ncas", "ncas")
    mos["mn_leg_pcas"] = Mos("n", c["l_nbias_um"], leg_units, "feeds the PMOS cascode leg", "nbias")
    mos["mp_pcas"] = Mos("p", c["l_cascode_um"], 1, "PMOS cascode gate: diode on r_pcas", "pcas")
    strips["r_ncas"] = strips_for(c["fold_v"] / c["cascode_leg_ua"] * 1e6, passives, c["strip_w_um"], "series",
                                  "under the NMOS cascode leg's diode, stands for a folding sink", longest=40)
    strips["r_pcas"] = strips_for(c["source_v"] / c["cascode_leg_ua"] * 1e6, passives, c["strip_w_um"], "series",
                                  "over the PMOS cascode leg's diode, stands for a branch source", longest=40)

    # STAGE 1
    tail_units = units_for(c["tail_ua"], unit)
    branch_ua = math.ceil(c["branch_ratio"] * c["tail_ua"] / 2 / c["cascode_leg_ua"]) * c["cascode_leg_ua"]
    branch_units = units_for(branch_ua, unit)
    cascode_units = units_for(branch_ua, c["cascode_leg_ua"])
    sink_units = units_for(c["tail_ua"] / 2 + branch_ua, unit)
    trim_units = max(1, round(c["sink_trimmed_share"] * sink_units))
    mos["mp_tail"] = Mos("p", c["l_pbias_um"], tail_units, "stage 1 tail", "pbias")
    pair_units = pair_size(c)
    mos["mp_in"] = Mos("p", c["l_pair_um"], pair_units, "input pair, a side, in its own well on the tail", "inp, inn",
                       copies=2)
    mos["mp_src"] = Mos("p", c["l_pbias_um"], branch_units, "folded branch source", "pbias", copies=2)
    mos["mp_pcasc"] = Mos("p", c["l_cascode_um"], cascode_units, "PMOS cascode", "pcas", copies=2)
    mos["mn_ncasc"] = Mos("n", c["l_cascode_um"], cascode_units, "NMOS cascode", "ncas", copies=2)
    mos["mn_sink"] = Mos("n", c["l_nbias_um"], sink_units - trim_units, "folding sink, fixed part", "nbias", copies=2)
    mos["mn_trim"] = Mos("n", c["l_trim_um"], trim_units, "folding sink, part set by the stage 1 loop", "cm1", copies=2)
    figures.update(branch_ua=branch_ua, sink_ua=c["tail_ua"] / 2 + branch_ua)

    # STAGE 1 COMMON-MODE LOOP: two PMOS pairs against the replica's VGS; the replica side feeds the trim diode
    cmfb1_units = units_for(c["cmfb1_tail_ua"], unit)
    pair1_units = math.ceil(c["cmfb1_tail_ua"] / 2 / (c["cmfb_pair_density_ua_um"] * W_UM * FINGERS))
    mos["mp_cm1_tail"] = Mos("p", c["l_pbias_um"], cmfb1_units, "stage 1 loop tail, one a pair", "pbias", copies=2)
    mos["mp_cm1_sense"] = Mos("p", c["l_cmfb_pair_um"], pair1_units, "stage 1 loop pair, o1 side", "o1p, o1n", copies=2)
    mos["mp_cm1_ref"] = Mos("p", c["l_cmfb_pair_um"], pair1_units, "stage 1 loop pair, replica side", "vrep", copies=2)
    mos["mn_cm1"] = Mos("n", c["l_trim_um"], cmfb1_units, "diode of the trimmed sinks, fed by the replica side", "cm1")
    mos["mn_cm1_load"] = Mos("n", c["l_trim_um"], cmfb1_units, "diode load of the o1 side", "cm1l")
    mos["mp_rep_src"] = Mos("p", c["l_pbias_um"], units_for(c["replica_ua"], unit), "feeds the replica", "pbias")
    mos["mn_rep"] = Mos("n", c["l_out_um"], 1, "replica of the output NMOS: its VGS is o1's common mode", "vrep")

    # STAGE 2 and its loop: the vocm side's diode sets every stage 2 load
    out_units = units_for(c["stage2_ua"], c["replica_ua"])
    mos["mn_out"] = Mos("n", c["l_out_um"], out_units, "output NMOS", "o1p, o1n", copies=2)
    cmfb2_ua = c["cmfb2_tail_units"] * unit
    load_unit_ua = cmfb2_ua / 2 / units_for(cmfb2_ua / 2, unit)
    diode_units = units_for(cmfb2_ua / 2, unit)
    mos["mp_load"] = Mos("p", c["l_load_um"], units_for(c["stage2_ua"], load_unit_ua), "stage 2 load", "cm2", copies=2)
    mos["mp_cm2"] = Mos("p", c["l_load_um"], diode_units, "diode of the stage 2 loads, vocm side", "cm2")
    mos["mp_cm2_load"] = Mos("p", c["l_load_um"], diode_units, "diode load of the sense side", "cm2l")
    mos["mn_cm2_tail"] = Mos("n", c["l_nbias_um"], c["cmfb2_tail_units"], "stage 2 loop tail", "nbias")
    pair2_units = math.ceil(cmfb2_ua / 2 / (c["cmfb_pair_density_ua_um"] * W_UM * FINGERS))
    mos["mn_cm2_pair"] = Mos("n", c["l_cmfb_pair_um"], pair2_units, "stage 2 loop pair, a side (sense, vocm)",
                             "cms, vocm", copies=2)

    strips["sense"] = strips_for(c["sense_kohm"] * 1e3, passives, c["strip_w_um"], "series",
                                 "output common-mode sense, a side", copies=2, strips=10)

    # STAGE 1 LOOP BALANCE: the loop holds o1 at vrep only when each replica side carries half of its pair's tail,
    # so the trim mirror's ratio is set to the current that the fixed sinks leave at tt. With the ratio off by
    # 13%, o1 sat 20 mV below vrep in ngspice and stage 2 ran 21% under its design current.
    design = Design(c, mos, strips, {}, figures)
    tt = model.Corner("tt", "tt", 27, vdd)
    point = model.operating_point(design, tt)
    trim_units, cm1_units = mirror_ratio(point["devices"]["mn_trim"]["id_ua"] / point["devices"]["mp_cm1_tail"]["id_ua"])
    mos["mn_trim"] = dataclasses.replace(mos["mn_trim"], units=trim_units)
    mos["mn_cm1"] = dataclasses.replace(mos["mn_cm1"], units=cm1_units)
    mos["mn_cm1_load"] = dataclasses.replace(mos["mn_cm1_load"], units=cm1_units)

    # COMPENSATION: Cc from gm1 and the unity-gain aim, Rz to put the zero on the second pole
    point = model.small_signal(design, model.operating_point(design, tt))
    cc_ff = point["gm1_us"] * 1e-6 / (2 * math.pi * c["ugb_mhz"] * 1e6) * 1e15
    unit_ff = passives.mim_ff(c["cc_side_um"], c["cc_side_um"], "tt", "typ", 27)
    design.mim["cc"] = Mim(c["cc_side_um"], max(1, round(cc_ff / unit_ff)), "Cc, o1 side to out side", copies=2)
    design.mim["lead"] = Mim(c["lead_side_um"], 1, "lead capacitor across each side of the sense", copies=2)
    point = model.small_signal(design, model.operating_point(design, tt))
    rz = 1 / (point["gm2_us"] * 1e-6) + 1 / (2 * math.pi * point["p2_mhz"] * 1e6 * point["cc_ff"] * 1e-15)
    strips["rz"] = strips_for(rz, passives, c["strip_w_um"], "parallel", "Rz, in series with Cc", copies=2, strips=4)
    figures.update(cc_aim_ff=cc_ff, rz_aim_ohm=rz)
    return design


def mirror_ratio(ratio, most=12, within=0.01):
    """Output and reference units of the smallest mirror whose ratio lies within 1% of the one asked."""
    best = None
    for reference in range(1, most + 1):
        output = max(1, round(ratio * reference))
        error = abs(output / reference / ratio - 1)
        if best is None or error < best[0]:
            best = (error, output, reference)
        if error <= within:
            break
    return best[1], best[2]


def pair_size(c):
    """Units a side of the common-centroid input pair, in blocks of two rows (ABBA x 6 over BAAB x 6, 24 units a
    side), the least whose threshold mismatch meets the offset aim."""
    per_unit = W_UM * FINGERS * c["l_pair_um"]
    units = 24
    while math.sqrt(2) * MISMATCH_MV_UM["p"] / math.sqrt(units * per_unit) > c["pair_sigma_mv"]:
        units += 24
    return units
