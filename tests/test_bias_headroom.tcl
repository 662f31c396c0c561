source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches study headroom.tcl]
set cases [file join $root tests cases]
set netlist [file join $cases bias_extracted_fingers.spice]

# FINGERS OF THE EXTRACTED CELL
# Drain and source in either order, dummies and other subcircuits passed over
harness::expect "headroom: MA found with its drain on top, as extracted" {
    study::headroom::finger $netlist ota_bias nfet_01v8_lvt gate {vbp top}
} x1
harness::expect "headroom: MA found with the channel nets in the other order" {
    study::headroom::finger $netlist ota_bias nfet_01v8_lvt gate {top vbp}
} x1
harness::expect "headroom: mirror output found past the diode's dummy" {
    study::headroom::finger $netlist ota_bias pfet_01v8_lvt vbp {gate vdd}
} x4
harness::expect_error "headroom: finger of another model refused" {
    study::headroom::finger $netlist ota_bias pfet_01v8 vbp {gate vdd}
} "*has no pfet_01v8 in ota_bias with gate vbp between gate and vdd"
harness::expect_error "headroom: finger on other nets refused" {
    study::headroom::finger $netlist ota_bias pfet_01v8_lvt vbp {out vdd}
} "*has no pfet_01v8_lvt in ota_bias with gate vbp between out and vdd"
harness::expect_error "headroom: missing cell refused" {
    study::headroom::finger $netlist ota_bias_x nfet_01v8_lvt gate {vbp top}
} "*has no nfet_01v8_lvt in ota_bias_x*"
harness::expect_error "headroom: missing netlist refused" {
    study::headroom::finger [file join $cases bias_extracted_absent.spice] ota_bias nfet_01v8_lvt gate {vbp top}
} "no file *bias_extracted_absent.spice"

# PROBES OF THE DECK
set folder [file join [pwd] headroom]
file delete -force $folder
file mkdir $folder
harness::expect "headroom: the deck's probes move to the extracted fingers" {
    set path [study::headroom::extracted_deck [file join $root benches study headroom.sp] $netlist $folder]
    join [regexp -all -inline {@m\.xdut\.\S+\]} [figures::read_text $path]] " "
} "@m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt\[vdsat\] @m.xdut.x4.msky130_fd_pr__pfet_01v8_lvt\[vdsat\]"
set probeless [file join $folder probeless.sp]
study::write_text $probeless "probeless: a deck without the probes\n.end\n"
harness::expect_error "headroom: a deck without the probes refused" {
    study::headroom::extracted_deck $probeless $netlist $folder
} "probeless.sp has no probe @m.xdut.xpair.xa1.*"

harness::summary
