* Resistor array of a made-up bias cell without its substrate port
.subckt cm_res_two_ports a b
XR1 a b sky130_fd_pr__res_xhigh_po_1p41 l=4.375
.ends cm_res_two_ports
