op: supply current and offset without mismatch of the unity-gain follower at the common-mode level

.include $ROOT/build/bench/miller_ota.spice

* The res_xhigh_po body is an expression with a power, which the first
* Newton step of an operating point on the extracted OTA can overflow
* ("out of range for ^"). ngspice then converges by gmin stepping, but its
* error voids the run, so every operating point starts with gmin stepping.
.option noopiter

XDUT vdd 0 in out out miller_ota
VDD vdd 0 {vdd}
VIN in 0 {vcm}
CL out 0 {cl}

* BRANCH CURRENTS
* Copies of the bias mirror's branches on the OTA's gate line, each drain
* held at its own branch's voltage, fed apart from the OTA's supply
VBENCH bench 0 {vdd}
EGATE gate 0 xdut.vbp 0 1
XCORE core gate bench miller_ota_core
VMETER_CORE core core_hold 0
EHOLD_CORE core_hold 0 xdut.vbp 0 1
XTAIL tail gate bench miller_ota_tail
VMETER_TAIL tail tail_hold 0
EHOLD_TAIL tail_hold 0 xdut.tail 0 1
XSECOND second gate bench miller_ota_second
VMETER_SECOND second second_hold 0
EHOLD_SECOND second_hold 0 out 0 1

.control
* RESISTOR COEFFICIENT
setcs bench_root = "$ROOT"
source $ROOT/benches/resistor_tc.ctl

op
let idd_ua = -i(vdd) * 1e6
let vos_mv = (v(out) - v(in)) * 1e3
let i_core_ua = i(vmeter_core) * 1e6
let i_tail_ua = i(vmeter_tail) * 1e6
let i_second_ua = i(vmeter_second) * 1e6
let v_tail = v(xdut.tail)
let v_first = v(xdut.first)
print idd_ua
print vos_mv
print i_core_ua
print i_tail_ua
print i_second_ua
print v_tail
print v_first
.endc

.end
