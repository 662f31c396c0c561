offset: input offset of the unity-gain follower at the common-mode level, one mismatch sample a run

.include $ROOT/build/bench/miller_ota.spice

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
