source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches study res_tc.tcl]
set cases [file join $root tests cases]
set runs [file join [pwd] study]

# TOLERANCES
# The resistance of the array's copy against the model of
# colmatch/sizing/resistor.tcl, which leaves out the voltage and substrate
# terms, under 0.1 % here.
set resistance_tolerance 0.002
# The core current against UT ln 8 / R, with and without the coefficient.
# The core departs from UT ln 8 / R by up to 14 % (its mirror's drain
# voltages and its PNPs), by nearly the same factor with and without the
# coefficient. The coefficient moves the current by up to 26 %, which moves
# the mirror's diode and output drain voltages apart by (2 n + 1) UT ln 1.26,
# about 30 mV at 125 C, and so the core's ratio by up to about 2 %. With the
# 2 um family unit the runs show at most 1.4 % (fs 125 C), with the 1 um
# unit of the earlier cell 2.1 %. The same tolerance holds the shared step
# against the scaled array, which apply the same factor to the body.
set ratio_tolerance 0.03

proc case {name} {
    global cases
    file join $cases $name
}

# COMPARISON ON HAND NUMBERS
foreach {label first second} {
    "larger first" 1.0299 1.0
    "larger second" 1.0 1.0299
} {
    harness::expect_true "res_tc: 2.99 % apart agrees, $label" {
        expr {[figures::agree $first $second $ratio_tolerance ratio] < $ratio_tolerance}
    }
}
foreach {label first second} {
    "larger first" 1.0301 1.0
    "larger second" 1.0 1.0301
} {
    harness::expect_error "res_tc: 3.01 % apart refused, $label" {
        figures::agree $first $second $ratio_tolerance ratio
    } "ratios * differ by 3.0100 %, over 3.0000 %"
}
foreach value {nan -1.0 0 {}} {
    harness::expect_error "res_tc: ratio {$value} refused" {
        figures::agree $value 1.0 $ratio_tolerance ratio
    } "ratio * is not a positive number"
    harness::expect_error "res_tc: current {$value} refused" {
        study::res_tc::ratio $value 2.0
    } "current * is not a positive number"
}
harness::expect_near "res_tc: hand current of 26.99 kOhm at 27 C" {
    study::res_tc::current_ua [dict create temp 27] 26990
} 1.99276 0.0001

# KIT VALUES
set limits [file join $root signoff miller_ota.limits.toml]
set corners [study::corners $limits]
harness::expect "res_tc: seventeen corners in the limits file" {
    dict size $corners
} 17
harness::expect_near "res_tc: body factor at -40 C, nominal sheet" {
    study::res_tc::body_factor [dict get $corners tt_m40] -40
} [expr {1 - 2.47e-3 * -65 + 2.7e-6 * 65 * 65}] 1e-9
harness::expect_near "res_tc: body factor at 125 C, low sheet" {
    study::res_tc::body_factor [dict get $corners ff_125_rclow] 125
} [expr {1 - 2.32e-3 * 100 + 2.7e-6 * 100 * 100}] 1e-9
harness::expect_error "res_tc: corner with an unknown resistor corner refused" {
    study::res_tc::conditions [dict create name odd process tt temp 27 res nokit cap nokit] 0
} "corner odd has res nokit, not one of typical, high, low"
harness::expect_error "res_tc: corner with unpaired res and cap refused" {
    study::models [dict create name odd process tt res high cap low]
} "corner odd has res high and cap low*"

# COMPARISON ON GARBLED OUTPUT
harness::expect_near "res_tc: current read from an ngspice output" {
    figures::value [figures::from_output [case res_tc_output_ok.out]] i_core_ua
} 3.789008 1e-9
foreach {label name pattern} {
    "empty output" res_tc_output_empty.out "empty ngspice output*"
    "nan current" res_tc_output_nan.out "figure i_core_ua is not a number: nan"
    "missing current line" res_tc_output_no_current.out "no figure i_core_ua"
    "missing output file" res_tc_output_absent.out "no ngspice output at *"
} {
    harness::expect_error "res_tc: $label refused" {
        figures::value [figures::from_output [case $name]] i_core_ua
    } $pattern
}

# SIMULATION
if {[catch {study::res_tc::run_all $runs} results]} {
    harness::report "res_tc: study runs" 0 $results
} else {
    harness::report "res_tc: study runs" 1 ""
    dict for {name both} $results {
        foreach kind {signed scaled} {
            set run [dict get $both $kind]
            harness::expect_true "res_tc: $name $kind, array copy against the resistor model" {
                expr {[figures::agree [dict get $run r_kohm] [dict get $run hand_kohm] $resistance_tolerance resistance] < $resistance_tolerance}
            }
        }
        set signed [dict get $both signed]
        set scaled [dict get $both scaled]
        harness::expect_true "res_tc: $name, core current against UT ln 8 / R with and without the coefficient" {
            set with [study::res_tc::ratio [dict get $scaled i_core_ua] [dict get $scaled hand_ua]]
            set without [study::res_tc::ratio [dict get $signed i_core_ua] [dict get $signed hand_ua]]
            expr {[figures::agree $with $without $ratio_tolerance ratio] < $ratio_tolerance}
        }
        # The shared step of benches/resistor_tc.ctl in the ptat bench
        # against the study's copy of the array with scaled bodies
        harness::expect_true "res_tc: $name, core current of the shared step against the scaled array" {
            set folder [file join $runs $name step]
            set netlists [study::ota_bias $folder]
            set output [study::run [file join $folder run] [file join $root benches ptat.sp] $netlists \
                            [dict get $corners $name] $folder]
            set stepped [figures::value [figures::from_output $output] i_core_ua]
            puts "res_tc: $name core current, shared step $stepped uA, scaled array [dict get $scaled i_core_ua] uA"
            expr {[figures::agree $stepped [dict get $scaled i_core_ua] $ratio_tolerance current] < $ratio_tolerance}
        }
        set temp [dict get $scaled temp]
        if {$temp != 27} {
            set sign [expr {$temp < 27 ? -1 : 1}]
            harness::expect_true "res_tc: $name, the coefficient moves the current the way R moves it" {
                expr {$sign * ([dict get $scaled i_core_ua] - [dict get $signed i_core_ua]) > 0}
            }
        }
    }
}

harness::summary
