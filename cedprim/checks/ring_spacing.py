"""Ring spacing: how far a guard ring stands from the diffusion, taps and wells inside it."""

import argparse
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as kdb

from cedprim.checks.guard import GuardError, _region, read_cell, shape_of, taps
from cedprim.tech import RULES

# what, side of the ring, measured and least spacing in database units, rule name
Spacing = namedtuple("Spacing", "what side measured limit rule")

# the rule for each layer inside, by ring: a p+ ring and a filled n-well ring are measured
# from the inner edge of their tap, a hollow n-well ring from the inner edge of its well
RULE_SETS = {
    "p": {"diffusion": "difftap.3", "tap": "difftap.3", "n-well": "difftap.11"},
    "n fill": {"diffusion": "difftap.3", "tap": "difftap.3"},
    "n hollow": {"n-diffusion": "difftap.9", "tap": "difftap.11", "n-well": "nwell.2a"},
}


class SpacingError(GuardError):
    pass


def _hole(polygon):
    hole = kdb.Polygon(list(polygon.each_point_hole(0)))
    if polygon.holes() != 1 or not hole.is_box():
        raise SpacingError(f"the shape at {polygon.bbox()} has no single rectangular hole")
    return hole.bbox()


def gaps(box, hole):
    """{side: distance} from box to each side of hole; negative where box reaches past it."""
    return {"left": box.left - hole.left, "bottom": box.bottom - hole.bottom,
            "right": hole.right - box.right, "top": hole.top - box.top}


def least(polygons, hole):
    """(side, distance) of the polygon nearest the hole's edge, or None for no polygons."""
    found = None
    for polygon in polygons:
        for side, distance in gaps(polygon.bbox(), hole).items():
            if found is None or distance < found[1]:
                found = (side, distance)
    return found


def outer_ring(found):
    """(kind, polygon) of the outermost closed tap loop."""
    loops = [(kind, polygon) for kind, polygon in found if shape_of(polygon) == "loop"]
    if not loops:
        raise SpacingError("no closed tap ring")
    return max(loops, key=lambda loop: loop[1].bbox().area())


def measure(layout, cell):
    """(ring kind, [Spacing]) of the outermost closed ring of a cell."""
    found = taps(layout, cell)
    kind, ring = outer_ring(found)
    hole = _hole(ring)
    diffusion = _region(layout, cell, "diff")
    wells = _region(layout, cell, "nwell")
    others = [polygon for _kind, polygon in found if polygon != ring]

    if kind == "p":
        key, edge, ring_well = "p", hole, None
    else:
        holding = [polygon for polygon in wells.each() if kdb.Region(polygon).interacting(kdb.Region(ring)).count()]
        if len(holding) != 1:
            raise SpacingError(f"the n+ ring at {ring.bbox()} lies in {len(holding)} n-wells, not one")
        ring_well = holding[0]
        if ring_well.holes():
            key, edge = "n hollow", _hole(ring_well)
        else:
            key, edge = "n fill", hole
    rules = RULE_SETS[key]

    contents = {
        "diffusion": list(diffusion.each()),
        "n-diffusion": list((diffusion - wells).each()),
        "tap": others,
        "n-well": [polygon for polygon in wells.each() if ring_well is None or polygon != ring_well],
    }
    rows = []
    for what, rule in rules.items():
        nearest = least(contents[what], edge)
        if nearest is not None:
            rows.append(Spacing(what, nearest[0], nearest[1], round(RULES[rule] / layout.dbu), rule))
    if key == "n hollow":
        rows.append(Spacing("well hole", "across", min(edge.width(), edge.height()),
                            round(RULES["nwell.2a"] / layout.dbu), "nwell.2a"))
    if not rows:
        raise SpacingError("the ring holds nothing to measure")
    return key, rows


def faults(rows):
    return [row for row in rows if row.measured < row.limit]


def check(path):
    """(passed, lines of report) for one GDS."""
    layout, cell = read_cell(path)
    key, rows = measure(layout, cell)
    dbu = layout.dbu
    lines = [f"{cell.name}: {row.what} {row.measured * dbu:.3f} um ({row.side}) against "
             f"{row.rule} {row.limit * dbu:.3f} um{'  FAIL' if row in faults(rows) else ''}" for row in rows]
    lines.append(f"{cell.name}: {'fail' if faults(rows) else 'pass'}, {key} ring")
    return not faults(rows), lines


def gallery_paths(folder):
    from cedprim import gallery
    return [Path(folder) / f"{name}.gds" for name in gallery.mos_cell_names() if name.endswith(("_gs", "_gn"))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="spacing of each guard ring from what it holds")
    parser.add_argument("gds", nargs="*", help="GDS files")
    parser.add_argument("--gallery", metavar="FOLDER", help="every gallery device in a guard ring")
    args = parser.parse_args(argv)
    paths = [Path(path) for path in args.gds] + (gallery_paths(args.gallery) if args.gallery else [])
    if not paths:
        parser.error("give GDS files or --gallery")
    failed = 0
    for path in paths:
        try:
            passed, lines = check(path)
        except GuardError as error:
            passed, lines = False, [f"{path}: fail, {error}"]
        print("\n".join(lines))
        failed += not passed
    print(f"ring spacing: {len(paths) - failed} of {len(paths)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
