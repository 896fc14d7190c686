"""Extracted gate resistance of one finger and of eight against hand calculations from the kit's sheet values."""

import os
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from cedprim import mos, network
from cedprim.tech import LAYERS

W, L = 10.0, 0.15
BOTH_ENDS = dict(device_name="nfet_01v8", w=W, l=L, fingers=1, dummies=0, source_columns=2, drain_columns=2,
                 straps="wide")
ONE_END = {**BOTH_ENDS, "straps": "rail"}
TOLERANCE = 0.25

# eight fingers whose ends carry a third (wide) and three fifths (rail) of a finger's resistance
EIGHT = {
    "wide": dict(device_name="nfet_01v8", w=3.0, l=L, fingers=8, dummies=2, source_columns=2, drain_columns=2,
                 straps="wide"),
    "rail": dict(device_name="nfet_01v8", w=1.0, l=L, fingers=8, dummies=2),
}


def kit_values(tech_file):
    """Poly sheet resistance (ohm/sq) and poly contact resistance (ohm a cut) from the kit's Magic tech file."""
    text = Path(tech_file).read_text()
    sheet = re.search(r"^\s*resist \(allpolynonres\)/active\s+(\d+)\s*$", text, re.M)
    contact = re.search(r"^\s*contact pc,xpc\s+(\d+)\s*$", text, re.M)
    if not sheet or not contact:
        raise ValueError(f"{tech_file}: no poly sheet or poly contact resistance")
    return int(sheet[1]) / 1000, int(contact[1]) / 1000


def end_squares(primitive):
    """Squares of poly from the diffusion's edge to the centre of each contacted end, in the gate's width."""
    layout, cell = primitive.layout, primitive.cell
    length = primitive.devices[0][2]
    diffusion = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"]))).bbox()
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
    cuts = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["licon"]))) & poly
    ends = []
    for cut in (polygon.bbox() for polygon in cuts.each()):
        centre = cut.center().y
        distance = diffusion.bottom - centre if centre < diffusion.bottom else centre - diffusion.top
        ends.append(distance / (length * 1000))
    return ends


def one_finger_hand_value(parameters, sheet, contact):
    """W/L x sheet / share and the ends in parallel, for one finger of the cell's drawing."""
    single = mos.mos(**{**parameters, "fingers": 1, "dummies": 0})
    share = 4 if parameters.get("straps") == "wide" else 2
    ends = [squares * sheet + contact for squares in end_squares(single)]
    return parameters["w"] / parameters["l"] * sheet / share + 1 / sum(1 / end for end in ends)


@pytest.fixture(scope="module")
def extracted(root):
    cells = {}
    for folder in ("gds", "spice"):
        (root / "build" / "cases" / folder).mkdir(parents=True, exist_ok=True)
    drawn = [("both", BOTH_ENDS), ("one", ONE_END)] + [(f"eight_{key}", value) for key, value in EIGHT.items()]
    devices = {}
    for key, parameters in drawn:
        device = mos.mos(**parameters)
        device.write_gds(root / "build" / "cases" / "gds" / f"{device.name}.gds")
        device.write_spice(root / "build" / "cases" / "spice" / f"{device.name}.spice")
        devices[key] = device
    subprocess.run(["signoff", "extract", "tests/cases/gate_resistance.toml", *(d.name for d in devices.values())],
                   cwd=root, check=True, capture_output=True, text=True)
    for key, device in devices.items():
        netlist = network.read(root / "build" / "extracted" / f"{device.name}.spice")
        count = len(device.devices)
        cells[key] = (device, network.gate_resistance(netlist, "G", fingers=count))
    return cells


@pytest.fixture(scope="module")
def kit():
    return kit_values(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech")


def test_gate_resistance_against_the_distributed_hand_value(extracted, kit, known_miss):
    # a finger gated at both ends: a twelfth of its end-to-end poly resistance
    sheet, _contact = kit
    hand = W / L * sheet / 12
    _device, measured = extracted["both"]
    known_miss("gate_resistance_distributed", abs(measured / hand - 1) <= TOLERANCE,
               f"extracted gate resistance {measured:.1f} ohm against W/L x {sheet:g} ohm/sq / 12 = {hand:.1f} ohm")


@pytest.mark.parametrize("key, share", [("both", 4), ("one", 2)])
def test_gate_resistance_against_the_extractors_single_gate_node(extracted, kit, key, share):
    # Magic joins each finger's gate at one node in its middle: W/L x sheet / share, and the
    # poly from the diffusion to each contacted end with its contact, the ends in parallel
    sheet, contact = kit
    device, measured = extracted[key]
    ends = [squares * sheet + contact for squares in end_squares(device)]
    assert len(ends) == {"both": 2, "one": 1}[key]
    hand = W / L * sheet / share + 1 / sum(1 / end for end in ends)
    assert measured == pytest.approx(hand, rel=TOLERANCE), (measured, hand)


@pytest.mark.parametrize("drawing", sorted(EIGHT))
def test_eight_fingers_against_the_one_finger_hand_value(extracted, kit, drawing):
    # the bars and the shared contacts move it by less than the tolerance; a factor of 2, or
    # the ends left out, move it by more
    sheet, contact = kit
    hand = one_finger_hand_value(EIGHT[drawing], sheet, contact) / 8
    _device, measured = extracted[f"eight_{drawing}"]
    assert measured == pytest.approx(hand, rel=TOLERANCE), (measured, hand)


def test_one_end_doubles_the_extracted_gate_resistance(extracted):
    ratio = extracted["one"][1] / extracted["both"][1]
    assert 1.6 < ratio < 2.4, ratio


def test_missing_or_garbled_kit_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_values(tmp_path / "none.tech")
    garbled = tmp_path / "garbled.tech"
    garbled.write_text("resist (allpolynonres)/active   lots\n")
    with pytest.raises(ValueError, match="no poly sheet"):
        kit_values(garbled)
