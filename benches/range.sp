range: input range of the unity-gain follower and output swing of an inverting amplifier of gain -1, from slow ramps

.include $ROOT/build/bench/miller_ota.spice

* The res_xhigh_po body is an expression with a power, which the first
* Newton step of an operating point on the extracted OTA can overflow
* ("out of range for ^"). ngspice then converges by gmin stepping, but its
* error voids the run, so every operating point starts with gmin stepping.
.option noopiter

VDD vdd 0 {vdd}

* FOLLOWER
XDUT vdd 0 in out out miller_ota
CL out 0 {cl}

* INVERTING AMPLIFIER
* Gain -1 about the common-mode level, so its output is 2 vcm - v(drive).
XINV vdd 0 ref minus inv_out miller_ota
VREF ref 0 {vcm}
RIN drive minus 100k
RFEEDBACK minus inv_out 100k
CINV inv_out 0 {cl}

* RAMPS
* Both inputs move at 0.2 V/ms for 10 ms and pass 0.35 V at 2.75 ms
* (follower) and at 7.75 ms (amplifier, whose output then ideally runs from
* 1.9 V to -0.1 V).
VIN in 0 PWL(0 -0.2 10m 1.8)
VDRIVE drive 0 PWL(0 -1.2 10m 0.8)

.control
* RESISTOR COEFFICIENT
setcs bench_root = "$ROOT"
source $ROOT/benches/resistor_tc.ctl

* The sweep is a transient because in the HSPICE compatibility mode of our
* ngspice a DC sweep solves every point from scratch, about 0.5 s each. At
* 0.2 V/ms the loop lags the input by a few uV, and each time step moves
* the input by at most 2 mV.
option reltol=1e-4

* KLU as in the tran bench, for the two extracted OTAs of this deck
option klu
tran 10u 10m 0 10u

* INPUT RANGE
* The span about 0.35 V where the follower's gain stays within 0.1 % of its
* gain there. Its error in mV is no measure near ground, where it scales with
* the output and stays small long after the gain has gone.
let follow = deriv(v(out)) / deriv(v(in))
meas tran follow_mid find follow at=2.75m
let follow_miss = abs(follow - follow_mid)
meas tran vin_low_v find v(in) when follow_miss=1m fall=last from=0 to=2.75m
meas tran vin_high_v find v(in) when follow_miss=1m rise=1 from=2.75m to=10m

* OUTPUT SWING
* The span about 0.35 V where the closed-loop gain stays within 1 % of -1
let gain = deriv(v(inv_out)) / deriv(v(drive))
meas tran gain_mid find gain at=7.75m
let gain_miss = abs(gain + 1)
meas tran vout_high_v find v(inv_out) when gain_miss=0.01 fall=last from=0 to=7.75m
meas tran vout_low_v find v(inv_out) when gain_miss=0.01 rise=1 from=7.75m to=10m
.endc

.end
