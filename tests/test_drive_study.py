import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import drive_study  # noqa: E402

NETLIST = """* cell
.subckt cell D G S B
X0 D__label3xt0 G__label0xt0 S__label1xt0 B__label2xt0 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=1.55 ps=5.62 w=5 l=0.15
Rw0 S S__label1xt0 30.5
Rw1 D__label3xt0 D 12.25
Rw2 G G__label0xt0 1500
.ends cell
"""


def _value(text, name):
    return next(line.split()[3] for line in text.splitlines() if line.startswith(name + " "))


def test_only_the_kept_nets_keep_their_wire_resistors():
    text = drive_study.shorted(NETLIST, {"S"})
    assert _value(text, "Rw0") == "30.5"
    assert _value(text, "Rw1") == _value(text, "Rw2") == "1e-6"
    text = drive_study.shorted(NETLIST, {"D", "G"})
    assert _value(text, "Rw0") == "1e-6"
    assert (_value(text, "Rw1"), _value(text, "Rw2")) == ("12.25", "1500")


def test_the_net_is_read_from_the_first_node_in_either_order():
    text = drive_study.shorted(NETLIST.replace("Rw0 S S__label1xt0", "Rw0 S__label1xt0 S"), {"S"})
    assert _value(text, "Rw0") == "30.5"


def test_junction_parameters_are_dropped_and_nothing_else():
    text = drive_study.without_junctions(NETLIST)
    assert "ad=" not in text and "ps=" not in text
    assert "w=5 l=0.15" in text and "Rw2 G G__label0xt0 1500" in text


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("Rw1 D__label3xt0 D 12.25", "Rw1 D__label3xt0 D"),
    "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Rw")),
    "",
])
def test_a_garbled_or_empty_netlist_fails(netlist):
    with pytest.raises(drive_study.StudyError):
        drive_study.shorted(netlist, {"S"})


def _cell(device, source_ohms, drain_ohms=1e-3):
    return "\n".join([".subckt cell D G S B", f"X0 inner_d G inner_s B sky130_fd_pr__{device} w=2 l=0.35",
                      f"Rs S inner_s {source_ohms}", f"Rd D inner_d {drain_ohms}", ".ends cell", ""])


def test_the_ratio_is_whole_for_a_bare_device_and_falls_with_source_resistance(tmp_path):
    nfet = drive_study.ratio(tmp_path / "nfet", _cell("nfet_01v8", 1e-3), "cell", 2.0, 0.35, 1, "tt", "nfet_01v8")
    assert nfet == pytest.approx(100.0, abs=0.01)
    device = "pfet_01v8_lvt"
    bare = drive_study.ratio(tmp_path / "bare", _cell(device, 1e-3), "cell", 2.0, 0.35, 1, "tt", device)
    assert bare == pytest.approx(100.0, abs=0.01)
    # source resistance degenerates the pfet and drain resistance in saturation barely does,
    # so a bench with source and drain swapped would show here
    source = drive_study.ratio(tmp_path / "source", _cell(device, 200.0), "cell", 2.0, 0.35, 1, "tt", device)
    drain = drive_study.ratio(tmp_path / "drain", _cell(device, 1e-3, 200.0), "cell", 2.0, 0.35, 1, "tt", device)
    assert source < 99.0 and drain > 99.5
