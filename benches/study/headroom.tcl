# The headroom table of doc/ota_bias.md: both core branches at every corner
# of the locked specification, from one run each.
#
#   tclsh benches/study/headroom.tcl ?-extracted NETLIST?
#
# With -extracted the cell is the extracted netlist (signoff extract), and
# each device probe of the deck names the extracted finger with the same
# model and nets.

source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval study::headroom {
    # Deck probe, model, gate net and the two channel nets
    variable probes {
        xpair.xa1.msky130_fd_pr__nfet_01v8_lvt    nfet_01v8_lvt gate {vbp top}
        xmirror.xo1_1.msky130_fd_pr__pfet_01v8_lvt pfet_01v8_lvt vbp {gate vdd}
    }
}

# The instance of the extracted subcircuit cell with this model, gate and
# channel nets, drain and source in either order
proc study::headroom::finger {netlist cell model gate channel} {
    set inside 0
    foreach line [split [figures::read_text $netlist] \n] {
        switch -- [lindex $line 0] {
            .subckt { set inside [expr {[lindex $line 1] eq $cell}] }
            .ends { set inside 0 }
            default {
                if {!$inside || ![string match X* [lindex $line 0]]} continue
                lassign $line name drain g source body device
                if {$device eq "sky130_fd_pr__$model" && $g eq $gate &&
                        [lsort [list $drain $source]] eq [lsort $channel]} {
                    return [string tolower $name]
                }
            }
        }
    }
    error "$netlist has no $model in $cell with gate $gate between [join $channel { and }]"
}

# The deck with every probe on the extracted finger
proc study::headroom::extracted_deck {deck netlist folder} {
    variable probes
    set map {}
    foreach {probe model gate channel} $probes {
        set name [finger $netlist ota_bias $model $gate $channel]
        lappend map @m.xdut.$probe @m.xdut.$name.msky130_fd_pr__$model
    }
    set text [figures::read_text $deck]
    foreach {from to} $map {
        if {[string first $from $text] < 0} {
            error "[file tail $deck] has no probe $from"
        }
    }
    set path [file join $folder headroom_extracted.sp]
    study::write_text $path [string map $map $text]
    return $path
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set runs [file join $study::root build run study headroom]
    set deck [file join $study::home headroom.sp]
    set limits [file join $study::root signoff miller_ota.limits.toml]
    set extracted ""
    if {$argv ne ""} {
        if {[llength $argv] != 2 || [lindex $argv 0] ne "-extracted"} {
            puts stderr "usage: tclsh headroom.tcl ?-extracted NETLIST?"
            exit 2
        }
        set extracted [file normalize [lindex $argv 1]]
        set runs [file join $study::root build run study headroom_extracted]
    }
    if {[catch {
        set netlists [study::ota_bias $runs]
        if {$extracted ne ""} {
            if {![file readable $extracted]} {
                error "cannot read $extracted"
            }
            set netlists [lsearch -all -inline -not -exact $netlists [file join $runs spice ota_bias.spice]]
            lappend netlists $extracted
            set deck [study::headroom::extracted_deck $deck $extracted $runs]
        }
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
}
