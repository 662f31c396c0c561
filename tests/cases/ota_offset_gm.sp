offset_gm: transconductance of one finger of the input pair and of the load mirror's diode in the follower, without mismatch

.include $ROOT/build/bench/miller_ota.spice

XDUT vdd 0 in out out miller_ota
VDD vdd 0 {vdd}
VIN in 0 {vcm}
CL out 0 {cl}

.control
* RESISTOR COEFFICIENT
setcs bench_root = "$ROOT"
source $ROOT/benches/resistor_tc.ctl

* FINGERS
* XB1 is the first finger of the pair on inp, XR1 the first diode finger of
* the load, by the generators' names. The test multiplies each by the finger
* count of its side in the cell's netlist.
op
let gm1_finger_us = @m.xdut.xpair.xb1.msky130_fd_pr__pfet_01v8[gm] * 1e6
let id1_finger_ua = abs(@m.xdut.xpair.xb1.msky130_fd_pr__pfet_01v8[id]) * 1e6
let gm3_finger_us = @m.xdut.xload.xr1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
let id3_finger_ua = abs(@m.xdut.xload.xr1.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
print gm1_finger_us
print id1_finger_ua
print gm3_finger_us
print id3_finger_ua
.endc

.end
