loopgain: phase margin and unity-gain frequency of the follower loop with CL, by double injection at the inverting input

.include $ROOT/build/bench/miller_ota.spice

* The res_xhigh_po body is an expression with a power, which the first
* Newton step of an operating point on the extracted OTA can overflow
* ("out of range for ^"). ngspice then converges by gmin stepping, but its
* error voids the run, so every operating point starts with gmin stepping.
.option noopiter

XDUT vdd 0 in minus out miller_ota
VDD vdd 0 {vdd}
VIN in 0 {vcm}
CL out 0 {cl}

* PROBE
* The loop is cut between out and the inverting input. VPROBE injects the
* voltage of the first run, IPROBE the current of the second; neither moves
* the DC point.
VPROBE minus out DC 0 AC 1
IPROBE 0 out DC 0 AC 0

.control
* RESISTOR COEFFICIENT
setcs bench_root = "$ROOT"
source $ROOT/benches/resistor_tc.ctl

* VOLTAGE INJECTION
ac dec 20 1k 1g
let tv = -v(out) / v(minus)

* CURRENT INJECTION
* Currents leave the cut node into the output side and into the input side.
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 1g
let into_input = -i(vprobe)
let into_output = 1 - into_input
let ti = into_output / into_input

* Middlebrook: 1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg when loop_db=0 fall=1
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_at_ugf
print ugf_mhz
print pm_deg
.endc

.end
