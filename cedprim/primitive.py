"""What every generator returns."""

from dataclasses import dataclass, field


@dataclass
class Primitive:
    name: str
    layout: object                  # klayout.db.Layout holding the cell
    cell: object                    # klayout.db.Cell
    spice: str                      # subcircuit text
    ports: list                     # port names in subcircuit order
    terminals: dict = field(default_factory=dict)   # port -> [(layer, Box)] a router may connect to
    devices: list = field(default_factory=list)     # [(model, w, l, nf)] as written in the subcircuit

    def write_gds(self, path):
        self.layout.write(str(path))

    def write_spice(self, path):
        with open(path, "w") as handle:
            handle.write(self.spice)
