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

# MIM GROUPS
proc unit_counts {placed count} {
    set cells [concat {*}$placed]
    set counts {}
    for {set g 0} {$g < $count} {incr g} {
        lappend counts [llength [lsearch -all $cells $g]]
    }
    return $counts
}

foreach {rows columns groups} {
    2 4 {4 4}
    3 3 {3 3 3}
    2 2 {4}
    4 4 {4 4 4 4}
    3 5 {5 5 5}
    1 9 {3 3 3}
    3 5 {3 3 3 3 3}
    8 8 {8 8 8 8 8 8 8 8}
    7 7 {1 6 12 30}
} {
    set placed [colmatch::pattern::common_centroid $rows $columns $groups]
    set centre [list [expr {($columns - 1) / 2.0}] [expr {($rows - 1) / 2.0}]]
    harness::expect_true "mim {$groups} in $rows x $columns: every group on the array centre" {
        set worst 0.0
        dict for {g point} [colmatch::pattern::centroids $placed] {
            lassign $point x y
            set worst [expr {max($worst, abs($x - [lindex $centre 0]), abs($y - [lindex $centre 1]))}]
        }
        expr {$worst < 1e-9}
    }
    harness::expect "mim {$groups} in $rows x $columns: units of each group" {
        unit_counts $placed [llength $groups]
    } $groups
    harness::expect "mim {$groups} in $rows x $columns: shape of the plan" {
        list [llength $placed] [lsort -unique [lmap row $placed {llength $row}]]
    } [list $rows $columns]
}

harness::expect "mim {4 4} in 2 x 4: hand-placed AABB over BBAA" {
    colmatch::pattern::common_centroid 2 4 {4 4}
} {{0 0 1 1} {1 1 0 0}}
harness::expect "mim {4 4} in 2 x 4: each unit's image is of its group" {
    set placed [colmatch::pattern::common_centroid 2 4 {4 4}]
    set cells [concat {*}$placed]
    set odd 0
    for {set k 0} {$k < 8} {incr k} {
        if {[lindex $cells $k] ne [lindex $cells [expr {7 - $k}]]} {
            incr odd
        }
    }
    set odd
} 0
harness::expect "mim {1 8} in 3 x 3: the single unit takes the centre" {
    lindex [colmatch::pattern::common_centroid 3 3 {8 1}] 1 1
} 1
harness::expect "mim: the same plan twice" {
    expr {[colmatch::pattern::common_centroid 4 4 {6 6 4}] eq [colmatch::pattern::common_centroid 4 4 {6 6 4}]}
} 1

harness::expect_error "mim: odd group without a centre unit refused" {
    colmatch::pattern::common_centroid 2 4 {3 5}
} "*-groups {3 5} has a group of odd count, which needs the centre unit, and a 2 x 4 array has none (odd-group rule)"
harness::expect_error "mim: odd group in odd rows and even columns refused" {
    colmatch::pattern::common_centroid 3 2 {3 3}
} "*-groups {3 3}*needs the centre unit*(odd-group rule)"
harness::expect_error "mim: two single units refused" {
    colmatch::pattern::common_centroid 3 3 {1 1 7}
} "*-groups {1 1 7} has 2 groups of one unit*(single-unit rule)"
harness::expect_error "mim: more odd groups than places refused" {
    colmatch::pattern::common_centroid 5 5 {3 3 3 3 3 3 3 3 1}
} "*-groups {3 3 3 3 3 3 3 3 1} has 9 groups of odd count*"
harness::expect_error "mim: zero group refused" {
    colmatch::pattern::common_centroid 2 2 {0 4}
} "*-groups holds whole unit counts of at least 1, got 0*"
harness::expect_error "mim: fractional group refused" {
    colmatch::pattern::common_centroid 2 2 {2.5 1.5}
} "*-groups holds whole unit counts of at least 1, got 2.5*"
harness::expect_error "mim: groups short of the array refused" {
    colmatch::pattern::common_centroid 2 4 {4 3}
} "*-groups {4 3} sums to 7 units, not the 8 of 2 x 4"
harness::expect_error "mim: groups over the array refused" {
    colmatch::pattern::common_centroid 2 4 {4 5}
} "*-groups {4 5} sums to 9 units, not the 8 of 2 x 4"
harness::expect_error "mim: no group refused" {
    colmatch::pattern::common_centroid 2 2 {}
} "*-groups needs one unit count or more*"
harness::expect_error "mim: zero rows refused" {
    colmatch::pattern::common_centroid 0 2 {4}
} "*-rows must be a whole number*"

# PNP ARRAY
foreach dummies {1 2 3} {
    set grid [colmatch::pattern::pnp_grid $dummies]
    set size [expr {3 + 2 * $dummies}]
    set centre [expr {($size - 1) / 2.0}]
    harness::expect "pnp -dummies $dummies: e1 and e8 on the array centre" {
        set centroids [colmatch::pattern::centroids $grid]
        list [dict get $centroids e1] [dict get $centroids e8]
    } [list [list $centre $centre] [list $centre $centre]]
    harness::expect "pnp -dummies $dummies: 1, 8 and the dummies" {
        set cells [concat {*}$grid]
        lmap name {e1 e8 d} {llength [lsearch -all $cells $name]}
    } [list 1 8 [expr {$size * $size - 9}]]
}
harness::expect "pnp: hand-placed 5 x 5" {
    colmatch::pattern::pnp_grid 1
} {{d d d d d} {d e8 e8 e8 d} {d e8 e1 e8 d} {d e8 e8 e8 d} {d d d d d}}
harness::expect "pnp: centroid of a hand-placed grid with e1 off the centre" {
    colmatch::pattern::centroids {{e8 e8 e8} {e8 e8 e1} {e8 e8 e8}}
} {e1 {2.0 1.0} e8 {0.875 1.0}}
harness::expect_error "pnp: no dummy ring refused" {colmatch::pattern::pnp_grid 0} "*-dummies must be a whole number of at least 1, got 0"
harness::expect_error "pnp: fraction of a ring refused" {colmatch::pattern::pnp_grid 1.5} "*-dummies must be a whole number*got 1.5"

harness::summary
