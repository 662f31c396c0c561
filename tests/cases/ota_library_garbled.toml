include = "signoff/miller_ota.limits.toml"

[library]
cells = [
    "cm_pair_pfet_w5_l1_f4x2_d1",
    "cm_mirror_nfetlvt_w2_l2_r1x1_d1",
    # second stage and bias
    "cm_fet_nfet_w4_l0p25_f10_d1", "cm_mirror_pfetlvt_w2_l2_r1x1x9x18_d1",
    "cm_mimcap_u11_2x2_g4",
    "cm_res_xhpo_w1p41_l1p5_s2",
    "cm_res_xhpo_w1p41_l4p375_s4",

layout = "build/mag/{cell}.mag"

[[cell]]
name = "cm_fet_nfet_w9_l9_f2_d1"
