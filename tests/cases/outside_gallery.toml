# Parameter sets outside the gallery, as a new user would try them, for tests/test_outside_gallery.py
include = "signoff/primitives.limits.toml"
name = "outside_gallery"

[library]
cells = [
    "nfet_01v8_w0p93_l0p15_f1_d0_gt_trow_c22_sw",
    "pfet_01v8_w0p93_l0p15_f2_d1_gb_tring_c22_sw",
    "nfet_01v8_w20_l20_f3_d4_gt_trow_c44_sw",
    "pfet_01v8_lvt_w20_l0p35_f16_d1_gt_trow_c33_sw",
    "nfet_01v8_w16_l0p15_f2_d1_gb_tring_c32_sw",
    "pfet_01v8_w7p3_l0p5_f5_d2_gb_trow_c23_sw",
    "nfet_01v8_w1p5_l0p15_f64_d0_gt_trow_c22_sw",
    "pfet_01v8_lvt_w3p3_l0p6_f3_d1_gb_tring_c32_sw",
    "nfet_01v8_w14p6_l0p25_f4_d2_gt_trow_c22_sw",
    "nfet_01v8_w2p45_l0p15_f7_d3_gt_trow_c42_sw",
    "nfet_01v8_w13p9_l0p15_f3_d0_gb_tring",
    "pfet_01v8_lvt_w5_l1_f5_d3_gt_trow_c33",
    "pair_centroid_pfet_01v8_w3_l0p35_f4_d2_gt_trow_u2",
    "pair_quad_nfet_01v8_w1p2_l0p2_f2_d1_gt_trow_u2",
    "mirror_nfet_01v8_w1p5_l0p4_f2_d1_gt_trow_m1x3",
    "mirror_pfet_01v8_lvt_w2_l0p5_f2_d1_gt_trow_m1x2x2",
    "nfet_01v8_lvt_w4_l0p15_f1_d0_gt_trow",
    "nfet_01v8_lvt_w1_l0p25_f8_d1_gt_trow_r2",
    "nfet_01v8_lvt_w2_l0p15_f2_d1_gt_tnone_pocket",
    "nfet_01v8_lvt_w6_l0p15_f4_d1_gt_trow_c33_sw_gs",
    "mim_array_w7_l4_r3_c2_d1",
    "hipo_0p69_l5_s3_d0",
    "nfet_01v8_w2_l0p15_f2_d1_gt_trow_c22_sw_gn",
    "nfet_01v8_w0p42_l0p15_f1_d0_gt_trow_gn",
    "pfet_01v8_w4_l0p25_f2_d1_gt_trow_gs",
    "nfet_01v8_w4_l0p25_f4_d1_gt_tnone_pocket",
    "pfet_01v8_w5_l0p5_f2_d0_gt_trow_c22_sw_pocket",
    "pfet_01v8_lvt_w1_l0p35_f2_d1_gt_tring_pocket",
    "nfet_01v8_w0p42_l0p15_f1_d0_gt_trow_gs",
    "nfet_01v8_w1_l0p25_f16_d2_gt_trow_r4_gs",
    "nfet_01v8_w16_l0p18_f2_d1_gt_trow_c33_sw_gs",
    "pair_centroid_nfet_01v8_w1_l0p3_f2_d1_gt_trow_u2_gs",
    "nfet_01v8_w2_l0p15_f4_d1_gt_tnone_gs",
    "pfet_01v8_w0p42_l0p15_f1_d0_gt_trow_gn",
    "pfet_01v8_lvt_w3_l0p5_f6_d2_gb_trow_gn",
    "pfet_01v8_lvt_w20_l0p35_f4_d1_gt_trow_c33_sw_gn",
    "pfet_01v8_w15_l0p15_f2_d0_gt_trow_c22_sw_gn",
    "pfet_01v8_w1_l0p5_f4_d1_gt_trow_r4_gn",
    "pfet_01v8_w2_l0p25_f2_d1_gt_tring_gn",
    "mirror_pfet_01v8_w1p5_l0p5_f2_d1_gt_trow_m1x2_gn",
    "pfet_01v8_w2_l0p25_f2_d1_gt_tnone_gn",
]
layout = "build/outside/gds/{cell}.gds"
schematic = "build/outside/spice/{cell}.spice"
parasitics = "rc"
