# The procs read the globals root, cases and runs, which the sourcing script sets.

# FILES AND FIGURES

proc case {name} {
    global cases
    file join $cases $name
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Figures an ngspice run printed as "name = number"
proc read_figures {path} {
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

# Tcl takes nan and inf as doubles, so a number is matched by hand.
proc is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![is_number $value]} {
        error "figure $name is not a number: $value"
    }
    expr {double($value)}
}

proc output_figure {path name} {
    figure [read_figures $path] $name
}

proc run_figure {name figure} {
    global runs
    output_figure [file join $runs $name output.txt] $figure
}

# COMPARISON

# Relative difference of two values, taken against the smaller one. The kind
# names the values in the messages.
proc values_agree {first second tolerance {kind value}} {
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

# CELLS, EXTRACTION AND SIMULATION

# Builds the cells with make when a netlist or a layout is missing.
proc ensure_cells {cells} {
    global root
    set missing {}
    foreach cell $cells {
        if {![file exists [file join $root build spice $cell.spice]] ||
                ![file exists [file join $root build mag $cell.mag]]} {
            lappend missing $cell
        }
    }
    if {![llength $missing]} {
        return built
    }
    if {[catch {exec sh -c {cd "$0" && make cells 2>&1} $root} output]} {
        error "make cells failed: [lindex [split $output \n] end]"
    }
    foreach cell $cells {
        foreach path [list build/spice/$cell.spice build/mag/$cell.mag] {
            if {![file exists [file join $root $path]]} {
                error "make cells did not write $path"
            }
        }
    }
    return built
}

proc extract {cell} {
    global root
    set netlist [file join $root build extracted $cell.spice]
    file delete $netlist
    if {[catch {exec sh -c {cd "$0" && signoff extract signoff/miller_ota.toml "$1" 2>&1} $root $cell} output]} {
        error "signoff extract failed: [lindex [split $output \n] end]"
    }
    if {![file exists $netlist]} {
        error "signoff extract wrote no $netlist"
    }
    return $netlist
}

# One ngspice run of a deck at tt and 27 C, in its own folder. The models and
# the netlist, if any, go in after the deck's title line. The folder goes
# first, so a failed run leaves no output from an earlier one.
proc simulate {name deck {netlist ""}} {
    global runs env
    set folder [file join $runs $name]
    file delete -force $folder
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![file exists $deck]} {
        error "no deck $deck"
    }
    if {$netlist ne "" && ![file exists $netlist]} {
        error "no netlist $netlist"
    }
    file mkdir $folder
    write_text [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n"
    set lines [split [read_text $deck] \n]
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set header [list [lindex $lines 0] ".lib \"$models\" tt" ".temp 27" ".param vdd=1.8"]
    if {$netlist ne ""} {
        lappend header ".include \"$netlist\""
    }
    write_text [file join $folder deck.sp] [join [concat $header [lrange $lines 1 end]] \n]
    set output [file join $folder output.txt]
    if {[catch {exec sh -c {cd "$0" && ngspice -b deck.sp > output.txt 2>&1} $folder}]} {
        error "ngspice failed on [file tail $deck], see $output"
    }
    foreach line [split [read_text $output] \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice: [string trim $line], see $output"
        }
    }
    return $output
}
