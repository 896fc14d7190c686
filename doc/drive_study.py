"""Writes doc/drive_study.rst: where wide and large minimum-length nfets lose drive after extraction."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cedprim import mos  # noqa: E402
from cedprim.tech import model_library  # noqa: E402

FOLDER = ROOT / "build" / "drive_study"
CORNERS = {"tt": ("tt", 27), "ss": ("ss", 85), "ff": ("ff", -40)}
WIRE = re.compile(r"^(Rw\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")

# 40 um of minimum-length nfet: the 5 um fingers and the drawings tried against them
WIDE = [
    ("eight 5 um fingers, two source contact columns", dict(w=5.0, fingers=8, dummies=2), {}),
    ("eight 5 um fingers, four source contact columns", dict(w=5.0, fingers=8, dummies=2, source_columns=4), {}),
    ("forty 1 um fingers in one row", dict(w=1.0, fingers=40, dummies=2), {}),
    ("four rows of ten 1 um fingers", dict(w=1.0, fingers=10, dummies=2, rows=4), {}),
]

# 240 um of minimum-length nfet as four rows of sixty 1 um fingers, three drawings of the straps
LARGE = [
    ("strap pairs every 6 um, one-contact rails", dict(w=1.0, fingers=60, dummies=2, rows=4),
     {"STRAP_PAIR_PITCH": 6.0, "RAIL_CONTACTS": 1}),
    ("strap pairs every 2.4 um, one-contact rails", dict(w=1.0, fingers=60, dummies=2, rows=4),
     {"STRAP_PAIR_PITCH": 2.4, "RAIL_CONTACTS": 1}),
    ("strap pairs every 2.4 um, two-contact rails (the generator)", dict(w=1.0, fingers=60, dummies=2, rows=4), {}),
]


class StudyError(RuntimeError):
    pass


def shorted(netlist, keep):
    """The extracted netlist with every wire resistor whose net is not in keep set to 1 uohm.

    Magic names each wire node after its net (S__label1xn10 on S), so the first letters of
    the first node give the net.
    """
    lines = []
    found = False
    for line in netlist.splitlines():
        match = WIRE.match(line)
        if match:
            found = True
            if match[2].split("__")[0] not in keep:
                line = f"{match[1]} {match[2]} {match[3]} 1e-6"
        elif line.startswith("Rw"):
            raise StudyError(f"unread wire resistor: {line!r}")
        lines.append(line)
    if not found:
        raise StudyError("the netlist has no wire resistors")
    return "\n".join(lines) + "\n"


def without_junctions(netlist):
    return re.sub(r" (ad|as|pd|ps)=\S+", "", netlist)


def ratio(folder, netlist, cell, finger, length, count, corner):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "cell.spice").write_text(netlist)
    process, temperature = CORNERS[corner]
    kit = "\n".join(f"Xkit{index} k g 0 0 sky130_fd_pr__nfet_01v8 W={finger:g} L={length:g}" for index in range(count))
    (folder / "drive.sp").write_text("\n".join([
        "* drive of one extracted cell against bare kit devices", f".lib {model_library()} {process}",
        f".temp {temperature}", ".include cell.spice", "Vgate g 0 0.9", "Vcell d 0 0.9", f"Xcell d g 0 0 {cell}",
        "Vkit k 0 0.9", kit, ".control", "op", "print 100*i(Vcell)/i(Vkit)", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "drive.sp"], cwd=folder, capture_output=True, text=True)
    match = re.search(r"^100\*i\(vcell\)/i\(vkit\) = (\S+)$", result.stdout, re.M)
    if result.returncode or not match:
        raise StudyError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return float(match[1])


def extract(parameters, constants):
    saved = {name: getattr(mos, name) for name in constants}
    try:
        for name, value in constants.items():
            setattr(mos, name, value)
        device = mos.mos("nfet_01v8", l=0.15, **parameters)
    finally:
        for name, value in saved.items():
            setattr(mos, name, value)
    name = device.name + "".join(f"_{key.lower()}{value:g}" for key, value in constants.items()).replace(".", "p")
    for folder in ("gds", "spice"):
        (FOLDER / folder).mkdir(parents=True, exist_ok=True)
    device.cell.name = name
    device.write_gds(FOLDER / "gds" / f"{name}.gds")
    (FOLDER / "spice" / f"{name}.spice").write_text(device.spice.replace(device.name, name))
    config = FOLDER / "study.toml"
    config.write_text("\n".join([
        'include = "signoff/primitives.limits.toml"', 'name = "drive_study"', "[library]", f'cells = ["{name}"]',
        'layout = "build/drive_study/gds/{cell}.gds"', 'schematic = "build/drive_study/spice/{cell}.spice"',
        'parasitics = "rc"', ""]))
    result = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), name], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode:
        raise StudyError(f"signoff extract failed for {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    netlist = (ROOT / "build" / "extracted" / f"{name}.spice").read_text()
    return name, netlist, parameters["w"], parameters["fingers"] * parameters.get("rows", 1)


def table(title, header, rows):
    lines = [title, "", ".. list-table::", "   :header-rows: 1", ""]
    for index, row in enumerate([header] + rows):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description="drive study of wide and large minimum-length nfets")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--output", default=str(ROOT / "doc" / "drive_study.rst"))
    args = parser.parse_args(argv)

    name, netlist, finger, count = extract(*WIDE[0][1:])
    breakdown = []
    for label, text in [("every wire resistor", netlist), ("source wires only", shorted(netlist, {"S"})),
                        ("drain wires only", shorted(netlist, {"D"})),
                        ("gate and body wires only", shorted(netlist, {"G", "B"})),
                        ("no wire resistor", shorted(netlist, set())),
                        ("every wire resistor, no junction areas", without_junctions(netlist))]:
        value = ratio(FOLDER / "run" / "breakdown", text, name, finger, 0.15, count, "ff")
        breakdown.append([label, f"{value:.2f}"])

    drawings = []
    for group in (WIDE, LARGE):
        for label, parameters, constants in group:
            name, netlist, finger, count = extract(parameters, constants)
            figures = [ratio(FOLDER / "run" / corner, netlist, name, finger, 0.15, count, corner) for corner in CORNERS]
            drawings.append([label, f"{finger * count:g}"] + [f"{value:.2f}" for value in figures])

    lines = [".. generated by python3 doc/drive_study.py; do not edit", "",
             f"Run: ``python3 doc/drive_study.py --commit {args.commit}`` on commit {args.commit}. Each cell is",
             "extracted by ``signoff extract`` and simulated against bare kit devices at VGS = VDS = 0.9 V.", ""]
    lines += table("Where eight 5 um fingers lose drive at ff, by the wire resistors kept (%):",
                   ["wires kept", "drive (%)"], breakdown)
    lines += table("Drawings tried (drive in %):", ["drawing", "width (um)", "tt", "ss", "ff"], drawings)
    Path(args.output).write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
