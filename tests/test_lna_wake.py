"""The wake script on synthetic envelopes whose 1 dB settling time is known in closed form."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from benches import lna_wake as script

TONE = 400e6
FINAL = 40e-3
EDGE = 100e-9
STEP = 20e-12

# a 1 ns ramp crosses its 50 % point half way
CROSSING = EDGE + 0.5e-9

# fractional distance from the final amplitude at the 1 dB edges
UNDER = 1 - 10 ** (-1 / 20)
OVER = 10 ** (1 / 20) - 1

NAMES = ["settle_us", "settle_first_us", "settle_long_us", "settle_rewake_us", "final_amplitude_mv",
         "tail_first_db", "tail_long_db", "tail_rewake_db"]


# synthetic traces

def enable(times, edges, high_first=False):
    """EN between 0 and 1.8 V, toggling at each edge with a 1 ns ramp."""
    level = 1.8 if high_first else 0.0
    knots, levels = [times[0]], [level]
    for edge in edges:
        knots += [edge, edge + 1e-9]
        levels += [level, 1.8 - level]
        level = 1.8 - level
    knots.append(times[-1])
    levels.append(level)
    return np.interp(times, knots, levels)


def trace(envelope, after, edges=(EDGE,), high_first=False, step=STEP):
    times = np.arange(0, edges[-1] + after, step)
    return times, envelope(times) * np.sin(2 * np.pi * TONE * times), enable(times, edges, high_first)


def final_trace(length=0.3e-6, ramp_db=0.0, step=STEP):
    times = np.arange(0, length, step)
    envelope = FINAL * 10 ** (ramp_db * times / length / 20)
    return times, envelope * np.sin(2 * np.pi * TONE * times), np.full_like(times, 1.8)


def recovery(deficit, tau, start=CROSSING, before=0.0):
    """Af (1 - d exp(-(t - start) / tau)) from start, before * Af until then."""
    def envelope(times):
        since = np.clip(times - start, 0, None)
        return np.where(times >= start, FINAL * (1 - deficit * np.exp(-since / tau)), before * FINAL)
    return envelope


def settle_under(deficit, tau):
    # d exp(-t / tau) = 1 - 10^(-1/20)  ->  t = tau ln(d / (1 - 10^(-1/20)))
    return tau * math.log(deficit / UNDER)


def settle_over(excess, tau):
    # h exp(-t / tau) = 10^(1/20) - 1  ->  t = tau ln(h / (10^(1/20) - 1))
    return tau * math.log(excess / OVER)


@pytest.fixture(scope="module")
def final():
    return script.final_amplitude(*final_trace()[:2])


def measured(trace_, final):
    return script.settling(*trace_, final)[0]


# demodulation

def test_step_is_stamped_at_the_window_centre():
    times = np.arange(0, 200e-9, STEP)
    step_at = 100e-9
    envelope = np.where(times >= step_at, FINAL, 0.0)
    centres, amplitudes = script.demodulate(times, envelope * np.sin(2 * np.pi * TONE * times))
    assert amplitudes[-1] == pytest.approx(FINAL, rel=1e-3)
    middle = np.flatnonzero(amplitudes >= FINAL / 2)[0]
    assert centres[middle] == pytest.approx(step_at, abs=0.1e-9)


def test_final_amplitude_and_its_steadiness():
    assert script.final_amplitude(*final_trace()[:2]) == pytest.approx(FINAL, rel=1e-3)
    script.final_amplitude(*final_trace(ramp_db=0.05)[:2])
    with pytest.raises(script.WakeError, match="void: the amplitude varies"):
        script.final_amplitude(*final_trace(ramp_db=0.3)[:2])


# settling against closed forms

@pytest.mark.parametrize("deficit, tau, after", [
    (1.0, 50e-9, 1e-6),
    (0.6, 300e-9, 3e-6),
    (0.2, 2e-6, 8e-6),
    (0.25, 2e-6, 8e-6),
])
def test_exponential_recovery(final, deficit, tau, after):
    expected = settle_under(deficit, tau)
    value, tail = script.settling(*trace(recovery(deficit, tau), after), final)
    assert value == pytest.approx(expected, abs=10e-9)
    assert abs(tail) <= script.STEADY_DB


def test_review_slow_tails_in_closed_form():
    assert settle_under(0.2, 2e-6) == pytest.approx(1.219e-6, abs=1e-9)
    assert round(settle_under(0.25, 2e-6) * 1e6, 2) == 1.66


def test_overshoot(final):
    # Af (1 + h exp(-t / tau) - (1 + h) exp(-t / rise)): the rise term is gone long before
    # the settling time, which is that of the decay from above
    excess, tau, rise = 0.5, 200e-9, 5e-9

    def envelope(times):
        since = np.clip(times - CROSSING, 0, None)
        shape = 1 + excess * np.exp(-since / tau) - (1 + excess) * np.exp(-since / rise)
        return np.where(times >= CROSSING, FINAL * shape, 0.0)

    times, out, en = trace(envelope, 1.5e-6)
    assert 20 * math.log10(envelope(times).max() / FINAL) > 3
    assert measured((times, out, en), final) == pytest.approx(settle_over(excess, tau), abs=10e-9)


def test_approach_from_above(final):
    excess, tau = 0.8, 150e-9
    envelope = recovery(-excess, tau, before=1 + excess)
    assert measured(trace(envelope, 1.5e-6), final) == pytest.approx(settle_over(excess, tau), abs=10e-9)


def test_within_one_db_after_the_crossing_reads_zero(final):
    assert measured(trace(recovery(0.05, 100e-9, before=0.95), 1e-6), final) == 0.0


def test_slow_tail_cut_short_is_void(final):
    with pytest.raises(script.WakeError, match="void: the amplitude in the last"):
        script.settling(*trace(recovery(0.2, 2e-6), 2.5e-6), final)


@pytest.mark.parametrize("target", [1.00e-6, 1.02e-6])
def test_settling_around_the_limit(final, target):
    # deficit chosen so that d exp(-T / tau) sits on the 1 dB edge at T = target
    tau = 0.5e-6
    deficit = UNDER * math.exp(target / tau)
    assert settle_under(deficit, tau) == pytest.approx(target)
    assert measured(trace(recovery(deficit, tau), 3e-6), final) == pytest.approx(target, abs=2e-9)


# the EN crossing

def test_crossing_is_the_last_rise():
    times = np.arange(0, 1e-6, STEP)
    assert script.en_crossing(times, enable(times, [100e-9, 300e-9], high_first=True)) == pytest.approx(300.5e-9)
    assert script.en_crossing(times, enable(times, [20e-9, 300e-9, 500e-9])) == pytest.approx(500.5e-9)
    with pytest.raises(script.WakeError, match="never rises"):
        script.en_crossing(times, np.zeros_like(times))
    with pytest.raises(script.WakeError, match="never rises through"):
        script.en_crossing(times, np.full_like(times, 1.8))
    with pytest.raises(script.WakeError, match="falls"):
        script.en_crossing(times, enable(times, [100e-9, 300e-9]))


@pytest.mark.parametrize("edges, high_first", [([100e-9, 300e-9], True), ([20e-9, 100e-9, 300e-9], False)])
def test_rewake_is_timed_from_the_last_rise(final, edges, high_first):
    # full amplitude until EN falls, nothing while low, recovery after the second rise
    deficit, tau = 1.0, 80e-9
    rise = edges[-1] + 0.5e-9

    def envelope(times):
        held = np.where((times >= edges[-2] + 0.5e-9) & (times < rise), 0.0, FINAL)
        return np.where(times >= rise, recovery(deficit, tau, start=rise)(times), held)

    value = measured(trace(envelope, 1e-6, edges, high_first), final)
    assert value == pytest.approx(settle_under(deficit, tau), abs=10e-9)


# the script as signoff runs it

TAUS = (30e-9, 45e-9, 60e-9)
QUICK_STEP = 40e-12


def text(trace_):
    return "\n".join(f"{t:.12e} {out:.9e} {en:.6e}" for t, out, en in zip(*trace_)) + "\n"


@pytest.fixture(scope="module")
def quick_texts():
    """A final run and wake runs recovering with each of TAUS, as wrdata text."""
    texts = {"final": text(final_trace(step=QUICK_STEP))}
    for tau in TAUS:
        texts[tau] = text(trace(recovery(1.0, tau), 0.85e-6, step=QUICK_STEP))
    return texts


def fill(folder, texts, order=TAUS):
    (folder / script.FINAL_FILE).write_text(texts["final"])
    for file, tau in zip(script.CASES.values(), order):
        (folder / file).write_text(texts[tau])


def post(root, folder):
    return subprocess.run([sys.executable, "benches/lna_wake.py"], cwd=root, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


@pytest.mark.parametrize("slowest", range(3))
def test_worst_case_is_taken_from_whichever_file_holds_it(root, tmp_path, quick_texts, slowest):
    order = list(TAUS[:2])
    order.insert(slowest, TAUS[2])
    fill(tmp_path, quick_texts, order)
    result = post(root, tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == NAMES
    for name, tau in zip(script.CASES, order):
        assert values[f"settle_{name}_us"] == pytest.approx(settle_under(1.0, tau) * 1e6, abs=0.01)
        assert abs(values[f"tail_{name}_db"]) <= script.STEADY_DB
    slowest_name = list(script.CASES)[slowest]
    assert values["settle_us"] == values[f"settle_{slowest_name}_us"]
    assert values["settle_us"] == pytest.approx(settle_under(1.0, TAUS[2]) * 1e6, abs=0.01)
    assert values["final_amplitude_mv"] == pytest.approx(FINAL * 1e3, rel=1e-3)


def spoil_line(file, number, line):
    def spoil(folder):
        path = folder / file
        lines = path.read_text().splitlines()
        lines[number - 1] = line
        path.write_text("\n".join(lines) + "\n")
    return spoil


def replace(file, trace_):
    def spoil(folder):
        (folder / file).write_text(text(trace_))
    return spoil


FIRST, LONG, REWAKE = script.CASES.values()

BROKEN = {
    "missing": (lambda folder: (folder / LONG).unlink(), LONG, "cannot read"),
    "columns": (spoil_line(REWAKE, 7, "1e-10 0.01"), REWAKE, "line 7: 2 columns"),
    "number": (spoil_line(FIRST, 9, "2e-10 x 0"), FIRST, "line 9: not a number"),
    "nan": (spoil_line(script.FINAL_FILE, 4, "1.2e-10 nan 1.8"), script.FINAL_FILE, "line 4: not finite"),
    "inf": (spoil_line(LONG, 5, "1.6e-10 0 inf"), LONG, "line 5: not finite"),
    "time": (spoil_line(FIRST, 3, "0 0 0"), FIRST, "line 3: time does not rise"),
    "no_rise": (replace(LONG, final_trace(1e-6, step=QUICK_STEP)), LONG, "never rises"),
    "unsteady": (replace(script.FINAL_FILE, final_trace(ramp_db=0.3, step=QUICK_STEP)), script.FINAL_FILE,
                 "void: the amplitude varies"),
    "short_window": (replace(script.FINAL_FILE, final_trace(30e-9, step=QUICK_STEP)), script.FINAL_FILE,
                     "under the 8-cycle window"),
    "short_tail": (replace(REWAKE, trace(recovery(1.0, 60e-9), 0.4e-6, step=QUICK_STEP)), REWAKE,
                   "too short for the 0.5 us tail"),
    "slow_tail": (replace(FIRST, trace(recovery(0.2, 2e-6), 2.5e-6, step=QUICK_STEP)), FIRST,
                  "void: the amplitude in the last"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_or_void_input_fails(root, tmp_path, quick_texts, case):
    spoil, file, reason = BROKEN[case]
    fill(tmp_path, quick_texts)
    spoil(tmp_path)
    result = post(root, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert file in result.stderr and reason in result.stderr, result.stderr


def test_main_reads_the_folder_named_on_the_command_line(tmp_path, quick_texts, capsys):
    fill(tmp_path, quick_texts)
    assert script.main([str(tmp_path)]) == 0
    assert list(figures(capsys.readouterr().out)) == NAMES
    assert script.main([str(tmp_path / "none")]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "cannot read" in captured.err
