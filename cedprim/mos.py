"""Multi-finger nfet_01v8 and pfet_01v8 with dummies and a body tap."""

import klayout.db as kdb

from cedprim import guard
from cedprim.draw import Box, Canvas
from cedprim.primitive import Primitive
from cedprim.spice import device, number, subcircuit
from cedprim.tech import DEVICES, POLY_CONTACT_TO_DIFF, technology

GATE_SIDES = ("top", "bottom")
TAPS = ("none", "row", "ring")
LIMITS = {"w": 20.0, "l": 20.0, "fingers": (1, 64), "dummies": (0, 4), "columns": (1, 4)}


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def _ceil_grid(value, grid):
    return int(-(-value // grid) * grid)


def mos_name(device_name, w, l, fingers, dummies, gate, tap, source_columns=2, drain_columns=1):
    name = f"{device_name}_w{_um(w)}_l{_um(l)}_f{fingers}_d{dummies}_g{gate[0]}_t{tap}"
    if (source_columns, drain_columns) != (2, 1):
        name += f"_c{source_columns}{drain_columns}"
    return name


def check_parameters(device_name, w, l, fingers, dummies, gate, tap, source_columns, drain_columns, tech):
    if device_name not in DEVICES:
        raise ValueError(f"device: {device_name!r}, allowed: {', '.join(DEVICES)}")
    model = DEVICES[device_name]
    for label, value, low in (("w", w, model["min_w"]), ("l", l, model["min_l"])):
        high = LIMITS[label]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
            raise ValueError(f"{label}: {value!r} um is outside {low} to {high} um for {device_name}")
        if abs(tech.nm(value) - value / tech.dbu) > 1e-6:
            raise ValueError(f"{label}: {value} um is off the {tech.rules['grid']} um grid")
    for label, value, key in (("fingers", fingers, "fingers"), ("dummies", dummies, "dummies"),
                              ("source_columns", source_columns, "columns"),
                              ("drain_columns", drain_columns, "columns")):
        low, high = LIMITS[key]
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise ValueError(f"{label}: {value!r} is outside {low} to {high}")
    if gate not in GATE_SIDES:
        raise ValueError(f"gate: {gate!r}, allowed: {', '.join(GATE_SIDES)}")
    if tap not in TAPS:
        raise ValueError(f"tap: {tap!r}, allowed: {', '.join(TAPS)}")


def mos(device_name="nfet_01v8", w=0.42, l=0.15, fingers=1, dummies=0, gate="top", tap="row",
        source_columns=2, drain_columns=1, kit="sky130A", name=None, layout=None):
    """One multi-finger device.

    Fingers stand upright on one diffusion strip, with the gate bar above and the source
    rail below (mirrored for gate="bottom"). Dummy fingers sit on the same diffusion at each
    end and are tied, gate and both sides, to the end terminal beside them, so that they are
    shorted. With an odd finger count the right end is a drain and its dummies hang on it.
    Source strips hold two contact columns by default: Magic gives each diffusion contact
    185 ohm (585 ohm on p+), and with one column on a source shared by two fingers the
    eight-finger nfets kept less than 95 % of the bare kit drive in the ff corner.
    """
    tech = technology(kit)
    check_parameters(device_name, w, l, fingers, dummies, gate, tap, source_columns, drain_columns, tech)
    polarity = device_name[0]
    name = name or mos_name(device_name, w, l, fingers, dummies, gate, tap, source_columns, drain_columns)
    canvas = Canvas(tech, name, layout)
    nm, rule = tech.nm, tech.rule

    width, length = nm(w), nm(l)
    gates = fingers + 2 * dummies
    contact, contact_space = rule("licon.1"), rule("licon.2")
    gate_gap = rule("licon.11")

    # strips between the gates: net, role and contact columns
    first, last = dummies, dummies + fingers
    strips = []
    for index in range(gates + 1):
        if first <= index <= last:
            net = "S" if (index - first) % 2 == 0 else "D"
            role = net
        else:
            net = "S" if index < first or fingers % 2 == 0 else "D"
            role = "dummy"
        columns = {"S": source_columns, "D": drain_columns, "dummy": 1}[role]
        strips.append({"net": net, "role": role, "li": columns * (contact + contact_space) - contact_space})
    left = 0
    gate_boxes = []
    for index, strip in enumerate(strips):
        strip["left"] = left + gate_gap
        strip["right"] = strip["left"] + strip["li"]
        left = strip["right"] + gate_gap
        if index < gates:
            gate_boxes.append(Box(left, 0, left + length, 0))
            left += length

    # diffusion and contact columns
    diff_end = rule("licon.5c")
    diffusion = canvas.rect("diff", Box(strips[0]["left"] - diff_end, 0, strips[-1]["right"] + diff_end, width))
    canvas.rect("nsdm" if polarity == "n" else "psdm", diffusion.grown(rule("nsd.5a")))
    cuts = []
    for strip in strips:
        cuts = canvas.cut_array("licon", Box(strip["left"], 0, strip["right"], width), 0, rule("licon.5a"))
    licon_bottom = min(cut.bottom for cut in cuts)
    licon_top = max(cut.top for cut in cuts)
    li_bottom = licon_bottom - rule("li.5")
    li_top = licon_top + rule("li.5")

    # gate bar above the diffusion
    poly_contact_gap = rule(POLY_CONTACT_TO_DIFF[polarity])
    gate_contact_bottom = max(width + poly_contact_gap, li_top + rule("li.3"))
    gate_contact_top = gate_contact_bottom + contact
    pad = _ceil_grid(max(0, contact + 2 * rule("licon.8") - length) / 2, canvas.grid)
    active = gate_boxes[first:last]
    bar = canvas.rect("poly", Box(active[0].left - pad, gate_contact_bottom - rule("licon.8a"),
                                  active[-1].right + pad, gate_contact_top + rule("licon.8a")))
    gate_licons = canvas.cut_array("licon", bar, rule("licon.8"), rule("licon.8a"))
    gate_li = canvas.rect("li", Box(gate_licons[0].left - rule("li.5"), gate_contact_bottom,
                                    gate_licons[-1].right + rule("li.5"), gate_contact_top))
    canvas.rect("npc", Box(gate_licons[0].left - rule("licon.15"), gate_contact_bottom - rule("licon.15"),
                           gate_licons[-1].right + rule("licon.15"), gate_contact_top + rule("licon.15")))
    gate_metal = canvas.rect("met1", gate_li.grown(rule("m1.4")))
    canvas.cut_array("mcon", gate_metal, rule("m1.5"), rule("m1.4"))
    endcap = rule("poly.8")
    for box in active:
        canvas.rect("poly", Box(box.left, -endcap, box.right, bar.top))

    # source rail below the diffusion, level with the dummy gate contacts; its met1
    # encloses the rail contacts by m1.5 above and below, so a one-strip rail still holds one
    rail_top = min(li_bottom - max(rule("li.3"), rule("m1.2") + rule("m1.5")), -poly_contact_gap)
    rail_bottom = rail_top - contact
    lowest = rail_bottom - rule("m1.5")
    poly_contact_bottom = None

    # dummy gates: a contacted poly bar a side, tied in li to the strips of their net
    if dummies:
        groups = [(range(0, first), range(0, first + 1)), (range(last, gates), range(last, gates + 1))]
        for gate_range, strip_range in groups:
            dummy_bar = canvas.rect("poly", Box(gate_boxes[gate_range[0]].left - pad, rail_bottom - rule("licon.8a"),
                                                gate_boxes[gate_range[-1]].right + pad, rail_top + rule("licon.8a")))
            dummy_cuts = canvas.cut_array("licon", dummy_bar, rule("licon.8"), rule("licon.8a"))
            canvas.rect("npc", Box(dummy_cuts[0].left - rule("licon.15"), rail_bottom - rule("licon.15"),
                                   dummy_cuts[-1].right + rule("licon.15"), rail_top + rule("licon.15")))
            for index in gate_range:
                box = gate_boxes[index]
                canvas.rect("poly", Box(box.left, dummy_bar.bottom, box.right, width + endcap))
            lowest = min(lowest, dummy_bar.bottom, rail_bottom - rule("licon.15"))
            poly_contact_bottom = rail_bottom
            tied = [strips[index] for index in strip_range]
            if tied[0]["net"] == "D" or tied[-1]["net"] == "D":
                # drain-tied dummies get an li bar of their own, apart from the source rail
                canvas.rect("li", Box(min(min(strip["left"] for strip in tied), dummy_cuts[0].left - rule("li.5")), rail_bottom,
                                      max(max(strip["right"] for strip in tied), dummy_cuts[-1].right + rule("li.5")), rail_top))
                for strip in tied:
                    strip["down"] = True

    # source, drain and dummy strips in li; active strips in met1 too
    metal_extra = (2 * rule("via.4a") + rule("via.1a") - contact) // 2
    drain_strips, drain_vias = [], []
    for strip in strips:
        down = strip["net"] == "S" or strip.get("down")
        canvas.rect("li", Box(strip["left"], rail_bottom if down else li_bottom, strip["right"], li_top))
        if strip["role"] == "dummy":
            continue
        canvas.cut_array("mcon", Box(strip["left"], li_bottom, strip["right"], li_top), 0, rule("m1.5"))
        metal = canvas.rect("met1", Box(strip["left"] - metal_extra, lowest if strip["net"] == "S" else li_bottom,
                                        strip["right"] + metal_extra, li_top))
        if strip["net"] == "D":
            drain_strips.append(metal)
            drain_vias += canvas.cut_array("via1", metal, rule("via.4a"), rule("via.5a"))

    # source rail in li and met1
    sources = [strip for strip in strips if strip["net"] == "S"]
    rail_li = canvas.rect("li", Box(sources[0]["left"], rail_bottom, sources[-1]["right"], rail_top))
    active_sources = [strip for strip in sources if strip["role"] == "S"]
    rail_metal = canvas.rect("met1", Box(active_sources[0]["left"] - metal_extra, lowest,
                                         active_sources[-1]["right"] + metal_extra, rail_top + rule("m1.5")))
    canvas.cut_array("mcon", Box(max(rail_li.left, rail_metal.left + rule("m1.4")), rail_bottom,
                                 min(rail_li.right, rail_metal.right - rule("m1.4")), rail_top))

    # drain bus in met2 over the diffusion
    drain_bus = canvas.rect("met2", Box(drain_strips[0].left, min(cut.bottom for cut in drain_vias) - rule("m2.5"),
                                        drain_strips[-1].right, max(cut.top for cut in drain_vias) + rule("m2.5")))

    # body tap
    body = []
    if tap == "row":
        body = _tap_row(canvas, polarity, diffusion, lowest, rail_metal, rail_bottom, poly_contact_bottom)
    if polarity == "p" and tap != "ring":
        well = diffusion.grown(rule("difftap.8"))
        for box in body[1:]:
            well = well.union(box.grown(rule("difftap.10")))
        canvas.rect("nwell", well)

    if gate == "bottom":
        canvas.transform_all(kdb.Trans(kdb.Trans.M0))
        gate_metal, rail_metal, drain_bus = (_mirrored(box) for box in (gate_metal, rail_metal, drain_bus))
        drain_strips = [_mirrored(box) for box in drain_strips]
        body = [_mirrored(box) for box in body]

    canvas.pin("met1", gate_metal, "G")
    canvas.pin("met1", rail_metal, "S")
    canvas.pin("met2", drain_bus, "D")
    ports = ["D", "G", "S", "B"]
    terminals = {"D": [("met2", drain_bus)] + [("met1", box) for box in drain_strips],
                 "G": [("met1", gate_metal)], "S": [("met1", rail_metal)]}
    if tap == "row":
        canvas.pin("met1", body[0], "B")
        terminals["B"] = [("met1", body[0])]
    elif tap == "ring":
        kind = "substrate" if polarity == "n" else "nwell"
        outer = guard.surround(canvas, kind, "B", well="fill")
        terminals["B"] = [("met1", outer)]

    # one kit device a finger, as extraction gives it: the kit scales its corner shift of
    # threshold by the instance width, so a single instance with W = fingers x w and nf
    # differs from the drawn fingers at ss and ff
    model = DEVICES[device_name]["model"]
    lines = [device(f"XM{finger}", ["D", "G", "S", "B"], model, W=number(w), L=number(l), nf=1)
             for finger in range(1, fingers + 1)]
    spice = subcircuit(name, ports, lines, comment=f"{device_name}, {fingers} fingers, generated by cedprim.mos")
    return Primitive(name=name, layout=canvas.layout, cell=canvas.cell, spice=spice, ports=ports,
                     terminals=terminals, devices=[(model, w, l, 1)] * fingers)


def _mirrored(box):
    return Box(box.left, -box.top, box.right, -box.bottom)


def _tap_row(canvas, polarity, diffusion, lowest, rail_metal, rail_li_bottom, poly_contact):
    """Tap row below everything drawn so far; returns its met1 box and its tap box."""
    rule = canvas.rule
    contact = rule("licon.1")
    tap_top = min(lowest - rule("poly.4"), diffusion.bottom - rule("difftap.3"))
    if poly_contact is not None:
        tap_top = min(tap_top, poly_contact - rule(POLY_CONTACT_TO_DIFF["n" if polarity == "p" else "p"]))
    # the row's met1 and li sit level with its contacts
    tap_top = min(tap_top, rail_metal.bottom - rule("m1.2") - rule("m1.4") + rule("licon.5c"))
    tap_top = min(tap_top, rail_li_bottom - rule("li.3") + rule("licon.5c"))
    tap_top = -_ceil_grid(-tap_top, canvas.grid)
    height = contact + 2 * rule("licon.5c")
    row = canvas.rect("tap", Box(min(diffusion.left, rail_metal.left), tap_top - height,
                                 max(diffusion.right, rail_metal.right), tap_top))
    canvas.rect("psdm" if polarity == "n" else "nsdm", row.grown(rule("nsd.5a")))
    cuts = canvas.cut_array("licon", row, rule("licon.7"), rule("licon.5c"))
    li = canvas.rect("li", Box(cuts[0].left - rule("li.5"), cuts[0].bottom, cuts[-1].right + rule("li.5"), cuts[0].top))
    metal = canvas.rect("met1", li.grown(rule("m1.4")))
    canvas.cut_array("mcon", metal, rule("m1.5"), rule("m1.4"))
    return [metal, row]
