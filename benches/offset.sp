offset: input offset of the unity-gain follower at the common-mode level, one mismatch sample a run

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

.control
* RESISTOR COEFFICIENT
setcs bench_root = "$ROOT"
source $ROOT/benches/resistor_tc.ctl

op
let vos_mv = (v(out) - v(in)) * 1e3
print vos_mv
.endc

.end
