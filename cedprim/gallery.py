"""The primitive gallery: every parameter set that is signed off on its own."""

import argparse
import sys
from collections import namedtuple
from pathlib import Path

from cedprim import guard, hipo, mim, mirror, mos, pair
from cedprim.tech import DEVICES

DEVICES_MODEL = {name: values["model"] for name, values in DEVICES.items()}

Device = namedtuple("Device", "device w l fingers dummies gate tap source_columns drain_columns rows straps "
                    "gate_contacts", defaults=(2, 1, 1, "rail", 1))

# multi-finger devices: device, finger width, length, fingers, dummies a side, gate side, body tap,
# and where they differ from the defaults, source and drain contact columns, rows, straps and
# rows of gate contacts
MOS = [
    Device("nfet_01v8", 0.42, 0.15, 1, 0, "top", "row"),
    Device("pfet_01v8", 0.42, 0.15, 1, 0, "top", "row"),
    Device("nfet_01v8", 0.42, 0.15, 2, 1, "top", "row"),
    Device("pfet_01v8", 0.42, 0.15, 2, 1, "bottom", "row"),
    Device("nfet_01v8", 0.42, 0.15, 8, 2, "top", "row"),
    Device("pfet_01v8", 0.42, 0.15, 8, 2, "top", "ring"),
    Device("nfet_01v8", 1.0, 0.5, 1, 1, "top", "row"),
    Device("pfet_01v8", 1.0, 0.5, 2, 2, "bottom", "ring"),
    Device("nfet_01v8", 1.0, 0.5, 8, 1, "bottom", "ring"),
    Device("pfet_01v8", 1.0, 0.5, 8, 0, "top", "row"),
    Device("nfet_01v8", 2.0, 1.0, 1, 2, "bottom", "row"),
    Device("pfet_01v8", 2.0, 1.0, 1, 1, "top", "row"),
    Device("nfet_01v8", 2.0, 1.0, 2, 0, "top", "ring"),
    Device("pfet_01v8", 2.0, 1.0, 8, 2, "bottom", "row"),
    Device("nfet_01v8", 1.0, 0.15, 8, 2, "top", "row"),
    Device("pfet_01v8", 2.0, 0.15, 8, 2, "top", "row"),
]

# each end of every range, one parameter at a time, the others at w = 1 um, l = 0.5 um,
# two fingers, one dummy a side, gate on top and a tap row
ORDINARY = {"w": 1.0, "l": 0.5, "fingers": 2, "dummies": 1, "gate": "top", "tap": "row"}
ENDS = [
    {"w": 20.0}, {"l": 20.0}, {"fingers": 64}, {"dummies": 4}, {"source_columns": 1},
    {"source_columns": 4}, {"drain_columns": 4}, {"rows": 16, "fingers": 4}, {"gate_contacts": 4},
]


# the ends that the sets above hold for nfet_01v8 and pfet_01v8
def lvt_ends(device):
    return [{"w": 0.42}, {"l": DEVICES[device]["min_l"]}, {"fingers": 1}, {"dummies": 0}, {"gate": "bottom"},
            {"tap": "ring"}]


# nfet_01v8_lvt's widest finger keeps the drive row only in the wide drawing; the rail drawing
# stands as cedprim:miss:drive_lvt_rail_20um
WIDEST_LVT_NFET = {"w": 20.0, "source_columns": 4, "drain_columns": 4, "straps": "wide"}

for device in ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt", "nfet_01v8_lvt"):
    for end in ENDS + (lvt_ends(device) if device.endswith("_lvt") else []):
        if device == "nfet_01v8_lvt" and end == {"w": 20.0}:
            end = WIDEST_LVT_NFET
        MOS.append(Device(device, **{**ORDINARY, **end}))

# rows at about the widths of the LNA's devices: an nfet of 240 um and an LVT mirror device of
# 144 um, each as rows of 1 um fingers
MOS += [
    Device("nfet_01v8", 1.0, 0.5, 60, 2, "top", "row", rows=4),
    Device("pfet_01v8_lvt", 1.0, 0.35, 36, 2, "top", "row", rows=4),
]

# wide fingers (straps "wide") that keep the drive row at every corner: the LNA's LVT mirror
# fingers of 10 and 20 um at 0.35 um and its pfet switch fingers of 20 um at 0.25 um, and the
# ends of the wide drawing's range. The nfet sizes that miss the row stay out (doc/primitives.rst,
# Wide fingers).
MOS += [
    Device("pfet_01v8_lvt", 10.0, 0.35, 8, 2, "top", "row", 3, 3, straps="wide"),
    Device("pfet_01v8_lvt", 20.0, 0.35, 8, 2, "top", "row", 3, 3, straps="wide"),
    Device("pfet_01v8", 20.0, 0.25, 8, 2, "top", "row", 2, 2, straps="wide"),
    Device("nfet_01v8", 0.93, 0.5, 2, 1, "top", "row", 2, 2, straps="wide"),
    Device("pfet_01v8", 0.93, 0.5, 2, 1, "bottom", "ring", 2, 2, straps="wide"),
    Device("nfet_01v8", 20.0, 0.5, 2, 1, "top", "row", 4, 4, straps="wide"),
]

# the most gate contact rows in the wide drawing, at the LNA's LVT mirror size and the wide
# range's end, and in a stack of rows (doc/primitives.rst, Gate resistance)
MOS += [
    Device("pfet_01v8_lvt", 10.0, 0.35, 8, 2, "top", "row", 3, 3, straps="wide", gate_contacts=4),
    Device("nfet_01v8", 20.0, 0.5, 2, 1, "bottom", "row", 4, 4, straps="wide", gate_contacts=4),
    Device("nfet_01v8", 1.0, 0.5, 16, 2, "top", "row", rows=4, gate_contacts=4),
]

# a gallery device inside a guard ring: the device's parameters, ring kind, well. A ring of
# the other type is a port of its own; a ring of the body's type is the body's tap, and the
# n-well one is filled. The wide nfet stays at L = 0.5 um, where the wide drawing keeps the
# drive row.
GUARDED = [
    (Device("nfet_01v8", 1.0, 0.15, 2, 1, "top", "row"), "nwell", "ring"),
    (Device("pfet_01v8", 1.0, 0.15, 2, 1, "top", "row"), "substrate", "ring"),
    (Device("nfet_01v8", 1.0, 0.15, 2, 1, "top", "row"), "substrate", "ring"),
    (Device("pfet_01v8", 1.0, 0.15, 2, 1, "top", "row"), "nwell", "fill"),
    (Device("nfet_01v8", 5.0, 0.5, 4, 1, "top", "row", 3, 3, straps="wide"), "substrate", "ring"),
    (Device("pfet_01v8", 10.0, 0.25, 4, 1, "top", "row", 2, 2, straps="wide"), "nwell", "fill"),
]


def guarded_ports(cell, kind):
    """Ports of a device in a ring: a ring of the body's own type adds none."""
    own = "substrate" if cell.device.startswith("n") else "nwell"
    if kind == own:
        return ["D", "G", "S", "B"]
    return ["D", "G", "S", "B", "VSUB" if kind == "substrate" else "VNW"]


Pair = namedtuple("Pair", "device w l unit_fingers units pattern dummies tap")
Mirror = namedtuple("Mirror", "device w l unit_fingers ratios dummies tap")

# matched primitives at three sizes: the smallest legal unit, a typical unit, and the size of
# the LNA's cross-coupled current source M2 (16 fingers of 1.4/0.7 um a side) and its mirror
# M4, M5 (30 and 145 um of pfet_01v8_lvt at 0.35 um, here 32 and 160 um as 1 um fingers)
PAIRS = []
for device in ("nfet_01v8", "pfet_01v8"):
    for pattern in pair.PATTERNS:
        smallest_units = 1 if pattern == "interdigitated" else 2
        PAIRS += [
            Pair(device, 0.93, 0.15, 2, smallest_units, pattern, 0, "row"),
            Pair(device, 2.0, 0.5, 4, 2, pattern, 1, "row"),
            Pair(device, 1.4, 0.7, 8, 2, pattern, 2, "row"),
        ]
MIRRORS = [
    Mirror("nfet_01v8", 0.93, 0.15, 2, (1, 1), 0, "row"),
    Mirror("pfet_01v8", 0.93, 0.15, 2, (1, 1), 0, "row"),
    Mirror("nfet_01v8", 2.0, 0.5, 2, (1, 4), 1, "row"),
    Mirror("pfet_01v8", 2.0, 0.5, 2, (1, 2, 4), 1, "ring"),
    Mirror("nfet_01v8", 1.0, 0.5, 16, (2, 10), 2, "row"),
    Mirror("pfet_01v8_lvt", 1.0, 0.35, 16, (2, 10), 2, "row"),
]

# the 1:4 mirror that the mirror bench measures
MIRROR_BENCH = MIRRORS[2]


def pair_cell_name(cell):
    return pair.pair_name(*cell)


def mirror_cell_name(cell):
    return mirror.mirror_name(*cell)


def matched_entries():
    """(name, kind, ports) of every pair and mirror of the gallery."""
    rows = [(pair_cell_name(cell), f"pair_{cell.pattern}", list(pair.PORTS)) for cell in PAIRS]
    for cell in MIRRORS:
        outputs = [f"D{index}" for index in range(1, len(cell.ratios))]
        rows.append((mirror_cell_name(cell), "mirror", ["DREF"] + outputs + ["S", "B"]))
    return rows


# deep n-well pockets: an nfet, drawn with its body open, whose body is the pocket's ground,
# and a pfet with its own tap row in an n-well that the deep n-well joins to the pocket's
# n-well on VDD, as the LNA's LVT mirror and wide switch sit in its pocket
POCKETS = [
    Device("nfet_01v8", 1.0, 0.15, 2, 1, "top", "none"),
    Device("nfet_01v8", 2.0, 0.5, 8, 2, "top", "none"),
    Device("pfet_01v8_lvt", 2.0, 0.35, 4, 1, "top", "row"),
    Device("pfet_01v8", 20.0, 0.25, 2, 1, "top", "row", 2, 2, straps="wide"),
]


def pocket_ports(cell):
    """Ports of a pocket cell: the body is the pocket's ground for an nfet and its supply for a pfet."""
    if cell.device.startswith("n"):
        return ["D", "G", "S", "VSS", "VDD", "VSUB"]
    return ["D", "G", "S", "VDD", "VSS", "VSUB"]


Capacitor = namedtuple("Capacitor", "w l rows columns dummies")
String = namedtuple("String", "length segments dummies")

# MIM arrays of 1x1, 2x2 and 4x4 units of two sizes, and the ends of the unit's range
CAPACITORS = [Capacitor(side, side, count, count, False) for side in (5.0, 10.0) for count in (1, 2, 4)]
CAPACITORS += [Capacitor(10.0, 10.0, 2, 2, True), Capacitor(1.2, 1.2, 8, 8, True), Capacitor(30.0, 30.0, 1, 1, False)]

# resistor strings of 1, 4 and 8 segments of two lengths, and the ends of the length's range
STRINGS = [String(length, count, True) for length in (2.0, 10.0) for count in (1, 4, 8)]
STRINGS += [String(0.5, 32, True), String(100.0, 1, False)]

# the cells that the passives bench measures
PASSIVES_BENCH = (Capacitor(10.0, 10.0, 4, 4, False), String(10.0, 8, True))


def capacitor_name(cell):
    return mim.mim_name(*cell)


def string_name(cell):
    return hipo.hipo_name(*cell)


def passive_entries():
    """(name, kind, ports) of every MIM array and resistor string of the gallery."""
    return [(capacitor_name(cell), "mim_array", list(mim.PORTS)) for cell in CAPACITORS] + \
        [(string_name(cell), "hipo_string", list(hipo.PORTS)) for cell in STRINGS]


def _name(cell):
    return mos.mos_name(*cell)


def entries():
    """(name, device, total width, length, kit devices, ports) of every gallery cell, without drawing it."""
    rows = []
    for cell in MOS:
        count = cell.fingers * cell.rows
        rows.append((_name(cell), cell.device, round(cell.w * count, 4), cell.l, count, ["D", "G", "S", "B"]))
    for cell, kind, well in GUARDED:
        name = _name(cell) + ("_gs" if kind == "substrate" else "_gn")
        count = cell.fingers * cell.rows
        rows.append((name, cell.device, round(cell.w * count, 4), cell.l, count, guarded_ports(cell, kind)))
    for cell in POCKETS:
        count = cell.fingers * cell.rows
        rows.append((_name(cell) + "_pocket", cell.device, round(cell.w * count, 4), cell.l, count,
                     pocket_ports(cell)))
    return rows


def mos_cell_names():
    return [row[0] for row in entries()]


def cell_names():
    """Every cell of the gallery, in the order built."""
    return mos_cell_names() + [row[0] for row in matched_entries()] + [row[0] for row in passive_entries()]


def build(kit="sky130A"):
    """Every gallery cell, each in a layout of its own."""
    cells = [mos.mos(*cell, kit=kit) for cell in MOS]
    for cell, kind, well in GUARDED:
        cells.append(guard.around(mos.mos(*cell, kit=kit), kind, well=well, kit=kit))
    for cell in POCKETS:
        if cell.tap == "none":
            device = mos.body_open(cell.device, w=cell.w, l=cell.l, fingers=cell.fingers, dummies=cell.dummies,
                                   gate=cell.gate, kit=kit)
        else:
            device = mos.mos(*cell, kit=kit)
        cells.append(guard.pocketed(device, kit=kit))
    cells += [pair.pair(*cell, kit=kit) for cell in PAIRS]
    cells += [mirror.mirror(*cell, kit=kit) for cell in MIRRORS]
    cells += [mim.mim_array(*cell, kit=kit) for cell in CAPACITORS]
    cells += [hipo.hipo_string(*cell, kit=kit) for cell in STRINGS]
    return cells


def write(cells, gds_dir, spice_dir):
    gds_dir, spice_dir = Path(gds_dir), Path(spice_dir)
    gds_dir.mkdir(parents=True, exist_ok=True)
    spice_dir.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        cell.write_gds(gds_dir / f"{cell.name}.gds")
        cell.write_spice(spice_dir / f"{cell.name}.spice")


GENERATED = "generated by python3 -m cedprim.gallery {what} from cedprim/gallery.py; edit the gallery, not this file"


def drive_deck():
    """The drive bench: each gallery cell beside the bare kit devices, both at VGS = VDS = 0.9 V.

    The bare reference is one kit device a drawn finger, as the subcircuit and extraction
    both have it.
    """
    lines = [
        "* drive: gallery devices after extraction against the bare kit devices at VGS = VDS = 0.9 V",
        f"* {GENERATED.format(what='deck')}",
        ".param bias=0.9",
        "Vsupply vp 0 {vdd}",
        "Vgaten gn 0 {bias}",
        "Vgatep gp 0 {vdd-bias}",
    ]
    for index, (name, device, total, length, fingers, ports) in enumerate(entries(), start=1):
        model = DEVICES_MODEL[device]
        if device.startswith("n"):
            gate, source, drain_level = "gn", "0", "{bias}"
        else:
            gate, source, drain_level = "gp", "vp", "{vdd-bias}"
        extra = {"VSUB": "0", "VNW": "vp", "VDD": "vp", "VSS": "0"}
        nodes = [f"d{index}", gate, source, source] + [extra[port] for port in ports[4:]]
        lines += [
            "",
            f"* {name}",
            f"Vdrain{index} d{index} 0 {drain_level}",
            f"Xcell{index} {' '.join(nodes)} {name}",
            f"Vkit{index} k{index} 0 {drain_level}",
        ]
        finger = round(total / fingers, 4)
        lines += [f"Xkit{index}f{count} k{index} {gate} {source} {source} {model} W={finger:g} L={length:g}"
                  for count in range(1, fingers + 1)]
    lines += ["", ".control", "op"]
    for index, (name, *_rest) in enumerate(entries(), start=1):
        lines.append(f"let cell{index} = abs(i(Vdrain{index}))")
        lines.append(f"let kit{index} = abs(i(Vkit{index}))")
        lines.append(f'echo "drive {name} $&cell{index} $&kit{index}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mirror_deck():
    """The mirror bench: the 1:4 mirror fed 20 uA, its output held at 0.9 V."""
    cell = MIRROR_BENCH
    ratio = cell.ratios[1] / cell.ratios[0]
    feed = ["Iref vp dref 20u", f"Xmirror dref out 0 0 {mirror_cell_name(cell)}", "Vout out 0 0.9"]
    if not cell.device.startswith("n"):
        feed = ["Iref dref 0 20u", f"Xmirror dref out vp vp {mirror_cell_name(cell)}", "Vout out 0 {vdd-0.9}"]
    lines = [
        f"* mirror: ratio error of the {cell.ratios[0]}:{cell.ratios[1]} mirror after extraction, output at 0.9 V",
        f"* {GENERATED.format(what='mirror')}",
        "Vsupply vp 0 {vdd}",
        *feed,
        "",
        ".control",
        "op",
        f"let error = 100 * (abs(i(Vout)) / ({ratio:g} * 20e-6) - 1)",
        "let magnitude = abs(error)",
        'echo "mirror signed error $&error %"',
        'echo "ratio_error_pct = $&magnitude"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def passives_deck():
    """The passives bench: the MIM array's capacitance at 1 MHz and the string's resistance at DC."""
    capacitor, string = PASSIVES_BENCH
    lines = [
        "* passives: capacitance of a MIM array and resistance of a p+ poly string after extraction",
        f"* {GENERATED.format(what='passives')}",
        "Vtop top 0 dc 0 ac 1",
        f"Xcapacitor top 0 {capacitor_name(capacitor)}",
        "Vend a 0 {vdd}",
        f"Xstring a 0 0 {string_name(string)}",
        "",
        ".control",
        "ac lin 1 1meg 1meg",
        "let picofarad = 1e12 * abs(imag(i(Vtop))) / (2 * pi * 1e6)",
        'echo "mim_capacitance_pf = $&picofarad"',
        "op",
        "let kiloohm = v(a) / abs(i(Vend)) / 1000",
        'echo "string_resistance_kohm = $&kiloohm"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def signoff_config():
    names = cell_names()
    cells = "".join(f'    "{name}",\n' for name in names)
    return f"""# {GENERATED.format(what='config')}
include = "signoff/primitives.limits.toml"

[library]
cells = [
{cells}]
layout = "build/gds/primitives/{{cell}}.gds"
schematic = "build/spice/primitives/{{cell}}.spice"
parasitics = "rc"

[[bench]]
name = "drive"
deck = "benches/drive.sp"
post = "python3 benches/drive.py"

[[bench]]
name = "mirror"
deck = "benches/mirror.sp"

# our own row: systematic ratio error of the gallery's 1:4 mirror after extraction
[[spec]]
name = "mirror_ratio"
figure = "mirror.ratio_error_pct"
max = 2
unit = "%"
stretch = true
about = "output current of the 1:4 mirror {mirror_cell_name(MIRROR_BENCH)} at 0.9 V over four times its 20 uA reference, error in percent"

[[bench]]
name = "passives"
deck = "benches/passives.sp"

# our own rows: the passives after extraction, within the kit's corner spread and a margin
[[spec]]
name = "mim_capacitance"
figure = "passives.mim_capacitance_pf"
min = 2.7
max = 4.1
unit = "pF"
stretch = true
about = "capacitance of {capacitor_name(PASSIVES_BENCH[0])} between its plates at 1 MHz"

[[spec]]
name = "string_resistance"
figure = "passives.string_resistance_kohm"
min = 34
max = 52
unit = "kohm"
stretch = true
about = "resistance of {string_name(PASSIVES_BENCH[1])} at DC"

[[fault]]
name = "drain_gate_short"
patch = "tests/faults/drain_gate_short.patch"
build = "make gallery"
fails = "lvs"

[[fault]]
name = "spacing_cut"
patch = "tests/faults/spacing_cut.patch"
build = "make gallery"
fails = "drc"

# extraction has no substrate model and cannot see a missing ring, so our own check must
[[fault]]
name = "guard_ring_removed"
patch = "tests/faults/guard_ring_removed.patch"
build = "make gallery"
command = "make check-guard"
says = "has no p+ substrate ring around it"
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the primitive gallery and the files made from its list")
    parser.add_argument("what", choices=["build", "config", "deck", "mirror", "passives"])
    parser.add_argument("--gds", default="build/gds/primitives")
    parser.add_argument("--spice", default="build/spice/primitives")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--output", help="file for config or deck (default: standard output)")
    args = parser.parse_args(argv)
    if args.what == "build":
        cells = build(args.kit)
        write(cells, args.gds, args.spice)
        print(f"{len(cells)} gallery cells in {args.gds}")
        return 0
    text = {"config": signoff_config, "deck": drive_deck, "mirror": mirror_deck,
            "passives": passives_deck}[args.what]()
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
