# Placement patterns, free of Magic so that tclsh can test them.

namespace eval colmatch::pattern {}

# Two rows of two-finger units in cross-coupled order (ABBA over BAAB). The
# second row is the first with the halves exchanged, so both halves have equal
# counts in each row and their centroids meet in x and in y for any length.
proc colmatch::pattern::cross_coupled {units} {
    if {![string is integer -strict $units] || $units < 1} {
        error "colmatch: units per half and row must be a positive integer, got $units"
    }
    set base {A B B A}
    set first {}
    for {set i 0} {$i < 2 * $units} {incr i} {
        lappend first [lindex $base [expr {$i % 4}]]
    }
    set second [string map {A B B A} $first]
    return [list $first $second]
}

proc colmatch::pattern::pair_rows {fingers} {
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        error "colmatch: -fingers must be an even count of at least 2, got $fingers"
    }
    cross_coupled [expr {$fingers / 2}]
}

# Centroid of each name in rows of unit slots, slot pitch 1 and row pitch 1.
proc colmatch::pattern::centroids {rows} {
    set sums {}
    set y 0
    foreach row $rows {
        set x 0
        foreach name $row {
            dict lappend sums $name [list $x $y]
            incr x
        }
        incr y
    }
    set result {}
    foreach name [lsort [dict keys $sums]] {
        set sx 0.0
        set sy 0.0
        set points [dict get $sums $name]
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        set n [llength $points]
        dict set result $name [list [expr {$sx / $n}] [expr {$sy / $n}]]
    }
    return $result
}

# Runs of one name, for the diffusion breaks of split-source rows.
proc colmatch::pattern::runs {row} {
    set runs {}
    set current {}
    foreach name $row {
        if {$current ne {} && [lindex $current 0] ne $name} {
            lappend runs $current
            set current {}
        }
        lappend current $name
    }
    if {$current ne {}} {
        lappend runs $current
    }
    return $runs
}

# MIRROR ROWS
# The branches of a ratio list are spread along the first row: slots are
# taken from the centre outwards and handed out in proportion to each
# branch's count. The second row is the first reversed, which puts every
# branch's centroid on the array centre whatever the order of the first.
proc colmatch::pattern::mirror_rows {ratio {most 32}} {
    if {[llength $ratio] < 2} {
        error "colmatch: -ratio needs two or more branches, got {$ratio}"
    }
    foreach count $ratio {
        if {![string is integer -strict $count] || $count < 1} {
            error "colmatch: -ratio holds whole unit counts of at least 1, got $count in {$ratio}"
        }
    }
    set total [tcl::mathop::+ {*}$ratio]
    if {$total > $most} {
        error "colmatch: -ratio {$ratio} needs $total units a row, over the $most that colmatch draws"
    }

    # Slots from the centre outwards
    set slots {}
    set low [expr {($total - 1) / 2}]
    set high [expr {$low + 1}]
    while {[llength $slots] < $total} {
        if {$low >= 0} {
            lappend slots $low
            incr low -1
        }
        if {$high < $total && [llength $slots] < $total} {
            lappend slots $high
            incr high
        }
    }

    # Proportional hand-out
    set used [lrepeat [llength $ratio] 0]
    set row [lrepeat $total {}]
    for {set k 0} {$k < $total} {incr k} {
        set best -1
        set best_lag {}
        for {set b 0} {$b < [llength $ratio]} {incr b} {
            set count [lindex $ratio $b]
            if {[lindex $used $b] >= $count} continue
            set lag [expr {double($count) * ($k + 1) / $total - [lindex $used $b]}]
            if {$best < 0 || $lag > $best_lag} {
                set best $b
                set best_lag $lag
            }
        }
        lset used $best [expr {[lindex $used $best] + 1}]
        lset row [lindex $slots $k] $best
    }
    return [list $row [lreverse $row]]
}
