source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root colmatch]
package require colmatch

# Rule or "legal" and the options of each case
proc mim_rule_cases {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set cases {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {[catch {llength $line} length] || $length != 2 ||
            [lindex $line 0] ni {legal odd-group single-unit least-unit}} {
            error "$path:$number: cannot read {$line}"
        }
        lappend cases {*}$line
    }
    return $cases
}

set cases [mim_rule_cases [file join $root tests cases mim_rules.tcl]]

# EACH RULE REFUSED AND MET
set seen {}
foreach {verdict arguments} $cases {
    dict incr seen $verdict
    if {$verdict ne "legal"} {
        harness::expect_error "mim rules: {$arguments} refused by the $verdict rule" {
            colmatch::mimcap_array_name {*}$arguments
        } "*($verdict rule)"
        continue
    }
    set opts [dict create {*}$arguments]
    harness::expect "mim rules: {$arguments} accepted" {
        colmatch::mimcap_array_name {*}$arguments
    } [format "cm_mimcap_u%s_%dx%d_g%s" [colmatch::name_number [expr {round([dict get $opts -unit] * 1000)}]] \
           [dict get $opts -rows] [dict get $opts -columns] [join [dict get $opts -groups] x]]
    harness::expect_true "mim rules: {$arguments} has every group on the array centre" {
        set placed [colmatch::pattern::common_centroid [dict get $opts -rows] [dict get $opts -columns] [dict get $opts -groups]]
        set x [expr {([dict get $opts -columns] - 1) / 2.0}]
        set y [expr {([dict get $opts -rows] - 1) / 2.0}]
        set worst 0.0
        dict for {group point} [colmatch::pattern::centroids $placed] {
            set worst [expr {max($worst, abs([lindex $point 0] - $x), abs([lindex $point 1] - $y))}]
        }
        expr {$worst < 1e-9}
    }
}
harness::expect "mim rules: cases on both sides of every rule" {
    lmap verdict {legal odd-group single-unit least-unit} {expr {[dict exists $seen $verdict] && [dict get $seen $verdict] > 0}}
} {1 1 1 1}

# LEAST UNIT
# 3.2 (N - 1) + 0.76 um on two rows or more and 0.02 um less on one row
for {set count 2} {$count <= 7} {incr count} {
    harness::expect "mim rules: least unit of $count groups on two rows" {
        colmatch::mim::least_unit $count 2
    } [expr {3200 * ($count - 1) + 760}]
    harness::expect "mim rules: least unit of $count groups on one row" {
        colmatch::mim::least_unit $count 1
    } [expr {3200 * ($count - 1) + 740}]
}
harness::expect "mim rules: one group needs only capm.1" {
    list [colmatch::mim::least_unit 1 1] [colmatch::mim::least_unit 1 6]
} {1000 1000}
harness::expect "mim rules: no unit straps eight groups" {colmatch::mim::least_unit 8 2} ""

# CASE FILE
set garbled [file join [pwd] mim_rules_garbled.tcl]
set handle [open $garbled w]
puts $handle "odd-grup {-unit 10 -rows 2 -columns 2 -groups {4}}"
close $handle
harness::expect_error "mim rules: an unknown rule in the case file fails" {mim_rule_cases $garbled} "*cannot read*"
harness::expect_error "mim rules: a missing case file fails" {mim_rule_cases [file join [pwd] absent.tcl]} "*no such file*"

harness::summary
