* One 10 um MiM unit between top1 and bot
XC1 top1 bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
