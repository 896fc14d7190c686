"""The IIP2 script on polynomial sources whose second-order intercept is known in closed form."""

import math
import re
import subprocess

import numpy as np
import pytest

from benches import lna_iip2 as script

A1 = 10.0
A3 = -20.0
SPAN_S = script.WINDOW_S[1] - script.WINDOW_S[0]


def intercept_dbm(a1, a2):
    # the pin sees half the EMF behind a matched source; the sum product a2 A^2 equals the tone a1 A
    # at a pin amplitude A = a1 / a2, and the available power of the EMF amplitude 2 A is A^2 / (2 * 75)
    pin = a1 / abs(a2)
    return 10 * math.log10(pin ** 2 / (2 * script.SOURCE_OHM) / 1e-3)


def a2_for(target_dbm):
    pin = math.sqrt(1e-3 * 10 ** (target_dbm / 10) * 2 * script.SOURCE_OHM)
    return A1 / pin


def times():
    # twice the resampling rate, on the resampling grid, from 0 s to past the window
    step = SPAN_S / script.POINTS / 2
    before = round(script.WINDOW_S[0] / step)
    return script.WINDOW_S[0] + step * np.arange(-before, 2 * script.POINTS + 600)


def trace(a2, gains=(1.0, 1.0), tones=script.TONES_HZ, a3=A3, noise=0.0, seed=1):
    t = times()
    pin = script.amplitude_for(script.LEVEL_DBM) / 2
    first, second = (pin * np.sin(2 * np.pi * tone * t) for tone in tones)
    x = first + second
    y = A1 * (gains[0] * first + gains[1] * second) + a2 * x ** 2 + a3 * x ** 3
    if noise:
        y = y + np.random.default_rng(seed).normal(0, noise, t.size)
    return t, y


def write(path, data):
    np.savetxt(path, np.column_stack(data), fmt="%.12e")


@pytest.mark.parametrize("target", [29.9, 30.1])
def test_polynomial_intercept(target):
    a2 = a2_for(target)
    value, details = script.iip2(trace(a2))
    assert intercept_dbm(A1, a2) == pytest.approx(target)
    assert value == pytest.approx(target, abs=0.1)
    assert not details["bound"]
    assert details["above_floor"] > 40


def test_tones_in_either_order_give_the_same_figure():
    data = trace(a2_for(35.0))
    forward = script.iip2(data, tones=script.TONES_HZ)[0]
    backward = script.iip2(data, tones=tuple(reversed(script.TONES_HZ)))[0]
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("weaker", ["lower", "upper"])
def test_worse_fundamental_is_taken(weaker):
    # half the gain on one tone lowers that side's figure by 6 dB and leaves the product alone
    gains = (0.5, 1.0) if weaker == "lower" else (1.0, 0.5)
    target = 35.0
    value, details = script.iip2(trace(a2_for(target), gains=gains))
    stronger = "upper" if weaker == "lower" else "lower"
    assert details["worst"] == weaker
    assert details["sides"][weaker] == pytest.approx(target + 20 * math.log10(0.5), abs=0.1)
    assert details["sides"][stronger] == pytest.approx(target, abs=0.1)
    assert value == details["sides"][weaker]


def test_floor_leaves_out_the_second_order_products_and_their_neighbours():
    data = trace(a2_for(30.0))
    freqs, amplitudes = script.spectrum(*data, script.WINDOW_S, script.POINTS)
    clean = script.floor_db(freqs, amplitudes)
    for freq, counted in ((780e6, True), (786e6, False), (792e6, False), (804e6, False), (810e6, False),
                          (816e6, True), (700e6, True), (900e6, True), (906e6, False)):
        raised = amplitudes.copy()
        raised[round(freq / 6e6)] = 1e-3
        assert (script.floor_db(freqs, raised) > clean + 20) == counted, f"{freq / 1e6:g} MHz"


def test_product_under_the_floor_prints_the_bound(tmp_path, capsys):
    data = trace(0.0, noise=1e-5)
    value, details = script.iip2(data)
    assert details["bound"]
    assert details["above_floor"] < script.FLOOR_MARGIN_DB
    freqs, amplitudes = script.spectrum(*data, script.WINDOW_S, script.POINTS)
    fundamental = min(script.power_db(freqs, amplitudes, tone) for tone in script.TONES_HZ)
    assert value == pytest.approx(script.LEVEL_DBM + fundamental - details["floor_db"])

    write(tmp_path / script.FILE, data)
    assert script.main([str(tmp_path)]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert printed["iip2_bound"] == "1"
    assert float(printed["iip2_dbm"]) == pytest.approx(value, abs=1e-3)
    assert float(printed["im2_above_floor_db"]) < script.FLOOR_MARGIN_DB


def test_product_over_the_floor_prints_no_bound(tmp_path, capsys):
    write(tmp_path / script.FILE, trace(a2_for(30.0)))
    assert script.main([str(tmp_path)]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert printed["iip2_bound"] == "0"
    assert float(printed["iip2_dbm"]) == pytest.approx(30.0, abs=0.1)
    assert {"iip2_lower_dbm", "iip2_upper_dbm"} <= set(printed)


def test_dead_output_is_void():
    t = times()
    with pytest.raises(script.TwoToneError, match="tone stands"):
        script.iip2((t, np.random.default_rng(2).normal(0, 1e-5, t.size)))


def test_missing_file_fails(tmp_path, capsys):
    assert script.main([str(tmp_path)]) != 0
    assert "cannot read" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, capsys):
    write(tmp_path / script.FILE, trace(a2_for(30.0)))
    lines = (tmp_path / script.FILE).read_text().splitlines()
    lines[100] = lines[100].split()[0] + " nan?"
    (tmp_path / script.FILE).write_text("\n".join(lines) + "\n")
    assert script.main([str(tmp_path)]) != 0
    assert "line 101" in capsys.readouterr().err


def test_trace_short_of_the_window_fails(tmp_path, capsys):
    t, y = trace(a2_for(30.0))
    keep = t < script.WINDOW_S[1] - 1e-9
    write(tmp_path / script.FILE, (t[keep], y[keep]))
    assert script.main([str(tmp_path)]) != 0
    assert "not over the window" in capsys.readouterr().err


def test_deck_matches_the_script(root):
    deck = (root / "benches" / "lna_iip2.sp").read_text()
    assert deck.startswith("* ")
    amplitude = float(re.search(r"^\.param amplitude=(\S+)", deck, re.M)[1])
    assert amplitude == pytest.approx(script.EMF_V, rel=1e-5)
    tones = [float(value) for value in re.findall(r"^Vtone\d .* sin\(0 \{amplitude\} (\S+)\)", deck, re.M)]
    assert tones == list(script.TONES_HZ)
    stop = re.search(r"^tran \S+ (\S+)n ", deck, re.M)[1]
    assert float(stop) * 1e-9 >= script.WINDOW_S[1]
    assert re.search(rf"^wrdata {script.FILE} out$", deck, re.M)


STANDIN = """
.subckt lna inp inn outp outn en vdd vss vsub
Rtermp inp vss 37.5
Rtermn inn vss 37.5
Bout outp vss V = 10 * v(inp, inn) + {a2} * v(inp, inn) ^ 2
Vout outn vss 0
.ends
"""


def test_deck_on_a_quadratic_stand_in(root, tmp_path):
    """The deck itself, with a square-law stand-in behind a matched input, read by the script."""
    a2 = a2_for(30.0)
    deck = (root / "benches" / "lna_iip2.sp").read_text().replace("{vdd}", "1.8")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (tmp_path / "deck.sp").write_text(deck.replace(".control", STANDIN.format(a2=a2) + "\n.control", 1))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    value, details = script.iip2(script.read_trace(tmp_path / script.FILE))
    assert not details["bound"]
    assert value == pytest.approx(intercept_dbm(A1, a2), abs=0.3)
