"""Predicted effect of the sizing faults on the schematic's rows, at both band edges and every corner."""

import copy
import math
import sys
import tempfile
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from design.lna import ngspice, schematic, sizing
from design.lna.schematic import SIZES

CORNERS = ("tt", "ss", "ff")
EDGES = (54e6, 882e6)
WORKERS = 6


def coupling_caps_tenth(sizes):
    sizes["cc1"].update(w=7.9, l=7.9)
    sizes["cc2"].update(w=7.0, l=7.0)


def cancel_width_half(sizes):
    sizes["m3"]["fingers"] //= 2


FAULTS = {"none": None, "coupling_caps_tenth": coupling_caps_tenth, "cancel_width_half": cancel_width_half}


def one(job):
    fault, corner, freq = job
    with open(SIZES, "rb") as handle:
        sizes = tomllib.load(handle)
    if FAULTS[fault]:
        FAULTS[fault](sizes)
    folder = Path(tempfile.mkdtemp(prefix=f"fault_{fault}_{corner}_"))
    return sizing.simulated(copy.deepcopy(sizes), ngspice.corner(corner), folder, freq)


def predicted(fault, corner):
    """NF over the band with the fault, with the gate and source resistors of the NF prediction."""
    from design.lna import prediction
    with open(SIZES, "rb") as handle:
        sizes = tomllib.load(handle)
    if FAULTS[fault]:
        FAULTS[fault](sizes)
    folder = prediction.FOLDER / f"fault_{fault}"
    netlist = schematic.render(prediction.with_parasitics(sizes, corner, folder / "drive" / corner))
    return prediction.noise_run(f"fault_{fault}_{corner}", netlist, corner)


def main():
    jobs = [(fault, corner, freq) for fault in FAULTS for corner in CORNERS for freq in EDGES]
    with ProcessPoolExecutor(WORKERS) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    print("fault, corner: gain at 54 / 882 MHz (dB), NF at 54 / 882 MHz (dB), S11 at 882 MHz (dB)")
    for fault in FAULTS:
        for corner in CORNERS:
            low, high = results[(fault, corner, 54e6)], results[(fault, corner, 882e6)]
            admittance = complex(high["conductance"], 2 * math.pi * 882e6 * high["capacitance"])
            impedance = 1 / admittance
            s11 = 20 * math.log10(abs((impedance - 75) / (impedance + 75)))
            print(f"{fault}, {corner}: {low['gain_db']:.2f} / {high['gain_db']:.2f}, "
                  f"{low['nf_db']:.2f} / {high['nf_db']:.2f}, {s11:.2f}")
    print("fault, corner: NF over the band predicted after extraction (dB)")
    for fault in FAULTS:
        for corner in CORNERS:
            print(f"{fault}, {corner}: {predicted(fault, corner)['nf_max_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
