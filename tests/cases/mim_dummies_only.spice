* A MiM array whose units all sit between bot and bot, so it has no capacitor to read
.subckt cm_mimcap_u11p845_2x2_g4 top1 bot
XD1 bot bot sky130_fd_pr__cap_mim_m3_1 w=11.845 l=11.845
XD2 bot bot sky130_fd_pr__cap_mim_m3_1 w=11.845 l=11.845
.ends cm_mimcap_u11p845_2x2_g4
