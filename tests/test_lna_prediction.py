"""The resistors that the NF prediction writes into the schematic, against hand values and a second run."""

import re

import pytest

from design.lna import ngspice, prediction, schematic

SHEET = 48.2
# poly ends and contacts of a finger gated at both ends, at L = 0.15 um (shared/architecture.md's figure)
ENDS_OHM = 115.0


def test_gate_resistor_against_the_hand_value_from_the_finger_count():
    sizes = schematic.load()
    # the hand value's ends are those of one contact row
    device = dict(sizes["m1c"], gate_contacts=1)
    assert device["l"] == 0.15 and device.get("cells", 1) == 1
    hand = (device["w"] / device["l"] * SHEET / 4 + ENDS_OHM) / device["fingers"]
    # a factor of 2 or the ends left out (12 % of this finger's value) both fall outside 5 %
    assert prediction.gate_ohm(device) == pytest.approx(hand, rel=0.05)


def test_cells_of_a_device_sit_in_parallel():
    device = dict(schematic.load()["m3"])
    whole = prediction.gate_resistance.estimate("wide", device["w"], device["l"], device["fingers"] // device["cells"],
                                                1, device["gate_contacts"])
    assert prediction.gate_ohm(device) == pytest.approx(whole / device["cells"])
    with pytest.raises(ValueError, match="cells"):
        prediction.gate_ohm(dict(device, cells=device["fingers"] + 1))


def test_the_schematic_writes_the_resistors_in_series():
    sizes = schematic.load()
    sizes["m1c"]["gate_ohm"] = 12.5
    sizes["m1c"]["source_ohm"] = 0.25
    text = schematic.render(sizes)
    assert re.search(r"^Rm1c_gate VC1 m1c_gate 12\.5$", text, re.M)
    assert re.search(r"^Rm1c_source x1 m1c_source 0\.25$", text, re.M)
    assert re.search(r"^Xm1c_0 d1 m1c_gate m1c_source VSS ", text, re.M)
    assert not re.search(r"^R\w+_(gate|source) ", schematic.render(schematic.load()), re.M)


@pytest.mark.parametrize("percent", [95.0, 99.0])
def test_source_resistance_gives_the_drive_it_was_solved_for(tmp_path, percent):
    device = schematic.load()["m1"]
    point = ngspice.corner("ff")
    ohm = prediction.finger_source_ohm(device, percent, point, tmp_path / "solve")
    # a second simulation with that resistor
    body = "\n".join([
        f"Vgate g 0 {prediction.DRIVE_BIAS}", f"Vbare d 0 {prediction.DRIVE_BIAS}", f"Vlossy d2 0 {prediction.DRIVE_BIAS}",
        f"Xbare d g 0 0 sky130_fd_pr__{device['model']} w={device['w']} l={device['l']}",
        f"Rsource s2 0 {ohm:.6g}", f"Xlossy d2 g s2 0 sky130_fd_pr__{device['model']} w={device['w']} l={device['l']}",
        ".control", "op", "let ratio = 100 * i(Vlossy) / i(Vbare)", 'echo "ratio = $&ratio"', ".endc"])
    text = ngspice.run(tmp_path / "check", body, point)
    assert ngspice.printed(text, "ratio") == pytest.approx(percent, abs=0.02)


def test_more_loss_takes_more_resistance(tmp_path):
    device = schematic.load()["m5"]
    point = ngspice.corner("tt")
    small = prediction.finger_source_ohm(device, 99.0, point, tmp_path / "a")
    large = prediction.finger_source_ohm(device, 95.0, point, tmp_path / "b")
    assert 0 < small < large
    assert prediction.finger_source_ohm(device, 100.0, point, tmp_path / "c") == 0.0


@pytest.mark.parametrize("percent", [0.0, -1.0, 100.5])
def test_a_drive_outside_zero_to_hundred_percent_fails(tmp_path, percent):
    with pytest.raises(ValueError, match="percent"):
        prediction.finger_source_ohm(schematic.load()["m1"], percent, ngspice.corner("tt"), tmp_path)


def test_worst_corner_is_picked_in_either_order():
    figures = {("predicted", "tt"): {"nf_max_db": 4.1}, ("predicted", "ss"): {"nf_max_db": 4.6},
               ("predicted", "ff"): {"nf_max_db": 3.9}}
    assert prediction.worst(figures)[0] == "ss"
    figures[("predicted", "tt")]["nf_max_db"] = 4.7
    assert prediction.worst(figures)[0] == "tt"


def test_a_noise_run_without_figures_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 1
        stdout = "noise tt: nf_max_db=4.2\n"
        stderr = ""
    monkeypatch.setattr(prediction.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(prediction.PredictionError, match="nf_54_db"):
        prediction.noise_run("garbled", "* empty\n", "tt", tmp_path)


def test_a_cell_outside_the_table_is_extracted_and_agrees_with_the_fit_at_its_edge():
    # M2 at L = 0.5 um lies outside the table; the same extraction of a cell inside it must
    # agree with the fit within the fit's worst error
    sizes = schematic.load()
    assert not prediction.covered(sizes["m2"], sizes["m2"]["fingers"])
    inside = dict(sizes["m1"], fingers=8, cells=1)
    assert prediction.covered(inside, 8)
    extracted = prediction.extracted_cell_ohm(inside, 8)
    fitted = prediction.gate_resistance.estimate("wide", inside["w"], inside["l"], 8, 1, inside["gate_contacts"])
    worst = prediction.gate_resistance.load()["worst_error_percent"] / 100
    assert extracted == pytest.approx(fitted, rel=worst)
    assert prediction.gate_ohm(sizes["m2"]) > 0
