"""lna_reference: its netlist against the kit's rules, its current at the locked corners, start-up and EN low."""

import math
import re

import pytest

from design.lna import ngspice
from design.lna import reference_study as study

MOS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"}
RESISTOR = "sky130_fd_pr__res_high_po_0p69"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_2"
# a W = 1 finger as Magic's extraction writes it
EXTRACTED = "ad=0.14 pd=1.28 as=0.31 ps=1.62 w=1 l=1"


@pytest.fixture(scope="module")
def text():
    return study.subcircuit()


def instances(text):
    """Name, nodes, model and parameters of each line inside the subcircuit."""
    lines = text[text.index(".subckt lna_reference"):text.index(".ends lna_reference")].splitlines()[1:]
    rows = []
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        models = [index for index, word in enumerate(words) if word in MOS | {RESISTOR, CAPACITOR}]
        assert words[0].startswith("X") and len(models) == 1, f"not a kit instance: {line}"
        index = models[0]
        parameters = dict(word.split("=", 1) for word in words[index + 1:])
        rows.append((words[0], words[1:index], words[index], parameters))
    return rows


def number(parameters, key):
    return float(parameters[key])


# netlist

def test_ports_and_kit_instances_only(text):
    assert ".subckt lna_reference VDD VSS EN NBIAS PBIAS\n" in text
    for name, nodes, model, parameters in instances(text):
        assert not {"m", "mult", "nf"} & set(parameters), f"{name} repeats itself: {parameters}"
        assert len(nodes) == (4 if model in MOS else 2 if model == CAPACITOR else 3), name


def test_fingers_as_our_layout_draws_them(text):
    fingers = [row for row in instances(text) if row[2] in MOS]
    assert 30 < len(fingers) < 60
    for name, _, _, parameters in fingers:
        width, length = number(parameters, "w"), number(parameters, "l")
        assert 0.42 <= width <= 20, f"{name}: w={width} at l={length}"
        assert number(parameters, "ad") == pytest.approx(0.14 * width), name
        assert number(parameters, "pd") == pytest.approx(width + 0.28), name
        assert number(parameters, "as") == pytest.approx(0.31 * width), name
        assert number(parameters, "ps") == pytest.approx(width + 0.62), name


def test_string_of_equal_drawable_segments(text):
    string = [row for row in instances(text) if row[2] == RESISTOR]
    bodies = {number(parameters, "l") - 0.16 for _, _, _, parameters in string}
    assert len(bodies) == 1 and 0.5 <= bodies.pop() <= 100
    assert all(parameters["w"] == "0.69" and nodes[2] == "VSS" for _, nodes, _, parameters in string)
    chain = [nodes[:2] for _, nodes, _, _ in string]
    assert chain[0][0] == "tail" and chain[-1][1] == "VSS"
    assert all(upper[1] == lower[0] for upper, lower in zip(chain, chain[1:]))


@pytest.mark.parametrize("port, model, rail", [("NBIAS", "sky130_fd_pr__nfet_01v8", "VSS"),
                                               ("PBIAS", "sky130_fd_pr__pfet_01v8", "VDD")])
def test_output_is_one_unit_diode(text, port, model, rail):
    diode = [(model_, parameters) for _, nodes, model_, parameters in instances(text)
             if nodes[0] == nodes[1] == port and nodes[2] == rail]
    assert len(diode) == 2
    assert all(model_ == model and parameters["w"] == "1" and parameters["l"] == "1" for model_, parameters in diode)


def test_macro_finger_reads_as_an_extracted_finger(tmp_path):
    # at 85 C the off current carries the drain junction's leakage, so a misread area shows
    macro = study.fingers("macro", "macro_drain", "gate", "0", "0", "sky130_fd_pr__nfet_01v8", 2, 1, 1)
    extracted = [f"Xextracted{index} extracted_drain gate 0 0 sky130_fd_pr__nfet_01v8 {EXTRACTED}" for index in range(2)]
    result = ngspice.run(tmp_path, "\n".join([
        macro, *extracted, "Vgate gate 0 0", "Vmacro macro_drain 0 1.8", "Vextracted extracted_drain 0 1.8",
        ".control", "dc Vgate 0 0.9 0.9",
        "let macro_off = -i(Vmacro)[0]", "let extracted_off = -i(Vextracted)[0]",
        "let macro_on = -i(Vmacro)[1]", "let extracted_on = -i(Vextracted)[1]",
        "print macro_off extracted_off macro_on extracted_on", ".endc"]), study.POINTS["ss"], title="finger check")
    values = {name: ngspice.printed(result, name) for name in ("macro_off", "extracted_off", "macro_on", "extracted_on")}
    print(values)
    assert values["macro_on"] == pytest.approx(values["extracted_on"], rel=1e-6)
    assert values["macro_off"] == pytest.approx(values["extracted_off"], rel=1e-6)
    assert 0 < values["macro_off"] < 1e-3 * values["macro_on"]


# current

def test_current_at_tt(tmp_path, text):
    result = study.operating(tmp_path, study.POINTS["tt"], text)
    print(result)
    assert study.meets("iref_tt_ua", result["nbias_ua"])
    assert study.meets("nbias_over_iref", result["nbias_ua"] / result["string_ua"])
    assert study.meets("pbias_over_iref", result["pbias_ua"] / result["string_ua"])


def test_start_up_draws_little(tmp_path, text):
    draw = study.start_up_draw(tmp_path, study.POINTS["tt"], text)
    print(f"start-up pull-up: {draw:.3f} uA")
    assert study.meets("start_up_draw_ua", draw)


def test_spread_over_locked_corners(tmp_path, text):
    currents = {name: study.operating(tmp_path / name, study.POINTS[name], text)["nbias_ua"] for name in study.LOCKED}
    highest, lowest = study.spread(currents)
    print(currents, f"max/tt {highest:.4f}, min/tt {lowest:.4f}")
    assert study.within_spread(currents, study.SPREAD_BOUND)


@pytest.mark.parametrize("currents, inside", [
    ({"tt": 10.0, "ss": 10.19, "ff": 10.0}, True),
    ({"tt": 10.0, "ss": 10.21, "ff": 10.0}, False),
    ({"tt": 10.0, "ss": 10.0, "ff": 9.81}, True),
    ({"tt": 10.0, "ss": 10.0, "ff": 9.79}, False),
])
def test_spread_check_catches_just_past_the_bound(currents, inside):
    assert study.within_spread(currents, 0.02) is inside


@pytest.mark.parametrize("currents", [
    {"ss": 10.0, "ff": 10.0},
    {"tt": 10.0},
    {"tt": 10.0, "ss": float("nan")},
    {"tt": 0.0, "ss": 10.0},
    {"tt": 10.0, "ss": -10.0},
    {"tt": 10.0, "ss": "10.0"},
    {"tt": 10.0, "ss": True},
])
def test_spread_refuses_missing_or_garbled_currents(currents):
    with pytest.raises(ValueError):
        study.spread(currents)


@pytest.mark.parametrize("limit", sorted(study.LIMITS))
def test_each_limit_catches_just_past(limit):
    low, high = study.LIMITS[limit]
    for bound, outward in ((low, -1), (high, 1)):
        if bound is None:
            continue
        step = 1e-3 * abs(bound)
        assert study.meets(limit, bound)
        assert study.meets(limit, bound - outward * step)
        assert not study.meets(limit, bound + outward * step)
    for garbled in (float("nan"), None, True, "1"):
        with pytest.raises(ValueError):
            study.meets(limit, garbled)


# start-up

@pytest.mark.parametrize("name", ["ss_own", "ff_own"])
def test_start_up_from_a_supply_ramp(tmp_path, text, name):
    result = study.start_up(tmp_path, study.POINTS[name], text)
    print(result)
    assert study.meets("settle_us", result["settle_us"])
    assert result["end_ua"] == pytest.approx(result["dc_ua"], rel=study.SETTLE_TOLERANCE)


def test_without_its_kick_the_reference_stays_off(tmp_path, text):
    stuck = "\n".join(line for line in text.splitlines() if not re.match(r"Xstart\d+ ", line))
    result = study.start_up(tmp_path, study.POINTS["tt"], stuck)
    print(result)
    assert result["settle_us"] == math.inf
    assert result["end_ua"] < 0.01 * result["dc_ua"]


@pytest.mark.parametrize("values, settled", [
    ([0.0, 5.0, 9.95, 10.05, 10.0], 2.0),
    ([0.0, 5.0, 9.9, 10.0, 10.0], 2.0),
    ([0.0, 5.0, 9.89, 10.0, 10.0], 3.0),
    ([0.0, 5.0, 9.95, 10.0, 10.11], math.inf),
    ([10.0, 10.0, 10.0, 10.0, 10.0], 0.0),
])
def test_settle_time_just_past_the_band(values, settled):
    assert study.settle_time([0.0, 1.0, 2.0, 3.0, 4.0], values, 10.0) == settled


@pytest.mark.parametrize("times, values, final", [
    ([0.0, 1.0], [1.0], 1.0),
    ([], [], 1.0),
    ([0.0, 1.0], [1.0, float("nan")], 1.0),
    ([1.0, 0.0], [1.0, 1.0], 1.0),
    ([0.0, 1.0], [1.0, 1.0], 0.0),
])
def test_settle_time_refuses_garbled_traces(times, values, final):
    with pytest.raises(ValueError):
        study.settle_time(times, values, final)


def test_trace_reader(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0e+00  1.0e-05\n 1.0e-09  2.0e-05\n")
    assert study.read_columns(good, 1) == [[0.0, 1e-05], [1e-09, 2e-05]]
    with pytest.raises(FileNotFoundError):
        study.read_columns(tmp_path / "missing.txt", 1)
    for name, content in (("short", "0.0\n"), ("word", "0.0 ten\n"), ("empty", "")):
        path = tmp_path / f"{name}.txt"
        path.write_text(content)
        with pytest.raises(ValueError):
            study.read_columns(path, 1)


# EN low

@pytest.mark.parametrize("point, limit", [
    (study.POINTS["tt"], "off_tt_na"),
    (study.POINTS["ff_own"], "off_ff_na"),
    (study.HOT_LEAK, "off_hot_na"),
], ids=["tt", "ff_cold", "ff_hot"])
def test_en_low(tmp_path, text, point, limit):
    result = study.disabled(tmp_path, point, text)
    print(point.name, result)
    assert study.meets(limit, result["supply_na"])
    assert study.meets("off_nbias_v", result["nbias_v"])
    assert study.meets("off_pbias_drop_v", point.vdd - result["pbias_v"])
