noise: input-referred noise density of the unity-gain follower at the common-mode level, with the parts of the input pair, the load mirror, the resistor bodies and the rest

.include $ROOT/build/bench/miller_ota.spice
.include $ROOT/build/bench/miller_ota_noise.spice

XDUT vdd 0 in out out miller_ota
VDD vdd 0 {vdd}
VIN in 0 DC {vcm} AC 1
CL out 0 {cl}

.control
* RESISTOR COEFFICIENT
setcs bench_root = "$ROOT"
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
shell tclsh $bench_root/benches/noise_split.tcl noise_parts.raw noise_split.ctl -at 1k 1e3 -at 100k 1e5 -group pair xdut.xpair. -group load xdut.xload. -group bodies rnoise_
source noise_split.ctl
.endc

.end
