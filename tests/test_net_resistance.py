import pytest

from conftest import ROOT, load_script

nets = load_script(ROOT / "scripts" / "net_resistance.py")

# a supply whose far source sits behind 100 + 50 Ohm, with a body behind a mesh of 1e12 Ohm in parallel with 30 Ohm
NETLIST = """.subckt cell vdd o
X1 o g vdd__t1 vdd__t2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
X2 o g vdd__t3 vdd__t2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
R1 vdd vdd__n1 100
R2 vdd__n1 vdd__t1 50
R3 vdd__n1 vdd__t3 20
R4 vdd vdd__t2 30
R5 vdd__t2 vdd__t1 1e12
C1 vdd o 1f
.ends cell
"""


def test_each_role_gets_its_greatest_resistance_to_the_port():
    [(net, port, count, roles)] = nets.worst(NETLIST)
    assert (net, port, count) == ("vdd", "vdd", 5)
    assert roles["s"] == pytest.approx(150, rel=1e-6)     # the farther of the two sources, not the nearer 120
    assert roles["body"] == pytest.approx(30, rel=1e-6)    # the mesh resistor in parallel changes nothing


def test_the_farther_terminal_wins_in_either_order():
    swapped = NETLIST.replace("R2 vdd__n1 vdd__t1 50", "R2 vdd__n1 vdd__t1 20").replace(
        "R3 vdd__n1 vdd__t3 20", "R3 vdd__n1 vdd__t3 50")
    assert nets.worst(swapped)[0][3]["s"] == pytest.approx(150, rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (("R1 vdd vdd__n1 100", "R1 vdd vdd__n1 1oo"), "is not a value"),
    (("R1 vdd vdd__n1 100", "R1 vdd vdd__n1 -100"), "a resistor of -100.0 Ohm"),
    (("R4 vdd vdd__t2 30", "R4 vdd o__t2 30"), "joins two nets"),
    (("R1 vdd vdd__n1 100", "R1 vddx vdd__n1 100"), "joins two nets"),
    (("C1 vdd o 1f", "L1 vdd o 1n"), "does not know"),
    (("sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1\nX2", "sky130_fd_pr__npn w=4 l=1\nX2"), "no known family"),
])
def test_a_garbled_netlist_fails(change, message):
    with pytest.raises(nets.NetError, match=message):
        nets.worst(NETLIST.replace(*change, 1))


def test_a_net_with_no_port_node_fails():
    with pytest.raises(nets.NetError, match="no node vdd"):
        nets.worst(NETLIST.replace("R1 vdd vdd__n1", "R1 vdd__n9 vdd__n1").replace("R4 vdd vdd__t2", "R4 vdd__n9 vdd__t2"))


def test_the_command_fails_on_a_missing_file(tmp_path, capsys):
    assert nets.main([str(tmp_path / "missing.spice")]) == 1
    assert "net_resistance:" in capsys.readouterr().err
