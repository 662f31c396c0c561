startup: core current after supply ramps of 1 us and 1 ms and after a held-off core is released, against the running state

.option method=gear
.include $ROOT/build/bench/ota_bias.spice

XDUT vdd 0 vbp tail out ota_bias

* LOAD
* The drains of M5 and M7 where the OTA holds them
XLOAD tail out ota_bias_load

* SUPPLY
VSUPPLY vdd 0 DC {vdd} PWL(0 0 1u {vdd})

* CORE CURRENT
* One unit of the mirror with its drain held at vbp carries the diode's current.
XCOPY copy vbp vdd ota_bias_copy
VMETER copy copy_hold 0
EHOLD copy_hold 0 vbp 0 1

* R AND UT
* A copy of the core's resistor array at a known current, its low end near VEB
XRCOPY rtop rbottom 0 ota_bias_rcopy
IRCOPY 0 rtop 2u
VRBOTTOM rbottom 0 0.6
BUT ut_ln8 0 V=8.617333e-5*(temper+273.15)*ln(8)

* HOLD
* Closed only in the held case: vbp at the supply and the nfet gate line at vss.
VHOLD hold 0 DC 0 PWL(0 0 1 0)
SVBP vbp vdd hold 0 hold_switch
SGATE xdut.gate 0 hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13

.control
* RESISTOR COEFFICIENT
setcs bench_root = "$ROOT"
source $ROOT/benches/resistor_tc.ctl

* RUNNING STATE
op
let i_run = i(vmeter)
let supply = v(vdd)
let r_ohm = (v(rtop) - v(rbottom)) / 2e-6
let i_run_ua = i_run * 1e6
let ptat_ratio = i_run * r_ohm / v(ut_ln8)
print i_run_ua
print ptat_ratio

* RAMP IN 1 US
* Judged from 2 us after the ramp to the end of the run; the settling time is
* the last time the current is more than 5 % off the running state.
tran 5n 4u
let band = abs(i(vmeter) / op1.i_run - 1)
let err_1us_pct = 100 * vecmax(band * (time ge 3e-6))
let t_1us_us = 1e6 * vecmax(time * (band gt 0.05))
print err_1us_pct
print t_1us_us

* RAMP IN 1 MS
setplot op1
alter vsupply pwl = [ 0 0 1e-3 $&supply ]
tran 50n 1.003e-3
let band = abs(i(vmeter) / op1.i_run - 1)
let err_1ms_pct = 100 * vecmax(band * (time ge 1.002e-3))
let t_1ms_us = 1e6 * vecmax(time * (band gt 0.05))
print err_1ms_pct
print t_1ms_us

* HELD OFF, RELEASED AT 2 US
setplot op1
alter vsupply pwl = [ 0 $&supply 1 $&supply ]
alter vhold pwl = [ 0 1 2e-6 1 2.01e-6 0 ]
tran 5n 5e-6
let band = abs(i(vmeter) / op1.i_run - 1)
let err_held_pct = 100 * vecmax(band * (time ge 4e-6))
let t_held_us = 1e6 * (vecmax(time * (band gt 0.05)) - 2e-6)
print err_held_pct
print t_held_us
.endc

.end
