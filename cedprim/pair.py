"""Differential pairs with a shared tail: interdigitated, common-centroid and the 2x2 quad."""

import klayout.db as kdb

from cedprim import guard, mos
from cedprim.draw import Box, Canvas
from cedprim.primitive import Primitive
from cedprim.spice import device, number, subcircuit
from cedprim.tech import DEVICES, technology

PATTERNS = ("interdigitated", "centroid", "quad")
LIMITS = {"unit_fingers": (2, 16), "units": (1, 16)}
PORTS = ["DA", "DB", "GA", "GB", "T", "B"]

# units of a, b in the order drawn, a row each
ORDERS = {
    "interdigitated": lambda units: [[0, 1] * units],
    "centroid": lambda units: [[0, 1, 1, 0] * (units // 2)],
    "quad": lambda units: [[0, 1] * (units // 2), [1, 0] * (units // 2)],
}


def pair_name(device_name, w, l, unit_fingers, units, pattern, dummies, tap):
    return f"pair_{pattern}_{mos.mos_name(device_name, w, l, unit_fingers, dummies, 'top', tap)}_u{units}"


def check_pair(device_name, w, l, unit_fingers, units, pattern, dummies, tap, tech):
    if pattern not in PATTERNS:
        raise ValueError(f"pattern: {pattern!r}, allowed: {', '.join(PATTERNS)}")
    for label, value in (("unit_fingers", unit_fingers), ("units", units)):
        low, high = LIMITS[label]
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise ValueError(f"{label}: {value!r} is outside {low} to {high}")
    if unit_fingers % 2:
        raise ValueError(f"unit_fingers: {unit_fingers} is odd; a unit starts and ends on the tail, so it "
                         "takes an even count from 2 to 16")
    if pattern != "interdigitated" and units % 2:
        raise ValueError(f"units: {units} is odd; the {pattern} pattern takes an even count from 2 to 16")
    mos.check_parameters(device_name, w, l, unit_fingers, dummies, "top", tap, 2, 1, 1, tech)


def pair(device_name="nfet_01v8", w=1.0, l=0.15, unit_fingers=2, units=2, pattern="centroid", dummies=1,
         tap="row", kit="sky130A", name=None, layout=None):
    """Two matched devices a and b of units x unit_fingers fingers each, sources on one tail.

    Each row holds the units on one diffusion, each unit with its own gate bar. Gate buses run
    in met2 above the bars, drain buses in met2 over the diffusion, and every bus spans the
    whole row, so both devices see the same wiring. The quad draws a second row mirrored about
    a shared tap row, with a and b swapped, and joins the rows in met3 at the sides.
    """
    tech = technology(kit)
    check_pair(device_name, w, l, unit_fingers, units, pattern, dummies, tap, tech)
    polarity = "n" if device_name.startswith("n") else "p"
    name = name or pair_name(device_name, w, l, unit_fingers, units, pattern, dummies, tap)
    canvas = Canvas(tech, name, layout)
    rule, grid = tech.rule, canvas.grid

    orders = ORDERS[pattern](units)
    row, body, gate_buses = _draw_row(canvas, polarity, tech.nm(w), tech.nm(l), unit_fingers, dummies, orders[0])
    _check_reach(tech, row, body[1], w)
    diffusions = [row["diffusion"]]
    taps = [body[1]]
    pins = {"GA": ("met2", gate_buses[0]), "GB": ("met2", gate_buses[1]), "DA": ("met2", row["drain_buses"][0]),
            "DB": ("met2", row["drain_buses"][1]), "T": ("met1", row["rail_metal"]), "B": ("met1", body[0])}

    if pattern == "quad":
        # the second row is drawn with a and b swapped, then mirrored about the shared tap row
        scratch = Canvas(tech, f"{name}$second", canvas.layout)
        _draw_row(scratch, polarity, tech.nm(w), tech.nm(l), unit_fingers, dummies, orders[1])
        trans = kdb.Trans(kdb.Trans.M0, kdb.Vector(0, body[1].bottom + body[1].top))
        for layer_index in canvas.layout.layer_indexes():
            shapes = kdb.Region(scratch.cell.shapes(layer_index))
            shapes.merged_semantics = False
            canvas.cell.shapes(layer_index).insert(shapes.transformed(trans))
        canvas.layout.delete_cell(scratch.cell.cell_index())
        diffusions.append(mos._moved(row["diffusion"], trans))
        pins = _join_quad(canvas, row, body, gate_buses, trans)

    mos._wells(canvas, device_name, diffusions, taps, tap, shared_bars=False)
    for port in ("GA", "GB", "DA", "DB", "T", "B"):
        if port == "B" and tap == "ring":
            continue
        canvas.pin(*pins[port], port)
    terminals = {port: [pins[port]] for port in pins}
    if tap == "ring":
        outer = guard.surround(canvas, "substrate" if polarity == "n" else "nwell", "B", well="fill")
        terminals["B"] = [("met1", outer)]

    model = DEVICES[device_name]["model"]
    lines = []
    for side, drain, gate in (("A", "DA", "GA"), ("B", "DB", "GB")):
        count = units * unit_fingers
        lines += [device(f"XM{side}{finger}", [drain, gate, "T", "B"], model, W=number(w), L=number(l), nf=1)
                  for finger in range(1, count + 1)]
    spice = subcircuit(name, PORTS, lines, comment=f"{device_name} pair, {pattern}, {units} units of "
                                                  f"{unit_fingers} fingers a side, generated by cedprim.pair")
    return Primitive(name=name, layout=canvas.layout, cell=canvas.cell, spice=spice, ports=list(PORTS),
                     terminals=terminals, devices=[(model, w, l, 1)] * (2 * units * unit_fingers))


def _check_reach(tech, row, tap, w):
    reach = tech.rule("LU.2") - tech.nm(mos.REACH_MARGIN)
    if row["diffusion"].top - (tap.top - tech.rule("licon.5c")) > reach:
        raise ValueError(f"w: {w} um fingers lie beyond the reach of the tap row; matched primitives take "
                         "fingers that one tap row reaches (about 13.9 um)")


def _draw_row(canvas, polarity, width, length, unit_fingers, dummies, order):
    """One row of units in the given order, its tap row, and the gate buses with their risers."""
    rule, grid = canvas.rule, canvas.grid
    gate_groups = [group for group in order for _ in range(unit_fingers)]
    drain_groups = [group for group in order for _ in range(unit_fingers // 2)]
    row = mos._row(canvas, polarity, width, length, len(gate_groups), dummies, 2, 1,
                   gate_groups=gate_groups, drain_groups=drain_groups)
    body = mos._tap_row(canvas, polarity, row)

    # gate buses above the bars, with every riser as long as the longest
    bus_height = max(rule("via.1a") + 2 * rule("via.4a"), rule("via2.1a") + 2 * rule("via2.4"))
    riser_width = rule("via.1a") + 2 * rule("via.5a")
    lower = max(bar["metal"].top for bar in row["bars"]) + rule("m1.2")
    top = lower + 2 * bus_height + rule("m2.2")
    risers = []
    for bar in row["bars"]:
        center = (bar["metal"].left + bar["metal"].right) // 2 // grid * grid
        risers.append(canvas.rect("met1", Box(center - riser_width // 2, bar["metal"].bottom,
                                              center - riser_width // 2 + riser_width, top)))
    left = min(row["drain_bus"].left, risers[0].left - rule("m2.5"))
    right = max(row["drain_bus"].right, risers[-1].right + rule("m2.5"))
    gate_buses = []
    for index in range(2):
        bottom = lower + index * (bus_height + rule("m2.2"))
        gate_buses.append(canvas.rect("met2", Box(left, bottom, right, bottom + bus_height)))
    for bar, riser in zip(row["bars"], risers):
        target = gate_buses[bar["group"]]
        canvas.cut_array("via1", Box(riser.left, target.bottom, riser.right, target.top), rule("via.5a"), rule("via.4a"))
    return row, body, gate_buses


def _join_quad(canvas, row, body, gate_buses, trans):
    """Bridge the two rails across the shared tap row and join the buses of both rows at the sides."""
    rule, grid = canvas.rule, canvas.grid
    layout, cell = canvas.layout, canvas.cell

    # rails bridged in met2 about every 2 um
    rail = row["rail_metal"]
    other = mos._moved(rail, trans)
    pitch = canvas.tech.nm(2.0)
    bridge_width = rule("via.1a") + 2 * rule("via.5a")
    position = rail.left
    while position + bridge_width <= rail.right:
        bridge = canvas.rect("met2", Box(position, other.bottom, position + bridge_width, rail.top))
        for box in (rail, other):
            canvas.cut_array("via1", Box(bridge.left, box.bottom, bridge.right, box.top), rule("via.5a"), rule("via.4a"))
        position += pitch

    # met3 straps at the sides: gate a and drain a on the left, drain b and gate b on the right
    drain_buses = row["drain_buses"]
    strap_width = rule("via2.1a") + 2 * rule("via2.4a")
    region = kdb.Region(cell.begin_shapes_rec(canvas.index("met2"))) + \
        kdb.Region(cell.begin_shapes_rec(canvas.index("met1")))
    outline = region.bbox()
    step = strap_width + rule("m3.2")
    pins = {}
    for port, bus, x in (("GA", gate_buses[0], outline.left - 2 * step),
                         ("DA", drain_buses[0], outline.left - step),
                         ("DB", drain_buses[1], outline.right + step - strap_width),
                         ("GB", gate_buses[1], outline.right + 2 * step - strap_width)):
        x = x // grid * grid
        pair_of_buses = (bus, mos._moved(bus, trans))
        low = min(box.bottom for box in pair_of_buses) - rule("m3.4")
        high = max(box.top for box in pair_of_buses) + rule("m3.4")
        strap = canvas.rect("met3", Box(x, low, x + strap_width, high))
        for one in pair_of_buses:
            reach = canvas.rect("met2", Box(min(one.left, strap.left), one.bottom, max(one.right, strap.right), one.top))
            canvas.cut_array("via2", Box(strap.left, reach.bottom, strap.right, reach.top), rule("via2.4a"), rule("via2.4"))
        pins[port] = ("met3", strap)
    pins["T"] = ("met1", rail)
    pins["B"] = ("met1", body[0])
    return pins
