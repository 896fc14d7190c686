"""MOS fingers of a netlist as the layout draws them: m of every kit MOS device, dummies included."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from cedprim.mos import check_parameters
from cedprim.tech import technology

ROOT = Path(__file__).resolve().parent.parent.parent

LIMIT = 1200
AIM = 900
KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
KIT_OTHER = re.compile(r"^sky130_fd_pr__\w+$")

# groups of the count, by the first matching pattern on the instance path
GROUPS = (
    ("switches", re.compile(r"(_switch|^xoff_|\.xoff_|^xcm_pass|restart\d_[np]|keep_)", re.I)),
    ("dummies", re.compile(r"_dummy$", re.I)),
    ("signal", re.compile(r"^xhalf[pn]\.x(m1|m1c|m2|m3|m3c|m4|m5|trim)_0$", re.I)),
    ("bias copies", re.compile(r"^x(m1ra|m1cra|m2ra|m3r|m3cra)_0$", re.I)),
    ("reference and standby", re.compile(r"^x(reference|standby)\.", re.I)),
    ("control", re.compile(r"^xcontrol\.", re.I)),
)


class NetlistError(ValueError):
    pass


def parse(text):
    """Subcircuits of a SPICE netlist: name -> list of (instance, model, parameters)."""
    subcircuits = {}
    current = None
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line with nothing before it: {line!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or current is not None:
                raise NetlistError(f"line {number}: a .subckt without a name or inside another: {line!r}")
            current = words[1]
            subcircuits[current] = []
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif head[0] == "x" and current is not None:
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    parameters[key.lower()] = value
            if len(nodes) < 2:
                raise NetlistError(f"line {number}: an instance without nodes and model: {line!r}")
            subcircuits[current].append((words[0], nodes[-1], parameters))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subcircuits


def devices(text, top="lna"):
    """(path, model, w, l, m) of every kit MOS device under top, subcircuits walked."""
    subcircuits = parse(text)
    if top not in subcircuits:
        raise NetlistError(f"the netlist has no subcircuit {top}")
    found = []

    def walk(name, path, depth):
        if depth > 20:
            raise NetlistError(f"subcircuits nest deeper than 20 under {top}: {'.'.join(path)}")
        for instance, model, parameters in subcircuits[name]:
            where = path + [instance.lower()]
            if model in subcircuits:
                walk(model, where, depth + 1)
            elif KIT_MOS.match(model):
                try:
                    count = float(parameters.get("m", "1"))
                    width = float(parameters["w"])
                    length = float(parameters["l"])
                except (KeyError, ValueError):
                    raise NetlistError(f"{'.'.join(where)}: no readable w, l or m") from None
                if count != int(count) or count < 1:
                    raise NetlistError(f"{'.'.join(where)}: m = {parameters.get('m')} is no whole count")
                found.append((".".join(where), model, width, length, int(count)))
            elif not KIT_OTHER.match(model):
                raise NetlistError(f"{'.'.join(where)}: {model} is neither a subcircuit of the netlist nor a kit device")

    walk(top, [], 0)
    return found


def undrawable(text, top="lna", tech=None):
    """(path, model, reason) of every kit MOS device under top that the MOS generator refuses."""
    tech = tech or technology()
    refused = []
    for path, model, width, length, _fingers in devices(text, top):
        try:
            check_parameters(model.removeprefix("sky130_fd_pr__"), width, length, fingers=1, dummies=0, gate="top",
                             tap="row", source_columns=2, drain_columns=1, rows=1, tech=tech)
        except ValueError as error:
            refused.append((path, model, str(error)))
    return refused


def group(path):
    for name, pattern in GROUPS:
        if pattern.search(path):
            return name
    return "other bias and loops"


def count(text, top="lna"):
    """Total fingers and fingers by group."""
    groups = Counter()
    for path, _model, _width, _length, fingers in devices(text, top):
        groups[group(path)] += fingers
    return sum(groups.values()), dict(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, nargs="?", default=ROOT / "build" / "spice" / "lna.spice")
    options = parser.parse_args(argv)
    total, groups = count(options.netlist.read_text())
    for name, value in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"{value:6d}  {name}")
    print(f"{total:6d}  in all (at most {LIMIT}, aim {AIM})")
    return 0 if total <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
