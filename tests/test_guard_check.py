import math

import klayout.db as kdb
import pytest

from cedprim import guard, mos
from cedprim.checks import guard as guard_check


def _pocket():
    return guard.pocketed(mos.body_open("nfet_01v8", w=1.0, l=0.15, fingers=2, dummies=1))


def _layer(primitive, name):
    from cedprim.tech import LAYERS
    return primitive.layout.layer(*LAYERS[name])


def _replace(primitive, name, region):
    shapes = primitive.cell.shapes(_layer(primitive, name))
    shapes.clear()
    shapes.insert(region)


def _region(primitive, name):
    return kdb.Region(primitive.cell.shapes(_layer(primitive, name)))


def _write(primitive, folder, suffix=""):
    path = folder / f"{primitive.name}{suffix}.gds"
    primitive.write_gds(path)
    return path


def test_a_correct_pocket_passes(tmp_path):
    passed, lines = guard_check.check(_write(_pocket(), tmp_path))
    assert passed, lines
    assert "3 closed rings, 1 pockets" in lines[-1]


def test_a_ring_with_one_gap_fails(tmp_path):
    pocket = _pocket()
    outer = pocket.terminals["VSUB"][0][1]
    cut = kdb.Region(kdb.Box(outer.center[0] - 100, outer.bottom, outer.center[0] + 100, outer.bottom + 400))
    _replace(pocket, "tap", _region(pocket, "tap") - cut)
    passed, lines = guard_check.check(_write(pocket, tmp_path))
    assert not passed
    assert any("neither a straight row nor a closed loop" in line for line in lines)
    assert any("no p+ substrate ring around it" in line for line in lines)


def test_a_pocket_without_its_outer_ring_fails(tmp_path):
    pocket = _pocket()
    well = _region(pocket, "nwell").bbox()
    _replace(pocket, "tap", _region(pocket, "tap") & kdb.Region(well))
    passed, lines = guard_check.check(_write(pocket, tmp_path))
    assert not passed
    assert [line for line in lines if "fail" not in line] == \
        [f"{pocket.name}: deep n-well at ({_region(pocket, 'dnwell').bbox().left / 1000:.3f}, "
         f"{_region(pocket, 'dnwell').bbox().bottom / 1000:.3f}) has no p+ substrate ring around it"]


@pytest.mark.parametrize("layer, ring", [("tap", "n+ tap ring"), ("nwell", "n-well ring")])
def test_a_pocket_without_its_well_ring_fails(tmp_path, layer, ring):
    pocket = _pocket()
    deep = _region(pocket, "dnwell").bbox()
    if layer == "tap":
        band = kdb.Region(deep.enlarged(400, 400)) - kdb.Region(deep.enlarged(-1030, -1030))
        _replace(pocket, "tap", _region(pocket, "tap") - band)
    else:
        _replace(pocket, "nwell", kdb.Region())
    passed, lines = guard_check.check(_write(pocket, tmp_path))
    assert not passed
    assert any(f"no {ring}" in line for line in lines), lines


def test_contacts_one_pitch_too_far_apart_fail(tmp_path):
    pocket = _pocket()
    contacts = _region(pocket, "licon")
    contacts.merged_semantics = False
    inner = _region(pocket, "tap") & kdb.Region(_region(pocket, "dnwell").bbox())
    on_ring = [cut for cut in (contacts & inner).each() if cut.bbox().bottom == min(
        other.bbox().bottom for other in (contacts & inner).each())]
    middle = sorted(on_ring, key=lambda cut: cut.bbox().left)[len(on_ring) // 2]
    _replace(pocket, "licon", contacts - kdb.Region(middle))
    passed, lines = guard_check.check(_write(pocket, tmp_path))
    assert not passed
    assert any("contacts" in line and "more than 0.68 um" in line for line in lines), lines


def test_the_largest_gap_is_found_in_any_order():
    ring = kdb.Polygon(kdb.Box(0, 0, 4000, 4000))
    ring.insert_hole(kdb.Box(300, 300, 3700, 3700))
    def along(position):
        side, offset = divmod(position, 3700)
        return [(150 + offset, 150), (3850, 150 + offset), (3850 - offset, 3850), (150, 3850 - offset)][side]
    centres = [along(position) for position in range(0, 14800, 600)]
    sparse = [centre for centre in centres if centre != (1350, 150)]
    for order in (centres, centres[::-1], centres[5:] + centres[:5]):
        contacts = kdb.Region([kdb.Box(x - 85, y - 85, x + 85, y + 85) for x, y in order])
        assert guard_check.largest_gap(ring, contacts) == pytest.approx(600)
    for order in (sparse, sparse[::-1], sparse[9:] + sparse[:9]):
        contacts = kdb.Region([kdb.Box(x - 85, y - 85, x + 85, y + 85) for x, y in order])
        assert guard_check.largest_gap(ring, contacts) == pytest.approx(1200)
    assert guard_check.largest_gap(ring, kdb.Region()) == math.inf


@pytest.mark.parametrize("polygon, shape", [
    (kdb.Polygon(kdb.Box(0, 0, 100, 10)), "row"),
    (kdb.Polygon([kdb.Point(0, 0), kdb.Point(100, 0), kdb.Point(100, 100), kdb.Point(50, 100),
                  kdb.Point(50, 50), kdb.Point(0, 50)]), "open"),
])
def test_shapes_are_told_apart(polygon, shape):
    assert guard_check.shape_of(polygon) == shape


# the pocket and ring check, and the check of a ring drawn alone (tests/test_ring_alone.py)
@pytest.mark.parametrize("judge, flags", [(guard_check.check, []), (guard_check.ring_alone, ["--alone"])])
def test_missing_empty_or_garbled_input_fails(tmp_path, judge, flags):
    with pytest.raises(guard_check.GuardError, match="no such file"):
        judge(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a layout")
    with pytest.raises(guard_check.GuardError):
        judge(garbled)
    layout = kdb.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(guard_check.GuardError, match="empty"):
        judge(tmp_path / "empty.gds")
    assert guard_check.main(flags + [str(tmp_path / "none.gds")]) == 1


def test_the_command_passes_a_clean_cell_and_fails_a_broken_one(tmp_path, capsys):
    clean = _write(_pocket(), tmp_path, "_clean")
    assert guard_check.main([str(clean)]) == 0
    pocket = _pocket()
    _replace(pocket, "tap", _region(pocket, "tap") & kdb.Region(_region(pocket, "nwell").bbox()))
    assert guard_check.main([str(clean), str(_write(pocket, tmp_path, "_broken"))]) == 1
    assert "1 of 2 cells pass" in capsys.readouterr().out
