res_tc: core current of the bias cell, its R voltage and the resistance of its array, in the running state

.include $ROOT/build/bench/ota_bias.spice

XDUT vdd 0 vbp tail out ota_bias
XLOAD tail out ota_bias_load
VSUPPLY vdd 0 {vdd}

* CORE CURRENT
XCOPY copy vbp vdd ota_bias_copy
VMETER copy copy_hold 0
EHOLD copy_hold 0 vbp 0 1

* RESISTANCE
* A copy of the array at 2 uA, its low end near VEB
XRCOPY rtop rbottom 0 ota_bias_rcopy
IRCOPY 0 rtop 2u
VRBOTTOM rbottom 0 0.6

BUT ut_ln8 0 V=8.617333e-5*(temper+273.15)*ln(8)

.control
op
let i_core_ua = i(vmeter) * 1e6
let r_kohm = (v(rtop) - v(rbottom)) / 2e-6 / 1e3
let vr_mv = (v(xdut.top) - v(xdut.e8)) * 1e3
let ut_ln8_mv = v(ut_ln8) * 1e3
print i_core_ua
print r_kohm
print vr_mv
print ut_ln8_mv
.endc

.end
