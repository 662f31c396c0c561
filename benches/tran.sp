tran: slew rate and settling to 0.1 % of the unity-gain follower, a 0.2 V step from 0.25 V to 0.45 V and back

.include $ROOT/build/bench/miller_ota.spice

* The res_xhigh_po body is an expression with a power, which the first
* Newton step of an operating point on the extracted OTA can overflow
* ("out of range for ^"). ngspice then converges by gmin stepping, but its
* error voids the run, so every operating point starts with gmin stepping.
.option noopiter

XDUT vdd 0 in out out miller_ota
VDD vdd 0 {vdd}
CL out 0 {cl}

* STEP
* Each edge takes 1 ns and has 1 us to settle.
VIN in 0 PWL(0 0.25 100n 0.25 101n 0.45 1.1u 0.45 1.101u 0.25 2.1u 0.25)

.control
* RESISTOR COEFFICIENT
setcs bench_root = "$ROOT"
source $ROOT/benches/resistor_tc.ctl

* The band is 0.2 mV on a 0.45 V output, so the time step is held well
* below the default tolerance.
option reltol=1e-4

* KLU solves the extracted OTA, with its 12,500 wire resistors, in about a
* quarter of the default solver's time here (50 s against 3 min a corner in
* sign-off), with the same figures to five digits at tt_27. It is set only
* for the transient because ngspice runs no .noise with it.
option klu
tran 0.1n 2.1u 0 0.5n
let window_ns = 1000
print window_ns

* EDGE LEVELS
* The final value of each edge is its output over the last 100 ns of its window.
meas tran rise_start find v(out) at=100n
meas tran rise_final avg v(out) from=1u to=1.1u
meas tran fall_start find v(out) at=1.1u
meas tran fall_final avg v(out) from=2u to=2.1u

* SLEW RATE
* During the input edge the output follows it through the pair's gate
* capacitance, and on the falling edge the second stage kicks for about 2 ns,
* both far faster than the slewing itself. The slope is therefore taken only
* while the output is between 20 % and 80 % of its step.
let slope = deriv(v(out))
let rise_part = (v(out) - rise_start) / (rise_final - rise_start)
let fall_part = (v(out) - fall_start) / (fall_final - fall_start)
let rise_slope = slope * (rise_part ge 0.2) * (rise_part le 0.8) * (time ge 100n) * (time le 1.1u)
let fall_slope = slope * (fall_part ge 0.2) * (fall_part le 0.8) * (time ge 1.1u)
meas tran rise_top max rise_slope from=100n to=1.1u
meas tran fall_top min fall_slope from=1.1u to=2.1u
let slew_rise_vus = rise_top / 1e6
let slew_fall_vus = -fall_top / 1e6
print slew_rise_vus
print slew_fall_vus

* SETTLING
* The last time the output enters the 0.2 mV band about its final value
let rise_miss = abs(v(out) - rise_final)
let fall_miss = abs(v(out) - fall_final)
meas tran rise_settled when rise_miss=0.2m fall=last from=100n to=1.1u
meas tran fall_settled when fall_miss=0.2m fall=last from=1.1u to=2.1u
let settle_rise_ns = (rise_settled - 100n) * 1e9
let settle_fall_ns = (fall_settled - 1.1u) * 1e9
print settle_rise_ns
print settle_fall_ns
.endc

.end
