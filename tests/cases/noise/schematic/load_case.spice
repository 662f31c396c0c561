* load of the hand-written miller_ota
.subckt load_case ref out1 s b
XR1 ref ref s b sky130_fd_pr__nfet_01v8_lvt w=1.38 l=2 nf=1
XO1 out1 ref s b sky130_fd_pr__nfet_01v8_lvt w=1.38 l=2 nf=1
.ends load_case
