ac: open-loop gain and unity-gain frequency with CL, the DC point set by the follower through a path that opens above 1 mHz

.include $ROOT/build/bench/miller_ota.spice

* The res_xhigh_po body is an expression with a power, which the first
* Newton step of an operating point on the extracted OTA can overflow
* ("out of range for ^"). ngspice then converges by gmin stepping, but its
* error voids the run, so every operating point starts with gmin stepping.
.option noopiter

XDUT vdd 0 in minus out miller_ota
VDD vdd 0 {vdd}
VIN in 0 DC {vcm} AC 1
CL out 0 {cl}

* DC FEEDBACK
* LC resonates near 1.6e-13 Hz, so at 1 mHz the returned fraction is about
* 2.5e-20 and the loop is open, while at DC minus is tied to out.
LFEEDBACK out minus 1e12
CGROUND minus 0 1e12

.control
* RESISTOR COEFFICIENT
setcs bench_root = "$ROOT"
source $ROOT/benches/resistor_tc.ctl

ac dec 20 1m 1g
let open = v(out) / (v(in) - v(minus))
let open_db = db(open)
let open_deg = cph(open) * 180 / pi
meas ac gain_db find open_db at=1m
meas ac gbw when open_db=0 fall=1
meas ac phase_at_gbw find open_deg when open_db=0 fall=1
let gbw_mhz = gbw / 1e6
let pm_open_deg = 180 + phase_at_gbw
print gain_db
print gbw_mhz
print pm_open_deg
.endc

.end
