* run at tt, 1.8 V, 27 C
.include cells.spice
.param cl = 2e-12
.subckt miller_ota_core d g s
XCOPY d g s s sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 m=4
.ends miller_ota_core
XDUT vdd 0 in out out miller_ota
VDD vdd 0 {vdd}
CL out 0 {cl}
.control
shell tclsh noise_circuit.tcl run.sp cells.spice miller_ota.spice noise_circuit.sp -group pair xpair -group load xload
source noise_circuit.sp
.endc
.param vdd=1.8
.end
