"""Guard-ring check: closed tap loops with dense contacts, and complete deep n-well pockets."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

from cedprim.guard import MAX_CONTACT_PITCH
from cedprim.tech import LAYERS, RULES


class GuardError(ValueError):
    pass


def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise GuardError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardError(f"{path}: unreadable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GuardError(f"{path}: {len(tops)} top cells")
    if tops[0].bbox().empty():
        raise GuardError(f"{path}: the cell {tops[0].name} is empty")
    return layout, tops[0]


def _region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def taps(layout, cell):
    """[(kind, polygon)] of every merged tap shape, kind p or n by its implant."""
    tap = _region(layout, cell, "tap")
    psdm = _region(layout, cell, "psdm")
    nsdm = _region(layout, cell, "nsdm")
    found = []
    for polygon in tap.each():
        shape = kdb.Region(polygon)
        in_p = not (shape & psdm).is_empty()
        in_n = not (shape & nsdm).is_empty()
        if in_p == in_n:
            raise GuardError(f"tap at {polygon.bbox()} lies in {'both implants' if in_p else 'no implant'}")
        found.append(("p" if in_p else "n", polygon))
    return found


def shape_of(polygon):
    """row (a rectangle), loop (a rectangle with one rectangular hole) or open (anything else)."""
    if polygon.holes() == 0:
        return "row" if polygon.is_box() else "open"
    if polygon.holes() == 1:
        hull = kdb.Polygon(list(polygon.each_point_hull()))
        hole = kdb.Polygon(list(polygon.each_point_hole(0)))
        if hull.is_box() and hole.is_box():
            return "loop"
    return "open"


def _perimeter_position(box, point):
    """Distance along the boundary of box, counterclockwise from its lower left corner, of the nearest point."""
    x = min(max(point[0], box.left), box.right)
    y = min(max(point[1], box.bottom), box.top)
    sides = [
        (abs(point[1] - box.bottom), x - box.left),
        (abs(point[0] - box.right), box.width() + y - box.bottom),
        (abs(point[1] - box.top), box.width() + box.height() + box.right - x),
        (abs(point[0] - box.left), 2 * box.width() + box.height() + box.top - y),
    ]
    return min(sides)[1]


def largest_gap(polygon, contacts):
    """Largest centre-to-centre distance between neighbouring contacts around a rectangular loop."""
    hull = kdb.Polygon(list(polygon.each_point_hull())).bbox()
    hole = kdb.Polygon(list(polygon.each_point_hole(0))).bbox()
    middle = kdb.Box((hull.left + hole.left) // 2, (hull.bottom + hole.bottom) // 2,
                     (hull.right + hole.right) // 2, (hull.top + hole.top) // 2)
    loop = kdb.Region(polygon)
    centres = [(box.center().x, box.center().y) for box in (cut.bbox() for cut in (contacts & loop).each())]
    if len(centres) < 4:
        return math.inf
    ordered = sorted(centres, key=lambda centre: _perimeter_position(middle, centre))
    return max(math.dist(first, second) for first, second in zip(ordered, ordered[1:] + ordered[:1]))


def pocket_faults(layout, cell, loops):
    """What each deep n-well pocket lacks: its n-well, its n+ tap ring, its inner and outer p+ rings."""
    dbu = layout.dbu
    outside = round(RULES["nwell.5a"] / dbu)
    inside = round(RULES["nwell.5b"] / dbu)
    nwell = _region(layout, cell, "nwell")
    faults = []
    for deep in _region(layout, cell, "dnwell").each():
        box = deep.bbox()
        where = f"deep n-well at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
        if not deep.is_box():
            faults.append(f"{where} is not a rectangle")
            continue
        band = kdb.Region(box.enlarged(outside, outside)) - kdb.Region(box.enlarged(-inside, -inside))
        if not (band - nwell).is_empty():
            faults.append(f"{where} has no n-well ring over its edge")
        holes = {kind: [] for kind in "pn"}
        for kind, polygon in loops:
            hull = kdb.Polygon(list(polygon.each_point_hull())).bbox()
            hole = kdb.Polygon(list(polygon.each_point_hole(0))).bbox()
            holes[kind].append((hull, hole))
        interior = box.enlarged(-inside, -inside)
        if not any(interior.inside(hole) and hull.inside(box.enlarged(outside, outside))
                   for hull, hole in holes["n"]):
            faults.append(f"{where} has no n+ tap ring in its n-well ring")
        if not any(hull.inside(interior) for hull, hole in holes["p"]):
            faults.append(f"{where} has no p+ ring inside it")
        if not any(box.enlarged(outside, outside).inside(hole) for hull, hole in holes["p"]):
            faults.append(f"{where} has no p+ substrate ring around it")
    return faults


def check(path, pitch_um=MAX_CONTACT_PITCH):
    """(passed, lines of report) for one GDS."""
    layout, cell = read_cell(path)
    contacts = _region(layout, cell, "licon")
    contacts.merged_semantics = False
    found = taps(layout, cell)
    faults, loops = [], []
    pitch = pitch_um / layout.dbu
    for kind, polygon in found:
        shape = shape_of(polygon)
        where = f"{kind}+ tap at ({polygon.bbox().left * layout.dbu:.3f}, {polygon.bbox().bottom * layout.dbu:.3f})"
        if shape == "open":
            faults.append(f"{where} is neither a straight row nor a closed loop")
        elif shape == "loop":
            loops.append((kind, polygon))
            gap = largest_gap(polygon, contacts)
            if gap > pitch + 1e-6:
                faults.append(f"{where}: contacts {gap * layout.dbu:.3f} um apart, more than {pitch_um} um")
    faults += pocket_faults(layout, cell, loops)
    pockets = len(list(_region(layout, cell, "dnwell").each()))
    lines = [f"{cell.name}: {fault}" for fault in faults]
    lines.append(f"{cell.name}: {'fail' if faults else 'pass'}, {len(loops)} closed rings, {pockets} pockets, "
                 f"{sum(1 for kind, polygon in found if shape_of(polygon) == 'row')} tap rows")
    return not faults, lines


def ring_alone(path, pitch_um=MAX_CONTACT_PITCH):
    """(passed, lines of report) for a GDS that holds one tap ring and nothing else.

    The smallest own check where sign-off's LVS cannot judge a ring alone: the tap, its li
    and its met1 are each one closed loop, every contact joins them, its contacts keep the
    pitch, and one label names the net on its met1. DRC of the same cell is sign-off's.
    """
    layout, cell = read_cell(path)
    faults = []
    regions = {name: _region(layout, cell, name) for name in ("tap", "li", "met1", "diff", "poly")}
    for name in ("diff", "poly"):
        if not regions[name].is_empty():
            faults.append(f"holds {name}, so it is not a ring alone")
    for name in ("tap", "li", "met1"):
        polygons = list(regions[name].each())
        if len(polygons) != 1 or shape_of(polygons[0]) != "loop":
            faults.append(f"its {name} is {len(polygons)} pieces, not one closed loop"
                          if len(polygons) != 1 else f"its {name} is not a closed loop")
    contacts = _region(layout, cell, "licon")
    vias = _region(layout, cell, "mcon")
    if contacts.is_empty() or not (contacts - (regions["tap"] & regions["li"])).is_empty():
        faults.append("a contact lies off the tap or its li, or there is none")
    if vias.is_empty() or not (vias - (regions["li"] & regions["met1"])).is_empty():
        faults.append("an mcon lies off the li or the met1, or there is none")
    tap = list(regions["tap"].each())
    if len(tap) == 1 and shape_of(tap[0]) == "loop":
        contacts.merged_semantics = False
        gap = largest_gap(tap[0], contacts)
        if gap * layout.dbu > pitch_um + 1e-6:
            faults.append(f"contacts {gap * layout.dbu:.3f} um apart, more than {pitch_um} um")
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            if regions["met1"].interacting(kdb.Region(kdb.Box(shape.text.x - 1, shape.text.y - 1,
                                                              shape.text.x + 1, shape.text.y + 1))).count():
                labels.add(shape.text_string)
    if len(labels) != 1:
        faults.append(f"its met1 carries {len(labels)} net labels, not one")
    lines = [f"{cell.name}: {fault}" for fault in faults]
    lines.append(f"{cell.name}: {'fail' if faults else 'pass'}, ring alone"
                 + (f" on {next(iter(labels))}" if len(labels) == 1 else ""))
    return not faults, lines


def gallery_paths(folder):
    from cedprim import gallery
    return [Path(folder) / f"{name}.gds" for name in gallery.cell_names()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="guard-ring and pocket check of GDS files")
    parser.add_argument("gds", nargs="*", help="GDS files")
    parser.add_argument("--gallery", metavar="FOLDER", help="check every cell of the built gallery")
    parser.add_argument("--alone", action="store_true", help="each GDS holds one tap ring and nothing else")
    args = parser.parse_args(argv)
    paths = [Path(path) for path in args.gds] + (gallery_paths(args.gallery) if args.gallery else [])
    if not paths:
        parser.error("give GDS files or --gallery")
    failed = 0
    for path in paths:
        try:
            passed, lines = ring_alone(path) if args.alone else check(path)
        except GuardError as error:
            passed, lines = False, [f"{path}: fail, {error}"]
        if not passed or args.gds:
            print("\n".join(lines))
        failed += not passed
    print(f"guard: {len(paths) - failed} of {len(paths)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
