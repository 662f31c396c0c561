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

# MIM GROUPS
# Common centroid by point reflection: each unit is paired with its image
# through the array centre, and a group made of whole pairs has its centroid
# on the centre. A group of odd count takes the centre unit. Further odd
# groups go two at a time: one takes three units whose offsets from the
# centre add up to nothing, the other their images.
proc colmatch::pattern::common_centroid {rows columns groups} {
    foreach {option value} [list -rows $rows -columns $columns] {
        if {![string is integer -strict $value] || $value < 1} {
            error "colmatch: $option must be a whole number of at least 1, got $value"
        }
    }
    if {![llength $groups]} {
        error "colmatch: -groups needs one unit count or more, got {$groups}"
    }
    foreach count $groups {
        if {![string is integer -strict $count] || $count < 1} {
            error "colmatch: -groups holds whole unit counts of at least 1, got $count in {$groups}"
        }
    }
    set total [expr {$rows * $columns}]
    set sum [tcl::mathop::+ {*}$groups]
    if {$sum != $total} {
        error "colmatch: -groups {$groups} sums to $sum units, not the $total of $rows x $columns"
    }

    # Odd groups
    set odd {}
    for {set g 0} {$g < [llength $groups]} {incr g} {
        if {[lindex $groups $g] % 2} {
            lappend odd $g
        }
    }
    set has_centre [expr {$rows % 2 && $columns % 2}]
    if {[llength $odd] && !$has_centre} {
        error "colmatch: -groups {$groups} has a group of odd count, which needs the centre unit, and a $rows x $columns array has none (odd-group rule)"
    }
    set singles [lmap g $odd {expr {[lindex $groups $g] == 1 ? $g : [continue]}}]
    if {[llength $singles] > 1} {
        error "colmatch: -groups {$groups} has [llength $singles] groups of one unit, and only one can sit on the centre (single-unit rule)"
    }

    # Centred offsets; rows and columns both odd wherever they are used
    set hr [expr {($rows - 1) / 2.0}]
    set hc [expr {($columns - 1) / 2.0}]
    set owner [lrepeat $total -1]
    set used [lrepeat [llength $groups] 0]
    if {[llength $odd]} {
        set centre_group [expr {[llength $singles] ? [lindex $singles 0] : [lindex $odd 0]}]
        set centre [expr {($rows / 2) * $columns + $columns / 2}]
        lset owner $centre $centre_group
        lset used $centre_group 1
        set rest [lsearch -all -inline -not -exact $odd $centre_group]
        set triples [balanced_triples $rows $columns [expr {[llength $rest] / 2}] $owner]
        if {[llength $triples] < [llength $rest] / 2} {
            error "colmatch: -groups {$groups} has [llength $odd] groups of odd count, more than colmatch can place in common centroid in a $rows x $columns array"
        }
        foreach {first second} $rest triple $triples {
            foreach cell $triple {
                lset owner $cell $first
                lset owner [expr {$total - 1 - $cell}] $second
            }
            lset used $first 3
            lset used $second 3
        }
    }

    # Pairs from the centre outwards
    set pairs {}
    for {set cell 0} {$cell < $total} {incr cell} {
        set image [expr {$total - 1 - $cell}]
        if {$image <= $cell || [lindex $owner $cell] >= 0} continue
        set dy [expr {$cell / $columns - $hr}]
        set dx [expr {$cell % $columns - $hc}]
        lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $cell $image]
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 1 $pairs]]

    # Proportional hand-out
    set needs {}
    for {set g 0} {$g < [llength $groups]} {incr g} {
        lappend needs [expr {([lindex $groups $g] - [lindex $used $g]) / 2}]
    }
    set given [lrepeat [llength $groups] 0]
    set count [llength $pairs]
    for {set k 0} {$k < $count} {incr k} {
        set best -1
        set best_lag {}
        for {set g 0} {$g < [llength $groups]} {incr g} {
            set need [lindex $needs $g]
            if {[lindex $given $g] >= $need} continue
            set lag [expr {double($need) * ($k + 1) / $count - [lindex $given $g]}]
            if {$best < 0 || $lag > $best_lag} {
                set best $g
                set best_lag $lag
            }
        }
        lset given $best [expr {[lindex $given $best] + 1}]
        lassign [lindex $pairs $k] distance cell image
        lset owner $cell $best
        lset owner $image $best
    }

    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend result [lrange $owner [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
    }
    return $result
}

# Wanted triples of free cells, none the centre, whose offsets from the
# centre add up to nothing and whose images are free as well, nearest the
# centre first; fewer when no such set is found. Cells are numbered row by
# row. The search backs up over its choices, within a bounded count of steps.
proc colmatch::pattern::balanced_triples {rows columns wanted owner} {
    set total [expr {$rows * $columns}]
    set hr [expr {$rows / 2}]
    set hc [expr {$columns / 2}]
    set free {}
    for {set cell 0} {$cell < $total} {incr cell} {
        if {[lindex $owner $cell] < 0} {
            lappend free $cell
        }
    }
    set candidates {}
    foreach p $free {
        set py [expr {$p / $columns - $hr}]
        set px [expr {$p % $columns - $hc}]
        foreach q $free {
            if {$q <= $p} continue
            set qy [expr {$q / $columns - $hr}]
            set qx [expr {$q % $columns - $hc}]
            set sy [expr {-$py - $qy}]
            set sx [expr {-$px - $qx}]
            if {abs($sy) > $hr || abs($sx) > $hc} continue
            set s [expr {($sy + $hr) * $columns + $sx + $hc}]
            if {$s <= $q || [lindex $owner $s] >= 0} continue
            set cells [list $p $q $s [expr {$total - 1 - $p}] [expr {$total - 1 - $q}] [expr {$total - 1 - $s}]]
            if {[llength [lsort -unique $cells]] < 6} continue
            set cost [expr {$px * $px + $py * $py + $qx * $qx + $qy * $qy + $sx * $sx + $sy * $sy}]
            lappend candidates [list $cost $cells]
        }
    }
    set candidates [lmap candidate [lsort -integer -index 0 $candidates] {lindex $candidate 1}]
    set steps 100000
    set best {}
    search_triples $candidates 0 {} {} $wanted steps best
    return [lmap cells $best {lrange $cells 0 2}]
}

proc colmatch::pattern::search_triples {candidates start chosen taken wanted stepsvar bestvar} {
    upvar 1 $stepsvar steps $bestvar best
    if {[llength $chosen] > [llength $best]} {
        set best $chosen
    }
    if {[llength $chosen] >= $wanted} {
        return 1
    }
    for {set i $start} {$i < [llength $candidates]} {incr i} {
        if {[incr steps -1] < 0} {
            return 0
        }
        set cells [lindex $candidates $i]
        set clash 0
        foreach cell $cells {
            if {[dict exists $taken $cell]} {
                set clash 1
                break
            }
        }
        if {$clash} continue
        set next $taken
        foreach cell $cells {
            dict set next $cell 1
        }
        if {[search_triples $candidates [expr {$i + 1}] [concat $chosen [list $cells]] $next $wanted steps best]} {
            return 1
        }
    }
    return 0
}

# PNP ARRAY
# The single unit in the middle of a 3 x 3 block and the eight around it,
# inside rings of dummies. Both groups are symmetric about the centre in x
# and in y, so their centroids sit on it.
proc colmatch::pattern::pnp_grid {dummies} {
    if {![string is integer -strict $dummies] || $dummies < 1} {
        error "colmatch: -dummies must be a whole number of at least 1, got $dummies"
    }
    set size [expr {3 + 2 * $dummies}]
    set centre [expr {$size / 2}]
    set rows {}
    for {set j 0} {$j < $size} {incr j} {
        set row {}
        for {set i 0} {$i < $size} {incr i} {
            set ring [expr {max(abs($i - $centre), abs($j - $centre))}]
            lappend row [expr {$ring == 0 ? "e1" : $ring == 1 ? "e8" : "d"}]
        }
        lappend rows $row
    }
    return $rows
}
