source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs [file join $root build run tests test_mirror_ratio]

set nfet_cell cm_mirror_nfet_w2_l4_r1x1_d1
set pfet_cell cm_mirror_pfetlvt_w1_l1_r1x6x25_d1
set tolerance 0.005

# HELPERS

proc case {name} {
    global cases
    file join $cases $name.out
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

# Relative difference of two current ratios, taken against the smaller one
proc ratios_agree {first second tolerance} {
    foreach value [list $first $second] {
        if {![is_number $value] || $value <= 0} {
            error "ratio $value is not a positive number"
        }
    }
    set difference [expr {abs($first - $second) / min($first, $second)}]
    if {$difference > $tolerance} {
        error [format "ratios %.6g and %.6g differ by %.4f %%, over %.4f %%" \
            $first $second [expr {100 * $difference}] [expr {100 * $tolerance}]]
    }
    return $difference
}

proc compare_outputs {first_path second_path name tolerance} {
    ratios_agree [figure [read_figures $first_path] $name] \
        [figure [read_figures $second_path] $name] $tolerance
}

proc subcircuit_ports {path cell} {
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> ports]} {
            return [string trim $ports]
        }
    }
    error "no subcircuit $cell in $path"
}

# Builds the cells with make when a schematic netlist is missing.
proc ensure_cells {cells} {
    global root
    set missing {}
    foreach cell $cells {
        if {![file exists [file join $root build spice $cell.spice]]} {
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
        if {![file exists [file join $root build spice $cell.spice]]} {
            error "make cells did not write build/spice/$cell.spice"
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

# One ngspice run of a bench on one netlist at tt and 27 C, in its own folder.
# The models and the netlist go in after the bench's title line.
proc simulate {name bench netlist} {
    global root runs env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![file exists $netlist]} {
        error "no netlist $netlist"
    }
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n"
    set lines [split [read_text [file join $root benches $bench]] \n]
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [join [list [lindex $lines 0] \
        ".lib \"$models\" tt" \
        ".temp 27" \
        ".param vdd=1.8" \
        ".include \"$netlist\"" \
        {*}[lrange $lines 1 end]] \n]
    write_text [file join $folder deck.sp] $deck
    set output [file join $folder output.txt]
    if {[catch {exec sh -c {cd "$0" && ngspice -b deck.sp > output.txt 2>&1} $folder}]} {
        error "ngspice failed on $bench with $netlist, see $output"
    }
    foreach line [split [read_text $output] \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice: [string trim $line], see $output"
        }
    }
    return $output
}

# COMPARISON ON HAND NUMBERS
harness::expect_true "mirror: 0.49 % apart agrees, larger first" {
    expr {[ratios_agree 1.0049 1.0 0.005] < 0.005}
}
harness::expect_true "mirror: 0.49 % apart agrees, larger second" {
    expr {[ratios_agree 1.0 1.0049 0.005] < 0.005}
}
harness::expect_error "mirror: 0.51 % apart refused, larger first" {
    ratios_agree 1.0051 1.0 0.005
} "ratios * differ by 0.5100 %*"
harness::expect_error "mirror: 0.51 % apart refused, larger second" {
    ratios_agree 1.0 1.0051 0.005
} "ratios * differ by 0.5100 %*"
harness::expect_true "mirror: tolerance is the argument" {
    expr {[ratios_agree 1.0051 1.0 0.006] < 0.006}
}
harness::expect_error "mirror: negative ratio refused" {
    ratios_agree -1.0 -1.0 0.005
} "ratio -1.0 is not a positive number"
harness::expect_error "mirror: nan ratio refused" {
    ratios_agree nan 1.0 0.005
} "ratio nan is not a positive number"

# COMPARISON ON GARBLED OUTPUT
harness::expect_near "mirror: ratio read from an ngspice output" {
    figure [read_figures [case mirror_output_ok]] out1_ratio
} 1.0 1e-9
harness::expect "mirror: an output agrees with itself" {
    compare_outputs [case mirror_output_ok] [case mirror_output_ok] out1_ratio 0.005
} 0.0
foreach {label name pattern} {
    "empty output" mirror_output_empty "empty ngspice output*"
    "nan ratio" mirror_output_nan "figure out1_ratio is not a number: nan"
    "missing ratio line" mirror_output_no_ratio "no figure out1_ratio"
    "missing output file" mirror_output_absent "no ngspice output at *"
} {
    harness::expect_error "mirror: $label refused, bad output first" {
        compare_outputs [case $name] [case mirror_output_ok] out1_ratio 0.005
    } $pattern
    harness::expect_error "mirror: $label refused, bad output second" {
        compare_outputs [case mirror_output_ok] [case $name] out1_ratio 0.005
    } $pattern
}

# CELLS AND EXTRACTION
set nfet_schematic [file join $root build spice $nfet_cell.spice]
set pfet_schematic [file join $root build spice $pfet_cell.spice]
set nfet_extracted [file join $root build extracted $nfet_cell.spice]

harness::expect "mirror: cells built" {
    ensure_cells [list $nfet_cell $pfet_cell]
} built
harness::expect "mirror: nfet cell extracted" {
    file tail [extract $nfet_cell]
} $nfet_cell.spice
foreach {label path cell ports} [list \
    "nfet schematic" $nfet_schematic $nfet_cell {ref out1 s b} \
    "nfet extracted" $nfet_extracted $nfet_cell {ref out1 s b} \
    "pfet schematic" $pfet_schematic $pfet_cell {ref out1 out2 s}] {
    harness::expect "mirror: $label ports" {
        subcircuit_ports $path $cell
    } $ports
}

# SIMULATIONS
foreach {name bench netlist} [list \
    nfet_schematic mirror_nfet.sp $nfet_schematic \
    nfet_extracted mirror_nfet.sp $nfet_extracted \
    pfet_schematic mirror_pfet.sp $pfet_schematic] {
    harness::expect "mirror: $bench runs on $name" {
        file tail [simulate $name $bench $netlist]
    } output.txt
}

proc run_figure {name figure} {
    global runs
    figure [read_figures [file join $runs $name output.txt]] $figure
}

# EXTRACTED AGAINST SCHEMATIC
harness::expect_true "mirror: extracted 1:1 ratio within 0.5 % of the schematic's" {
    set difference [compare_outputs [file join $runs nfet_extracted output.txt] \
        [file join $runs nfet_schematic output.txt] out1_ratio $tolerance]
    expr {$difference <= $tolerance}
}

# HAND RATIOS
harness::expect_near "mirror: 1:1 schematic ratio is 1" {
    run_figure nfet_schematic out1_ratio
} 1.0 0.01
harness::expect_near "mirror: pfet out1 carries 6 times the reference" {
    run_figure pfet_schematic out1_ratio
} 6.0 0.12
harness::expect_near "mirror: pfet out2 carries 25 times the reference" {
    run_figure pfet_schematic out2_ratio
} 25.0 0.5

# JUDGED FIGURES AGAINST THE RATIOS
foreach {name error ratio unit} {
    nfet_schematic ratio_err_pct out1_ratio 1
    nfet_extracted ratio_err_pct out1_ratio 1
    pfet_schematic ratio6_err_pct out1_ratio 6
    pfet_schematic ratio25_err_pct out2_ratio 25
} {
    harness::expect_near "mirror: $error on $name" {
        expr {[run_figure $name $error] - 100 * abs([run_figure $name $ratio] / $unit - 1)}
    } 0.0 1e-4
}

harness::summary
