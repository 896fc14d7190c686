"""The LNA's runs that the sizing and budget tests share, two at a time."""

import tempfile
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from design.lna import ngspice, sizing
from design.lna.schematic import SIZES

WORKERS = 2


def sizes():
    with open(SIZES, "rb") as handle:
        return tomllib.load(handle)


def _study(name):
    folder = Path(tempfile.mkdtemp(prefix=f"lna_study_{name}_"))
    return sizing.study(sizes(), ngspice.corner(name), folder)


def _op(name, vdd):
    folder = Path(tempfile.mkdtemp(prefix=f"lna_op_{name}_"))
    return sizing.operating_point(sizes(), ngspice.corner(name, vdd=vdd), folder)


def _simulated(name, freq):
    folder = Path(tempfile.mkdtemp(prefix=f"lna_sim_{name}_"))
    return sizing.simulated(sizes(), ngspice.corner(name), folder, freq)


JOBS = {
    ("study", "tt"): (_study, ("tt",)),
    ("study", "ss"): (_study, ("ss",)),
    ("study", "ff"): (_study, ("ff",)),
    ("study", "ss_cold"): (_study, ("ss_cold",)),
    ("op", "ss", 1.8): (_op, ("ss", 1.8)),
    ("op", "ff", 1.8): (_op, ("ff", 1.8)),
    ("sim", "tt", 100e6): (_simulated, ("tt", 100e6)),
    ("sim", "tt", 882e6): (_simulated, ("tt", 882e6)),
    ("sim", "ss", 882e6): (_simulated, ("ss", 882e6)),
    ("sim", "ff", 882e6): (_simulated, ("ff", 882e6)),
    ("sim", "tt", 54e6): (_simulated, ("tt", 54e6)),
    ("sim", "ss", 54e6): (_simulated, ("ss", 54e6)),
    ("sim", "ff", 54e6): (_simulated, ("ff", 54e6)),
}


def run_all():
    with ProcessPoolExecutor(WORKERS) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in JOBS.items()}
        return {key: future.result() for key, future in futures.items()}
