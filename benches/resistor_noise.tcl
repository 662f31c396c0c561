# Thermal noise of the res_xhigh_po bodies, which ngspice runs as B sources
# without noise. The netlist puts beside each body that carries signal a
# resistor RNOISE_<name>, a noiseless negative copy RCANCEL_<name> (noisy=0)
# and a current source ITEST_<name> of 0 A, all on the body's two inner nodes.
# The pair adds no conductance, and once RNOISE holds the body's resistance
# its 4kT/R is the body's noise. The body's resistance is taken in an op
# with ITEST at 0.1 uA, as its voltage over the head's current less ITEST,
# because the B source's own current leaves out the resistor's coefficient.
#
#   tclsh resistor_noise.tcl measure LISTING OUTPUT
#   tclsh resistor_noise.tcl set VALUES OUTPUT
#
# LISTING is ngspice's `listing expand`. measure writes the ngspice script
# that takes each resistance and prints it to resistor_noise_values.txt.
# set reads those values and writes the script that alters the pairs.
#
# A body whose heads end on one node is a dummy and needs no pair. In an
# extracted netlist a dummy's ends can sit on two pieces of one net, so
# measure also takes as dummies the bodies that resistor_noise_dummies.txt
# lists, when benches/noise_circuit.tcl has written it beside the listing.

namespace eval resistor_noise {
    variable test_current 1e-7
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Bodies by path, each with its inner nodes and the outer node of each head
proc resistor_noise::bodies {text} {
    set bodies {}
    set heads {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\d+\s*:\s*b\.(\S+)\.brbody\s+(\S+)\s+(\S+)\s} $line -> path first second]} {
            dict set bodies $path [list t1 $first t2 $second]
        } elseif {[regexp {^\s*\d+\s*:\s*r\.(\S+)\.(rend[12])\s+(\S+)\s+(\S+)\s} $line -> path head from to]} {
            dict set heads $path $head [list $from $to]
        }
    }
    if {![dict size $bodies]} {
        error "the listing holds no res_xhigh_po body (b.*.brbody)"
    }
    dict for {path nodes} $bodies {
        foreach head {rend1 rend2} {
            if {![dict exists $heads $path $head]} {
                error "the body b.$path.brbody has no head r.$path.$head in the listing"
            }
        }
        lassign [dict get $heads $path rend1] outer1 inner1
        lassign [dict get $heads $path rend2] inner2 outer2
        if {$inner1 ne [dict get $nodes t1] || $inner2 ne [dict get $nodes t2]} {
            error "the heads of b.$path.brbody do not end on its nodes"
        }
        dict set bodies $path r0 $outer1
        dict set bodies $path r1 $outer2
    }
    return $bodies
}

# Noise elements by name: the nodes and value of each of the three parts
proc resistor_noise::elements {text} {
    variable number
    set elements {}
    foreach line [split $text \n] {
        if {![regexp {^\s*\d+\s*:\s*(rnoise|rcancel|itest)_(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> part name first second rest]} {
            continue
        }
        if {[dict exists $elements $name $part]} {
            error "the listing holds ${part}_$name twice"
        }
        if {![regexp "^($number)(?:\\s|\$)" [string trim $rest] -> value]} {
            error "${part}_$name has no readable value: [string trim $line]"
        }
        dict set elements $name $part [list $first $second $value [string trim $rest]]
    }
    return $elements
}

# Each body that joins two nets needs a complete set on its own nodes. A body
# whose heads end on one net (a dummy) passes no noise and needs none.
proc resistor_noise::pairs {text {dummies {}}} {
    set bodies [bodies $text]
    foreach path $dummies {
        if {![dict exists $bodies $path]} {
            error "the dummy $path is no body b.$path.brbody of the listing"
        }
    }
    set elements [elements $text]
    set byNodes {}
    dict for {name parts} $elements {
        foreach part {rnoise rcancel itest} {
            if {![dict exists $parts $part]} {
                error "the noise resistor $name has no ${part}_$name"
            }
        }
        lassign [dict get $parts rnoise] first second
        foreach part {rcancel itest} {
            if {[lrange [dict get $parts $part] 0 1] ne [list $first $second]} {
                error "${part}_$name is not on the nodes of rnoise_$name"
            }
        }
        if {![string match -nocase "*noisy=0*" [lindex [dict get $parts rcancel] 3]]} {
            error "rcancel_$name is not noiseless (noisy=0)"
        }
        dict set byNodes [list $first $second] $name
    }
    set pairs {}
    set used {}
    dict for {path nodes} $bodies {
        dict with nodes {}
        if {$r0 eq $r1 || $path in $dummies} {
            continue
        }
        if {![dict exists $byNodes [list $t1 $t2]]} {
            error "the body b.$path.brbody has no noise resistor on $t1 $t2"
        }
        set name [dict get $byNodes [list $t1 $t2]]
        lappend used $name
        dict set pairs $name [dict merge $nodes [list path $path]]
    }
    if {![dict size $pairs]} {
        error "no res_xhigh_po body carries signal"
    }
    dict for {name parts} $elements {
        if {$name ni $used} {
            error "the noise resistor $name sits on no body that carries signal"
        }
    }
    return $pairs
}

proc resistor_noise::voltage {node} {
    expr {$node eq "0" ? "0" : "v($node)"}
}

proc resistor_noise::measure_script {pairs} {
    variable test_current
    set lines {*ng_script .control}
    dict for {name body} $pairs {
        lappend lines "alter @itest_$name\[dc\] = $test_current"
    }
    lappend lines op
    set names {}
    dict for {name body} $pairs {
        dict with body {}
        lappend lines "let resistor_noise_$name = ([voltage $t1] - [voltage $t2]) / (@r.$path.rend1\[i\] - $test_current)"
        lappend names resistor_noise_$name
    }
    lappend lines "print [join $names] > resistor_noise_values.txt"
    dict for {name body} $pairs {
        lappend lines "alter @itest_$name\[dc\] = 0"
    }
    lappend lines .endc
    join $lines \n
}

# Resistances from the measure script's print, each positive and finite
proc resistor_noise::values {text names} {
    variable number
    set values {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^\\s*resistor_noise_(\\S+)\\s*=\\s*($number)\\s*\$" $line -> name value]} {
            error "unreadable line in the values: [string trim $line]"
        }
        if {!($value > 0 && $value < 1e12)} {
            error "the body of $name gave $value ohm"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no resistance for $name"
        }
    }
    if {[dict size $values] != [llength $names]} {
        error "values for [dict size $values] bodies, expected [llength $names]"
    }
    return $values
}

proc resistor_noise::set_script {values} {
    set lines {*ng_script .control}
    dict for {name value} $values {
        lappend lines [format "alter rnoise_%s = %.9g" $name $value] \
            [format "alter rcancel_%s = %.9g" $name [expr {-$value}]]
    }
    lappend lines "let resistor_noise_bodies = [dict size $values]" "print resistor_noise_bodies" .endc
    join $lines \n
}

proc resistor_noise::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc resistor_noise::write_file {path text} {
    set channel [open $path.part w]
    puts $channel $text
    close $channel
    file rename -force $path.part $path
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3 || [lindex $argv 0] ni {measure set}} {
        puts stderr "usage: tclsh resistor_noise.tcl measure|set INPUT OUTPUT"
        exit 2
    }
    lassign $argv step input output
    file delete $output
    if {[catch {
        set text [resistor_noise::read_file $input]
        if {$step eq "measure"} {
            set dummies {}
            if {[file exists resistor_noise_dummies.txt]} {
                set dummies [split [string trim [resistor_noise::read_file resistor_noise_dummies.txt]] \n]
            }
            set pairs [resistor_noise::pairs $text $dummies]
            resistor_noise::write_file $output [resistor_noise::measure_script $pairs]
            resistor_noise::write_file resistor_noise_names.txt [join [dict keys $pairs] \n]
        } else {
            set names [split [string trim [resistor_noise::read_file resistor_noise_names.txt]] \n]
            resistor_noise::write_file $output [resistor_noise::set_script [resistor_noise::values $text $names]]
        }
    } message]} {
        puts stderr "resistor_noise: $message"
        exit 1
    }
}
