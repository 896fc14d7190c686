"""Post script of the LNA two-tone bench: IIP3 from the FFT of the differential output at two input levels."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lna_ac import run_folder  # noqa: E402

TONES_HZ = (400e6, 406e6)
LEVELS_DBM = (-30.0, -24.0)
WINDOW_S = (100e-9, 600e-9)
POINTS = 5000
SOURCE_OHM = 75.0
SLOPE = 3.0
SLOPE_TOLERANCE = 0.5
FLOOR_MARGIN_DB = 10.0
# the floor is read between the low-order products, at offsets from the lower tone that are no
# multiple of the tone spacing
FLOOR_SPAN_HZ = (380e6, 430e6)
FILES = ("lna_iip3_low.dat", "lna_iip3_high.dat")


class TwoToneError(ValueError):
    pass


def amplitude_for(dbm, ohm=SOURCE_OHM):
    """EMF amplitude of one tone whose available power from the source is dbm."""
    return math.sqrt(8 * ohm * 1e-3 * 10 ** (dbm / 10))


def read_trace(path):
    """Time and value columns of a wrdata file, in time order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TwoToneError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise TwoToneError(f"{path} line {number}: {len(fields)} columns where 2 were expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise TwoToneError(f"{path} line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise TwoToneError(f"{path} line {number}: not finite")
        rows.append(row)
    if len(rows) < 2:
        raise TwoToneError(f"{path} holds no trace")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise TwoToneError(f"{path}: time does not rise")
    return table[:, 0], table[:, 1]


def spectrum(times, values, window=WINDOW_S, points=POINTS):
    """Bin frequencies and amplitudes of the window, resampled uniformly and transformed without a taper."""
    start, stop = window
    if not stop > start:
        raise TwoToneError(f"window: {start:g} s to {stop:g} s does not run forwards")
    if times[0] > start or times[-1] < stop:
        raise TwoToneError(f"the trace runs from {times[0]:g} s to {times[-1]:g} s, not over the window")
    grid = start + np.arange(points) * (stop - start) / points
    resampled = np.interp(grid, times, values)
    amplitudes = 2 * np.abs(np.fft.rfft(resampled)) / points
    return np.arange(amplitudes.size) / (stop - start), amplitudes


def power_db(freqs, amplitudes, freq):
    """Power of the bin at freq in dB of 1 V^2; freq must fall on a bin, or the window is not coherent."""
    spacing = freqs[1] - freqs[0]
    index = freq / spacing
    if abs(index - round(index)) > 1e-6 or round(index) >= freqs.size:
        raise TwoToneError(f"{freq / 1e6:g} MHz falls on no bin of a {spacing / 1e6:g} MHz grid")
    return 20 * math.log10(max(amplitudes[int(round(index))], 1e-30))


def floor_db(freqs, amplitudes, tones=TONES_HZ, span=FLOOR_SPAN_HZ):
    """The greatest bin in the span whose offset from the lower tone is no multiple of the spacing."""
    low, high = sorted(tones)
    spacing = high - low
    picked = []
    for index, freq in enumerate(freqs):
        if span[0] <= freq <= span[1]:
            steps = (freq - low) / spacing
            if abs(steps - round(steps)) > 1e-6:
                picked.append(amplitudes[index])
    if not picked:
        raise TwoToneError("no bin of the span lies between the products")
    return 20 * math.log10(max(max(picked), 1e-30))


def products(freqs, amplitudes, tones=TONES_HZ):
    """Each tone's power with the third-order product beside it: 2 f1 - f2 and 2 f2 - f1."""
    low, high = sorted(tones)
    return {
        "lower": (power_db(freqs, amplitudes, low), power_db(freqs, amplitudes, 2 * low - high)),
        "upper": (power_db(freqs, amplitudes, high), power_db(freqs, amplitudes, 2 * high - low)),
    }


def iip3(low_trace, high_trace, levels=LEVELS_DBM, tones=TONES_HZ, window=WINDOW_S):
    """IIP3 at the lower level, worst of the two sides; a run whose products do not behave is void."""
    if not levels[1] > levels[0]:
        raise TwoToneError(f"levels: {levels} dBm must rise")
    low = spectrum(*low_trace, window)
    high = spectrum(*high_trace, window)
    low_products, high_products = products(*low, tones), products(*high, tones)
    floor = floor_db(*low, tones)
    results = {}
    for side in ("lower", "upper"):
        fundamental, third = low_products[side]
        slope = (high_products[side][1] - third) / (levels[1] - levels[0])
        if abs(slope - SLOPE) > SLOPE_TOLERANCE:
            raise TwoToneError(f"void: the {side} third-order product grows {slope:.2f} dB a dB, "
                               f"not {SLOPE} +/- {SLOPE_TOLERANCE}")
        if third - floor < FLOOR_MARGIN_DB:
            raise TwoToneError(f"void: the {side} third-order product stands {third - floor:.1f} dB over the "
                               f"floor, under {FLOOR_MARGIN_DB} dB")
        results[side] = {"iip3": levels[0] + (fundamental - third) / 2, "slope": slope, "above_floor": third - floor}
    worst = min(results, key=lambda side: results[side]["iip3"])
    return results[worst]["iip3"], results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = run_folder(argv)
    try:
        value, sides = iip3(read_trace(folder / FILES[0]), read_trace(folder / FILES[1]))
    except TwoToneError as error:
        print(f"lna_iip3: {error}", file=sys.stderr)
        return 1
    print(f"iip3_dbm = {value:.4f}")
    for side, figures in sides.items():
        print(f"iip3_{side}_dbm = {figures['iip3']:.4f}")
        print(f"im3_{side}_slope = {figures['slope']:.4f}")
        print(f"im3_{side}_above_floor_db = {figures['above_floor']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
