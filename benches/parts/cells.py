import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from saktile.measure import MeasureError, device_area_um2, outline_um, placed_area_um2  # noqa: E402

USAGE = "cells: give the sub-cell, and the build folder if not build"


def figures(cell, netlist, build):
    gds = pathlib.Path(build) / "gds" / f"{cell}.gds"
    cells = placed_area_um2(gds, cell)
    devices = device_area_um2(netlist)
    width, height = outline_um(gds, cell)
    return {"cells_um2": cells, "devices_um2": devices, "cells_factor": cells / devices, "width_um": width,
            "height_um": height, "subcell_um2": width * height, "subcell_factor": width * height / cells}


def main(argv):
    if len(argv) not in (1, 2) or not argv[0]:
        print(USAGE, file=sys.stderr)
        return 1
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("cells: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        found = figures(argv[0], netlist, argv[1] if len(argv) == 2 else "build")
    except MeasureError as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
