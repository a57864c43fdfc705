from laygo2.object.database import Design
from laygo2.object.physical import Pin

from saktile.circuit import Circuit, Device, Row
from saktile.export import area_report
from saktile.primitives.ring import BeyondReach, ring
from saktile.tech import templates
from saktile.tech.grids import placement_grid, routing_grid
from saktile.tech.parameters import check_name, check_side

PORTS = ["d", "g", "s", "b"]


def row_name(kind, w, l, nf, dummies=1):
    name = f"{kind}mos_row_w{w:g}_l{l:g}_nf{nf}" + (f"_d{dummies}" if dummies != 1 else "")
    return name.replace(".", "p")


def finger_devices(plan, prefix="M"):
    """One device per gate in diffusion order; a dummy's every terminal is on its row's source."""
    model = templates.MODELS[plan["kind"]]
    junctions = templates.column_junctions(plan["columns"], plan["w"])
    devices = []
    for i, gate in enumerate(plan["gate_net"]):
        left, right = plan["column_net"][i], plan["column_net"][i + 1]
        dummy = gate != "g"
        drain = "d" if "d" in (left, right) else "s"
        devices.append(Device(name=f"{prefix}{'D' if dummy else ''}{i}", model=model,
                              d=drain, g=gate, s="s", b="b",
                              w=plan["w"] / 1000, l=plan["l"] / 1000, dummy=dummy,
                              **templates.finger_junctions(junctions, i, left == drain)))
    return devices


def row(kind, w, l, nf, dummies=1, name=None, kit=templates.KIT):
    """A row of thick-oxide fingers with shared diffusion, strapped and labelled, in its guard ring.

    kind 'n' draws nfet_g5v0d10v5 in a p-tap ring, 'p' draws pfet_g5v0d10v5 in its own n-well
    with an n-tap ring. w is per finger. Returns the laygo2 design, its circuit and its area report.
    """
    templates.check_kit(kit)
    check_name(name)
    _, l_nm = templates.check_mos(kind, w, l, nf, dummies)
    gates = nf + 2 * dummies
    driver, value = ("dummies", dummies) if 2 * dummies > nf else ("nf", nf)
    check_side(templates.row_length(gates, l_nm), driver, value, f"a row of {gates} fingers")
    name = name or row_name(kind, w, l, nf, dummies)
    design = Design(name=name, libname=templates.LIBNAME)
    params = dict(w=w, l=l, nf=nf, dummies=dummies, tracks=2)
    mos = templates.mos_template(kind).generate(name="mos", params=params)
    plan = mos.params["plan"]
    design.place(mos, placement_grid(), [0, 0])

    # SOURCE AND DRAIN STRAPS on met2, one track each
    grid = routing_grid("met1", "met2", x_pitch=plan["pitch"], y_pitch=templates.TRACK_PITCH,
                        x_offset=plan["column_x"][0], y_offset=plan["track_y"][0])
    half_pad = templates.VIA_STACK["via1"][1] // 2 + templates.VIA_STACK["via1"][7]
    for y, net in zip(plan["track_y"], ("s", "d")):
        columns = [i for i, n in enumerate(plan["column_net"]) if n == net]
        ends = [grid.mn([plan["column_x"][c], y]) for c in (columns[0], columns[-1])]
        if len(columns) > 1:
            design.route(grid, mn=ends)
        for column in columns:
            design.via(grid, grid.mn([plan["column_x"][column], y]))
        x0 = plan["column_x"][columns[0]] - half_pad
        x1 = plan["column_x"][columns[-1]] + half_pad
        half = templates.TRACK_WIDTH // 2
        design.append(Pin(xy=[[x0, y - half], [x1, y + half]], layer=["met2", "pin"], netname=net, name=net))
    gate = mos.pins["g"]
    design.append(Pin(xy=gate.xy, layer=["met1", "pin"], netname="g", name="g"))

    try:
        ring(design, "p" if kind == "n" else "n")
    except BeyondReach as error:
        raise error.blame("w", w) from None

    circuit = Circuit(name=name, ports=list(PORTS), devices=finger_devices(plan), ring="p" if kind == "n" else "n")
    circuit.rows.append(Row(cell=name, devices=list(circuit.devices)))
    return design, circuit, area_report(design, circuit)
