ota_note case: a loop gain of 60 dB with one pole at 159.15 kHz

VIN in 0 AC 1
RLOOP in out 1k
CLOOP out 0 1n

.control
ac dec 20 1k 1g
let loop = v(out) * 1000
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
