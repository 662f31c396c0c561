* Bias cell without M5 and M7, as before the mirror family moved into it
.subckt ota_bias vdd vss vbp
XMIRROR vbp gate vdd cm_mirror_pfetlvt_w1_l1_r1x1_d1
.ends ota_bias
