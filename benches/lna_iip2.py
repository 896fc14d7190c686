"""Post script of the LNA IIP2 bench: the second-order intercept at the sum frequency, from the output's FFT."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lna_ac import run_folder  # noqa: E402
from benches.lna_iip3 import FLOOR_MARGIN_DB, TwoToneError, amplitude_for, power_db, read_trace, spectrum  # noqa: E402

TONES_HZ = (396e6, 402e6)
LEVEL_DBM = -30.0
WINDOW_S = (50e-9, 50e-9 + 1 / 6e6)
POINTS = 5000
SOURCE_OHM = 75.0
EMF_V = amplitude_for(LEVEL_DBM, SOURCE_OHM)

# the floor is the greatest bin from 700 to 900 MHz that is neither a second-order product nor beside one,
# which leaves 786 to 810 MHz out
FLOOR_SPAN_HZ = (700e6, 900e6)
FILE = "lna_iip2.dat"


def second_order(tones):
    low, high = sorted(tones)
    return (2 * low, low + high, 2 * high)


def floor_db(freqs, amplitudes, tones=TONES_HZ, span=FLOOR_SPAN_HZ):
    spacing = freqs[1] - freqs[0]
    picked = []
    for index, freq in enumerate(freqs):
        if not span[0] <= freq <= span[1]:
            continue
        if min(abs(freq - product) for product in second_order(tones)) < 1.5 * spacing:
            continue
        picked.append(amplitudes[index])
    if not picked:
        raise TwoToneError("no bin of the floor span lies clear of the second-order products")
    return 20 * math.log10(max(max(picked), 1e-30))


def iip2(trace, tones=TONES_HZ, level=LEVEL_DBM, window=WINDOW_S, points=POINTS):
    """IIP2 at the sum frequency, worse of the two fundamentals; under the floor, the bound that the floor gives."""
    low, high = sorted(tones)
    if not high > low:
        raise TwoToneError(f"tones: {low / 1e6:g} and {high / 1e6:g} MHz are not two")
    freqs, amplitudes = spectrum(*trace, window, points)
    floor = floor_db(freqs, amplitudes, tones)
    product = power_db(freqs, amplitudes, low + high)

    fundamentals = {"lower": power_db(freqs, amplitudes, low), "upper": power_db(freqs, amplitudes, high)}
    for side, power in fundamentals.items():
        if power - floor < FLOOR_MARGIN_DB:
            raise TwoToneError(f"void: the {side} tone stands {power - floor:.1f} dB over the floor, "
                               f"under {FLOOR_MARGIN_DB} dB")

    above_floor = product - floor
    bound = above_floor < FLOOR_MARGIN_DB
    reference = floor if bound else product
    sides = {side: level + power - reference for side, power in fundamentals.items()}
    worst = min(sides, key=sides.get)
    return sides[worst], {"sides": sides, "worst": worst, "bound": bound, "above_floor": above_floor,
                          "product_db": product, "floor_db": floor}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = run_folder(argv)
    try:
        value, details = iip2(read_trace(folder / FILE))
    except TwoToneError as error:
        print(f"lna_iip2: {error}", file=sys.stderr)
        return 1
    print(f"iip2_dbm = {value:.4f}")
    print(f"iip2_bound = {int(details['bound'])}")
    print(f"im2_above_floor_db = {details['above_floor']:.2f}")
    for side, figure in details["sides"].items():
        print(f"iip2_{side}_dbm = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
