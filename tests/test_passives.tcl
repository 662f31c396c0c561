source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] simulation.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root colmatch sizing resistor.tcl]
set cases [file join $root tests cases]
set runs [file join $root build run tests test_passives]

set mim_cell cm_mimcap_u11p03_2x4_g4x4
set array_cell cm_res_xhpo_w1p41_l4p375_s4
set rz_cell cm_res_xhpo_w1p41_l1p5_s2
set hand_tolerance 0.10
set unit_tolerance 0.01

# KIT PARAMETERS

proc kit_file {name} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file join $env(PDK_ROOT) sky130A libs.tech combined continuous $name
}

# A parameter written as {nominal+corner_factor*offset}. sky130.lib.spice
# sets corner_factor to 1 in every section; the statistical terms after the
# braces are off outside the mc section.
proc kit_parameter {path name} {
    if {![file exists $path]} {
        error "no parameter file $path"
    }
    set number $figures::number
    foreach line [split [figures::read_text $path] \n] {
        if {![regexp "^\\.param\\s+$name\\s*=" $line]} {
            continue
        }
        if {![regexp "=\\s*\\{\\s*($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*\\}" \
                $line -> nominal offset]} {
            error "parameter $name in $path is not readable: [string trim $line]"
        }
        return [expr {double($nominal) + 1.0 * double($offset)}]
    }
    error "no parameter $name in $path"
}

# HAND VALUES

# sky130_fd_pr__cap_mim_m3_1 in models_capacitors.spice: the area value
# applies to the drawn sides each grown by dw.
proc mim_unit_ff {side} {
    set parameters [kit_file parameters_cap_nom.spice]
    set area_ff [expr {1e15 * [kit_parameter $parameters sw_cap_mim_ca]}]
    set grown [expr {$side + 1e6 * [kit_parameter $parameters sw_cap_mim_dw]}]
    expr {$area_ff * $grown * $grown}
}

# Resistor arrays by the model of colmatch/sizing/resistor.tcl at tt 27 C,
# with the body as ngspice simulates it
set typical {sheet nominal process tt temperature 27 coefficient 0}

proc res_segment_ohm {width length} {
    colmatch::sizing::resistor::segments_ohm [list [list $width $length]] $::typical
}

proc res_array_kohm {width body segments} {
    expr {[colmatch::sizing::resistor::resistance [list -width $width -length $body -segments $segments] $::typical] / 1e3}
}

# COMPARISON ON HAND NUMBERS
foreach {label tolerance agreeing refused} {
    "10 %" 0.10 1099 1101
    "1 %" 0.01 1009.9 1010.1
    "1 %" 0.01 1009 1011
} {
    harness::expect_true "passives: $label, $agreeing against 1000 agrees, larger first" {
        expr {[figures::agree $agreeing 1000 $tolerance] < $tolerance}
    }
    harness::expect_true "passives: $label, $agreeing against 1000 agrees, larger second" {
        expr {[figures::agree 1000 $agreeing $tolerance] < $tolerance}
    }
    harness::expect_error "passives: $label, $refused against 1000 refused, larger first" {
        figures::agree $refused 1000 $tolerance
    } "values * differ by * %, over *"
    harness::expect_error "passives: $label, $refused against 1000 refused, larger second" {
        figures::agree 1000 $refused $tolerance
    } "values * differ by * %, over *"
}
harness::expect_error "passives: a factor of 2 refused at 10 %" {
    figures::agree 2000 1000 0.10
} "values * differ by 100.0000 %*"
foreach value {nan -1000 0 {}} {
    harness::expect_error "passives: value {$value} refused" {
        figures::agree $value 1000 0.10
    } "value * is not a positive number"
}

# COMPARISON ON GARBLED OUTPUT
harness::expect_near "passives: group capacitance read from an ngspice output" {
    output_figure [case mim_output_ok.out] c_group_ff
} 1060.863 1e-6
harness::expect_near "passives: resistance read from an ngspice output" {
    output_figure [case res_output_ok.out] r_kohm
} 26.98836 1e-9
foreach {label name figure pattern} {
    "empty MiM output" mim_output_empty c_group_ff "empty ngspice output*"
    "nan group capacitance" mim_output_nan c_group_ff "figure c_group_ff is not a number: nan"
    "missing group line" mim_output_no_group c_group_ff "no figure c_group_ff"
    "missing MiM output file" mim_output_absent c_group_ff "no ngspice output at *"
    "empty resistor output" res_output_empty r_kohm "empty ngspice output*"
    "nan resistance" res_output_nan r_kohm "figure r_kohm is not a number: nan"
    "missing resistance line" res_output_no_r r_kohm "no figure r_kohm"
    "missing resistor output file" res_output_absent r_kohm "no ngspice output at *"
} {
    harness::expect_error "passives: $label refused" {
        figures::agree [output_figure [case $name.out] $figure] 1000 0.10
    } $pattern
}

# HAND VALUES FROM THE KIT
harness::expect_near "passives: kit area value is 2 fF/um2" {
    expr {1e15 * [kit_parameter [kit_file parameters_cap_nom.spice] sw_cap_mim_ca]}
} 2.0 1e-12
harness::expect_near "passives: kit high corner area value is 2.23 fF/um2" {
    expr {1e15 * [kit_parameter [kit_file parameters_cap_high.spice] sw_cap_mim_ca]}
} 2.23 1e-12
harness::expect_near "passives: kit xhigh_po sheet is 2000 ohm" {
    kit_parameter [kit_file parameters_res_nom.spice] sw_sky130_fd_pr__res_xhigh_po_rs
} 2000.0 1e-9
harness::expect_near "passives: hand group of four 11.03 um units is 999.9 fF" {
    expr {4 * [mim_unit_ff 11.03]}
} 999.9 0.1
harness::expect_near "passives: hand 27 k array is 26.99 kOhm" {
    res_array_kohm 1.41 4.375 4
} 26.99 0.01
harness::expect_near "passives: hand 5 k array is 5.00 kOhm" {
    res_array_kohm 1.41 1.5 2
} 5.00 0.01
harness::expect_error "passives: missing parameter file refused" {
    kit_parameter [case parameters_absent.spice] sw_cap_mim_ca
} "no parameter file *"
harness::expect_error "passives: garbled parameter refused" {
    kit_parameter [case parameters_garbled.spice] sw_cap_mim_ca
} "parameter sw_cap_mim_ca in * is not readable: *"
harness::expect_error "passives: missing parameter refused" {
    kit_parameter [case parameters_garbled.spice] sw_rnw
} "no parameter sw_rnw in *"

# CELLS AND EXTRACTION
harness::expect "passives: cells built" {
    ensure_cells [list $mim_cell $array_cell $rz_cell]
} built
foreach cell [list $mim_cell $array_cell $rz_cell] {
    harness::expect "passives: $cell extracted" {
        file tail [extract $cell]
    } $cell.spice
}

# SIMULATIONS
set benches [file join $root benches]
foreach {name deck netlist} [list \
    mim_schematic [file join $benches mim_group.sp] [file join $root build spice $mim_cell.spice] \
    mim_extracted [file join $benches mim_group.sp] [file join $root build extracted $mim_cell.spice] \
    mim_unit [case mim_unit.sp] "" \
    array_extracted [file join $benches res_array.sp] [file join $root build extracted $array_cell.spice] \
    segment [case res_segment.sp] "" \
    rz_extracted [file join $benches res_rz.sp] [file join $root build extracted $rz_cell.spice]] {
    harness::expect "passives: [file tail $deck] runs on $name" {
        file tail [simulate $name $deck $netlist]
    } output.txt
}

# EXTRACTED AGAINST HAND VALUES
harness::expect_true "passives: extracted group capacitance within 10 % of the hand value" {
    set difference [figures::agree [run_figure mim_extracted c_group_ff] \
        [expr {4 * [mim_unit_ff 11.03]}] $hand_tolerance]
    expr {$difference <= $hand_tolerance}
}
harness::expect_true "passives: extracted 27 k array within 10 % of the hand value" {
    set difference [figures::agree [run_figure array_extracted r_kohm] \
        [res_array_kohm 1.41 4.375 4] $hand_tolerance]
    expr {$difference <= $hand_tolerance}
}
harness::expect_true "passives: extracted 5 k array within 10 % of the hand value" {
    set difference [figures::agree [run_figure rz_extracted r_kohm] \
        [res_array_kohm 1.41 1.5 2] $hand_tolerance]
    expr {$difference <= $hand_tolerance}
}

# UNIT COUNTS
harness::expect_true "passives: simulated unit within 1 % of its hand value" {
    set difference [figures::agree [run_figure mim_unit c_unit_ff] [mim_unit_ff 11.03] $unit_tolerance]
    expr {$difference <= $unit_tolerance}
}
harness::expect_true "passives: schematic group is four units within 1 %" {
    set difference [figures::agree [run_figure mim_schematic c_group_ff] \
        [expr {4 * [run_figure mim_unit c_unit_ff]}] $unit_tolerance]
    expr {$difference <= $unit_tolerance}
}
harness::expect_true "passives: simulated segment within 1 % of its hand value" {
    set difference [figures::agree [expr {1e3 * [run_figure segment r_kohm]}] \
        [res_segment_ohm 1.41 4.535] $unit_tolerance]
    expr {$difference <= $unit_tolerance}
}
harness::expect_true "passives: extracted 27 k array is four segments within 1 %" {
    set difference [figures::agree [run_figure array_extracted r_kohm] \
        [expr {4 * [run_figure segment r_kohm]}] $unit_tolerance]
    expr {$difference <= $unit_tolerance}
}

# COUPLING
harness::expect "passives: schematic groups do not couple" {
    run_figure mim_schematic c_coupling_ff
} 0.0
harness::expect_true "passives: extracted coupling of top1 to top2 under 5 % of the group" {
    expr {[run_figure mim_extracted c_coupling_ff] > 0 &&
        [run_figure mim_extracted c_coupling_ff] < 0.05 * [run_figure mim_extracted c_group_ff]}
}

harness::summary
