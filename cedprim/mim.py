"""Arrays of the met4 to met5 MIM capacitor, sky130_fd_pr__cap_mim_m3_2."""

import math

import klayout.db as kdb

from cedprim.draw import Box, Canvas, ceil_grid, name_number
from cedprim.primitive import Primitive
from cedprim.spice import device, number, subcircuit
from cedprim.tech import technology

MODEL = "sky130_fd_pr__cap_mim_m3_2"
PORTS = ["TOP", "BOT"]
LIMITS = {"w": (1.0, 30.0), "l": (1.0, 30.0), "rows": (1, 8), "columns": (1, 8)}




def mim_name(w, l, rows, columns, dummies):
    return f"mim_array_w{name_number(w)}_l{name_number(l)}_r{rows}_c{columns}_d{int(dummies)}"


def smallest_unit(tech):
    """Least side of a unit in um: one via4 with cap2m.4 on each side."""
    return (tech.rule("via4.1") + 2 * tech.rule("cap2m.4")) * tech.dbu


def check_parameters(w, l, rows, columns, dummies, tech):
    for label, value in (("w", w), ("l", l)):
        low, high = LIMITS[label]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
            raise ValueError(f"{label}: {value!r} um is outside {low} to {high} um")
        if abs(tech.nm(value) - value / tech.dbu) > 1e-6:
            raise ValueError(f"{label}: {value} um is off the {tech.rules['grid']} um grid")
        smallest = round(smallest_unit(tech), 3)
        if value < smallest:
            raise ValueError(f"{label}: {value} um leaves no room for the via4 that reaches the top plate; "
                             f"units take {smallest} to {high} um (via4.1 with cap2m.4 on each side)")
    for label, value in (("rows", rows), ("columns", columns)):
        low, high = LIMITS[label]
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise ValueError(f"{label}: {value!r} is outside {low} to {high}")
    if not isinstance(dummies, bool):
        raise ValueError(f"dummies: {dummies!r} is not True or False")


def mim_array(w=2.0, l=2.0, rows=1, columns=1, dummies=False, kit="sky130A", name=None, layout=None):
    """rows x columns MIM units of w x l um on one met4 bottom plate, top plates joined in met5.

    Each unit's met5 plate covers its cap2m and its via4 array. Straps join the plates along
    every row and up the middle column, over the gaps between units, so that little met5 lies
    over the bottom plate. A dummy ring, if asked for, repeats the unit around the array with
    each dummy's met5 taken down to the bottom plate by a row of via4 on its outer side.
    The ring leaves out the dummy below the middle column, where a met5 strap takes TOP out to
    the array's lower edge, because met5 is the top metal and the ring would close TOP in.
    """
    tech = technology(kit)
    check_parameters(w, l, rows, columns, dummies, tech)
    name = name or mim_name(w, l, rows, columns, dummies)
    canvas = Canvas(tech, name, layout)
    rule, grid = tech.rule, canvas.grid
    width, length = tech.nm(w), tech.nm(l)

    # unit plate and pitch
    # A lone unit's plate is the whole of TOP in met5, so it is grown to the met5 area (m5.4).
    plate_x = max(width, rule("m5.1"))
    plate_y = max(length, rule("m5.1"))
    if rows * columns == 1 and plate_x * plate_y < tech.rules["m5.4"] / tech.dbu ** 2:
        side = ceil_grid(math.sqrt(tech.rules["m5.4"]) / tech.dbu, grid)
        plate_x, plate_y = max(plate_x, side), max(plate_y, side)
    grow_x = ceil_grid((plate_x - width) / 2, grid)
    grow_y = ceil_grid((plate_y - length) / 2, grid)
    pitch_x = width + 2 * grow_x + rule("m5.2")
    pitch_y = length + 2 * grow_y + rule("m5.2")

    # units, with the dummy ring around them, less the one where TOP leaves
    ring = 1 if dummies else 0
    spine = columns // 2
    plates = {}
    caps = []
    ties = []
    for column in range(-ring, columns + ring):
        for row in range(-ring, rows + ring):
            if dummies and (column, row) == (spine, -1):
                continue
            cap = canvas.rect("cap2m", Box(column * pitch_x, row * pitch_y,
                                           column * pitch_x + width, row * pitch_y + length))
            caps.append(cap)
            cuts = canvas.cut_array("via4", cap, _enclosure(tech, width), _enclosure(tech, length))
            plate = cap.grown(grow_x, grow_y)
            if 0 <= column < columns and 0 <= row < rows:
                plates[column, row] = canvas.rect("met5", plate)
                continue
            outward = "down" if row < 0 else "up" if row == rows else "left" if column < 0 else "right"
            ties += _tie(canvas, cap, plate, cuts, outward)

    # straps along each row and up the middle column
    strap = rule("m5.1")
    for row in range(rows):
        for column in range(columns - 1):
            left, right = plates[column, row], plates[column + 1, row]
            bottom = canvas.snapped((left.bottom + left.top - strap) / 2)
            canvas.rect("met5", Box(left.right, bottom, right.left, bottom + strap))
    for row in range(rows - 1):
        lower, upper = plates[spine, row], plates[spine, row + 1]
        left = canvas.snapped((lower.left + lower.right - strap) / 2)
        canvas.rect("met5", Box(left, lower.top, left + strap, upper.bottom))

    # The bottom plate reaches cap2m.11 less m4.5ab past every cap2m, so that met4 of a neighbour
    # at its own legal spacing from the plate keeps Magic's cap2m.11 from the cap2m.
    margin = max(rule("cap2m.3"), rule("cap2m.11") - rule("m4.5ab"))
    bottom_plate = caps[0]
    for cap in caps:
        bottom_plate = bottom_plate.union(cap.grown(margin))
    for cut in ties:
        bottom_plate = bottom_plate.union(cut.grown(rule("via4.4")))
    canvas.rect("met4", bottom_plate)

    # ports, TOP at the lower edge where a dummy ring leaves room for it
    top_pin = plates[spine, 0]
    if dummies:
        edge = kdb.Region(canvas.cell.shapes(canvas.index("met5"))).bbox().bottom
        first = plates[spine, 0]
        left = canvas.snapped((first.left + first.right - strap) / 2)
        canvas.rect("met5", Box(left, edge, left + strap, first.bottom))
        top_pin = Box(left, edge, left + strap, edge + strap)
    canvas.pin("met5", top_pin, "TOP")
    corner = Box(bottom_plate.left, bottom_plate.bottom, bottom_plate.left + margin, bottom_plate.bottom + margin)
    canvas.pin("met4", corner, "BOT")
    terminals = {"TOP": [("met5", top_pin)] + [("met5", plates[key]) for key in sorted(plates)],
                 "BOT": [("met4", bottom_plate)]}

    # one kit device a unit
    count = rows * columns
    lines = [device(f"XC{index}", PORTS, MODEL, w=number(w), l=number(l)) for index in range(1, count + 1)]
    shape = f"{rows} x {columns} units of {number(w)} x {number(l)} um" + (" in a dummy ring" if dummies else "")
    spice = subcircuit(name, PORTS, lines, comment=f"{MODEL}, {shape}, generated by cedprim.mim")
    return Primitive(name=name, layout=canvas.layout, cell=canvas.cell, spice=spice, ports=list(PORTS),
                     terminals=terminals, devices=[(MODEL, w, l, 1)] * count)


def _enclosure(tech, side):
    """Via4 enclosure inside a cap2m side: m5.3 where a via still fits, so met5 need not pass the cap2m."""
    if side >= tech.rule("via4.1") + 2 * tech.rule("m5.3"):
        return tech.rule("m5.3")
    return tech.rule("cap2m.4")


def _tie(canvas, cap, plate, cuts, outward):
    """Take a dummy's met5 down to the bottom plate through a row of via4 beside its cap2m; returns the vias."""
    rule = canvas.rule
    size, enclosure = rule("via4.1"), rule("m5.3")
    if outward == "down":
        top = min(cap.bottom - rule("cap2m.5"), min(cut.bottom for cut in cuts) - rule("via4.2"))
        tie = Box(plate.left, top - size, plate.right, top)
    elif outward == "up":
        bottom = max(cap.top + rule("cap2m.5"), max(cut.top for cut in cuts) + rule("via4.2"))
        tie = Box(plate.left, bottom, plate.right, bottom + size)
    elif outward == "left":
        right = min(cap.left - rule("cap2m.5"), min(cut.left for cut in cuts) - rule("via4.2"))
        tie = Box(right - size, plate.bottom, right, plate.top)
    else:
        left = max(cap.right + rule("cap2m.5"), max(cut.right for cut in cuts) + rule("via4.2"))
        tie = Box(left, plate.bottom, left + size, plate.top)

    if outward in ("down", "up"):
        vias = canvas.cut_array("via4", tie, enclosure, 0)
        canvas.rect("met5", plate.union(tie.grown(0, enclosure)))
    else:
        vias = canvas.cut_array("via4", tie, 0, enclosure)
        canvas.rect("met5", plate.union(tie.grown(enclosure, 0)))
    return vias
