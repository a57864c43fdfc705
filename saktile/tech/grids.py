import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid

from saktile.tech import rules as R
from saktile.tech import templates

# WIRES: (width, pitch) of the default tracks of each routing layer, in nm
WIRES = {
    "li": (R.LI_WIDTH.value, R.LI_WIDTH.value + R.LI_SPACE.value),
    "met1": (templates.COLUMN_WIDTH, templates.COLUMN_WIDTH + R.M1_SPACE.value),
    "met2": (templates.TRACK_WIDTH, templates.TRACK_PITCH),
    "met3": (R.M3_WIDTH.value, R.VIA2.value + 2 * R.M3_VIA2_ENCL.value + R.M3_SPACE.value),
    "met4": (R.M4_WIDTH.value, R.VIA3.value + 2 * R.M4_VIA3_ENCL.value + R.M4_SPACE.value),
}

# the via that joins each pair of neighbouring routing layers
VIAS = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}


def placement_grid():
    """Placement on the manufacturing grid, so that every template lands on it."""
    step = R.GRID.value
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="placement_x", scope=[0, step], elements=[0]),
                         hgrid=OneDimGrid(name="placement_y", scope=[0, step], elements=[0]))


def routing_grid(vertical, horizontal, x_pitch=None, y_pitch=None, x_offset=0, y_offset=0,
                 vwidth=None, hwidth=None):
    """Vertical wires on one layer, horizontal wires on its neighbour, vias where they cross."""
    pair = tuple(sorted((vertical, horizontal), key=list(WIRES).index))
    if pair not in VIAS:
        raise ValueError(f"{vertical} and {horizontal} are not neighbouring routing layers")
    x_pitch = x_pitch or WIRES[vertical][1]
    y_pitch = y_pitch or WIRES[horizontal][1]
    vwidth = vwidth or WIRES[vertical][0]
    hwidth = hwidth or WIRES[horizontal][0]
    via = templates.via_template(VIAS[pair])
    return RoutingGrid(
        name=f"{vertical}_{horizontal}",
        vgrid=OneDimGrid(name="x", scope=[0, x_pitch], elements=[x_offset % x_pitch]),
        hgrid=OneDimGrid(name="y", scope=[0, y_pitch], elements=[y_offset % y_pitch]),
        vwidth=CM([vwidth]), hwidth=CM([hwidth]),
        vextension=CM([0]), hextension=CM([0]),
        vextension0=CM([0]), hextension0=CM([0]),
        vlayer=CM([[vertical, "drawing"]], dtype=object),
        hlayer=CM([[horizontal, "drawing"]], dtype=object),
        pin_vlayer=CM([[vertical, "pin"]], dtype=object),
        pin_hlayer=CM([[horizontal, "pin"]], dtype=object),
        viamap=CMA(elements=np.array([[via]], dtype=object), dtype=object),
        primary_grid="horizontal",
        xcolor=CM([None], dtype=object), ycolor=CM([None], dtype=object))


def standard_grids():
    return {f"{low}_{high}": routing_grid(low, high) for low, high in VIAS}
