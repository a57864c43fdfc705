import pathlib

import gdstk


class MeasureError(RuntimeError):
    pass


def gds_bbox(path, cell):
    """Bounding box in um of one cell of a GDS file, as gdstk measures it, every layer included."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such GDS file")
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
