# The procs read the globals root, cases and runs, which the sourcing script sets.

source [file join [file dirname [file dirname [file normalize [info script]]]] benches figures.tcl]

# FILES AND FIGURES

proc case {name} {
    global cases
    file join $cases $name
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc output_figure {path name} {
    figures::value [figures::from_output $path] $name
}

proc run_figure {name figure} {
    global runs
    output_figure [file join $runs $name output.txt] $figure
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
    # $ROOT stands for the project, as in signoff
    global root
    set lines [split [string map [list {$ROOT} $root] [figures::read_text $deck]] \n]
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
    figures::refuse_errors $output
    return $output
}
