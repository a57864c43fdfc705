import json
import tomllib

import gdstk
import pytest

from saktile import build
from saktile.measure import gds_area_um2, gds_bbox
from saktile.primitives.row import row_name
from saktile.tech import rules as R
from saktile.tech.templates import SD_WIDTH, TAP_BAR_WIDTH

from conftest import ROOT


@pytest.mark.parametrize("cell", sorted(build.CELLS))
def test_reported_area_is_the_gds_bounding_box(built, cell):
    out, reports = built
    x0, y0, x1, y1 = gds_bbox(out / "gds" / f"{cell}.gds", cell)
    assert reports[cell]["width_um"] == pytest.approx(x1 - x0, abs=1e-3)
    assert reports[cell]["height_um"] == pytest.approx(y1 - y0, abs=1e-3)
    assert reports[cell]["area_um2"] == pytest.approx(gds_area_um2(out / "gds" / f"{cell}.gds", cell), abs=1e-3)


@pytest.mark.parametrize("cell, gates, size", [
    ("nmos_row_w4_l1_nf4", 6, (9480, 5675)),
    ("nmos_row_w4_l1_nf4_d0", 4, (6900, 5675)),
])
def test_nmos_row_area_by_hand(built, cell, gates, size):
    # gates of L = 1 um between contacted columns, the p-tap ring 370 nm out from the diffusion
    # and thick oxide 185 nm past the ring; the gate contacts sit above the diffusion
    _, reports = built
    w, l = 4000, 1000
    side = R.MV_NDIFF_PTAP_SPACE.value + TAP_BAR_WIDTH + R.HVI_ENCL.value
    width = (gates + 1) * SD_WIDTH + gates * l + 2 * side
    above = R.PC_DIFF_SPACE.value + R.LICON.value + R.PC_PDIFF_SPACE.value
    height = w + above + TAP_BAR_WIDTH + R.HVI_ENCL.value + side
    assert (width, height) == size
    report = reports[cell]
    assert report["width_um"] == pytest.approx(width / 1000, abs=1e-3)
    assert report["height_um"] == pytest.approx(height / 1000, abs=1e-3)
    assert report["gate_area_um2"] == pytest.approx(4 * 4 * 1)
    assert report["device_share"] == pytest.approx(16 / (width * height / 1e6), abs=1e-4)


@pytest.mark.parametrize("spec", build.ROWS, ids=lambda spec: row_name(*spec))
def test_every_row_has_its_dummies_at_both_ends(built, spec):
    out, _ = built
    cell, dummies = row_name(*spec), spec[4]
    circuits = json.loads((out / "report" / "circuits.json").read_text())
    for row in circuits[cell]["rows"]:
        flags = [d["dummy"] for d in row["devices"]]
        assert flags == [True] * dummies + [False] * spec[3] + [True] * dummies, flags
        for d in row["devices"]:
            if d["dummy"]:
                assert d["g"] == d["s"] == "s", "a dummy's gate and source are on the row's source"

    # every drawn gate crosses the diffusion, dummies included
    library = gdstk.read_gds(str(out / "gds" / f"{cell}.gds"))
    top = next(c for c in library.cells if c.name == cell)
    diff = [p for p in top.polygons if (p.layer, p.datatype) == (65, 20)]
    poly = [p for p in top.polygons if (p.layer, p.datatype) == (66, 20)]
    crossing = gdstk.boolean(poly, diff, "and")
    assert len(crossing) == spec[3] + 2 * dummies


def test_configuration_lists_every_built_cell():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert config["library"]["cells"] == list(build.CELLS)
    assert [c["name"] for c in config["cell"]] == list(build.CELLS)
