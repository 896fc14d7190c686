import klayout.db as kdb
import pytest

from cedprim import gallery, guard, mos
from cedprim.checks import ring_spacing
from cedprim.checks.guard import GuardError
from cedprim.draw import Canvas
from cedprim.tech import technology
from layout_reading import load

GRID = 5

# what each kind of ring is measured against, by device and ring kind
EXPECTED = {
    ("n", "substrate"): ("p", {"diffusion": "difftap.3", "tap": "difftap.3"}),
    ("p", "substrate"): ("p", {"diffusion": "difftap.3", "tap": "difftap.3", "n-well": "difftap.11"}),
    ("n", "nwell"): ("n hollow", {"n-diffusion": "difftap.9", "tap": "difftap.11", "well hole": "nwell.2a"}),
    ("p", "nwell"): ("n fill", {"diffusion": "difftap.3", "tap": "difftap.3"}),
}

# toward the side named, the ring moves this way
TOWARD = {"left": (1, 0), "right": (-1, 0), "bottom": (0, 1), "top": (0, -1)}


def _guarded():
    return [(mos.mos_name(*cell) + ("_gs" if kind == "substrate" else "_gn"), cell.device[0], kind)
            for cell, kind, _well in gallery.GUARDED]


def _hole(layout, cell):
    _kind, ring = ring_spacing.outer_ring(ring_spacing.taps(layout, cell))
    return ring_spacing._hole(ring)


def _move_ring(layout, cell, side, distance):
    """Move every shape that is not wholly inside the ring's hole by distance towards side."""
    hole = _hole(layout, cell)
    dx, dy = (distance * step for step in TOWARD[side])
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        ring = [shape for shape in shapes.each()
                if not (hole.contains(shape.bbox().p1) and hole.contains(shape.bbox().p2))]
        for shape in ring:
            shape.transform(kdb.Trans(dx, dy))


def _slack(rows):
    """The spacing row with the least room over its rule."""
    return min((row for row in rows if row.side in TOWARD), key=lambda row: row.measured - row.limit)


@pytest.mark.parametrize("name, polarity, kind", _guarded())
def test_every_guarded_gallery_cell_keeps_its_rules(gallery_files, name, polarity, kind):
    layout, cell = load(gallery_files / "gds" / f"{name}.gds")
    key, rows = ring_spacing.measure(layout, cell)
    expected_key, rules = EXPECTED[(polarity, kind)]
    assert key == expected_key
    assert {row.what: row.rule for row in rows} == rules
    for row in rows:
        print(f"{name}: {row.what} {row.measured / 1000:.3f} um ({row.side}), {row.rule} {row.limit / 1000:.3f} um")
    assert ring_spacing.faults(rows) == []


def test_rings_drawn_by_the_device_generator_keep_their_rules(gallery_files):
    names = [name for name in gallery.mos_cell_names() if "_tring" in name]
    assert names
    for name in names:
        passed, lines = ring_spacing.check(gallery_files / "gds" / f"{name}.gds")
        assert passed, "\n".join(lines)


@pytest.mark.parametrize("name, polarity, kind", [row for row in _guarded() if "_sw_" not in row[0]])
def test_a_ring_one_grid_step_past_its_rule_fails(gallery_files, name, polarity, kind):
    path = gallery_files / "gds" / f"{name}.gds"
    layout, cell = load(path)
    row = _slack(ring_spacing.measure(layout, cell)[1])

    # at the rule it passes
    _move_ring(layout, cell, row.side, row.measured - row.limit)
    rows = ring_spacing.measure(layout, cell)[1]
    assert ring_spacing.faults(rows) == []
    assert [found.measured for found in rows if found.what == row.what] == [row.limit]

    # one step closer it fails on that rule
    _move_ring(layout, cell, row.side, GRID)
    failed = ring_spacing.faults(ring_spacing.measure(layout, cell)[1])
    assert [(found.what, found.measured, found.rule) for found in failed if found.what == row.what] == \
        [(row.what, row.limit - GRID, row.rule)]


def _ring_with(boxes, kind="substrate"):
    """A ring alone around a 4 by 4 um hole, with diffusion boxes (nm) drawn in it in the order given."""
    ring = guard.guard_ring(kind, 4.0, 4.0, well="fill" if kind == "nwell" else "ring")
    diffusion = ring.layout.layer(65, 20)
    for box in boxes:
        ring.cell.shapes(diffusion).insert(kdb.Box(*box))
    return ring.layout, ring.cell


@pytest.mark.parametrize("boxes, side, gap", [
    ([(300, 1000, 600, 2000)], "left", 300),
    ([(3400, 1000, 3700, 2000)], "right", 300),
    ([(1000, 350, 2000, 1000), (1000, 3000, 2000, 3720)], "top", 280),
    ([(1000, 3000, 2000, 3720), (1000, 350, 2000, 1000)], "top", 280),
    ([(1000, 280, 2000, 1000), (1000, 3000, 2000, 3650)], "bottom", 280),
    ([(1000, 3000, 2000, 3650), (1000, 280, 2000, 1000)], "bottom", 280),
])
def test_the_least_gap_is_found_whatever_the_side_or_order(boxes, side, gap):
    _key, rows = ring_spacing.measure(*_ring_with(boxes))
    assert [(row.what, row.side, row.measured) for row in rows] == [("diffusion", side, gap)]


@pytest.mark.parametrize("gap, fails", [(270, False), (265, True)])
def test_diffusion_at_and_past_difftap_3_from_a_ring(gap, fails):
    for kind in ("substrate", "nwell"):
        rows = ring_spacing.measure(*_ring_with([(gap, 1000, 1000, 2000)], kind))[1]
        assert bool(ring_spacing.faults(rows)) == fails, (kind, rows)


def test_diffusion_across_the_ring_fails():
    rows = ring_spacing.measure(*_ring_with([(-100, 1000, 1000, 2000)]))[1]
    assert [row.measured for row in ring_spacing.faults(rows)] == [-100]


def test_a_hollow_nwell_ring_around_a_pfet_fails_nwell_2a():
    # review H1's drawing: the ring's well beside the pfet's own
    device = mos.mos("pfet_01v8", w=1.0, l=0.15, fingers=2, dummies=1)
    guard.surround(Canvas.wrap(technology(), device), "nwell", "VNW", well="ring")
    key, rows = ring_spacing.measure(device.layout, device.cell)
    failed = ring_spacing.faults(rows)
    assert key == "n hollow"
    assert [(row.what, row.rule, row.measured) for row in failed] == [("n-well", "nwell.2a", 80)]


def test_missing_or_garbled_input_fails(tmp_path, gallery_files):
    with pytest.raises(GuardError, match="no such file"):
        ring_spacing.check(tmp_path / "missing.gds")
    with pytest.raises(ring_spacing.SpacingError, match="no closed tap ring"):
        ring_spacing.check(gallery_files / "gds" / "nfet_01v8_w0p42_l0p15_f1_d0_gt_trow.gds")
    with pytest.raises(ring_spacing.SpacingError, match="holds nothing to measure"):
        ring_spacing.measure(*_ring_with([]))

    # a ring without its implant, and an n+ ring without its well
    layout, cell = _ring_with([(1000, 1000, 2000, 2000)])
    cell.shapes(layout.layer(94, 20)).clear()
    with pytest.raises(GuardError, match="no implant"):
        ring_spacing.measure(layout, cell)
    layout, cell = _ring_with([(1000, 1000, 2000, 2000)], "nwell")
    cell.shapes(layout.layer(64, 20)).clear()
    with pytest.raises(ring_spacing.SpacingError, match="lies in 0 n-wells"):
        ring_spacing.measure(layout, cell)


def test_the_command_fails_on_a_bad_cell_and_without_input(tmp_path, gallery_files, capsys):
    good = gallery_files / "gds" / f"{_guarded()[0][0]}.gds"
    assert ring_spacing.main([str(good)]) == 0
    assert ring_spacing.main([str(good), str(tmp_path / "missing.gds")]) == 1
    assert "1 of 2 cells pass" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        ring_spacing.main([])
