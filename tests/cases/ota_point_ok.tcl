# Design point of a made-up OTA for the block netlist of miller_ota
namespace eval miller_ota::point {
    variable pair           {-device pfet_01v8 -w 5 -l 1 -fingers 4}
    variable load           {-device nfet_01v8_lvt -w 2 -l 2 -ratio {1 1}}
    variable second         {-device nfet_01v8 -w 4 -l 0.25 -fingers 10}
    variable bias_mirror    {-device pfet_01v8_lvt -w 2 -l 2 -ratio {1 1 9 18}}
    variable cc             {-unit 11 -rows 2 -columns 2 -groups 4}
    variable rz             {-width 1.41 -length 1.5 -segments 2}
    variable bias_resistor  {-width 1.41 -length 4.375 -segments 4}
    variable tail_units 9
    variable second_units 18
    variable cc_bottom output
    variable cells {pair cm_pair_pfet_w5_l1_f4x2_d1 load cm_mirror_nfetlvt_w2_l2_r1x1_d1 second cm_fet_nfet_w4_l0p25_f10_d1 bias_mirror cm_mirror_pfetlvt_w2_l2_r1x1x9x18_d1 cc cm_mimcap_u11_2x2_g4 rz cm_res_xhpo_w1p41_l1p5_s2 bias_resistor cm_res_xhpo_w1p41_l4p375_s4}
}
