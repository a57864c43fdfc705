import math
import re

import pytest

from saktile.sizing import design as sizing, limits, lookup, model, sweep

from conftest import simulate

NFET, PFET = sizing.NFET, sizing.PFET


@pytest.fixture(scope="session")
def sized():
    return sizing.size()


# LOOK-UP AGAINST NGSPICE: L on the grid, VGS, VDS and VSB each between two grid points

@pytest.mark.parametrize("process", ["tt", "sf"])
@pytest.mark.parametrize("device", [NFET, PFET])
def test_lookup_agrees_with_ngspice_between_grid_points(tmp_path, device, process):
    l, vgs, vds, vsb = 1, 1.025, 1.25, 0.2
    sign = 1 if device == NFET else -1
    figures = simulate(tmp_path, process, "typ", [
        ".temp 27", f"XM1 d g 0 b sky130_fd_pr__{device} W=4 L={l}",
        f"Vd d 0 {sign * vds}", f"Vg g 0 dc {sign * vgs} ac 1", f"Vb b 0 {-sign * vsb}",
        ".control", "op", f"let id_ua = @m.xm1.msky130_fd_pr__{device}[id] * 1e6",
        f"let gm_us = @m.xm1.msky130_fd_pr__{device}[gm] * 1e6", "print id_ua gm_us",
        "ac lin 1 1meg 1meg", "let cgg_ff = abs(imag(i(vg))) / (2 * pi * 1e6) * 1e15", "print cgg_ff", ".endc"])
    for key in ("id_ua", "gm_us", "cgg_ff"):
        assert key in figures, f"the deck printed no {key}"

    table = lookup.table(device, process, 27).at(l, vgs, vds, vsb)
    assert table["id_ua_um"] * 4 == pytest.approx(figures["id_ua"], rel=0.02)
    assert table["gm_id"] * table["id_ua_um"] * 4 == pytest.approx(figures["gm_us"], rel=0.02)
    # the gate capacitance against the gate's AC current, overlaps included
    assert table["cgg_ff_um"] * 4 == pytest.approx(figures["cgg_ff"], rel=0.02)


def test_vgs_for_inverts_the_current():
    table = lookup.table(NFET, "tt", 27)
    vgs = table.vgs_for(2, 0.625, 0.8, 0.3)
    assert table.at(2, vgs, 0.8, 0.3)["id_ua_um"] == pytest.approx(0.625, rel=1e-6)


def test_diode_sits_at_vds_equal_vgs():
    table = lookup.table(PFET, "ss", -40)
    vgs = model.diode_vgs(table, 2, 0.625)
    assert table.at(2, vgs, vgs)["id_ua_um"] == pytest.approx(0.625, rel=1e-6)
    assert vgs != pytest.approx(table.vgs_for(2, 0.625, 3.3), abs=1e-3)


# REFUSALS

@pytest.mark.parametrize("l, vgs, vds, vsb, text", [
    (1, 2.55, 1.0, 0.0, "VGS 2.55"),
    (1, 0.45, 1.0, 0.0, "VGS 0.45"),
    (1, 1.0, 0.1, 0.0, "VDS 0.1"),
    (1, 1.0, 3.4, 0.0, "VDS 3.4"),
    (1, 1.0, 1.0, 1.3, "VSB 1.3"),
    (1, 1.0, 1.0, -0.1, "VSB -0.1"),
    (1.5, 1.0, 1.0, 0.0, "L = 1.5 um"),
    (1, 2.48, 1.0, 1.0, "beyond its"),
    (1, 0.52, 1.0, 0.2, "beyond its"),
])
def test_point_outside_the_tables_is_refused(l, vgs, vds, vsb, text):
    with pytest.raises(lookup.OutsideTable, match=re.escape(text)):
        lookup.table(NFET, "tt", 27).at(l, vgs, vds, vsb)


def test_current_beyond_the_table_has_no_vgs():
    with pytest.raises(lookup.OutsideTable, match="beyond the table's VGS"):
        lookup.table(NFET, "tt", 27).vgs_for(1, 1e4, 1.0)


@pytest.mark.parametrize("call", [
    lambda: lookup.table(NFET, "nokit", 27),
    lambda: sweep.section(sweep.kit_folder(), "nokit"),
    lambda: model.operating_point(sizing.size(), model.Corner("nokit", "nokit", 27, 3.3)),
])
def test_process_nokit_is_refused(call):
    with pytest.raises(ValueError, match="nokit"):
        call()


def test_temperature_off_the_tables_is_refused():
    with pytest.raises(lookup.OutsideTable, match="0 C"):
        lookup.table(NFET, "tt", 0)


# BROKEN TABLES: each is a copy of a committed table, spoiled

def spoiled(tmp_path, how):
    source = lookup.DATA / sweep.table_name(NFET, "tt", 27)
    lines = source.read_text().splitlines()
    if how == "truncated":
        lines = lines[:-100]
    elif how == "cut line":
        lines[-1] = lines[-1].rsplit("\t", 3)[0]
    elif how == "nan":
        fields = lines[500].split("\t")
        fields[5] = "nan"
        lines[500] = "\t".join(fields)
    elif how == "header":
        lines[2] = lines[2].replace("gm_id", "gm_over_id")
    elif how == "generator":
        lines = lines[1:]
    elif how == "off grid":
        fields = lines[500].split("\t")
        fields[3] = "9.9"
        lines[500] = "\t".join(fields)
    elif how == "text":
        fields = lines[500].split("\t")
        fields[4] = "many"
        lines[500] = "\t".join(fields)
    path = tmp_path / source.name
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("how, text", [
    ("truncated", "rows where the grid has"), ("cut line", "fields where 13 are due"),
    ("nan", "not a number"), ("header", "header"), ("generator", "generator line"),
    ("off grid", "not on the sweep's grid"), ("text", "could not convert"),
])
def test_broken_table_fails_with_a_clear_error(tmp_path, how, text):
    with pytest.raises(lookup.TableError, match=text):
        lookup.Table(spoiled(tmp_path, how))


def test_missing_table_fails_with_a_clear_error(tmp_path):
    with pytest.raises(lookup.TableError, match="is missing; make lookup writes it"):
        lookup.table(NFET, "tt", 27, folder=tmp_path)


@pytest.mark.parametrize("how, text", [("missing", "is missing"), ("row dropped", "does not hold every"),
                                       ("negative", "not a positive number"), ("nan", "not a positive number")])
def test_broken_passives_table_fails(tmp_path, how, text):
    lines = (lookup.DATA / "passives.tsv").read_text().splitlines()
    if how == "row dropped":
        del lines[5]
    elif how == "negative":
        fields = lines[3].split("\t")
        fields[4] = "-" + fields[4]
        lines[3] = "\t".join(fields)
    elif how == "nan":
        fields = lines[3].split("\t")
        fields[4] = "nan"
        lines[3] = "\t".join(fields)
    if how != "missing":
        (tmp_path / "passives.tsv").write_text("\n".join(lines) + "\n")
    with pytest.raises(lookup.TableError, match=text):
        lookup.Passives(tmp_path / "passives.tsv")


def test_passives_agree_with_the_kit_figures_of_the_design_notes():
    passives = lookup.passives()
    square, ends = passives.strips["tt", "typ", 27, 0.35]
    assert square == pytest.approx(348, rel=0.01)
    assert ends == pytest.approx(960, rel=0.01)
    # 2.00 fF/um2 and 0.15 fF/um, 206.05 fF for a 10 um square
    assert passives.mim_ff(10, 10, "tt", "typ", 27) == pytest.approx(206.05, rel=0.005)
    # the low corner reads low and the high one high
    assert passives.strip_ohm(0.35, 10, "tt", "low", 27) < passives.strip_ohm(0.35, 10, "tt", "typ", 27) < \
        passives.strip_ohm(0.35, 10, "tt", "high", 27)


# THE SWEEP'S OWN INPUTS

def test_sweep_refuses_a_cut_short_sweep_file(tmp_path):
    vgs = sweep.vgs_grid()
    columns = 1 + len(sweep.L_UM) * len(sweep.FIGURES)
    for i in range(len(sweep.VSB_V)):
        for j in range(len(sweep.VDS_V)):
            rows = [" ".join(["1e-6"] * columns) for _ in vgs[:-1 if (i, j) == (0, 0) else None]]
            (tmp_path / f"sweep_{i}_{j}.txt").write_text("header\n" + "\n".join(rows) + "\n")
    with pytest.raises(RuntimeError, match="sweep_0_0.txt holds"):
        sweep.mos_rows(tmp_path)


def test_sweep_fails_on_an_ngspice_error(tmp_path):
    deck = "* broken\n.include \"models.lib\"\nXM1 d g 0 0 no_such_device W=4 L=1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="ngspice failed"):
        sweep.run(tmp_path / "run", deck, "* no models\n")


def test_sweep_passives_need_every_figure():
    with pytest.raises(RuntimeError, match="printed no r_0p35_10"):
        sweep.passive_rows("c_5 = 1e-13\nc_20 = 1e-12\n", "tt", "typ", 27)


# SIZED DESIGN AGAINST A SECOND SIMULATION: the threshold reference with its start-up, and the stage 1 tail
# copying it, at the crossing where the supply current peaks and at ss, where the strips take another poly CD

def instances(mos, name, drain, gate, source, body):
    return [f"X{name}_{i} {drain} {gate} {source} {body} sky130_fd_pr__{mos.device} W={mos.w:g} L={mos.l:g}"
            for i in range(mos.units * mos.fingers)]


def strips(item, name, a, b):
    nodes = [a] + [f"{name}_{i}" for i in range(1, item.strips)] + [b]
    return [f"X{name}_{i} {nodes[i]} {nodes[i + 1]} vss sky130_fd_pr__res_high_po_0p35 l={item.l:g}"
            for i in range(item.strips)]


@pytest.mark.parametrize("corner", [limits.SUPPLY_CROSSING, model.Corner("ss_cold_3v0", "ss", -40, 3.0)], ids=str)
def test_reference_and_tail_currents_agree_with_ngspice(tmp_path, sized, corner):
    point = model.operating_point(sized, corner)
    m, s = sized.mos, sized.strips
    assert s["r_ref"].w == 0.35 and s["r_su"].w == 0.35
    lines = [f".temp {corner.temp}", f"Vdd vdd 0 {corner.vdd}", "Vss vss 0 0", "Vr rtop rbody 0",
             f"Vtail tail 0 {point['nodes']['tail']}"]
    lines += instances(m["mn_ref"], "ref", "refd", "rtop", "vss", "vss")
    lines += instances(m["mn_fol"], "fol", "pbias", "refd", "rtop", "vss")
    lines += instances(m["mp_ref"], "pref", "pbias", "pbias", "vdd", "vdd")
    lines += instances(m["mp_core"], "core", "refd", "pbias", "vdd", "vdd")
    lines += instances(m["mp_su_inject"], "inject", "refd", "su", "vdd", "vdd")
    lines += instances(m["mp_su_sense"], "sense", "su", "pbias", "vdd", "vdd")
    lines += instances(m["mp_tail"], "tail", "tail", "pbias", "vdd", "vdd")
    lines += strips(s["r_ref"], "rref", "rbody", "vss") + strips(s["r_su"], "rsu", "su", "vss")
    lines += [".control", "op", "let reference_ua = i(vr) * 1e6", "let tail_ua = i(vtail) * 1e6",
              "let pbias_v = v(pbias)", "let su_v = v(su)", "print reference_ua tail_ua pbias_v su_v", ".endc"]
    figures = simulate(tmp_path, corner.process, corner.passives, lines)

    assert figures["reference_ua"] == pytest.approx(point["branches"]["reference"], rel=0.01)
    assert figures["tail_ua"] == pytest.approx(point["branches"]["stage 1 tail"], rel=0.01)
    assert figures["pbias_v"] == pytest.approx(point["nodes"]["pbias"], abs=0.01)
    assert figures["su_v"] > corner.vdd - 0.1, "the start-up is still on"


# THE ASSERTIONS, each just past its limit and just inside

@pytest.mark.parametrize("check, met", [
    (limits.supply(0.9001), False), (limits.supply(0.8999), True),
    (limits.bandwidth(19.99, 20), False), (limits.bandwidth(20.01, 20), True),
    (limits.headroom({("sf", "mp_tail"): 0.0999}), False), (limits.headroom({("sf", "mp_tail"): 0.1001}), True),
    (limits.stage2_length({"mn_rep": 0.995, "mn_out": 1.0}), False),
    (limits.stage2_length({"mn_rep": 1.0, "mn_out": 1.0}), True),
    (limits.stage2_current({"tt_cold_3v6": 0.1001}), False), (limits.stage2_current({"tt_cold_3v6": -0.1001}), False),
    (limits.stage2_current({"tt_cold_3v6": 0.0999}), True),
    (limits.branch({"ff_hot_3v6": 1.1999}), False), (limits.branch({"ff_hot_3v6": 1.2001}), True),
    (limits.cmfb2_tail(3), False), (limits.cmfb2_tail(4), True),
])
def test_assertion_against_its_limit(check, met):
    assert check.met is met
    assert ("met" if met else "FAILED") in str(check)


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_worst_pickers_in_either_order(values):
    assert limits.greatest(values) == ("b", 2.0)
    assert limits.least(values) == ("a", 1.0)


@pytest.mark.parametrize("margins", [{("sf", "mp_tail"): 0.3, ("fs", "mn_sink"): 0.05},
                                     {("fs", "mn_sink"): 0.05, ("sf", "mp_tail"): 0.3}])
def test_headroom_takes_the_least_in_either_order(margins):
    check = limits.headroom(margins)
    assert check.value == 0.05 and "mn_sink, fs" in check.where and not check.met


@pytest.mark.parametrize("errors", [{"a": 0.02, "b": -0.12}, {"b": -0.12, "a": 0.02}])
def test_stage2_current_takes_the_greatest_error_of_either_sign(errors):
    check = limits.stage2_current(errors)
    assert check.value == pytest.approx(12) and "at b" in check.where and not check.met


@pytest.mark.parametrize("ratios", [{"tt": 1.3, "ff_hot_3v6": 1.19}, {"ff_hot_3v6": 1.19, "tt": 1.3}])
def test_branch_takes_the_least_in_either_order(ratios):
    check = limits.branch(ratios)
    assert check.value == 1.19 and "ff_hot_3v6" in check.where and not check.met


def test_pickers_refuse_an_empty_set():
    with pytest.raises(ValueError):
        limits.least({})
    with pytest.raises(ValueError):
        limits.greatest({})


def test_limits_file_without_corners_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "analog"\n')
    with pytest.raises(ValueError, match="names no corner"):
        limits.signoff_corners(tmp_path / "limits.toml")
    with pytest.raises(ValueError, match="no row unity_gain_bandwidth"):
        limits.spec_min("unity_gain_bandwidth", tmp_path / "limits.toml")


# THE SIZED DESIGN

def test_replica_and_output_of_half_a_micron_miss_the_stage2_bound():
    """Finding 7 of the design review: at L = 0.5 um the output current runs 30 to 44% above the replica's."""
    short = sizing.size({"l_out_um": 0.5})
    point = model.operating_point(short, model.Corner("tt_cold_3v6", "tt", -40, 3.6))
    assert not limits.stage2_current({"tt_cold_3v6": model.stage2_error(short, point)}).met
    assert not limits.stage2_length({"mn_rep": short.mos["mn_rep"].l, "mn_out": short.mos["mn_out"].l}).met


def test_sized_stage2_tail_and_lengths(sized):
    assert limits.cmfb2_tail(sized.mos["mn_cm2_tail"].units).met
    assert sized.mos["mn_rep"].l >= 1 and sized.mos["mn_out"].l >= 1
    assert sized.mos["mp_in"].units * sized.mos["mp_in"].fingers == 96


def test_supply_is_the_sum_of_the_branches_from_vdd(sized):
    point = model.operating_point(sized, model.Corner("tt", "tt", 27, 3.3))
    b = point["branches"]
    hand = (b["reference"] + b["reference feed"] + b["start-up"] + b["NMOS bias leg"] + b["NMOS cascode leg"]
            + b["PMOS cascode leg"] + b["replica"] + b["stage 1 tail"] + 2 * b["folded branch, a side"]
            + b["stage 1 loop tails"] + 2 * b["stage 2, a side"] + b["stage 2 loop tail"])
    assert b["supply"] == pytest.approx(hand, rel=1e-9)


def test_units_must_be_whole():
    with pytest.raises(sizing.SizingError, match="whole number"):
        sizing.units_for(12.5, 5)
    with pytest.raises(sizing.SizingError, match="whole number"):
        sizing.units_for(2, 5)


def test_solve_needs_a_change_of_sign():
    with pytest.raises(ValueError, match="no change of sign"):
        lookup.solve(lambda x: x * x + 1, -1, 1)
    assert lookup.solve(lambda x: x - math.pi, 0, 10) == pytest.approx(math.pi, abs=1e-6)
