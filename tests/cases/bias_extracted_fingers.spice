* Fingers of a made-up extracted ota_bias, drain and source as Magic orders them
.subckt ota_bias vdd vss vbp tail out
X0 top vss top vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2
X1 top gate vbp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2
X2 vbp gate top vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
X4 vdd vbp gate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
X5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
.ends ota_bias
.subckt other a b
X9 gate vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
.ends other
