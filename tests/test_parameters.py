import re

import pytest
from laygo2.object.database import Design

import saktile.primitives.capacitor
import saktile.primitives.group
import saktile.primitives.resistor
import saktile.primitives.row
import saktile.primitives.sense
import saktile.primitives.split
from saktile.primitives.array import unit_array
from saktile.primitives.capacitor import capacitor
from saktile.primitives.cascode import cascode
from saktile.primitives.mirror import mirror
from saktile.primitives.pair import pair
from saktile.primitives.resistor import resistor
from saktile.primitives.ring import ring
from saktile.primitives.row import row
from saktile.primitives.sense import sense_resistor
from saktile.primitives.split import split_mirror
from saktile.tech.parameters import MAX_COUNT
from saktile.tech.templates import ParameterError, check_kit


def test_unknown_kit_is_refused():
    with pytest.raises(ParameterError, match="^kit = 'nokit' is not supported"):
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


# EVERY GENERATOR OVER BAD INPUT. Each generator is called with one parameter changed from a good call. A
# refusal must be a ParameterError that starts with the parameter's name, raised before the generator starts a
# drawing: the laygo2 Design of every generator module is swapped for one that raises Drawn, so a call that
# passes every check ends in Drawn at once, and the cases just inside a bound cost no drawing time (a row of
# 2500 fingers takes about 9 s to draw).

class Drawn(Exception):
    pass


@pytest.fixture
def no_drawing(monkeypatch):
    def design(*args, **kwargs):
        raise Drawn()
    for module in (saktile.primitives.row, saktile.primitives.group, saktile.primitives.capacitor,
                   saktile.primitives.resistor, saktile.primitives.sense, saktile.primitives.split):
        monkeypatch.setattr(module, "Design", design)


GENERATORS = {
    "row": (row, dict(kind="n", w=4, l=1, nf=4)),
    "pair": (pair, dict(kind="p", w=4, l=1)),
    "mirror": (mirror, dict(kind="n", w=4, l=1, ratio=6)),
    "cascode": (cascode, dict(kind="n", w=4, l=1, devices=2, units=1)),
    "capacitor": (capacitor, dict(w=4, l=4, units=5)),
    "resistor": (resistor, dict(w=1.41, l=4, strips=3)),
    "sense_resistor": (sense_resistor, dict(w=0.35, l=26.35, strips=10, cap=7)),
    "unit_array": (unit_array, dict(kind="p", w=4, l=1, units=7)),
    "split_mirror": (split_mirror, dict(kind="n", w=4, l=1, ratio=6)),
}
NUMBERS = {
    "row": ["w", "l", "nf", "dummies"],
    "pair": ["w", "l", "dummies"],
    "mirror": ["w", "l", "ratio", "dummies"],
    "cascode": ["w", "l", "devices", "units", "dummies"],
    "capacitor": ["w", "l", "units", "columns"],
    "resistor": ["w", "l", "strips", "dummies"],
    "sense_resistor": ["w", "l", "strips", "cap", "dummies"],
    "unit_array": ["w", "l", "units", "dummies", "rows"],
    "split_mirror": ["w", "l", "ratio", "dummies"],
}
WORDS = {
    "row": ["kind"], "pair": ["kind", "style"], "mirror": ["kind"], "cascode": ["kind"],
    "capacitor": [], "resistor": ["connect"], "sense_resistor": [], "unit_array": ["kind"], "split_mirror": ["kind"],
}
NOT_NUMBERS = [True, False, "4", None, [4], float("nan"), float("inf"), 4j]
NOT_WORDS = [1, None, ["n"], True, "x"]
NOT_NAMES = [5, ["a"], True, "", "1cell", "a b", "a/b"]


def call(generator, **change):
    function, good = GENERATORS[generator]
    return function(**dict(good, **change))


def bad_cases():
    for generator, names in NUMBERS.items():
        for name in names:
            for value in NOT_NUMBERS:
                if (name, value) != ("columns", None):         # None asks for a square array
                    yield generator, name, value
    for generator, names in WORDS.items():
        for name in names:
            for value in NOT_WORDS:
                yield generator, name, value
    for generator in GENERATORS:
        for value in NOT_NAMES:
            yield generator, "name", value
        for value in ["nokit", None, ["sky130"]]:
            yield generator, "kit", value


@pytest.mark.parametrize("generator, name, value", list(bad_cases()))
def test_wrong_kind_of_value_is_refused_by_name(no_drawing, generator, name, value):
    with pytest.raises(ParameterError, match=f"^{name} = "):
        call(generator, **{name: value})


# (generator, parameter, value just inside, value just past), each worked out from the bounds of the
# library guide: at most 10000 of a count, and devices spanning at most 2000 um a side. A row of g gates of
# length L spans (g + 1) x 0.29 + g x L um of diffusion (0.29 um a contacted column); MiM plates stand 0.84 um
# apart (capm.2a), strips 0.21 um (poly.2).
BOUNDS = [
    # 2 + 2529 gates at L = 0.5 um span 0.79 x 2531 + 0.29 = 1999.78 um; one more finger, 2000.57 um
    ("row", dict(l=0.5), "nf", 2529, 2530),
    ("row", dict(l=0.5, nf=1), "nf", 1, MAX_COUNT + 1),
    # 1262 output units and the reference, 2528 gates and 2 dummies; ratio 1264 makes 2532 gates
    ("mirror", dict(l=0.5), "ratio", 1262, 1264),
    ("mirror", dict(l=0.5), "ratio", 2, 2 ** 40),
    # 4 x 632 + 2 = 2530 gates; 633 units make 2534
    ("cascode", dict(l=0.5), "units", 632, 633),
    ("cascode", dict(l=0.5), "devices", 1264, 1265),
    ("cascode", dict(), "devices", 2, 2 ** 40),
    # one row of 632 AB pairs is 2528 gates and 2 dummies; 633 pairs are 2534
    ("pair", dict(l=0.5), "pattern", ("AB" * 632,), ("AB" * 633,)),
    # stacked rows of W = 20 um: 100 span 2000 um of diffusion, 101 span 2020 um
    ("pair", dict(w=20), "pattern", ("AB",) * 100, ("AB",) * 101),
    # 100 x 100 plates of 2 um span 100 x 2.84 - 0.84 = 283.16 um, within the count of 10000
    ("capacitor", dict(w=2, l=2), "units", MAX_COUNT, MAX_COUNT + 1),
    ("capacitor", dict(w=2, l=2), "units", 1, 2 ** 40),
    # plates of 30 um: 64 across span 64 x 30.84 - 0.84 = 1972.92 um, 65 span 2003.76 um
    ("capacitor", dict(w=30, l=30, units=65), "columns", 64, 65),
    ("capacitor", dict(w=30, l=30, columns=1), "units", 64, 65),
    # a dummy ring adds a plate at each side: 62 columns and 2 dummies inside, 63 past
    ("capacitor", dict(w=30, l=30, units=63, dummy_ring=True), "columns", 62, 63),
    # 3569 strips of 0.35 um and 2 dummies span 3571 x 0.35 + 3570 x 0.21 = 1999.55 um; 3570 strips, 2000.11 um
    ("resistor", dict(w=0.35), "strips", 3569, 3570),
    ("resistor", dict(), "l", 2000, 2000.005),
    ("resistor", dict(), "l", 4, 1e6),
    # two sides of 1784 strips and 2 dummies span 3570 x 0.35 + 3569 x 0.21 = 1998.99 um; 1786 a side, 2001.23
    ("sense_resistor", dict(), "strips", 1784, 1786),
    ("sense_resistor", dict(), "l", 2000, 2000.005),
    # 1264 units and 2 dummies are 2530 gates; 1265 units are 2532
    ("unit_array", dict(l=0.5), "units", 1264, 1265),
    ("unit_array", dict(), "units", 1, 2 ** 40),
    # the rows share out the units, so there may be as many rows as units and no more
    ("unit_array", dict(units=7), "rows", 7, 8),
    ("unit_array", dict(units=7), "rows", 1, 0),
    ("split_mirror", dict(l=0.5), "ratio", 1264, 1265),
    ("split_mirror", dict(), "ratio", 1, 2 ** 40),
]


@pytest.mark.parametrize("generator, base, name, inside, past", BOUNDS,
                         ids=[f"{b[0]}-{b[2]}-{i}" for i, b in enumerate(BOUNDS)])
def test_bound_takes_the_value_inside_and_refuses_the_one_past(no_drawing, generator, base, name, inside, past):
    with pytest.raises(Drawn):
        call(generator, **dict(base, **{name: inside}))
    with pytest.raises(ParameterError, match=f"^{name} = "):
        call(generator, **dict(base, **{name: past}))


@pytest.mark.parametrize("diode", [1, None, "yes"])
def test_unit_array_diode_must_be_true_or_false(no_drawing, diode):
    with pytest.raises(ParameterError, match="^diode = "):
        call("unit_array", diode=diode)


@pytest.mark.parametrize("pattern", ["ABBA", [], ["AB", 4], ["ABC"], [""], 5, ("AB",) * (MAX_COUNT + 1),
                                     ("AB" * (MAX_COUNT // 2 + 1),)])
def test_pair_pattern_that_is_no_list_of_rows_is_refused(no_drawing, pattern):
    with pytest.raises(ParameterError, match="^pattern"):
        call("pair", pattern=pattern)


def test_ring_refuses_what_is_no_design_kind_or_net():
    design = Design(name="empty", libname="saktile")
    with pytest.raises(ParameterError, match="^design = "):
        ring("not a design", "p")
    for kind in ["x", None, ["p"], 1]:
        with pytest.raises(ParameterError, match="^kind = "):
            ring(design, kind)
    for net in [None, 3, "", "b b"]:
        with pytest.raises(ParameterError, match="^net = "):
            ring(design, "p", net=net)


# Refusals that come from the drawing name the parameter given too
@pytest.mark.parametrize("generator, change, start", [
    # one finger 30 um wide lies beyond LU.2's 15 um from the ring's bars
    ("row", dict(w=30, nf=1), "w = 30 um puts diffusion 15.482 um from the nearest tap"),
    ("pair", dict(w=30), "w = 30 um puts diffusion"),
    ("unit_array", dict(w=30, units=1), "w = 30 um puts diffusion"),
    ("split_mirror", dict(w=30), "w = 30 um puts diffusion"),
    # a row of one unit is too short for the met3 joins of three nets
    ("pair", dict(pattern=("A", "B")), "pattern = ('A', 'B') leaves a track of ga too short"),
    ("unit_array", dict(units=2, rows=2), "rows = 2 leaves a track of g too short"),
])
def test_refusal_while_drawing_names_the_parameter_given(generator, change, start):
    with pytest.raises(ParameterError, match=f"^{re.escape(start)}"):
        call(generator, **change)


@pytest.mark.parametrize("generator, change, start", [
    ("row", dict(dummies=2000), "dummies = 2000 makes a row of 4004 fingers"),
    ("mirror", dict(dummies=2000), "dummies = 2000 makes"),
    ("resistor", dict(dummies=3000), "dummies = 3000 makes 6003 strips"),
    ("sense_resistor", dict(dummies=3000), "dummies = 3000 makes 6020 strips"),
    ("unit_array", dict(w=20, units=101, rows=101), "rows = 101 makes 101 rows"),
])
def test_span_is_laid_to_the_parameter_that_sets_it(no_drawing, generator, change, start):
    with pytest.raises(ParameterError, match=f"^{re.escape(start)}"):
        call(generator, **change)


def test_good_calls_draw():
    """The good call of each generator above draws; the refusals are not of the call itself."""
    for function, good in GENERATORS.values():
        design, circuit, report = function(**good)
        assert report["area_um2"] > 0
