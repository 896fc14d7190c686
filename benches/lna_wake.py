"""Post script of the LNA wake bench: time from EN rising until the output stays within 1 dB."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lna_ac import run_folder  # noqa: E402

TONE_HZ = 400e6
CYCLES = 8
POINTS_PER_CYCLE = 64
SETTLE_DB = 1.0
STEADY_DB = 0.1
TAIL_S = 0.5e-6
FINAL_FILE = "lna_wake_final.dat"
CASES = {
    "first": "lna_wake_first.dat",
    "long": "lna_wake_long.dat",
    "rewake": "lna_wake_rewake.dat",
}
COLUMNS = 3


class WakeError(ValueError):
    pass


def read_trace(path):
    """Time, differential output and EN columns of a wrdata file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WakeError(f"cannot read {path}: {error.strerror}") from None
    rows, numbers = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != COLUMNS:
            raise WakeError(f"{path} line {number}: {len(fields)} columns where {COLUMNS} were expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WakeError(f"{path} line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WakeError(f"{path} line {number}: not finite: {line.strip()!r}")
        rows.append(row)
        numbers.append(number)
    if len(rows) < 2:
        raise WakeError(f"{path} holds no trace")
    table = np.array(rows)
    stalled = np.flatnonzero(np.diff(table[:, 0]) <= 0)
    if stalled.size:
        raise WakeError(f"{path} line {numbers[stalled[0] + 1]}: time does not rise")
    return table[:, 0], table[:, 1], table[:, 2]


def demodulate(times, values, tone=TONE_HZ, cycles=CYCLES, points=POINTS_PER_CYCLE):
    """Amplitude of the tone over a sliding window of whole cycles, on a uniform resample."""
    step = 1 / (tone * points)
    width = cycles * points
    count = int(math.floor((times[-1] - times[0]) / step)) + 1
    if count < width:
        raise WakeError(f"the trace spans {(times[-1] - times[0]) * 1e9:.2f} ns, "
                        f"under the {cycles}-cycle window of {cycles / tone * 1e9:g} ns")
    grid = times[0] + np.arange(count) * step
    mixed = np.interp(grid, times, values) * np.exp(-2j * np.pi * tone * grid)
    sums = np.concatenate(([0], np.cumsum(mixed)))
    amplitudes = 2 * np.abs(sums[width:] - sums[:-width]) / width
    # each amplitude is stamped at the centre of its window
    centres = grid[:count - width + 1] + (width - 1) / 2 * step
    return centres, amplitudes


def deviation_db(amplitudes, final):
    return 20 * np.log10(np.maximum(amplitudes, 1e-30) / final)


def en_crossing(times, en):
    """Last rising crossing of half the highest EN value, interpolated."""
    half = np.max(en) / 2
    if not half > 0:
        raise WakeError("EN never rises above 0 V")
    rising = np.flatnonzero((en[:-1] < half) & (en[1:] >= half))
    if rising.size == 0:
        raise WakeError(f"EN never rises through {half:.3g} V")
    index = rising[-1]
    crossing = times[index] + (half - en[index]) / (en[index + 1] - en[index]) * (times[index + 1] - times[index])
    if np.any(en[index + 1:] < half):
        raise WakeError(f"EN falls under {half:.3g} V after its last rise at {crossing * 1e9:.2f} ns")
    return crossing


def final_amplitude(times, out, tone=TONE_HZ, cycles=CYCLES):
    """Mean amplitude of the EN-high run past its first window; void unless steady within 0.1 dB."""
    start = times[0] + cycles / tone
    kept = times >= start
    if np.count_nonzero(kept) < 2:
        raise WakeError(f"the trace ends within its first {cycles} cycles")
    centres, amplitudes = demodulate(times[kept], out[kept], tone, cycles)
    final = float(np.mean(amplitudes))
    if not final > 0:
        raise WakeError("the output holds no tone")
    levels = deviation_db(amplitudes, final)
    spread = float(np.max(levels) - np.min(levels))
    if spread > STEADY_DB:
        worst = centres[np.argmax(np.abs(levels))]
        raise WakeError(f"void: the amplitude varies by {spread:.3f} dB, over {STEADY_DB} dB "
                        f"(worst at {worst * 1e6:.3f} us)")
    return final


def settling(times, out, en, final, tone=TONE_HZ, cycles=CYCLES):
    """Time from the EN crossing to the last point outside 1 dB of final, and the worst deviation of the tail."""
    crossing = en_crossing(times, en)
    centres, amplitudes = demodulate(times, out, tone, cycles)
    levels = deviation_db(amplitudes, final)

    # tail
    tail_start = times[-1] - TAIL_S
    if tail_start < max(crossing, centres[0]):
        raise WakeError(f"the trace runs {(times[-1] - crossing) * 1e6:.3f} us past the EN crossing, "
                        f"too short for the {TAIL_S * 1e6:g} us tail")
    tail = levels[centres >= tail_start]
    tail_db = float(tail[np.argmax(np.abs(tail))])
    if abs(tail_db) > STEADY_DB:
        raise WakeError(f"void: the amplitude in the last {TAIL_S * 1e6:g} us is {tail_db:+.3f} dB from the "
                        f"final amplitude, over {STEADY_DB} dB")

    # last point outside 1 dB
    after = np.flatnonzero(centres > crossing)
    outside = after[np.abs(levels[after]) > SETTLE_DB]
    if outside.size == 0:
        return 0.0, tail_db
    last = outside[-1]
    above, below = abs(levels[last]) - SETTLE_DB, abs(levels[last + 1]) - SETTLE_DB
    edge = centres[last] + above / (above - below) * (centres[last + 1] - centres[last])
    return float(edge - crossing), tail_db


def measure(path, judge):
    """judge applied to the trace in path, with the file named in any complaint."""
    trace = read_trace(path)
    try:
        return judge(*trace)
    except WakeError as error:
        raise WakeError(f"{path}: {error}") from None


def wake(folder):
    folder = Path(folder)
    final = measure(folder / FINAL_FILE, lambda times, out, _: final_amplitude(times, out))
    cases = {name: measure(folder / file, lambda times, out, en: settling(times, out, en, final))
             for name, file in CASES.items()}
    return final, cases


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = run_folder(argv)
    try:
        final, cases = wake(folder)
    except WakeError as error:
        print(f"lna_wake: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {max(settle for settle, _ in cases.values()) * 1e6:.4f}")
    for name, (settle, _) in cases.items():
        print(f"settle_{name}_us = {settle * 1e6:.4f}")
    print(f"final_amplitude_mv = {final * 1e3:.4f}")
    for name, (_, tail) in cases.items():
        print(f"tail_{name}_db = {tail:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
