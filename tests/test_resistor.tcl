source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] simulation.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root colmatch sizing resistor.tcl]
source [file join $root blocks ota_bias design.tcl]
lappend auto_path [file join $root colmatch]
package require colmatch
set cases [file join $root tests cases]
set runs [file join $root build run tests test_resistor]

# The model leaves out the body's voltage and substrate terms, which stay
# under 0.02 % at 0.1 V across these arrays.
set tolerance 0.002
set typical {sheet nominal process tt temperature 27 coefficient 0}

proc model_kohm {array conditions} {
    expr {[colmatch::sizing::resistor::resistance $array $conditions] / 1e3}
}

# Simulated resistance against the model at tt 27 C
proc against_model {simulated_kohm array} {
    global tolerance typical
    figures::agree $simulated_kohm [model_kohm $array $typical] $tolerance resistance
}

# A folder of model files: the kit's own, with name replaced by a case or
# left out when case is empty
proc kit_copy {folder name case} {
    global env
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $kit *.spice] {
        if {[file tail $path] ne $name} {
            file copy $path $folder
        }
    }
    if {$case ne ""} {
        file copy [case $case] [file join $folder $name]
    }
    return $folder
}

# KIT TERMS
set terms [colmatch::sizing::resistor::model]
foreach {term value} {
    offset 0.0592 narrowing 0.056 polycd_factor 2 head 188.2 head_width 1.41
    crowding 0.0672 crowding_width 0.69 heads 2 plate 1.0 plate_extension 2.08
    tc1_a -1.47e-3 tc1_b 5e-7 tc2 2.7e-6 tnom 25 head_tc1 -4.3e-4 head_tc2 -1.3e-5
} {
    harness::expect_near "resistor: kit term $term" {dict get $terms $term} $value 1e-12
}
harness::expect_near "resistor: kit sheet with R high" {
    colmatch::sizing::resistor::sheet high
} 2300.0 1e-9
harness::expect_near "resistor: kit plate capacitance per um2" {
    colmatch::sizing::resistor::plate_model
} 1.06e-16 1e-25

# HAND VALUES
# One 1.41 um segment of netlist length 4.535 um by hand: weff 1.354 um, a
# head of 188.2 / (weff + 1.41) at each end with its coefficient at 27 C.
set head_27 [expr {188.2 / (1.354 + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)}]
set body_25 [expr {2000 * (4.535 - 0.0592) / 1.354}]
harness::expect_near "resistor: 1.41 um segment at tt 27 C" {
    model_kohm {-width 1.41 -length 4.375 -segments 1} $typical
} [expr {($body_25 + 2 * $head_27) / 1e3}] 1e-9
harness::expect_near "resistor: 1.41 um segment with the body's coefficient" {
    model_kohm {-width 1.41 -length 4.375 -segments 1} [dict replace $typical coefficient 1]
} [expr {($body_25 * (1 - 2.47e-3 * 2 + 2.7e-6 * 4) + 2 * $head_27) / 1e3}] 1e-9
harness::expect_near "resistor: 1.41 um segment with R high, heads 1.125 times" {
    model_kohm {-width 1.41 -length 4.375 -segments 1} [dict replace $typical sheet high]
} [expr {(2300 * (4.535 - 0.0592) / 1.354 + 2 * 1.125 * $head_27) / 1e3}] 1e-9
# Under 0.69 um the body and head widths lose 0.0672 (0.69 - w).
set narrow [expr {0.35 - 0.056 - 0.0672 * 0.34}]
harness::expect_near "resistor: 0.35 um segment narrowed for current crowding" {
    model_kohm {-width 0.35 -length 0.35 -segments 1} $typical
} [expr {(2000 * (0.51 - 0.0592) / $narrow + 2 * 188.2 / ($narrow + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)) / 1e3}] 1e-9
# sw_polycd at ss is 5.5e-9, added to widths in um as the kit writes it
harness::expect_near "resistor: ss width term" {
    colmatch::sizing::resistor::width 1.41 ss
} [expr {1.354 + 1.1e-8}] 1e-15
harness::expect_near "resistor: plate capacitance of a 1.41 um, two-segment array" {
    colmatch::sizing::resistor::plate_capacitance {-width 1.41 -length 1.5 -segments 2} $typical
} [expr {2 * 1.06e-16 * 1.354 * (1.66 + 2.08)}] 1e-24
foreach {label array conditions} [list \
    "bias core at tt 27 C" $::ota_bias::resistor $typical \
    "bias core with R low at 125 C and its coefficient" $::ota_bias::resistor {sheet low process ff temperature 125 coefficient 1} \
    "narrow array" {-width 0.35 -length 2 -segments 3} $typical] {
    harness::expect_near "resistor: length inverts resistance, $label" {
        colmatch::sizing::resistor::length [dict get $array -width] [dict get $array -segments] \
            [colmatch::sizing::resistor::resistance $array $conditions] $conditions
    } [dict get $array -length] 1e-9
}

# LIMIT
set bias_kohm [model_kohm $::ota_bias::resistor $typical]
foreach {label factor} [list "0.19 % above" 1.0019 "0.19 % below" [expr {1 / 1.0019}]] {
    harness::expect_true "resistor: simulated $label the model agrees" {
        expr {[against_model [expr {$bias_kohm * $factor}] $::ota_bias::resistor] < $tolerance}
    }
}
foreach {label factor} [list "0.21 % above" 1.0021 "0.21 % below" [expr {1 / 1.0021}]] {
    harness::expect_error "resistor: simulated $label the model refused" {
        against_model [expr {$bias_kohm * $factor}] $::ota_bias::resistor
    } "resistances * differ by 0.2100 %, over 0.2000 %"
}
foreach value {nan -1 0 {}} {
    harness::expect_error "resistor: simulated {$value} refused" {
        against_model $value $::ota_bias::resistor
    } "resistance * is not a positive number"
}

# CONDITIONS AND ARRAYS
foreach {label conditions pattern} {
    "unknown sheet" {sheet typical process tt temperature 27 coefficient 0} "*sheet typical is not one of nominal, high, low"
    "unknown process" {sheet nominal process nokit temperature 27 coefficient 0} "*process nokit is not one of tt, ss, ff, sf, fs"
    "temperature not a number" {sheet nominal process tt temperature nan coefficient 0} "*temperature must be a number in C, got {nan}"
    "coefficient not 0 or 1" {sheet nominal process tt temperature 27 coefficient 2} "*coefficient must be 0 or 1, got {2}"
    "missing process" {sheet nominal temperature 27 coefficient 0} "*conditions have no process*"
    "unknown entry" {sheet nominal process tt temperature 27 coefficient 0 corner tt} "*conditions have an unknown entry corner"
    "odd list" {sheet nominal process} "*conditions must be a list of names and values*"
} {
    harness::expect_error "resistor: $label refused" {
        colmatch::sizing::resistor::resistance $::ota_bias::resistor $conditions
    } "colmatch::sizing::resistor::resistance: [string range $pattern 1 end]"
}
foreach {label array pattern} {
    "array without segments" {-width 1.41 -length 4.375} "*the array has no -segments"
    "negative length" {-width 1.41 -length -1 -segments 2} "*-length must be a positive number in um, got {-1}"
    "width nan" {-width nan -length 1 -segments 2} "*-width must be a positive number in um, got {nan}"
    "no segments" {-width 1.41 -length 1 -segments 0} "*-segments must be a whole number of at least 1, got {0}"
} {
    harness::expect_error "resistor: $label refused" {
        colmatch::sizing::resistor::resistance $array $typical
    } $pattern
}
harness::expect_error "resistor: a resistance within the heads refused" {
    colmatch::sizing::resistor::length 1.41 2 200 $typical
} "*200 ohm in 2 segments is no more than their heads"

# GARBLED AND MISSING KIT FILES
foreach {label name pattern} {
    "head in another form" res_model_head_form "the rhead0 of sky130_fd_pr__res_xhigh_po in * is not readable"
    "leff offset cut short" res_model_leff_cut "the leff of sky130_fd_pr__res_xhigh_po in * is not readable"
    "resbody without tc2" res_model_no_tc2 "the resbody of sky130_fd_pr__res_xhigh_po in * is not readable"
    "one head scaled" res_model_head_scaled "the heads of sky130_fd_pr__res_xhigh_po in * are not readable"
    "plates of two lengths" res_model_plate_length "the plate capacitance of sky130_fd_pr__res_xhigh_po in * is not readable"
    "subcircuit without .ends" res_model_no_ends "no sky130_fd_pr__res_xhigh_po subcircuit in *"
    "missing model file" res_model_absent "no model file *"
} {
    harness::expect_error "resistor: model with $label refused" {
        colmatch::sizing::resistor::model [case $name.spice]
    } $pattern
}
harness::expect_error "resistor: plate model with its area value in the expression refused" {
    colmatch::sizing::resistor::plate_model [case res_plate_garbled.spice]
} "the capacitance of sky130_fd_pr__model__parasitic__cap_p2ps in * is not readable"
harness::expect_error "resistor: garbled sheet refused" {
    colmatch::sizing::resistor::parameter [case parameters_res_garbled.spice] sw_sky130_fd_pr__res_xhigh_po_rs
} "parameter sw_sky130_fd_pr__res_xhigh_po_rs in * is not readable: *"
harness::expect_error "resistor: missing head parameter refused" {
    colmatch::sizing::resistor::parameter [case parameters_res_garbled.spice] sw_poly_head_res
} "no parameter sw_poly_head_res in *"

# The same faults through resistance, on copies of the kit's files
foreach {label name case pattern} {
    "a garbled model" models_resistors.spice res_model_head_form.spice "the rhead0 of *"
    "no model file" models_resistors.spice "" "no model file *models_resistors.spice"
    "a garbled sheet" parameters_res_nom.spice parameters_res_garbled.spice "parameter sw_sky130_fd_pr__res_xhigh_po_rs in * is not readable: *"
    "no fet parameters at tt" parameters_fet_tt.spice "" "no parameter file *parameters_fet_tt.spice"
} {
    set colmatch::sizing::resistor::kit [kit_copy [file join $runs kit [file rootname $name]] $name $case]
    harness::expect_error "resistor: resistance on $label refused" {
        colmatch::sizing::resistor::resistance $::ota_bias::resistor $typical
    } $pattern
}
set colmatch::sizing::resistor::kit ""

# AGAINST NGSPICE
# Schematic netlists of the arrays, 0.1 V across, tt 27 C: the bias core's
# array and the gallery's 5 kOhm array as make cells built them, the OTA's Rz
# as the sizing left it in its design point, and the least legal array.
set point_file [file join $root build sizing miller_ota.tcl]
harness::expect "resistor: design point of the sizing present" {
    if {![file exists $point_file]} {
        error "no design point $point_file (make sizing writes it)"
    }
    source $point_file
    info exists miller_ota::point::rz
} 1
# A bench with its array swapped for the given one, and the array's netlist
# from the generator
proc swapped_deck {name deck array} {
    global root runs
    set folder [file join $runs ${name}_cell]
    file delete -force $folder
    set cell [colmatch::res_array {*}$array -outdir $folder]
    set text [figures::read_text [file join $root benches $deck]]
    if {[regsub -all -line {^(XARRAY a b 0 )\S+\s*$} $text "\\1$cell" text] != 1} {
        error "$deck has no single XARRAY line"
    }
    write_text [file join $folder $name.sp] $text
    list [file join $folder $name.sp] [file join $folder spice $cell.spice]
}
set sized {}
harness::expect_true "resistor: sized Rz netlist written" {
    set sized [swapped_deck sized_rz res_rz.sp $miller_ota::point::rz]
    file exists [lindex $sized 1]
}
set core {}
harness::expect_true "resistor: bias core's array netlist written" {
    set core [swapped_deck bias_core res_array.sp $::ota_bias::resistor]
    file exists [lindex $core 1]
}

set arrays [list \
    bias_core [lindex $core 0] $::ota_bias::resistor [lindex $core 1] \
    gallery_rz [file join $root benches res_rz.sp] {-width 1.41 -length 1.5 -segments 2} {} \
    sized_rz [lindex $sized 0] [expr {[info exists miller_ota::point::rz] ? $miller_ota::point::rz : {}}] [lindex $sized 1] \
    narrow [case res_narrow.sp] {-width 0.35 -length 0.35 -segments 1} {}]
foreach {name deck array netlist} $arrays {
    set cell [expr {[llength $array] ? [colmatch::res_array_name {*}$array] : $name}]
    if {$netlist eq ""} {
        harness::expect "resistor: $cell built" {
            ensure_cells [list $cell]
        } built
        set netlist [file join $root build spice $cell.spice]
    }
    harness::expect_true "resistor: $name $cell simulated within 0.2 % of the model" {
        # A bench that applies the shared coefficient step is held to the
        # model with its coefficient, 0.5 % under the plain value at 27 C.
        set conditions $typical
        if {[string match "*benches/resistor_tc.ctl*" [figures::read_text $deck]]} {
            dict set conditions coefficient 1
        }
        simulate $name $deck $netlist
        set simulated [run_figure $name r_kohm]
        set model [model_kohm $array $conditions]
        set difference [figures::agree $simulated $model $tolerance resistance]
        puts [format "info resistor: %s %s at tt 27 C, model %.4f kOhm, simulated %.4f kOhm, %+.4f %%" \
                  $name $cell $model $simulated [expr {100 * ($simulated / $model - 1)}]]
        expr {$difference < $tolerance}
    }
}

harness::summary
