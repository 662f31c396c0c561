* Bias cell with M5 and M7 in its mirror, for the block netlist of a made-up OTA
.subckt ota_bias vdd vss vbp tail out
XMIRROR vbp gate tail out vdd cm_mirror_pfetlvt_w2_l2_r1x1x9x18_d1
.ends ota_bias
