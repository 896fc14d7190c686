"""Resistor networks of extracted netlists against hand-solved cases, and the inputs they refuse."""

import pytest

from cedprim import network
from cedprim.network import Element


def resistors(*triples):
    return [Element(f"R{index}", first, second, value) for index, (first, second, value) in enumerate(triples)]


def test_one_resistor():
    assert network.injection_resistance(resistors(("G", "a", 47.0)), "G", ["a"]) == pytest.approx(47.0)


def test_two_resistors_in_a_line():
    # half the current into each node: a sits at R1, b at R1 + R2 / 2
    line = resistors(("G", "a", 10.0), ("a", "b", 40.0))
    assert network.injection_resistance(line, "G", ["a", "b"]) == pytest.approx(10.0 + 40.0 / 4)
    assert network.injection_resistance(line, "G", ["b"]) == pytest.approx(50.0)


def test_parallel_and_zero_ohm_resistors():
    pair = resistors(("G", "a", 30.0), ("a", "G", 60.0), ("a", "b", 0.0))
    assert network.injection_resistance(pair, "G", ["a", "b"]) == pytest.approx(20.0)


def test_star():
    star = resistors(("G", "c", 5.0), ("c", "x", 30.0), ("c", "y", 60.0), ("c", "z", 90.0))
    assert network.injection_resistance(star, "G", ["x", "y", "z"]) == pytest.approx(5.0 + (30 + 60 + 90) / 9)


def test_ladder():
    # four nodes 10 ohm apart: the node voltages are 10, 17.5, 22.5 and 25 ohm per amp
    ladder = resistors(("G", "n1", 10.0), ("n1", "n2", 10.0), ("n2", "n3", 10.0), ("n3", "n4", 10.0))
    nodes = ["n1", "n2", "n3", "n4"]
    assert network.injection_resistance(ladder, "G", nodes) == pytest.approx(18.75)


def test_ladder_with_rungs_to_the_port():
    # b also has 20 ohm straight to the port
    ladder = resistors(("G", "a", 10.0), ("a", "b", 10.0), ("G", "b", 20.0))
    # a: Va / 10 + (Va - Vb) / 10 = 1/2, b: (Vb - Va) / 10 + Vb / 20 = 1/2, so Va = 6.25, Vb = 7.5
    assert network.injection_resistance(ladder, "G", ["a", "b"]) == pytest.approx((6.25 + 7.5) / 2)


def test_a_node_named_twice_takes_two_shares():
    line = resistors(("G", "a", 10.0), ("a", "b", 40.0))
    # two thirds of the current into b: a at 10, b at 10 + 40 * 2 / 3; mean over the three shares
    expected = (10.0 + 2 * (10.0 + 80.0 / 3)) / 3
    assert network.injection_resistance(line, "G", ["a", "b", "b"]) == pytest.approx(expected)


def test_a_node_off_the_ports_network_fails():
    split = resistors(("G", "a", 10.0), ("b", "c", 10.0))
    with pytest.raises(ValueError, match="not joined to port G"):
        network.injection_resistance(split, "G", ["a", "b"])
    with pytest.raises(ValueError, match="port X is on no resistor"):
        network.injection_resistance(split, "X", ["a"])
    with pytest.raises(ValueError, match="no nodes"):
        network.injection_resistance(split, "G", [])


def test_two_finger_cell(root):
    # X2 has its gate on S and X3 is shorted, so only X0 and X1 are fingers:
    # n1 at 10 ohm, t0 at 10 + 100 / 2, t1 at 10 + 300 / 2, mean 110 ohm
    netlist = network.read(root / "tests" / "cases" / "gate_network.spice")
    assert netlist.name == "two_fingers" and netlist.ports == ["D", "G", "S", "B"]
    assert len(netlist.devices) == 4 and len(netlist.resistors) == 9 and len(netlist.capacitors) == 2
    assert netlist.capacitors[1].value == pytest.approx(0.2e-15)
    assert network.gate_fingers(netlist) == ["G__label0xt0", "G__label0xt1"]
    assert network.gate_resistance(netlist, "G", fingers=2) == pytest.approx(110.0)
    with pytest.raises(ValueError, match="2 fingers on port G, not 3"):
        network.gate_resistance(netlist, "G", fingers=3)


def test_a_finger_node_cut_from_the_port_fails(root):
    text = (root / "tests" / "cases" / "gate_network.spice").read_text()
    cut = text.replace("Rw2 G__label0xn1 G__label0xt1 300\n", "")
    with pytest.raises(ValueError, match="G__label0xt1"):
        network.gate_resistance(network.parse(cut))


def test_port_absent_or_without_resistors_fails(root):
    netlist = network.read(root / "tests" / "cases" / "gate_network.spice")
    with pytest.raises(ValueError, match="no port GATE"):
        network.gate_resistance(netlist, "GATE")
    plain = network.parse(".subckt c D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends c\n")
    with pytest.raises(ValueError, match="on no resistor"):
        network.gate_resistance(plain)
    no_fingers = network.parse(".subckt c D G S B\nX0 S G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                               "Rw0 G G__a 5\n.ends c\n")
    with pytest.raises(ValueError, match="no device has its gate on port G"):
        network.gate_resistance(no_fingers)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        network.read(tmp_path / "none.spice")


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    ("* only a comment\n", "no .subckt"),
    (".subckt c G\nRw0 G a 10\n", "no .ends"),
    (".subckt c G\nRw0 G a ten\n.ends c\n", "not a number"),
    (".subckt c G\nRw0 G a\n.ends c\n", "two nodes and a value"),
    (".subckt c G\nRw0 G a -5\n.ends c\n", "has the value"),
    (".subckt c G\nX0 a G b sky130_fd_pr__nfet_01v8 w=1\n.ends c\n", "four nodes and a model"),
    (".subckt c G\nL0 G a 1n\n.ends c\n", "cannot read"),
    ("Rw0 G a 10\n.subckt c G\n.ends c\n", "before any .subckt"),
    (".subckt c G\n.subckt d G\n.ends d\n.ends c\n", "a second .subckt"),
    (".subckt c G\n.ends c\nRw0 G a 10\n", "after .ends"),
    ("+ G a 10\n", "continuation"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(ValueError, match=message):
        network.parse(text, "garbled")


def test_continuation_lines_join():
    netlist = network.parse(".subckt c G\nRw0 G\n+ a 1k\n.ends c\n")
    assert netlist.resistors[0].value == pytest.approx(1000.0)
