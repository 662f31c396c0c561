mirror_pfet: current ratios of the 1:6:25 pfet_01v8_lvt mirror at equal drain voltages

.param iref=2u

XMIRROR ref out1 out2 vdd cm_mirror_pfetlvt_w1_l1_r1x6x25_d1

* SUPPLY AND REFERENCE
VSUPPLY vdd 0 {vdd}
VMETER_REF ref ref_sink 0
IREF ref_sink 0 {iref}

* OUTPUTS HELD AT THE REFERENCE VOLTAGE
EHOLD1 out1_hold 0 ref 0 1
VMETER_OUT1 out1 out1_hold 0
EHOLD2 out2_hold 0 ref 0 1
VMETER_OUT2 out2 out2_hold 0

.control
op
let out1_ratio = i(vmeter_out1) / i(vmeter_ref)
let out2_ratio = i(vmeter_out2) / i(vmeter_ref)
let ratio6_err_pct = abs(out1_ratio / 6 - 1) * 100
let ratio25_err_pct = abs(out2_ratio / 25 - 1) * 100
let vref_v = v(ref)
print out1_ratio out2_ratio ratio6_err_pct ratio25_err_pct vref_v
.endc

.end
