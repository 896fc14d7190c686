import itertools

import pytest

from cedprim import gallery, mirror, pair
from cedprim.checks import centroid

PAIR_PAST_LIMITS = [
    ({"pattern": "cross"}, "pattern"),
    ({"unit_fingers": 0}, "unit_fingers"),
    ({"unit_fingers": 3}, "unit_fingers"),
    ({"unit_fingers": 18}, "unit_fingers"),
    ({"units": 0}, "units"),
    ({"units": 17, "pattern": "interdigitated"}, "units"),
    ({"units": 3, "pattern": "centroid"}, "units"),
    ({"units": 3, "pattern": "quad"}, "units"),
    ({"w": 0.925}, "w"),
    ({"w": 14.0}, "w"),
    ({"l": 0.145}, "l"),
    ({"dummies": 5}, "dummies"),
    ({"tap": "none"}, "tap"),
    ({"device_name": "nokit_fet"}, "device"),
]

MIRROR_PAST_LIMITS = [
    ({"unit_fingers": 1}, "unit_fingers"),
    ({"unit_fingers": 17}, "unit_fingers"),
    ({"ratios": (1,)}, "ratios"),
    ({"ratios": (1, 2, 3, 4, 5)}, "ratios"),
    ({"ratios": (0, 4)}, "ratios"),
    ({"ratios": (1, 17)}, "ratios"),
    ({"ratios": "1:4"}, "ratios"),
    ({"w": 1.265, "ratios": (1, 2, 4)}, "w"),
    ({"l": 0.345, "device_name": "pfet_01v8_lvt"}, "l"),
    ({"tap": "none"}, "tap"),
]


@pytest.mark.parametrize("change, parameter", PAIR_PAST_LIMITS)
def test_pair_parameter_past_limit_raises(change, parameter):
    with pytest.raises(ValueError, match=rf"^{parameter}:"):
        pair.pair(**change)


@pytest.mark.parametrize("change, parameter", MIRROR_PAST_LIMITS)
def test_mirror_parameter_past_limit_raises(change, parameter):
    with pytest.raises(ValueError, match=rf"^{parameter}:"):
        mirror.mirror(**change)


def test_limits_themselves_are_accepted():
    pair.pair(w=0.93, unit_fingers=2, units=1, pattern="interdigitated")
    pair.pair(w=13.0, unit_fingers=16, units=2, pattern="quad")
    mirror.mirror(w=1.27, ratios=(1, 2, 4))
    mirror.mirror(w=0.93, unit_fingers=16, ratios=(16, 1))


@pytest.mark.parametrize("ratios", [(1, 4), (1, 2, 4), (1, 1), (2, 3), (3, 5), (1, 3, 5, 7), (4, 1)])
def test_unit_order_is_symmetric_and_keeps_the_ratios(ratios):
    order = mirror.unit_order(ratios)
    assert order == order[::-1]
    counts = [order.count(group) for group in range(len(ratios))]
    scale = counts[0] / ratios[0]
    assert scale in (1, 2)
    assert counts == [scale * ratio for ratio in ratios]


def test_names_never_repeat():
    names = set()
    for parameters in itertools.product(["nfet_01v8", "pfet_01v8"], [1.0, 2.0], [0.15, 0.5], [2, 4], [2, 4],
                                        pair.PATTERNS, [0, 1], ["row", "ring"]):
        name = pair.pair_name(*parameters)
        assert name not in names
        names.add(name)
    for parameters in itertools.product(["nfet_01v8"], [1.0, 2.0], [0.15, 0.5], [2, 4], [(1, 4), (1, 2, 4), (4, 1)],
                                        [0, 1], ["row", "ring"]):
        name = mirror.mirror_name(*parameters)
        assert name not in names
        names.add(name)


def test_gallery_holds_every_pattern_at_three_sizes():
    for device in ("nfet_01v8", "pfet_01v8"):
        for pattern in pair.PATTERNS:
            sizes = {(cell.w, cell.l, cell.unit_fingers) for cell in gallery.PAIRS
                     if cell.device == device and cell.pattern == pattern}
            assert len(sizes) == 3, (device, pattern)
        assert len({(cell.w, cell.l) for cell in gallery.MIRRORS if cell.device.startswith(device[:4])}) == 3
    assert gallery.MIRROR_BENCH.ratios == (1, 4)


def _drawn_devices(cell, folder):
    """{(drain, gate): [(w, l)]} of the matched devices drawn in a gallery cell's GDS."""
    layout, top = centroid.read_cell(folder / "gds" / f"{cell.name}.gds")
    found = {}
    for gate, sides, box, area in centroid.devices(layout, top):
        if sides[0] == sides[1]:
            continue
        drain = sides[1] if sides[0] in ("T", "S") else sides[0]
        found.setdefault((drain, gate), []).append((round(box.height() * layout.dbu, 3),
                                                    round(box.width() * layout.dbu, 3)))
    return found


def test_subcircuit_devices_equal_the_drawing(gallery_cells, gallery_files):
    matched = {row[0] for row in gallery.matched_entries()}
    cells = [cell for cell in gallery_cells if cell.name in matched]
    assert len(cells) == len(matched)
    for cell in cells:
        written = {}
        for line in cell.spice.splitlines():
            if line.startswith("XM"):
                words = line.split()
                written.setdefault((words[1], words[2]), []).append((float(words[6][2:]), float(words[7][2:])))
        drawn = _drawn_devices(cell, gallery_files)
        assert {key: sorted(value) for key, value in drawn.items()} == \
            {key: sorted(value) for key, value in written.items()}, cell.name
