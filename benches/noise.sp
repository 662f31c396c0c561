noise: input-referred noise density of the unity-gain follower at the common-mode level, with the parts of the input pair, the load mirror, the resistor bodies and the rest

.include $ROOT/build/bench/miller_ota.spice

* The res_xhigh_po body is an expression with a power, which the first
* Newton step of an operating point on the extracted OTA can overflow
* ("out of range for ^"). ngspice then converges by gmin stepping, but its
* error voids the run, so every operating point starts with gmin stepping.
.option noopiter

XDUT vdd 0 in out out miller_ota
VDD vdd 0 {vdd}
VIN in 0 DC {vcm} AC 1
CL out 0 {cl}

.control
setcs bench_root = "$ROOT"

* NOISE CIRCUIT
* The bodies and the devices of the pair and the load are found in the
* run's netlist, the schematic or the flat extracted one, and the run's own
* deck is loaded again with a noise resistor on each body.
shell tclsh $bench_root/benches/noise_circuit.tcl run.sp cells.spice $bench_root/build/spice/miller_ota.spice noise_circuit.sp -group pair xpair -group load xload
source noise_circuit.sp

* RESISTOR COEFFICIENT
source $ROOT/benches/resistor_tc.ctl

* RESISTOR NOISE
source $ROOT/benches/resistor_noise.ctl

* NOISE
* The follower's gain is one well below GBW, so the density referred to vin
* is the OTA's own. One point a decade lands on 1 kHz and 100 kHz exactly.
noise v(out) vin dec 1 1k 100k 1
* the densities, the plot before the integrated one
setplot previous
set filetype = ascii
write noise_parts.raw
shell tclsh $bench_root/benches/noise_split.tcl noise_parts.raw noise_split.ctl -at 1k 1e3 -at 100k 1e5 -groups noise_groups.txt -group bodies rnoise_
source noise_split.ctl
.endc

.end
