import itertools
import re

import klayout.db as kdb
import pytest

from cedprim import gallery, mos
from cedprim.tech import DEVICES, technology
from layout_reading import gate_channels, load, on_metal, port_labels, region

# one parameter just past each limit
PAST_LIMITS = [
    ({"w": 0.415}, "w"),
    ({"w": 20.005}, "w"),
    ({"w": 0.421}, "w"),
    ({"l": 0.145}, "l"),
    ({"l": 20.005}, "l"),
    ({"device_name": "pfet_01v8_lvt", "l": 0.345}, "l"),
    ({"device_name": "pfet_01v8_lvt", "l": 20.005}, "l"),
    ({"device_name": "nfet_01v8_lvt", "l": 0.145}, "l"),
    ({"device_name": "nfet_01v8_lvt", "l": 20.005}, "l"),
    ({"device_name": "nfet_01v8_lvt", "w": 0.415}, "w"),
    ({"fingers": 0}, "fingers"),
    ({"fingers": 65}, "fingers"),
    ({"dummies": -1}, "dummies"),
    ({"dummies": 5}, "dummies"),
    ({"source_columns": 0}, "source_columns"),
    ({"source_columns": 5}, "source_columns"),
    ({"drain_columns": 0}, "drain_columns"),
    ({"drain_columns": 5}, "drain_columns"),
    ({"rows": 0, "fingers": 4}, "rows"),
    ({"rows": 17, "fingers": 4}, "rows"),
    ({"rows": 2, "fingers": 3}, "rows"),
    ({"gate_contacts": 0}, "gate_contacts"),
    ({"gate_contacts": 5}, "gate_contacts"),
    ({"gate_contacts": 2.0}, "gate_contacts"),
    ({"fingers": 2.0}, "fingers"),
    ({"gate": "left"}, "gate"),
    ({"tap": "both"}, "tap"),
    ({"tap": "none"}, "tap"),
    ({"device_name": "nfet_05v0_nvt"}, "device"),
]


@pytest.mark.parametrize("change, parameter", PAST_LIMITS)
def test_parameter_past_limit_raises(change, parameter):
    with pytest.raises(ValueError, match=rf"^{parameter}:"):
        mos.mos(**change)


@pytest.mark.parametrize("device", sorted(DEVICES))
def test_limits_themselves_are_accepted(device):
    low = DEVICES[device]["min_l"]
    mos.mos(device, w=0.42, l=low, fingers=1, dummies=4, source_columns=4, drain_columns=4)
    mos.mos(device, w=20.0, l=20.0, fingers=1, dummies=0, source_columns=1, drain_columns=1)
    mos.mos(device, w=0.42, l=low, fingers=4, rows=16)
    mos.mos(device, w=0.42, l=low, fingers=4, rows=16, gate_contacts=4)


def test_range_is_named_in_the_message():
    with pytest.raises(ValueError, match=r"0\.42 to 20\.0 um"):
        mos.mos(w=0.4)
    with pytest.raises(ValueError, match=r"0\.35 to 20\.0 um"):
        mos.mos("pfet_01v8_lvt", l=0.3)


def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        mos.mos(kit="nokit")
    with pytest.raises(ValueError, match="nokit"):
        technology("nokit")


def _tap_strips(primitive):
    tap = kdb.Region(primitive.cell.begin_shapes_rec(primitive.layout.layer(65, 44)))
    return [polygon.bbox() for polygon in tap.merged().each()]


def _reached(primitive, distance=14.5):
    """Whether every diffusion point lies within distance um, box-wise, of a tap contact."""
    layout, cell = primitive.layout, primitive.cell
    diffusion = kdb.Region(cell.begin_shapes_rec(layout.layer(65, 20))).merged()
    contacts = kdb.Region(cell.begin_shapes_rec(layout.layer(66, 44))) & \
        kdb.Region(cell.begin_shapes_rec(layout.layer(65, 44)))
    return (diffusion - contacts.sized(round(distance * 1000))).is_empty()


def test_wide_fingers_get_a_tap_row_on_both_sides():
    counts = {}
    for step in range(260, 291):
        primitive = mos.mos("nfet_01v8", w=step * 0.05, l=0.5, fingers=2)
        counts[step * 0.05] = len(_tap_strips(primitive))
        assert _reached(primitive), primitive.name
    assert counts[13.0] == 1 and counts[14.5] == 2
    for device in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
        primitive = mos.mos(device, w=20.0, l=0.5, fingers=2)
        assert _reached(primitive), primitive.name


def test_rows_of_wide_fingers_are_refused():
    with pytest.raises(ValueError, match=r"^rows: fingers wider than (\S+) um") as refused:
        mos.mos("nfet_01v8", w=14.5, l=0.5, fingers=4, rows=2)
    limit = float(str(refused.value).split()[4])
    assert 13.0 < limit < 14.5
    mos.mos("nfet_01v8", w=13.0, l=0.5, fingers=4, rows=2)
    for step in range(260, 291):
        try:
            primitive = mos.mos("nfet_01v8", w=step * 0.05, l=0.5, fingers=4, rows=2)
        except ValueError as error:
            assert str(error).startswith("rows:")
            continue
        assert _reached(primitive), primitive.name


def test_an_open_body_is_drawn_only_through_the_composite_entry():
    device = mos.body_open("nfet_01v8", w=1.0, l=0.15, fingers=2)
    assert not _tap_strips(device)
    assert "B" not in device.terminals
    with pytest.raises(ValueError, match="^tap: 'none' leaves the body open"):
        mos.mos("pfet_01v8", tap="none")


def test_parameter_sets_never_share_a_name():
    names = {}
    grid = itertools.product(["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"], [0.42, 0.5, 1.0, 10.0],
                             [0.15, 0.5, 1.0, 1.5], [1, 2, 8, 10], [0, 1, 2], ["top", "bottom"],
                             ["none", "row", "ring"], [1, 2], [1, 2], [1, 2, 16], ["rail", "wide"], [1, 4])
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
    rows = {row[0]: row for row in gallery.entries()}
    for cell in (cell for cell in gallery_cells if cell.name in rows):
        layout, top = load(gallery_files / "gds" / f"{cell.name}.gds")
        active, others = gate_channels(layout, top)
        dbu = layout.dbu
        drawn = sorted((round(box.height() * dbu, 3), round(box.width() * dbu, 3)) for box in active)
        lines = [text.split() for text in cell.spice.splitlines() if text.startswith("XM")]
        written = sorted((float(words[6][2:]), float(words[7][2:])) for words in lines)
        assert drawn == written, cell.name
        assert all(words[6].startswith("W=") and words[7].startswith("L=") and words[8] == "nf=1" for words in lines)
        assert len(lines) == len(cell.devices) == rows[cell.name][4], cell.name
        stack = int(cell.name.split("_r")[1].split("_")[0]) if "_r" in cell.name else 1
        name_dummies = int(cell.name.split("_d")[1].split("_")[0])
        assert len(others) == 2 * name_dummies * stack, cell.name


def test_low_threshold_devices_carry_their_implant_over_every_gate(gallery_cells):
    for cell in gallery_cells:
        layout = cell.layout
        gates = kdb.Region(cell.cell.begin_shapes_rec(layout.layer(66, 20))) & \
            kdb.Region(cell.cell.begin_shapes_rec(layout.layer(65, 20)))
        implant = kdb.Region(cell.cell.begin_shapes_rec(layout.layer(125, 44)))
        if "_lvt_" in cell.name:
            assert (gates - implant).is_empty(), cell.name
            device = re.search(r"[np]fet_01v8_lvt", cell.name)[0]
            assert f" sky130_fd_pr__{device} " in cell.spice, cell.name
        else:
            assert implant.is_empty(), cell.name


def test_rows_join_sources_and_drains_on_met4(gallery_cells, gallery_files):
    names = {mos.mos_name(*row) for row in gallery.MOS if row.rows > 1}
    stacked = [cell for cell in gallery_cells if cell.name in names]
    assert len(stacked) >= 4
    for cell in stacked:
        layout, top = load(gallery_files / "gds" / f"{cell.name}.gds")
        labels = port_labels(layout, top)
        assert labels["S"][0][0] == labels["D"][0][0] == "met4", cell.name
        assert labels["G"][0][0] == "met2", cell.name


def test_odd_fingers_hang_right_dummies_on_the_drain():
    device = mos.mos("nfet_01v8", w=0.42, l=0.15, fingers=1, dummies=1)
    assert device.ports == ["D", "G", "S", "B"]
    device = mos.mos("nfet_01v8", w=0.42, l=0.15, fingers=3, dummies=2, gate="bottom", tap="ring")
    assert device.spice.count(" sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1") == 3


# the wide drawing: one parameter just past each of its own limits, and the limit itself
WIDE = {"device_name": "nfet_01v8", "w": 1.0, "l": 0.15, "fingers": 2, "dummies": 1, "source_columns": 2,
        "drain_columns": 2, "straps": "wide"}
WIDE_PAST_LIMITS = [
    ({"w": 0.925}, "w"),
    ({"source_columns": 1}, "source_columns"),
    ({"drain_columns": 1}, "drain_columns"),
    ({"rows": 2, "fingers": 4}, "rows"),
    ({"straps": "met4"}, "straps"),
]


@pytest.mark.parametrize("change, parameter", WIDE_PAST_LIMITS)
def test_wide_parameter_past_limit_raises(change, parameter):
    with pytest.raises(ValueError, match=rf"^{parameter}:"):
        mos.mos(**{**WIDE, **change})


def test_wide_limits_themselves_are_accepted():
    assert mos.wide_min_width(technology()) == pytest.approx(0.93)
    for device in sorted(DEVICES):
        low = DEVICES[device]["min_l"]
        mos.mos(**{**WIDE, "device_name": device, "w": 0.93, "l": low, "fingers": 1, "dummies": 0})
        mos.mos(**{**WIDE, "device_name": device, "w": 20.0, "l": 20.0, "dummies": 4, "source_columns": 4,
                   "drain_columns": 4})


def _layer(primitive, number, datatype):
    return kdb.Region(primitive.cell.begin_shapes_rec(primitive.layout.layer(number, datatype))).merged()


@pytest.mark.parametrize("fingers, dummies, gate", [(1, 0, "top"), (2, 1, "bottom"), (3, 2, "top")])
def test_wide_fingers_are_gated_at_both_ends_and_strapped_over_their_length(fingers, dummies, gate):
    primitive = mos.mos(**{**WIDE, "w": 10.0, "fingers": fingers, "dummies": dummies, "gate": gate})
    assert primitive.name.endswith("_c22_sw")
    diffusion = _layer(primitive, 65, 20).bbox()
    poly = _layer(primitive, 66, 20)
    licon = _layer(primitive, 66, 44)
    gates = (poly & kdb.Region(diffusion)).merged()
    assert gates.count() == fingers + 2 * dummies
    poly_contacts = licon & poly
    above = [box for box in (p.bbox() for p in poly_contacts.each()) if box.bottom > diffusion.top]
    below = [box for box in (p.bbox() for p in poly_contacts.each()) if box.top < diffusion.bottom]
    # every active finger runs into a contacted bar at each end
    active = [p.bbox() for p in gates.each()][dummies:dummies + fingers]
    for finger in active:
        column = kdb.Region(kdb.Box(finger.left, diffusion.bottom - 2000, finger.right, diffusion.top + 2000))
        assert (poly & column).merged().bbox().height() > diffusion.height()
    assert above and below
    # met1 and met2 run the whole strip, and the met3 buses carry S and D
    strips = (_layer(primitive, 67, 20) & kdb.Region(diffusion)).merged()
    met1 = _layer(primitive, 68, 20)
    met2 = _layer(primitive, 69, 20)
    for strip in strips.each():
        box = strip.bbox()
        assert not (met1 & kdb.Region(box)).is_empty() and not (met2 & kdb.Region(box)).is_empty()
    assert primitive.terminals["S"][0][0] == "met3" and primitive.terminals["D"][0][0] == "met3"
    assert len(primitive.terminals["S"]) == len(primitive.terminals["D"]) == 2


def test_wide_buses_stay_under_the_wide_met3_spacing():
    for width in (0.93, 5.0, 7.3, 10.0, 20.0):
        primitive = mos.mos(**{**WIDE, "w": width})
        met3 = _layer(primitive, 70, 20)
        assert all(p.bbox().height() <= 3000 for p in met3.each()), width
        assert met3.space_check(300).is_empty(), width


@pytest.mark.parametrize("straps", ["rail", "wide"])
@pytest.mark.parametrize("contacts", [1, 2, 3, 4])
def test_gate_contact_rows_stand_apart_in_every_bar(straps, contacts):
    parameters = dict(WIDE, w=3.0, fingers=4, gate_contacts=contacts)
    if straps == "rail":
        parameters = dict(device_name="nfet_01v8", w=1.0, l=0.15, fingers=4, dummies=1, gate_contacts=contacts)
    primitive = mos.mos(**parameters)
    assert ("_gc" in primitive.name) == (contacts > 1)
    assert contacts == 1 or f"_gc{contacts}" in primitive.name
    diffusion = _layer(primitive, 65, 20).bbox()
    above = kdb.Region(kdb.Box(diffusion.left, diffusion.top, diffusion.right, diffusion.top + 3000))
    below = kdb.Region(kdb.Box(diffusion.left, diffusion.bottom - 3000, diffusion.right, diffusion.bottom))
    poly_cuts = _layer(primitive, 66, 44) & _layer(primitive, 66, 20)
    mcons = _layer(primitive, 67, 44)
    # Magic merges cuts closer than licon.2 (mcons closer than ct.2) into one contact that it
    # joins at a single node, so every row of a bar must stand further apart than that
    for side in [above, below] if straps == "wide" else [above]:
        rows = sorted({p.bbox().bottom for p in (poly_cuts & side).each()})
        assert len(rows) == contacts, rows
        assert all(b - a - 170 > 170 for a, b in zip(rows, rows[1:])), rows
        over = sorted({p.bbox().bottom for p in (mcons & side & _layer(primitive, 68, 20)).each()})
        assert all(b - a - 170 > 190 for a, b in zip(over, over[1:])), over
