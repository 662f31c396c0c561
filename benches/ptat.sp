ptat: core and branch currents of the bias cell and the voltage across R against UT ln 8, in the running state

.include $ROOT/build/bench/ota_bias.spice

XDUT vdd_dut 0 vbp tail out ota_bias
VDUT vdd_dut 0 {vdd}
VBENCH vdd 0 {vdd}

* LOAD
* The drains of M5 and M7 where the OTA holds them
XLOAD tail out ota_bias_load

* BRANCH CURRENTS
* Units of the mirror with their drains held at the diode's and at the
* output's drain voltage carry the two branch currents.
XCOPYA copya vbp vdd ota_bias_copy
VMETERA copya copya_hold 0
EHOLDA copya_hold 0 vbp 0 1
XCOPYB copyb vbp vdd ota_bias_copy
VMETERB copyb copyb_hold 0
EHOLDB copyb_hold 0 xdut.gate 0 1

* R CURRENT
* A copy of the core's resistor array with the core's R voltage across it
XRCOPY rtop rbottom 0 ota_bias_rcopy
ERTOP rtop 0 xdut.top 0 1
VRMETER rbottom rbottom_hold 0
ERBOTTOM rbottom_hold 0 xdut.e8 0 1

BUT ut_ln8 0 V=8.617333e-5*(temper+273.15)*ln(8)

.control
* RESISTOR COEFFICIENT
setcs bench_root = "$ROOT"
source $ROOT/benches/resistor_tc.ctl

op
let i_core = i(vmetera)
let i_r = i(vrmeter)
let vr = v(xdut.top) - v(xdut.e8)
let i_core_ua = i_core * 1e6
let i_a_ua = i_core_ua
let i_b_ua = i(vmeterb) * 1e6
let i_r_ua = i_r * 1e6
let mirror_ratio = i(vmeterb) / i_core
let vr_mv = vr * 1e3
let ut_ln8_mv = v(ut_ln8) * 1e3
let vr_ratio = vr / v(ut_ln8)
let ptat_ratio = i_core * (vr / i_r) / v(ut_ln8)
let i_tail_ua = i(v.xload.vtail) * 1e6
let i_out_ua = i(v.xload.vout) * 1e6
let i_start_na = (-i(vdut) - i(vmeterb) - i_r - i(v.xload.vtail) - i(v.xload.vout)) * 1e9
let dveb_mv = (v(xdut.e1) - v(xdut.e8)) * 1e3
let vds_a_v = v(vbp) - v(xdut.top)
let vsd_b_v = v(vdd_dut) - v(xdut.gate)
print i_core_ua
print i_a_ua
print i_b_ua
print i_r_ua
print i_tail_ua
print i_out_ua
print mirror_ratio
print vr_mv
print ut_ln8_mv
print vr_ratio
print ptat_ratio
print i_start_na
print dveb_mv
print vds_a_v
print vsd_b_v
.endc

.end
