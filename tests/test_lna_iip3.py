"""The two-tone IIP3 script on polynomial sources whose intercept is known in closed form."""

import math
import re
import subprocess

import numpy as np
import pytest

from benches import lna_iip3 as script

A1 = 10.0


def intercept_dbm(a1, a3):
    # the pin sees half the EMF behind a matched source; IM3 equals the tone at a pin amplitude
    # squared of 4 a1 / (3 a3), and the available power of the EMF amplitude 2 A is A^2 / (2 * 75)
    pin_squared = 4 * a1 / (3 * abs(a3))
    return 10 * math.log10(pin_squared / (2 * script.SOURCE_OHM) / 1e-3)


def trace(dbm, a3, tones=script.TONES_HZ, noise=0.0, a2=0.0, seed=1):
    times = np.linspace(0, 620e-9, 24801)
    pin = script.amplitude_for(dbm) / 2
    x = pin * (np.sin(2 * np.pi * tones[0] * times) + np.sin(2 * np.pi * tones[1] * times))
    y = A1 * x + a2 * x ** 2 + a3 * x ** 3
    if noise:
        y = y + np.random.default_rng(seed).normal(0, noise, times.size)
    return times, y


def pair(a3, **options):
    return trace(script.LEVELS_DBM[0], a3, **options), trace(script.LEVELS_DBM[1], a3, **options)


@pytest.mark.parametrize("target", [-4.0, 5.0])
def test_polynomial_intercept(target):
    # a3 chosen for the target intercept
    pin_squared = 1e-3 * 10 ** (target / 10) * 2 * script.SOURCE_OHM
    a3 = -4 * A1 / (3 * pin_squared)
    value, sides = script.iip3(*pair(a3))
    assert intercept_dbm(A1, a3) == pytest.approx(target)
    assert value == pytest.approx(target, abs=0.1)
    for figures in sides.values():
        assert figures["slope"] == pytest.approx(3.0, abs=0.05)


def test_tones_in_either_order_give_the_same_intercept():
    a3 = -2000.0
    forward = script.iip3(*pair(a3), tones=script.TONES_HZ)[0]
    backward = script.iip3(*pair(a3), tones=tuple(reversed(script.TONES_HZ)))[0]
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("weaker", ["lower", "upper"])
def test_worst_side_is_taken_either_way(weaker):
    # a product added at one side's IM3 frequency lowers that side's intercept only
    a3 = -2000.0
    offset = -6e6 if weaker == "lower" else 12e6
    low, high = pair(a3)
    sides_clean = script.iip3(low, high)[1]
    extra = {}
    for name, (times, values), dbm in (("low", low, script.LEVELS_DBM[0]), ("high", high, script.LEVELS_DBM[1])):
        pin = script.amplitude_for(dbm) / 2
        extra[name] = (times, values + 3 * 0.75 * abs(a3) * pin ** 3 * np.sin(2 * np.pi * (400e6 + offset) * times))
    value, sides = script.iip3(extra["low"], extra["high"])
    assert sides[weaker]["iip3"] < sides_clean[weaker]["iip3"] - 1
    assert value == pytest.approx(sides[weaker]["iip3"])


def test_swapped_window_fails():
    with pytest.raises(script.TwoToneError, match="forwards"):
        script.iip3(*pair(-2000.0), window=(600e-9, 100e-9))


def test_incoherent_window_fails():
    with pytest.raises(script.TwoToneError, match="no bin"):
        script.iip3(*pair(-2000.0), window=(100e-9, 599e-9))


def test_slope_just_past_the_tolerance_is_void():
    a3 = -2000.0
    low, high = pair(a3)
    # scale the upper level's third-order product by a chosen growth in the spectrum itself
    for extra_db, void in ((0.45 * 6, False), (0.55 * 6, True)):
        times, values = high
        pin = script.amplitude_for(script.LEVELS_DBM[1]) / 2
        tones = pin * (np.sin(2 * np.pi * 400e6 * times) + np.sin(2 * np.pi * 406e6 * times))
        third = a3 * tones ** 3
        scaled = A1 * tones + third * 10 ** (extra_db / 20)
        if void:
            with pytest.raises(script.TwoToneError, match="grows"):
                script.iip3(low, (times, scaled))
        else:
            script.iip3(low, (times, scaled))


@pytest.mark.parametrize("margin_db, void", [(10.1, False), (9.9, True)])
def test_product_just_under_the_floor_margin_is_void(margin_db, void):
    # a spur at 398 MHz, between the products, sets the floor a chosen distance under the lower product
    a3 = -200.0
    low, high = pair(a3)
    freqs, amplitudes = script.spectrum(*low)
    third = min(script.products(freqs, amplitudes)[side][1] for side in ("lower", "upper"))
    times, values = low
    spur = 10 ** ((third - margin_db) / 20) * np.sin(2 * np.pi * 398e6 * times)
    if void:
        with pytest.raises(script.TwoToneError, match="over the floor"):
            script.iip3((times, values + spur), high)
    else:
        script.iip3((times, values + spur), high)


def test_floor_margin_limit_itself():
    assert script.FLOOR_MARGIN_DB == 10.0
    assert script.SLOPE_TOLERANCE == 0.5


def test_missing_garbled_and_short_traces_fail(tmp_path):
    with pytest.raises(script.TwoToneError, match="cannot read"):
        script.read_trace(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1\n1e-9 x\n")
    with pytest.raises(script.TwoToneError, match="not a number"):
        script.read_trace(garbled)
    short = tmp_path / "short.dat"
    short.write_text("0 1\n1e-9 2\n")
    times, values = script.read_trace(short)
    with pytest.raises(script.TwoToneError, match="not over the window"):
        script.spectrum(times, values)
    assert script.main([str(tmp_path)]) == 1


def test_amplitudes_in_the_deck_match_the_levels(root):
    deck = (root / "benches" / "lna_iip3.sp").read_text()
    low = float(re.search(r"^\.param amplitude=(\S+)", deck, re.M)[1])
    high = float(re.search(r"alterparam amplitude=(\S+)", deck)[1])
    assert low == pytest.approx(script.amplitude_for(script.LEVELS_DBM[0]), rel=1e-5)
    assert high == pytest.approx(script.amplitude_for(script.LEVELS_DBM[1]), rel=1e-5)


def test_deck_on_a_polynomial_stand_in(root, tmp_path):
    """The bench deck itself, with a cubic stand-in behind a matched input, read by the script."""
    a3 = -200.0
    deck = (root / "benches" / "lna_iip3.sp").read_text().replace("{vdd}", "1.8")
    standin = (root / "tests" / "cases" / "lna_standin_cubic.sp").read_text()
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (tmp_path / "deck.sp").write_text(deck.replace(".control", standin + "\n.control", 1))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    value, _ = script.iip3(script.read_trace(tmp_path / script.FILES[0]), script.read_trace(tmp_path / script.FILES[1]))
    assert value == pytest.approx(intercept_dbm(A1, a3), abs=0.2)
