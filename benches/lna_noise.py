"""Post script of the LNA noise bench: the highest noise figure from 54 to 882 MHz."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.lna_ac import SweepError, at_edges, read_sweep, run_folder, worst_over_band  # noqa: E402

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHM = 75.0

# lna_noise.dat: frequency, inoise_spectrum (referred to the source EMF), onoise_spectrum, both in V/sqrt(Hz)
NOISE_FILE = "lna_noise.dat"
NOISE_COLUMNS = 3


def noise_figure_db(input_noise):
    """Noise figure of the LNA's own noise, referred to the source EMF, against the 75 ohm source at T0."""
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(input_noise < 0):
        raise SweepError("negative noise density")
    # ngspice writes 0 when the output has no noise and no gain, as with a held output; no working cell does
    if np.any(input_noise == 0):
        raise SweepError("zero noise density: no gain to the output or no noise in the cell")
    return 10 * np.log10(1 + input_noise ** 2 / (4 * BOLTZMANN * T0_KELVIN * SOURCE_OHM))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        table = read_sweep(run_folder(argv) / NOISE_FILE, NOISE_COLUMNS)
        figures = noise_figure_db(table[:, 1])
        freq, value = worst_over_band(table[:, 0], figures, max)
        low, high = at_edges(table[:, 0], figures)
    except SweepError as error:
        print(f"lna_noise: {error}", file=sys.stderr)
        return 1
    print(f"nf_max_db = {value:.4f}")
    print(f"nf_max_freq_mhz = {freq / 1e6:.4f}")
    print(f"nf_54_db = {low:.4f}")
    print(f"nf_882_db = {high:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
