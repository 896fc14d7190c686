"""Ratioed current mirrors: a diode-connected reference and outputs interleaved about one centroid."""

from cedprim import guard, mos
from cedprim.draw import Box, Canvas
from cedprim.primitive import Primitive
from cedprim.spice import device, number, subcircuit
from cedprim.tech import DEVICES, technology

LIMITS = {"unit_fingers": (2, 16), "ratio": (1, 16), "outputs": (1, 3)}


def mirror_name(device_name, w, l, unit_fingers, ratios, dummies, tap):
    base = mos.mos_name(device_name, w, l, unit_fingers, dummies, "top", tap)
    return f"mirror_{base}_m{'x'.join(str(ratio) for ratio in ratios)}"


def check_mirror(device_name, w, l, unit_fingers, ratios, dummies, tap, tech):
    low, high = LIMITS["unit_fingers"]
    if isinstance(unit_fingers, bool) or not isinstance(unit_fingers, int) or not low <= unit_fingers <= high:
        raise ValueError(f"unit_fingers: {unit_fingers!r} is outside {low} to {high}")
    if unit_fingers % 2:
        raise ValueError(f"unit_fingers: {unit_fingers} is odd; a unit starts and ends on the source, so it "
                         "takes an even count from 2 to 16")
    if not isinstance(ratios, (list, tuple)) or not LIMITS["outputs"][0] + 1 <= len(ratios) <= LIMITS["outputs"][1] + 1:
        raise ValueError(f"ratios: {ratios!r} must list the reference and 1 to {LIMITS['outputs'][1]} outputs")
    low, high = LIMITS["ratio"]
    for ratio in ratios:
        if isinstance(ratio, bool) or not isinstance(ratio, int) or not low <= ratio <= high:
            raise ValueError(f"ratios: {ratio!r} is outside {low} to {high} units")
    mos.check_parameters(device_name, w, l, unit_fingers, dummies, "top", tap, 2, 1, 1, tech)


def unit_order(ratios):
    """Units in the order drawn, as indices into ratios, mirror-symmetric about the middle.

    Every group then has its centroid in the middle of the row. A symmetric row can hold at
    most one group with an odd count, in its middle, so with two or more odd counts every
    count is doubled, which keeps the ratios.
    """
    counts = list(ratios)
    if sum(count % 2 for count in counts) > 1:
        counts = [2 * count for count in counts]
    keys = []
    for group, count in enumerate(counts):
        half = count // 2
        keys += [((index + 0.5) / half, group) for index in range(half)]
    left = [group for _, group in sorted(keys)]
    middle = [group for group, count in enumerate(counts) if count % 2]
    return left + middle + left[::-1]


def mirror(device_name="nfet_01v8", w=1.0, l=0.5, unit_fingers=2, ratios=(1, 4), dummies=1, tap="row",
           kit="sky130A", name=None, layout=None):
    """A reference with ratios[0] units, diode-connected, and outputs with ratios[1:] units.

    All units share one gate bar and one source rail. Each drain net has a met2 bus over the
    whole row in a slot of its own, the reference's nearest the gate bar, and one met2 strap
    ties the reference's bus to the gate bar.
    """
    tech = technology(kit)
    ratios = list(ratios) if isinstance(ratios, (list, tuple)) else ratios
    check_mirror(device_name, w, l, unit_fingers, ratios, dummies, tap, tech)
    polarity = "n" if device_name.startswith("n") else "p"
    name = name or mirror_name(device_name, w, l, unit_fingers, ratios, dummies, tap)
    canvas = Canvas(tech, name, layout)
    rule, grid = tech.rule, canvas.grid

    order = unit_order(ratios)
    drain_groups = [group for group in order for _ in range(unit_fingers // 2)]
    row = mos._row(canvas, polarity, tech.nm(w), tech.nm(l), len(order) * unit_fingers, dummies, 2, 1,
                   drain_groups=drain_groups)
    body = mos._tap_row(canvas, polarity, row)
    reach = rule("LU.2") - tech.nm(mos.REACH_MARGIN)
    if row["diffusion"].top - (body[1].top - rule("licon.5c")) > reach:
        raise ValueError(f"w: {w} um fingers lie beyond the reach of the tap row; matched primitives take "
                         "fingers that one tap row reaches (about 13.9 um)")

    # the reference's drain strapped to the gate bar, over the middle of the row
    reference = row["drain_buses"][0]
    gate = row["gate_metal"]
    strap_width = rule("via.1a") + 2 * rule("via.5a")
    center = (reference.left + reference.right) // 2 // grid * grid
    middle_strip = min(row["drain_strips"], key=lambda box: abs((box.left + box.right) // 2 - center))
    center = (middle_strip.left + middle_strip.right) // 2 // grid * grid
    left = center - strap_width // 2
    landing = canvas.rect("met1", Box(left, gate.bottom, left + strap_width, gate.bottom + rule("via.1a") + 2 * rule("via.4a")))
    canvas.rect("met2", Box(left, reference.bottom, left + strap_width, landing.top))
    canvas.cut_array("via1", landing, rule("via.5a"), rule("via.4a"))

    mos._wells(canvas, device_name, [row["diffusion"]], [body[1]], tap, shared_bars=False)
    outputs = [f"D{index}" for index in range(1, len(ratios))]
    ports = ["DREF"] + outputs + ["S", "B"]
    pins = {"DREF": ("met2", reference), "S": ("met1", row["rail_metal"])}
    for index, port in enumerate(outputs, start=1):
        pins[port] = ("met2", row["drain_buses"][index])
    if tap == "row":
        pins["B"] = ("met1", body[0])
    for port in ports:
        if port in pins:
            canvas.pin(*pins[port], port)
    terminals = {port: [pins[port]] for port in pins}
    if tap == "ring":
        outer = guard.surround(canvas, "substrate" if polarity == "n" else "nwell", "B", well="fill")
        terminals["B"] = [("met1", outer)]

    model = DEVICES[device_name]["model"]
    counts = [order.count(group) for group in range(len(ratios))]
    lines = []
    for group, drain in enumerate(["DREF"] + outputs):
        lines += [device(f"XM{drain}_{finger}", [drain, "DREF", "S", "B"], model, W=number(w), L=number(l), nf=1)
                  for finger in range(1, counts[group] * unit_fingers + 1)]
    spice = subcircuit(name, ports, lines, comment=f"{device_name} mirror {':'.join(map(str, ratios))}, units of "
                                                  f"{unit_fingers} fingers, generated by cedprim.mirror")
    return Primitive(name=name, layout=canvas.layout, cell=canvas.cell, spice=spice, ports=ports,
                     terminals=terminals, devices=[(model, w, l, 1)] * (len(order) * unit_fingers))
