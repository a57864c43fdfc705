import pytest

from saktile.primitives.row import row
from saktile.tech.templates import ParameterError, check_kit


def test_unknown_kit_is_refused():
    with pytest.raises(ParameterError, match="kit 'nokit' is not supported"):
        check_kit("nokit")
    with pytest.raises(ParameterError, match="nokit"):
        row("n", 4, 1, 4, kit="nokit")


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("w, l, nf, names", [
    (0.415, 1, 4, r"^w = 0\.415 um is outside"),      # just under the kit's 0.42 um
    (4, 0.495, 4, r"^l = 0\.495 um is outside"),      # just under 0.5 um
    (4, 20.005, 4, r"^l = 20\.005 um is outside"),    # just over the kit's 20 um
    (4, 1, 0, r"^nf = 0 must be"),
    (4, 1, 2.5, r"^nf = 2\.5 must be"),
    (4.0021, 1, 4, r"^w = 4\.0021 um is off the 5 nm grid"),
    (4, 1.002, 4, r"^l = 1\.002 um is off the 5 nm grid"),
    ("four", 1, 4, r"^w = 'four' is not a number"),
])
def test_parameters_outside_the_kit_are_refused(kind, w, l, nf, names):
    with pytest.raises(ParameterError, match=names):
        row(kind, w, l, nf)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_limits_themselves_are_drawn(kind):
    _, circuit, report = row(kind, 0.42, 0.5, 1)
    assert [d.dummy for d in circuit.devices] == [True, False, True]
    assert report["gate_area_um2"] == pytest.approx(0.42 * 0.5)


def test_negative_dummy_count_is_refused():
    with pytest.raises(ParameterError, match="^dummies = -1"):
        row("n", 4, 1, 4, dummies=-1)


@pytest.mark.parametrize("tracks", [0, -1, 1.5])
def test_row_template_needs_a_met2_track(tracks):
    from saktile.tech.templates import mos_plan
    with pytest.raises(ParameterError, match="^tracks = "):
        mos_plan("n", 4, 1, 4, tracks=tracks)
