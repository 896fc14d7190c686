# Cells of the gate-resistance table, drawn into build/cases/ by doc/gate_resistance.py, which
# checks that this list holds its cells in its order
include = "signoff/primitives.limits.toml"
name = "gate_resistance_table"

[library]
cells = [
    "nfet_01v8_w3_l0p15_f8_d2_gt_trow_c33_sw",
    "nfet_01v8_w3_l0p15_f64_d2_gt_trow_c33_sw",
    "nfet_01v8_w5_l0p15_f8_d2_gt_trow_c33_sw",
    "nfet_01v8_w5_l0p15_f64_d2_gt_trow_c33_sw",
    "nfet_01v8_w10_l0p15_f8_d2_gt_trow_c33_sw",
    "nfet_01v8_w10_l0p15_f64_d2_gt_trow_c33_sw",
    "nfet_01v8_w1_l0p15_f8_d2_gt_trow",
    "nfet_01v8_w1_l0p15_f64_d2_gt_trow",
    "nfet_01v8_w1_l0p15_f16_d2_gt_trow_r4",
    "nfet_01v8_w3_l0p15_f8_d2_gt_trow",
    "nfet_01v8_w3_l0p15_f64_d2_gt_trow",
    "nfet_01v8_w3_l0p15_f16_d2_gt_trow_r4",
    "nfet_01v8_w3_l0p15_f8_d2_gt_trow_c33_gc2_sw",
    "nfet_01v8_w3_l0p15_f64_d2_gt_trow_c33_gc2_sw",
    "nfet_01v8_w5_l0p15_f8_d2_gt_trow_c33_gc2_sw",
    "nfet_01v8_w5_l0p15_f64_d2_gt_trow_c33_gc2_sw",
    "nfet_01v8_w10_l0p15_f8_d2_gt_trow_c33_gc2_sw",
    "nfet_01v8_w10_l0p15_f64_d2_gt_trow_c33_gc2_sw",
    "nfet_01v8_w1_l0p15_f8_d2_gt_trow_gc2",
    "nfet_01v8_w1_l0p15_f64_d2_gt_trow_gc2",
    "nfet_01v8_w1_l0p15_f16_d2_gt_trow_r4_gc2",
    "nfet_01v8_w3_l0p15_f8_d2_gt_trow_gc2",
    "nfet_01v8_w3_l0p15_f64_d2_gt_trow_gc2",
    "nfet_01v8_w3_l0p15_f16_d2_gt_trow_r4_gc2",
    "nfet_01v8_w3_l0p15_f8_d2_gt_trow_c33_gc3_sw",
    "nfet_01v8_w3_l0p15_f64_d2_gt_trow_c33_gc3_sw",
    "nfet_01v8_w5_l0p15_f8_d2_gt_trow_c33_gc3_sw",
    "nfet_01v8_w5_l0p15_f64_d2_gt_trow_c33_gc3_sw",
    "nfet_01v8_w10_l0p15_f8_d2_gt_trow_c33_gc3_sw",
    "nfet_01v8_w10_l0p15_f64_d2_gt_trow_c33_gc3_sw",
    "nfet_01v8_w1_l0p15_f8_d2_gt_trow_gc3",
    "nfet_01v8_w1_l0p15_f64_d2_gt_trow_gc3",
    "nfet_01v8_w1_l0p15_f16_d2_gt_trow_r4_gc3",
    "nfet_01v8_w3_l0p15_f8_d2_gt_trow_gc3",
    "nfet_01v8_w3_l0p15_f64_d2_gt_trow_gc3",
    "nfet_01v8_w3_l0p15_f16_d2_gt_trow_r4_gc3",
    "nfet_01v8_w3_l0p15_f8_d2_gt_trow_c33_gc4_sw",
    "nfet_01v8_w3_l0p15_f64_d2_gt_trow_c33_gc4_sw",
    "nfet_01v8_w5_l0p15_f8_d2_gt_trow_c33_gc4_sw",
    "nfet_01v8_w5_l0p15_f64_d2_gt_trow_c33_gc4_sw",
    "nfet_01v8_w10_l0p15_f8_d2_gt_trow_c33_gc4_sw",
    "nfet_01v8_w10_l0p15_f64_d2_gt_trow_c33_gc4_sw",
    "nfet_01v8_w1_l0p15_f8_d2_gt_trow_gc4",
    "nfet_01v8_w1_l0p15_f64_d2_gt_trow_gc4",
    "nfet_01v8_w1_l0p15_f16_d2_gt_trow_r4_gc4",
    "nfet_01v8_w3_l0p15_f8_d2_gt_trow_gc4",
    "nfet_01v8_w3_l0p15_f64_d2_gt_trow_gc4",
    "nfet_01v8_w3_l0p15_f16_d2_gt_trow_r4_gc4",
    "nfet_01v8_w1_l0p15_f32_d2_gt_trow_r2",
    "nfet_01v8_w1_l0p15_f8_d2_gt_trow_r8",
    "nfet_01v8_w1_l0p15_f60_d2_gt_trow_r4",
    "pfet_01v8_lvt_w3_l0p35_f8_d2_gt_trow_c33_sw",
    "pfet_01v8_lvt_w3_l0p35_f64_d2_gt_trow_c33_sw",
    "pfet_01v8_lvt_w10_l0p35_f8_d2_gt_trow_c33_sw",
    "pfet_01v8_lvt_w10_l0p35_f64_d2_gt_trow_c33_sw",
    "pfet_01v8_lvt_w1_l0p35_f16_d2_gt_trow_r4",
    "nfet_01v8_w1_l0p15_f32_d2_gt_trow_r2_gc4",
    "nfet_01v8_w1_l0p15_f8_d2_gt_trow_r8_gc4",
    "nfet_01v8_w1_l0p15_f60_d2_gt_trow_r4_gc4",
    "pfet_01v8_lvt_w3_l0p35_f8_d2_gt_trow_c33_gc4_sw",
    "pfet_01v8_lvt_w3_l0p35_f64_d2_gt_trow_c33_gc4_sw",
    "pfet_01v8_lvt_w10_l0p35_f8_d2_gt_trow_c33_gc4_sw",
    "pfet_01v8_lvt_w10_l0p35_f64_d2_gt_trow_c33_gc4_sw",
    "pfet_01v8_lvt_w1_l0p35_f16_d2_gt_trow_r4_gc4",
]
layout = "build/cases/gds/{cell}.gds"
schematic = "build/cases/spice/{cell}.spice"
parasitics = "rc"
