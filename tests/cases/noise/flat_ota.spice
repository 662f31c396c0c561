* miller_ota in the style of a flat extraction with "rc", written by hand
.subckt miller_ota vdd vss inp inn out
X0 diode inn tail tail sky130_fd_pr__pfet_01v8 ad=1.344 pd=9.85 as=0.672 ps=4.925 w=4.635 l=1
X1 tail__1 inp first tail sky130_fd_pr__pfet_01v8 ad=0.672 pd=4.925 as=1.344 ps=9.85 w=4.635 l=1
X2 diode diode vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.34 as=0.4 ps=3.34 w=1.38 l=2
X3 vss diode first vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3.34 as=0.4 ps=3.34 w=1.38 l=2
X4 out first vss vss sky130_fd_pr__nfet_01v8 ad=1.29 pd=9.48 as=1.29 ps=9.48 w=4.45 l=0.25
X5 first__1 plate vss sky130_fd_pr__res_xhigh_po_1p41 l=1.135
X6 vss vss__1 vss sky130_fd_pr__res_xhigh_po_1p41 l=1.135
X7 tail tail tail tail sky130_fd_pr__pfet_01v8 ad=1.344 pd=9.85 as=0 ps=0 w=4.635 l=1
X8 plate out sky130_fd_pr__cap_mim_m3_1 w=11.845 l=11.845
X9 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=2
X10 vbp vdd vbp vdd sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0 ps=0 w=0.42 l=1
X11 vbp vbp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=2
Rw0 first first__1 12.51
Rw1 vss vss__1 0.83
Rw2 tail tail__1 3.07
C0 first vss 1.21e-15
C1 plate vss 3.4e-14
C2 out vss 2.6e-15
.ends miller_ota
