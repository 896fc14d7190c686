"""Drive of a device with 5 um fingers at L = 0.15 um after extraction, in the ff corner."""

import plain_ngspice

from cedprim import mos

CELL = "nfet_01v8_w5_l0p15_f8_d2_gt_trow"


def test_wide_fingers_keep_95_percent_drive(root, tmp_path, known_miss):
    device = mos.mos("nfet_01v8", w=5.0, l=0.15, fingers=8, dummies=2)
    assert device.name == CELL
    (root / "build" / "cases" / "gds").mkdir(parents=True, exist_ok=True)
    (root / "build" / "cases" / "spice").mkdir(parents=True, exist_ok=True)
    device.write_gds(root / "build" / "cases" / "gds" / f"{CELL}.gds")
    device.write_spice(root / "build" / "cases" / "spice" / f"{CELL}.spice")
    ratio = plain_ngspice.extracted_drive(root, tmp_path, "tests/cases/wide_finger.toml", CELL, 5.0, 0.15, 8, "ff")
    known_miss("drive_wide_finger", ratio >= 95.0, f"{CELL} keeps {ratio:.2f} % of the kit device's drive at ff")
