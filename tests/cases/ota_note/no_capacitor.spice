* ota_note case: no capacitor
.subckt miller_ota vdd vss inp inn out
X0 out first vss vss sky130_fd_pr__nfet_01v8 w=4.45 l=0.25
.ends miller_ota
