import json
import os
import pathlib
import sys

USAGE = "estimate: give the build folder if not build"
KEYS = ("area_um2", "tiled_um2", "subcells_um2", "device_area_um2", "top_over_subcells")


def figures(build):
    path = pathlib.Path(build) / "report" / "floorplan.json"
    if not path.is_file():
        raise ValueError(f"{path}: no floorplan estimate; make writes it with all five sub-cells")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    missing = [key for key in KEYS if not isinstance(found.get(key), (int, float))]
    if missing:
        raise ValueError(f"{path}: no figure for {', '.join(missing)}")
    return {"area_um2": found["area_um2"], "top_factor": found["top_over_subcells"],
            "steps_factor": found["area_um2"] / found["device_area_um2"],
            "subcells_um2": found["subcells_um2"]}


def check_netlist(path):
    """The extracted netlist that signoff gives must hold a sub-cell, so that the estimate is read for this build."""
    if not path:
        raise ValueError("SIGNOFF_NETLIST is not set")
    netlist = pathlib.Path(path)
    if not netlist.is_file() or ".subckt" not in netlist.read_text().lower():
        raise ValueError(f"{netlist}: no extracted sub-cell")


def main(argv):
    if len(argv) > 1:
        print(USAGE, file=sys.stderr)
        return 1
    try:
        check_netlist(os.environ.get("SIGNOFF_NETLIST"))
        found = figures(argv[0] if argv else "build")
    except ValueError as error:
        print(f"estimate: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
