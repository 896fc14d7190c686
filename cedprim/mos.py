"""Multi-finger nfet_01v8, pfet_01v8 and pfet_01v8_lvt with dummies, body taps and rows."""

import klayout.db as kdb

from cedprim import guard
from cedprim.draw import CUTS, Box, Canvas, ceil_grid, name_number
from cedprim.primitive import Primitive
from cedprim.spice import device, number, subcircuit
from cedprim.tech import DEVICES, POLY_CONTACT_TO_DIFF, technology

GATE_SIDES = ("top", "bottom")
TAPS = ("row", "ring")
STRAPS = ("rail", "wide")
LIMITS = {"w": 20.0, "l": 20.0, "fingers": (1, 64), "dummies": (0, 4), "columns": (1, 4), "rows": (1, 16),
          "gate_contacts": (1, 4)}

# a stack of rows is joined by met3 straps; fewer than four fingers leave no room for them
ROW_MIN_FINGERS = 4

# Rows of gate contacts, and the mcon rows over them, stand two grid steps further apart than
# their least spacing. Magic merges closer cuts into one contact that it joins at a single
# node, which sends the bar's current sideways through li (20 to 40 ohm more for eight fingers).
# Two steps rather than one keep the mcon rows centred on the grid, so that two rows of fingers
# mirrored about a shared bar put their cuts on top of each other.
GATE_ROW_SPACES = {"licon": "licon.2", "mcon": "ct.2"}
GATE_ROW_EXTRA = 2

# distance kept inside the latch-up reach of a tap row (um)
REACH_MARGIN = 0.5

# strap pitch and widths of a stack of rows (um)
STRAP_PAIR_PITCH = 2.4
STRAP_MAX_WIDTH = 1.5

# a rail under straps is two contacts tall, for more vias in each landing
RAIL_CONTACTS = 2

# wide drawing: a source and a drain bus in met3 for every this much finger width (um)
BUS_PAIR_PITCH = 5.0
# wide drawing: a met2 strap over one contact column is too narrow for a via2
WIDE_MIN_COLUMNS = 2
# wide drawing: a met3 bus stays this tall at most (um), since wider met3 takes 0.4 um spacing (m3.3d)
BUS_MAX_HEIGHT = 3.0


def wide_min_width(tech):
    """Smallest finger (um) of the wide drawing: its strips hold a source and a drain bus in met3."""
    rule = tech.rule
    pitch = rule("licon.1") + rule("licon.2")
    bus = rule("via2.1a") + 2 * rule("m3.4")
    needed = 2 * bus + rule("m3.2") - 2 * rule("li.5") + rule("licon.2")
    contact_rows = -(-needed // pitch)
    return (contact_rows * pitch - rule("licon.2") + 2 * rule("licon.5a")) * tech.dbu


def mos_name(device_name, w, l, fingers, dummies, gate, tap, source_columns=2, drain_columns=1, rows=1,
             straps="rail", gate_contacts=1):
    name = f"{device_name}_w{name_number(w)}_l{name_number(l)}_f{fingers}_d{dummies}_g{gate[0]}_t{tap}"
    if (source_columns, drain_columns) != (2, 1):
        name += f"_c{source_columns}{drain_columns}"
    if rows != 1:
        name += f"_r{rows}"
    if gate_contacts != 1:
        name += f"_gc{gate_contacts}"
    if straps != "rail":
        name += "_sw"
    return name


def check_parameters(device_name, w, l, fingers, dummies, gate, tap, source_columns, drain_columns, rows, tech,
                     taps=TAPS, straps="rail", gate_contacts=1):
    if device_name not in DEVICES:
        raise ValueError(f"device: {device_name!r}, allowed: {', '.join(DEVICES)}")
    model = DEVICES[device_name]
    for label, value, low in (("w", w, model["min_w"]), ("l", l, model["min_l"])):
        high = min(LIMITS[label], model[f"max_{label}"])
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
            raise ValueError(f"{label}: {value!r} um is outside {low} to {high} um for {device_name}")
        if abs(tech.nm(value) - value / tech.dbu) > 1e-6:
            raise ValueError(f"{label}: {value} um is off the {tech.rules['grid']} um grid")
    for label, value, key in (("fingers", fingers, "fingers"), ("dummies", dummies, "dummies"),
                              ("source_columns", source_columns, "columns"),
                              ("drain_columns", drain_columns, "columns"), ("rows", rows, "rows"),
                              ("gate_contacts", gate_contacts, "gate_contacts")):
        low, high = LIMITS[key]
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise ValueError(f"{label}: {value!r} is outside {low} to {high}")
    if gate not in GATE_SIDES:
        raise ValueError(f"gate: {gate!r}, allowed: {', '.join(GATE_SIDES)}")
    if tap == "none" and "none" not in taps:
        raise ValueError("tap: 'none' leaves the body open and is drawn only inside a composite primitive, "
                         f"allowed: {', '.join(taps)}")
    if tap not in taps:
        raise ValueError(f"tap: {tap!r}, allowed: {', '.join(taps)}")
    if rows > 1 and fingers < ROW_MIN_FINGERS:
        raise ValueError(f"rows: {rows} rows need at least {ROW_MIN_FINGERS} fingers a row, not {fingers}")
    if rows > 1 and tap == "none":
        raise ValueError("rows: a stack of rows carries its own tap rows, so tap 'none' takes rows = 1")
    if straps not in STRAPS:
        raise ValueError(f"straps: {straps!r}, allowed: {', '.join(STRAPS)}")
    if straps == "wide":
        if rows > 1:
            raise ValueError(f"rows: the wide drawing takes rows = 1, not {rows}")
        for label, value in (("source_columns", source_columns), ("drain_columns", drain_columns)):
            if value < WIDE_MIN_COLUMNS:
                raise ValueError(f"{label}: the wide drawing takes at least {WIDE_MIN_COLUMNS} contact columns, "
                                 f"since a met2 strap over one column cannot hold a via2, not {value}")
        smallest = wide_min_width(tech)
        if w < smallest:
            raise ValueError(f"w: the wide drawing takes fingers of at least {smallest:g} um, not {w} um")


def mos(device_name="nfet_01v8", w=0.42, l=0.15, fingers=1, dummies=0, gate="top", tap="row",
        source_columns=2, drain_columns=1, rows=1, straps="rail", gate_contacts=1, kit="sky130A", name=None,
        layout=None):
    """One multi-finger device that signs off on its own.

    Fingers stand upright on one diffusion strip, with the gate bar above and the source
    rail and tap row below (mirrored for gate="bottom"). Dummy fingers sit on the same
    diffusion at each end and are tied, gate and both sides, to the end terminal beside
    them, so that they are shorted. With an odd finger count the right end is a drain and
    its dummies hang on it. Source strips hold two contact columns by default: Magic gives
    each diffusion contact 185 ohm (585 ohm on p+), and with one column on a source shared
    by two fingers the eight-finger nfets kept less than 95 % of the bare kit drive in the
    ff corner.

    With rows above 1 the row is repeated upwards, mirrored every other time so that two
    rows share each gate bar and each tap row, and met3 straps with met4 plates join the
    sources and drains of all rows.

    With straps="wide" every strip carries met1 and met2 over its whole length, joined by
    mcons and vias along it, met3 buses cross the fingers, and the gate is contacted at both
    ends of every finger (see _wide_row).

    gate_contacts sets the rows of poly contacts in each gate bar. More rows lower the
    resistance of the bar's contacts, which the gate resistance of short fingers carries.
    """
    tech = technology(kit)
    check_parameters(device_name, w, l, fingers, dummies, gate, tap, source_columns, drain_columns, rows, tech,
                     straps=straps, gate_contacts=gate_contacts)
    return _draw(tech, device_name, w, l, fingers, dummies, gate, tap, source_columns, drain_columns, rows,
                 name, layout, straps, gate_contacts)


def body_open(device_name="nfet_01v8", w=0.42, l=0.15, fingers=1, dummies=0, gate="top",
              source_columns=2, drain_columns=1, kit="sky130A", name=None, layout=None):
    """A single row with no body tap, for composite primitives that tie the body themselves."""
    tech = technology(kit)
    check_parameters(device_name, w, l, fingers, dummies, gate, "none", source_columns, drain_columns, 1, tech,
                     taps=TAPS + ("none",))
    return _draw(tech, device_name, w, l, fingers, dummies, gate, "none", source_columns, drain_columns, 1,
                 name, layout)


def _draw(tech, device_name, w, l, fingers, dummies, gate, tap, source_columns, drain_columns, rows, name, layout,
          straps="rail", gate_contacts=1):
    polarity = "n" if device_name.startswith("n") else "p"
    name = name or mos_name(device_name, w, l, fingers, dummies, gate, tap, source_columns, drain_columns, rows,
                            straps, gate_contacts)
    canvas = Canvas(tech, name, layout)
    rule = tech.rule

    if straps == "wide":
        row = _wide_row(canvas, polarity, tech.nm(w), tech.nm(l), fingers, dummies, source_columns, drain_columns,
                        gate_contacts)
    else:
        row = _row(canvas, polarity, tech.nm(w), tech.nm(l), fingers, dummies, source_columns, drain_columns,
                   RAIL_CONTACTS if rows > 1 else 1, gate_contacts=gate_contacts)

    # tap rows: below the rail, and above the gate bar too where one row cannot reach the
    # far end of the fingers (LU.2, LU.3)
    body = []
    far_tap = None
    if tap == "row" or rows > 1:
        body = _tap_row(canvas, polarity, row)
        cuts_top = body[1].top - rule("licon.5c")
        reach = rule("LU.2") - tech.nm(REACH_MARGIN)
        if row["diffusion"].top - cuts_top > reach:
            if rows > 1:
                limit = (reach - (row["diffusion"].bottom - cuts_top)) * tech.dbu
                raise ValueError(f"rows: fingers wider than {limit:.2f} um take rows = 1, where a second tap "
                                 f"row reaches them, not {rows} rows of {w} um")
            far_tap = _far_tap_row(canvas, polarity, row, body[1])

    transforms = [kdb.Trans()]
    if rows > 1:
        transforms = _stack(canvas, row, body[1], rows)
    diffusions = [_moved(row["diffusion"], trans) for trans in transforms]

    taps = [_moved(body[1], trans) for trans in transforms] if body else []
    if far_tap is not None:
        taps.append(far_tap)
    _wells(canvas, device_name, diffusions, taps, tap, shared_bars=rows > 1)

    if rows > 1:
        pins = _straps(canvas, row, transforms)
        if tap == "row":
            pins["B"] = ("met1", body[0])
    elif straps == "wide":
        pins = {"G": ("met1", row["gate_metal"]), "S": ("met3", row["buses"]["S"][0]),
                "D": ("met3", row["buses"]["D"][0])}
        if tap == "row":
            pins["B"] = ("met1", body[0])
    else:
        pins = {"G": ("met1", row["gate_metal"]), "S": ("met1", row["rail_metal"]), "D": ("met2", row["drain_bus"])}
        if tap == "row":
            pins["B"] = ("met1", body[0])

    if gate == "bottom":
        canvas.transform_all(kdb.Trans(kdb.Trans.M0))
        pins = {port: (layer, _mirrored(box)) for port, (layer, box) in pins.items()}
        row["drain_strips"] = [_mirrored(box) for box in row["drain_strips"]]
        if "buses" in row:
            row["buses"] = {net: [_mirrored(box) for box in boxes] for net, boxes in row["buses"].items()}

    ports = ["D", "G", "S", "B"]
    for port in ("G", "S", "D", "B"):
        if port in pins:
            canvas.pin(*pins[port], port)
    terminals = {port: [pins[port]] for port in pins}
    if straps == "wide":
        terminals["S"] = [("met3", box) for box in row["buses"]["S"]]
        terminals["D"] = [("met3", box) for box in row["buses"]["D"]]
    elif rows == 1:
        terminals["D"] += [("met1", box) for box in row["drain_strips"]]
    if tap == "ring":
        kind = "substrate" if polarity == "n" else "nwell"
        outer = guard.surround(canvas, kind, "B", well="fill")
        terminals["B"] = [("met1", outer)]

    # one kit device a finger, as extraction gives it: the kit scales its corner shift of
    # threshold by the instance width, so a single instance with W = fingers x w and nf
    # differs from the drawn fingers at ss and ff
    model = DEVICES[device_name]["model"]
    count = fingers * rows
    lines = [device(f"XM{finger}", ["D", "G", "S", "B"], model, W=number(w), L=number(l), nf=1)
             for finger in range(1, count + 1)]
    shape = f"{fingers} fingers" + (f" in {rows} rows" if rows > 1 else "")
    spice = subcircuit(name, ports, lines, comment=f"{device_name}, {shape}, generated by cedprim.mos")
    return Primitive(name=name, layout=canvas.layout, cell=canvas.cell, spice=spice, ports=ports,
                     terminals=terminals, devices=[(model, w, l, 1)] * count)


def _wells(canvas, device_name, diffusions, taps, tap, shared_bars):
    """The n-well of a pfet, drawn once over every row and tap, and the threshold implant.

    Two rows that share a gate bar share their implants too, since apart they would sit
    closer than the implant spacing.
    """
    rule = canvas.rule
    polarity = "n" if device_name.startswith("n") else "p"
    if polarity == "p" and tap != "ring":
        well = _bounding([box.grown(rule("difftap.8")) for box in diffusions]
                         + [box.grown(rule("difftap.10")) for box in taps])
        canvas.rect("nwell", well)
    implant = DEVICES[device_name].get("implant")
    step = 2 if shared_bars else 1
    for index in range(0, len(diffusions), step):
        group = _bounding(diffusions[index:index + step])
        if shared_bars:
            canvas.rect("nsdm" if polarity == "n" else "psdm", group.grown(rule("nsd.5a")))
        if implant:
            canvas.rect(implant, group.grown(rule("lvtn.4b")))


def _plan_strips(canvas, length, fingers, dummies, source_columns, drain_columns, dummy_columns=1):
    """The strips between the gates, left to right: net, role, contact columns and x span.

    Returns the strips, the gate boxes (x span only), and the index of the first and last
    active strip.
    """
    rule = canvas.rule
    gates = fingers + 2 * dummies
    contact, contact_space = rule("licon.1"), rule("licon.2")
    gate_gap = rule("licon.11")
    first, last = dummies, dummies + fingers
    strips = []
    for index in range(gates + 1):
        if first <= index <= last:
            net = "S" if (index - first) % 2 == 0 else "D"
            role = net
        else:
            net = "S" if index < first or fingers % 2 == 0 else "D"
            role = "dummy"
        columns = {"S": source_columns, "D": drain_columns, "dummy": dummy_columns}[role]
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
    return strips, gate_boxes, first, last


def _row(canvas, polarity, width, length, fingers, dummies, source_columns, drain_columns, rail_contacts=1,
         gate_groups=None, drain_groups=None, gate_contacts=1):
    """One row of fingers with its gate bar above and source rail below; returns its key boxes.

    For the matched primitives, gate_groups gives each finger's gate net, and a run of fingers
    on one net gets a bar of its own; drain_groups gives each drain strip's net, and each net
    gets a met2 bus of its own, in a slot of the strip's height, over the whole row.
    """
    rule = canvas.rule
    gates = fingers + 2 * dummies
    contact, contact_space = rule("licon.1"), rule("licon.2")
    strips, gate_boxes, first, last = _plan_strips(canvas, length, fingers, dummies, source_columns, drain_columns)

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
    gate_contact_top = gate_contact_bottom + _contact_stack(canvas, gate_contacts)
    pad = ceil_grid(max(0, contact + 2 * rule("licon.8") - length) / 2, canvas.grid)
    active = gate_boxes[first:last]
    gate_groups = list(gate_groups) if gate_groups is not None else [0] * fingers
    runs = []
    for index, group in enumerate(gate_groups):
        if runs and runs[-1][0] == group:
            runs[-1][2] = index
        else:
            runs.append([group, index, index])
    bars = []
    for group, start, stop in runs:
        bar = canvas.rect("poly", Box(active[start].left - pad, gate_contact_bottom - rule("licon.8a"),
                                      active[stop].right + pad, gate_contact_top + rule("licon.8a")))
        gate_licons = _cut_rows(canvas, "licon", bar, rule("licon.8"), rule("licon.8a"), gate_contacts)
        gate_li = canvas.rect("li", Box(gate_licons[0].left - rule("li.5"), gate_contact_bottom,
                                        gate_licons[-1].right + rule("li.5"), gate_contact_top))
        gate_metal = canvas.rect("met1", gate_li.grown(rule("m1.4")))
        _cut_rows(canvas, "mcon", gate_metal, rule("m1.5"), rule("m1.4"))
        bars.append({"group": group, "poly": bar, "li": gate_li, "metal": gate_metal, "licons": gate_licons})
    # one npc over every bar, since separate ones would sit closer than npc.2
    gate_npc = canvas.rect("npc", Box(bars[0]["licons"][0].left - rule("licon.15"),
                                      gate_contact_bottom - rule("licon.15"),
                                      bars[-1]["licons"][-1].right + rule("licon.15"),
                                      gate_contact_top + rule("licon.15")))
    bar, gate_li, gate_metal = bars[0]["poly"], bars[0]["li"], bars[0]["metal"]
    endcap = rule("poly.8")
    for box in active:
        canvas.rect("poly", Box(box.left, -endcap, box.right, bar.top))

    # source rail below the diffusion, level with the dummy gate contacts; its met1
    # encloses the rail contacts by m1.5 above and below, so a one-strip rail still holds one
    rail_top = min(li_bottom - max(rule("li.3"), rule("m1.2") + rule("m1.5")), -poly_contact_gap)
    rail_bottom = rail_top - contact - (rail_contacts - 1) * (contact + rule("ct.2"))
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

    # drain slots: one met2 bus height a net, stacked down from the top of the strips
    drain_count = sum(1 for strip in strips if strip["role"] == "D")
    drain_groups = list(drain_groups) if drain_groups is not None else [0] * drain_count
    nets = sorted(set(drain_groups))
    slots = {}
    if len(nets) > 1:
        bus_height = rule("via.1a") + 2 * rule("m2.5")
        needed = len(nets) * bus_height + (len(nets) - 1) * rule("m2.2")
        if needed > li_top - li_bottom:
            pitch = contact + contact_space
            contact_rows = -(-(needed - 2 * rule("li.5") + contact_space) // pitch)
            smallest = contact_rows * pitch - contact_space + 2 * rule("licon.5a")
            raise ValueError(f"w: {len(nets)} drain nets need fingers of at least {smallest * canvas.tech.dbu:g} um")
        for order, net in enumerate(nets):
            top = li_top - order * (bus_height + rule("m2.2"))
            slots[net] = (top - bus_height, top)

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
            group = drain_groups[len(drain_strips)]
            drain_strips.append(metal)
            if slots:
                low, high = slots[group]
                cuts = canvas.cut_array("via1", Box(metal.left, low, metal.right, high), rule("via.4a"), rule("via.5a"))
            else:
                cuts = canvas.cut_array("via1", metal, rule("via.4a"), rule("via.5a"))
            drain_vias.append((group, cuts))

    # source rail in li and met1
    sources = [strip for strip in strips if strip["net"] == "S"]
    rail_li = canvas.rect("li", Box(sources[0]["left"], rail_bottom, sources[-1]["right"], rail_top))
    active_sources = [strip for strip in sources if strip["role"] == "S"]
    rail_metal = canvas.rect("met1", Box(active_sources[0]["left"] - metal_extra, lowest,
                                         active_sources[-1]["right"] + metal_extra, rail_top + rule("m1.5")))
    canvas.cut_array("mcon", Box(max(rail_li.left, rail_metal.left + rule("m1.4")), rail_bottom,
                                 min(rail_li.right, rail_metal.right - rule("m1.4")), rail_top))

    # drain buses in met2 over the diffusion, each over the whole row
    buses = {}
    for net in nets:
        cuts = [cut for group, group_cuts in drain_vias if group == net for cut in group_cuts]
        buses[net] = canvas.rect("met2", Box(drain_strips[0].left, min(cut.bottom for cut in cuts) - rule("m2.5"),
                                             drain_strips[-1].right, max(cut.top for cut in cuts) + rule("m2.5")))
    return {"diffusion": diffusion, "bar": bar, "gate_li": gate_li, "gate_npc": gate_npc,
            "gate_licon_top": gate_contact_top, "gate_metal": gate_metal, "rail_metal": rail_metal,
            "rail_bottom": rail_bottom, "lowest": lowest, "poly_contact_bottom": poly_contact_bottom,
            "drain_bus": buses[nets[0]], "drain_buses": buses, "bars": bars,
            "drain_strips": drain_strips, "width": width, "endcap": endcap}


def _wide_row(canvas, polarity, width, length, fingers, dummies, source_columns, drain_columns, gate_contacts=1):
    """One row of wide fingers, gate bars at both ends and source and drain on met3 buses.

    Every strip, the dummies' too, carries li, met1 and met2 over its whole length, joined
    by mcons and vias along it. Horizontal met3 buses cross the strips, a source and a drain
    bus for every BUS_PAIR_PITCH of finger, with via2s where the nets match. The fingers run
    from the bottom bar to the top bar, whose met1 are joined by a connector left of the
    strips. The dummy gates have bars of their own beside the bottom bar, tied in li to the
    dummy strips. Returns its key boxes under the names that the tap rows read.
    """
    rule = canvas.rule
    gates = fingers + 2 * dummies
    contact = rule("licon.1")
    strips, gate_boxes, first, last = _plan_strips(canvas, length, fingers, dummies, source_columns, drain_columns,
                                                   dummy_columns=WIDE_MIN_COLUMNS)

    # diffusion and contact columns
    diffusion = canvas.rect("diff", Box(strips[0]["left"] - rule("licon.5c"), 0,
                                        strips[-1]["right"] + rule("licon.5c"), width))
    canvas.rect("nsdm" if polarity == "n" else "psdm", diffusion.grown(rule("nsd.5a")))
    cuts = []
    for strip in strips:
        cuts = canvas.cut_array("licon", Box(strip["left"], 0, strip["right"], width), 0, rule("licon.5a"))
    li_bottom = min(cut.bottom for cut in cuts) - rule("li.5")
    li_top = max(cut.top for cut in cuts) + rule("li.5")

    # gate contact levels above and below the diffusion
    poly_contact_gap = rule(POLY_CONTACT_TO_DIFF[polarity])
    top_bottom = max(width + poly_contact_gap, li_top + rule("li.3"))
    top_top = top_bottom + _contact_stack(canvas, gate_contacts)
    low_top = min(-poly_contact_gap, li_bottom - rule("li.3"))
    low_bottom = low_top - _contact_stack(canvas, gate_contacts)
    pad = ceil_grid(max(0, contact + 2 * rule("licon.8") - length) / 2, canvas.grid)
    active = gate_boxes[first:last]

    def bar(left_gate, right_gate, bottom, top):
        poly = canvas.rect("poly", Box(left_gate.left - pad, bottom - rule("licon.8a"),
                                       right_gate.right + pad, top + rule("licon.8a")))
        return poly, _cut_rows(canvas, "licon", poly, rule("licon.8"), rule("licon.8a"), gate_contacts)

    top_bar, top_cuts = bar(active[0], active[-1], top_bottom, top_top)
    low_bar, low_cuts = bar(active[0], active[-1], low_bottom, low_top)
    for box in active:
        canvas.rect("poly", Box(box.left, low_bar.bottom, box.right, top_bar.top))

    # dummy gates: a bar a side at the bottom level, tied in li to the dummy strips
    low_npc_cuts = [low_cuts]
    if dummies:
        for gate_range, strip_range in ((range(0, first), range(0, first)), (range(last, gates),
                                                                             range(last + 1, gates + 1))):
            dummy_bar, dummy_cuts = bar(gate_boxes[gate_range[0]], gate_boxes[gate_range[-1]], low_bottom, low_top)
            low_npc_cuts.append(dummy_cuts)
            for index in gate_range:
                box = gate_boxes[index]
                canvas.rect("poly", Box(box.left, dummy_bar.bottom, box.right, width + rule("poly.8")))
            tied = [strips[index] for index in strip_range]
            canvas.rect("li", Box(min(tied[0]["left"], dummy_cuts[0].left - rule("li.5")), low_bottom,
                                  max(tied[-1]["right"], dummy_cuts[-1].right + rule("li.5")), low_top))
            for strip in tied:
                strip["down"] = True

    # one npc a level, since separate ones would sit closer than npc.2
    def npc(groups, bottom, top):
        lefts = [group[0].left for group in groups]
        rights = [group[-1].right for group in groups]
        return canvas.rect("npc", Box(min(lefts) - rule("licon.15"), bottom - rule("licon.15"),
                                      max(rights) + rule("licon.15"), top + rule("licon.15")))

    top_npc = npc([top_cuts], top_bottom, top_top)
    low_npc = npc(low_npc_cuts, low_bottom, low_top)

    # every strip in li, met1 and met2 over its whole length
    metal_extra = (2 * rule("via.4a") + rule("via.1a") - contact) // 2
    straps = []
    for strip in strips:
        canvas.rect("li", Box(strip["left"], low_bottom if strip.get("down") else li_bottom, strip["right"], li_top))
        canvas.cut_array("mcon", Box(strip["left"], li_bottom, strip["right"], li_top), 0, rule("m1.5"))
        metal = Box(strip["left"] - metal_extra, li_bottom, strip["right"] + metal_extra, li_top)
        canvas.rect("met1", metal)
        canvas.cut_array("via1", metal, rule("via.4a"), rule("via.5a"))
        canvas.rect("met2", metal)
        straps.append((strip["net"], metal))

    # gate metal on both bars, joined by a connector left of the strips
    connector_right = straps[0][1].left - rule("m1.2")
    connector_left = connector_right - 2 * rule("m1.1")
    metals = []
    for cuts_at, bottom, top in ((top_cuts, top_bottom, top_top), (low_cuts, low_bottom, low_top)):
        gate_li = canvas.rect("li", Box(cuts_at[0].left - rule("li.5"), bottom, cuts_at[-1].right + rule("li.5"), top))
        metal = gate_li.grown(rule("m1.4"))
        _cut_rows(canvas, "mcon", metal, rule("m1.5"), rule("m1.4"))
        metals.append((gate_li, canvas.rect("met1", Box(connector_left, metal.bottom, metal.right, metal.top))))
    (top_li, top_metal), (_low_li, low_metal) = metals
    canvas.rect("met1", Box(connector_left, low_metal.bottom, connector_right, top_metal.top))

    # met3 buses across the strips, source and drain in turn from the bottom
    space = rule("m3.2")
    least = rule("via2.1a") + 2 * rule("m3.4")
    pairs = max(1, round(width * canvas.tech.dbu / BUS_PAIR_PITCH))
    while pairs > 1 and 2 * pairs * least + (2 * pairs - 1) * space > li_top - li_bottom:
        pairs -= 1

    def bus_height(count):
        return (li_top - li_bottom - (2 * count - 1) * space) // (2 * count) // canvas.grid * canvas.grid

    while bus_height(pairs) > canvas.tech.nm(BUS_MAX_HEIGHT):
        pairs += 1
    height = bus_height(pairs)
    buses = {"S": [], "D": []}
    for index in range(2 * pairs):
        net = "S" if index % 2 == 0 else "D"
        bottom = li_bottom + index * (height + space)
        bus = canvas.rect("met3", Box(straps[0][1].left, bottom, straps[-1][1].right, bottom + height))
        buses[net].append(bus)
        for strap_net, metal in straps:
            if strap_net == net:
                canvas.cut_array("via2", Box(metal.left, bus.bottom, metal.right, bus.top), rule("via2.4"),
                                 rule("m3.4"))

    lowest = min(low_bar.bottom, low_npc.bottom, low_metal.bottom)
    return {"diffusion": diffusion, "bar": top_bar, "gate_li": top_li, "gate_npc": top_npc,
            "gate_licon_top": top_top, "gate_metal": top_metal, "rail_metal": low_metal,
            "rail_bottom": low_bottom, "lowest": lowest, "poly_contact_bottom": low_bottom,
            "buses": buses, "drain_strips": [], "width": width, "endcap": rule("poly.8")}


def _contact_stack(canvas, count):
    """Height of count rows of gate contacts."""
    return count * canvas.rule("licon.1") + (count - 1) * _cut_row_space(canvas, "licon")


def _cut_row_space(canvas, layer):
    return canvas.rule(GATE_ROW_SPACES[layer]) + GATE_ROW_EXTRA * canvas.grid


def _cut_rows(canvas, layer, box, enclosure_x, enclosure_y, count=None):
    """Rows of cuts centred in box, as many as fit unless count is given."""
    size = canvas.rule(CUTS[layer][0])
    pitch = size + _cut_row_space(canvas, layer)
    inner = box.height - 2 * enclosure_y
    if count is None:
        count = max(1, (inner - size) // pitch + 1)
    slack = inner - (count - 1) * pitch - size
    if slack % (2 * canvas.grid):
        raise ValueError(f"{layer} rows cannot be centred on the grid in {box}")
    first = box.bottom + slack // 2
    cuts = []
    for index in range(count):
        bottom = first + index * pitch
        cuts += canvas.cut_array(layer, Box(box.left, bottom, box.right, bottom + size + 2 * enclosure_y),
                                 enclosure_x, enclosure_y)
    return cuts


def _tap_row(canvas, polarity, row):
    """Tap row below everything that the row holds; returns its met1 box and its tap box."""
    rule = canvas.rule
    diffusion, rail_metal = row["diffusion"], row["rail_metal"]
    tap_top = min(row["lowest"] - rule("poly.4"), diffusion.bottom - rule("difftap.3"))
    if row["poly_contact_bottom"] is not None:
        tap_top = min(tap_top, row["poly_contact_bottom"] - rule(POLY_CONTACT_TO_DIFF["n" if polarity == "p" else "p"]))
    # the row's met1 and li sit level with its contacts
    tap_top = min(tap_top, rail_metal.bottom - rule("m1.2") - rule("m1.4") + rule("licon.5c"))
    tap_top = min(tap_top, row["rail_bottom"] - rule("li.3") + rule("licon.5c"))
    tap_top = -ceil_grid(-tap_top, canvas.grid)
    height = rule("licon.1") + 2 * rule("licon.5c")
    return _tap_strip(canvas, polarity, min(diffusion.left, rail_metal.left), max(diffusion.right, rail_metal.right),
                      tap_top - height)


def _far_tap_row(canvas, polarity, row, near_tap):
    """A second tap row above the gate bar, for fingers that the rail-side row cannot reach."""
    rule = canvas.rule
    opposite = "n" if polarity == "p" else "p"
    contact_to_edge = rule("licon.5c")
    bottom = max(row["bar"].top + rule("poly.4"),
                 row["diffusion"].top + rule("difftap.3"),
                 row["diffusion"].top + row["endcap"] + rule("poly.4"),
                 row["gate_licon_top"] + rule(POLY_CONTACT_TO_DIFF[opposite]),
                 row["gate_npc"].top + rule("licon.13") - contact_to_edge,
                 row["gate_li"].top + rule("li.3") - contact_to_edge,
                 row["gate_metal"].top + rule("m1.2") + rule("m1.4") - contact_to_edge)
    bottom = ceil_grid(bottom, canvas.grid)
    return _tap_strip(canvas, polarity, near_tap.left, near_tap.right, bottom)[1]


def _tap_strip(canvas, polarity, left, right, bottom):
    rule = canvas.rule
    height = rule("licon.1") + 2 * rule("licon.5c")
    strip = canvas.rect("tap", Box(left, bottom, right, bottom + height))
    canvas.rect("psdm" if polarity == "n" else "nsdm", strip.grown(rule("nsd.5a")))
    cuts = canvas.cut_array("licon", strip, rule("licon.7"), rule("licon.5c"))
    li = canvas.rect("li", Box(cuts[0].left - rule("li.5"), cuts[0].bottom, cuts[-1].right + rule("li.5"), cuts[0].top))
    metal = canvas.rect("met1", li.grown(rule("m1.4")))
    canvas.cut_array("mcon", metal, rule("m1.5"), rule("m1.4"))
    return [metal, strip]


def _stack(canvas, row, tap, rows):
    """Copy the drawn row upwards, mirrored every other time; returns the transformation of each row.

    Row 1 is row 0 mirrored about the centre line of the gate bar, and row 2 is row 1 mirrored
    about the centre line of its tap row, so the shared bars and tap rows fall on top of each
    other shape for shape. Both centre lines lie on the grid's half step at worst, which the
    mirror doubles back onto the grid.
    """
    bar = row["bar"]
    twice_gate = bar.bottom + bar.top
    period = twice_gate - (tap.bottom + tap.top)
    transforms = []
    for index in range(rows):
        if index % 2:
            transforms.append(kdb.Trans(kdb.Trans.M0, kdb.Vector(0, twice_gate + (index - 1) // 2 * period)))
        else:
            transforms.append(kdb.Trans(kdb.Vector(0, index // 2 * period)))
    layout, cell = canvas.layout, canvas.cell
    for layer_index in layout.layer_indexes():
        original = kdb.Region(cell.shapes(layer_index))
        original.merged_semantics = False
        for trans in transforms[1:]:
            cell.shapes(layer_index).insert(original.transformed(trans))
    return transforms


def _straps(canvas, row, transforms):
    """Join the rows: met3 straps on the rails and drain buses, met4 plates over them, a met2 gate strap."""
    rule = canvas.rule
    grid = canvas.grid
    rails = [_moved(row["rail_metal"], trans) for trans in transforms]
    buses = [_moved(row["drain_bus"], trans) for trans in transforms]
    gates = [_moved(row["gate_metal"], trans) for trans in transforms[::2]]

    # alternate source and drain straps over the drain bus
    span_left, span_right = row["drain_bus"].left, row["drain_bus"].right
    pairs = max(1, int((span_right - span_left) // canvas.tech.nm(STRAP_PAIR_PITCH)))
    slot = (span_right - span_left) // (2 * pairs)
    width = min(canvas.tech.nm(STRAP_MAX_WIDTH), slot - rule("m3.2")) // grid * grid
    if width < rule("via2.1a") + 2 * rule("m3.4") + rule("via3.5"):
        raise ValueError("rows: the drain bus is too short for a source and a drain strap")
    bottom = min(box.bottom for box in rails + buses) - rule("m3.4")
    top = max(box.top for box in rails + buses) + rule("m3.4")
    middle = (bottom + top) // 2 // grid * grid
    half_gap = ceil_grid(rule("m4.5ab") / 2, grid)
    source_plate = canvas.rect("met4", Box(span_left, bottom, span_right, middle - half_gap))
    drain_plate = canvas.rect("met4", Box(span_left, middle + half_gap, span_right, top))
    for index in range(2 * pairs):
        center = span_left + slot * index + slot // 2
        left = (center - width // 2) // grid * grid
        strap = canvas.rect("met3", Box(left, bottom, left + width, top))
        if index % 2 == 0:
            for rail in rails:
                landing = Box(strap.left, rail.bottom, strap.right, rail.top)
                canvas.cut_array("via1", landing, rule("via.5a"), rule("via.4a"))
                canvas.rect("met2", landing)
                canvas.cut_array("via2", landing, rule("via2.4a"), rule("via2.4"))
            plate = source_plate
        else:
            for bus in buses:
                canvas.cut_array("via2", Box(strap.left, bus.bottom, strap.right, bus.top), rule("via2.4a"), rule("via2.4"))
            plate = drain_plate
        canvas.cut_array("via3", Box(strap.left, plate.bottom, strap.right, plate.top), rule("via3.4"), rule("via3.5"))

    # gate bars joined by a met2 strap left of everything in the row
    pins = {"S": ("met4", source_plate), "D": ("met4", drain_plate), "G": ("met1", gates[0])}
    if len(gates) > 1:
        region = kdb.Region(canvas.cell.begin_shapes_rec(canvas.index("met1")))
        strap_right = region.bbox().left - rule("m1.2")
        strap_left = strap_right - rule("via.1a") - 2 * rule("via.5a")
        landing_height = rule("via.1a") + 2 * rule("via.4a")
        landings = []
        for box in gates:
            canvas.rect("met1", Box(strap_left, box.bottom, box.left, box.top))
            low = (box.bottom + box.top - landing_height) // 2 // grid * grid
            landings.append(canvas.rect("met1", Box(strap_left, low, strap_right, low + landing_height)))
            canvas.cut_array("via1", landings[-1], rule("via.5a"), rule("via.4a"))
        strap = canvas.rect("met2", Box(strap_left, landings[0].bottom, strap_right, landings[-1].top))
        pins["G"] = ("met2", strap)
    return pins


def _moved(box, trans):
    moved = trans * box.to_klayout()
    return Box(moved.left, moved.bottom, moved.right, moved.top)


def _bounding(boxes):
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


def _mirrored(box):
    return Box(box.left, -box.top, box.right, -box.bottom)
