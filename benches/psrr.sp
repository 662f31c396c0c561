psrr: supply rejection of the unity-gain follower, AC on vdd with the input held at the common-mode level

.include $ROOT/build/bench/miller_ota.spice

* The res_xhigh_po body is an expression with a power, which the first
* Newton step of an operating point on the extracted OTA can overflow
* ("out of range for ^"). ngspice then converges by gmin stepping, but its
* error voids the run, so every operating point starts with gmin stepping.
.option noopiter

XDUT vdd 0 in out out miller_ota
VDD vdd 0 DC {vdd} AC 1
VIN in 0 DC {vcm} AC 0
CL out 0 {cl}

.control
* RESISTOR COEFFICIENT
setcs bench_root = "$ROOT"
source $ROOT/benches/resistor_tc.ctl

ac dec 20 1 100meg
let rejection_db = -db(v(out) / v(vdd))
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_dc_db find rejection_db at=1
meas ac psrr_1meg_db find rejection_db at=1meg
print psrr_10k_db
print psrr_dc_db
print psrr_1meg_db
.endc

.end
