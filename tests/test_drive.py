import re
import subprocess

import plain_ngspice
import pytest

from benches import drive

CELLS = ["nfet_a", "pfet_b"]


def _log(*lines):
    return "\n".join(["Circuit: drive", *lines, "Note: done"])


def test_lowest_picks_the_least_in_either_order():
    assert drive.lowest({"nfet_a": 97.0, "pfet_b": 95.5}) == ("pfet_b", 95.5)
    assert drive.lowest({"pfet_b": 95.5, "nfet_a": 97.0}) == ("pfet_b", 95.5)
    assert drive.lowest({"nfet_a": 95.5, "pfet_b": 97.0}) == ("nfet_a", 95.5)
    assert drive.lowest({"pfet_b": 97.0, "nfet_a": 95.5}) == ("nfet_a", 95.5)


def test_lowest_of_nothing_fails():
    with pytest.raises(drive.DriveError):
        drive.lowest({})


def test_ratio_is_layout_over_kit():
    currents = drive.read_currents(_log("drive nfet_a 0.00095 0.001", "drive pfet_b 0.0005 0.0004"), CELLS)
    table = drive.ratios(currents)
    assert table["nfet_a"] == pytest.approx(95.0)
    assert table["pfet_b"] == pytest.approx(125.0)


@pytest.mark.parametrize("lines", [
    ["drive nfet_a 0.00095 0.001"],                                   # one cell missing
    ["drive nfet_a 0.00095 0.001", "drive pfet_b 0.0005"],            # a value missing
    ["drive nfet_a 0.00095 0.001", "drive pfet_b 5e-4x 4e-4"],        # garbled number
    ["drive nfet_a 0.00095 0.001", "drive pfet_b 0.0005 0"],          # no kit current
    ["drive nfet_a 0.00095 0.001", "drive pfet_b nan 0.0004"],        # not a number
    ["drive nfet_a 0.00095 0.001", "drive pfet_b 0.0005 0.0004", "drive nfet_a 0.00095 0.001"],
    ["drive nfet_a 0.00095 0.001", "drive pfet_b 0.0005 0.0004", "drive nfet_c 0.001 0.001"],
])
def test_missing_or_garbled_currents_fail(lines):
    with pytest.raises(drive.DriveError):
        drive.read_currents(_log(*lines), CELLS)


def test_post_fails_without_its_log(tmp_path, capsys):
    assert drive.main([str(tmp_path / "run.log")]) == 1


def test_post_prints_the_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(drive, "gallery_mos_cells", lambda: CELLS)
    log = tmp_path / "run.log"
    log.write_text(_log("drive nfet_a 0.00099 0.001", "drive pfet_b 0.00048 0.0005"))
    assert drive.main([str(log)]) == 0
    assert "ratio_min_pct = 96.0000" in capsys.readouterr().out


# one cell, simulated again outside the bench: its netlist from signoff extract and the
# bare kit devices in a plain ngspice deck at tt
CELL = "nfet_01v8_w1_l0p15_f8_d2_gt_trow"


def _plain_ratio(root, tmp_path):
    return plain_ngspice.extracted_drive(root, tmp_path, "signoff/primitives.toml", CELL, 1.0, 0.15, 8)


def _bench_ratio(root):
    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", "drive", "--corner", "tt"],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    logs = list((root / "build" / "signoff").glob("primitives.sim.drive/spec/drive/tt/post.log"))
    assert len(logs) == 1, "the bench's post log of the tt run is missing"
    match = re.search(rf"^drive ratio {CELL} (\S+) %$", logs[0].read_text(), re.M)
    assert match, logs[0].read_text()
    return float(match[1])


def test_bench_agrees_with_a_plain_run(root, tmp_path):
    plain = _plain_ratio(root, tmp_path)
    bench = _bench_ratio(root)
    assert abs(bench - plain) <= 0.5, f"bench {bench:.3f} % against plain ngspice {plain:.3f} %"
    assert 90.0 < plain < 100.0
