"""Writes doc/primitives_gate_resistance.rst and cedprim/gate_resistance.toml from sign-off's extraction."""

import argparse
import math
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cedprim import gate_resistance, mos, network  # noqa: E402

COMMAND = "python3 doc/gate_resistance.py"
CONFIG = "tests/cases/gate_resistance_table.toml"
TABLE = ROOT / "doc" / "primitives_gate_resistance.rst"
DATA = ROOT / "cedprim" / "gate_resistance.toml"

# contact columns a strip: the wide drawing as the gallery's LVT sizes, the rail drawing's defaults
COLUMNS = {"wide": (3, 3), "rail": (2, 1)}
DUMMIES = 2

UNITS = {"end": "ohm um", "bar": "ohm a finger", "connector": "ohm/um of W", "shared": "ohm um",
         "landing": "ohm", "strap_bar": "ohm a finger", "strap": "ohm a bar pitch"}


def cases():
    """(drawing, device, w, l, fingers a row, rows, gate contacts) of every cell in the table."""
    rows = []
    for contacts in range(1, 5):
        for width in (3.0, 5.0, 10.0):
            for fingers in (8, 64):
                rows.append(("wide", "nfet_01v8", width, 0.15, fingers, 1, contacts))
        for width in (1.0, 3.0):
            for fingers, stack in ((8, 1), (64, 1), (16, 4)):
                rows.append(("rail", "nfet_01v8", width, 0.15, fingers, stack, contacts))
    # other stacks, the size of the LNA's input device among them, and the LNA's LVT mirror
    for contacts in (1, 4):
        for fingers, stack in ((32, 2), (8, 8), (60, 4)):
            rows.append(("rail", "nfet_01v8", 1.0, 0.15, fingers, stack, contacts))
        for width in (3.0, 10.0):
            for fingers in (8, 64):
                rows.append(("wide", "pfet_01v8_lvt", width, 0.35, fingers, 1, contacts))
        rows.append(("rail", "pfet_01v8_lvt", 1.0, 0.35, 16, 4, contacts))
    return rows


def parameters(case):
    drawing, device, width, length, fingers, stack, contacts = case
    source_columns, drain_columns = COLUMNS[drawing]
    return dict(device_name=device, w=width, l=length, fingers=fingers, dummies=DUMMIES,
                source_columns=source_columns, drain_columns=drain_columns, rows=stack, straps=drawing,
                gate_contacts=contacts)


def cell_name(case):
    values = parameters(case)
    return mos.mos_name(values["device_name"], values["w"], values["l"], values["fingers"], values["dummies"], "top",
                        "row", values["source_columns"], values["drain_columns"], values["rows"], values["straps"],
                        values["gate_contacts"])


def listed_cells():
    """The cells that the committed configuration extracts, in its order."""
    with open(ROOT / CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def measure():
    """Draw and extract every case; returns {case: ohm}."""
    names = [cell_name(case) for case in cases()]
    if listed_cells() != names:
        raise SystemExit(f"{CONFIG} does not list the table's cells; it must hold, in order:\n"
                         + "\n".join(f'    "{name}",' for name in names))
    for folder in ("gds", "spice"):
        (ROOT / "build" / "cases" / folder).mkdir(parents=True, exist_ok=True)
    for case in cases():
        cell = mos.mos(**parameters(case))
        cell.write_gds(ROOT / "build" / "cases" / "gds" / f"{cell.name}.gds")
        cell.write_spice(ROOT / "build" / "cases" / "spice" / f"{cell.name}.spice")
    result = subprocess.run(["signoff", "extract", CONFIG, *names], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"signoff extract failed:\n{result.stdout}{result.stderr}")
    values = {}
    for case, name in zip(cases(), names):
        netlist = network.read(ROOT / "build" / "extracted" / f"{name}.spice")
        values[case] = network.gate_resistance(netlist, "G", fingers=case[4] * case[5])
    return values


def points(values):
    return [dict(drawing=case[0], device=case[1], w=case[2], l=case[3], fingers=case[4], rows=case[5],
                 gate_contacts=case[6], ohm=round(ohm, 3)) for case, ohm in values.items()]


def reach(measured):
    """The range of each parameter that the table holds, by drawing."""
    found = {}
    for drawing in gate_resistance.SHARES:
        mine = [point for point in measured if point["drawing"] == drawing]
        found[drawing] = {label: [min(point[label] for point in mine), max(point[label] for point in mine)]
                          for label in ("w", "l", "fingers", "gate_contacts")}
        found[drawing]["rows"] = sorted({point["rows"] for point in mine})
    return found


def errors(measured, data):
    return [gate_resistance.estimate(point["drawing"], point["w"], point["l"], point["fingers"], point["rows"],
                                     point["gate_contacts"], data=data) / point["ohm"] - 1 for point in measured]


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, float):
        return repr(round(value, 6))
    return str(value)


def data_text(commit, sheet, coefficients, measured, worst):
    lines = [f"# generated by {COMMAND} on commit {commit}; do not edit",
             "# fit of the gate resistance that sign-off's extraction gives cells of cedprim.mos, read by",
             "# cedprim.gate_resistance.estimate; the points are the table of doc/primitives_gate_resistance.rst",
             f"sheet = {toml_value(sheet)}",
             f"worst_error_percent = {toml_value(worst)}",
             ""]
    for drawing, found in coefficients.items():
        lines.append(f"[drawing.{drawing}]")
        lines.append(f"columns = {toml_value(list(COLUMNS[drawing]))}")
        for kind, value in found.items():
            if isinstance(value, dict):
                inline = ", ".join(f'"{key}" = {toml_value(item)}' for key, item in value.items())
                lines.append(f"{kind} = {{ {inline} }}")
            else:
                lines.append(f"{kind} = {toml_value(value)}")
        lines.append("")
    for drawing, limits in reach(measured).items():
        lines.append(f"[range.{drawing}]")
        lines += [f"{label} = {toml_value(value)}" for label, value in limits.items()]
        lines.append("")
    for point in measured:
        lines.append("[[point]]")
        lines += [f"{label} = {toml_value(value)}" for label, value in point.items()]
        lines.append("")
    return "\n".join(lines)


def table(header, rows):
    lines = [".. csv-table::", "   :header: " + ", ".join(f'"{cell}"' for cell in header), ""]
    lines += ["   " + ", ".join(f'"{cell}"' for cell in row) for row in rows]
    return lines


def rst_text(commit, coefficients, measured, misfits, worst):
    lines = [f".. generated by {COMMAND} on commit {commit}; do not edit", "",
             f"Run: ``{COMMAND}`` on commit {commit}, which extracts every cell with",
             f"``signoff extract {CONFIG}``.",
             "Every cell has two dummies a side and a tap row. The wide drawing has three contact columns in",
             "every source and drain strip, the rail drawing two in a source and one in a drain strip.",
             "Fingers count one row. The last column is the fit's error against the extraction.", ""]
    rows = [[point["drawing"], point["device"], f"{point['w']:g}", f"{point['l']:g}", point["fingers"],
             point["rows"], point["gate_contacts"], f"{point['ohm']:.2f}", f"{100 * misfit:+.1f}"]
            for point, misfit in zip(measured, misfits)]
    lines += table(["drawing", "device", "W (um)", "L (um)", "fingers", "rows", "contact rows a gate end",
                    "R (ohm)", "fit error (%)"], rows)

    lines += ["", "What more contact rows remove, against one row, in ohm and percent:", ""]
    by_case = {}
    for point in measured:
        key = (point["drawing"], point["device"], point["w"], point["l"], point["fingers"], point["rows"])
        by_case.setdefault(key, {})[point["gate_contacts"]] = point["ohm"]
    rows = []
    for key, found in by_case.items():
        one = found[1]
        removed = [f"{one - found[count]:.2f} ({100 * (1 - found[count] / one):.0f} %)" if count in found else ""
                   for count in (2, 3, 4)]
        rows.append([key[0], key[1], f"{key[2]:g}/{key[3]:g}", f"{key[4]} x {key[5]}", f"{one:.2f}", *removed])
    lines += table(["drawing", "device", "W/L (um)", "fingers x rows", "one row (ohm)", "two rows", "three rows",
                    "four rows"], rows)

    lines += ["", f"Coefficients of the fit (``cedprim/gate_resistance.toml``), worst error {worst:.1f} % over the",
              "table:", ""]
    rows = []
    for drawing, found in coefficients.items():
        for kind, value in found.items():
            if isinstance(value, dict):
                values = [f"{value[str(count)]:.4g}" if str(count) in value else "" for count in range(1, 5)]
            else:
                values = [f"{value:.4g}", "", "", ""]
            rows.append([drawing, kind, UNITS[kind], *values])
    lines += table(["drawing", "coefficient", "unit", "one row", "two rows", "three rows", "four rows"], rows)
    lines.append("")
    return "\n".join(lines)


def commit_of_tree():
    """The commit, refused while tracked files differ from it, since the figures would name no run."""
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    if changed:
        raise SystemExit(f"tracked files differ from the commit:\n{changed}")
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="gate resistance of cells as drawn, from sign-off's extraction")
    parser.parse_args(argv)
    commit = commit_of_tree()
    started = time.time()
    measured = points(measure())
    sheet = gate_resistance.poly_sheet()
    coefficients = gate_resistance.fit(measured, sheet)
    draft = {"sheet": sheet, "drawing": coefficients, "range": reach(measured)}
    misfits = errors(measured, draft)
    worst = math.ceil(1000 * max(abs(misfit) for misfit in misfits)) / 10
    DATA.write_text(data_text(commit, sheet, coefficients, measured, worst))
    TABLE.write_text(rst_text(commit, coefficients, measured, misfits, worst))
    print(f"{len(measured)} cells in {time.time() - started:.0f} s, worst fit error {worst} %; "
          f"wrote {DATA.relative_to(ROOT)} and {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
