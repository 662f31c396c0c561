# Writes the alter commands that give every res_xhigh_po body the temperature
# coefficient of its own model. ngspice turns the kit's body, whose value is
# an expression of its voltages, into a B source and drops the tc1 and tc2 of
# its model resbody, so the body keeps its 25 C value at every temperature.
# A B source takes tc1 and tc2 of its own, applied to the resistance
# (reciproctc) about the circuit's 27 C; dtemp moves that to the model's tnom.
#
#   tclsh benches/resistor_tc.tcl LISTING OUTPUT
#
# LISTING is ngspice's `listing expand`, OUTPUT the ngspice script to source.

namespace eval resistor_tc {
    variable circuit_tnom 27.0
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Every body in the listing with its model's tc1, tc2 and tnom, by path
proc resistor_tc::bodies {text} {
    variable number
    set paths {}
    set models {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\d+\s*:\s*b\.(\S+)\.brbody\s} $line -> path]} {
            lappend paths $path
        } elseif {[regexp {^\s*\d+\s*:\s*\.model\s+(\S+):resbody\s+r\s(.*)$} $line -> path terms]} {
            set values {}
            foreach name {tc1 tc2 tnom} {
                if {![regexp "(?:^|\\s)$name\\s*=\\s*($number)(?:\\s|\$)" $terms -> value]} {
                    error "the model $path:resbody gives no readable $name: [string trim $line]"
                }
                dict set values $name [expr {double($value)}]
            }
            dict set models $path $values
        }
    }
    if {![llength $paths]} {
        error "the listing holds no res_xhigh_po body (b.*.brbody)"
    }
    set found {}
    foreach path $paths {
        if {![dict exists $models $path]} {
            error "the body b.$path.brbody has no model $path:resbody in the listing"
        }
        dict set found $path [dict get $models $path]
    }
    return $found
}

proc resistor_tc::script {bodies} {
    variable circuit_tnom
    set lines {*ng_script .control}
    dict for {path values} $bodies {
        dict with values {}
        foreach {name value} [list tc1 $tc1 tc2 $tc2 dtemp [expr {$circuit_tnom - $tnom}]] {
            lappend lines [format "alter @b.%s.brbody\[%s\] = %.6g" $path $name $value]
        }
    }
    lappend lines "let resistor_tc_bodies = [dict size $bodies]" .endc
    join $lines \n
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh resistor_tc.tcl LISTING OUTPUT"
        exit 2
    }
    lassign $argv listing output
    file delete $output
    if {[catch {
        set channel [open $listing]
        set text [read $channel]
        close $channel
        set text [resistor_tc::script [resistor_tc::bodies $text]]
        set channel [open $output.part w]
        puts $channel $text
        close $channel
        file rename -force $output.part $output
    } message]} {
        puts stderr "resistor_tc: $message"
        exit 1
    }
}
