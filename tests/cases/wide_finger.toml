# Wide and large nfets outside the gallery, extracted for tests/test_wide_finger.py
include = "signoff/primitives.limits.toml"
name = "wide_finger"

[library]
cells = ["nfet_01v8_w5_l0p15_f8_d2_gt_trow", "nfet_01v8_w1_l0p15_f60_d2_gt_trow_r4",
         "nfet_01v8_w5_l0p15_f8_d2_gt_trow_c33_sw", "nfet_01v8_w10_l0p15_f8_d2_gt_trow_c33_sw",
         "nfet_01v8_w20_l0p18_f8_d2_gt_trow_c33_sw", "nfet_01v8_lvt_w4_l0p15_f1_d0_gt_trow_c33_sw",
         "nfet_01v8_lvt_w20_l0p5_f2_d1_gt_trow"]
layout = "build/cases/gds/{cell}.gds"
schematic = "build/cases/spice/{cell}.spice"
parasitics = "rc"
