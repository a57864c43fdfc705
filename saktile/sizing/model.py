import cmath
import dataclasses
import math

from saktile.sizing import lookup

NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"

# The kit's threshold mismatch, in mV um, from its combined models (sw_mm_vth0 of each device)
MISMATCH_MV_UM = {"n": 8.2, "p": 12.0}


class SizingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: int
    vdd: float
    passives: str = "typ"           # the kit's resistor and capacitor corner, which it moves together

    def __str__(self):
        text = f"{self.process}, {self.temp} C, {self.vdd:g} V"
        return text if self.passives == "typ" else f"{text}, {self.passives} passives"


# DEVICES: figures of one device, scaled from the per-um table to its width

def op(table, mos, vgs, vds, vsb=0.0):
    f = table.at(mos.l, vgs, vds, vsb)
    current = f["id_ua_um"] * mos.width
    return {"vgs": vgs, "vds": vds, "vsb": vsb, "id_ua": current, "gm_id": f["gm_id"],
            "gm_us": f["gm_id"] * current, "gds_us": f["gds_id"] * current, "gmb_us": f["gmb_id"] * current,
            "vdsat": f["vdsat_v"], "cgg_ff": f["cgg_ff_um"] * mos.width, "cgs_ff": f["cgs_ff_um"] * mos.width,
            "cgd_ff": f["cgd_ff_um"] * mos.width}


def carrying(table, mos, current_ua, vds, vsb=0.0):
    return op(table, mos, table.vgs_for(mos.l, current_ua / mos.width, vds, vsb), vds, vsb)


def diode_vgs(table, l, density, vsb=0.0):
    """VGS of a diode-connected device at density uA/um, where VDS equals VGS."""
    start = table.vgs_for(l, density, 1.0, vsb)
    target = math.log(density)

    def error(vgs):
        return math.log(table.at(l, vgs, vgs, vsb, names=("id_ua_um",))["id_ua_um"]) - target

    return lookup.solve(error, start - 0.1, start + 0.1)


def diode(table, mos, current_ua, vsb=0.0):
    vgs = diode_vgs(table, mos.l, current_ua / mos.width, vsb)
    return op(table, mos, vgs, vgs, vsb)


def settle(step, start, count=40, tolerance=1e-6):
    """The fixed point of step, by repeated substitution; every loop here is weakly coupled."""
    value = start
    for _ in range(count):
        new = step(value)
        if abs(new - value) < tolerance:
            return new
        value = new
    raise SizingError(f"operating point did not settle in {count} steps")


# OPERATING POINT

def operating_point(design, corner, vicm=None, swing=False):
    """Every branch current, node voltage and device figure at one corner. The bias reference is solved first;
    every mirror then copies its reference at its own VDS, so the output conductance of each copy is in its
    current. With swing, the stage 2 devices are also taken at the two ends of the full output swing."""
    c, m = design.choices, design.mos
    n, p = lookup.table(NFET, corner.process, corner.temp), lookup.table(PFET, corner.process, corner.temp)
    passives = lookup.passives()
    vdd, vocm = corner.vdd, corner.vdd / 2
    vicm = c["vicm_v"] if vicm is None else vicm
    ohm = {name: strips.ohm(passives, corner.process, corner.passives, corner.temp)
           for name, strips in design.strips.items()}
    devices, nodes, branches = {}, {"vdd": vdd, "vocm": vocm, "vicm": vicm}, {}

    # BIAS CORE: I = VGS(mn_ref) / r_ref, mn_ref fed by mp_core, a copy of mp_ref, which carries r_ref's current
    def core(current):
        vx = current * 1e-6 * ohm["r_ref"]
        ref = diode(p, m["mp_ref"], current)
        vb = vdd - ref["vgs"]
        follower = carrying(n, m["mn_fol"], current, vb - vx, vx)
        va = vx + follower["vgs"]
        return vx, va, vb, ref, follower, op(p, m["mp_core"], ref["vgs"], vdd - va), op(n, m["mn_ref"], vx, va)

    def imbalance(current):
        *_, source, sink = core(current)
        return sink["id_ua"] - source["id_ua"]

    try:
        current = lookup.solve(imbalance, 0.6 / ohm["r_ref"] * 1e6, 1.2 / ohm["r_ref"] * 1e6, 1e-6)
    except (ValueError, lookup.OutsideTable) as error:
        raise SizingError(f"bias reference has no operating point at {corner}: {error}") from None
    vx, va, vb, devices["mp_ref"], devices["mn_fol"], devices["mp_core"], devices["mn_ref"] = core(current)
    nodes.update(rtop=vx, refd=va, pbias=vb)
    branches["reference"] = current
    branches["reference feed"] = devices["mp_core"]["id_ua"]
    vsg = devices["mp_ref"]["vgs"]

    def pcopy(name, vsd):
        return op(p, m[name], vsg, vsd)

    # START-UP: su sits near vdd once the reference runs, so the leg takes vdd over r_su
    branches["start-up"] = vdd / ohm["r_su"] * 1e6
    devices["mp_su_sense"] = pcopy("mp_su_sense", 0.3)

    # NMOS BIAS LINE
    def nbias(vgs):
        return diode(n, m["mn_nbias"], pcopy("mp_leg_n", vdd - vgs)["id_ua"])["vgs"]
    vgn = settle(nbias, 1.0)
    devices["mp_leg_n"] = pcopy("mp_leg_n", vdd - vgn)
    devices["mn_nbias"] = diode(n, m["mn_nbias"], devices["mp_leg_n"]["id_ua"])
    nodes["nbias"] = vgn
    branches["NMOS bias leg"] = devices["mp_leg_n"]["id_ua"]

    # CASCODE LEGS: a diode on a resistor, so the resistor's drop is what the cascode leaves its source
    def ncas(v):
        leg = pcopy("mp_leg_ncas", vdd - v)["id_ua"]
        drop = leg * 1e-6 * ohm["r_ncas"]
        return drop + diode(n, m["mn_ncas"], leg, drop)["vgs"]
    nodes["ncas"] = settle(ncas, 1.5)
    devices["mp_leg_ncas"] = pcopy("mp_leg_ncas", vdd - nodes["ncas"])
    drop = devices["mp_leg_ncas"]["id_ua"] * 1e-6 * ohm["r_ncas"]
    devices["mn_ncas"] = diode(n, m["mn_ncas"], devices["mp_leg_ncas"]["id_ua"], drop)
    branches["NMOS cascode leg"] = devices["mp_leg_ncas"]["id_ua"]

    def pcas(v):
        leg = op(n, m["mn_leg_pcas"], vgn, v)["id_ua"]
        drop = leg * 1e-6 * ohm["r_pcas"]
        return vdd - drop - diode(p, m["mp_pcas"], leg, drop)["vgs"]
    nodes["pcas"] = settle(pcas, vdd - 1.5)
    devices["mn_leg_pcas"] = op(n, m["mn_leg_pcas"], vgn, nodes["pcas"])
    drop = devices["mn_leg_pcas"]["id_ua"] * 1e-6 * ohm["r_pcas"]
    devices["mp_pcas"] = diode(p, m["mp_pcas"], devices["mn_leg_pcas"]["id_ua"], drop)
    branches["PMOS cascode leg"] = devices["mn_leg_pcas"]["id_ua"]

    # REPLICA: its VGS is where the stage 1 loop holds o1
    nodes["vrep"] = settle(lambda v: diode(n, m["mn_rep"], pcopy("mp_rep_src", vdd - v)["id_ua"])["vgs"], 1.0)
    devices["mp_rep_src"] = pcopy("mp_rep_src", vdd - nodes["vrep"])
    devices["mn_rep"] = diode(n, m["mn_rep"], devices["mp_rep_src"]["id_ua"])
    branches["replica"] = devices["mp_rep_src"]["id_ua"]
    o1 = nodes["o1"] = nodes["vrep"]

    # STAGE 1: branch sources and both cascodes, then the tail
    def pfold(v):
        source = pcopy("mp_src", vdd - v)["id_ua"]
        return nodes["pcas"] + carrying(p, m["mp_pcasc"], source, v - o1, vdd - v)["vgs"]
    nodes["pfold"] = settle(pfold, vdd - c["source_v"])
    devices["mp_src"] = pcopy("mp_src", vdd - nodes["pfold"])
    branch = devices["mp_src"]["id_ua"]
    devices["mp_pcasc"] = carrying(p, m["mp_pcasc"], branch, nodes["pfold"] - o1, vdd - nodes["pfold"])

    nodes["fold"] = settle(lambda v: nodes["ncas"] - carrying(n, m["mn_ncasc"], branch, o1 - v, v)["vgs"], c["fold_v"])
    fold = nodes["fold"]
    devices["mn_ncasc"] = carrying(n, m["mn_ncasc"], branch, o1 - fold, fold)

    def tail(v):
        current = pcopy("mp_tail", vdd - v)["id_ua"]
        return vicm + carrying(p, m["mp_in"], current / 2, v - fold)["vgs"]
    nodes["tail"] = settle(tail, vicm + 1.2)
    devices["mp_tail"] = pcopy("mp_tail", vdd - nodes["tail"])
    devices["mp_in"] = carrying(p, m["mp_in"], devices["mp_tail"]["id_ua"] / 2, nodes["tail"] - fold)
    branches["stage 1 tail"] = devices["mp_tail"]["id_ua"]
    branches["folded branch, a side"] = branch

    # SINKS: the fixed part copies the NMOS bias line, the stage 1 loop makes up the rest through its diode
    devices["mn_sink"] = op(n, m["mn_sink"], vgn, fold)
    trimmed = devices["mp_tail"]["id_ua"] / 2 + branch - devices["mn_sink"]["id_ua"]
    if trimmed <= 0:
        raise SizingError(f"at {corner} the fixed sinks alone carry more than the tail and branch")
    devices["mn_trim"] = carrying(n, m["mn_trim"], trimmed, fold)
    nodes["cm1"] = devices["mn_trim"]["vgs"]
    devices["mn_cm1"] = op(n, m["mn_cm1"], nodes["cm1"], nodes["cm1"])
    branches["folding sink, a side"] = devices["mp_tail"]["id_ua"] / 2 + branch

    # STAGE 1 LOOP: each pair's tail node sits a VSG above o1
    def cmfb1(v):
        current = pcopy("mp_cm1_tail", vdd - v)["id_ua"]
        return o1 + carrying(p, m["mp_cm1_ref"], current / 2, v - nodes["cm1"])["vgs"]
    nodes["cm1_tail"] = settle(cmfb1, o1 + 1.3)
    devices["mp_cm1_tail"] = pcopy("mp_cm1_tail", vdd - nodes["cm1_tail"])
    devices["mp_cm1_ref"] = devices["mp_cm1_sense"] = carrying(
        p, m["mp_cm1_ref"], devices["mp_cm1_tail"]["id_ua"] / 2, nodes["cm1_tail"] - nodes["cm1"])
    branches["stage 1 loop tails"] = 2 * devices["mp_cm1_tail"]["id_ua"]
    branches["stage 1 loop, replica side"] = devices["mn_cm1"]["id_ua"]

    # STAGE 2: the output NMOS at o1 with its drain at vocm; the loop sets the loads to match it
    devices["mn_out"] = op(n, m["mn_out"], o1, vocm)
    stage2 = devices["mn_out"]["id_ua"]
    devices["mp_load"] = carrying(p, m["mp_load"], stage2, vdd - vocm)
    nodes["cm2"] = vdd - devices["mp_load"]["vgs"]
    devices["mp_cm2"] = op(p, m["mp_cm2"], devices["mp_load"]["vgs"], devices["mp_load"]["vgs"])
    branches["stage 2, a side"] = stage2

    def cmfb2(v):
        current = op(n, m["mn_cm2_tail"], vgn, v)["id_ua"]
        return vocm - carrying(n, m["mn_cm2_pair"], current / 2, nodes["cm2"] - v, v)["vgs"]
    nodes["cm2_tail"] = settle(cmfb2, vocm - 1.0)
    devices["mn_cm2_tail"] = op(n, m["mn_cm2_tail"], vgn, nodes["cm2_tail"])
    devices["mn_cm2_pair"] = carrying(n, m["mn_cm2_pair"], devices["mn_cm2_tail"]["id_ua"] / 2,
                                      nodes["cm2"] - nodes["cm2_tail"], nodes["cm2_tail"])
    branches["stage 2 loop tail"] = devices["mn_cm2_tail"]["id_ua"]
    branches["stage 2 loop, vocm side"] = devices["mp_cm2"]["id_ua"]

    if swing:
        high, low = vocm + c["swing_vpp"] / 4, vocm - c["swing_vpp"] / 4
        devices["mp_load"] = op(p, m["mp_load"], devices["mp_load"]["vgs"], vdd - high)
        devices["mn_out"] = op(n, m["mn_out"], o1, low)

    # SUPPLY: every branch that runs from vdd
    copies = ["mp_core", "mp_leg_n", "mp_leg_ncas", "mp_rep_src", "mp_tail", "mp_src", "mp_cm1_tail"]
    idd = current + branches["start-up"] + branches["PMOS cascode leg"] + 2 * stage2 + branches["stage 2 loop tail"]
    idd += sum(devices[name]["id_ua"] * m[name].copies for name in copies)
    branches["supply"] = idd

    where = (corner.process, corner.passives, corner.temp)
    return {"corner": corner, "branches": branches, "nodes": nodes, "devices": devices, "ohm": ohm,
            "cc_ff": design.mim["cc"].ff(passives, *where) if "cc" in design.mim else None,
            "lead_ff": design.mim["lead"].ff(passives, *where) if "lead" in design.mim else 0.0}


def branch_ratio(point):
    branches = point["branches"]
    return branches["folded branch, a side"] / (branches["stage 1 tail"] / 2)


def stage2_error(design, point):
    """The stage 2 current against the replica's times the ratio of their units, less one."""
    m = design.mos
    replica = point["branches"]["replica"] * m["mn_out"].units / m["mn_rep"].units
    return point["branches"]["stage 2, a side"] / replica - 1


# HEADROOM: every tail and current source, VDS against VDSAT

SOURCES = ("mp_core", "mp_leg_n", "mp_leg_ncas", "mn_leg_pcas", "mp_rep_src", "mp_tail", "mp_src", "mn_sink",
           "mn_trim", "mp_cm1_tail", "mn_cm2_tail", "mp_load")


def headroom(point):
    return {name: point["devices"][name]["vds"] - point["devices"][name]["vdsat"] for name in SOURCES}


# SMALL SIGNAL: two stages with Miller compensation through Rz, the fold node and Rz's own pole

def small_signal(design, point):
    d, c = point["devices"], design.choices
    gm1, gm2 = d["mp_in"]["gm_us"] * 1e-6, d["mn_out"]["gm_us"] * 1e-6
    c1 = (d["mn_out"]["cgg_ff"] + d["mp_cm1_ref"]["cgg_ff"] + d["mn_ncasc"]["cgd_ff"] + d["mp_pcasc"]["cgd_ff"]
          + c["wiring_ff"]) * 1e-15
    c2 = (c["load_ff"] + point["lead_ff"] + d["mp_load"]["cgd_ff"] + d["mn_out"]["cgd_ff"]) * 1e-15
    cfold = (d["mn_ncasc"]["cgs_ff"] + d["mp_in"]["cgd_ff"] + d["mn_sink"]["cgd_ff"] + d["mn_trim"]["cgd_ff"]) * 1e-15
    figures = {"gm1_us": gm1 * 1e6, "gm2_us": gm2 * 1e6, "c1_ff": c1 * 1e15, "c2_ff": c2 * 1e15}

    # DC gain: the cascoded first-stage output, and the second stage loaded by the sense resistor
    down = (d["mn_ncasc"]["gm_us"] + d["mn_ncasc"]["gmb_us"]) / d["mn_ncasc"]["gds_us"] / (
        d["mn_sink"]["gds_us"] + d["mn_trim"]["gds_us"] + d["mp_in"]["gds_us"]) * 1e6
    up = (d["mp_pcasc"]["gm_us"] + d["mp_pcasc"]["gmb_us"]) / d["mp_pcasc"]["gds_us"] / d["mp_src"]["gds_us"] * 1e6
    r1 = down * up / (down + up)
    r2 = 1 / ((d["mn_out"]["gds_us"] + d["mp_load"]["gds_us"]) * 1e-6 + 1 / point["ohm"]["sense"])
    figures["dc_gain_db"] = 20 * math.log10(gm1 * r1 * gm2 * r2)
    if point["cc_ff"] is None:
        return figures

    cc = point["cc_ff"] * 1e-15
    p2 = gm2 * cc / (c1 * c2 + cc * (c1 + c2))
    figures.update(cc_ff=cc * 1e15, p2_mhz=p2 / 2 / math.pi / 1e6, gm1_over_cc_mhz=gm1 / cc / 2 / math.pi / 1e6)
    if "rz" not in point["ohm"]:
        return figures

    rz = point["ohm"]["rz"]
    zero = 1 / (cc * (rz - 1 / gm2))            # negative: a zero in the right half-plane
    p3 = 1 / (rz * c1)
    pfold = (d["mn_ncasc"]["gm_us"] + d["mn_ncasc"]["gmb_us"]) * 1e-6 / cfold

    def gain(w):
        s = 1j * w
        return gm1 / (s * cc) * (1 + s / zero) / ((1 + s / p2) * (1 + s / p3) * (1 + s / pfold))

    w = lookup.solve(lambda w: math.log(abs(gain(w))), 2 * math.pi * 1e5, 2 * math.pi * 1e10, 1.0)
    figures.update(rz_ohm=rz, zero_mhz=zero / 2 / math.pi / 1e6, p3_mhz=p3 / 2 / math.pi / 1e6,
                   pfold_mhz=pfold / 2 / math.pi / 1e6, ugb_mhz=w / 2 / math.pi / 1e6,
                   pm_deg=180 + math.degrees(cmath.phase(gain(w))))
    return figures


def offset_sigma_mv(design, point):
    """Input-referred offset sigma from the threshold mismatch of the pair, the branch sources and the sinks."""
    d, m = point["devices"], design.mos
    gm1 = d["mp_in"]["gm_us"]
    total = 2 * (MISMATCH_MV_UM["p"] / math.sqrt(m["mp_in"].width * m["mp_in"].l)) ** 2
    for name in ("mp_src", "mn_sink", "mn_trim", "mp_pcasc", "mn_ncasc"):
        sigma = MISMATCH_MV_UM[m[name].kind] / math.sqrt(m[name].width * m[name].l)
        # a cascode's threshold moves its source, which the device below turns into current through its gds
        gm = {"mp_pcasc": d["mp_src"]["gds_us"], "mn_ncasc": d["mn_sink"]["gds_us"]}.get(name, d[name]["gm_us"])
        total += 2 * (sigma * gm / gm1) ** 2
    return math.sqrt(total)
