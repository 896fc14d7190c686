"""Drive of a device with 5 um fingers at L = 0.15 um after extraction, in the ff corner."""

import subprocess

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
    subprocess.run(["signoff", "extract", "tests/cases/wide_finger.toml", CELL], cwd=root, check=True,
                   capture_output=True, text=True)
    fingers = [f"Xkit{index} k g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15" for index in range(8)]
    text = plain_ngspice.run(tmp_path, "\n".join([
        f".include {root / 'build' / 'extracted' / f'{CELL}.spice'}",
        "Vgate g 0 0.9", "Vcell d 0 0.9", f"Xcell d g 0 0 {CELL}", "Vkit k 0 0.9", *fingers,
        ".control", "op", "print 100*i(Vcell)/i(Vkit)", ".endc"]), corner="ff")
    ratio = plain_ngspice.printed(text, "100*i(Vcell)/i(Vkit)")
    known_miss("drive_wide_finger", ratio >= 95.0, f"{CELL} keeps {ratio:.2f} % of the kit device's drive at ff")
