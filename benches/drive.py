"""Post script of the drive bench: the lowest ratio of drain currents, layout against kit device."""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^drive (\S+) (\S+) (\S+)\s*$")


class DriveError(ValueError):
    pass


def read_currents(text, expected):
    """{cell: (layout current, kit current)} from the deck's echo lines; every expected cell must be there once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("drive "):
            continue
        match = LINE.match(line)
        if not match:
            raise DriveError(f"garbled drive line: {line!r}")
        cell = match[1]
        try:
            layout, kit = float(match[2]), float(match[3])
        except ValueError:
            raise DriveError(f"garbled current in: {line!r}") from None
        if cell in found:
            raise DriveError(f"cell {cell} printed twice")
        if not all(math.isfinite(value) for value in (layout, kit)) or kit <= 0 or layout < 0:
            raise DriveError(f"current out of range in: {line!r}")
        found[cell] = (layout, kit)
    missing = [cell for cell in expected if cell not in found]
    if missing:
        raise DriveError(f"no current for {', '.join(missing)}")
    extra = [cell for cell in found if cell not in expected]
    if extra:
        raise DriveError(f"current for cells outside the gallery: {', '.join(extra)}")
    return found


def ratios(currents):
    return {cell: 100.0 * layout / kit for cell, (layout, kit) in currents.items()}


def lowest(table):
    """(cell, ratio) of the lowest ratio; an empty table is an error."""
    if not table:
        raise DriveError("no ratios to compare")
    cell = min(table, key=lambda name: (table[name], name))
    return cell, table[cell]


def gallery_mos_cells():
    from cedprim import gallery
    return gallery.mos_cell_names()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    log = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = log.read_text()
        table = ratios(read_currents(text, gallery_mos_cells()))
        cell, value = lowest(table)
    except (OSError, DriveError) as error:
        print(f"drive: {error}", file=sys.stderr)
        return 1
    for name in sorted(table):
        print(f"drive ratio {name} {table[name]:.3f} %")
    print(f"drive worst cell {cell}")
    print(f"ratio_min_pct = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    sys.exit(main())
