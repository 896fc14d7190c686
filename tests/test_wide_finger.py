"""Drive of wide and large nfets outside the gallery after extraction, in the ff corner."""

import plain_ngspice
import pytest

from cedprim import mos

# (miss name, parameters, kit finger width, kit devices)
CASES = [
    ("drive_wide_finger", dict(device_name="nfet_01v8", w=5.0, l=0.15, fingers=8, dummies=2), 5.0, 8),
    ("drive_rows_min_length", dict(device_name="nfet_01v8", w=1.0, l=0.15, fingers=60, dummies=2, rows=4), 1.0, 240),
]
# the nfet sizes of the wide drawing that stay out of the gallery, each in its best drawing
# (doc/primitives.rst, Wide fingers): three contact columns a strip
WIDE = dict(device_name="nfet_01v8", fingers=8, dummies=2, source_columns=3, drain_columns=3, straps="wide")
CASES += [
    ("drive_wide_5um", dict(WIDE, w=5.0, l=0.15), 5.0, 8),
    ("drive_wide_10um", dict(WIDE, w=10.0, l=0.15), 10.0, 8),
    ("drive_wide_20um_switch", dict(WIDE, w=20.0, l=0.18), 20.0, 8),
]
# the LNA reference's start finger, in the best of three drawings tried, and the widest
# nfet_01v8_lvt finger in the rail drawing, which the gallery holds in the wide drawing
CASES += [
    ("drive_lvt_rail_20um", dict(device_name="nfet_01v8_lvt", w=20.0, l=0.5, fingers=2, dummies=1), 20.0, 2),
    ("drive_lvt_start", dict(device_name="nfet_01v8_lvt", w=4.0, l=0.15, fingers=1, source_columns=3,
                             drain_columns=3, straps="wide"), 4.0, 1),
]


@pytest.mark.parametrize("miss, parameters, finger, count", CASES, ids=[case[0] for case in CASES])
def test_large_devices_keep_95_percent_drive(root, tmp_path, known_miss, miss, parameters, finger, count):
    device = mos.mos(**parameters)
    for folder in ("gds", "spice"):
        (root / "build" / "cases" / folder).mkdir(parents=True, exist_ok=True)
    device.write_gds(root / "build" / "cases" / "gds" / f"{device.name}.gds")
    device.write_spice(root / "build" / "cases" / "spice" / f"{device.name}.spice")
    ratio = plain_ngspice.extracted_drive(root, tmp_path, "tests/cases/wide_finger.toml", device.name, finger,
                                          parameters["l"], count, "ff",
                                          model=f"sky130_fd_pr__{parameters['device_name']}")
    known_miss(miss, ratio >= 95.0, f"{device.name} keeps {ratio:.2f} % of the kit devices' drive at ff")
