* the generator's cm_pair_pfet_w4p635_l1_f6x2_d1 with finger XB5 widened to 4.7 um
.subckt cm_pair_pfet_w4p635_l1_f6x2_d1 da db ga gb s
XD1 s s s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XA1 da ga s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XA2 da ga s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XB1 db gb s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XB2 db gb s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XB3 db gb s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XB4 db gb s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XA3 da ga s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XA4 da ga s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XA5 da ga s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XA6 da ga s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XB5 db gb s s sky130_fd_pr__pfet_01v8 w=4.7 l=1 nf=1
XB6 db gb s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XD2 s s s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XD3 s s s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XB7 db gb s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XB8 db gb s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XA7 da ga s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XA8 da ga s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XA9 da ga s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XA10 da ga s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XB9 db gb s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XB10 db gb s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XB11 db gb s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XB12 db gb s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XA11 da ga s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XA12 da ga s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XD4 s s s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
.ends cm_pair_pfet_w4p635_l1_f6x2_d1
