import itertools

import klayout.db as kdb
import pytest

from cedprim import mim
from cedprim.tech import LAYERS
from layout_reading import DRAWING, load, on_metal, port_labels, region

# one parameter just past each limit
PAST_LIMITS = [
    ({"w": 0.995}, "w"),
    ({"w": 30.005}, "w"),
    ({"w": 1.195}, "w"),
    ({"w": 5.001}, "w"),
    ({"w": "5"}, "w"),
    ({"l": 0.995}, "l"),
    ({"l": 30.005}, "l"),
    ({"l": 1.195}, "l"),
    ({"l": True}, "l"),
    ({"rows": 0}, "rows"),
    ({"rows": 9}, "rows"),
    ({"rows": 2.0}, "rows"),
    ({"columns": 0}, "columns"),
    ({"columns": 9}, "columns"),
    ({"columns": True}, "columns"),
    ({"dummies": 1}, "dummies"),
    ({"kit": "nokit"}, "kit"),
]

# parameter sets read back from GDS: w, l, rows, columns, dummies
DRAWN = [
    (1.2, 1.2, 1, 1, False),
    (1.2, 1.2, 1, 1, True),
    (1.2, 1.2, 8, 1, True),
    (2.0, 7.0, 1, 8, False),
    (5.0, 5.0, 2, 2, True),
    (7.5, 3.25, 3, 5, True),
    (10.0, 10.0, 4, 4, False),
]


@pytest.mark.parametrize("change, parameter", PAST_LIMITS)
def test_parameter_past_limit_raises(change, parameter):
    with pytest.raises(ValueError, match=rf"^{parameter}:"):
        mim.mim_array(**change)


def test_limits_themselves_are_accepted():
    mim.mim_array(w=1.2, l=1.2, rows=1, columns=1)
    mim.mim_array(w=1.2, l=30.0, rows=8, columns=1, dummies=True)
    mim.mim_array(w=30.0, l=1.2, rows=1, columns=8, dummies=True)
    mim.mim_array(w=30.0, l=30.0, rows=8, columns=8, dummies=True)


def test_units_too_small_for_a_via4_are_refused_with_their_range():
    with pytest.raises(ValueError, match=r"^w: 1\.0 um leaves no room for the via4 .* 1\.2 to 30\.0 um"):
        mim.mim_array(w=1.0)
    with pytest.raises(ValueError, match=r"^l: 1\.1 um leaves no room"):
        mim.mim_array(l=1.1)
    with pytest.raises(ValueError, match=r"1\.0 to 30\.0 um"):
        mim.mim_array(w=0.5)


def test_parameter_sets_never_share_a_name():
    names = {}
    grid = itertools.product([1.2, 1.205, 1.25, 2.0, 12.5, 30.0], [1.2, 1.5, 2.0, 20.0], range(1, 9), range(1, 9),
                             [False, True])
    for parameters in grid:
        name = mim.mim_name(*parameters)
        assert names.setdefault(name, parameters) == parameters, f"{name} for {parameters} and {names[name]}"


def test_arrays_share_a_layout_under_their_own_names():
    first = mim.mim_array(w=2.0, l=2.0, rows=2, columns=2)
    second = mim.mim_array(w=2.0, l=2.0, rows=2, columns=2, dummies=True, name="mim_dummy", layout=first.layout)
    assert second.layout is first.layout and second.cell.name == "mim_dummy"
    with pytest.raises(ValueError, match="already used"):
        mim.mim_array(w=2.0, l=2.0, rows=2, columns=2, layout=first.layout)


def _written(primitive, folder):
    path = folder / f"{primitive.name}.gds"
    primitive.write_gds(path)
    return load(path)


def _probe(point):
    return kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def _units(layout, top):
    """Active and dummy cap2m boxes: a unit is active when its via4 reach the met5 that carries TOP."""
    metal, point = port_labels(layout, top)["TOP"][0]
    top_metal = region(layout, top, DRAWING[metal]).interacting(_probe(point))
    cap2m = region(layout, top, LAYERS["cap2m"])
    via4 = region(layout, top, LAYERS["via4"])
    via4.merged_semantics = False
    active, dummies = [], []
    for polygon in cap2m.each():
        assert polygon.is_box(), "cap2m must be rectangular"
        inside = via4.inside(kdb.Region(polygon))
        assert not inside.is_empty(), f"no via4 reaches the top plate at {polygon.bbox()}"
        (active if not top_metal.interacting(inside).is_empty() else dummies).append(polygon.bbox())
    return active, dummies


@pytest.mark.parametrize("w, l, rows, columns, dummies", DRAWN)
def test_every_port_is_labelled_on_its_metal_in_the_top_cell(tmp_path, w, l, rows, columns, dummies):
    primitive = mim.mim_array(w=w, l=l, rows=rows, columns=columns, dummies=dummies)
    layout, top = _written(primitive, tmp_path)
    assert top.name == primitive.name
    labels = port_labels(layout, top)
    assert primitive.ports == ["TOP", "BOT"]
    for port, metal in (("TOP", "met5"), ("BOT", "met4")):
        assert [found for found, _ in labels[port]] == [metal], f"{primitive.name}: {port} on {labels[port]}"
        assert all(on_metal(layout, top, metal, point) for _, point in labels[port]), \
            f"{primitive.name}: label {port} is not on its metal"
    _, point = labels["BOT"][0]
    assert (region(layout, top, LAYERS["cap2m"]) & _probe(point)).is_empty(), "BOT label lies over a cap2m"


@pytest.mark.parametrize("w, l, rows, columns, dummies", DRAWN)
def test_subcircuit_sizes_equal_the_drawing(tmp_path, w, l, rows, columns, dummies):
    primitive = mim.mim_array(w=w, l=l, rows=rows, columns=columns, dummies=dummies)
    layout, top = _written(primitive, tmp_path)
    active, others = _units(layout, top)
    dbu = layout.dbu
    drawn = sorted((round(box.width() * dbu, 3), round(box.height() * dbu, 3)) for box in active)
    lines = [text.split() for text in primitive.spice.splitlines() if text.startswith("XC")]
    assert all(words[1:4] == ["TOP", "BOT", mim.MODEL] for words in lines)
    assert all(not any(word.lower().startswith("m=") for word in words) for words in lines)
    written = sorted((float(words[4].removeprefix("w=")), float(words[5].removeprefix("l="))) for words in lines)
    assert drawn == written
    assert len(drawn) == rows * columns
    assert sorted(primitive.devices) == sorted((mim.MODEL, w, l, 1) for _ in range(rows * columns))
    # the ring leaves out the dummy where TOP leaves the array
    ring = 2 * (rows + columns) + 3 if dummies else 0
    assert len(others) == ring
    assert all((round(box.width() * dbu, 3), round(box.height() * dbu, 3)) == (w, l) for box in others)


@pytest.mark.parametrize("w, l, rows, columns, dummies", [row for row in DRAWN if row[4]])
def test_dummies_are_shorted_to_the_bottom_plate(tmp_path, w, l, rows, columns, dummies):
    primitive = mim.mim_array(w=w, l=l, rows=rows, columns=columns, dummies=dummies)
    layout, top = _written(primitive, tmp_path)
    _, others = _units(layout, top)
    cap2m = region(layout, top, LAYERS["cap2m"])
    met4 = region(layout, top, DRAWING["met4"])
    met5 = region(layout, top, DRAWING["met5"])
    via4 = region(layout, top, LAYERS["via4"])
    ties = (via4 - cap2m) & met4
    assert (via4 - cap2m - met4).is_empty()
    _, point = port_labels(layout, top)["TOP"][0]
    assert met5.interacting(_probe(point)).interacting(ties).is_empty(), "TOP is tied to the bottom plate"
    for box in others:
        plate = met5.interacting(via4.inside(kdb.Region(box)))
        assert plate.count() == 1 and not plate.interacting(ties).is_empty(), f"dummy at {box} is not tied"


@pytest.mark.parametrize("w, l, rows, columns, dummies", [row for row in DRAWN if row[4]])
def test_top_reaches_the_edge_of_a_dummy_ring(tmp_path, w, l, rows, columns, dummies):
    primitive = mim.mim_array(w=w, l=l, rows=rows, columns=columns, dummies=dummies)
    layout, top = _written(primitive, tmp_path)
    met5 = region(layout, top, DRAWING["met5"])
    _, point = port_labels(layout, top)["TOP"][0]
    top_net = met5.interacting(_probe(point))
    assert top_net.bbox().bottom == met5.bbox().bottom
