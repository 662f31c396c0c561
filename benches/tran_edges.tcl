#   tclsh benches/tran_edges.tcl RUN_LOG

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval tran_edges {}

# The slower edge's slew rate and the later edge's settling time. The final
# value of an edge is read at the end of its window, so an edge that settles
# only in the second half of the window is refused: its final value may still
# be moving.
proc tran_edges::pick {figures} {
    foreach name {window_ns slew_rise_vus slew_fall_vus settle_rise_ns settle_fall_ns} {
        set value($name) [figures::value $figures $name]
    }
    if {$value(window_ns) <= 0} {
        error "window_ns is $value(window_ns), no window"
    }
    foreach name {slew_rise_vus slew_fall_vus} {
        if {$value($name) <= 0} {
            error "$name is $value($name), not a slope in the direction of the step"
        }
    }
    foreach name {settle_rise_ns settle_fall_ns} {
        if {$value($name) < 0} {
            error "$name is $value($name), before the input edge"
        }
        if {$value($name) > $value(window_ns) / 2.0} {
            error [format "%s is %.6g, past half the window of %.6g ns" $name $value($name) $value(window_ns)]
        }
    }
    list slew_vus [expr {min($value(slew_rise_vus), $value(slew_fall_vus))}] \
        settle_ns [expr {max($value(settle_rise_ns), $value(settle_fall_ns))}]
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tran_edges.tcl RUN_LOG"
        exit 2
    }
    if {[catch {tran_edges::pick [figures::from_output [lindex $argv 0]]} picked]} {
        puts stderr "tran_edges: $picked"
        exit 1
    }
    foreach {name value} $picked {
        puts [format "%s = %.6g" $name $value]
    }
}
