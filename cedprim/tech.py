"""SKY130 layers and the design rules that the cedprim generators use."""

import os
from dataclasses import dataclass, field
from pathlib import Path

KITS = ("sky130A",)

# GDS layer and datatype, from the kit's KLayout layer map (sky130A.map)
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "polyres": (66, 13),
    "capm": (89, 44),
    "cap2m": (97, 44),
    "prbndry": (235, 4),
}

# pin shapes and port labels, the purpose that Magic reads as a port
PINS = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}

# Rule values in um. Each key is the rule's name in the kit's KLayout deck
# (sky130A_mr.drc) or, where that deck has no such rule, in Magic's sky130A.tech.
RULES = {
    "grid": 0.005,
    # wells
    "nwell.1": 0.84,            # nwell width
    "nwell.2a": 1.27,           # nwell spacing
    "difftap.8": 0.18,          # nwell enclosure of p-diffusion
    "difftap.9": 0.34,          # n-diffusion to nwell spacing
    "difftap.10": 0.18,         # nwell enclosure of n-tap
    "difftap.11": 0.13,         # p-tap to nwell spacing
    "dnwell.2": 3.0,            # deep nwell width (Magic numbering)
    "LU.2": 15.0,               # n-diffusion to p-tap distance, at most (Magic)
    "LU.3": 15.0,               # p-diffusion to n-tap distance, at most (Magic)
    # low-threshold implant
    "lvtn.1a": 0.38,            # lvtn width
    "lvtn.2": 0.38,             # lvtn spacing
    "lvtn.4b": 0.18,            # lvtn enclosure of gate
    # diffusion and tap
    "difftap.1": 0.15,          # diffusion width
    "difftap.3": 0.27,          # diffusion and tap spacing
    "nsd.10b": 0.07011,         # tap area (Magic, um2)
    # poly
    "poly.1a": 0.15,            # poly width
    "poly.2": 0.21,             # poly spacing
    "poly.4": 0.075,            # poly on field to diffusion spacing
    "poly.7": 0.25,             # diffusion extension past the gate
    "poly.8": 0.13,             # poly endcap past diffusion
    # implants
    "nsdm.1": 0.38,             # implant spacing
    "nsdm.2": 0.38,             # implant width
    "psdm.1": 0.38,
    "nsd.5a": 0.125,            # implant enclosure of diffusion or tap
    # local interconnect contact
    "licon.1": 0.17,            # contact size
    "licon.2": 0.17,            # contact spacing
    "licon.5a": 0.04,           # diffusion enclosure of contact
    "licon.5c": 0.06,           # diffusion enclosure of contact, one direction
    "licon.7": 0.12,            # tap enclosure of contact, one direction
    "licon.8": 0.05,            # poly enclosure of contact
    "licon.8a": 0.08,           # poly enclosure of contact, one direction
    "licon.11": 0.055,          # diffusion contact to gate spacing
    "licon.13": 0.09,           # npc to diffusion contact spacing
    "licon.14": 0.19,           # poly contact to diffusion spacing
    "licon.9": 0.235,           # poly contact to p-diffusion spacing (Magic, licon.9 + psdm.5a)
    "licon.15": 0.1,            # npc enclosure of poly contact
    "npc.1": 0.27,              # npc width
    "npc.2": 0.27,              # npc spacing
    # local interconnect
    "li.1": 0.17,               # li width
    "li.3": 0.17,               # li spacing
    "li.5": 0.08,               # li enclosure of contact, one direction
    "li.6": 0.0561,             # li area (um2)
    # li to met1 contact
    "ct.1": 0.17,               # mcon size
    "ct.2": 0.19,               # mcon spacing
    "m1.4": 0.03,               # met1 enclosure of mcon
    "m1.5": 0.06,               # met1 enclosure of mcon, one direction
    # metal 1 and via 1
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.6": 0.083,              # met1 area (um2)
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,            # met1 enclosure of via
    "via.5a": 0.085,            # met1 enclosure of via, one direction
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,              # met2 enclosure of via
    "m2.5": 0.085,              # met2 enclosure of via, one direction
    "m2.6": 0.0676,
    # via 2 and metal 3
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,             # met2 enclosure of via2
    "via2.4a": 0.085,           # met2 enclosure of via2, one direction
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.4": 0.065,              # met3 enclosure of via2
    "m3.6": 0.24,
    # via 3, metal 4, via 4 and metal 5
    "via3.1": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,             # met3 enclosure of via3
    "via3.5": 0.09,             # met3 enclosure of via3, one direction
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,              # met4 enclosure of via3
    "m4.5ab": 0.4,              # met4 spacing where either wire is over 3 um wide
    "via4.1": 0.8,
    "via4.2": 0.8,
    "via4.4": 0.19,             # met4 enclosure of via4
    "m5.1": 1.6,
    "m5.2": 1.6,
    "m5.3": 0.31,               # met5 enclosure of via4
    "m5.4": 4.0,                # met5 area (um2)
    # MIM capacitor between met4 and met5
    "cap2m.1": 1.0,             # cap2m width
    "cap2m.2a": 0.84,           # cap2m spacing
    "cap2m.2b": 1.2,            # spacing of separate met4 bottom plates
    "cap2m.3": 0.14,            # met4 enclosure of cap2m
    "cap2m.4": 0.2,             # cap2m enclosure of via4
    "cap2m.5": 0.2,             # cap2m spacing to via4 outside it
    "cap2m.8": 0.14,            # cap2m spacing to via3 (Magic: 0.08 plus via3.4)
    "cap2m.11": 1.34,           # cap2m spacing to unrelated met4 (Magic; KLayout asks 0.5)
    # p+ poly resistor
    "rpm.1a": 1.27,             # rpm width
    "rpm.2": 0.84,              # rpm spacing
    "rpm.3": 0.2,               # rpm enclosure of poly
    "licon.1b": 0.19,           # poly resistor contact width
    "licon.1c": 2.0,            # poly resistor contact length
    "xpc.1": 2.16,              # contact head past the resistor body (Magic, licon.1c + li.5)
    "polyres.1": 0.08,          # resistor marker past the body into each head (Magic)
    "npc.xpc": 0.095,           # npc enclosure of the resistor and its heads (Magic)
    "psd.xpc": 0.11,            # psdm enclosure of the resistor and its heads
    "poly.9": 0.48,             # poly resistor spacing to other poly and diffusion
    # deep n-well
    "dnwell.3": 6.3,            # deep nwell spacing (Magic numbering)
    "nwell.5a": 0.4,            # nwell past the deep nwell edge, outside
    "nwell.5b": 1.03,           # nwell past the deep nwell edge, inside (nwell.6 in KLayout)
    "nwell.7": 4.5,             # deep nwell spacing to unrelated nwell
    "LU.2.1": 15.0,             # n-diffusion to p-tap distance in deep nwell, at most (Magic)
}

# licon on poly keeps this distance from diffusion of either type
POLY_CONTACT_TO_DIFF = {"n": "licon.14", "p": "licon.9"}

# model limits of the 1.8 V devices (kit model bins, um)
DEVICES = {
    "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "min_w": 0.42, "max_w": 100.0, "min_l": 0.15, "max_l": 100.0},
    "nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "min_w": 0.42, "max_w": 100.0, "min_l": 0.15,
                      "max_l": 20.0, "implant": "lvtn"},
    "pfet_01v8": {"model": "sky130_fd_pr__pfet_01v8", "min_w": 0.42, "max_w": 100.0, "min_l": 0.15, "max_l": 100.0},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "min_w": 0.42, "max_w": 100.0, "min_l": 0.35,
                      "max_l": 20.0, "implant": "lvtn"},
}


@dataclass(frozen=True)
class Technology:
    kit: str
    root: Path
    dbu: float = 0.001
    rules: dict = field(default_factory=lambda: dict(RULES))

    def nm(self, value_um):
        """Length in um to database units, snapped to the 5 nm grid."""
        grid = round(self.rules["grid"] / self.dbu)
        return int(round(value_um / self.dbu / grid)) * grid

    def rule(self, name):
        return self.nm(self.rules[name])

    def layer(self, name):
        return LAYERS[name]


def technology(kit="sky130A", pdk_root=None):
    """The technology of one kit installed under PDK_ROOT; any other name is refused."""
    if kit not in KITS:
        raise ValueError(f"kit: {kit!r} is not supported, allowed: {', '.join(KITS)}")
    folder = pdk_root or os.environ.get("PDK_ROOT")
    if not folder:
        raise ValueError("PDK_ROOT is not set: it must name the folder that holds the sky130A kit")
    root = Path(folder) / kit
    if not (root / "libs.tech").is_dir():
        raise ValueError(f"PDK_ROOT: {kit!r} is not installed under {folder}")
    return Technology(kit=kit, root=root)


def model_library(kit="sky130A", pdk_root=None):
    """The kit's combined ngspice model library."""
    return technology(kit, pdk_root).root / "libs.tech" / "combined" / "sky130.lib.spice"
