"""Guard rings alone: DRC through sign-off, and the own check where sign-off's LVS cannot judge them."""

import subprocess

import klayout.db as kdb
import pytest

from cedprim import guard
from cedprim.checks import guard as guard_check
from cedprim.tech import LAYERS

# the cells of tests/cases/rings.toml: kind, width, height, well; the n-well ring at its smallest hole
RINGS = [("substrate", 2.0, 2.0, "ring"), ("nwell", 2.01, 2.01, "ring"), ("nwell", 2.0, 2.0, "fill"),
         ("substrate", 1.0, 40.0, "ring")]


@pytest.fixture(scope="module")
def rings(root):
    built = []
    for folder in ("gds", "spice"):
        (root / "build" / "cases" / folder).mkdir(parents=True, exist_ok=True)
    for kind, width, height, well in RINGS:
        ring = guard.guard_ring(kind, width, height, well=well)
        ring.write_gds(root / "build" / "cases" / "gds" / f"{ring.name}.gds")
        ring.write_spice(root / "build" / "cases" / "spice" / f"{ring.name}.spice")
        built.append(ring)
    return built


def _signoff(root, only):
    result = subprocess.run(["signoff", "run", "tests/cases/rings.toml", "--only", only, "-v"], cwd=root,
                            capture_output=True, text=True)
    return result.stdout + result.stderr


def test_the_config_lists_the_rings(root, rings):
    text = (root / "tests" / "cases" / "rings.toml").read_text()
    assert all(f'"{ring.name}"' in text for ring in rings)


def test_rings_alone_are_drc_clean_through_signoff(root, rings):
    report = _signoff(root, "drc")
    assert f"PASS  drc          {len(rings)} of {len(rings)} items passed" in report, report


def test_signoff_lvs_still_refuses_a_ring_alone(root, rings):
    # the finding behind the 'tool:' row; once sign-off judges a ring alone, the row goes
    report = _signoff(root, "lvs")
    refused = [ring.name for ring in rings if f"fail {ring.name}: the schematic holds no device" in report]
    assert refused == [ring.name for ring in rings], report


def test_rings_alone_pass_the_own_check(root, rings):
    for ring in rings:
        passed, lines = guard_check.ring_alone(root / "build" / "cases" / "gds" / f"{ring.name}.gds")
        assert passed, lines


def _ring():
    return guard.guard_ring("substrate", 4.0, 4.0)


def _cut(ring, name, box):
    index = ring.layout.layer(*LAYERS[name])
    region = kdb.Region(ring.cell.shapes(index)) - kdb.Region(box)
    ring.cell.shapes(index).clear()
    ring.cell.shapes(index).insert(region)


def _check(ring, tmp_path):
    path = tmp_path / f"{ring.name}.gds"
    ring.write_gds(path)
    return guard_check.ring_alone(path)


@pytest.mark.parametrize("layer", ["tap", "li", "met1"])
def test_a_ring_opened_on_one_layer_fails(tmp_path, layer):
    ring = _ring()
    # the bottom side is 0.29 um tall, from -0.29 to 0 um; cut 0.1 um out of its middle
    _cut(ring, layer, kdb.Box(1950, -400, 2050, 100))
    passed, lines = _check(ring, tmp_path)
    assert not passed
    assert any(f"its {layer} is" in line for line in lines), lines


def test_a_missing_contact_opens_a_gap_past_the_pitch(tmp_path):
    ring = _ring()
    passed, _lines = _check(ring, tmp_path)
    assert passed
    index = ring.layout.layer(*LAYERS["licon"])
    cuts = sorted((shape.bbox() for shape in ring.cell.shapes(index).each()), key=lambda box: (box.bottom, box.left))
    ring.cell.shapes(index).clear()
    for box in cuts[:2] + cuts[3:]:
        ring.cell.shapes(index).insert(box)
    passed, lines = _check(ring, tmp_path)
    assert not passed and any("apart, more than" in line for line in lines), lines


def test_a_device_or_a_second_label_fails(tmp_path):
    ring = _ring()
    ring.cell.shapes(ring.layout.layer(*LAYERS["poly"])).insert(kdb.Box(1000, 1000, 1150, 2000))
    passed, lines = _check(ring, tmp_path)
    assert not passed and any("holds poly" in line for line in lines)
    ring = _ring()
    ring.cell.shapes(ring.layout.layer(68, 16)).insert(kdb.Text("OTHER", kdb.Trans(-145, 2000)))
    passed, lines = _check(ring, tmp_path)
    assert not passed and any("2 net labels" in line for line in lines), lines

