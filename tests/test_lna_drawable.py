"""Every MOS device of the LNA schematic is one that the MOS generator draws."""

import pytest

from design.lna import fingers

NETLIST = """.subckt lna A B VDD VSS
X{name} A B VSS {body} sky130_fd_pr__{model} w={w} l={l}
.ends lna
"""


def netlist(model, w, l):
    body = "VDD" if model.startswith("pfet") else "VSS"
    return NETLIST.format(name="m1_0", model=model, w=w, l=l, body=body)


def test_the_built_schematic_holds_only_drawable_devices(root):
    refused = fingers.undrawable((root / "build" / "spice" / "lna.spice").read_text())
    assert not refused, "\n".join(f"{path} {model}: {reason}" for path, model, reason in refused)


@pytest.mark.parametrize("model, w, l, drawn", [
    ("nfet_01v8", 0.42, 0.15, True),
    ("nfet_01v8", 0.41, 0.15, False),
    ("nfet_01v8", 0.42, 0.145, False),
    ("pfet_01v8_lvt", 4, 0.35, True),
    ("pfet_01v8_lvt", 4, 0.34, False),
    ("pfet_01v8_lvt", 4, 20.05, False),
    ("nfet_01v8_lvt", 4, 0.15, True),
    ("nfet_01v8_lvt", 4, 0.145, False),
    ("pfet_01v8_hvt", 1, 0.15, False),
    ("nfet_01v8", 1.0025, 1, False),
])
def test_each_limit_of_the_generator(model, w, l, drawn):
    refused = fingers.undrawable(netlist(model, w, l))
    assert (not refused) == drawn, refused


def test_a_refused_device_deep_in_the_hierarchy_is_named():
    text = (".subckt inner A VSS\nXstart0 A A VSS VSS sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15\n.ends inner\n"
            ".subckt lna A VSS\nXreference A VSS inner\n.ends lna\n")
    assert [path for path, _model, _reason in fingers.undrawable(text)] == ["xreference.xstart0"]
