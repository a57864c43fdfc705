import pytest

from saktile.measure import MeasureError, gds_area_um2


def test_missing_gds_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such GDS file"):
        gds_area_um2(tmp_path / "absent.gds", "nmos_row_w4_l1_nf4")


@pytest.mark.parametrize("cut", [0, 1, 100, 2000])
def test_garbled_gds_fails(built, tmp_path, cut):
    out, _ = built
    good = (out / "gds" / "nmos_row_w4_l1_nf4.gds").read_bytes()
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(good[:cut] if cut else b"this is not a stream file\n")
    with pytest.raises(MeasureError, match="not a readable GDS file"):
        gds_area_um2(bad, "nmos_row_w4_l1_nf4")


def test_absent_cell_fails(built):
    out, _ = built
    with pytest.raises(MeasureError, match="no cell named"):
        gds_area_um2(out / "gds" / "nmos_row_w4_l1_nf4.gds", "pmos_row_w4_l1_nf4")
