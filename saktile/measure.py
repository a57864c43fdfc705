import pathlib
import re


class MeasureError(RuntimeError):
    pass


def gds_bbox(path, cell):
    """Bounding box in um of one cell of a GDS file, as gdstk measures it, every layer included."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such GDS file")
    import gdstk                # here, so that benches which read netlists need no gdstk
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise MeasureError(f"{path}: not a readable GDS file ({error})") from None
    cells = {c.name: c for c in library.cells}
    if cell not in cells:
        raise MeasureError(f"{path}: no cell named {cell!r} (cells: {', '.join(sorted(cells)) or 'none'})")
    box = cells[cell].bounding_box()
    if box is None:
        raise MeasureError(f"{path}: cell {cell!r} is empty")
    (x0, y0), (x1, y1) = box
    if not (x1 > x0 and y1 > y0):
        raise MeasureError(f"{path}: cell {cell!r} has a zero-area bounding box")
    return x0, y0, x1, y1


def gds_area_um2(path, cell):
    x0, y0, x1, y1 = gds_bbox(path, cell)
    return (x1 - x0) * (y1 - y0)


# EXTRACTED CAPACITANCE

PAIR_BALANCE = 0.003        # the two sides of a pair, relative to their mean
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"(?i)^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnuma]?)f?$")


def net_capacitance_ff(path, nets):
    """Capacitance in fF of each of nets in an extracted netlist: every capacitor that touches the net or one
    of its pieces. RC extraction splits a net into pieces named NET__..., joined by resistors; a capacitor
    between two nets counts for both, and one between two pieces of the same net counts once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    cards = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise MeasureError(f"{path}:{number}: a continuation line opens the netlist")
            cards[-1] = (cards[-1][0], f"{cards[-1][1]} {text[1:]}")
            continue
        cards.append((number, text))
    if not cards:
        raise MeasureError(f"{path}: empty netlist")

    totals = dict.fromkeys(nets, 0.0)
    touched = set()
    for number, text in cards:
        if text.startswith("."):
            continue
        if not text[0].isalpha():
            raise MeasureError(f"{path}:{number}: not a netlist line: {text!r}")
        if text[0] not in "Cc":
            continue
        fields = text.split()
        value = VALUE.match(fields[3]) if len(fields) >= 4 else None
        if value is None:
            raise MeasureError(f"{path}:{number}: a capacitor needs two nodes and a value: {text!r}")
        farads = float(value[1]) * SCALES[value[2].lower()]
        for net in nets:
            if any(node == net or node.startswith(f"{net}__") for node in fields[1:3]):
                totals[net] += farads * 1e15
                touched.add(net)
    missing = [net for net in nets if net not in touched]
    if missing:
        raise MeasureError(f"{path}: no capacitor touches {', '.join(missing)}")
    return totals


def relative_difference(a, b):
    """|a - b| over the mean of a and b, for two positive figures."""
    if not (a > 0 and b > 0):
        raise MeasureError(f"figures {a} and {b} must both be positive")
    return abs(a - b) / ((a + b) / 2)


def balanced(a, b, limit=PAIR_BALANCE):
    return relative_difference(a, b) <= limit
