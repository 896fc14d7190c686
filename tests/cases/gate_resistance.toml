# One 10/0.15 um nfet finger gated at both ends (straps "wide") and at one end (the rail
# drawing), and eight fingers of each drawing, extracted for tests/test_gate_resistance.py
include = "signoff/primitives.limits.toml"
name = "gate_resistance"

[library]
cells = ["nfet_01v8_w10_l0p15_f1_d0_gt_trow_c22_sw", "nfet_01v8_w10_l0p15_f1_d0_gt_trow_c22",
         "nfet_01v8_w3_l0p15_f8_d2_gt_trow_c22_sw", "nfet_01v8_w1_l0p15_f8_d2_gt_trow"]
layout = "build/cases/gds/{cell}.gds"
schematic = "build/cases/spice/{cell}.spice"
parasitics = "rc"
