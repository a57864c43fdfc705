import pytest

from conftest import ROOT
from saktile import stitch
from saktile.stitch import StitchError

CASES = ROOT / "tests" / "cases" / "stitch"


def schematic():
    return (CASES / "schematic.spice").read_text()


def extracted(*names):
    return {name: ((CASES / f"{name}.spice").read_text(), f"{name}.spice") for name in names}


# STITCH

def test_each_named_sub_cell_is_replaced_and_the_rest_kept():
    text = stitch.stitch(schematic(), extracted("inner"), "title")
    assert text.startswith("* title\n")
    assert "Rw1 a a__t1 12.5" in text                  # the extracted body
    assert "Xm1 a b s s helper" not in text            # the schematic's body is gone
    assert ".subckt helper d g s b" in text            # another subcircuit stays
    assert "Xi p q vss inner" in text                  # the top still places it


def test_a_sub_cell_that_the_schematic_lacks_fails():
    with pytest.raises(StitchError, match="no .subckt other"):
        stitch.stitch(schematic(), {"other": (".subckt other a\n.ends other\n", "other.spice")}, "title")


def test_a_missing_extracted_file_fails(tmp_path, capsys):
    (tmp_path / "schematic.spice").write_text(schematic())
    code = stitch.main(["--schematic", str(tmp_path / "schematic.spice"), "--extracted", str(tmp_path),
                        "--cells", "inner", "--out", str(tmp_path / "out.spice")])
    assert code == 1
    assert "no extracted netlist of sub-cell inner" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("case, message", [
    ("inner_ports_swapped", "ports a vss b, the schematic a b vss"),
    ("inner_no_ends", "has no .ends"),
    ("inner_bad_value", "'12.5x!' is not a value"),
    ("inner_unknown_element", "an element that the stitch does not know"),
    ("inner_two_subckts", "not the one inner"),
])
def test_an_extracted_netlist_that_does_not_fit_fails(case, message):
    text = (CASES / f"{case}.spice").read_text()
    with pytest.raises(StitchError, match=message.replace("(", r"\(").replace(".", r"\.")):
        stitch.stitch(schematic(), {"inner": (text, case)}, "title")


# SHORTED NETS

def test_a_shorted_net_loses_its_resistors_and_joins_its_pieces():
    text, dropped = stitch.short_nets((CASES / "inner.spice").read_text(), {"a"})
    assert dropped == 2
    assert "Rw1" not in text and "Rw2" not in text
    assert "Rw3 b b__t1 40" in text                    # another net keeps its resistance
    assert "X0 a b__t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1" in text
    assert "C1 a vss 2e-15" in text
    assert "C2" not in text                            # between two pieces of the shorted net


def test_a_resistor_between_two_nets_fails():
    with pytest.raises(StitchError, match="joins two nets"):
        stitch.short_nets(".subckt x a b\nR1 a__t1 b__t2 10\n.ends x\n", {"a"})
