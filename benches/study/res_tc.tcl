# The kit's res_xhigh_po body is an expression of its own terminal voltages,
# so ngspice drops the temperature coefficient of its model resbody and keeps
# the body at its tnom value at every temperature. The heads are plain values
# and keep theirs. This study scales the body length of every segment by the
# model's coefficient, which scales the body resistance by the same factor,
# and runs the bias cell with and without it.

source [file join [file dirname [file normalize [info script]]] study.tcl]
source [file join $study::root colmatch sizing resistor.tcl]

namespace eval study::res_tc {
    variable deck [file join $::study::home res_tc.sp]
    variable limits [file join $::study::root signoff miller_ota.limits.toml]
    variable boltzmann_ev 8.617333262e-5
}

# MODEL
# The array's resistance at a corner of the limits file, by the model of
# colmatch/sizing/resistor.tcl. With scaled false the body keeps its tnom
# value, as ngspice simulates it.
proc study::res_tc::conditions {corner scaled} {
    set sheets {typical nominal high high low low}
    set res [dict get $corner res]
    if {![dict exists $sheets $res]} {
        error "corner [dict get $corner name] has res $res, not one of [join [dict keys $sheets] {, }]"
    }
    dict create sheet [dict get $sheets $res] process [dict get $corner process] \
        temperature [dict get $corner temp] coefficient [expr {$scaled ? 1 : 0}]
}

proc study::res_tc::body_factor {corner temp} {
    colmatch::sizing::resistor::body_factor [dict get [conditions $corner 1] sheet] $temp
}

proc study::res_tc::array_ohm {corner netlist scaled} {
    colmatch::sizing::resistor::segments_ohm [segments $netlist] [conditions $corner $scaled]
}

proc study::res_tc::current_ua {corner ohm} {
    variable boltzmann_ev
    set ut [expr {$boltzmann_ev * ([dict get $corner temp] + 273.15)}]
    expr {1e6 * $ut * log(8) / $ohm}
}

# NETLISTS
# Width and length of every segment between two nets of the array
proc study::res_tc::segments {netlist} {
    set segments {}
    foreach line [split [figures::read_text $netlist] \n] {
        if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_(\w+)\s+l=(\S+)} \
                $line -> a b width length] && $a ne $b} {
            lappend segments [list [string map {p .} $width] $length]
        }
    }
    if {![llength $segments]} {
        error "no res_xhigh_po segments in $netlist"
    }
    return $segments
}

# The array with every body length, dummies too, scaled by factor
proc study::res_tc::scale {netlist factor} {
    set offset [dict get [colmatch::sizing::resistor::model] offset]
    set lines {}
    set count 0
    foreach line [split [figures::read_text $netlist] \n] {
        if {[regexp {^(X.*sky130_fd_pr__res_xhigh_po_\w+\s+l=)(\S+)(.*)$} $line -> head length tail]} {
            set scaled [expr {$offset + ($length - $offset) * $factor}]
            set line $head[format %.6f $scaled]$tail
            incr count
        }
        lappend lines $line
    }
    if {!$count} {
        error "no res_xhigh_po devices in $netlist"
    }
    study::write_text $netlist [join $lines \n]
}

# The cell of the core's resistor array, as the bench devices of the build
# in folder name it
proc study::res_tc::resistor_cell {folder} {
    set path [file join $folder bench ota_bias.spice]
    set inside 0
    foreach line [split [figures::read_text $path] \n] {
        switch -- [lindex $line 0] {
            .subckt { set inside [expr {[lindex $line 1] eq "ota_bias_rcopy"}] }
            .ends { set inside 0 }
            default {
                if {$inside && [string match X* [lindex $line 0]]} {
                    return [lindex $line end]
                }
            }
        }
    }
    error "no resistor array in the subcircuit ota_bias_rcopy of $path"
}

# RUNS
# One case: the netlists in folder/spice, the array scaled or not, and one
# run of the deck. The hand values are taken from the array as drawn, before
# it is scaled. Returns the figures with the hand values beside them.
proc study::res_tc::run_case {folder corner scaled} {
    variable deck
    set netlists [study::ota_bias $folder]
    set resistor [file join $folder spice [resistor_cell $folder].spice]
    set hand_ohm [array_ohm $corner $resistor $scaled]
    if {$scaled} {
        scale $resistor [body_factor $corner [dict get $corner temp]]
    }
    set output [study::run [file join $folder run] $deck $netlists $corner $folder]
    set figures [figures::from_output $output]
    dict create output $output scaled $scaled temp [dict get $corner temp] \
        i_core_ua [figures::value $figures i_core_ua] r_kohm [figures::value $figures r_kohm] \
        vr_mv [figures::value $figures vr_mv] ut_ln8_mv [figures::value $figures ut_ln8_mv] \
        hand_kohm [expr {$hand_ohm / 1e3}] hand_ua [current_ua $corner $hand_ohm]
}

# Both cases at each corner (all of the limits file unless named), in
# folders under runs. Returns a dict by corner of the two cases, keyed by
# signed (without the coefficient) and scaled.
proc study::res_tc::run_all {runs {names {}}} {
    variable limits
    set all [study::corners $limits]
    if {![llength $names]} {
        set names [dict keys $all]
    }
    set results {}
    foreach name $names {
        if {![dict exists $all $name]} {
            error "no corner $name in $limits"
        }
        set corner [dict get $all $name]
        dict set results $name signed [run_case [file join $runs $name signed] $corner 0]
        dict set results $name scaled [run_case [file join $runs $name scaled] $corner 1]
    }
    return $results
}

# COMPARISON
# Simulated current over its hand value UT ln 8 / R. The core itself departs
# from UT ln 8 / R (its mirror and PNPs), by the same factor with and without
# the coefficient to first order, so the study compares these ratios.
proc study::res_tc::ratio {current_ua hand_ua} {
    foreach value [list $current_ua $hand_ua] {
        if {![figures::is_number $value] || $value <= 0} {
            error "current $value is not a positive number"
        }
    }
    expr {double($current_ua) / double($hand_ua)}
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set runs [file join $study::root build run study res_tc]
    if {[catch {study::res_tc::run_all $runs} results]} {
        puts stderr "res_tc: $results"
        exit 1
    }
    puts [format "%-8s %6s %12s %12s %12s %12s %10s %10s" corner temp \
              i_signed_ua i_scaled_ua hand_ua r_scaled_k vr_mv ut_ln8_mv]
    dict for {name cases} $results {
        set signed [dict get $cases signed]
        set scaled [dict get $cases scaled]
        puts [format "%-8s %6s %12.4f %12.4f %12.4f %12.4f %10.3f %10.3f" $name \
                  [dict get $scaled temp] [dict get $signed i_core_ua] [dict get $scaled i_core_ua] \
                  [dict get $scaled hand_ua] [dict get $scaled r_kohm] [dict get $scaled vr_mv] \
                  [dict get $scaled ut_ln8_mv]]
    }
    puts "runs in $runs"
}
