* ota_note case: a flat netlist in the style of Magic's extraction with wire resistance
.subckt miller_ota vdd vss inp inn out
X0 out first vss vss sky130_fd_pr__nfet_01v8 w=4.45 l=0.25
Rw0 first first__label2xn4 12.5
Rw1 out out__label7xt3 3.2
Cw0 first vss 2.5e-15
Cw1 first__label2xn4 vss 1.5f
Cw2 first__label2xn4 diode 1e-15
Cw3 out__label7xt3 plate 10e-15
Cw4 out vss 4e-15
Cw5 first first__label2xn4 7e-15
Cw6 out vbp__label8xt1 0.5e-15
.ends miller_ota
