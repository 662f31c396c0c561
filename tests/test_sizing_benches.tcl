source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root colmatch sizing miller_ota.tcl]
set cases [file join $root tests cases sizing_values]

proc case {name} {
    global cases
    file join $cases $name
}

# READING A RUN'S FIGURES
set rows {dc_gain gbw offset_systematic}
harness::expect "sizing values: rows by corner, sample rows left out" {
    set values [miller_ota::read_values [case good.csv] $rows]
    list [dict keys $values] [dict keys [dict get $values gbw]] [dict get $values dc_gain ff_125_rclow]
} {{dc_gain gbw offset_systematic} {tt_27 ff_125_rclow} {69.8 schematic}}
harness::expect_error "sizing values: a missing file fails" {
    miller_ota::read_values [case no_such.csv] $rows
} "cannot read the sign-off figures *no_such.csv"
harness::expect_error "sizing values: another header fails" {
    miller_ota::read_values [case bad_header.csv] $rows
} "*does not start with the header*"
harness::expect_error "sizing values: a nan figure fails" {
    miller_ota::read_values [case nan_value.csv] $rows
} "*gbw at tt_27 is not a number: {nan}"
harness::expect_error "sizing values: a short line fails" {
    miller_ota::read_values [case short_line.csv] $rows
} "*expected five fields*"
harness::expect_error "sizing values: a row without figures fails" {
    miller_ota::read_values [case no_gbw.csv] $rows
} "*holds no figure of the row gbw"

# SIDE BY SIDE
proc fixed_prediction {row corner} {
    dict get {dc_gain 72.0 gbw 19.5 offset_systematic 0.7} $row
}
harness::expect "sizing values: predictions beside the figures" {
    miller_ota::against_benches [miller_ota::read_values [case good.csv] $rows] {gbw} {tt_27 ff_125_rclow} fixed_prediction
} {{gbw tt_27 19.5 20.1 schematic} {gbw ff_125_rclow 19.5 35.8 schematic}}
harness::expect_error "sizing values: a corner without a figure fails" {
    miller_ota::against_benches [miller_ota::read_values [case good.csv] $rows] {gbw} {tt_27 ss_m40_rchigh} fixed_prediction
} "the sign-off figures hold no gbw at ss_m40_rchigh"

# WORST CORNER
# Unequal figures in both orders, for a row with a min, one with a max and
# the offset row, which is judged by its size
foreach {label figures limit expected} {
    "min, least first" {a {60.0 s} b {70.0 s}} {name gain min 65} {a 60.0}
    "min, least second" {a {70.0 s} b {60.0 s}} {name gain min 65} {b 60.0}
    "max, greatest first" {a {140.0 s} b {130.0 s}} {name supply max 150} {a 140.0}
    "max, greatest second" {a {130.0 s} b {140.0 s}} {name supply max 150} {b 140.0}
    "offset, negative larger first" {a {-1.2 s} b {0.9 s}} {name offset_systematic min -2 max 2} {a -1.2}
    "offset, negative larger second" {a {0.9 s} b {-1.2 s}} {name offset_systematic min -2 max 2} {b -1.2}
} {
    harness::expect "sizing values: worst of $label" [list miller_ota::worst_figure $figures $limit] $expected
}
harness::expect_error "sizing values: no figures fails" {
    miller_ota::worst_figure {} {name gain min 65}
} "no figures of the row gain"
harness::expect_error "sizing values: a row without a bound fails" {
    miller_ota::worst_figure {a {1.0 s}} {name settling}
} "the row settling has no bound"

harness::summary
