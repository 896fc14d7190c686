"""The LNA benches and their post scripts on stand-in cells with figures worked by hand, in plain ngspice."""

import cmath
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from benches import lna_ac, lna_noise

BAND = (54e6, 882e6)


def _figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def _simulate(root, folder, bench, standin, celsius):
    deck = (root / "benches" / f"lna_{bench}.sp").read_text().replace("{vdd}", "1.8")
    title, body = deck.split("\n", 1)
    cell = root / "tests" / "cases" / standin
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "run.sp").write_text("\n".join([title, f".temp {celsius}", f".include {cell}", body]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*error", log, re.I | re.M), log
    return log


def _post(root, folder, bench):
    # as signoff starts it: in the project's root, with the run folder in SIGNOFF_DIR
    return subprocess.run([sys.executable, f"benches/lna_{bench}.py"], cwd=root, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def _bench(root, folder, bench, standin, celsius=27):
    """The figures that the deck and its post script print for a stand-in cell."""
    figures = _figures(_simulate(root, folder, bench, standin, celsius))
    if (root / "benches" / f"lna_{bench}.py").exists():
        result = _post(root, folder, bench)
        assert result.returncode == 0, result.stdout + result.stderr
        figures.update(_figures(result.stdout))
    return figures


# closed forms of the stand-ins

def _output_load(freq):
    """One output to ground: the stand-in's 1 Mohm hold across 10 nF in series with 100 ohm and 0.3 pF."""
    s = 2j * math.pi * freq
    far = 1 / (1 / 100 + s * 0.3e-12)
    return 1 / (1 / 1e6 + 1 / (far + 1 / (s * 10e-9)))


def _flat(s):
    return 1


def _lowpass(s):
    return 1 / (1 + s * 1e3 * 1e-12)


def _highpass(s):
    return s * 1e3 * 1e-12 / (1 + s * 1e3 * 1e-12)


def _gain_db(freq, prefilter):
    """50 mS from each pin, through the stand-in's filter, into the output load."""
    return 20 * math.log10(abs(50e-3 * prefilter(2j * math.pi * freq) * _output_load(freq)))


def _nf_db(termination_ohm, celsius):
    """A noiseless amplifier behind a noisy termination, its noise referred to the 75 ohm source's EMF."""
    kelvin = celsius + 273.15
    return 10 * math.log10(1 + kelvin / 290.0 * 75.0 / termination_ohm)


# ac bench

def test_matched_input_reflects_below_minus_40_db(root, tmp_path):
    figures = _bench(root, tmp_path, "ac", "lna_standin_75.sp")
    assert figures["s11_max_db"] < -40


def test_150_ohm_input_reflects_a_third(root, tmp_path):
    figures = _bench(root, tmp_path, "ac", "lna_standin_150.sp")
    print(f"S11 of 150 ohm: {figures['s11_max_db']:.4f} dB")
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(75 / 225), abs=0.05)


@pytest.mark.parametrize("standin, prefilter, least_at, greatest_at", [
    ("lna_standin_75.sp", _flat, BAND[1], BAND[0]),
    ("lna_standin_lowpass.sp", _lowpass, BAND[1], BAND[0]),
    ("lna_standin_highpass.sp", _highpass, BAND[0], BAND[1]),
])
def test_gain_least_and_greatest_against_the_closed_form(root, tmp_path, standin, prefilter, least_at, greatest_at):
    figures = _bench(root, tmp_path, "ac", standin)
    assert figures["gain_min_freq_mhz"] * 1e6 == pytest.approx(least_at)
    assert figures["gain_max_freq_mhz"] * 1e6 == pytest.approx(greatest_at)
    assert figures["gain_min_db"] == pytest.approx(_gain_db(least_at, prefilter), abs=0.05)
    assert figures["gain_max_db"] == pytest.approx(_gain_db(greatest_at, prefilter), abs=0.05)
    assert figures["gain_min_db"] < figures["gain_max_db"]


# noise bench

@pytest.mark.parametrize("celsius", [27, 85])
def test_matched_termination_reads_one_plus_t_over_t0(root, tmp_path, celsius):
    figures = _bench(root, tmp_path, "noise", "lna_standin_75.sp", celsius)
    print(f"NF of a matched termination at {celsius} C: {figures['nf_max_db']:.4f} dB")
    assert figures["nf_max_db"] == pytest.approx(_nf_db(75, celsius), abs=0.05)
    # dividing by the simulation's temperature instead of T0 would read 3.01 dB
    assert abs(figures["nf_max_db"] - 3.01) > 0.05


def test_noise_is_referred_to_the_source_emf(root, tmp_path):
    figures = _bench(root, tmp_path, "noise", "lna_standin_150.sp")
    assert figures["nf_max_db"] == pytest.approx(_nf_db(150, 27), abs=0.05)


def test_noise_figure_holds_while_the_gain_falls(root, tmp_path):
    # noisy 100 ohm loads would add about 0.5 to the noise factor at 54 MHz and about 14 at 882 MHz
    ac_folder = tmp_path / "ac"
    ac_folder.mkdir()
    gain = _bench(root, ac_folder, "ac", "lna_standin_lowpass.sp")
    assert gain["gain_max_db"] - gain["gain_min_db"] > 10
    figures = _bench(root, tmp_path, "noise", "lna_standin_lowpass.sp")
    table = lna_ac.read_sweep(tmp_path / lna_noise.NOISE_FILE, lna_noise.NOISE_COLUMNS)
    spread = lna_noise.noise_figure_db(table[:, 1])
    assert figures["nf_max_db"] == pytest.approx(_nf_db(75, 27), abs=0.05)
    assert spread.max() - spread.min() < 0.01


def test_a_cell_without_noise_fails_the_noise_post(root, tmp_path):
    _simulate(root, tmp_path, "noise", "lna_standin_quiet.sp", 27)
    result = _post(root, tmp_path, "noise")
    assert result.returncode != 0
    assert "zero noise density" in result.stderr
    assert "nf_max_db" not in result.stdout


# op and off benches

def test_supply_current_with_enable_high(root, tmp_path):
    figures = _bench(root, tmp_path, "op", "lna_standin_supply.sp")
    # 2.5 mS times 1.8 V on EN, and 1.8 V across 3.6 Mohm
    assert figures["idd_ma"] == pytest.approx(1e3 * (2.5e-3 * 1.8 + 1.8 / 3.6e6), rel=1e-3)
    assert [figures[name] for name in ("vinp_v", "vinn_v", "voutp_v", "voutn_v")] == \
        pytest.approx([0.9, 0.72, 1.26, 0.54], abs=1e-6)


def test_supply_current_with_enable_low(root, tmp_path):
    figures = _bench(root, tmp_path, "off", "lna_standin_supply.sp")
    assert figures["ioff_ua"] == pytest.approx(1e6 * 1.8 / 3.6e6, rel=1e-3)
    assert [figures[name] for name in ("vinp_v", "vinn_v", "voutp_v", "voutn_v")] == \
        pytest.approx([0.9, 0.72, 1.26, 0.0], abs=1e-6)


# picks over the band

FREQS = [54e6, 200e6, 882e6]


@pytest.mark.parametrize("values, least, greatest", [
    ([1.0, 2.0, 3.0], (54e6, 1.0), (882e6, 3.0)),
    ([3.0, 2.0, 1.0], (882e6, 1.0), (54e6, 3.0)),
    ([2.0, 1.0, 3.0], (200e6, 1.0), (882e6, 3.0)),
    ([2.0, 3.0, 1.0], (882e6, 1.0), (200e6, 3.0)),
])
def test_worst_over_band_picks_in_either_order(values, least, greatest):
    assert lna_ac.worst_over_band(FREQS, values, min) == least
    assert lna_ac.worst_over_band(FREQS, values, max) == greatest


def test_points_outside_the_band_are_not_picked():
    freqs = [50e6, 54e6, 882e6, 900e6]
    assert lna_ac.worst_over_band(freqs, [9.0, 1.0, 2.0, 9.0], max) == (882e6, 2.0)
    assert lna_ac.worst_over_band(freqs, [-9.0, 1.0, 2.0, -9.0], min) == (54e6, 1.0)


@pytest.mark.parametrize("freqs", [
    [55e6, 200e6, 882e6],
    [54e6, 200e6, 881e6],
    [54e6 * (1 + 2e-6), 200e6, 882e6],
    [54e6, 200e6, 882e6 * (1 - 2e-6)],
    [200e6],
    [],
])
def test_a_sweep_short_of_a_band_edge_fails(freqs):
    with pytest.raises(lna_ac.SweepError):
        lna_ac.worst_over_band(freqs, [1.0] * len(freqs), max)


def test_edges_within_the_tolerance_pass():
    freqs = [54e6 * (1 + 0.5e-6), 200e6, 882e6 * (1 - 0.5e-6)]
    assert lna_ac.worst_over_band(freqs, [1.0, 2.0, 3.0], max) == (freqs[2], 3.0)


@pytest.mark.parametrize("values", [[1.0, float("nan"), 3.0], [1.0, float("inf"), 3.0], [1.0, 2.0]])
def test_worst_over_band_refuses_bad_values(values):
    with pytest.raises(lna_ac.SweepError):
        lna_ac.worst_over_band(FREQS, values, max)


# reading the wrdata files

def _row(freq, *values):
    return " ".join(f"{value:.8e}" for value in (freq, *values))


def test_rows_come_back_in_frequency_order(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("\n".join([_row(54e6, 1, 2), _row(882e6, 5, 6), _row(200e6, 3, 4), ""]))
    table = lna_ac.read_sweep(path, 3)
    assert table[:, 0].tolist() == [54e6, 200e6, 882e6]
    assert table[:, 1].tolist() == [1, 3, 5]


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    _row(54e6, 1, 2) + "\n" + " 8.82e+08  1.0e+00  2.0e+0x\n",
    _row(54e6, 1, 2) + "\n" + " 8.82e+08  1.0e+00\n",
    _row(54e6, 1, 2) + "\n" + " 8.82e+08  nan  2.0\n",
    _row(54e6, 1, 2) + "\n" + " 8.82e+08  -nan  2.0\n",
    _row(54e6, 1, 2) + "\n" + " 8.82e+08  inf  2.0\n",
    _row(0, 1, 2) + "\n" + _row(882e6, 1, 2) + "\n",
])
def test_empty_or_garbled_files_fail(tmp_path, text):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(lna_ac.SweepError):
        lna_ac.read_sweep(path, 3)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(lna_ac.SweepError):
        lna_ac.read_sweep(tmp_path / "sweep.dat", 3)


@pytest.mark.parametrize("module", [lna_ac, lna_noise])
def test_post_fails_in_a_folder_without_its_file(tmp_path, capsys, module):
    assert module.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_post_fails_on_a_sweep_that_stops_short(tmp_path, capsys):
    rows = [_row(freq, 1e-9, 1e-8) for freq in np.geomspace(54e6, 881e6, 20)]
    (tmp_path / lna_noise.NOISE_FILE).write_text("\n".join(rows) + "\n")
    assert lna_noise.main([str(tmp_path)]) == 1
    assert "882 MHz" in capsys.readouterr().err


def test_post_script_exits_non_zero_without_its_file(root, tmp_path):
    for bench in ("ac", "noise"):
        result = _post(root, tmp_path, bench)
        assert result.returncode != 0
        assert "cannot read" in result.stderr


# figures from the columns

def test_noise_figure_against_the_source_at_t0():
    source_noise = math.sqrt(4 * 1.380649e-23 * 290.0 * 75.0)
    assert lna_noise.noise_figure_db([source_noise])[0] == pytest.approx(10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("density", [-1e-9, 0.0])
def test_noise_figure_refuses_negative_or_zero_noise(density):
    with pytest.raises(lna_ac.SweepError):
        lna_noise.noise_figure_db([1e-9, density])


def _ac_row(freq, input_p, input_n, output_p, output_n, current_p, current_n):
    return [freq] + [part for value in (input_p, input_n, output_p, output_n, current_p, current_n)
                     for part in (complex(value).real, complex(value).imag)]


def test_pin_response_of_a_resistive_input():
    # 150 ohm across the pins, a 2 V by 2 V differential output
    table = np.array([_ac_row(1e8, 0.5, -0.5, 1.0, -1.0, 1 / 150, -1 / 150)])
    _, gain, reflection = lna_ac.pin_response(table)
    assert gain[0] == pytest.approx(2.0)
    assert reflection[0] == pytest.approx(1 / 3)


def test_an_open_input_reflects_fully():
    table = np.array([_ac_row(1e8, cmath.rect(0.5, 0.3), cmath.rect(0.5, 0.3 + math.pi), 1.0, -1.0, 0, 0)])
    _, _, reflection = lna_ac.pin_response(table)
    assert lna_ac.decibels(reflection)[0] == pytest.approx(0.0, abs=1e-9)


def test_klu_only_in_the_transient_decks(root):
    # ngspice 45 aborts a noise analysis under KLU, so the shared options must not name it
    import tomllib
    with open(root / "signoff" / "lna.toml", "rb") as handle:
        config = tomllib.load(handle)
    assert "klu" not in config.get("spice", {}).get("options", "").lower()
    decks = {bench["name"]: (root / bench["deck"]).read_text() for bench in config["bench"]}
    for name, text in decks.items():
        has = any(line.strip().lower() == ".option klu" for line in text.splitlines())
        assert has == (name in ("wake", "iip2", "iip3")), name
