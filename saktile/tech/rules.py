import math
from typing import NamedTuple


class Rule(NamedTuple):
    value: int      # nm, or nm2 for an area
    name: str       # the kit's rule, as its own rule file spells it
    source: str     # magic: DRC section of sky130A.tech; klayout: sky130A_mr.drc;
                    # cifoutput: layer generation in Magic's GDS output style; model: the ngspice bins;
                    # pcell: the range of the kit's Magic device generator (sky130A.tcl)


# GRID AND DEVICE RANGE
GRID = Rule(5, "x.1b", "klayout")
GATE_LENGTH_MIN = Rule(500, "poly.13", "magic")
GATE_LENGTH_MAX = Rule(20000, "sky130_fd_pr__nfet_g5v0d10v5 lmax", "model")     # last bin ends at 20.2 um
GATE_WIDTH_MIN = Rule(420, "sky130_fd_pr__nfet_g5v0d10v5 wmin", "model")
GATE_WIDTH_MAX = Rule(1000000, "sky130_fd_pr__nfet_g5v0d10v5 wmax", "model")    # last bin ends at 1010 um

# DIFFUSION AND POLY
MV_DIFF_WIDTH = Rule(290, "diff/tap.14", "magic")
TAP_WIDTH = Rule(150, "diff/tap.1", "magic")
MV_DIFF_TAP_SPACE = Rule(270, "diff/tap.3", "magic")
MV_NDIFF_PTAP_SPACE = Rule(370, "diff/tap.15b", "magic")
MV_DIFF_SPACE = Rule(300, "diff/tap.15a", "magic")
MV_NTAP_PTAP_SPACE = Rule(760, "diff/tap.20 + diff/tap.17,19", "magic")     # an n-tap in its well to a p-tap
POLY_SPACE = Rule(210, "poly.2", "magic")
DIFF_GATE_OVERHANG = Rule(250, "poly.7", "magic")
POLY_ENDCAP = Rule(130, "poly.8", "magic")
POLY_TAP_SPACE = Rule(55, "poly.5", "magic")

# LICON AND NPC
LICON = Rule(170, "licon.1", "magic")
LICON_SPACE = Rule(170, "licon.2", "magic")
DIFF_LICON_ENCL = Rule(40, "licon.5a", "magic")
DIFF_LICON_ENCL_END = Rule(60, "licon.5c", "magic")
TAP_LICON_ENCL_END = Rule(120, "licon.7", "magic")
POLY_LICON_ENCL = Rule(50, "licon.8", "magic")
POLY_LICON_ENCL_END = Rule(80, "licon.8a", "magic")
LICON_GATE_SPACE = Rule(55, "licon.11", "magic")
PC_DIFF_SPACE = Rule(190, "licon.14", "magic")
PC_PDIFF_SPACE = Rule(235, "licon.9 + psdm.5a", "magic")
LICON_NPC_SPACE = Rule(90, "licon.4", "klayout")
NPC_PC_ENCL = Rule(100, "NPC", "cifoutput")
NPC_WIDTH = Rule(270, "npc.1", "klayout")
NPC_SPACE = Rule(270, "npc.2", "klayout")

# LOCAL INTERCONNECT AND METALS
LI_WIDTH = Rule(170, "li.1", "magic")
LI_SPACE = Rule(170, "li.3", "magic")
LI_LICON_ENCL_END = Rule(80, "li.5", "magic")
LI_AREA = Rule(56100, "li.6", "magic")
MCON = Rule(170, "mcon.1", "magic")
MCON_SPACE = Rule(190, "mcon.2", "magic")
M1_MCON_ENCL = Rule(30, "met1.4", "magic")
M1_MCON_ENCL_END = Rule(60, "met1.5", "magic")
M1_WIDTH = Rule(140, "met1.1", "magic")
M1_SPACE = Rule(140, "met1.2", "magic")
M1_AREA = Rule(83000, "met1.6", "magic")
VIA = Rule(150, "via.1a_a", "klayout")
VIA_SPACE = Rule(170, "via.2", "klayout")
M1_VIA_ENCL = Rule(55, "via.4a", "klayout")
M1_VIA_ENCL_END = Rule(85, "via.5a", "klayout")
M2_VIA_ENCL = Rule(55, "m2.4", "klayout")
M2_VIA_ENCL_END = Rule(85, "m2.5", "klayout")
M2_WIDTH = Rule(140, "met2.1", "magic")
M2_SPACE = Rule(140, "met2.2", "magic")
M2_AREA = Rule(67600, "met2.6", "magic")
VIA2 = Rule(200, "via2.1a_a", "klayout")
VIA2_SPACE = Rule(200, "via2.2", "klayout")
M2_VIA2_ENCL = Rule(40, "via2.4", "klayout")
M2_VIA2_ENCL_END = Rule(85, "via2.5", "klayout")
M3_VIA2_ENCL = Rule(65, "m3.4", "klayout")
M3_WIDTH = Rule(300, "met3.1", "magic")
M3_SPACE = Rule(300, "met3.2", "magic")
M3_AREA = Rule(240000, "met3.6", "magic")
M3_WIDE = Rule(3005, "met3.3d", "magic")                    # met3 this wide each way or wider
M3_WIDE_SPACE = Rule(400, "met3.3d", "magic")               # keeps this to other met3
VIA3 = Rule(200, "via3.1_a", "klayout")
VIA3_SPACE = Rule(200, "via3.2", "klayout")
M3_VIA3_ENCL = Rule(60, "via3.4", "klayout")
M3_VIA3_ENCL_END = Rule(90, "via3.5", "klayout")
M4_VIA3_ENCL = Rule(65, "m4.3", "klayout")
M4_WIDTH = Rule(300, "met4.1", "magic")
M4_SPACE = Rule(300, "met4.2", "magic")

# WELLS, IMPLANTS AND THICK OXIDE
NWELL_WIDTH = Rule(840, "nwell.1", "magic")
HV_NWELL_SPACE = Rule(2000, "nwell.8", "magic")
NWELL_PDIFF_ENCL = Rule(330, "diff/tap.17", "magic")
NWELL_NTAP_ENCL = Rule(330, "diff/tap.19", "magic")
IMPLANT_ENCL = Rule(125, "basePSDM", "cifoutput")
IMPLANT_WIDTH = Rule(380, "nsdm.2", "klayout")
IMPLANT_SPACE = Rule(380, "nsdm.1", "klayout")
HVI_ENCL = Rule(185, "thkox_area", "cifoutput")
HVI_WIDTH = Rule(600, "hvi.1", "klayout")
HVI_SPACE = Rule(700, "hvi.2a", "klayout")
HVNTM_ENCL = Rule(185, "HVNTM", "cifoutput")
HVNTM_WIDTH = Rule(700, "hvntm.1", "magic")
HVNTM_SPACE = Rule(700, "hvntm.2", "magic")
LATCHUP_TAP_REACH = Rule(15000, "LU.2", "magic")     # and LU.3 for p diffusion to n-tap

# MIM CAPACITOR cap_mim_m3_1: met3 bottom plate, capm top plate, via3 from capm up to met4
CAPM_WIDTH = Rule(1000, "capm.1", "magic")
CAPM_SPACE = Rule(840, "capm.2a", "magic")
CAPM_PLATE_SPACE = Rule(1200, "capm.2b", "klayout")          # between separate met3 bottom plates
M3_CAPM_ENCL = Rule(140, "capm.3", "magic")
CAPM_VIA3_ENCL = Rule(140, "capm.4", "klayout")
CAPM_VIA3_SPACE = Rule(140, "capm.5", "klayout")              # via3 that lands on the bottom plate
CAPM_M3_SPACE = Rule(1340, "capm.11", "magic")               # met3 of another net
MIM_SIDE_MIN = Rule(2000, "sky130_fd_pr__cap_mim_m3_1 wmin", "pcell")
MIM_SIDE_MAX = Rule(30000, "sky130_fd_pr__cap_mim_m3_1 wmax", "pcell")

# HIGH-POLY RESISTOR res_high_po: a P+ poly strip under RPM, NPC and PSDM, with a contact head at each end
HRPOLY_BODY_MIN = Rule(350, "P+ poly.1a", "magic")            # Magic's body, 80 nm short of the marker at each head
HRPOLY_SPACE = Rule(210, "poly.2", "magic")                   # between resistors and their heads
HRPOLY_DIFF_SPACE = Rule(480, "poly.9", "magic")              # resistor and head to diffusion or tap
HRPOLY_HEAD = Rule(2160, "licon.1c + li.5", "magic")          # contact head beyond the resistor body
HRPOLY_LICON_WIDTH = Rule(190, "CONT", "cifoutput")           # the head's contact slot
HRPOLY_LICON_LENGTH = Rule(2000, "CONT", "cifoutput")
HRPOLY_LICON_ENCL = Rule(80, "CONT", "cifoutput")             # head poly around its slot
HRPOLY_MARKER_INTO_HEAD = Rule(80, "POLYRES", "cifoutput")    # body marker reaches into each head
RPM_ENCL = Rule(200, "RPM", "cifoutput")
RPM_WIDTH = Rule(1270, "rpm.1a", "klayout")
RPM_SPACE = Rule(840, "rpm.2", "klayout")
HRPOLY_NPC_ENCL = Rule(95, "NPC", "cifoutput")
HRPOLY_PSDM_ENCL = Rule(110, "basePSDM", "cifoutput")


def all_rules():
    return {name: value for name, value in globals().items() if isinstance(value, Rule)}


def snap_up(value):
    return math.ceil(value / GRID.value) * GRID.value


def snap_down(value):
    return math.floor(value / GRID.value) * GRID.value
