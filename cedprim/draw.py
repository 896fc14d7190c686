"""Shapes, contact and via arrays, pins and labels on the 5 nm grid."""

import klayout.db as kdb

from cedprim.tech import PINS

# cut layer: (size rule, spacing rule)
CUTS = {
    "licon": ("licon.1", "licon.2"),
    "mcon": ("ct.1", "ct.2"),
    "via1": ("via.1a", "via.2"),
    "via2": ("via2.1a", "via2.2"),
    "via3": ("via3.1", "via3.2"),
    "via4": ("via4.1", "via4.2"),
}


def name_number(value_um):
    """A length in um as it appears in a cell name: 0.42 gives 0p42, 1.0 gives 1."""
    return f"{value_um:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def ceil_grid(value, grid):
    """value in database units rounded up to the grid."""
    return int(-(-value // grid) * grid)


class Box:
    """An axis-aligned box in database units."""

    __slots__ = ("left", "bottom", "right", "top")

    def __init__(self, left, bottom, right, top):
        if right < left or top < bottom:
            raise ValueError(f"box: inverted ({left}, {bottom}, {right}, {top})")
        self.left, self.bottom, self.right, self.top = int(left), int(bottom), int(right), int(top)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center(self):
        return ((self.left + self.right) // 2, (self.bottom + self.top) // 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def to_klayout(self):
        return kdb.Box(self.left, self.bottom, self.right, self.top)

    def __repr__(self):
        return f"Box({self.left}, {self.bottom}, {self.right}, {self.top})"


class Canvas:
    """One cell of a klayout.db layout, drawn in database units of 1 nm."""

    def __init__(self, tech, name, layout=None, cell=None):
        self.tech = tech
        self.layout = layout or kdb.Layout()
        self.layout.dbu = tech.dbu
        self.grid = tech.nm(tech.rules["grid"])
        if cell is not None:
            self.cell = cell
            return
        if self.layout.has_cell(name):
            raise ValueError(f"cell name {name!r} is already used in this layout")
        self.cell = self.layout.create_cell(name)

    @classmethod
    def wrap(cls, tech, primitive):
        """A canvas on the cell of an existing primitive."""
        return cls(tech, primitive.name, primitive.layout, primitive.cell)

    def rule(self, name):
        return self.tech.rule(name)

    def index(self, layer):
        number, datatype = self.tech.layer(layer)
        return self.layout.layer(number, datatype)

    def snapped(self, value):
        return int(round(value / self.grid)) * self.grid

    def rect(self, layer, box):
        for value in (box.left, box.bottom, box.right, box.top):
            if value % self.grid:
                raise ValueError(f"{layer} shape {box} is off the {self.grid} nm grid")
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"{layer} shape {box} is empty")
        self.cell.shapes(self.index(layer)).insert(box.to_klayout())
        return box

    def cut_array(self, layer, box, enclosure_x=0, enclosure_y=0, spread=False):
        """Largest centred array of cuts that fits box less the enclosures; returns the cut boxes.

        With spread, the cuts are spaced out evenly over the whole box rather than packed
        at minimum pitch in its middle.
        """
        size_rule, space_rule = CUTS[layer]
        size, space = self.rule(size_rule), self.rule(space_rule)
        inner = Box(box.left + enclosure_x, box.bottom + enclosure_y,
                    box.right - enclosure_x, box.top - enclosure_y)
        columns = (inner.width + space) // (size + space)
        rows = (inner.height + space) // (size + space)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {layer} fits in {box} with enclosure {enclosure_x}, {enclosure_y}")
        pitch_x = pitch_y = size + space
        if spread and columns > 1:
            pitch_x = (inner.width - size) // (columns - 1) // self.grid * self.grid
        if spread and rows > 1:
            pitch_y = (inner.height - size) // (rows - 1) // self.grid * self.grid
        span_x = (columns - 1) * pitch_x + size
        span_y = (rows - 1) * pitch_y + size
        x0 = self.snapped(inner.left + (inner.width - span_x) / 2)
        y0 = self.snapped(inner.bottom + (inner.height - span_y) / 2)
        cuts = []
        for column in range(columns):
            for row in range(rows):
                left = x0 + column * pitch_x
                bottom = y0 + row * pitch_y
                cuts.append(self.rect(layer, Box(left, bottom, left + size, bottom + size)))
        return cuts

    def pin(self, layer, box, name):
        """Pin shape and port label on a metal, in this cell."""
        number, datatype = PINS[layer]
        pin_layer = self.layout.layer(number, datatype)
        self.cell.shapes(pin_layer).insert(box.to_klayout())
        x, y = box.center
        self.cell.shapes(pin_layer).insert(kdb.Text(name, kdb.Trans(x, y)))

    def transform_all(self, transformation):
        """Apply one transformation to every shape of the cell."""
        for layer_index in self.layout.layer_indexes():
            self.cell.shapes(layer_index).transform(transformation)
