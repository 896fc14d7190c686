import klayout.db as kdb
import pytest

from cedprim import guard, mirror, mos, pair
from cedprim.tech import technology
from layout_reading import load, region


def _ring_cells(gallery_cells):
    return [cell for cell in gallery_cells if "_tring" in cell.name or cell.name.endswith(("_gs", "_gn"))]


def test_gallery_has_both_rings_around_devices(gallery_cells):
    names = [cell.name for cell in _ring_cells(gallery_cells)]
    assert any(name.startswith("nfet") and "_tring" in name for name in names)
    assert any(name.startswith("pfet") and "_tring" in name for name in names)
    assert any(name.endswith("_gs") for name in names) and any(name.endswith("_gn") for name in names)


def test_rings_are_closed_around_the_device(gallery_cells, gallery_files):
    for cell in _ring_cells(gallery_cells):
        layout, top = load(gallery_files / "gds" / f"{cell.name}.gds")
        tap = region(layout, top, (65, 44))
        rings = [polygon for polygon in tap.each() if polygon.holes() >= 1]
        assert len(rings) == 1, f"{cell.name}: {len(rings)} closed tap rings"
        hole = kdb.Region(kdb.Polygon(list(rings[0].each_point_hole(0))))
        diffusion = region(layout, top, (65, 20))
        assert (diffusion - hole).is_empty(), f"{cell.name}: diffusion outside the ring"


def test_ring_has_contacts_along_every_side(gallery_files, gallery_cells):
    width = guard.ring_width(technology())
    for cell in _ring_cells(gallery_cells):
        layout, top = load(gallery_files / "gds" / f"{cell.name}.gds")
        tap = region(layout, top, (65, 44))
        outer = [polygon for polygon in tap.each() if polygon.holes() >= 1][0].bbox()
        licon = region(layout, top, (66, 44))
        licon.merged_semantics = False
        sides = {"bottom": (kdb.Box(outer.left, outer.bottom, outer.right, outer.bottom + width), 0),
                 "top": (kdb.Box(outer.left, outer.top - width, outer.right, outer.top), 0),
                 "left": (kdb.Box(outer.left, outer.bottom, outer.left + width, outer.top), 1),
                 "right": (kdb.Box(outer.right - width, outer.bottom, outer.right, outer.top), 1)}
        for name, (side, axis) in sides.items():
            centres = sorted((cut.bbox().center().x, cut.bbox().center().y)[axis]
                             for cut in licon.inside(kdb.Region(side)).each())
            ends = (side.left, side.right) if axis == 0 else (side.bottom, side.top)
            gaps = [b - a for a, b in zip([ends[0]] + centres, centres + [ends[1]])]
            assert centres and max(gaps) <= guard.MAX_CONTACT_PITCH * 1000, \
                f"{cell.name} {name}: largest contact gap {max(gaps)} nm"


@pytest.mark.parametrize("change, parameter", [
    ({"width": 0.995}, "width"), ({"height": 1000.005}, "height"),
    ({"kind": "pwell"}, "kind"), ({"well": "open"}, "well"), ({"kit": "nokit"}, "kit"),
])
def test_ring_parameter_past_limit_raises(change, parameter):
    with pytest.raises(ValueError, match=rf"^{parameter}:"):
        guard.guard_ring(**change)


def _labels(primitive):
    return sorted(shape.text_string for index in primitive.layout.layer_indexes()
                  for shape in primitive.cell.shapes(index).each(kdb.Shapes.STexts))


def _wells(primitive):
    return kdb.Region(primitive.cell.begin_shapes_rec(primitive.layout.layer(64, 20))).merged()


@pytest.mark.parametrize("device, kind, net", [("nfet_01v8", "nwell", "VNW"), ("pfet_01v8", "substrate", "VSUB")])
def test_a_ring_of_the_other_type_adds_one_port(device, kind, net):
    ringed = guard.around(mos.mos(device, w=1.0, l=0.15, fingers=2, dummies=1), kind)
    assert ringed.ports == ["D", "G", "S", "B", net]
    assert f".subckt {ringed.name} D G S B {net}\n" in ringed.spice
    assert ringed.spice.count(" D G S B sky130_fd_pr__") == 2
    assert _labels(ringed) == sorted(["D", "G", "S", "B", net])
    with pytest.raises(ValueError, match="^net:"):
        guard.around(ringed, kind)


@pytest.mark.parametrize("device, kind, suffix", [("nfet_01v8", "substrate", "gs"), ("pfet_01v8", "nwell", "gn"),
                                                  ("pfet_01v8_lvt", "nwell", "gn")])
@pytest.mark.parametrize("straps", ["rail", "wide"])
def test_a_ring_of_the_body_type_is_the_body_tap(device, kind, suffix, straps):
    columns = {"source_columns": 2, "drain_columns": 2} if straps == "wide" else {}
    bare = mos.mos(device, w=1.0, l=0.35, fingers=2, dummies=1, straps=straps, **columns)
    name = bare.name
    ringed = guard.around(bare, kind)
    assert ringed.name == f"{name}_{suffix}"
    assert ringed.ports == ["D", "G", "S", "B"]
    assert f".subckt {ringed.name} D G S B\n" in ringed.spice and f".ends {ringed.name}" in ringed.spice
    assert ringed.spice.count(" D G S B sky130_fd_pr__") == 2
    # the tap row and the ring both carry B, and nothing else labels the ring
    assert _labels(ringed) == ["B", "B", "D", "G", "S"]
    assert len(ringed.terminals["B"]) == 2
    wells = _wells(ringed)
    if kind == "nwell":
        # one filled well that holds the pfets' own
        assert wells.count() == 1 and wells[0].holes() == 0
    else:
        assert wells.is_empty()


def test_matched_and_body_open_devices_take_a_ring_of_their_body_type():
    quad = guard.around(pair.pair("pfet_01v8", w=1.0, l=0.35, unit_fingers=2, units=2, pattern="quad"), "nwell")
    assert quad.ports == list(pair.PORTS) and _wells(quad).count() == 1
    current = guard.around(mirror.mirror("nfet_01v8", w=1.0, l=0.5, ratios=(1, 2)), "substrate")
    assert current.ports == ["DREF", "D1", "S", "B"]
    assert f".subckt {current.name} DREF D1 S B\n" in current.spice
    # a body left open is tied by the ring alone
    opened = guard.around(mos.body_open("nfet_01v8", w=1.0, l=0.15, fingers=2), "substrate")
    assert opened.ports == ["D", "G", "S", "B"] and _labels(opened) == ["B", "D", "G", "S"]


@pytest.mark.parametrize("build, parameter, words", [
    (lambda: guard.around(mos.mos("pfet_01v8", w=1.0, l=0.15, fingers=2), "nwell", well="ring"),
     "well", "fills its hole"),
    (lambda: guard.around(mos.mos("nfet_01v8", w=1.0, l=0.15, fingers=2), "nwell", well="fill"),
     "well", "take 'ring'"),
    (lambda: guard.around(mos.mos("nfet_01v8", w=1.0, l=0.15, fingers=2), "substrate", net="VSUB"),
     "net", "takes the body's net 'B'"),
    (lambda: guard.around(mos.mos("pfet_01v8", w=1.0, l=0.15, fingers=2), "nwell", net="VNW"),
     "net", "takes the body's net 'B'"),
    (lambda: guard.around(mos.body_open("nfet_01v8", w=1.0, l=0.15, fingers=2), "nwell"),
     "kind", "leaves its body open"),
    (lambda: guard.around(mos.mos("nfet_01v8", w=1.0, l=0.15, fingers=2), "substrate", body="W"),
     "body", "no port 'W'"),
    (lambda: guard.around(guard.pocketed(mos.body_open("nfet_01v8", w=1.0, l=0.15, fingers=2)), "substrate"),
     "primitive", "deep n-well pocket"),
    (lambda: guard.around(guard.guard_ring("substrate", 2.0, 2.0), "nwell"),
     "primitive", "holds no devices"),
    (lambda: guard.around(mos.mos("nfet_01v8", w=1.0, l=0.15, fingers=2), "pwell"),
     "kind", "allowed"),
])
def test_a_ring_that_cannot_be_drawn_clean_is_refused_by_name(build, parameter, words):
    with pytest.raises(ValueError, match=rf"^{parameter}:.*{words}"):
        build()


def test_a_cut_ring_is_seen_as_open(tmp_path):
    ring = guard.guard_ring("substrate", 2.0, 2.0)
    tap = ring.layout.layer(65, 44)
    cut = kdb.Region(kdb.Box(900, -400, 1100, 0))
    shapes = kdb.Region(ring.cell.shapes(tap)) - cut
    ring.cell.shapes(tap).clear()
    ring.cell.shapes(tap).insert(shapes)
    ring.write_gds(tmp_path / "open.gds")
    layout, top = load(tmp_path / "open.gds")
    assert not [polygon for polygon in region(layout, top, (65, 44)).each() if polygon.holes()]


def test_a_pocket_takes_a_device_with_its_body_open():
    with pytest.raises(ValueError, match="^body:.*ties its body itself"):
        guard.pocketed(mos.mos("nfet_01v8", w=1.0, l=0.15, fingers=2))
    with pytest.raises(ValueError, match="^body:.*no port 'W'"):
        guard.pocketed(mos.body_open("nfet_01v8", w=1.0, l=0.15, fingers=2), body="W")
    with pytest.raises(ValueError, match="^net: 'S'"):
        guard.pocketed(mos.body_open("nfet_01v8", w=1.0, l=0.15, fingers=2), supply="S")
    pocket = guard.pocketed(mos.body_open("nfet_01v8", w=1.0, l=0.15, fingers=2))
    assert pocket.ports == ["D", "G", "S", "VSS", "VDD", "VSUB"]
    assert pocket.spice.count(" D G S VSS sky130_fd_pr__nfet_01v8 ") == 2


def test_the_pocket_keeps_the_deep_nwell_rules(gallery_cells):
    tech = technology()
    for cell in (cell for cell in gallery_cells if cell.name.endswith("_pocket")):
        layout = cell.layout
        deep = kdb.Region(cell.cell.begin_shapes_rec(layout.layer(64, 18))).merged()
        well = kdb.Region(cell.cell.begin_shapes_rec(layout.layer(64, 20))).merged()
        assert deep.count() == 1 and deep.bbox().width() >= tech.rule("dnwell.2")
        box = deep.bbox()
        band = kdb.Region(box.enlarged(tech.rule("nwell.5a"), tech.rule("nwell.5a"))) - \
            kdb.Region(box.enlarged(-tech.rule("nwell.5b"), -tech.rule("nwell.5b")))
        assert (band - well).is_empty(), cell.name
        rings = [polygon for polygon in well.each() if polygon.holes() == 1]
        inner = kdb.Region([polygon for polygon in well.each() if polygon.holes() == 0])
        assert len(rings) == 1, cell.name
        # a pfet's own n-well lies inside the deep n-well, nwell.2a from the ring's well
        assert inner.is_empty() == cell.name.startswith("nfet"), cell.name
        assert (inner - kdb.Region(box)).is_empty(), cell.name
        assert inner.separation_check(kdb.Region(rings[0]), tech.rule("nwell.2a")).is_empty(), cell.name


def test_a_pocket_joins_a_pfet_body_to_its_supply():
    with pytest.raises(ValueError, match="^body:.*is a pfet.*tap 'row'"):
        guard.pocketed(mos.body_open("pfet_01v8", w=1.0, l=0.25, fingers=2))
    pocket = guard.pocketed(mos.mos("pfet_01v8_lvt", w=2.0, l=0.35, fingers=2))
    assert pocket.ports == ["D", "G", "S", "VDD", "VSS", "VSUB"]
    assert pocket.spice.count(" D G S VDD sky130_fd_pr__pfet_01v8_lvt ") == 2
    labels = [shape.text_string for index in pocket.layout.layer_indexes()
              for shape in pocket.cell.shapes(index).each(kdb.Shapes.STexts)]
    assert "B" not in labels and "VDD" in labels


@pytest.mark.parametrize("width, height, parameter", [(2.005, 3.0, "width"), (3.0, 2.005, "height")])
def test_an_nwell_ring_refuses_a_hole_under_the_kit_minimum(width, height, parameter):
    assert guard.smallest_hole(technology()) == pytest.approx(2.01)
    with pytest.raises(ValueError, match=rf"^{parameter}: a hollow n-well ring takes a hole of at least 2.01 um"):
        guard.guard_ring("nwell", width, height)
    # a filled well has no hole, and a substrate ring no well
    guard.guard_ring("nwell", width, height, well="fill")
    guard.guard_ring("substrate", width, height)


def _well_hole(primitive):
    well = kdb.Region(primitive.cell.begin_shapes_rec(primitive.layout.layer(64, 20))).merged()
    ring = [polygon for polygon in well.each() if polygon.holes() == 1][0]
    return kdb.Polygon(list(ring.each_point_hole(0))).bbox()


def test_an_nwell_ring_at_the_smallest_hole_keeps_nwell_2a():
    tech = technology()
    hole = _well_hole(guard.guard_ring("nwell", 2.01, 2.01))
    assert hole.width() == hole.height() == tech.rule("nwell.2a")
    # a ring around a cell smaller than that hole grows to it
    hole = _well_hole(guard.around(mos.mos("nfet_01v8", w=0.42, l=0.15, fingers=1), "nwell"))
    assert min(hole.width(), hole.height()) >= tech.rule("nwell.2a")
