"""Extracted gate resistance of one wide finger against hand calculations from the kit's sheet values."""

import os
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from cedprim import mos
from cedprim.tech import LAYERS

W, L = 10.0, 0.15
BOTH_ENDS = dict(device_name="nfet_01v8", w=W, l=L, fingers=1, dummies=0, source_columns=2, drain_columns=2,
                 straps="wide")
ONE_END = {**BOTH_ENDS, "straps": "rail"}
TOLERANCE = 0.25


def kit_values(tech_file):
    """Poly sheet resistance (ohm/sq) and poly contact resistance (ohm a cut) from the kit's Magic tech file."""
    text = Path(tech_file).read_text()
    sheet = re.search(r"^\s*resist \(allpolynonres\)/active\s+(\d+)\s*$", text, re.M)
    contact = re.search(r"^\s*contact pc,xpc\s+(\d+)\s*$", text, re.M)
    if not sheet or not contact:
        raise ValueError(f"{tech_file}: no poly sheet or poly contact resistance")
    return int(sheet[1]) / 1000, int(contact[1]) / 1000


def gate_resistance(netlist):
    """The one wire resistor from port G to the device's gate node of a one-finger extracted cell."""
    found = [line.split() for line in netlist.splitlines()
             if line.startswith("Rw") and len(line.split()) == 4 and "G" in (line.split()[1], line.split()[2])]
    if len(found) != 1:
        raise ValueError(f"{len(found)} wire resistors on G, not one")
    return float(found[0][3])


def end_squares(primitive):
    """Squares of poly from the diffusion's edge to the centre of each contacted end, in the gate's width."""
    layout, cell = primitive.layout, primitive.cell
    diffusion = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"]))).bbox()
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
    cuts = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["licon"]))) & poly
    ends = []
    for cut in (polygon.bbox() for polygon in cuts.each()):
        centre = cut.center().y
        distance = diffusion.bottom - centre if centre < diffusion.bottom else centre - diffusion.top
        ends.append(distance / (L * 1000))
    return ends


@pytest.fixture(scope="module")
def extracted(root):
    cells = {}
    for folder in ("gds", "spice"):
        (root / "build" / "cases" / folder).mkdir(parents=True, exist_ok=True)
    for key, parameters in (("both", BOTH_ENDS), ("one", ONE_END)):
        device = mos.mos(**parameters)
        device.write_gds(root / "build" / "cases" / "gds" / f"{device.name}.gds")
        device.write_spice(root / "build" / "cases" / "spice" / f"{device.name}.spice")
        subprocess.run(["signoff", "extract", "tests/cases/gate_resistance.toml", device.name], cwd=root,
                       check=True, capture_output=True, text=True)
        netlist = (root / "build" / "extracted" / f"{device.name}.spice").read_text()
        cells[key] = (device, gate_resistance(netlist))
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
    with pytest.raises(ValueError, match="0 wire resistors on G"):
        gate_resistance("Rw0 D D__x 12.0\n")
    with pytest.raises(ValueError, match="2 wire resistors on G"):
        gate_resistance("Rw0 G G__a 12.0\nRw1 G G__b 13.0\n")
