*ng_script
* The resistor's temperature coefficient, as benches/resistor_tc.tcl explains.
* The deck sets bench_root to the project with setcs before it sources this,
* because set lower-cases its value. The circuit keeps its mismatch draw,
* since alter does not parse it again.
.control
listing expand > resistor_tc_listing.txt
shell tclsh $bench_root/benches/resistor_tc.tcl resistor_tc_listing.txt resistor_tc_alter.ctl
source resistor_tc_alter.ctl
print resistor_tc_bodies
.endc
