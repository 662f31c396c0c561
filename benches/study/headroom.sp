headroom: the drops of both core branches of the bias cell and the saturation voltages of their devices, in the running state

.include $ROOT/build/bench/ota_bias.spice

XDUT vdd 0 vbp tail out ota_bias
XLOAD tail out ota_bias_load
VSUPPLY vdd 0 {vdd}
BUT ut4 0 V=4*8.617333e-5*(temper+273.15)

.control
* RESISTOR COEFFICIENT
setcs bench_root = "$ROOT"
source $ROOT/benches/resistor_tc.ctl

op
let vsg_diode_v = v(vdd) - v(vbp)
let vds_a_v = v(vbp) - v(xdut.top)
let vr_v = v(xdut.top) - v(xdut.e8)
let veb8_v = v(xdut.e8)
let vsd_out_v = v(vdd) - v(xdut.gate)
let vgs_b_v = v(xdut.gate) - v(xdut.e1)
let veb1_v = v(xdut.e1)
let vdsat_a_v = @m.xdut.xpair.xa1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_out_v = abs(@m.xdut.xmirror.xo1_1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
* Saturation at the larger of the model's vdsat and 4 UT, where the
* weak-inversion drain factor 1 - exp(-VDS/UT) has reached 98 %.
let sat_a_v = (vdsat_a_v + v(ut4) + abs(vdsat_a_v - v(ut4))) / 2
let sat_out_v = (vdsat_out_v + v(ut4) + abs(vdsat_out_v - v(ut4))) / 2
let left_a_v = vds_a_v - sat_a_v
let left_b_v = vsd_out_v - sat_out_v
print vsg_diode_v
print vds_a_v
print vr_v
print veb8_v
print vsd_out_v
print vgs_b_v
print veb1_v
print vdsat_a_v
print vdsat_out_v
print sat_a_v
print sat_out_v
print left_a_v
print left_b_v
.endc

.end
