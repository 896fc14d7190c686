import itertools

import pytest

from cedprim import mos
from cedprim.tech import technology
from layout_reading import gate_channels, load, on_metal, port_labels

# one parameter just past each limit
PAST_LIMITS = [
    ({"w": 0.415}, "w"),
    ({"w": 20.005}, "w"),
    ({"w": 0.421}, "w"),
    ({"l": 0.145}, "l"),
    ({"l": 20.005}, "l"),
    ({"fingers": 0}, "fingers"),
    ({"fingers": 65}, "fingers"),
    ({"dummies": -1}, "dummies"),
    ({"dummies": 5}, "dummies"),
    ({"source_columns": 0}, "source_columns"),
    ({"source_columns": 5}, "source_columns"),
    ({"drain_columns": 0}, "drain_columns"),
    ({"drain_columns": 5}, "drain_columns"),
    ({"fingers": 2.0}, "fingers"),
    ({"gate": "left"}, "gate"),
    ({"tap": "both"}, "tap"),
    ({"device_name": "nfet_05v0_nvt"}, "device"),
]


@pytest.mark.parametrize("change, parameter", PAST_LIMITS)
def test_parameter_past_limit_raises(change, parameter):
    with pytest.raises(ValueError, match=rf"^{parameter}:"):
        mos.mos(**change)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_limits_themselves_are_accepted(device):
    mos.mos(device, w=0.42, l=0.15, fingers=1, dummies=4, source_columns=4, drain_columns=4)
    mos.mos(device, w=20.0, l=20.0, fingers=1, dummies=0, source_columns=1, drain_columns=1)


def test_range_is_named_in_the_message():
    with pytest.raises(ValueError, match=r"0\.42 to 20\.0 um"):
        mos.mos(w=0.4)


def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        mos.mos(kit="nokit")
    with pytest.raises(ValueError, match="nokit"):
        technology("nokit")


def test_parameter_sets_never_share_a_name():
    names = {}
    grid = itertools.product(["nfet_01v8", "pfet_01v8"], [0.42, 0.5, 1.0, 10.0], [0.15, 0.5, 1.0, 1.5],
                             [1, 2, 8, 10], [0, 1, 2], ["top", "bottom"], ["none", "row", "ring"], [1, 2], [1, 2])
    for parameters in grid:
        name = mos.mos_name(*parameters)
        assert names.setdefault(name, parameters) == parameters, f"{name} for {parameters} and {names[name]}"


def test_gallery_names_are_unique(gallery_cells):
    names = [cell.name for cell in gallery_cells]
    assert len(names) == len(set(names))


def test_every_port_is_labelled_on_metal_in_the_top_cell(gallery_cells, gallery_files):
    for cell in gallery_cells:
        layout, top = load(gallery_files / "gds" / f"{cell.name}.gds")
        assert top.name == cell.name
        labels = port_labels(layout, top)
        for port in cell.ports:
            assert port in labels, f"{cell.name}: no label {port}"
            assert all(on_metal(layout, top, metal, point) for metal, point in labels[port]), \
                f"{cell.name}: label {port} is not on its metal"


def test_subcircuit_sizes_equal_the_drawing(gallery_cells, gallery_files):
    for cell in gallery_cells:
        layout, top = load(gallery_files / "gds" / f"{cell.name}.gds")
        active, others = gate_channels(layout, top)
        dbu = layout.dbu
        drawn = sorted((round(box.height() * dbu, 3), round(box.width() * dbu, 3)) for box in active)
        lines = [text.split() for text in cell.spice.splitlines() if text.startswith("XM")]
        written = sorted((float(words[6][2:]), float(words[7][2:])) for words in lines)
        assert drawn == written, cell.name
        assert all(words[6].startswith("W=") and words[7].startswith("L=") and words[8] == "nf=1" for words in lines)
        assert len(lines) == len(cell.devices) == int(cell.name.split("_f")[1].split("_")[0]), cell.name
        name_dummies = int(cell.name.split("_d")[1].split("_")[0])
        assert len(others) == 2 * name_dummies, cell.name


def test_odd_fingers_hang_right_dummies_on_the_drain():
    device = mos.mos("nfet_01v8", w=0.42, l=0.15, fingers=1, dummies=1)
    assert device.ports == ["D", "G", "S", "B"]
    device = mos.mos("nfet_01v8", w=0.42, l=0.15, fingers=3, dummies=2, gate="bottom", tap="ring")
    assert device.spice.count(" sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1") == 3
