"""Reading signoff sim's output for make crossings."""

import subprocess

import pytest

from design.lna import crossings


def text(root):
    return (root / "tests" / "cases" / "lna_crossing_output.txt").read_text()


def test_rows_and_figures_are_read(root):
    rows, benches = crossings.parse(text(root), "ss_cold")
    assert rows["gain"]["value"] == pytest.approx(14.2083)
    assert rows["ioff"]["status"].startswith("missed")
    assert benches["op"]["vinp_v"] == "0.30945"


def test_a_missing_row_fails(root):
    cut = "\n".join(line for line in text(root).splitlines() if not line.startswith("row s11"))
    with pytest.raises(crossings.CrossingError, match="s11"):
        crossings.parse(cut, "ss_cold")


def test_another_corner_is_not_taken(root):
    with pytest.raises(crossings.CrossingError, match="printed no"):
        crossings.parse(text(root), "ff_hot")


def test_garbled_value_fails(root):
    garbled = text(root).replace("14.2083 dB", "fourteen dB")
    with pytest.raises(crossings.CrossingError, match="gain"):
        crossings.parse(garbled, "ss_cold")


def test_every_crossing_of_the_plan_is_listed():
    names = {corner["name"] for corner in crossings.crossing_corners()}
    assert names == {"ss_cold", "tt_cold", "ff_cold", "ff_hot", "ss_low_passives", "ff_high_passives", "sf", "fs"}


def test_wake_is_run_and_asked_at_every_crossing(root, monkeypatch):
    """A crossing whose run prints no wake row fails, whatever its temperature."""
    commands = []

    def fake_run(command, **_):
        commands.append(command)
        return subprocess.CompletedProcess(command, 0, text(root), "")

    monkeypatch.setattr(crossings.subprocess, "run", fake_run)
    with pytest.raises(crossings.CrossingError, match="wake"):
        crossings.run({"name": "ss_cold", "temp": -40}, 1)
    assert "wake" in commands[0]


def test_a_missing_wake_row_fails_where_it_is_asked(root):
    with pytest.raises(crossings.CrossingError, match="wake"):
        crossings.parse(text(root), "ss_cold", crossings.ROWS + ("wake",))


SAMPLED = """row idd_mc, met on the schematic: 5.87816 mA (at most 8) at ss_cold vdd=1.8 sample 22; 30 values from 4.8264 to 5.8782
row s11_mc, missed on the schematic: -9.2644 dB (at most -10) at ss_cold sample 24; 30 values from -11 to -9.2644, 7 outside
row gain_mc, met on the schematic: 15.7318 dB (at least 14) at ss_cold sample 24; 30 values from 15.732 to 17.216
"""


def test_the_sampled_crossing_is_read_row_by_row():
    rows = crossings.sampled(SAMPLED, "ss_cold", 30)
    assert rows["s11_mc"]["value"] == pytest.approx(-9.2644) and rows["s11_mc"]["status"].startswith("missed")
    assert rows["idd_mc"]["sample"] == 22 and rows["gain_mc"]["range"] == (15.732, 17.216)


@pytest.mark.parametrize("text, message", [
    (SAMPLED.replace("row gain_mc", "row other"), "no sampled gain_mc"),
    (SAMPLED.replace("30 values from 4.8264", "29 values from 4.8264"), "29 values, not 30"),
    ("", "no sampled"),
])
def test_a_missing_or_short_sampled_row_fails(text, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.sampled(text, "ss_cold", 30)
