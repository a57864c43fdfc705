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


def cards(path):
    """The lines of a netlist with continuations joined and comments dropped, as (number, text)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    out = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not out:
                raise MeasureError(f"{path}:{number}: a continuation line opens the netlist")
            out[-1] = (out[-1][0], f"{out[-1][1]} {text[1:]}")
            continue
        out.append((number, text))
    if not out:
        raise MeasureError(f"{path}: empty netlist")
    return out


def net_capacitance_ff(path, nets):
    """Capacitance in fF of each of nets in an extracted netlist: every capacitor that touches the net or one
    of its pieces. RC extraction splits a net into pieces named NET__..., joined by resistors; a capacitor
    between two nets counts for both, and one between two pieces of the same net counts once."""
    totals = dict.fromkeys(nets, 0.0)
    touched = set()
    for number, text in cards(path):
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


# DEVICE AND CELL AREA

DEVICE = re.compile(r"(?i)sky130_fd_pr__(nfet_g5v0d10v5|pfet_g5v0d10v5|cap_mim_m3_1|res_high_po_(\d+)p(\d+))$")
SIZE = re.compile(r"(?i)^([wl])=(\S+)$")


def device_area_um2(path):
    """Gate, MiM plate and resistor body area in um2 of an extracted netlist's live devices. A device whose
    terminals all lie on one net (pieces included) is a dummy and is left out; a resistor's width is its model's."""
    total, found = 0.0, 0
    for number, text in cards(path):
        if text.startswith(".") or text[0] not in "Xx":
            continue
        fields = text.split()
        sizes = {m[1].lower(): m[2] for m in map(SIZE.match, fields) if m}
        plain = [f for f in fields if "=" not in f]
        model = DEVICE.match(plain[-1]) if len(plain) > 1 else None
        if model is None:
            continue
        # drain, gate and source of a MOS, the two plates or the two heads of a passive
        terminals = plain[1:4] if model[1].lower().endswith("g5v0d10v5") else plain[1:3]
        if len({node.split("__")[0] for node in terminals}) == 1:
            continue
        try:
            length = float(VALUE.match(sizes["l"])[1])
            width = float(VALUE.match(sizes["w"])[1]) if "w" in sizes else float(f"{model[2]}.{model[3]}")
        except (KeyError, TypeError):
            raise MeasureError(f"{path}:{number}: a device needs its W and L: {text!r}") from None
        total += width * length
        found += 1
    if not found:
        raise MeasureError(f"{path}: no live device of the kit's thick-oxide, MiM or high-poly models")
    return total


def gds_cell(path, cell):
    """The layout of a GDS file and its cell of that name."""
    from saktile.checks.rings import RingCheckError, read_layout
    try:
        layout = read_layout(path)
    except RingCheckError as error:
        raise MeasureError(str(error)) from None
    top = layout.cell(cell)
    if top is None:
        raise MeasureError(f"{path}: no cell named {cell!r}")
    return layout, top


def placed_area_um2(path, cell):
    """The area in um2 that the cells placed in a GDS cell cover: the union of their bounding boxes, so that a bar
    that two rings share counts once."""
    import klayout.db as db     # here, as for gdstk above
    layout, top = gds_cell(path, cell)
    region = db.Region()
    for instance in top.each_inst():
        region.insert(instance.bbox())
    if region.is_empty():
        raise MeasureError(f"{path}: cell {cell!r} places no cell")
    return region.merged().area() * layout.dbu ** 2


def outline_um(path, cell):
    """The width and height in um of a GDS cell's bounding box."""
    layout, top = gds_cell(path, cell)
    box = top.bbox()
    if box.empty():
        raise MeasureError(f"{path}: cell {cell!r} is empty")
    return box.width() * layout.dbu, box.height() * layout.dbu
