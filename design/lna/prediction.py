"""The LNA's noise figure after extraction, predicted from the schematic before layout.

Each signal-path device gets the gate resistance that sign-off's extraction gives its cells as
drawn (cedprim.gate_resistance) and a source resistance that costs it the drive that the drive
study measured for its finger at the corner (doc/drive_study.toml). The noise bench then runs
on that netlist at each corner through ``signoff sim``.
"""

import argparse
import concurrent.futures
import copy
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from cedprim import gate_resistance, mos, network  # noqa: E402
from design.lna import ngspice, schematic  # noqa: E402

import drive_study  # noqa: E402

SIGNAL = ("m1", "m1c", "m2", "m3", "m3c", "m4", "m5")
CORNERS = ("tt", "ss", "ff")
FOLDER = ROOT / "build" / "prediction"
LIMIT_DB = 4.7
WORKERS = 4
DRAWING = "wide"
COLUMNS = 3

# the drive bench's bias, as in benches/drive.sp
DRIVE_BIAS = 0.9
# source resistance swept for the drive loss, ohm a finger
SWEEP_STEP = 0.25
SWEEP_STOP = 1000.0


class PredictionError(RuntimeError):
    pass


def covered(device, fingers, data=None):
    """Whether the gate-resistance table's measured range holds a cell of this device."""
    reach = (data or gate_resistance.load())["range"][DRAWING]
    values = {"w": device["w"], "l": device["l"], "fingers": fingers, "gate_contacts": device.get("gate_contacts", 1)}
    return all(reach[key][0] <= value <= reach[key][1] for key, value in values.items())


def extracted_cell_ohm(device, fingers, folder=FOLDER / "cells"):
    """Gate resistance of one cell of the device as sign-off extracts it, where the table does not reach."""
    cell = mos.mos(device["model"], w=device["w"], l=device["l"], fingers=fingers, dummies=device.get("dummies", 1),
                   source_columns=COLUMNS, drain_columns=COLUMNS, straps=DRAWING,
                   gate_contacts=device.get("gate_contacts", 1))
    folder = Path(folder)
    for kind in ("gds", "spice"):
        (folder / kind).mkdir(parents=True, exist_ok=True)
    cell.write_gds(folder / "gds" / f"{cell.name}.gds")
    cell.write_spice(folder / "spice" / f"{cell.name}.spice")
    config = folder / f"{cell.name}.toml"
    config.write_text("\n".join([
        'include = "signoff/primitives.limits.toml"', f'name = "prediction_{cell.name}"', "[library]",
        f'cells = ["{cell.name}"]', f'layout = "{folder}/gds/{{cell}}.gds"', f'schematic = "{folder}/spice/{{cell}}.spice"',
        'parasitics = "rc"', ""]))
    result = subprocess.run(["signoff", "extract", str(config), cell.name], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise PredictionError(f"signoff extract failed for {cell.name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    netlist = network.read(ROOT / "build" / "extracted" / f"{cell.name}.spice")
    return network.gate_resistance(netlist, fingers=fingers)


def gate_ohm(device):
    """Gate resistance of a device drawn as `cells` equal cells of the wide drawing, in parallel.

    The table's fit gives it where its measured range holds the cell; elsewhere the cell is drawn
    and extracted.
    """
    cells = device.get("cells", 1)
    if device["fingers"] % cells:
        raise ValueError(f"cells: {device['fingers']} fingers do not split into {cells} equal cells")
    fingers = device["fingers"] // cells
    if covered(device, fingers):
        one = gate_resistance.estimate(DRAWING, device["w"], device["l"], fingers, 1, device.get("gate_contacts", 1))
    else:
        one = extracted_cell_ohm(device, fingers)
    return one / cells


def finger_source_ohm(device, percent, point, folder):
    """Source resistance of one finger that takes its drain current at the drive bench's bias to percent."""
    if not 0 < percent <= 100:
        raise ValueError(f"percent: {percent} is outside 0 to 100")
    if percent == 100:
        return 0.0
    model, w, l = device["model"], device["w"], device["l"]
    nfet = model.startswith("n")
    source = "0" if nfet else "vp"
    level = f"{DRIVE_BIAS:g}" if nfet else f"{{vdd-{DRIVE_BIAS:g}}}"
    body = "\n".join([
        "Vsupply vp 0 {vdd}", f"Vgate g 0 {level}", f"Vbare d 0 {level}", f"Vlossy d2 0 {level}",
        f"Xbare d g {source} {source} sky130_fd_pr__{model} w={w:g} l={l:g}",
        f"Rsource s2 {source} 1",
        f"Xlossy d2 g s2 {source} sky130_fd_pr__{model} w={w:g} l={l:g}",
        ".control", f"dc Rsource {SWEEP_STEP:g} {SWEEP_STOP:g} {SWEEP_STEP:g}",
        "let ratio = 100 * abs(i(Vlossy)) / abs(i(Vbare))", "set wr_singlescale", "wrdata ratio.dat ratio", ".endc"])
    ngspice.run(folder, body, point, title=f"drive loss of {model} {w:g}/{l:g}")
    rows = [line.split() for line in (Path(folder) / "ratio.dat").read_text().splitlines() if line.strip()]
    try:
        sweep = [(float(row[0]), float(row[1])) for row in rows]
    except (IndexError, ValueError):
        raise PredictionError(f"unreadable sweep in {folder}/ratio.dat") from None
    if len(sweep) < 2 or sweep[0][1] < percent:
        raise PredictionError(f"{model} {w:g}/{l:g} is under {percent} % already at {sweep[0][0] if sweep else '?'} "
                              f"ohm at {point.name}")
    for (low_ohm, low), (high_ohm, high) in zip(sweep, sweep[1:]):
        if low >= percent >= high:
            return low_ohm + (low - percent) / (low - high) * (high_ohm - low_ohm)
    raise PredictionError(f"no source resistance up to {SWEEP_STOP:g} ohm takes {model} {w:g}/{l:g} to "
                          f"{percent} % at {point.name}")


def with_parasitics(sizes, corner, folder, devices=SIGNAL, lookup=None):
    """The sizes with gate and source resistors on the named devices, at one corner."""
    lookup = lookup or drive_study.lookup
    point = ngspice.corner(corner)
    result = copy.deepcopy(sizes)
    for name in devices:
        device = result[name]
        device["gate_ohm"] = gate_ohm(device)
        percent = lookup(device["model"], device["w"], device["l"], COLUMNS, corner)
        per_finger = finger_source_ohm(device, min(percent, 100.0), point, Path(folder) / name)
        device["source_ohm"] = per_finger / device["fingers"]
    return result


def noise_run(tag, netlist, corner, folder=FOLDER):
    """The noise bench's figures on one netlist at one corner, through signoff sim."""
    folder = Path(folder) / tag
    folder.mkdir(parents=True, exist_ok=True)
    spice = folder / "lna.spice"
    spice.write_text(netlist)
    config = folder / "noise.toml"
    config.write_text("\n".join([
        'include = "signoff/lna.limits.toml"', f'name = "prediction_{tag}"', "[spice]", 'options = "noopiter"',
        "[[cell]]", 'name = "lna"', 'layout = ""', f'schematic = "{spice}"',
        'ports = "INP INN OUTP OUTN EN VDD VSS VSUB"',
        "[[bench]]", 'name = "noise"', 'deck = "benches/lna_noise.sp"', 'post = "python3 benches/lna_noise.py"',
        ""]))
    result = subprocess.run(["signoff", "sim", str(config), "noise", "--corner", corner, "--schematic"], cwd=ROOT,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(rf"noise {corner}(?: \S+)?: (.*)$", line)
        if match:
            figures = {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", match[1])}
    missing = [name for name in ("nf_max_db", "nf_54_db", "nf_882_db") if name not in figures]
    if missing:
        raise PredictionError(f"signoff sim gave no {', '.join(missing)} for {tag}:\n"
                              f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures


def predict(sizes, folder=FOLDER, workers=WORKERS):
    """Schematic and predicted NF at each corner, and the NF with each device's resistors alone."""
    jobs = {}
    for corner in CORNERS:
        drive = Path(folder) / "drive" / corner
        jobs[("schematic", corner)] = sizes
        jobs[("predicted", corner)] = with_parasitics(sizes, corner, drive)
        for name in SIGNAL:
            jobs[(name, corner)] = with_parasitics(sizes, corner, drive, devices=(name,))

    def run(key):
        label, corner = key
        return key, noise_run(f"{label}_{corner}", schematic.render(jobs[key]), corner, folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(run, jobs))
    parasitics = {corner: {name: (jobs[("predicted", corner)][name]["gate_ohm"],
                                  jobs[("predicted", corner)][name]["source_ohm"]) for name in SIGNAL}
                  for corner in CORNERS}
    return results, parasitics


def worst(results, label="predicted"):
    """(corner, figures) of the highest NF over the band among the corners."""
    return max(((corner, results[(label, corner)]) for corner in CORNERS), key=lambda item: item[1]["nf_max_db"])


def report(results, parasitics, commit, sizes):
    lines = [".. generated by python3 -m design.lna.prediction; do not edit", "",
             f"Run: ``python3 -m design.lna.prediction --commit {commit}`` on commit {commit}, on the",
             "committed sizes. NF is read from the noise bench through ``signoff sim`` at each corner, on the",
             "schematic and on the schematic with every signal-path device's gate and source resistors",
             "written in. A gate resistance marked extracted is of the device's cell drawn and extracted",
             "alone, since the gate-resistance table does not reach it; the others come from the table's fit.", "",
             ".. list-table:: NF on the schematic and predicted after extraction (dB)", "   :header-rows: 1", "",
             "   * - corner", "     - schematic, 54 / 882 MHz", "     - predicted, 54 / 882 MHz",
             "     - predicted, worst in the band", "     - rise"]
    for corner in CORNERS:
        plain, predicted = results[("schematic", corner)], results[("predicted", corner)]
        lines += [f"   * - {corner}", f"     - {plain['nf_54_db']:.3f} / {plain['nf_882_db']:.3f}",
                  f"     - {predicted['nf_54_db']:.3f} / {predicted['nf_882_db']:.3f}",
                  f"     - {predicted['nf_max_db']:.3f}",
                  f"     - {predicted['nf_max_db'] - plain['nf_max_db']:+.3f}"]
    corner, _figures = worst(results)
    base = results[("schematic", corner)]["nf_max_db"]
    lines += ["", f".. list-table:: Each device's resistors, and its own NF rise at {corner}, the worst corner",
              "   :header-rows: 1", "", "   * - device", "     - gate (ohm)", f"     - source at {corner} (ohm)",
              "     - NF rise alone (dB)"]
    for name in SIGNAL:
        gate, source = parasitics[corner][name]
        how = "" if covered(sizes[name], sizes[name]["fingers"] // sizes[name].get("cells", 1)) else ", extracted"
        lines += [f"   * - {name.upper().replace('C', 'c')}", f"     - {gate:.2f}{how}", f"     - {source:.3f}",
                  f"     - {results[(name, corner)]['nf_max_db'] - base:+.3f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--commit", required=True, help="the commit that the run is made on")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "lna_prediction.rst")
    options = parser.parse_args(argv)
    results, parasitics = predict(schematic.load())
    sizes = schematic.load()
    options.output.write_text(report(results, parasitics, options.commit, sizes))
    corner, figures = worst(results)
    print(f"predicted NF after extraction at most {figures['nf_max_db']:.3f} dB at {corner} (limit {LIMIT_DB} dB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
