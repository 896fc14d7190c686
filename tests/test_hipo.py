import itertools

import klayout.db as kdb
import pytest

from cedprim import hipo
from layout_reading import load, on_metal, port_labels, region

POLY = (66, 20)
POLYRES = (66, 13)
RPM = (86, 20)
MET1 = (68, 20)

# one parameter just past each limit
PAST_LIMITS = [
    ({"length": 0.495}, "length"),
    ({"length": 100.005}, "length"),
    ({"length": 2.001}, "length"),
    ({"length": True}, "length"),
    ({"length": "10"}, "length"),
    ({"segments": 0}, "segments"),
    ({"segments": 33}, "segments"),
    ({"segments": 2.0}, "segments"),
    ({"segments": True}, "segments"),
    ({"dummies": 1}, "dummies"),
    ({"dummies": "yes"}, "dummies"),
    ({"kit": "nokit"}, "kit"),
]

CASES = list(itertools.product([0.5, 2.0, 7.385], [1, 2, 3, 8], [True, False]))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The cells of CASES, each written to its own GDS and read back."""
    folder = tmp_path_factory.mktemp("hipo")
    cells = []
    for length, segments, dummies in CASES:
        primitive = hipo.hipo_string(length=length, segments=segments, dummies=dummies)
        path = folder / f"{primitive.name}.gds"
        primitive.write_gds(path)
        cells.append((primitive, *load(path), (length, segments, dummies)))
    return cells


@pytest.mark.parametrize("change, parameter", PAST_LIMITS)
def test_parameter_past_limit_raises(change, parameter):
    with pytest.raises(ValueError, match=rf"^{parameter}:"):
        hipo.hipo_string(**change)


def test_limits_themselves_are_accepted():
    for length, segments, dummies in itertools.product([0.5, 100.0], [1, 32], [True, False]):
        primitive = hipo.hipo_string(length=length, segments=segments, dummies=dummies)
        assert len(primitive.devices) == segments


def test_range_is_named_in_the_message():
    with pytest.raises(ValueError, match=r"0\.5 to 100\.0 um"):
        hipo.hipo_string(length=0.4)
    with pytest.raises(ValueError, match=r"1 to 32"):
        hipo.hipo_string(segments=40)


def test_parameter_sets_never_share_a_name():
    names = {}
    grid = itertools.product([0.5, 0.505, 1, 1.5, 2.0, 10.0, 10.005, 15.0, 100.0], range(1, 33), [True, False])
    for parameters in grid:
        name = hipo.hipo_name(*parameters)
        assert names.setdefault(name, parameters) == parameters, f"{name} for {parameters} and {names[name]}"


def test_every_port_is_labelled_on_metal_in_the_top_cell(written):
    for primitive, layout, top, _ in written:
        assert top.name == primitive.name
        labels = port_labels(layout, top)
        for port in primitive.ports:
            assert port in labels, f"{primitive.name}: no label {port}"
            assert all(on_metal(layout, top, metal, point) for metal, point in labels[port]), \
                f"{primitive.name}: label {port} is not on its metal"


def test_ports_sit_on_separate_metal(written):
    for primitive, layout, top, _ in written:
        metal = region(layout, top, MET1)
        shapes = {}
        for port, [(_, point)] in port_labels(layout, top).items():
            probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            shapes[port] = metal.interacting(probe)
        for first, second in itertools.combinations(primitive.ports, 2):
            assert shapes[first].interacting(shapes[second]).is_empty(), f"{primitive.name}: {first} meets {second}"


def _segments(layout, top):
    """Marker boxes of the active segments and of the dummies, told apart by the met1 of the ring."""
    metal, point = port_labels(layout, top)["SUB"][0]
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    substrate = region(layout, top, MET1).interacting(probe)
    poly = region(layout, top, POLY)
    markers = region(layout, top, POLYRES)
    active, dummies = [], []
    for marker in markers.each():
        strip = poly.interacting(kdb.Region(marker))
        (dummies if substrate.interacting(strip).count() else active).append(marker.bbox())
    return active, dummies


def test_subcircuit_equals_the_segments_drawn(written):
    for primitive, layout, top, (length, segments, dummies) in written:
        active, others = _segments(layout, top)
        lines = [text.split() for text in primitive.spice.splitlines() if text.startswith("XR")]
        drawn = sorted(round(box.height() * layout.dbu, 3) for box in active)
        written_lengths = sorted(float(words[5][2:]) for words in lines)
        assert drawn == written_lengths, primitive.name
        assert all(box.width() * layout.dbu == pytest.approx(hipo.WIDTH) for box in active + others)
        assert len(lines) == len(primitive.devices) == segments, primitive.name
        assert len(others) == (2 if dummies else 0), primitive.name
        assert all(words[4] == hipo.MODEL and words[5].startswith("l=") and len(words) == 6 for words in lines)
        assert [device[2] for device in primitive.devices] == written_lengths
        assert drawn[0] == pytest.approx(length + 0.16)


def test_serpentine_runs_from_a_to_b(written):
    for primitive, *_ in written:
        lines = [text.split() for text in primitive.spice.splitlines() if text.startswith("XR")]
        chain = [words[1:3] for words in lines]
        assert chain[0][0] == "A" and chain[-1][1] == "B", primitive.name
        assert all(left[1] == right[0] for left, right in zip(chain, chain[1:])), primitive.name
        assert all(words[3] == "SUB" for words in lines)
        assert " m=" not in primitive.spice and "mult" not in primitive.spice


def test_one_resistor_mask_covers_the_string(written):
    for primitive, layout, top, _ in written:
        mask = region(layout, top, RPM)
        assert mask.count() == 1, primitive.name
        box = mask.bbox()
        assert min(box.width(), box.height()) * layout.dbu >= 1.27 - 1e-9, primitive.name
        assert (region(layout, top, POLY) - mask).is_empty(), primitive.name


def test_dummies_are_tied_to_the_ring_and_actives_are_not(written):
    for primitive, layout, top, (_, segments, dummies) in written:
        active, others = _segments(layout, top)
        assert len(active) == segments and len(others) == (2 if dummies else 0), primitive.name
