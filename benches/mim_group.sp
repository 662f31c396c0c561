mim_group: capacitance of group top1 of the 2x4 MiM array at 1 MHz

XARRAY top1 top2 bot cm_mimcap_u11p03_2x4_g4x4

* DRIVE INTO TOP1
VDRIVE top1 0 dc 0 ac 1

* PLATES HELD AT GROUND ON AMMETERS
VMETER_BOT bot 0 0
VMETER_TOP2 top2 0 0

* Each meter carries j 2 pi f C of its own plate with 1 V on top1; the
* drive also carries what top1 couples to the substrate.
.control
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let c_group_ff = imag(i(vmeter_bot)) / omega * 1e15
let c_coupling_ff = imag(i(vmeter_top2)) / omega * 1e15
let c_total_ff = -imag(i(vdrive)) / omega * 1e15
print c_group_ff c_coupling_ff c_total_ff
.endc

.end
