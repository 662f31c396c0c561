res_segment: resistance of one 1.41 um res_xhigh_po segment of the 27 kOhm array

XSEGMENT a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=4.535

* The array's 0.1 V shared by its four segments
VDRIVE a 0 0.025
VMETER_B b 0 0

.control
op
let r_kohm = (v(a) - v(b)) / i(vmeter_b) / 1e3
print r_kohm
.endc

.end
