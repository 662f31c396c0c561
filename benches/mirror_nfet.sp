mirror_nfet: current ratio of the 1:1 nfet_01v8 mirror at equal drain voltages

.param iref=10u

XMIRROR ref out1 0 0 cm_mirror_nfet_w2_l4_r1x1_d1

* SUPPLY AND REFERENCE
VSUPPLY vdd 0 {vdd}
IREF vdd ref_feed {iref}
VMETER_REF ref_feed ref 0

* OUTPUT HELD AT THE REFERENCE VOLTAGE
EHOLD out1_hold 0 ref 0 1
VMETER_OUT1 out1_hold out1 0

.control
op
let out1_ratio = i(vmeter_out1) / i(vmeter_ref)
let ratio_err_pct = abs(out1_ratio - 1) * 100
let vref_v = v(ref)
print out1_ratio ratio_err_pct vref_v
.endc

.end
