"""Readers of a written GDS for the tests: labels, channels and rings, counted from the shapes."""

import klayout.db as kdb

DRAWING = {"li": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}


def load(path):
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{path}: {len(tops)} top cells"
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def port_labels(layout, cell):
    """{label: [(metal, point)]} of the texts on pin layers of the top cell itself."""
    found = {}
    for metal, layer in PIN.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            text = shape.text
            found.setdefault(text.string, []).append((metal, kdb.Point(text.x, text.y)))
    return found


def on_metal(layout, cell, metal, point):
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return not (region(layout, cell, DRAWING[metal]) & probe).is_empty()


def gate_channels(layout, cell, gate_label="G"):
    """Channel boxes (poly over diffusion) whose poly reaches the met1 that carries the gate label."""
    labels = port_labels(layout, cell)
    metal, point = labels[gate_label][0]
    probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    gate_metal = region(layout, cell, DRAWING[metal]).interacting(probe)
    if metal == "met2":
        via1 = region(layout, cell, (68, 44)).interacting(gate_metal)
        gate_metal = region(layout, cell, DRAWING["met1"]).interacting(via1)
    mcon = region(layout, cell, (67, 44)).interacting(gate_metal)
    li = region(layout, cell, DRAWING["li"]).interacting(mcon)
    licon = region(layout, cell, (66, 44)).interacting(li)
    poly = region(layout, cell, (66, 20))
    gate_poly = poly.interacting(licon)
    diffusion = region(layout, cell, (65, 20))
    channels = (poly & diffusion)
    channels.merged_semantics = False
    return [polygon.bbox() for polygon in (channels.interacting(gate_poly)).each()], \
        [polygon.bbox() for polygon in channels.not_interacting(gate_poly).each()]
