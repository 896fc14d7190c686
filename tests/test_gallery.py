import subprocess

import pytest

from cedprim import gallery, mos
from cedprim.tech import DEVICES


def test_committed_config_and_deck_are_the_generated_ones(root):
    assert (root / "signoff" / "primitives.toml").read_text() == gallery.signoff_config()
    assert (root / "benches" / "drive.sp").read_text() == gallery.drive_deck()


def test_gallery_covers_the_required_sets():
    rows = gallery.MOS
    for device in ("nfet_01v8", "pfet_01v8"):
        mine = [row for row in rows if row.device == device]
        assert any(row.w == 0.42 and row.l == 0.15 for row in mine)
        assert {0.15, 0.5, 1.0} <= {row.l for row in mine}
        assert {1, 2, 8} <= {row.fingers for row in mine}
        assert {0, 1, 2} <= {row.dummies for row in mine}
    assert {kind for _, kind, _ in gallery.GUARDED} == {"substrate", "nwell"}
    assert len(gallery.entries()) >= 16


@pytest.mark.parametrize("device", sorted(DEVICES))
def test_gallery_holds_both_ends_of_every_range(device):
    mine = [row for row in gallery.MOS if row.device == device]
    ends = {
        "w": (DEVICES[device]["min_w"], mos.LIMITS["w"]),
        "l": (DEVICES[device]["min_l"], min(mos.LIMITS["l"], DEVICES[device]["max_l"])),
        "fingers": mos.LIMITS["fingers"], "dummies": mos.LIMITS["dummies"],
        "source_columns": mos.LIMITS["columns"], "drain_columns": mos.LIMITS["columns"],
        "rows": mos.LIMITS["rows"], "gate": mos.GATE_SIDES, "tap": mos.TAPS,
        "gate_contacts": mos.LIMITS["gate_contacts"],
    }
    for parameter, values in ends.items():
        held = {getattr(row, parameter) for row in mine}
        assert set(values) <= held, f"{device}: {parameter} at {sorted(set(values) - held)} is not in the gallery"


def test_every_gallery_cell_ties_its_body():
    for row in gallery.MOS:
        assert row.tap in ("row", "ring")
    for parameters, kind, well in gallery.GUARDED:
        assert parameters.tap in ("row", "ring")


def test_fault_patches_say_so_and_apply(root, tmp_path):
    patches = sorted((root / "tests" / "faults").glob("*.patch"))
    owners = {"drain_gate_short": "primitives", "spacing_cut": "primitives", "guard_ring_removed": "primitives",
              "coupling_caps_tenth": "lna", "cancel_width_half": "lna"}
    assert {patch.stem for patch in patches} == set(owners)
    for patch in patches:
        config = (root / "signoff" / f"{owners[patch.stem]}.toml").read_text()
        assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")
        assert f'patch = "tests/faults/{patch.name}"' in config
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=root,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr


def test_gallery_holds_rings_of_the_body_type_in_both_drawings():
    own = {(cell.device[0], kind, cell.straps) for cell, kind, well in gallery.GUARDED
           if (kind == "substrate") == cell.device.startswith("n")}
    assert own == {("n", "substrate", "rail"), ("n", "substrate", "wide"), ("p", "nwell", "rail"),
                   ("p", "nwell", "wide")}
    for name, _device, _total, _length, _fingers, ports in gallery.entries():
        if name.endswith(("_gs", "_gn")):
            assert ports[:4] == ["D", "G", "S", "B"] and len(ports) in (4, 5), name


def test_gallery_holds_the_most_gate_contacts_in_each_drawing():
    most = mos.LIMITS["gate_contacts"][1]
    held = {(row.straps, row.rows > 1) for row in gallery.MOS if row.gate_contacts == most}
    assert held >= {("rail", False), ("rail", True), ("wide", False)}
