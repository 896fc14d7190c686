"""Common-centroid check: the centroid of each named device group, from the drawn gates of a GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

from cedprim.tech import LAYERS, PINS, RULES

BY = ("gate", "drain")
METALS = ("met1", "met2", "met3", "met4", "met5")
VIAS = ("via1", "via2", "via3", "via4")


class CentroidError(ValueError):
    pass


def read_cell(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"{path}: unreadable GDS: {error}") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CentroidError(f"{path}: {len(tops)} top cells; name the cell")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise CentroidError(f"{path}: no cell {cell_name}")
    return layout, cell


def devices(layout, cell):
    """(gate net, source or drain nets, gate box, gate area) of every MOS channel, in database units."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        return l2n.make_layer(layout.layer(*LAYERS[name]), name)

    poly, diffusion, licon, li, mcon = (layer(name) for name in ("poly", "diff", "licon", "li", "mcon"))
    metals = [layer(name) for name in METALS]
    vias = [layer(name) for name in VIAS]
    gates = poly & diffusion
    sides = diffusion - poly
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"), {"SD": sides, "G": gates, "P": poly})
    for region in [poly, sides, licon, li, mcon] + metals + vias:
        l2n.connect(region)
    for lower, upper in ((poly, licon), (sides, licon), (licon, li), (li, mcon), (mcon, metals[0])):
        l2n.connect(lower, upper)
    for index, via in enumerate(vias):
        l2n.connect(metals[index], via)
        l2n.connect(via, metals[index + 1])
    for index, name in enumerate(METALS):
        labels = l2n.make_text_layer(layout.layer(*PINS[name]), f"{name}_label")
        l2n.connect(metals[index], labels)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        return []

    drawn = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"]))) & \
        kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    drawn.merged_semantics = True
    polygons = list(drawn.each_merged())
    found = []
    for device in circuit.each_device():
        nets = [device.net_for_terminal(index) for index in range(3)]
        names = [net.expanded_name() if net else None for net in nets]
        position = device.trans.disp
        point = kdb.Point(round(position.x / layout.dbu), round(position.y / layout.dbu))
        owner = [polygon for polygon in polygons if polygon.inside(point)]
        if len(owner) != 1:
            raise CentroidError(f"device {device.expanded_name()} at {position} lies on {len(owner)} drawn gates")
        found.append((names[1], (names[0], names[2]), owner[0].bbox(), owner[0].area()))
    return found


def groups(found, by):
    """{net: [(x, y, area)]} of the matched devices, shorted dummies left out.

    By drain, the source is the one net that every matched device has on a source or drain
    side, and each device belongs to its other side's net.
    """
    if by not in BY:
        raise CentroidError(f"by: {by!r}, allowed: {', '.join(BY)}")
    matched = [device for device in found if device[1][0] != device[1][1]]
    if not matched:
        raise CentroidError("the cell holds no matched device")
    result = {}
    if by == "drain":
        common = set.intersection(*(set(sides) for _, sides, _, _ in matched))
        if len(common) != 1:
            raise CentroidError(f"no single source net is common to every device: {sorted(map(str, common))}")
        source = common.pop()
    for gate, sides, box, area in matched:
        key = gate if by == "gate" else (sides[1] if sides[0] == source else sides[0])
        center = box.center()
        result.setdefault(key, []).append((center.x, center.y, area))
    return result


def centroids(grouped, names):
    """{name: (x, y)} for the named groups, each weighted by gate area; a named group with no device fails."""
    result = {}
    for name in names:
        members = grouped.get(name)
        if not members:
            raise CentroidError(f"no device belongs to {name}; found {', '.join(sorted(map(str, grouped)))}")
        total = sum(area for _, _, area in members)
        result[name] = (sum(x * area for x, _, area in members) / total,
                        sum(y * area for _, y, area in members) / total)
    return result


def largest_offset(points):
    """(first, second, distance) of the two centroids that lie furthest apart, in the units given."""
    names = list(points)
    if len(names) < 2:
        raise CentroidError("a centroid check needs at least two groups")
    worst = None
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            distance = math.dist(points[first], points[second])
            if worst is None or distance > worst[2]:
                worst = (first, second, distance)
    return worst


def check(path, names, by, cell_name=None, tolerance_um=RULES["grid"]):
    """(passed, lines of report) for one cell."""
    layout, cell = read_cell(path, cell_name)
    points = centroids(groups(devices(layout, cell), by), names)
    first, second, distance = largest_offset(points)
    distance_um = distance * layout.dbu
    lines = [f"{cell.name}: {name} centroid at ({x * layout.dbu:.4f}, {y * layout.dbu:.4f}) um"
             for name, (x, y) in points.items()]
    passed = distance_um <= tolerance_um + 1e-9
    lines.append(f"{cell.name}: {'pass' if passed else 'fail'}, {first} and {second} lie {distance_um:.4f} um "
                 f"apart against {tolerance_um} um")
    return passed, lines


def gallery_checks(folder):
    """(path, groups, by) of every common-centroid cell of the gallery, and the cells left out with why."""
    from cedprim import gallery
    checks, left_out = [], []
    for name, kind, ports in gallery.matched_entries():
        path = Path(folder) / f"{name}.gds"
        if kind == "pair_interdigitated":
            left_out.append(f"{name}: not checked, an interdigitated pair is not common-centroid by its pattern")
        elif kind.startswith("pair"):
            checks.append((path, ["GA", "GB"], "gate"))
        else:
            checks.append((path, [port for port in ports if port.startswith("D")], "drain"))
    return checks, left_out


def main(argv=None):
    parser = argparse.ArgumentParser(description="common-centroid check of matched devices in a GDS")
    parser.add_argument("gds", nargs="?", help="the GDS file")
    parser.add_argument("--cell", help="the cell (default: the only top cell)")
    parser.add_argument("--by", choices=BY, default="gate", help="group devices by gate or by drain net")
    parser.add_argument("--groups", nargs="+", help="net names of the groups")
    parser.add_argument("--gallery", metavar="FOLDER", help="check every common-centroid cell of the built gallery")
    args = parser.parse_args(argv)
    if args.gallery:
        checks, left_out = gallery_checks(args.gallery)
        for line in left_out:
            print(line)
    elif args.gds and args.groups:
        checks = [(Path(args.gds), args.groups, args.by)]
    else:
        parser.error("give a GDS with --groups, or --gallery")
    failed = 0
    for path, names, by in checks:
        try:
            passed, lines = check(path, names, by, args.cell if not args.gallery else None)
        except CentroidError as error:
            passed, lines = False, [f"{path}: fail, {error}"]
        print("\n".join(lines))
        failed += not passed
    print(f"centroid: {len(checks) - failed} of {len(checks)} cells pass")
    return 1 if failed or not checks else 0


if __name__ == "__main__":
    sys.exit(main())
