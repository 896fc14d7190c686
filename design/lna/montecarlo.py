"""Runs the LNA's IIP2 bench over mismatch samples at each corner and writes doc/lna_mc.rst."""

import argparse
import csv
import io
import math
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

import numpy as np

from benches import lna_iip2

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = Path("signoff/lna.toml")
LIMITS = ROOT / "signoff" / "lna.limits.toml"
BENCH = "iip2"
ROW = "iip2"
FIGURE = "iip2_dbm"
OUTPUT = ROOT / "doc" / "lna_mc.rst"
NETLIST = "build/spice/lna.spice"
RUNS = Path("build/signoff/lna_mc")
VALUE_TOLERANCE = 1e-3
WIDTH = 110


class MonteCarloError(RuntimeError):
    pass


def row(limits=LIMITS):
    with open(limits, "rb") as handle:
        rows = [spec for spec in tomllib.load(handle)["spec"] if spec["name"] == ROW]
    if len(rows) != 1 or "min" not in rows[0]:
        raise MonteCarloError(f"{limits} holds no single row {ROW} with a min")
    return rows[0]


def command(corner, samples, cores, out):
    return ["signoff", "sim", str(CONFIG), BENCH, "--corner", corner, "--schematic", "--samples", str(samples),
            "-j", str(cores), "--out", str(out)]


def sample_folder(corner, number):
    return f"spec/{BENCH}/{corner}_sample_{number}"


def collect(folder, stdout):
    """The files of one corner's run that parse reads, by their path in the run folder."""
    folder = Path(folder)
    files = {"stdout": stdout}
    for path in [folder / "spec" / "values.csv", *sorted((folder / "spec" / BENCH).glob("*/post.log")),
                 *sorted((folder / "spec" / BENCH).glob("*/run.sp"))]:
        if path.is_file():
            files[path.relative_to(folder).as_posix()] = path.read_text()
    return files


def figures(text, where):
    """The "name = value" lines of a post log; any other line fails."""
    printed = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise MonteCarloError(f"{where}: unparsed line {line.strip()!r}")
        try:
            printed[match[1]] = float(match[2])
        except ValueError:
            raise MonteCarloError(f"{where}: {match[1]} = {match[2]!r} is not a number") from None
    return printed


def parse(files, corner, samples):
    """Every sample of one corner: figure, bound flag, and seed. A missing or unparsed sample fails."""
    stdout = files.get("stdout", "")
    failed = re.search(rf"^{BENCH} {corner}\b.*runs? failed.*$|^row {ROW}, not measured.*$", stdout, re.M)
    if failed:
        raise MonteCarloError(f"signoff sim at {corner}: {failed[0]}")
    summary = re.search(rf"^row {ROW}, [^:]+: \S+ \S+ \([^)]*\) at {corner} sample \d+; (\d+) values\b", stdout,
                        re.M)
    if not summary:
        raise MonteCarloError(f"signoff sim printed no row {ROW} at {corner}")
    if int(summary[1]) != samples:
        raise MonteCarloError(f"signoff sim at {corner} judged {summary[1]} values, not {samples}")

    if "spec/values.csv" not in files:
        raise MonteCarloError(f"no spec/values.csv at {corner}")
    values = {}
    reader = csv.DictReader(io.StringIO(files["spec/values.csv"]))
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise MonteCarloError(f"values.csv at {corner}: header {reader.fieldnames}")
    for line, entry in enumerate(reader, 2):
        if entry["row"] != ROW:
            continue
        match = re.fullmatch(rf"{corner} sample (\d+)", entry["where"] or "")
        if not match:
            raise MonteCarloError(f"values.csv line {line}: {entry['where']!r} is no sample at {corner}")
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise MonteCarloError(f"values.csv line {line}: {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise MonteCarloError(f"values.csv line {line}: {value}")
        number = int(match[1])
        if number in values:
            raise MonteCarloError(f"values.csv line {line}: {corner} sample {number} again")
        values[number] = value
    missing = sorted(set(range(1, samples + 1)) - set(values))
    extra = sorted(set(values) - set(range(1, samples + 1)))
    if missing or extra:
        raise MonteCarloError(f"values.csv at {corner}: samples {missing} missing, {extra} unexpected")

    results = []
    for number in range(1, samples + 1):
        folder = sample_folder(corner, number)
        where = f"{corner} sample {number}"
        if f"{folder}/post.log" not in files:
            raise MonteCarloError(f"{where}: no post.log")
        printed = figures(files[f"{folder}/post.log"], f"{folder}/post.log")
        if FIGURE not in printed or "iip2_bound" not in printed:
            raise MonteCarloError(f"{where}: post.log printed no {FIGURE} or iip2_bound")
        if abs(printed[FIGURE] - values[number]) > VALUE_TOLERANCE:
            raise MonteCarloError(f"{where}: post.log reads {printed[FIGURE]}, values.csv {values[number]}")
        if printed["iip2_bound"] not in (0, 1):
            raise MonteCarloError(f"{where}: iip2_bound = {printed['iip2_bound']}")
        seed = re.search(r"^\.options? (?:.* )?seed=(\d+)(?: .*)?$", files.get(f"{folder}/run.sp", ""), re.M)
        if not seed:
            raise MonteCarloError(f"{where}: no seed in run.sp")
        results.append({"corner": corner, "sample": number, "where": where, "seed": int(seed[1]),
                        "value": values[number], "bound": bool(printed["iip2_bound"])})
    return results


def statistics(results, limit):
    values = np.array([result["value"] for result in results])
    if values.size < 2:
        raise MonteCarloError(f"{values.size} sample; a spread needs two")
    least = min(results, key=lambda result: result["value"])
    return {
        "samples": values.size,
        "mean": float(values.mean()),
        "sigma": float(values.std(ddof=1)),
        "least": least,
        "percentile_5": float(np.percentile(values, 5)),
        "under": int(np.sum(values < limit)),
        "bounds": sum(result["bound"] for result in results),
    }


def worst(per_corner):
    return min((result for results in per_corner.values() for result in results), key=lambda result: result["value"])


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode or status.returncode:
        raise MonteCarloError(f"git: {commit.stderr}{status.stderr}")
    return commit.stdout.strip(), bool(status.stdout.strip())


def wrap(text):
    return textwrap.wrap(text, WIDTH, break_on_hyphens=False, break_long_words=False)


def document(per_corner, samples, limit, commit, dirty):
    tree = "with uncommitted changes in the tree" if dirty else "with a clean tree"
    low, high = sorted(lna_iip2.TONES_HZ)
    lowest = worst(per_corner)
    about = (f"The IIP2 bench drives two tones of {lna_iip2.LEVEL_DBM:g} dBm available at {low / 1e6:g} and "
             f"{high / 1e6:g} MHz and reads the sum product at {(low + high) / 1e6:g} MHz from the differential "
             "output. Each corner runs the same fixed-seed mismatch samples on the schematic, against the stretch "
             f"row's limit of +{limit:g} dBm. Where the product stands less than {lna_iip2.FLOOR_MARGIN_DB:g} dB over "
             "the floor, a sample reads the bound that the floor gives; a bound understates IIP2 and is counted as "
             "it reads.")
    source = (f"Run: ``signoff sim {CONFIG} {BENCH} --corner C --schematic --samples {samples}`` for C in "
              f"{', '.join(per_corner)}, on the netlist {NETLIST} from commit {commit} {tree}.")
    lines = [
        ".. generated by design/lna/montecarlo.py (make mc) and committed; do not edit",
        "",
        "LNA IIP2 over mismatch",
        "======================",
        "",
        *wrap(about),
        "",
        *wrap(source),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - samples",
        "     - mean (dBm)",
        "     - sigma (dB)",
        "     - least (dBm)",
        "     - 5th percentile (dBm)",
        f"     - under +{limit:g} dBm",
        "     - floor bounds",
    ]
    for corner, results in per_corner.items():
        spread = statistics(results, limit)
        lines += [
            f"   * - {corner}",
            f"     - {spread['samples']}",
            f"     - {spread['mean']:.2f}",
            f"     - {spread['sigma']:.2f}",
            f"     - {spread['least']['value']:.2f} ({spread['least']['where']})",
            f"     - {spread['percentile_5']:.2f}",
            f"     - {spread['under']}",
            f"     - {spread['bounds']}",
        ]
    bound = ", a floor bound" if lowest["bound"] else ""
    closing = (f"The worst sample is {lowest['where']} (seed {lowest['seed']}) at {lowest['value']:.2f} dBm{bound}. "
               "The 5th percentile interpolates linearly between the ordered samples, and sigma divides by one "
               "less than the count, as signoff prints it.")
    lines += ["", *wrap(closing)]
    return "\n".join(lines) + "\n"


def run(corner, samples, cores):
    out = RUNS / corner
    started = time.monotonic()
    result = subprocess.run(command(corner, samples, cores, out), cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - started
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.stdout").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise MonteCarloError(f"{' '.join(command(corner, samples, cores, out))} exited {result.returncode}: "
                              f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    results = parse(collect(ROOT / out, result.stdout), corner, samples)
    print(f"{corner}: {samples} samples in {seconds:.0f} s on {cores} cores, "
          f"{seconds * cores / samples:.1f} core-seconds a sample")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)
    if options.samples < 2:
        parser.error("--samples must be 2 or more")
    spec = row()
    commit, dirty = revision()
    per_corner = {}
    try:
        for corner in spec.get("corners", ["tt"]):
            per_corner[corner] = run(corner, options.samples, options.cores)
    except MonteCarloError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    options.output.write_text(document(per_corner, options.samples, spec["min"], commit, dirty))
    lowest = worst(per_corner)
    print(f"worst {lowest['where']} (seed {lowest['seed']}): {lowest['value']:.2f} dBm")
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
