res_array: resistance of the 27 kOhm four-segment res_xhigh_po array

.param vab=0.1

XARRAY a b 0 cm_res_xhpo_w1p41_l4p375_s4

VDRIVE a 0 {vab}
VMETER_B b 0 0

.control
* RESISTOR COEFFICIENT
setcs bench_root = "$ROOT"
source $ROOT/benches/resistor_tc.ctl

op
let r_kohm = (v(a) - v(b)) / i(vmeter_b) / 1e3
print r_kohm
.endc

.end
