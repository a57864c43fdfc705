from laygo2.object.database import Design
from laygo2.object.physical import Pin

from saktile.circuit import Circuit, Passive
from saktile.export import area_report, as_cell, bbox
from saktile.primitives.capacitor import STRIP, capacitor
from saktile.primitives.resistor import chain_heads, check_dummies, check_width, ringed_strips, strip_passives
from saktile.tech import rules as R
from saktile.tech import templates
from saktile.tech.grids import placement_grid
from saktile.tech.parameters import check_name, shown, to_nm
from saktile.tech.templates import TRACK_WIDTH, ParameterError, add_rect, check_whole

PORTS = ["outp", "outn", "cm", "b"]
CAP_SPACE = 500          # from the ring's outer edge down to the lead capacitors' plates
# The cm landing on the axis between the two capacitors' pin strips keeps its met3 1.34 um from either capm
# (capm.11) and 1.2 um from either bottom plate (capm.2b).
LANDING = R.VIA3.value + 2 * R.M3_VIA3_ENCL_END.value


def sense_name(w, l, strips, cap):
    return f"hrpoly_sense_w{w:g}_l{l:g}_s{strips}_c{cap:g}".replace(".", "p")


def sense_resistor(w, l, strips, cap, dummies=1, name=None, kit=templates.KIT):
    """The output stage's common-mode sense: equal resistors from outp and from outn to cm, each of strips
    res_high_po strips of w x l um in series, with a cap x cap um MiM lead capacitor across each.

    The strips form one meander from outp to outn inside a p-tap ring (b), with cm at its middle, and all three
    taps on the bottom heads. The two MiM units sit below the ring as mirror images about the cm tap, plates facing
    and pin strips outwards, their bottom plates on outp and outn and their top plates joined on cm through a
    landing straight under the cm tap, so that the high-impedance cm node carries no bottom-plate capacitance and
    outp and outn see the same wiring.
    """
    templates.check_kit(kit)
    check_name(name)
    w_nm, l_nm = templates.check_strip(w, l)
    check_whole(strips, "strips", 2, " of strips a side")
    if strips % 2:
        raise ParameterError(f"strips = {strips} a side must be even, so that outp, cm and outn are all bottom heads")
    check_dummies(dummies)
    check_width(w_nm, 2 * strips, dummies, "strips", strips)
    cap_nm = to_nm(cap, "cap")
    if not R.MIM_SIDE_MIN.value <= cap_nm <= R.MIM_SIDE_MAX.value:
        raise ParameterError(f"cap = {shown(cap)} um is outside the kit's MiM range "
                             f"{R.MIM_SIDE_MIN.value / 1000:g} to {R.MIM_SIDE_MAX.value / 1000:g} um")
    name = name or sense_name(w, l, strips, cap)
    ring_net = "b"
    nodes = (["outp"] + [f"xp{i}" for i in range(1, strips)] + ["cm"] +
             [f"xn{i}" for i in range(strips - 1, 0, -1)] + ["outn"])
    design = Design(name=name, libname=templates.LIBNAME)
    boxes = ringed_strips(design, w, l, chain_heads(nodes), dummies, ring_net)
    step = R.GRID.value
    grid = placement_grid()

    def via(kind, x, y, tag):
        design.place(templates.via_template(kind).generate(name=f"{kind}_{tag}"), grid, [x // step, y // step])

    # LEAD CAPACITORS below the ring, side by side about the cm tap with their plates facing: outp's as drawn, its pin
    # strip on its outer (left) side, and outn's as its mirror image (MY). The plates keep capm.11 from the cm landing
    # between them, so the pair is no wider than it must be, whatever the width of the strips above.
    pads = {net: boxes[net][0] for net in ("outp", "cm", "outn")}
    tap_x = {net: R.snap_down((b[0] + b[2]) / 2) for net, b in pads.items()}
    tap_y = R.snap_down((pads["outp"][1] + pads["outp"][3]) / 2)
    cap_design, _, _ = capacitor(cap, cap, 1, name=f"{name}_cap")
    margin = R.M3_CAPM_ENCL.value
    ring_bottom = bbox(design)[1]
    cap_y = ring_bottom - CAP_SPACE - margin - cap_nm
    land_x = tap_x["cm"]
    land_x0, land_x1 = land_x - LANDING // 2, land_x + LANDING // 2
    inner = R.snap_up(LANDING // 2 + R.CAPM_M3_SPACE.value)      # from the landing's centre to either plate
    origin = {"outp": land_x - inner - cap_nm, "outn": land_x + inner + cap_nm}
    for net, transform in (("outp", "R0"), ("outn", "MY")):
        design.place(as_cell(cap_design, f"lead_{net}", transform, reference=False), grid,
                     [origin[net] // step, cap_y // step])
    # in the capacitor's own frame its pin strip spans [-margin - STRIP, -margin]
    strip_x = {"outp": origin["outp"] - margin - STRIP // 2, "outn": origin["outn"] + margin + STRIP // 2}

    # TAPS: via1 from each bottom head to a met2 line that runs down past the ring; outp and outn turn along a jog
    # below the ring to their capacitors' pin strips, cm runs on down to its landing at the height of the pads
    half = TRACK_WIDTH // 2
    route_y = ring_bottom - CAP_SPACE // 2
    jog_y = R.snap_down(ring_bottom - CAP_SPACE + half)
    strip_y = cap_y + cap_nm - 1000
    pad_x, pad_y = templates.mim_plan(cap, cap)["centre"]     # a unit's top-plate pad, in its own frame
    land_y = cap_y + pad_y
    for net in ("outp", "cm", "outn"):
        x = tap_x[net]
        via("via1", x, tap_y, net)
        low = land_y if net == "cm" else jog_y
        add_rect(design, "met2", (x - half, low - half, x + half, tap_y + half), f"{net}_down")
    for net in ("outp", "outn"):
        x0, x1 = sorted((tap_x[net], strip_x[net]))
        add_rect(design, "met2", (x0 - half, jog_y - half, x1 + half, jog_y + half), f"{net}_jog")
        add_rect(design, "met2", (strip_x[net] - half, strip_y - half, strip_x[net] + half, jog_y + half),
                 f"{net}_strip")
        via("via2", strip_x[net], strip_y, net)
    # a quarter more than met3.6's least area, which Magic reckons less exactly than KLayout
    half_tall = R.snap_up(1.25 * R.M3_AREA.value / LANDING / 2)
    add_rect(design, "met3", (land_x0, land_y - half_tall, land_x1, land_y + half_tall), "cm_landing")
    via("via2", land_x, land_y, "cm")
    via("via3", land_x, land_y, "cm")
    # met4 from one top plate's pad through the landing to the other's
    top = R.M4_WIDTH.value // 2
    add_rect(design, "met4", (origin["outp"] + pad_x, land_y - top, origin["outn"] - pad_x, land_y + top), "cm_tops")

    for net in ("outp", "cm", "outn"):
        x = tap_x[net]
        design.append(Pin(xy=[[x - half, route_y - half], [x + half, route_y + half]], layer=["met2", "pin"],
                          netname=net, name=net))

    circuit = Circuit(name=name, ports=list(PORTS), ring="p", ring_net="b")
    model = templates.RES_MODELS[w_nm]
    circuit.passives = strip_passives(w_nm / 1000, l_nm / 1000, list(zip(nodes, nodes[1:])), ring_net, dummies,
                                      model)
    for net in ("outp", "outn"):
        circuit.passives.append(Passive(name=f"C{net}", model=templates.CAP_MODEL, nodes=["cm", net],
                                        w=cap_nm / 1000, l=cap_nm / 1000))
    return design, circuit, area_report(design, circuit)
