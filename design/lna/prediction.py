"""The LNA's noise figure after extraction, predicted from the schematic before layout.

Each signal-path device gets the gate resistance that sign-off's extraction gives its cells
as drawn (cedprim.gate_resistance) and a source resistance that costs it the drive that the
drive study measured for its finger at the corner. The noise bench then runs on that netlist
at each corner through ``signoff sim``.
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

from cedprim import gate_resistance  # noqa: E402
from design.lna import ngspice, schematic  # noqa: E402

import drive_study  # noqa: E402

SIGNAL = ("m1", "m1c", "m2", "m3", "m3c", "m4", "m5")
CORNERS = ("tt", "ss", "ff")
FOLDER = ROOT / "build" / "prediction"
LIMIT_DB = 4.7
WORKERS = 4

# drive bench levels, as in benches/drive.sp
DRIVE_BIAS = 0.9


class PredictionError(RuntimeError):
    pass


def gate_ohm(device):
    """Gate resistance of a device drawn as `cells` equal cells in the wide drawing, in parallel."""
    cells = device.get("cells", 1)
    if device["fingers"] % cells:
        raise ValueError(f"cells: {device['fingers']} fingers do not split into {cells} equal cells")
    one = gate_resistance.estimate(device.get("straps", "wide"), device["w"], device["l"],
                                   device["fingers"] // cells, 1, device.get("gate_contacts", 1))
    return one / cells


def finger_source_ohm(device, percent, point, folder):
    """Source resistance of one finger that takes its drain current at the drive bench's bias to percent."""
    if not 0 < percent <= 100:
        raise ValueError(f"percent: {percent} is outside 0 to 100")
    model, w, l = device["model"], device["w"], device["l"]
    nfet = model.startswith("n")
    source = "0" if nfet else "vp"
    level = f"{DRIVE_BIAS:g}" if nfet else f"{{vdd-{DRIVE_BIAS:g}}}"
    body = "\n".join([
        "Vsupply vp 0 {vdd}", f"Vgate g 0 {level}", f"Vdrain d 0 {level}",
        f"Xbare d g {source} {source} sky130_fd_pr__{model} w={w:g} l={l:g}",
        f"Vdrain2 d2 0 {level}", f"Rs s2 {source} 1",
        f"Xdegenerated d2 g s2 {source} sky130_fd_pr__{model} w={w:g} l={l:g}",
        ".control", "op", "let bare = abs(i(Vdrain))", 'echo "bare = $&bare"',
        "dc Rs 0.5 2000 0.5", "let ratio = 100 * abs(i(Vdrain2)) / bare",
        "let found = 0", "let index = 0",
        "while index < length(ratio)",
        f"  if ratio[index] < {percent:.6g}",
        "    let found = index", "    break",
        "  end", "  let index = index + 1", "end",
        "if found = 0", '  echo "source_ohm = none"', "else",
        "  let low = ratio[found - 1]", "  let high = ratio[found]",
        "  let ohm = 0.5 * (found + ((low - " + f"{percent:.6g}" + ") / (low - high)))",
        '  echo "source_ohm = $&ohm"', "end", ".endc"])
    text = ngspice.run(folder, body, point, title=f"source resistance of {model} {w:g}/{l:g}")
    match = re.search(r"^source_ohm = (\S+)$", text, re.M)
    if not match or match[1] == "none":
        raise PredictionError(f"no source resistance up to 2 kohm takes {model} {w:g}/{l:g} to {percent}% "
                              f"at {point.name}")
    return float(match[1])


def with_parasitics(sizes, corner, folder, devices=SIGNAL, drive=True, gate=True, lookup=None):
    """The sizes with gate and source resistors on the named devices, at one corner."""
    lookup = lookup or drive_study.lookup
    point = ngspice.corner(corner)
    result = copy.deepcopy(sizes)
    for name in devices:
        device = result[name]
        if gate:
            device["gate_ohm"] = gate_ohm(device)
        if drive:
            columns = device.get("columns", 3)
            percent = lookup(device["model"], device["w"], device["l"], columns, corner)
            per_finger = finger_source_ohm(device, min(percent, 100.0), point, Path(folder) / name)
            device["source_ohm"] = per_finger / device["fingers"]
    return result


def noise_run(tag, netlist, corner):
    """NF over the band from the noise bench through signoff sim, on one netlist at one corner."""
    folder = FOLDER / tag
    folder.mkdir(parents=True, exist_ok=True)
    spice = folder / "lna.spice"
    spice.write_text(netlist)
    config = folder / "noise.toml"
    config.write_text("\n".join([
        'include = "signoff/lna.limits.toml"', f'name = "prediction_{tag}"', "[spice]",
        'options = "noopiter"', "[[cell]]", 'name = "lna"', 'layout = ""',
        f'schematic = "{spice.relative_to(ROOT)}"', 'ports = "INP INN OUTP OUTN EN VDD VSS VSUB"',
        "[[bench]]", 'name = "noise"', 'deck = "benches/lna_noise.sp"', 'post = "python3 benches/lna_noise.py"',
        ""]))
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "noise", "--corner", corner,
                             "--schematic"], cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(rf"noise {corner}(?: \S+)?: (.*)$", line)
        if match:
            figures = {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", match[1])}
    if result.returncode or "nf_max_db" not in figures:
        raise PredictionError(f"signoff sim failed for {tag}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures


def edge_figures(tag, sizes, corner):
    """NF at 54 and 882 MHz and the worst over the band."""
    figures = noise_run(tag, schematic.render(sizes), corner)
    data = (FOLDER / tag).glob("**/lna_noise.dat")
    return figures


def predict(sizes, folder=FOLDER, workers=WORKERS):
    """Schematic and predicted NF at each corner, and each device's share of the rise at each corner."""
    jobs = {}
    for corner in CORNERS:
        jobs[("schematic", corner)] = sizes
        jobs[("predicted", corner)] = with_parasitics(sizes, corner, Path(folder) / "drive" / corner)
        for name in SIGNAL:
            jobs[(name, corner)] = with_parasitics(sizes, corner, Path(folder) / "drive" / corner, devices=(name,))

    def run(key):
        label, corner = key
        return key, noise_run(f"{label}_{corner}", schematic.render(jobs[key]), corner)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(run, jobs))
    parasitics = {corner: {name: {key: jobs[("predicted", corner)][name][key] for key in ("gate_ohm", "source_ohm")}
                           for name in SIGNAL} for corner in CORNERS}
    return results, parasitics


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "lna_prediction.rst")
    options = parser.parse_args(argv)
    results, parasitics = predict(schematic.load())
    options.output.write_text(report(results, parasitics, options.commit))
    worst = max(results[("predicted", corner)]["nf_max_db"] for corner in CORNERS)
    print(f"predicted NF after extraction at most {worst:.3f} dB (limit {LIMIT_DB} dB)")
    return 0


def report(results, parasitics, commit):
    lines = [".. generated by python3 -m design.lna.prediction; do not edit", "",
             f"Run: ``python3 -m design.lna.prediction --commit {commit}`` on commit {commit}.", ""]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
