import subprocess

from cedprim import gallery


def test_committed_config_and_deck_are_the_generated_ones(root):
    assert (root / "signoff" / "primitives.toml").read_text() == gallery.signoff_config()
    assert (root / "benches" / "drive.sp").read_text() == gallery.drive_deck()


def test_gallery_covers_the_required_sets():
    rows = gallery.MOS
    for device in ("nfet_01v8", "pfet_01v8"):
        mine = [row for row in rows if row[0] == device]
        assert any(row[1] == 0.42 and row[2] == 0.15 for row in mine)
        assert {0.15, 0.5, 1.0} <= {row[2] for row in mine}
        assert {1, 2, 8} <= {row[3] for row in mine}
        assert {0, 1, 2} <= {row[4] for row in mine}
        assert {"top", "bottom"} <= {row[5] for row in mine}
        assert {"row", "ring"} <= {row[6] for row in mine}
    assert {kind for _, kind, _ in gallery.GUARDED} == {"substrate", "nwell"}
    assert len(gallery.entries()) >= 16


def test_every_gallery_cell_ties_its_body():
    for device, w, l, fingers, dummies, gate, tap in gallery.MOS:
        assert tap in ("row", "ring")
    for parameters, kind, well in gallery.GUARDED:
        assert parameters[6] in ("row", "ring")


def test_fault_patches_say_so_and_apply(root, tmp_path):
    patches = sorted((root / "tests" / "faults").glob("*.patch"))
    assert {patch.stem for patch in patches} == {"drain_gate_short", "spacing_cut"}
    config = (root / "signoff" / "primitives.toml").read_text()
    for patch in patches:
        assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")
        assert f'patch = "tests/faults/{patch.name}"' in config
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=root,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
