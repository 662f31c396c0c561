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

# MIRROR ROWS
foreach ratio {{1 1} {1 2} {1 6 25} {3 5}} {
    set rows [colmatch::pattern::mirror_rows $ratio]
    set centroids [colmatch::pattern::centroids $rows]
    set total [tcl::mathop::+ {*}$ratio]
    set centre [expr {($total - 1) / 2.0}]
    harness::expect_true "mirror {$ratio}: every branch on the array centre" {
        set worst 0.0
        dict for {branch point} $centroids {
            lassign $point x y
            set worst [expr {max($worst, abs($x - $centre), abs($y - 0.5))}]
        }
        expr {$worst < 1e-9}
    }
    harness::expect "mirror {$ratio}: units of each branch in each row" {
        set counts {}
        foreach row $rows {
            set row_counts {}
            for {set b 0} {$b < [llength $ratio]} {incr b} {
                lappend row_counts [llength [lsearch -all $row $b]]
            }
            lappend counts $row_counts
        }
        lsort -unique $counts
    } [list $ratio]
}
harness::expect "mirror: second row is the first reversed" {
    lassign [colmatch::pattern::mirror_rows {1 3}] first second
    expr {$second eq [lreverse $first]}
} 1
harness::expect_error "mirror: zero in a ratio refused" {colmatch::pattern::mirror_rows {1 0}} "*-ratio holds whole unit counts*got 0*"
harness::expect_error "mirror: fraction in a ratio refused" {colmatch::pattern::mirror_rows {1 2.5}} "*-ratio holds whole unit counts*got 2.5*"
harness::expect_error "mirror: negative count refused" {colmatch::pattern::mirror_rows {-1 2}} "*-ratio holds whole unit counts*"
harness::expect_error "mirror: one branch refused" {colmatch::pattern::mirror_rows {4}} "*-ratio needs two or more branches*"
harness::expect_error "mirror: 33 units a row refused" {colmatch::pattern::mirror_rows {1 32}} "*needs 33 units a row, over the 32*"
harness::expect "mirror: 32 units a row accepted" {llength [lindex [colmatch::pattern::mirror_rows {1 31}] 0]} 32

harness::summary
