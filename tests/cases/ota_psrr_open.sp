psrr_open: open-loop differential and supply gains at 10 kHz, in the open-loop setup of the ac bench

.include $ROOT/build/bench/miller_ota.spice

XDUT vdd 0 in minus out miller_ota
VDD vdd 0 DC {vdd} AC 0
VIN in 0 DC {vcm} AC 1
CL out 0 {cl}

* DC FEEDBACK
* As in the ac bench, minus follows out at DC only.
LFEEDBACK out minus 1e12
CGROUND minus 0 1e12

.control
* RESISTOR COEFFICIENT
setcs bench_root = "$ROOT"
source $ROOT/benches/resistor_tc.ctl

* DIFFERENTIAL GAIN
ac dec 10 1k 100k
let differential_db = db(v(out) / (v(in) - v(minus)))
meas ac adm_10k_db find differential_db at=10k
print adm_10k_db

* SUPPLY GAIN
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 1k 100k
let supply_db = db(v(out) / v(vdd))
meas ac avdd_10k_db find supply_db at=10k

print avdd_10k_db
.endc

.end
