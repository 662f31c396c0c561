# The headroom table of doc/ota_bias.md: both core branches at every corner
# of the locked specification, from one run each.

source [file join [file dirname [file normalize [info script]]] study.tcl]

set runs [file join $study::root build run study headroom]
set deck [file join $study::home headroom.sp]
set limits [file join $study::root signoff miller_ota.limits.toml]
if {[catch {
    set netlists [study::ota_bias $runs]
    set rows {}
    dict for {name corner} [study::corners $limits] {
        set figures [figures::from_output [study::run [file join $runs $name] $deck $netlists $corner $runs]]
        lappend rows [list $name [lmap figure {
            vsg_diode_v vds_a_v vr_v veb8_v sat_a_v left_a_v vsd_out_v vgs_b_v veb1_v sat_out_v left_b_v
        } {figures::value $figures $figure}]]
    }
} message]} {
    puts stderr "headroom: $message"
    exit 1
}
puts "| Corner | VSG diode | VDS MA | V(R) | VEB8 | sat MA | left A | VSD out | VGS MB | VEB1 | sat out | left B |"
puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
set least_a 10
set least_b 10
foreach row $rows {
    lassign $row name values
    puts "| $name | [join [lmap value $values {format %.3f $value}] { | }] |"
    set least_a [expr {min($least_a, [lindex $values 5])}]
    set least_b [expr {min($least_b, [lindex $values 10])}]
}
puts ""
puts [format "least left: branch A %.3f V, branch B %.3f V (runs in %s)" $least_a $least_b $runs]
if {$least_a < 0.1 || $least_b < 0.1} {
    puts stderr "headroom: a branch has under 0.1 V left"
    exit 1
}
