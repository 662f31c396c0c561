source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] simulation.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs [file join $root build run tests test_mirror_ratio]

set nfet_cell cm_mirror_nfet_w2_l4_r1x1_d1
set pfet_cell cm_mirror_pfetlvt_w1_l1_r1x6x25_d1
set tolerance 0.005

# HELPERS

proc compare_outputs {first_path second_path name tolerance} {
    figures::agree [output_figure $first_path $name] [output_figure $second_path $name] \
        $tolerance ratio
}

proc subcircuit_ports {path cell} {
    foreach line [split [figures::read_text $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> ports]} {
            return [string trim $ports]
        }
    }
    error "no subcircuit $cell in $path"
}

# COMPARISON ON HAND NUMBERS
harness::expect_true "mirror: 0.49 % apart agrees, larger first" {
    expr {[figures::agree 1.0049 1.0 0.005 ratio] < 0.005}
}
harness::expect_true "mirror: 0.49 % apart agrees, larger second" {
    expr {[figures::agree 1.0 1.0049 0.005 ratio] < 0.005}
}
harness::expect_error "mirror: 0.51 % apart refused, larger first" {
    figures::agree 1.0051 1.0 0.005 ratio
} "ratios * differ by 0.5100 %*"
harness::expect_error "mirror: 0.51 % apart refused, larger second" {
    figures::agree 1.0 1.0051 0.005 ratio
} "ratios * differ by 0.5100 %*"
foreach {label first second} {
    "larger first" 100510 100000
    "larger second" 100000 100510
} {
    harness::expect_error "mirror: integer ratios 0.51 % apart refused, $label" {
        figures::agree $first $second 0.005 ratio
    } "ratios * differ by 0.5100 %*"
}
harness::expect_true "mirror: tolerance is the argument" {
    expr {[figures::agree 1.0051 1.0 0.006 ratio] < 0.006}
}
harness::expect_error "mirror: negative ratio refused" {
    figures::agree -1.0 -1.0 0.005 ratio
} "ratio -1.0 is not a positive number"
harness::expect_error "mirror: nan ratio refused" {
    figures::agree nan 1.0 0.005 ratio
} "ratio nan is not a positive number"

# COMPARISON ON GARBLED OUTPUT
harness::expect_near "mirror: ratio read from an ngspice output" {
    output_figure [case mirror_output_ok.out] out1_ratio
} 1.0 1e-9
harness::expect "mirror: an output agrees with itself" {
    compare_outputs [case mirror_output_ok.out] [case mirror_output_ok.out] out1_ratio 0.005
} 0.0
foreach {label name pattern} {
    "empty output" mirror_output_empty "empty ngspice output*"
    "nan ratio" mirror_output_nan "figure out1_ratio is not a number: nan"
    "missing ratio line" mirror_output_no_ratio "no figure out1_ratio"
    "missing output file" mirror_output_absent "no ngspice output at *"
} {
    harness::expect_error "mirror: $label refused, bad output first" {
        compare_outputs [case $name.out] [case mirror_output_ok.out] out1_ratio 0.005
    } $pattern
    harness::expect_error "mirror: $label refused, bad output second" {
        compare_outputs [case mirror_output_ok.out] [case $name.out] out1_ratio 0.005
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
set benches [file join $root benches]
foreach {name bench netlist} [list \
    nfet_schematic mirror_nfet.sp $nfet_schematic \
    nfet_extracted mirror_nfet.sp $nfet_extracted \
    pfet_schematic mirror_pfet.sp $pfet_schematic] {
    harness::expect "mirror: $bench runs on $name" {
        file tail [simulate $name [file join $benches $bench] $netlist]
    } output.txt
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
