# Splits the input-referred noise of a noise run into groups of devices.
# Reads the plot noise1 written as an ASCII raw file (one point a frequency,
# with each generator's output density beside each device's total), refers
# every device's total to the input by inoise_spectrum / onoise_spectrum,
# and writes an ngspice script that prints, in nV/rtHz,
#   vn_LABEL          the input-referred total
#   vn_GROUP_LABEL    the root sum of squares of each group's devices
#   vn_rest_LABEL     the devices of no group
#
#   tclsh noise_split.tcl RAW OUTPUT -at LABEL HZ ... -group NAME PREFIX ... -groups FILE
#
# A device belongs to the first group whose PREFIX begins its instance path
# (xdut.xpair. for m.xdut.xpair.xa1.msky130_fd_pr__pfet_01v8). A group may
# have many prefixes, and FILE gives them as NAME PREFIX lines, in order
# among the options. Every prefix must begin some device's path, and the
# device totals must add up to onoise_spectrum in power within 0.1 %.

namespace eval noise_split {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable tolerance 1e-3
}

# Vector names and values, one list of values a frequency point
proc noise_split::read_raw {text} {
    variable number
    set lines [split $text \n]
    set count -1
    set points -1
    set names {}
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
        } elseif {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
        } elseif {$line eq "Variables:"} {
            for {set variable 0} {$variable < $count} {incr variable} {
                if {![regexp {^\s*(\d+)\s+(\S+)\s} "[lindex $lines $index] " -> position name] || $position != $variable} {
                    error "unreadable variable line [expr {$index + 1}]: [lindex $lines $index]"
                }
                lappend names $name
                incr index
            }
        } elseif {$line eq "Values:"} {
            break
        }
    }
    if {$count < 1 || $points < 1 || [llength $names] != $count} {
        error "the raw file gives no variables or points"
    }
    set values {}
    for {set point 0} {$point < $points} {incr point} {
        set row {}
        while {[string trim [lindex $lines $index]] eq "" && $index < [llength $lines]} {
            incr index
        }
        for {set variable 0} {$variable < $count} {incr variable} {
            set line [lindex $lines $index]
            incr index
            set pattern [expr {$variable == 0 ? "^\\s*$point\\s+($number)\\s*\$" : "^\\s+($number)\\s*\$"}]
            if {![regexp $pattern $line -> value]} {
                error "unreadable value of [lindex $names $variable] at point $point: {$line}"
            }
            lappend row $value
        }
        lappend values $row
    }
    if {[lindex $names 0] ne "frequency"} {
        error "the raw file's scale is [lindex $names 0], not frequency"
    }
    foreach name {inoise_spectrum onoise_spectrum} {
        if {$name ni $names} {
            error "the raw file holds no $name"
        }
    }
    list $names $values
}

# Device totals: every output density that no other name extends by a
# generator's suffix (.1overf, .id, _thermal and so on)
proc noise_split::totals {names} {
    set densities [lsearch -all -inline -regexp $names {^onoise[._]}]
    set densities [lsearch -all -inline -not -exact $densities onoise_spectrum]
    set parts {}
    foreach name $densities {
        if {[regexp {^(.*)[._][^._]+$} $name -> stem] && $stem in $densities} {
            dict set parts $name 1
        }
    }
    set totals {}
    foreach name $densities {
        if {![dict exists $parts $name]} {
            lappend totals $name
        }
    }
    return $totals
}

proc noise_split::path {name} {
    regsub {^onoise[._]} $name {} rest
    regsub {^[a-z]\.} $rest {} rest
    return $rest
}

# Input-referred density of every group at one point, in V/rtHz
proc noise_split::split_point {names row groups} {
    variable tolerance
    set column [dict create]
    foreach name $names value $row {
        dict set column $name $value
    }
    set output [dict get $column onoise_spectrum]
    set input [dict get $column inoise_spectrum]
    if {!($output > 0) || !($input > 0)} {
        error "no noise at [dict get $column frequency] Hz (output $output, input $input)"
    }
    set scale [expr {$input / $output}]
    set power [dict create rest 0.0]
    foreach {group prefix} $groups {
        dict set power $group 0.0
    }
    set sum 0.0
    foreach name [totals $names] {
        set value [dict get $column $name]
        set path [path $name]
        set owner rest
        foreach {group prefix} $groups {
            if {[string first $prefix $path] == 0} {
                set owner $group
                break
            }
        }
        dict set power $owner [expr {[dict get $power $owner] + $value * $value}]
        set sum [expr {$sum + $value * $value}]
    }
    if {abs($sum / ($output * $output) - 1.0) > $tolerance} {
        error [format "the device totals at %g Hz add up to %.6g V/rtHz, not the output's %.6g" \
                   [dict get $column frequency] [expr {sqrt($sum)}] $output]
    }
    set result [dict create total $input]
    dict for {group value} $power {
        dict set result $group [expr {sqrt($value) * $scale}]
    }
    return $result
}

proc noise_split::parts {text at groups} {
    lassign [read_raw $text] names values
    set paths [lmap name [totals $names] {path $name}]
    foreach {group prefix} $groups {
        set found 0
        foreach path $paths {
            if {[string first $prefix $path] == 0} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "the prefix $prefix of the group $group begins no device's path"
        }
    }
    set figures {}
    foreach {label frequency} $at {
        set found ""
        foreach row $values {
            if {abs([lindex $row 0] / $frequency - 1.0) < 1e-9} {
                set found $row
                break
            }
        }
        if {$found eq ""} {
            error "the run has no point at $frequency Hz"
        }
        dict set figures $label [split_point $names $found $groups]
    }
    return $figures
}

proc noise_split::script {figures groups} {
    set lines {*ng_script .control}
    set printed {}
    dict for {label parts} $figures {
        foreach group [concat total [dict keys $groups] rest] {
            set name [expr {$group eq "total" ? "vn_$label" : "vn_${group}_$label"}]
            lappend lines [format "let %s = %.6g" $name [expr {[dict get $parts $group] * 1e9}]]
            lappend printed $name
        }
    }
    lappend lines "print [join $printed]" .endc
    join $lines \n
}

# Groups of a file, NAME PREFIX a line
proc noise_split::group_file {path} {
    if {![file exists $path]} {
        error "no groups file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set groups {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> name prefix]} {
            error "unreadable line in $path: {$line}"
        }
        lappend groups -group $name $prefix
    }
    if {![llength $groups]} {
        error "the groups file $path names no group"
    }
    return $groups
}

# ngspice's shell command splits words at commas and equal signs, so each
# option takes plain words
proc noise_split::arguments {words} {
    variable number
    set at {}
    set groups {}
    set usage "options come as -at LABEL HZ, -group NAME PREFIX or -groups FILE, got {$words}"
    while {[llength $words]} {
        set words [lassign $words option]
        switch -- $option {
            -at - -group {
                if {[llength $words] < 2} {
                    error $usage
                }
                set words [lassign $words name value]
            }
            -groups {
                if {![llength $words]} {
                    error $usage
                }
                set words [concat [group_file [lindex $words 0]] [lrange $words 1 end]]
                continue
            }
            default {
                error "unknown option {$option}"
            }
        }
        if {$option eq "-at"} {
            if {![regexp {^[a-z0-9]+$} $name] || ![regexp "^$number\$" $value] || $value <= 0} {
                error "-at takes a label and a frequency, got {$name $value}"
            }
            lappend at $name $value
        } else {
            if {![regexp {^[a-z][a-z0-9]*$} $name] || $name in {total rest} || $value eq ""} {
                error "-group takes a name and a prefix, got {$name $value}"
            }
            lappend groups $name $value
        }
    }
    if {![llength $at]} {
        error "no frequency given (-at)"
    }
    list $at $groups
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5} {
        puts stderr "usage: tclsh noise_split.tcl RAW OUTPUT -at LABEL HZ ... -group NAME PREFIX ... -groups FILE"
        exit 2
    }
    set output [lindex $argv 1]
    file delete $output
    if {[catch {
        lassign [noise_split::arguments [lrange $argv 2 end]] at groups
        set channel [open [lindex $argv 0]]
        set text [read $channel]
        close $channel
        set text [noise_split::script [noise_split::parts $text $at $groups] $groups]
        set channel [open $output.part w]
        puts $channel $text
        close $channel
        file rename -force $output.part $output
    } message]} {
        puts stderr "noise_split: $message"
        exit 1
    }
}
