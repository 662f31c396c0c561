# Figures of ngspice runs, read the same way by the studies and the tests

namespace eval figures {
    # Tcl takes nan and inf as doubles, so a number is matched by hand.
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc figures::read_text {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc figures::is_number {value} {
    variable number
    regexp "^$number\$" $value
}

# OUTPUT
# ngspice -b can exit 0 after an error, so its output is searched for one.
proc figures::refuse_errors {path} {
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice: [string trim $line], see $path"
        }
    }
}

# Figures an ngspice run printed as "name = number"
proc figures::from_output {path} {
    if {![file exists $path]} {
        error "no ngspice output at $path"
    }
    set text [read_text $path]
    if {[string trim $text] eq ""} {
        error "empty ngspice output $path"
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "figure $name printed twice in $path"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Figures of one bench at one corner, from the summary lines of signoff sim
# ("op tt_27: idd_ua=60.9, vos_mv=0.41")
proc figures::from_summary {output bench corner} {
    foreach line [split $output \n] {
        if {![regexp "^$bench $corner: (.*)\$" $line -> text]} {
            continue
        }
        set figures {}
        foreach pair [split $text ,] {
            if {![regexp {^\s*([a-z_0-9]+)=(\S+)\s*$} $pair -> name value]} {
                error "$bench at $corner printed {$text}, not name=number pairs"
            }
            if {![is_number $value]} {
                error "$bench at $corner printed $name=$value, not a number"
            }
            dict set figures $name $value
        }
        return $figures
    }
    error "$bench at $corner printed no figures"
}

proc figures::value {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![is_number $value]} {
        error "figure $name is not a number: $value"
    }
    expr {double($value)}
}

# COMPARISON
# Relative difference of two values, taken against the smaller one; an error
# when it is over tolerance. The kind names the values in the messages.
proc figures::agree {first second tolerance {kind value}} {
    foreach value [list $first $second] {
        if {![is_number $value] || $value <= 0} {
            error "$kind $value is not a positive number"
        }
    }
    set first [expr {double($first)}]
    set second [expr {double($second)}]
    set difference [expr {abs($first - $second) / min($first, $second)}]
    if {$difference > $tolerance} {
        error [format "%ss %.6g and %.6g differ by %.4f %%, over %.4f %%" \
            $kind $first $second [expr {100 * $difference}] [expr {100 * $tolerance}]]
    }
    return $difference
}
