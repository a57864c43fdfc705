import re

import pytest

from saktile.primitives.capacitor import capacitor, sites
from saktile.primitives.resistor import chain_heads, resistor
from saktile.primitives.sense import sense_resistor
from saktile.tech import templates
from saktile.tech.templates import ParameterError

from conftest import ROOT, ngspice, signoff_extract, tt_library

# The benches run on Magic's extraction of the built GDS, with the kit's combined tt models that signoff simulates
BENCHES = ROOT / "benches" / "primitives"
CASES = ROOT / "tests" / "cases" / "passives"
CELLS = {"cc_array": "top bot", "rz_array": "r0 r1 b", "cm_sense_resistor": "outp outn cm b"}

# HAND FIGURES from the drawn geometry: plate area and perimeter for a MiM, squares and ends for a strip.
# cap_mim_m3_1 is 2.00 fF/um2 over its plate grown by 0.15 um, which is 0.15 fF/um of perimeter
# and gives the 2.06 fF/um2 measured here for a 10 um square. A strip's figures are fitted below from the kit.
MIM_AREA_FF = 2.00
MIM_PERIMETER_FF = 0.15
TOLERANCE = 0.05            # a missing unit of twelve is 8%, and a factor of two is 50%


def mim_ff(w, l):
    return MIM_AREA_FF * w * l + MIM_PERIMETER_FF * 2 * (w + l)


def strip_ohm(strip, w, l):
    return strip["ends"] + strip["square"] * l / w


def agrees(value, hand, tolerance=TOLERANCE):
    return abs(value / hand - 1) <= tolerance


# SIMULATION

@pytest.fixture(scope="session")
def combined(tmp_path_factory):
    """The kit's combined models, which signoff simulates. Its res_high_po_0p35 is the scalable res_high_po at
    w = 0.35 um, not the legacy subcircuit of the ngspice folder, and reads 8 to 10% lower for strips of 10 to 40 um."""
    return tt_library(tmp_path_factory.mktemp("combined"), "combined")


@pytest.fixture(scope="session")
def extracted(built, tmp_path_factory):
    """Magic's extraction of the passive cells as built, through signoff extract."""
    out, _ = built
    cells = {cell: {"ports": ports} for cell, ports in CELLS.items()}
    return signoff_extract(out, cells, tmp_path_factory.mktemp("extracted"))


@pytest.fixture(scope="session")
def bench(combined, tmp_path_factory):
    runs = {}

    def run(name, *netlists):
        key = (name, netlists)
        if key not in runs:
            title, body = (BENCHES / f"{name}.sp").read_text().split("\n", 1)
            includes = "".join(f'.include "{n}"\n' for n in netlists)
            deck = f'{title}\n.lib "{combined / "tt.lib"}" tt\n{includes}{body}'
            runs[key] = ngspice(combined, tmp_path_factory.mktemp(name), f"{name}.sp", deck)
        return runs[key]

    return run


@pytest.fixture(scope="session")
def strip(combined, tmp_path_factory):
    """Ohms a square of body and ohms of the two ends of a res_high_po_0p35 strip, fitted from two lengths."""
    deck = f"""* two res_high_po_0p35 strips, no DC across them
.lib "{combined / 'tt.lib'}" tt
X10 a 0 0 sky130_fd_pr__res_high_po_0p35 l=10
X40 b 0 0 sky130_fd_pr__res_high_po_0p35 l=40
Va a 0 dc 0 ac 1
Vb b 0 dc 0 ac 1
.control
ac lin 1 1k 1k
let r10 = real(-1 / i(va))
let r40 = real(-1 / i(vb))
print r10 r40
.endc
.end
"""
    status, log, figures = ngspice(combined, tmp_path_factory.mktemp("strip"), "strip.sp", deck)
    assert status == 0, log
    per_um = (figures["r40"] - figures["r10"]) / 30
    return {"square": per_um * 0.35, "ends": figures["r10"] - 10 * per_um}


# HAND FIGURES OF THE KIT

def test_hand_mim_figure_is_the_measured_2p06_for_a_10_um_square(bench, combined, tmp_path):
    assert mim_ff(10, 10) / 100 == pytest.approx(2.06, abs=0.001)
    deck = f"""* one 10 um MiM unit of the kit
.lib "{combined / 'tt.lib'}" tt
X1 top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
V1 top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let unit_ff = -imag(i(v1)) / (2 * pi * 1e6) * 1e15
print unit_ff
.endc
.end
"""
    status, log, figures = ngspice(combined, tmp_path, "unit.sp", deck)
    assert status == 0, log
    assert figures["unit_ff"] == pytest.approx(mim_ff(10, 10), rel=0.005)


def test_strip_figures_are_those_of_the_design_notes(strip):
    # design notes, Passive arrays: 348 Ohm a square of body and 0.96 kOhm for both ends, at tt and 27 C
    assert strip["square"] == pytest.approx(348, rel=0.01)
    assert strip["ends"] == pytest.approx(963, rel=0.01)


# EXTRACTED VALUES AGAINST THE HAND FIGURES

def test_cc_array_against_twelve_units(bench, extracted):
    status, log, figures = bench("capacitor", extracted / "cc_array.spice")
    assert status == 0, log
    assert agrees(figures["cc_pf"], 12 * mim_ff(10, 10) / 1000), figures


def test_rz_array_against_four_strips_in_parallel(bench, extracted, strip):
    status, log, figures = bench("resistor", extracted / "rz_array.spice", extracted / "cm_sense_resistor.spice")
    assert status == 0, log
    assert agrees(figures["rz_kohm"], strip_ohm(strip, 0.35, 7.07) / 4 / 1000), figures


@pytest.mark.parametrize("side", ["outp", "outn"])
def test_sense_resistor_against_ten_strips_and_one_unit_a_side(bench, extracted, strip, side):
    status, log, figures = bench("resistor", extracted / "rz_array.spice", extracted / "cm_sense_resistor.spice")
    assert status == 0, log
    assert agrees(figures[f"sense_{side}_kohm"], 10 * strip_ohm(strip, 0.35, 29.185) / 1000), figures
    assert agrees(figures[f"lead_{side}_pf"], mim_ff(7, 7) / 1000), figures


# The architecture gives 358 Ohm a square for res_high_po_0p35 with its ends lumped in. That holds for the sense
# strips, 29 um long, but not for Rz's 7 um strips, where the ends are a larger share.
@pytest.mark.parametrize("figure, squares", [
    pytest.param("rz_kohm", 7.07 / 0.35 / 4, id="rz_array", marks=pytest.mark.xfail(
        strict=True, reason="miss: 358 Ohm a square with the ends lumped in reads Rz's short strips 9.6% low")),
    pytest.param("sense_outp_kohm", 10 * 29.185 / 0.35, id="cm_sense_resistor"),
])
def test_strips_against_the_architectures_lumped_figure(bench, extracted, figure, squares):
    status, log, figures = bench("resistor", extracted / "rz_array.spice", extracted / "cm_sense_resistor.spice")
    assert status == 0, log
    assert agrees(figures[figure], 0.358 * squares), figures


# WRONG CELLS: hand-written netlists with one unit or strip missing, or half the strips, are caught

def test_a_cc_array_missing_one_unit_is_caught(bench):
    status, log, figures = bench("capacitor", CASES / "cc_array_11_units.spice")
    assert status == 0, log
    assert figures["cc_pf"] == pytest.approx(11 * mim_ff(10, 10) / 1000, rel=0.01)
    assert not agrees(figures["cc_pf"], 12 * mim_ff(10, 10) / 1000)


def test_an_rz_array_of_half_its_strips_is_caught(bench, strip, extracted):
    status, log, figures = bench("resistor", CASES / "rz_array_2_strips.spice", extracted / "cm_sense_resistor.spice")
    assert status == 0, log
    assert figures["rz_kohm"] == pytest.approx(2 * strip_ohm(strip, 0.35, 7.07) / 4 / 1000, rel=0.01)
    assert not agrees(figures["rz_kohm"], strip_ohm(strip, 0.35, 7.07) / 4 / 1000)


def test_a_sense_side_missing_one_strip_is_caught_on_that_side_only(bench, strip, extracted):
    status, log, figures = bench("resistor", extracted / "rz_array.spice", CASES / "cm_sense_9_strips_outn.spice")
    assert status == 0, log
    hand = 10 * strip_ohm(strip, 0.35, 29.185) / 1000
    assert agrees(figures["sense_outp_kohm"], hand)
    assert not agrees(figures["sense_outn_kohm"], hand)
    assert figures["sense_outn_kohm"] == pytest.approx(0.9 * hand, rel=0.01)


@pytest.mark.parametrize("name, netlist, cell", [
    ("capacitor", "rz_array", "cc_array"),
    ("resistor", "cc_array", "rz_array"),
])
def test_a_bench_fails_on_a_netlist_without_its_cell(bench, extracted, name, netlist, cell):
    status, log, figures = bench(name, extracted / f"{netlist}.spice")
    assert status != 0
    assert re.search(rf"(?i)unknown subckt: .* {cell}", log), log
    assert not figures


@pytest.mark.parametrize("value, hand, ok", [
    (1.0499, 1, True), (1.0501, 1, False), (0.9501, 1, True), (0.9499, 1, False), (2, 1, False), (1, 2, False),
])
def test_agreement_holds_to_five_percent_either_way(value, hand, ok):
    assert agrees(value, hand) is ok


# GENERATOR REFUSALS

@pytest.mark.parametrize("call, message", [
    (lambda: capacitor(10, 10, 0), "units = 0"),
    (lambda: capacitor(10, 10, "12"), "units = '12'"),
    (lambda: capacitor(10, 10, 2.5), "units = 2.5"),
    (lambda: capacitor(1.5, 10, 4), "w = 1.5 um is outside"),
    (lambda: capacitor(10, 31, 4), "l = 31 um is outside"),
    (lambda: capacitor("ten", 10, 4), "w = 'ten' is not a number"),
    (lambda: capacitor(10, 10, 4, dummy_ring="yes"), "dummy_ring = 'yes'"),
    (lambda: capacitor(10, 10, 4, columns=0), "columns = 0"),
    (lambda: capacitor(10, 10, 4, kit="nokit"), "kit = 'nokit'"),
    (lambda: resistor(0.5, 10, 4), "w = 0.5 um is not a width that the kit models"),
    (lambda: resistor(0.35, 0.4, 4), "l = 0.4 um is under"),
    (lambda: resistor(0.35, 0.505, 4), "l = 0.505 um is under the least 0.51 um"),
    (lambda: resistor(0.35, 10, 0), "strips = 0"),
    (lambda: resistor(0.35, 10, 4, connect="ladder"), "connect = 'ladder'"),
    (lambda: resistor(0.35, 10, 4, dummies=0), "dummies = 0"),
    (lambda: resistor(0.35, 10.001, 4), "off the 5 nm grid"),
])
def test_generators_refuse_bad_requests(call, message):
    with pytest.raises(ParameterError, match=re.escape(message)):
        call()


@pytest.mark.parametrize("change, start", [
    (dict(w=0.5), "w = 0.5 um is not a width"),
    (dict(w=-0.35), "w = -0.35 um"),
    (dict(l=0.505), "l = 0.505 um is under"),
    (dict(l=10.001), "l = 10.001 um is off the 5 nm grid"),
    (dict(strips=0), "strips = 0 must be"),
    (dict(strips=3), "strips = 3 a side must be even"),
    (dict(strips=1786), "strips = 1786 makes"),
    (dict(cap=-1), "cap = -1 um is outside the kit's MiM range"),
    (dict(cap=0), "cap = 0 um is outside"),
    (dict(cap=1.995), "cap = 1.995 um is outside"),
    (dict(cap=30.005), "cap = 30.005 um is outside"),
    (dict(cap=7.001), "cap = 7.001 um is off the 5 nm grid"),
    (dict(cap="7"), "cap = '7' is not a number"),
    (dict(dummies=0), "dummies = 0 must be"),
    (dict(dummies=3000), "dummies = 3000 makes 6008 strips side by side"),
    (dict(name="1cell"), "name = '1cell' must be"),
    (dict(kit="nokit"), "kit = 'nokit' is not supported"),
])
def test_sense_resistor_refusal_starts_with_the_parameter_given(change, start):
    good = dict(w=0.35, l=10, strips=4, cap=7)
    with pytest.raises(ParameterError, match=f"^{re.escape(start)}"):
        sense_resistor(**dict(good, **change))


# DRAWING AND DESCRIPTION

@pytest.mark.parametrize("strips", [2, 4])
@pytest.mark.parametrize("cap", [7, 30])
def test_the_lead_capacitors_seat_the_cm_landing_whatever_their_size_and_the_strips(strips, cap):
    # the plates face each other across the landing, whatever the spacing of the taps above them
    design, circuit, report = sense_resistor(0.35, 10, strips, cap)
    assert sorted(p.nodes for p in circuit.passives if p.model == templates.CAP_MODEL) == [["cm", "outn"],
                                                                                             ["cm", "outp"]]
    # two plates, capm.11 from the landing on each side, and a pin strip and the plate's margin outside each
    assert report["width_um"] >= 2 * cap + 2 * 1.34 + 0.38 + 2 * (1.0 + 0.14)

def test_the_least_strip_is_drawn():
    _, circuit, _ = resistor(0.35, 0.51, 1)
    assert [p.l for p in circuit.passives if not p.dummy] == [0.51]


def test_a_cut_array_draws_a_quarter_of_the_units():
    _, full, _ = capacitor(10, 10, 12, columns=4)
    _, quarter, report = capacitor(10, 10, 3, columns=4)
    assert len([p for p in full.passives if not p.dummy]) == 12
    assert len([p for p in quarter.passives if not p.dummy]) == 3
    assert report["device_area_um2"] == pytest.approx(300)


def test_dummy_ring_fills_the_last_row_and_surrounds_the_units():
    grid = sites(5, 3, dummy_ring=True)
    assert len(grid) == 5 * 4 and sum(grid.values()) == 5
    assert all(not grid[(c, r)] for c in range(5) for r in (0, 3))
    assert not grid[(3, 2)] and grid[(1, 2)] and grid[(2, 2)]
    _, circuit, _ = capacitor(4, 4, 5, columns=3, dummy_ring=True)
    for p in circuit.passives:
        assert p.nodes == (["bot", "bot"] if p.dummy else ["top", "bot"]), "a MiM's top plate comes first"


def test_series_strips_turn_at_alternate_ends():
    assert chain_heads(["a", "x1", "x2", "b"]) == [("a", "x1"), ("x2", "x1"), ("x2", "b")]
    _, circuit, _ = resistor(0.35, 5, 3, connect="series", dummies=2)
    live = [p for p in circuit.passives if not p.dummy]
    assert [p.nodes for p in live] == [["r0", "x1", "b"], ["x1", "x2", "b"], ["x2", "r1", "b"]]
    assert [p.dummy for p in circuit.passives] == [True, True, False, False, False, True, True]
    assert all(p.nodes == ["b"] * 3 for p in circuit.passives if p.dummy)


def test_sense_resistor_splits_at_cm_with_a_lead_capacitor_across_each_side():
    _, circuit, _ = sense_resistor(0.35, 10, 8, 4)
    strips = [p for p in circuit.passives if p.model.endswith("0p35") and not p.dummy]
    chain = [p.nodes[:2] for p in strips]
    assert len(chain) == 16
    assert chain[0][0] == "outp" and chain[7][1] == "cm" and chain[8][0] == "cm" and chain[-1][1] == "outn"
    caps = [p for p in circuit.passives if p.model.endswith("cap_mim_m3_1")]
    assert sorted(p.nodes for p in caps) == [["cm", "outn"], ["cm", "outp"]]


def test_cc_array_area_by_hand(built):
    # four 10 um units across and three up, 0.84 um apart (capm.2a), the plate 0.14 um past them (capm.3),
    # and the 1 um pin strip on the left
    _, reports = built
    report = reports["cc_array"]
    assert report["width_um"] == pytest.approx(4 * 10 + 3 * 0.84 + 2 * 0.14 + 1.0, abs=1e-3)
    assert report["height_um"] == pytest.approx(3 * 10 + 2 * 0.84 + 2 * 0.14, abs=1e-3)
    assert report["device_area_um2"] == pytest.approx(1200)
    assert report["gate_area_um2"] == 0


def test_strip_cells_count_the_live_bodies_alone(built):
    _, reports = built
    assert reports["rz_array"]["device_area_um2"] == pytest.approx(4 * 0.35 * 7.07)
    assert reports["cm_sense_resistor"]["device_area_um2"] == pytest.approx(20 * 0.35 * 29.185 + 2 * 49)
    assert reports["rz_array"]["device_share"] == pytest.approx(
        reports["rz_array"]["device_area_um2"] / reports["rz_array"]["area_um2"], abs=1e-4)
