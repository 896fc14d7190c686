"""Post script of the LNA ac bench: least and greatest gain and the worst input match from 54 to 882 MHz."""

import math
import os
import sys
from pathlib import Path

import numpy as np

BAND_HZ = (54e6, 882e6)
EDGE_TOLERANCE = 1e-6
SOURCE_OHM = 75.0

# lna_ac.dat: frequency, then real and imaginary parts of v(inp), v(inn), v(outp), v(outn),
# the current into INP and the current into INN
AC_FILE = "lna_ac.dat"
AC_COLUMNS = 13

# a perfect match reads 0 and would print -inf dB
MAGNITUDE_FLOOR = 1e-15


class SweepError(ValueError):
    pass


def run_folder(argv):
    """The folder named on the command line, else the run folder that signoff names, else here."""
    if argv:
        return Path(argv[0])
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def read_sweep(path, columns):
    """Rows of a wrdata file in frequency order; every row must hold `columns` finite numbers."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise SweepError(f"{path} line {number}: {len(fields)} columns where {columns} were expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path} line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise SweepError(f"{path} line {number}: not finite: {line.strip()!r}")
        if row[0] <= 0:
            raise SweepError(f"{path} line {number}: frequency {row[0]:g} Hz")
        rows.append(row)
    if not rows:
        raise SweepError(f"{path} holds no sweep")
    table = np.array(rows)
    return table[np.argsort(table[:, 0], kind="stable")]


def band_mask(freqs):
    """The points from 54 to 882 MHz; both edges must be among them."""
    freqs = np.asarray(freqs, dtype=float)
    for edge in BAND_HZ:
        if not np.any(np.abs(freqs - edge) <= EDGE_TOLERANCE * edge):
            raise SweepError(f"the sweep has no point at the band edge {edge / 1e6:g} MHz")
    low, high = BAND_HZ
    return (freqs >= low * (1 - EDGE_TOLERANCE)) & (freqs <= high * (1 + EDGE_TOLERANCE))


def worst_over_band(freqs, values, pick=max):
    """(frequency, value) that pick, max or min, chooses among the points of the band."""
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values, dtype=float)
    if freqs.ndim != 1 or freqs.shape != values.shape:
        raise SweepError(f"{freqs.size} frequencies for {values.size} values")
    if not np.all(np.isfinite(values)):
        raise SweepError("a value in the sweep is not finite")
    inside = np.flatnonzero(band_mask(freqs))
    chosen = pick(inside, key=lambda index: values[index])
    return float(freqs[chosen]), float(values[chosen])


def at_edges(freqs, values):
    """The values at the two band edges, 54 and 882 MHz; a sweep that misses an edge fails."""
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values, dtype=float)
    if freqs.ndim != 1 or freqs.shape != values.shape:
        raise SweepError(f"{freqs.size} frequencies for {values.size} values")
    found = []
    for edge in BAND_HZ:
        close = np.flatnonzero(np.abs(freqs - edge) <= EDGE_TOLERANCE * edge)
        if not close.size:
            raise SweepError(f"the sweep has no point at the band edge {edge / 1e6:g} MHz")
        value = float(values[close[0]])
        if not math.isfinite(value):
            raise SweepError(f"the value at {edge / 1e6:g} MHz is not finite")
        found.append(value)
    return tuple(found)


def decibels(phasors):
    return 20 * np.log10(np.maximum(np.abs(phasors), MAGNITUDE_FLOOR))


def pin_response(table):
    """Frequency, differential voltage gain and S11 against 75 ohm, all at the pins, from the rows of lna_ac.dat."""
    if table.ndim != 2 or table.shape[1] != AC_COLUMNS:
        raise SweepError(f"an ac table needs {AC_COLUMNS} columns")
    phasors = table[:, 1::2] + 1j * table[:, 2::2]
    input_p, input_n, output_p, output_n, current_p, current_n = phasors.T
    volts = input_p - input_n
    current = (current_p - current_n) / 2
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = (output_p - output_n) / volts
        # from voltage and current rather than Zin, so an open input reads 0 dB and not inf/inf
        reflection = (volts - SOURCE_OHM * current) / (volts + SOURCE_OHM * current)
    return table[:, 0], gain, reflection


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        table = read_sweep(run_folder(argv) / AC_FILE, AC_COLUMNS)
        freqs, gain, reflection = pin_response(table)
        gain_db = decibels(gain)
        figures = {
            "gain_min": worst_over_band(freqs, gain_db, min),
            "gain_max": worst_over_band(freqs, gain_db, max),
            "s11_max": worst_over_band(freqs, decibels(reflection), max),
        }
    except SweepError as error:
        print(f"lna_ac: {error}", file=sys.stderr)
        return 1
    for name, (freq, value) in figures.items():
        print(f"{name}_db = {value:.4f}")
        print(f"{name}_freq_mhz = {freq / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
