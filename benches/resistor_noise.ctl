*ng_script
* The bodies' thermal noise, as benches/resistor_noise.tcl explains. Sourced
* after benches/resistor_tc.ctl, whose listing it reads, so each body's
* resistance carries its coefficient.
.control
shell tclsh $bench_root/benches/resistor_noise.tcl measure resistor_tc_listing.txt resistor_noise_measure.ctl
source resistor_noise_measure.ctl
shell tclsh $bench_root/benches/resistor_noise.tcl set resistor_noise_values.txt resistor_noise_set.ctl
source resistor_noise_set.ctl
.endc
