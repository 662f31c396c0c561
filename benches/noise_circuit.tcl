# Writes the noise bench's circuit for the netlist of its run, the schematic
# or the flat extracted one. ngspice cannot add elements to a parsed
# circuit, so the run's deck is written again with the noise resistors of
# benches/resistor_noise.tcl on every res_xhigh_po body that joins two nets,
# and the deck loads it with source.
#
#   tclsh noise_circuit.tcl DECK NETLIST SCHEMATIC OUTPUT -group NAME INSTANCE ...
#
# DECK is the run's deck (run.sp), NETLIST the cells it includes, SCHEMATIC
# the block's netlist in build/spice. noise_groups.txt (the prefixes for
# noise_split.tcl) and resistor_noise_dummies.txt go beside OUTPUT.
#
# An extraction renumbers the devices, so a group is found by the models and
# sizes of its instance's cell in the schematic, within the 1 % that LVS
# allows, and it must find exactly as many devices as that cell holds.

namespace eval noise_circuit {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable tolerance 0.01
    variable depth 20
}

# NETLIST
# Logical lines with their line numbers: continuations joined, comments and
# blank lines dropped, lower case as ngspice reads it
proc noise_circuit::statements {text} {
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "line $number continues no line: $line"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

# Name, nodes, subcircuit and parameters of an instance line
proc noise_circuit::instance {number line} {
    set words [regexp -all -inline {\S+} $line]
    set plain {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            if {[llength $parameters]} {
                error "line $number has a node after its parameters: $line"
            }
            lappend plain $word
        } elseif {[regexp {^([a-z_][a-z0-9_]*)=(\S+)$} $word -> key value]} {
            dict set parameters $key $value
        } else {
            error "line $number has a garbled parameter {$word}: $line"
        }
    }
    if {[llength $plain] < 2} {
        error "line $number names no nodes and subcircuit: $line"
    }
    list [lindex $words 0] [lrange $plain 0 end-1] [lindex $plain end] $parameters
}

# Every subcircuit by name: its ports, instances and wiring resistors.
# Capacitors are left out, and any other element is refused.
proc noise_circuit::subckts {text} {
    set cells {}
    set cell ""
    foreach statement [statements $text] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$cell ne ""} {
                error "line $number opens $cell's subcircuit [lindex $words 1] inside it"
            }
            set cell [lindex $words 1]
            if {$cell eq "" || [dict exists $cells $cell]} {
                error "line $number opens no new subcircuit: $line"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            dict set cells $cell [dict create ports $ports instances {} wires {}]
        } elseif {$first eq ".ends"} {
            if {$cell eq "" || ([llength $words] > 1 && [lindex $words 1] ne $cell)} {
                error "line $number closes no open subcircuit: $line"
            }
            set cell ""
        } elseif {$cell eq ""} {
            if {$first ne ".end"} {
                error "line $number stands outside every subcircuit: $line"
            }
        } else {
            switch -- [string index $first 0] {
                x {
                    dict with cells $cell {
                        lappend instances [instance $number $line]
                    }
                }
                r {
                    if {[llength $words] < 4} {
                        error "line $number is no resistor of two nodes and a value: $line"
                    }
                    dict with cells $cell {
                        lappend wires [lrange $words 1 2]
                    }
                }
                c {
                    if {[llength $words] < 4} {
                        error "line $number is no capacitor of two nodes and a value: $line"
                    }
                }
                default {
                    error "line $number is no instance, resistor or capacitor: $line"
                }
            }
        }
    }
    if {$cell ne ""} {
        error "the subcircuit $cell has no .ends"
    }
    return $cells
}

# Net roots, joined through the wiring resistors
proc noise_circuit::net {netsName node} {
    upvar 1 $netsName nets
    set path {}
    while {[dict exists $nets $node]} {
        lappend path $node
        set node [dict get $nets $node]
    }
    foreach step $path {
        dict set nets $step $node
    }
    return $node
}

proc noise_circuit::join_nets {netsName first second} {
    upvar 1 $netsName nets
    set first [net nets $first]
    set second [net nets $second]
    if {$first ne $second} {
        dict set nets $first $second
    }
}

# Kit devices of a cell by path, with their nets in the flat circuit and
# the nets that wiring resistors join
proc noise_circuit::flatten {cells cell prefix} {
    if {![dict exists $cells $cell]} {
        error "the netlist holds no subcircuit $cell"
    }
    set nets {}
    set devices {}
    set map {}
    foreach port [dict get $cells $cell ports] {
        dict set map $port $prefix.$port
    }
    walk $cells $cell $prefix $map devices nets 0
    list $devices $nets
}

proc noise_circuit::outer {map prefix node} {
    expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix.$node"}
}

proc noise_circuit::walk {cells cell prefix map devicesName netsName level} {
    variable depth
    upvar 1 $devicesName devices $netsName nets
    if {$level > $depth} {
        error "the subcircuit $cell sits $level levels deep, so it calls itself"
    }
    foreach wire [dict get $cells $cell wires] {
        join_nets nets [outer $map $prefix [lindex $wire 0]] [outer $map $prefix [lindex $wire 1]]
    }
    foreach instance [dict get $cells $cell instances] {
        lassign $instance name nodes model parameters
        set path $prefix.$name
        set nodes [lmap node $nodes {outer $map $prefix $node}]
        if {[dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $nodes]} {
                error "$path has [llength $nodes] nodes, but $model has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            walk $cells $model $path $inner devices nets [expr {$level + 1}]
        } elseif {[string match sky130_fd_pr__* $model]} {
            lappend devices [list $path $model $nodes $parameters]
        } else {
            error "$path is an instance of $model, which is neither in the netlist nor the kit's"
        }
    }
}

# BODIES
# Each res_xhigh_po body: the kit's wrappers (res_xhigh_po_1p41 and the
# other widths) call it x0. A body joins two nets unless its ends meet,
# directly or through wiring, and only those carry signal.
proc noise_circuit::bodies {devices nets} {
    set joining {}
    set dummies {}
    foreach device $devices {
        lassign $device path model nodes
        if {![regexp {^sky130_fd_pr__res_xhigh_po(_\S+)?$} $model -> wrapper]} {
            continue
        }
        if {[llength $nodes] != 3} {
            error "$path, a $model, has [llength $nodes] nodes, not r0 r1 sub"
        }
        set body [expr {$wrapper eq "" ? $path : "$path.x0"}]
        if {[net nets [lindex $nodes 0]] eq [net nets [lindex $nodes 1]]} {
            lappend dummies $body
        } else {
            lappend joining $body
        }
    }
    if {![llength $joining] && ![llength $dummies]} {
        error "the netlist holds no res_xhigh_po body"
    }
    if {![llength $joining]} {
        error "no res_xhigh_po body of the netlist joins two nets"
    }
    list $joining $dummies
}

# A noisy resistor, its noiseless negative copy and a test source on the
# inner nodes of each body
proc noise_circuit::elements {bodies prefix} {
    set lines {}
    foreach body $bodies {
        set name [string map {. _} [string range $body [string length $prefix.] end]]
        set nodes "$body.t1 $body.t2"
        lappend lines "RNOISE_$name $nodes 1e9" "RCANCEL_$name $nodes -1e9 noisy=0" "ITEST_$name $nodes 0"
    }
    return $lines
}

# GROUPS
proc noise_circuit::size {device key} {
    variable number
    lassign $device path model nodes parameters
    if {![dict exists $parameters $key]} {
        error "$path, a $model, gives no $key"
    }
    set value [dict get $parameters $key]
    if {![regexp "^$number\$" $value] || $value <= 0} {
        error "$path, a $model, gives $key=$value"
    }
    return $value
}

proc noise_circuit::units {device} {
    lassign $device path model nodes parameters
    if {![dict exists $parameters m]} {
        return 1
    }
    set value [dict get $parameters m]
    if {![string is integer -strict $value] || $value < 1} {
        error "$path, a $model, gives m=$value"
    }
    return $value
}

proc noise_circuit::alike {first second} {
    variable tolerance
    expr {abs($first - $second) <= $tolerance * min($first, $second)}
}

# The models and sizes of each group's cell and the units it holds, from
# the instances of the block's schematic
proc noise_circuit::signatures {schematic groups} {
    set block [block $schematic]
    set cells [subckts [read_text $schematic]]
    set signatures {}
    foreach {group instance} $groups {
        set found [lsearch -all -inline -index 0 [dict get $cells $block instances] $instance]
        if {[llength $found] != 1} {
            error "$schematic has no instance $instance for the group $group"
        }
        set cell [lindex $found 0 2]
        set path [file join [file dirname $schematic] $cell.spice]
        if {![file exists $path]} {
            error "no netlist $path of $instance"
        }
        lassign [flatten [subckts [read_text $path]] $cell $instance] devices
        if {![llength $devices]} {
            error "$cell of the group $group holds no device"
        }
        set sizes {}
        set count 0
        foreach device $devices {
            set key [list [lindex $device 1] [size $device w] [size $device l]]
            if {$key ni $sizes} {
                lappend sizes $key
            }
            incr count [units $device]
        }
        dict set signatures $group [dict create cell $cell sizes $sizes units $count]
    }
    return $signatures
}

# Prefixes of the devices of each group, in the netlist's order
proc noise_circuit::groups {devices signatures} {
    set models {}
    dict for {group signature} $signatures {
        foreach key [dict get $signature sizes] {
            dict set models [lindex $key 0] 1
        }
    }
    set prefixes {}
    set counts {}
    dict for {group signature} $signatures {
        dict set prefixes $group {}
        dict set counts $group 0
    }
    foreach device $devices {
        lassign $device path model
        if {![dict exists $models $model]} {
            continue
        }
        set w [size $device w]
        set l [size $device l]
        set owners {}
        dict for {group signature} $signatures {
            foreach key [dict get $signature sizes] {
                lassign $key kind width length
                if {$kind eq $model && [alike $w $width] && [alike $l $length]} {
                    lappend owners $group
                    break
                }
            }
        }
        if {[llength $owners] > 1} {
            error "$path ($model w=$w l=$l) fits the groups [join $owners { and }]"
        }
        if {[llength $owners]} {
            set group [lindex $owners 0]
            dict lappend prefixes $group $path.
            dict incr counts $group [units $device]
        }
    }
    dict for {group signature} $signatures {
        set found [dict get $counts $group]
        if {$found != [dict get $signature units]} {
            error "the group $group finds $found devices of its sizes, but [dict get $signature cell] holds [dict get $signature units]"
        }
    }
    return $prefixes
}

# DECK
# The DUT's instance name: the one instance of the block outside every
# subcircuit and the control section of the deck
proc noise_circuit::dut {text block} {
    set found {}
    set where circuit
    foreach statement [statements $text] {
        lassign $statement number line
        if {$number == 1} {
            continue
        }
        set first [lindex [regexp -all -inline {\S+} $line] 0]
        switch -- $where,$first {
            circuit,.subckt { set where subckt }
            subckt,.ends { set where circuit }
            circuit,.control { set where control }
            control,.endc { set where circuit }
            default {
                if {$where eq "circuit" && [string index $first 0] eq "x"} {
                    lassign [instance $number $line] name nodes model
                    if {$model eq $block} {
                        lappend found $name
                    }
                }
            }
        }
    }
    if {[llength $found] != 1} {
        error "the deck holds [llength $found] instances of $block, not one"
    }
    lindex $found 0
}

# The deck without its control section, with the elements before .end
proc noise_circuit::circuit {text elements} {
    set lines [split [string trimright $text] \n]
    set trimmed [lmap line $lines {string tolower [string trim $line]}]
    set opens [lsearch -all -regexp $trimmed {^\.control(\s|$)}]
    set closes [lsearch -all -regexp $trimmed {^\.endc(\s|$)}]
    if {[llength $opens] != 1 || [llength $closes] != 1 || [lindex $closes 0] < [lindex $opens 0]} {
        error "the deck has [llength $opens] .control and [llength $closes] .endc lines, not one section"
    }
    if {[lindex $trimmed end] ne ".end"} {
        error "the deck does not end with .end"
    }
    set kept [concat [lrange $lines 1 [lindex $opens 0]-1] [lrange $lines [lindex $closes 0]+1 end-1]]
    join [concat [list [lindex $lines 0] "* Written by benches/noise_circuit.tcl from the run's deck and netlist"] \
              $kept $elements .end] \n
}

proc noise_circuit::read_text {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc noise_circuit::write_file {path text} {
    set channel [open $path.part w]
    puts $channel $text
    close $channel
    file rename -force $path.part $path
}

# The block's name, from its schematic of one subcircuit
proc noise_circuit::block {schematic} {
    if {![file exists $schematic]} {
        error "no schematic $schematic"
    }
    set cells [dict keys [subckts [read_text $schematic]]]
    if {[llength $cells] != 1} {
        error "$schematic holds [llength $cells] subcircuits, not the block's one"
    }
    lindex $cells 0
}

# Everything the run needs from the texts of its deck and netlist
proc noise_circuit::make {deck netlist block signatures} {
    set prefix [dut $deck $block]
    lassign [flatten [subckts $netlist] $block $prefix] devices nets
    lassign [bodies $devices $nets] joining dummies
    set elements [elements $joining $prefix]
    dict create circuit [circuit $deck $elements] elements $elements dummies $dummies \
        groups [groups $devices $signatures]
}

proc noise_circuit::arguments {words} {
    if {![llength $words] || [llength $words] % 3} {
        error "groups come as -group NAME INSTANCE, got {$words}"
    }
    set groups {}
    foreach {option name instance} $words {
        if {$option ne "-group" || ![regexp {^[a-z][a-z0-9]*$} $name] || $name in {total rest bodies}
                || [dict exists $groups $name] || ![regexp {^x\S+$} [string tolower $instance]]} {
            error "-group takes a new name and an instance, got {$option $name $instance}"
        }
        dict set groups $name [string tolower $instance]
    }
    return $groups
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 7} {
        puts stderr "usage: tclsh noise_circuit.tcl DECK NETLIST SCHEMATIC OUTPUT -group NAME INSTANCE ..."
        exit 2
    }
    lassign $argv deck netlist schematic output
    set folder [file dirname $output]
    set written [list $output [file join $folder noise_groups.txt] [file join $folder resistor_noise_dummies.txt]]
    file delete {*}$written
    if {[catch {
        set signatures [noise_circuit::signatures $schematic [noise_circuit::arguments [lrange $argv 4 end]]]
        set made [noise_circuit::make [noise_circuit::read_text $deck] [noise_circuit::read_text $netlist] \
                      [noise_circuit::block $schematic] $signatures]
        set lines {}
        dict for {group prefixes} [dict get $made groups] {
            foreach prefix $prefixes {
                lappend lines "$group $prefix"
            }
        }
        noise_circuit::write_file [lindex $written 1] [join $lines \n]
        noise_circuit::write_file [lindex $written 2] [join [dict get $made dummies] \n]
        noise_circuit::write_file $output [dict get $made circuit]
        puts [format "noise_circuit: %d bodies with noise resistors, %d dummies, %s" \
                  [expr {[llength [dict get $made elements]] / 3}] [llength [dict get $made dummies]] \
                  [join [lmap {group prefixes} [dict get $made groups] {string cat "$group " [llength $prefixes]}] ", "]]
    } message]} {
        file delete {*}$written
        puts stderr "noise_circuit: $message"
        exit 1
    }
}
