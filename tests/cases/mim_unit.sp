mim_unit: capacitance of one 11.03 um cap_mim_m3_1 unit at 1 MHz

XUNIT top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

VDRIVE top 0 dc 0 ac 1
VMETER_BOT bot 0 0

.control
ac lin 1 1meg 1meg
let c_unit_ff = imag(i(vmeter_bot)) / (2 * pi * real(frequency)) * 1e15
print c_unit_ff
.endc

.end
