"""The LNA's MOS fingers as the layout draws them, against the finger budget."""

import pytest

from design.lna import fingers

NETLIST = """* two halves of three devices, a dummy pair and a kit resistor
.subckt half IN OUT VDD VSS
Xm1_0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 mult=40 m=40
Xm1_dummy VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 mult=2 m=2
Xm5_0 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 mult=10 m=10
Xr1 IN VSS VSS sky130_fd_pr__res_high_po_0p69 l=10
.ends half
.subckt lna INP INN OUTP OUTN VDD VSS
Xhalfp INP OUTP VDD VSS half
Xhalfn INN OUTN VDD VSS half
Xoff_vc1_0 OUTP INP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends lna
"""


def test_hand_netlist_counts_every_finger():
    total, groups = fingers.count(NETLIST)
    assert total == 2 * (40 + 2 + 10) + 1
    assert groups["dummies"] == 4
    assert groups["signal"] == 100
    assert groups["switches"] == 1


def test_the_built_schematic_is_within_the_budget(root):
    netlist = root / "build" / "spice" / "lna.spice"
    total, groups = fingers.count(netlist.read_text())
    print(f"LNA fingers: {total} ({groups})")
    assert total <= fingers.LIMIT


@pytest.mark.parametrize("count, status", [(fingers.LIMIT, 0), (fingers.LIMIT + 1, 1)])
def test_one_finger_past_the_limit_fails(tmp_path, count, status):
    path = tmp_path / "lna.spice"
    path.write_text(f".subckt lna A B\nXm1_0 A B A A sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={count}\n.ends lna\n")
    assert fingers.main([str(path)]) == status


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit lna"),
    (".subckt lna A\nXm1 A A A A sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2.5\n.ends lna\n", "no whole count"),
    (".subckt lna A\nXm1 A A A A sky130_fd_pr__nfet_01v8 l=0.15\n.ends lna\n", "no readable"),
    (".subckt lna A\nXu A A missing_cell\n.ends lna\n", "neither a subcircuit"),
    (".subckt lna A\nXm1 A A A A sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "no .ends"),
    ("+ w=1\n.subckt lna A\n.ends lna\n", "continuation"),
])
@pytest.mark.parametrize("reader", [fingers.count, fingers.undrawable], ids=["count", "undrawable"])
def test_missing_or_garbled_netlist_fails(reader, text, message):
    with pytest.raises(fingers.NetlistError, match=message):
        reader(text)
