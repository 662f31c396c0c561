namespace eval colmatch {
    variable version 0.1
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules options pattern draw netlist emit guard_ring array pair mirror fet res_array mimcap_array pnp_array block} {
    source [file join $colmatch::home $part.tcl]
}

package provide colmatch $colmatch::version
