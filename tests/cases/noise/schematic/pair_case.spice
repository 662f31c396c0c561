* pair of the hand-written miller_ota, with one dummy
.subckt pair_case da db ga gb s
XD1 s s s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XA1 da ga s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
XB1 db gb s s sky130_fd_pr__pfet_01v8 w=4.635 l=1 nf=1
.ends pair_case
