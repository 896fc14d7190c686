"""Writes doc/drive_study.rst: where wide and large devices lose drive after extraction, drawing by drawing."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cedprim import mos  # noqa: E402
from cedprim.tech import model_library  # noqa: E402

FOLDER = ROOT / "build" / "drive_study"
CORNERS = {"tt": ("tt", 27, 1.8), "ss": ("ss", 85, 1.62), "ff": ("ff", -40, 1.98)}
WORKERS = 6
WIRE = re.compile(r"^(Rw\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")

MIN_NFET = dict(device_name="nfet_01v8", l=0.15)

# 40 um of minimum-length nfet: the 5 um fingers and the drawings tried against them
WIDE = [
    ("eight 5 um fingers, two source contact columns", dict(MIN_NFET, w=5.0, fingers=8, dummies=2), {}),
    ("eight 5 um fingers, four source contact columns",
     dict(MIN_NFET, w=5.0, fingers=8, dummies=2, source_columns=4), {}),
    ("forty 1 um fingers in one row", dict(MIN_NFET, w=1.0, fingers=40, dummies=2), {}),
    ("four rows of ten 1 um fingers", dict(MIN_NFET, w=1.0, fingers=10, dummies=2, rows=4), {}),
]

# 240 um of minimum-length nfet as four rows of sixty 1 um fingers, three drawings of the straps
LARGE = [
    ("strap pairs every 6 um, one-contact rails", dict(MIN_NFET, w=1.0, fingers=60, dummies=2, rows=4),
     {"STRAP_PAIR_PITCH": 6.0, "RAIL_CONTACTS": 1}),
    ("strap pairs every 2.4 um, one-contact rails", dict(MIN_NFET, w=1.0, fingers=60, dummies=2, rows=4),
     {"STRAP_PAIR_PITCH": 2.4, "RAIL_CONTACTS": 1}),
    ("strap pairs every 2.4 um, two-contact rails (the generator)",
     dict(MIN_NFET, w=1.0, fingers=60, dummies=2, rows=4), {}),
]

# the wide sizes that the LNA needs, eight fingers each, and the drawings tried for each: the
# rail drawing as the gallery draws it, and the wide drawing with 2, 3 and 4 contact columns
# in every strip (4 only where 3 did not reach the drive row)
WIDE_SIZES = [
    ("nfet_01v8", 5.0, 0.15, (2, 3, 4)),
    ("nfet_01v8", 10.0, 0.15, (2, 3, 4)),
    ("pfet_01v8_lvt", 10.0, 0.35, (2, 3)),
    ("pfet_01v8_lvt", 20.0, 0.35, (2, 3)),
    ("nfet_01v8", 20.0, 0.18, (2, 3, 4)),
    ("pfet_01v8", 20.0, 0.25, (2, 3)),
]


def wide_drawings():
    """(size, drawing, parameters) of every drawing tried for the wide sizes."""
    rows = []
    for device, width, length, columns in WIDE_SIZES:
        size = f"{device} {width:g}/{length:g} um"
        base = dict(device_name=device, w=width, l=length, fingers=8, dummies=2)
        rows.append((size, "rail drawing, 2 source and 1 drain contact columns", base))
        for count in columns:
            rows.append((size, f"wide drawing, {count} contact columns a strip",
                         dict(base, source_columns=count, drain_columns=count, straps="wide")))
    return rows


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


def ratio(folder, netlist, cell, finger, length, count, corner, device="nfet_01v8"):
    """Drain current of the extracted cell in percent of bare kit devices, at |VGS| = |VDS| = 0.9 V.

    A pfet's source and body sit on the corner's supply, as in the gallery's drive bench.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "cell.spice").write_text(netlist)
    process, temperature, supply = CORNERS[corner]
    level = "0.9" if device.startswith("n") else f"{supply - 0.9:g}"
    source = "0" if device.startswith("n") else "vp"
    kit = "\n".join(f"Xkit{index} k g {source} {source} sky130_fd_pr__{device} W={finger:g} L={length:g}"
                    for index in range(count))
    (folder / "drive.sp").write_text("\n".join([
        "* drive of one extracted cell against bare kit devices", f".lib {model_library()} {process}",
        f".temp {temperature}", ".include cell.spice", f"Vsupply vp 0 {supply:g}", f"Vgate g 0 {level}",
        f"Vcell d 0 {level}", f"Xcell d g {source} {source} {cell}", f"Vkit k 0 {level}", kit,
        ".control", "op", "print 100*i(Vcell)/i(Vkit)", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "drive.sp"], cwd=folder, capture_output=True, text=True)
    match = re.search(r"^100\*i\(vcell\)/i\(vkit\) = (\S+)$", result.stdout, re.M)
    if result.returncode or not match:
        raise StudyError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return float(match[1])


def draw(parameters, constants):
    """Draw one cell with the generator's constants set as given; returns its name, finger width and fingers."""
    saved = {name: getattr(mos, name) for name in constants}
    try:
        for name, value in constants.items():
            setattr(mos, name, value)
        device = mos.mos(**parameters)
    finally:
        for name, value in saved.items():
            setattr(mos, name, value)
    name = device.name + "".join(f"_{key.lower()}{value:g}" for key, value in constants.items()).replace(".", "p")
    for folder in ("gds", "spice"):
        (FOLDER / folder).mkdir(parents=True, exist_ok=True)
    device.cell.name = name
    device.write_gds(FOLDER / "gds" / f"{name}.gds")
    (FOLDER / "spice" / f"{name}.spice").write_text(device.spice.replace(device.name, name))
    # a configuration a cell, so that extractions can run side by side
    config = FOLDER / f"{name}.toml"
    config.write_text("\n".join([
        'include = "signoff/primitives.limits.toml"', f'name = "study_{name}"', "[library]", f'cells = ["{name}"]',
        'layout = "build/drive_study/gds/{cell}.gds"', 'schematic = "build/drive_study/spice/{cell}.spice"',
        'parasitics = "rc"', ""]))
    return name, parameters["w"], parameters["fingers"] * parameters.get("rows", 1)


def extracted(name):
    config = FOLDER / f"{name}.toml"
    result = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), name], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode:
        raise StudyError(f"signoff extract failed for {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return (ROOT / "build" / "extracted" / f"{name}.spice").read_text()


def extract(parameters, constants):
    name, finger, count = draw(parameters, constants)
    return name, extracted(name), finger, count


def table(title, header, rows):
    lines = [title, "", ".. list-table::", "   :header-rows: 1", ""]
    for index, row in enumerate([header] + rows):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description="drive study of wide and large devices")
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

    # drawn one after another, since draw() sets the generator's constants, then extracted
    # and simulated side by side, each cell once
    items = [(parameters, constants) for group in (WIDE, LARGE) for _label, parameters, constants in group]
    items += [(parameters, {}) for _size, _label, parameters in wide_drawings()]
    drawn = [draw(parameters, constants) + (parameters,) for parameters, constants in items]
    unique = {row[0]: row for row in drawn}

    def figures(row):
        name, finger, count, parameters = row
        netlist = extracted(name)
        return [ratio(FOLDER / "run" / name / corner, netlist, name, finger, parameters["l"], count, corner,
                      parameters["device_name"]) for corner in CORNERS]

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = dict(zip(unique, pool.map(figures, unique.values())))
    results = [found[row[0]] for row in drawn]

    drawings = []
    labels = [label for group in (WIDE, LARGE) for label, _parameters, _constants in group]
    for label, (parameters, _constants), values in zip(labels, items, results):
        width = parameters["w"] * parameters["fingers"] * parameters.get("rows", 1)
        drawings.append([label, f"{width:g}"] + [f"{value:.2f}" for value in values])
    sizes = []
    for (size, label, parameters), values in zip(wide_drawings(), results[len(labels):]):
        sizes.append([size, label] + [f"{value:.2f}" for value in values])

    lines = [".. generated by python3 doc/drive_study.py; do not edit", "",
             f"Run: ``python3 doc/drive_study.py --commit {args.commit}`` on commit {args.commit}. Each cell is",
             "extracted by ``signoff extract`` and simulated against bare kit devices, gate and drain",
             "0.9 V from the source, a pfet's source and body on the corner's supply (tt 1.8 V and 27 C,",
             "ss 1.62 V and 85 C, ff 1.98 V and -40 C).", ""]
    lines += table("Where eight 5 um fingers lose drive at ff, by the wire resistors kept (%):",
                   ["wires kept", "drive (%)"], breakdown)
    lines += table("Drawings tried (drive in %):", ["drawing", "width (um)", "tt", "ss", "ff"], drawings)
    lines += table("Wide sizes, eight fingers each, and the drawings tried for each (drive in %):",
                   ["size (W/L)", "drawing", "tt", "ss", "ff"], sizes)
    Path(args.output).write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
