body_noise: thermal noise of one res_xhigh_po segment with its noise resistor, against 4kTR of its DC resistance

XSEGMENT a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4.15
IDRIVE 0 a DC 1e-6 AC 1
RNOISE_xsegment_x0 xsegment.x0.t1 xsegment.x0.t2 1e9
RCANCEL_xsegment_x0 xsegment.x0.t1 xsegment.x0.t2 -1e9 noisy=0
ITEST_xsegment_x0 xsegment.x0.t1 xsegment.x0.t2 0

.control
setcs bench_root = "$ROOT"
source $ROOT/benches/resistor_tc.ctl
source $ROOT/benches/resistor_noise.ctl

op
let r_ohm = v(a) / 1e-6
print r_ohm
noise v(a) idrive dec 1 1k 10k 1
setplot previous
let vn_nv = onoise_spectrum[0] * 1e9
let vn_heads_nv = sqrt(onoise_spectrum[0]^2 - onoise_rnoise_xsegment_x0[0]^2) * 1e9
print vn_nv vn_heads_nv
.endc

.end
