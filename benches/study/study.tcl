# Study runs outside signoff, at the corners of the locked specification

namespace eval study {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
}

source [file join [file dirname $study::home] figures.tcl]

proc study::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc study::combined {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file join $env(PDK_ROOT) sky130A libs.tech combined
}

# CORNERS
# The [[corner]] tables of a limits file, as a dict from the corner's name to
# its process, vdd, temp, res and cap. Res and cap are typical unless given.
proc study::corners {limits} {
    set corners {}
    set current ""
    foreach line [split [figures::read_text $limits] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$current ne ""} {
                dict set corners [dict get $current name] $current
            }
            set current [expr {$line eq "\[\[corner\]\]" ? [dict create res typical cap typical] : ""}]
            continue
        }
        if {$current eq "" || ![regexp {^(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
            continue
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        dict set corners [dict get $current name] $current
    }
    foreach name [dict keys $corners] {
        foreach key {process vdd temp} {
            if {![dict exists $corners $name $key]} {
                error "corner $name in $limits has no $key"
            }
        }
    }
    if {![dict size $corners]} {
        error "no corners in $limits"
    }
    return $corners
}

# MODELS
# The lines of one section of sky130.lib.spice, with its relative includes
# made absolute.
proc study::section {name} {
    set library [file join [combined] sky130.lib.spice]
    set lines {}
    set inside 0
    foreach line [split [figures::read_text $library] \n] {
        if {[regexp -nocase "^\\.lib\\s+$name\\s*\$" [string trim $line]]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.endl} [string trim $line]]} {
            return $lines
        }
        if {$inside && [regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            lappend lines ".include [file join [combined] $path]"
        } elseif {$inside && [regexp -nocase {^\.param} $line]} {
            lappend lines $line
        }
    }
    error "no section $name in $library"
}

# A corner's models: the section of its process, and where res and cap are
# both high or both low, the resistor and capacitor lines of the section
# that has them (hh or ll) in place of the typical ones.
proc study::models {corner} {
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res ne $cap} {
        error "corner [dict get $corner name] has res $res and cap $cap; sky130.lib.spice pairs them"
    }
    set lines [section $process]
    if {$res eq "typical"} {
        return $lines
    }
    set other [section [dict get {high hh low ll} $res]]
    set passive {parameters_res_|parameters_cap_|rescap/}
    set result {}
    set inserted 0
    foreach line $lines {
        if {[regexp $passive $line]} {
            if {!$inserted} {
                lappend result {*}[lsearch -all -inline -regexp $other $passive]
                set inserted 1
            }
        } else {
            lappend result $line
        }
    }
    return $result
}

# RUNS
# The deck's title line, the corner's models, temperature and supply, the
# netlists, then the rest of the deck. $ROOT in the deck stands for the
# project as in signoff, and $ROOT/build for build when it is given, so a
# study reads the bench devices of its own build. The folder is emptied
# first, so a failed run leaves no figures of an earlier one.
proc study::run {folder deck netlists corner {build ""}} {
    variable root
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file delete -force $folder
    file mkdir $folder
    set source [figures::read_text $deck]
    if {$build ne ""} {
        set source [string map [list {$ROOT/build/} [file normalize $build]/] $source]
    }
    set lines [split [string map [list {$ROOT} $root] $source] \n]
    set text [list [lindex $lines 0] {*}[models $corner] \
                  ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"]
    foreach netlist $netlists {
        if {![file exists $netlist]} {
            error "no netlist $netlist"
        }
        lappend text ".include [file normalize $netlist]"
    }
    lappend text {*}[lrange $lines 1 end]
    write_text [file join $folder run.sp] [join $text \n]\n
    write_text [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n"
    set output [file join $folder output.txt]
    if {[catch {exec sh -c {cd "$0" && ngspice -b run.sp > output.txt 2>&1} $folder}]} {
        error "ngspice failed on [file tail $deck] at [dict get $corner name], see $output"
    }
    figures::refuse_errors $output
    return $output
}

# Netlists of ota_bias and its primitives
proc study::ota_bias {outdir} {
    variable root
    if {[catch {exec tclsh [file join $root blocks ota_bias ota_bias.tcl] -outdir $outdir} message]} {
        error "ota_bias generator failed: $message"
    }
    set netlists {}
    foreach path [glob -directory [file join $outdir spice] *.spice] {
        lappend netlists $path
    }
    return [lsort $netlists]
}
