"""Closed tap rings, the p+ substrate ring and the n-well ring, and the deep n-well pocket."""

import klayout.db as kdb

from cedprim.draw import Box, Canvas, ceil_grid, name_number
from cedprim.primitive import Primitive
from cedprim.spice import subcircuit
from cedprim.tech import technology

KINDS = ("substrate", "nwell")
WELLS = ("ring", "fill")

# an n-tap ring whose well the caller draws, as the pocket does
NO_WELL = "none"

# Contacts of a ring are spread evenly along each side, so that neighbours are never
# further apart, centre to centre, than twice the minimum contact pitch (um).
MAX_CONTACT_PITCH = 0.68

# Clearance from the ring's inner tap edge to what it encloses, as rule names. A hollow
# n-well ring reaches inward past its tap ("inward"), so n-diffusion and p-tap keep
# difftap.9 and difftap.11 from that inner well edge; an implant keeps its spacing
# from the ring's own implant, which reaches inward by nsd.5a ("implant").
CLEARANCE = {
    "substrate": {"diff": ("difftap.3",), "tap": ("difftap.3",), "poly": ("poly.4",), "li": ("li.3",),
                  "met1": ("m1.2",), "npc": ("licon.13",), "nwell": ("difftap.11",),
                  "licon": ("licon.9",), "psdm": ("psdm.1", "implant")},
    "nwell_fill": {"diff": ("difftap.3",), "tap": ("difftap.3",), "poly": ("poly.4",), "li": ("li.3",),
                   "met1": ("m1.2",), "npc": ("licon.13",), "licon": ("licon.14",),
                   "nsdm": ("nsdm.1", "implant")},
    "nwell_ring": {"diff": ("difftap.9", "inward"), "tap": ("difftap.11", "inward"), "poly": ("poly.4",),
                   "li": ("li.3",), "met1": ("m1.2",), "npc": ("licon.13",), "licon": ("licon.14",),
                   "nsdm": ("nsdm.1", "implant")},
}


def ring_width(tech):
    """Tap width of a ring: one contact with its diffusion enclosure on each side."""
    return tech.rule("licon.1") + 2 * tech.rule("licon.5c")


def nwell_inward(tech):
    """How far a hollow n-well ring reaches inside its tap, so that the well is nwell.1 wide."""
    return tech.rule("nwell.1") - ring_width(tech) - tech.rule("difftap.10")


def smallest_hole(tech):
    """Smallest inner tap edge (um a side) of a hollow n-well ring: its well's hole keeps nwell.2a."""
    return tech.rule("nwell.2a") * tech.dbu + 2 * nwell_inward(tech) * tech.dbu


def clearance_box(canvas, kind, well="ring"):
    """Smallest inner tap edge that keeps every drawn shape of the canvas clear of the ring."""
    key = kind if kind == "substrate" else f"nwell_{well}"
    tech = canvas.tech
    box = None
    for layer, rule in CLEARANCE[key].items():
        region = kdb.Region(canvas.cell.begin_shapes_rec(canvas.index(layer)))
        if region.is_empty():
            continue
        bbox = region.bbox()
        distance = tech.rule(rule[0])
        if rule[1:] == ("inward",):
            distance += nwell_inward(tech)
        elif rule[1:] == ("implant",):
            distance += tech.rule("nsd.5a")
        grown = Box(bbox.left - distance, bbox.bottom - distance, bbox.right + distance, bbox.top + distance)
        box = grown if box is None else box.union(grown)
    if box is None:
        raise ValueError("clearance_box: the cell holds nothing to surround")
    return box


def _check(kind, well, wells=WELLS):
    if kind not in KINDS:
        raise ValueError(f"kind: {kind!r}, allowed: {', '.join(KINDS)}")
    if well not in wells:
        raise ValueError(f"well: {well!r}, allowed: {', '.join(wells)}")


def ring(canvas, inner, kind, net, well="ring"):
    """Draw a closed tap ring whose inner tap edge is the box inner; returns the outer tap box."""
    _check(kind, well, WELLS + (NO_WELL,))
    tech = canvas.tech
    if kind == "nwell" and well == "ring":
        least = tech.nm(smallest_hole(tech))
        if min(inner.width, inner.height) < least:
            raise ValueError(f"inner: a hollow n-well ring takes a hole of at least {least * tech.dbu:g} um a side, "
                             f"so that its well's hole keeps nwell.2a, not {inner.width * tech.dbu:g} by "
                             f"{inner.height * tech.dbu:g} um")
    width = ring_width(tech)
    outer = inner.grown(width)
    sides = {
        "bottom": Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": Box(outer.left, inner.top, outer.right, outer.top),
        "left": Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": Box(inner.right, inner.bottom, outer.right, inner.top),
    }

    # tap, implant and well
    implant = "psdm" if kind == "substrate" else "nsdm"
    enclosure = tech.rule("nsd.5a")
    for side in sides.values():
        canvas.rect("tap", side)
        canvas.rect(implant, side.grown(enclosure))
    if kind == "nwell" and well != NO_WELL:
        grow = tech.rule("difftap.10")
        if well == "fill":
            canvas.rect("nwell", outer.grown(grow))
        else:
            inward = nwell_inward(tech)
            canvas.rect("nwell", Box(outer.left - grow, outer.bottom - grow, outer.right + grow, inner.bottom + inward))
            canvas.rect("nwell", Box(outer.left - grow, inner.top - inward, outer.right + grow, outer.top + grow))
            canvas.rect("nwell", Box(outer.left - grow, inner.bottom + inward, inner.left + inward, inner.top - inward))
            canvas.rect("nwell", Box(inner.right - inward, inner.bottom + inward, outer.right + grow, inner.top - inward))

    # contacts on the whole length, li and met1 over the tap
    licon_end = tech.rule("licon.7")
    licon_side = tech.rule("licon.5c")
    licon_gap = tech.rule("licon.2") - licon_side
    mcon_end = tech.rule("m1.5")
    mcon_gap = tech.rule("ct.2") - tech.rule("m1.5")
    for name in ("bottom", "top"):
        side = sides[name]
        canvas.cut_array("licon", side, licon_end, licon_side, spread=True)
        canvas.cut_array("mcon", side, mcon_end, mcon_end, spread=True)
    for name in ("left", "right"):
        side = sides[name]
        canvas.cut_array("licon", side, licon_side, licon_gap, spread=True)
        canvas.cut_array("mcon", side, mcon_end, mcon_gap, spread=True)
    for side in sides.values():
        canvas.rect("li", side)
        canvas.rect("met1", side)
    canvas.pin("met1", sides["bottom"], net)
    return outer


def surround(canvas, kind, net, well="ring"):
    """Draw a ring around everything already in the canvas; returns the outer tap box."""
    inner = clearance_box(canvas, kind, well)
    inner = Box(*(canvas.snapped(value) for value in (inner.left, inner.bottom, inner.right, inner.top)))
    if kind == "nwell" and well == "ring":
        # a small cell gets a ring whose well's hole keeps nwell.2a
        least = canvas.tech.nm(smallest_hole(canvas.tech))
        grow_x = ceil_grid(max(0, least - inner.width) / 2, canvas.grid)
        grow_y = ceil_grid(max(0, least - inner.height) / 2, canvas.grid)
        inner = inner.grown(grow_x, grow_y)
    return ring(canvas, inner, kind, net, well)



def guard_ring(kind="substrate", width=2.0, height=2.0, net=None, well="ring", kit="sky130A"):
    """A ring on its own, around an empty box of width by height um."""
    tech = technology(kit)
    _check(kind, well)
    for label, value in (("width", width), ("height", height)):
        if not 1.0 <= value <= 1000.0:
            raise ValueError(f"{label}: {value} um is outside 1 to 1000 um")
        if kind == "nwell" and well == "ring" and tech.nm(value) < tech.nm(smallest_hole(tech)):
            raise ValueError(f"{label}: a hollow n-well ring takes a hole of at least {smallest_hole(tech):g} um "
                             f"a side, so that its well's hole keeps nwell.2a, not {value} um")
    net = net or ("VSUB" if kind == "substrate" else "VNW")
    name = f"guard_{kind}_{well}_{name_number(width)}x{name_number(height)}"
    canvas = Canvas(tech, name)
    inner = Box(0, 0, tech.nm(width), tech.nm(height))
    ring(canvas, inner, kind, net, well)
    spice = subcircuit(name, [net], [], comment=f"{kind} tap ring, generated by cedprim.guard")
    return Primitive(name=name, layout=canvas.layout, cell=canvas.cell, spice=spice, ports=[net],
                     terminals={net: [("met1", inner)]})


def body_kind(primitive):
    """The ring kind of the primitive's body: substrate for nfets, nwell for pfets."""
    kinds = {model.split("__")[-1][:4] for model, *_rest in primitive.devices}
    if len(kinds) != 1 or not kinds <= {"nfet", "pfet"}:
        raise ValueError(f"primitive: {primitive.name} holds {' and '.join(sorted(kinds)) or 'no'} devices; "
                         "a ring goes around nfets or pfets")
    return "substrate" if kinds == {"nfet"} else "nwell"


def around(primitive, kind, net=None, well=None, body="B", kit="sky130A"):
    """Add a guard ring around a primitive's cell; returns a new primitive.

    A ring of the body's own type (p+ around nfets, n-well around pfets) is a body tap: it
    is labelled with the body port and adds no port, and an n-well ring is filled, so that
    the pfets' n-well becomes part of its well. A ring of the other type is one more port,
    VSUB or VNW by default.
    """
    tech = technology(kit)
    _check(kind, well if well is not None else "ring")
    own = body_kind(primitive)
    deep = primitive.layout.layer(*tech.layer("dnwell"))
    if not kdb.Region(primitive.cell.begin_shapes_rec(deep)).is_empty():
        raise ValueError(f"primitive: {primitive.name} sits in a deep n-well pocket, which draws its own rings")
    if body not in primitive.ports:
        raise ValueError(f"body: {primitive.name} has no port {body!r}")

    if kind == own:
        # the body's own tap: one net, and for a pfet one well
        if net is not None and net != body:
            raise ValueError(f"net: a {kind} ring around {primitive.name} is its body tap and takes the body's "
                             f"net {body!r}, not {net!r}")
        if kind == "nwell" and well == "ring":
            raise ValueError(f"well: an n-well ring around the pfets of {primitive.name} fills its hole, since a "
                             "hollow well would sit closer than nwell.2a to their own n-well; take 'fill'")
        net = body
        well = "fill" if kind == "nwell" else "ring"
        ports = list(primitive.ports)
    else:
        if body not in primitive.terminals:
            raise ValueError(f"kind: {primitive.name} leaves its body open, and a {kind} ring is not its tap; "
                             f"take '{own}'")
        if kind == "nwell" and well == "fill":
            raise ValueError(f"well: a filled n-well ring would take the nfets of {primitive.name} into its well; "
                             "take 'ring'")
        well = well or "ring"
        net = net or ("VSUB" if kind == "substrate" else "VNW")
        if net in primitive.ports:
            raise ValueError(f"net: {net!r} is already a port of {primitive.name}")
        ports = primitive.ports + [net]

    canvas = Canvas.wrap(tech, primitive)
    outer = surround(canvas, kind, net, well)
    name = f"{primitive.name}_{'gs' if kind == 'substrate' else 'gn'}"
    primitive.cell.name = name
    old_header = f".subckt {primitive.name} {' '.join(primitive.ports)}"
    spice = primitive.spice.replace(old_header, f".subckt {name} {' '.join(ports)}")
    spice = spice.replace(f".ends {primitive.name}", f".ends {name}")
    terminals = dict(primitive.terminals)
    terminals[net] = terminals.get(net, []) + [("met1", outer)]
    return Primitive(name=name, layout=primitive.layout, cell=primitive.cell, spice=spice, ports=ports,
                     terminals=terminals, devices=list(primitive.devices))


def pocket(canvas, supply="VDD", ground="VSS", substrate="VSUB"):
    """Put everything in the canvas into a deep n-well pocket; returns the outer ring's outer tap box.

    Inside out: a p+ ring on the pocket's ground, which ties the isolated p-well, the deep
    n-well, an n-well ring over the deep n-well's edge with its n+ tap ring on the supply,
    and a p+ substrate ring outside.
    """
    tech = canvas.tech
    rule = tech.rule
    wells = kdb.Region(canvas.cell.begin_shapes_rec(canvas.index("nwell")))
    inner = surround(canvas, "substrate", ground)

    # the well ring reaches nwell.5b inside the deep n-well's edge and nwell.5a outside,
    # and keeps nwell.2a from the n-well of a pfet inside, which the deep n-well joins to it
    well_inner = inner.grown(rule("difftap.11"))
    if not wells.is_empty():
        bbox = wells.bbox()
        spaced = Box(bbox.left, bbox.bottom, bbox.right, bbox.top).grown(rule("nwell.2a"))
        well_inner = Box(*(canvas.snapped(value) for value in (
            min(well_inner.left, spaced.left), min(well_inner.bottom, spaced.bottom),
            max(well_inner.right, spaced.right), max(well_inner.top, spaced.top))))
    deep = well_inner.grown(rule("nwell.5b"))
    width = rule("dnwell.2")
    if deep.width < width or deep.height < width:
        grow_x = max(0, width - deep.width + 1) // 2 // canvas.grid * canvas.grid + canvas.grid
        grow_y = max(0, width - deep.height + 1) // 2 // canvas.grid * canvas.grid + canvas.grid
        deep = deep.grown(grow_x if deep.width < width else 0, grow_y if deep.height < width else 0)
        well_inner = deep.grown(-rule("nwell.5b"))
    canvas.rect("dnwell", deep)
    well_outer = deep.grown(rule("nwell.5a"))
    for side in (Box(well_outer.left, well_outer.bottom, well_outer.right, well_inner.bottom),
                 Box(well_outer.left, well_inner.top, well_outer.right, well_outer.top),
                 Box(well_outer.left, well_inner.bottom, well_inner.left, well_inner.top),
                 Box(well_inner.right, well_inner.bottom, well_outer.right, well_inner.top)):
        canvas.rect("nwell", side)

    # n+ ring in the middle of the well ring
    band = (well_inner.left - well_outer.left - ring_width(tech)) // 2 // canvas.grid * canvas.grid
    ring(canvas, well_inner.grown(band), "nwell", supply, well=NO_WELL)

    outer_inner = well_outer.grown(rule("difftap.11"))
    return ring(canvas, outer_inner, "substrate", substrate)


def pocketed(primitive, body="B", supply="VDD", ground="VSS", substrate="VSUB", kit="sky130A"):
    """A primitive put into a pocket; returns a new primitive.

    An nfet comes with its body port open, and its body becomes the pocket's ground. A pfet
    comes with its own tap row in its own n-well, which the deep n-well joins to the
    pocket's n-well; its body becomes the pocket's supply.
    """
    tech = technology(kit)
    kinds = {model.split("__")[-1][:4] for model, *_rest in primitive.devices}
    if len(kinds) != 1:
        raise ValueError(f"devices: {primitive.name} holds {' and '.join(sorted(kinds)) or 'no'} devices; "
                         "a pocket takes nfets or pfets")
    pfet = kinds == {"pfet"}
    tied = supply if pfet else ground
    for net in (supply, ground, substrate):
        if net in primitive.ports and net != body:
            raise ValueError(f"net: {net!r} is already a port of {primitive.name}")
    if body not in primitive.ports:
        raise ValueError(f"body: {primitive.name} has no port {body!r}")
    if pfet and body not in primitive.terminals:
        raise ValueError(f"body: {primitive.name} is a pfet, which ties its n-well with its own tap row "
                         "in a pocket; draw it with tap 'row'")
    if not pfet and body in primitive.terminals:
        raise ValueError(f"body: {primitive.name} ties its body itself; draw it with its body open")
    canvas = Canvas.wrap(tech, primitive)
    if pfet:
        # the tap row's label names the net that it joins
        for layer_index in canvas.layout.layer_indexes():
            for shape in canvas.cell.shapes(layer_index).each(kdb.Shapes.STexts):
                if shape.text_string == body:
                    shape.text_string = tied
    outer = pocket(canvas, supply, ground, substrate)
    name = f"{primitive.name}_pocket"
    primitive.cell.name = name
    extra = [ground, substrate] if pfet else [supply, substrate]
    ports = [tied if port == body else port for port in primitive.ports] + extra
    lines = []
    for line in primitive.spice.splitlines():
        words = line.split()
        if words and words[0] == "*":
            line = f"{line}, in a deep n-well pocket by cedprim.guard"
        elif words and words[0] == ".subckt":
            line = f".subckt {name} {' '.join(ports)}"
        elif words and words[0] == ".ends":
            line = f".ends {name}"
        elif words and words[0][0] in "XxMm" and body in words[1:5]:
            line = " ".join(tied if word == body else word for word in words)
        lines.append(line)
    terminals = {(tied if port == body else port): boxes for port, boxes in primitive.terminals.items()}
    terminals[substrate] = [("met1", outer)]
    return Primitive(name=name, layout=primitive.layout, cell=primitive.cell, spice="\n".join(lines) + "\n",
                     ports=ports, terminals=terminals, devices=list(primitive.devices))
