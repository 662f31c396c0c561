source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root colmatch pattern.tcl]

# CENTROIDS
foreach fingers {2 4 8} {
    set rows [colmatch::pattern::pair_rows $fingers]
    set centroids [colmatch::pattern::centroids $rows]
    harness::expect "pattern: halves share a centroid, $fingers fingers" {
        expr {[dict get $centroids A] eq [dict get $centroids B]}
    } 1
    harness::expect "pattern: $fingers fingers per half in each row" {
        set counts {}
        foreach row $rows {
            lappend counts [expr {2 * [llength [lsearch -all $row A]]}] [expr {2 * [llength [lsearch -all $row B]]}]
        }
        lsort -unique $counts
    } $fingers
}

harness::expect "pattern: four fingers give ABBA over BAAB" {
    colmatch::pattern::pair_rows 4
} {{A B B A} {B A A B}}

harness::expect "pattern: centroid of a hand-placed row" {
    colmatch::pattern::centroids {{A A B} {B B A}}
} {A {1.0 0.3333333333333333} B {1.0 0.6666666666666666}}

# REFUSALS
harness::expect_error "pattern: odd finger count refused" {
    colmatch::pattern::pair_rows 3
} "*-fingers must be an even count*got 3"
harness::expect_error "pattern: zero fingers refused" {
    colmatch::pattern::pair_rows 0
} "*-fingers must be an even count*"
harness::expect_error "pattern: fraction refused" {
    colmatch::pattern::pair_rows 2.5
} "*-fingers must be an even count*"

# RUNS
harness::expect "pattern: runs of a split row" {
    colmatch::pattern::runs {A A B B B B A A}
} {{A A} {B B B B} {A A}}

harness::summary
