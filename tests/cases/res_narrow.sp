res_narrow: resistance of the smallest res_xhigh_po array, one 0.35 um segment

XARRAY a b 0 cm_res_xhpo_w0p35_l0p35_s1

VDRIVE a 0 0.1
VMETER_B b 0 0

.control
op
let r_kohm = (v(a) - v(b)) / i(vmeter_b) / 1e3
print r_kohm
.endc

.end
