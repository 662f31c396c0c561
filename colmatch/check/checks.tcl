namespace eval colmatch::check {}

# ENCLOSURE

# For each box, 1 when no path from outside reaches it without crossing the
# shape. Free space is kept as x intervals per y band of the compressed grid.
# Intervals of adjacent bands join when they share a length or only a corner
# point, because Magic does not connect tiles that meet at a corner, so a
# shape that closes only through a corner is open.
proc colmatch::check::enclosed {shape boxes} {
    if {[llength $shape] == 0} {
        return [lrepeat [llength $boxes] 0]
    }

    # Compressed grid
    set ys {}
    set left {}
    set right {}
    foreach rect [concat $shape $boxes] {
        lassign $rect x1 y1 x2 y2
        lappend ys $y1 $y2
        lappend left $x1
        lappend right $x2
    }
    set frame_left [expr {[tcl::mathfunc::min {*}$left] - 1}]
    set frame_right [expr {[tcl::mathfunc::max {*}$right] + 1}]
    set ys [lsort -integer -unique $ys]
    set ys [linsert $ys 0 [expr {[lindex $ys 0] - 1}]]
    lappend ys [expr {[lindex $ys end] + 1}]
    set row_of {}
    set index 0
    foreach y $ys {
        dict set row_of $y $index
        incr index
    }

    # Free intervals of each band
    set pending [lsort -integer -index 1 $shape]
    set next 0
    set active {}
    set free {}
    for {set band 0} {$band < [llength $ys] - 1} {incr band} {
        set low [lindex $ys $band]
        while {$next < [llength $pending] && [lindex $pending $next 1] <= $low} {
            lappend active [lindex $pending $next]
            incr next
        }
        set kept {}
        set covered {}
        foreach rect $active {
            if {[lindex $rect 3] > $low} {
                lappend kept $rect
                lappend covered [list [lindex $rect 0] [lindex $rect 2]]
            }
        }
        set active $kept
        set intervals {}
        set start $frame_left
        foreach span [lsort -integer -index 0 $covered] {
            lassign $span x1 x2
            if {$x1 > $start} {
                lappend intervals [list $start $x1]
            }
            set start [expr {max($start, $x2)}]
        }
        if {$start < $frame_right} {
            lappend intervals [list $start $frame_right]
        }
        lappend free $intervals
    }

    # Components of free space
    array set parent {}
    for {set band 0} {$band < [llength $free]} {incr band} {
        set intervals [lindex $free $band]
        for {set i 0} {$i < [llength $intervals]} {incr i} {
            find parent $band,$i
        }
        if {$band == 0} {
            continue
        }
        set below [lindex $free $band-1]
        set i 0
        set j 0
        while {$i < [llength $below] && $j < [llength $intervals]} {
            lassign [lindex $below $i] a1 a2
            lassign [lindex $intervals $j] b1 b2
            if {min($a2, $b2) >= max($a1, $b1)} {
                union parent [expr {$band - 1}],$i $band,$j
            }
            if {$a2 < $b2} {
                incr i
            } else {
                incr j
            }
        }
    }
    set outside [find parent 0,0]

    # Boxes reached from outside
    set result {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set reached 0
        for {set band [dict get $row_of $y1]} {$band < [dict get $row_of $y2] && !$reached} {incr band} {
            set i 0
            foreach interval [lindex $free $band] {
                lassign $interval a1 a2
                if {min($a2, $x2) > max($a1, $x1) && [find parent $band,$i] eq $outside} {
                    set reached 1
                    break
                }
                incr i
            }
        }
        lappend result [expr {!$reached}]
    }
    return $result
}

# GUARD RINGS

proc colmatch::check::box_inside {inner outer} {
    lassign $inner x1 y1 x2 y2
    lassign $outer ox1 oy1 ox2 oy2
    expr {$x1 >= $ox1 && $y1 >= $oy1 && $x2 <= $ox2 && $y2 <= $oy2}
}

proc colmatch::check::box_area {box} {
    lassign $box x1 y1 x2 y2
    expr {($x2 - $x1) * ($y2 - $y1)}
}

# A candidate is judged only against the transistors, resistor bodies and
# pnp emitters within its bounding box; a tap strip with none there is not a
# ring and is skipped. Where the tap is closed, its locali and metal1 count
# only over the tap, because other metal of the net, such as a dummy bar or
# a body line across the array, would bridge a gap in the ring. Where the tap
# is open, they are judged as drawn, so a gap in the tap alone is reported as
# the tap's.
proc colmatch::check::judge_rings {extraction} {
    set judged {}
    foreach ring [dict get $extraction rings] {
        set boxes {}
        foreach kind {devices resistors bipolars} {
            set inside {}
            set index 0
            foreach item [dict get $extraction $kind] {
                if {[box_inside [dict get $item box] [dict get $ring box]]} {
                    lappend inside $index
                    lappend boxes [dict get $item box]
                }
                incr index
            }
            dict set ring $kind $inside
        }
        if {[llength $boxes] == 0} {
            continue
        }
        set open {}
        set shapes [dict get $ring shapes]
        set tap [dict get $ring layer]
        if {0 in [enclosed [dict get $shapes $tap] $boxes]} {
            lappend open $tap
        }
        foreach layer {locali metal1} {
            set shape [dict get $shapes $layer]
            if {$open eq {}} {
                set shape [clip $shape [dict get $shapes $tap]]
            }
            if {0 in [enclosed $shape $boxes]} {
                lappend open $layer
            }
        }
        dict set ring open $open
        lappend judged $ring
    }
    return $judged
}

# The body is the net of the innermost closed ring of the device's own
# polarity; with no closed ring the innermost open one stands in, so that a
# broken ring is not also reported as missing dummies.
proc colmatch::check::body_nets {devices rings} {
    set bodies {}
    set index 0
    foreach device $devices {
        set around {}
        foreach ring $rings {
            if {[dict get $ring polarity] eq [dict get $device polarity] && $index in [dict get $ring devices]} {
                lappend around [list [box_area [dict get $ring box]] [llength [dict get $ring open]] [dict get $ring net]]
            }
        }
        set body ""
        set closed [lsearch -all -inline -integer -index 1 $around 0]
        if {[llength $closed] > 0} {
            set body [lindex [lsort -integer -index 0 $closed] 0 2]
        } elseif {[llength $around] > 0} {
            set body [lindex [lsort -integer -index 0 $around] 0 2]
        }
        lappend bodies $body
        incr index
    }
    return $bodies
}

# DUMMIES

proc colmatch::check::dummy_findings {extraction bodies} {
    set devices [dict get $extraction devices]
    set islands [dict get $extraction islands]
    set findings {}
    set index 0
    foreach island $islands {
        set members [dict get $island devices]
        set known 1
        foreach member $members {
            if {[lindex $bodies $member] eq ""} {
                set known 0
            }
        }
        if {!$known} {
            incr index
            continue
        }
        foreach side {left right} member [list [lindex $members 0] [lindex $members end]] {
            set device [lindex $devices $member]
            if {[dict get $device gate] eq [lindex $bodies $member]} {
                continue
            }
            set neighbour [neighbour_island $devices $islands $index $side]
            if {$neighbour eq ""} {
                lassign [place $extraction [dict get $device x] [dict get $device y]] x y
                set end [turn_side $extraction $side]
                set message "dummy missing ($end end of island at x=[um $x] y=[um $y] um)"
                lappend findings [dict create kind dummy_missing where end side $end x $x y $y message $message]
            } else {
                lassign [dict get $island box] x1 - x2 -
                lassign [dict get [lindex $islands $neighbour] box] n1 - n2 -
                set gap [expr {$side eq "left" ? ($n2 + $x1) / 2.0 : ($x2 + $n1) / 2.0}]
                lassign [place_line $extraction $gap] axis value
                set broken [turn_side $extraction [expr {$side eq "left" ? "right" : "left"}]]
                set message "dummy missing (break at $axis=[um $value] um, $broken side)"
                lappend findings [dict create kind dummy_missing where break side $broken $axis $value message $message]
            }
        }
        incr index
    }
    return $findings
}

# The nearest island of the same polarity on the given side whose y extent
# overlaps this island's.
proc colmatch::check::neighbour_island {devices islands index side} {
    set island [lindex $islands $index]
    lassign [dict get $island box] x1 y1 x2 y2
    set polarity [dict get [lindex $devices [lindex [dict get $island devices] 0]] polarity]
    set best ""
    set best_distance ""
    set other 0
    foreach candidate $islands {
        lassign [dict get $candidate box] c1 d1 c2 d2
        set same [dict get [lindex $devices [lindex [dict get $candidate devices] 0]] polarity]
        if {$other != $index && $same eq $polarity && min($y2, $d2) > max($y1, $d1)} {
            set distance [expr {$side eq "left" ? $x1 - $c2 : $c1 - $x2}]
            if {$distance >= 0 && ($best eq "" || $distance < $best_distance)} {
                set best $other
                set best_distance $distance
            }
        }
        incr other
    }
    return $best
}

# RESISTOR DUMMIES

# The innermost judged ring around each resistor, or "" when none is.
proc colmatch::check::resistor_rings {extraction rings} {
    set result {}
    set index 0
    foreach resistor [dict get $extraction resistors] {
        set around {}
        set number 0
        foreach ring $rings {
            if {$index in [dict get $ring resistors]} {
                lappend around [list [box_area [dict get $ring box]] $number]
            }
            incr number
        }
        lappend result [lindex [lsort -integer -index 0 $around] 0 1]
        incr index
    }
    return $result
}

# Segments in one ring whose bodies overlap in y stand in one row, and the
# outermost segment at each end of a row must be a dummy. A row of dummies
# alone needs none.
proc colmatch::check::resistor_findings {extraction ring_of} {
    set resistors [dict get $extraction resistors]
    set count [llength $resistors]

    # Rows
    array set row {}
    for {set i 0} {$i < $count} {incr i} {
        find row $i
        lassign [dict get [lindex $resistors $i] box] - y1 - y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [dict get [lindex $resistors $j] box] - d1 - d2
            if {[lindex $ring_of $i] eq [lindex $ring_of $j] && min($y2, $d2) > max($y1, $d1)} {
                union row $i $j
            }
        }
    }
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        dict lappend rows [find row $i] $i
    }

    set findings {}
    dict for {root members} $rows {
        set dummies [lmap member $members {dict get [lindex $resistors $member] dummy}]
        if {0 ni $dummies} {
            continue
        }
        set members [lsort -command [list colmatch::check::compare_x $resistors] $members]
        foreach side {left right} member [list [lindex $members 0] [lindex $members end]] {
            if {![dict get [lindex $resistors $member] dummy]} {
                set end [turn_side $extraction $side]
                lappend findings [dict create kind dummy_missing where resistor side $end \
                    message "dummy missing (resistor $end side)"]
            }
        }
    }
    return $findings
}

# CENTROIDS

# Branches of one gate group, as a dict from drain name to members. The
# common source is the terminal most members touch, ties going to a labelled
# net and then to the first name; a member's drain is its other terminal, or
# its least shared one when it is off the source. Drains without a label all
# map to the empty name: hand-drawn and partly wired rows leave drain strips
# floating, and those must not split a group.
proc colmatch::check::branches {extraction members} {
    set devices [dict get $extraction devices]

    # Terminal counts
    set count {}
    set labelled {}
    set keys_of {}
    foreach member $members {
        set keys {}
        foreach node [dict get [lindex $devices $member] terminals] {
            set name [net_name $extraction $node]
            if {$name eq ""} {
                lappend keys $node
            } else {
                lappend keys $name
                dict set labelled $name 1
            }
        }
        set keys [lsort -unique $keys]
        dict set keys_of $member $keys
        foreach key $keys {
            dict incr count $key
        }
    }

    # Ranking
    set ranked {}
    dict for {key number} $count {
        lappend ranked [list $key $number [dict exists $labelled $key]]
    }
    set ranked [lsort -dictionary -index 0 $ranked]
    set ranked [lsort -integer -decreasing -index 2 $ranked]
    set ranked [lsort -integer -decreasing -index 1 $ranked]
    set order [lmap entry $ranked {lindex $entry 0}]
    set source [lindex $order 0]

    # Drains
    set result {}
    foreach member $members {
        set keys [dict get $keys_of $member]
        set others [lsearch -all -inline -exact -not $keys $source]
        set drain [lindex $keys 0]
        if {[llength $others] > 0} {
            set ranks [lmap key $others {lsearch -exact $order $key}]
            set drain [lindex $order [tcl::mathfunc::max {*}$ranks]]
        }
        if {![dict exists $labelled $drain]} {
            set drain ""
        }
        dict lappend result $drain $member
    }
    return $result
}

proc colmatch::check::position_name {extraction prefix member} {
    set device [lindex [dict get $extraction devices] $member]
    lassign [place $extraction [dict get $device x] [dict get $device y]] x y
    return $prefix@[um $x],[um $y]
}

# Area-weighted centre of the members and its offset from the given centre.
proc colmatch::check::centroid_entry {extraction members centre grouping gate drain} {
    set devices [dict get $extraction devices]
    set unit [dict get $extraction unit]
    lassign $centre centre_x centre_y
    set area 0
    set sum_x 0.0
    set sum_y 0.0
    foreach member $members {
        set device [lindex $devices $member]
        set area [expr {$area + [dict get $device area]}]
        set sum_x [expr {$sum_x + [dict get $device area] * [dict get $device x]}]
        set sum_y [expr {$sum_y + [dict get $device area] * [dict get $device y]}]
    }
    set x [expr {$sum_x / $area}]
    set y [expr {$sum_y / $area}]
    lassign [place $extraction $x $y] placed_x placed_y
    lassign [turn $extraction [expr {$x - $centre_x}] [expr {$y - $centre_y}]] dx dy
    dict create net [expr {$grouping eq "branch" ? $drain : $gate}] \
        grouping $grouping gate $gate drain $drain \
        x $placed_x y $placed_y dx $dx dy $dy \
        fingers [llength $members] count [llength $members] area [expr {$area * $unit * $unit}]
}

# Gates that share a label text form one group even when the cell does not
# join them, as the text is what the designer matched. A group whose members
# drive more than one drain, as in a current mirror, is reported by branch,
# unless the cell states the gate as a matched group and none of its drains.
proc colmatch::check::centroids {extraction bodies {stated {}}} {
    set devices [dict get $extraction devices]
    if {[llength $devices] == 0} {
        return {}
    }
    set box {}
    foreach device $devices {
        set box [box_extend $box [dict get $device box]]
    }
    lassign $box x1 y1 x2 y2
    set centre [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]

    # Gate groups
    set groups {}
    set index 0
    foreach device $devices {
        set gate [dict get $device gate]
        if {$gate ne [lindex $bodies $index]} {
            set name [net_name $extraction $gate]
            if {$name eq ""} {
                set name gate@$gate
            }
            dict lappend groups $name $index
        }
        incr index
    }

    # Branches
    set keyed {}
    dict for {key members} $groups {
        set gate $key
        if {[string match gate@* $key]} {
            set gate [position_name $extraction gate [lindex $members 0]]
        }
        set branches [branches $extraction $members]
        set split [expr {[dict size $branches] >= 2}]
        if {[dict exists $stated $gate]} {
            set stated_drains [lmap drain [dict keys $branches] {
                expr {$drain ne $gate && [dict exists $stated $drain] ? $drain : [continue]}
            }]
            if {[llength $stated_drains] == 0} {
                set split 0
            }
        }
        if {!$split} {
            lappend keyed [list $gate $gate [centroid_entry $extraction $members $centre gate $gate ""]]
            continue
        }
        dict for {drain part} $branches {
            if {$drain eq ""} {
                set drain [position_name $extraction drain [lindex $part 0]]
            }
            lappend keyed [list $gate $drain [centroid_entry $extraction $part $centre branch $gate $drain]]
        }
    }
    set keyed [lsort -dictionary -index 0 [lsort -dictionary -index 1 $keyed]]
    return [lmap entry $keyed {lindex $entry 2}]
}

# MIM AND PNP ARRAYS

# Name of each net on a terminal of the units (top plate, emitter): its
# label, or else prefix@ and the place of its first unit.
proc colmatch::check::terminal_names {extraction units terminal prefix} {
    set names {}
    foreach unit $units {
        set node [dict get $unit $terminal]
        if {[dict exists $names $node]} {
            continue
        }
        set name [net_name $extraction $node]
        if {$name eq ""} {
            lassign [place $extraction [dict get $unit x] [dict get $unit y]] x y
            set name $prefix@[um $x],[um $y]
        }
        dict set names $node $name
    }
    return $names
}

# Each group of units on one terminal net, dummies apart, with its
# area-weighted centre against the middle of the box around every unit.
proc colmatch::check::terminal_centroids {extraction units terminal prefix grouping} {
    if {[llength $units] == 0} {
        return {}
    }
    set names [terminal_names $extraction $units $terminal $prefix]
    set groups {}
    foreach unit $units {
        if {![dict get $unit dummy]} {
            dict lappend groups [dict get $names [dict get $unit $terminal]] $unit
        }
    }
    return [group_centroids $extraction $units $groups $grouping]
}

# Centroid entries of groups of items, by name, against the middle of the
# box around all items.
proc colmatch::check::group_centroids {extraction items groups grouping} {
    set scale [dict get $extraction unit]
    set box {}
    foreach item $items {
        set box [box_extend $box [dict get $item box]]
    }
    lassign $box x1 y1 x2 y2
    set centre_x [expr {($x1 + $x2) / 2.0}]
    set centre_y [expr {($y1 + $y2) / 2.0}]
    set entries {}
    foreach key [lsort -dictionary [dict keys $groups]] {
        set members [dict get $groups $key]
        set area 0
        set sum_x 0.0
        set sum_y 0.0
        foreach item $members {
            set area [expr {$area + [dict get $item area]}]
            set sum_x [expr {$sum_x + [dict get $item area] * [dict get $item x]}]
            set sum_y [expr {$sum_y + [dict get $item area] * [dict get $item y]}]
        }
        set x [expr {$sum_x / $area}]
        set y [expr {$sum_y / $area}]
        lassign [place $extraction $x $y] placed_x placed_y
        lassign [turn $extraction [expr {$x - $centre_x}] [expr {$y - $centre_y}]] dx dy
        lappend entries [dict create net $key grouping $grouping \
            x $placed_x y $placed_y dx $dx dy $dy \
            units [llength $members] count [llength $members] area [expr {$area * $scale * $scale}]]
    }
    return $entries
}

# Centres of runs of sorted values, a new run starting past a gap wider
# than tolerance.
proc colmatch::check::grid_lines {values tolerance} {
    set lines {}
    set run {}
    foreach value [lsort -real $values] {
        if {[llength $run] > 0 && $value - [lindex $run end] > $tolerance} {
            lappend lines [expr {[tcl::mathop::+ {*}$run] / double([llength $run])}]
            set run {}
        }
        lappend run $value
    }
    lappend lines [expr {[tcl::mathop::+ {*}$run] / double([llength $run])}]
    return $lines
}

proc colmatch::check::nearest_line {lines value} {
    set best 0
    set index 0
    foreach line $lines {
        if {abs($line - $value) < abs([lindex $lines $best] - $value)} {
            set best $index
        }
        incr index
    }
    return $best
}

# Units on one bottom-plate net form an array, and so do pnps on one base.
proc colmatch::check::array_ring_findings {extraction units terminal prefix array kind label} {
    set names [terminal_names $extraction $units $terminal $prefix]
    set arrays {}
    foreach unit $units {
        dict lappend arrays [dict get $unit $array] \
            [dict create box [dict get $unit box] dummy [dict get $unit dummy] \
                name [dict get $names [dict get $unit $terminal]]]
    }
    set findings {}
    dict for {node members} $arrays {
        lappend findings {*}[outer_dummies $extraction $members $kind $label]
    }
    return $findings
}

# The columns and rows of an array come from the centres of its units'
# boxes, so a unit left out still leaves its place, and every place in the
# outer columns and rows must hold a dummy.
proc colmatch::check::outer_dummies {extraction members kind terminal} {
    set xs {}
    set ys {}
    set widths {}
    set heights {}
    foreach unit $members {
        lassign [dict get $unit box] x1 y1 x2 y2
        lappend xs [expr {($x1 + $x2) / 2.0}]
        lappend ys [expr {($y1 + $y2) / 2.0}]
        lappend widths [expr {$x2 - $x1}]
        lappend heights [expr {$y2 - $y1}]
    }
    set columns [grid_lines $xs [expr {[tcl::mathfunc::min {*}$widths] / 2.0}]]
    set rows [grid_lines $ys [expr {[tcl::mathfunc::min {*}$heights] / 2.0}]]
    set places {}
    foreach unit $members x $xs y $ys {
        dict lappend places [nearest_line $columns $x],[nearest_line $rows $y] $unit
    }
    set last_column [expr {[llength $columns] - 1}]
    set last_row [expr {[llength $rows] - 1}]
    set findings {}
    for {set row 0} {$row <= $last_row} {incr row} {
        for {set column 0} {$column <= $last_column} {incr column} {
            if {$column != 0 && $column != $last_column && $row != 0 && $row != $last_row} {
                continue
            }
            set why ""
            if {![dict exists $places $column,$row]} {
                set why "no unit"
            } else {
                foreach unit [dict get $places $column,$row] {
                    if {![dict get $unit dummy]} {
                        set why "$terminal on [dict get $unit name]"
                        break
                    }
                }
            }
            if {$why eq ""} {
                continue
            }
            lassign [place $extraction [lindex $columns $column] [lindex $rows $row]] x y
            lappend findings [dict create kind dummy_missing where [string tolower $kind] x $x y $y \
                message "dummy missing ($kind ring at x=[um $x] y=[um $y] um, $why)"]
        }
    }
    return $findings
}

# FRAMES
# A subcell is judged in its own axes, so that its rows, ends and breaks are
# found as in the cell on its own. Its frame, Magic's transform in the cell's
# units, then gives every position in the top cell's axes, in um.

proc colmatch::check::frame {extraction} {
    if {[dict exists $extraction frame]} {
        return [dict get $extraction frame]
    }
    return {1 0 0 0 1 0}
}

proc colmatch::check::place {extraction x y} {
    lassign [frame $extraction] a b c d e f
    set unit [dict get $extraction unit]
    list [expr {($a * $x + $b * $y + $c) * $unit}] [expr {($d * $x + $e * $y + $f) * $unit}]
}

proc colmatch::check::placed {extraction item} {
    lassign [place $extraction [dict get $item x] [dict get $item y]] x y
    list x $x y $y
}

# An offset turns with the cell but does not move.
proc colmatch::check::turn {extraction dx dy} {
    lassign [frame $extraction] a b - d e -
    set unit [dict get $extraction unit]
    list [expr {($a * $dx + $b * $dy) * $unit}] [expr {($d * $dx + $e * $dy) * $unit}]
}

proc colmatch::check::turn_side {extraction side} {
    set directions {left {-1 0} right {1 0} bottom {0 -1} top {0 1}}
    lassign [frame $extraction] a b - d e -
    lassign [dict get $directions $side] x y
    set turned [list [expr {$a * $x + $b * $y}] [expr {$d * $x + $e * $y}]]
    dict for {name direction} $directions {
        if {$direction eq $turned} {
            return $name
        }
    }
}

# The line x = value of the cell as a line of the top cell, {x X} or {y Y}.
proc colmatch::check::place_line {extraction value} {
    lassign [frame $extraction] a - c d - f
    set unit [dict get $extraction unit]
    if {$a != 0} {
        return [list x [expr {($a * $value + $c) * $unit}]]
    }
    list y [expr {($d * $value + $f) * $unit}]
}

# CHECK

proc colmatch::check::um {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        set text 0.000
    }
    return $text
}

proc colmatch::check::check_layout {layout} {
    set extraction [extract $layout]
    set devices [dict get $extraction devices]
    set rings [judge_rings $extraction]
    set bodies [body_nets $devices $rings]

    set findings [ring_findings $rings]
    set ring_of [resistor_rings $extraction $rings]
    if {"" in $bodies || "" in $ring_of || 0 in [bipolar_rings $extraction $rings]} {
        lappend findings [dict create kind ring_open layer none message "ring open (no ring)"]
    }
    lappend findings {*}[dummy_findings $extraction $bodies]
    lappend findings {*}[resistor_findings $extraction $ring_of]
    set capacitors [dict get $extraction capacitors]
    set bipolars [dict get $extraction bipolars]
    lappend findings {*}[array_ring_findings $extraction $capacitors top top bottom MiM "top plate"]
    lappend findings {*}[array_ring_findings $extraction $bipolars emitter emitter base pnp emitter]

    set stated [stated_groups [dict get $layout properties]]
    set centroids [concat [centroids $extraction $bodies $stated] \
                       [terminal_centroids $extraction $capacitors top top group] \
                       [terminal_centroids $extraction $bipolars emitter emitter emitter]]
    lappend findings {*}[centroid_findings $centroids]
    lappend findings {*}[count_findings $centroids $stated]

    set listed {}
    set index 0
    foreach device $devices {
        lappend listed [dict create \
            polarity [dict get $device polarity] \
            {*}[placed $extraction $device] \
            gate [net_name $extraction [dict get $device gate]] \
            dummy [expr {[lindex $bodies $index] ne "" && [dict get $device gate] eq [lindex $bodies $index]}]]
        incr index
    }

    set resistors [lmap resistor [dict get $extraction resistors] {
        dict create {*}[placed $extraction $resistor] \
            terminals [lmap node [dict get $resistor terminals] {net_name $extraction $node}] \
            dummy [dict get $resistor dummy]
    }]
    set capacitors [lmap capacitor [dict get $extraction capacitors] {
        dict create {*}[placed $extraction $capacitor] \
            top [net_name $extraction [dict get $capacitor top]] \
            bottom [net_name $extraction [dict get $capacitor bottom]] \
            dummy [dict get $capacitor dummy]
    }]
    set bipolars [lmap bipolar [dict get $extraction bipolars] {
        dict create {*}[placed $extraction $bipolar] \
            emitter [net_name $extraction [dict get $bipolar emitter]] \
            base [net_name $extraction [dict get $bipolar base]] \
            dummy [dict get $bipolar dummy]
    }]

    return [dict create \
        file [dict get $layout file] \
        cell [dict get $layout cell] \
        instance "" \
        findings $findings \
        centroids $centroids \
        transistors $listed \
        resistors $resistors \
        capacitors $capacitors \
        bipolars $bipolars \
        islands [llength [dict get $extraction islands]] \
        rings [llength $rings]]
}

# One finding for each open layer, naming the tap under an open locali or
# metal1 where a cell has rings of both taps, as a pnp array does.
proc colmatch::check::ring_findings {rings} {
    set taps [lsort -unique [lmap ring $rings {dict get $ring layer}]]
    set findings {}
    set seen {}
    foreach ring $rings {
        foreach layer [dict get $ring open] {
            set text $layer
            if {[llength $taps] > 1 && $layer ne [dict get $ring layer]} {
                set text "$layer over [dict get $ring layer]"
            }
            if {$text ni $seen} {
                lappend seen $text
                lappend findings [dict create kind ring_open layer $layer message "ring open ($text)"]
            }
        }
    }
    return $findings
}

# A pnp needs a p-tap ring for its collector and an n-tap ring for its base.
proc colmatch::check::bipolar_rings {extraction rings} {
    set result {}
    set index 0
    foreach bipolar [dict get $extraction bipolars] {
        set taps {}
        foreach ring $rings {
            if {$index in [dict get $ring bipolars]} {
                lappend taps [dict get $ring layer]
            }
        }
        lappend result [expr {"ptap" in $taps && "ntap" in $taps}]
        incr index
    }
    return $result
}

# MATCHING
# The generators put every group exactly on the array centre, so the limit
# is one grid step of 5 nm.

namespace eval colmatch::check {
    variable centroid_limit 0.005
}

proc colmatch::check::centroid_label {entry} {
    set grouping [dict get $entry grouping]
    if {$grouping eq "gate"} {
        return [dict get $entry net]
    }
    return "$grouping [dict get $entry net]"
}

proc colmatch::check::centroid_findings {centroids} {
    variable centroid_limit
    set findings {}
    foreach entry $centroids {
        set dx [dict get $entry dx]
        set dy [dict get $entry dy]
        if {abs($dx) > $centroid_limit + 1e-9 || abs($dy) > $centroid_limit + 1e-9} {
            lappend findings [dict create kind centroid_off net [dict get $entry net] dx $dx dy $dy \
                message "centroid off ([centroid_label $entry] dx=[um $dx] dy=[um $dy] um, limit [um $centroid_limit] um)"]
        }
    }
    return $findings
}

# The generator states the units of each matched group in the property
# colmatch_groups, as pairs of group name and count: fingers of a gate or a
# branch, units of a MiM group, emitters of a pnp group.
proc colmatch::check::stated_groups {properties} {
    if {![dict exists $properties colmatch_groups]} {
        return {}
    }
    set text [dict get $properties colmatch_groups]
    set stated {}
    if {[catch {llength $text} length] || $length == 0 || $length % 2} {
        return -code error -errorcode {COLMATCH GARBLED} \
            "property colmatch_groups '$text' is not a list of group names and counts"
    }
    foreach {name count} $text {
        if {![regexp {^[1-9][0-9]*$} $count] || [dict exists $stated $name]} {
            return -code error -errorcode {COLMATCH GARBLED} \
                "property colmatch_groups '$text' is not a list of group names and counts"
        }
        dict set stated $name $count
    }
    return $stated
}

proc colmatch::check::count_findings {centroids stated} {
    if {[llength $centroids] == 0} {
        return {}
    }
    if {[dict size $stated] == 0} {
        return [list [dict create kind count_unstated \
            message "unit count not stated (no colmatch_groups property)"]]
    }
    set drawn {}
    foreach entry $centroids {
        dict set drawn [dict get $entry net] [dict get $entry count]
    }
    set stated_text [join [lmap name [lsort -dictionary [dict keys $stated]] {list $name [dict get $stated $name]}]]
    set drawn_text [join [lmap name [lsort -dictionary [dict keys $drawn]] {list $name [dict get $drawn $name]}]]
    if {$stated_text eq $drawn_text} {
        return {}
    }
    list [dict create kind count_off stated $stated drawn $drawn \
        message "unit count off (stated $stated_text, drawn $drawn_text)"]
}

# HIERARCHY
# A block is judged one primitive at a time, in place: each instance's own
# cell in its own axes, with whatever the blocks paint over it up to metal1
# turned into those axes. Metal2 and above belong to the blocks' routing,
# which joins the primitives' nets and is LVS's to judge. The paint of a
# block inside another is judged on its own, as that of the top cell is.

namespace eval colmatch::check {
    variable in_place_layers {poly fet resistor ndiff pdiff ptap ntap locali metal1 nwell pwell base}
    variable depth_limit 16
    variable search_path {}             ;# folders tried after the parent's, as Magic's addpath
}

proc colmatch::check::check_file {path} {
    set layout [parse_mag $path]
    if {[llength [dict get $layout uses]] == 0} {
        return [check_layout $layout]
    }
    check_block $layout
}

proc colmatch::check::check_block {layout} {
    set top [file normalize [dict get $layout file]]
    set tree [dict create parts {} covering {} cells [dict create [dict get $layout cell] $top] parsed {}]
    walk $layout {1 0 0 0 1 0} "" [list $top] tree
    set covering [low_paint [dict get $tree covering]]

    set results {}
    set own [dict replace $layout uses {}]
    if {[llength [dict get $own rects]] > 0} {
        lappend results [check_layout $own]
    }
    foreach part [dict get $tree parts] {
        lassign $part kind path cell transform
        if {$kind eq "block"} {
            if {[llength [dict get $cell rects]] == 0} {
                continue
            }
            set placed [in_frame $cell $transform {}]
        } else {
            set placed [in_frame $cell $transform $covering]
        }
        lappend results [dict replace [check_layout $placed] instance $path]
    }

    set findings {}
    set centroids {}
    foreach result $results {
        set instance [dict get $result instance]
        foreach finding [dict get $result findings] {
            lappend findings [dict replace $finding instance $instance]
        }
        foreach entry [dict get $result centroids] {
            lappend centroids [dict replace $entry instance $instance]
        }
    }
    dict create file [dict get $layout file] cell [dict get $layout cell] instance "" \
        findings $findings centroids $centroids instances $results
}

# Lists every cell below the top one, in the order of the uses, as {kind
# path layout transform}: kind is block for a cell with subcells and leaf
# for one without, and the transform takes the cell's nm to the top cell's
# nm, since Magic writes each cell at the coarsest scale that holds it. The
# paint of every block goes on the covering list in the top cell's nm.
proc colmatch::check::walk {layout transform prefix chain treeName} {
    variable depth_limit
    upvar 1 $treeName tree
    if {[llength $chain] > $depth_limit + 1} {
        return -code error -errorcode {COLMATCH GARBLED} \
            "[dict get $layout file]: subcells nest deeper than $depth_limit levels"
    }
    set scale [nm_per_unit $layout]
    foreach rect [dict get $layout rects] {
        dict lappend tree covering [move_rect $transform $scale $rect]
    }
    foreach use [dict get $layout uses] {
        set name $prefix[dict get $use id]
        set path [subcell_file $layout $use $name tree]
        if {$path in $chain} {
            return -code error -errorcode {COLMATCH GARBLED} \
                "[dict get $layout file]: subcell [dict get $use cell] ($name) holds itself"
        }
        set child [subcell_layout $path $name tree]
        lassign [dict get $use transform] a b c d e f
        set combined [compose $transform [list $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]]]
        if {[llength [dict get $child uses]] == 0} {
            dict lappend tree parts [list leaf $name $child $combined]
        } else {
            dict lappend tree parts [list block $name $child $combined]
            walk $child $combined $name/ [linsert $chain end $path] tree
        }
    }
}

# Magic holds one cell of a name, so a cell that was found once is used
# again, as the use that names its folder may be another one. Otherwise the
# folder of the use is tried, where Magic wrote one, then the parent's folder
# and the search path. Magic falls back the same way, because the folder it
# writes is wrong when the parent is saved apart from its subcells.
proc colmatch::check::subcell_file {layout use instance treeName} {
    variable search_path
    upvar 1 $treeName tree
    set cell [dict get $use cell]
    if {[dict exists $tree cells $cell]} {
        return [dict get $tree cells $cell]
    }
    set directory [file dirname [dict get $layout file]]
    set folders {}
    if {[dict get $use path] ne ""} {
        set folder [expand_folder [dict get $use path]]
        if {[file pathtype $folder] ne "absolute"} {
            set folder [file join $directory $folder]
        }
        lappend folders $folder
    }
    lappend folders $directory {*}$search_path
    set tried {}
    foreach folder $folders {
        set path [file join $folder $cell.mag]
        if {[file isfile $path]} {
            set path [file normalize $path]
            dict set tree cells $cell $path
            return $path
        }
        if {$path ni $tried} {
            lappend tried $path
        }
    }
    return -code error -errorcode [list COLMATCH MISSING [lindex $tried 0]] \
        "[dict get $layout file]: subcell $cell ($instance) has no file [join $tried {, }]"
}

proc colmatch::check::expand_folder {folder} {
    global env
    if {[regexp {^~(/.*)?$} $folder -> rest] && [info exists env(HOME)]} {
        return $env(HOME)$rest
    }
    if {[regexp {^\$([A-Za-z_][A-Za-z0-9_]*)(/.*)?$} $folder -> name rest] && [info exists env($name)]} {
        return $env($name)$rest
    }
    return $folder
}

# A subcell read once serves every use of it; an error in it names the
# instance as well as the file.
proc colmatch::check::subcell_layout {path instance treeName} {
    upvar 1 $treeName tree
    if {[dict exists $tree parsed $path]} {
        return [dict get $tree parsed $path]
    }
    if {[catch {parse_mag $path} layout options]} {
        return -code error -errorcode [dict get $options -errorcode] "$layout (instance $instance)"
    }
    dict set tree parsed $path $layout
    return $layout
}

# The covering paint on the layers that are judged in place.
proc colmatch::check::low_paint {rects} {
    variable in_place_layers
    variable type_layers
    set low {}
    foreach rect $rects {
        set type [lindex $rect 0]
        if {![dict exists $type_layers $type]} {
            continue
        }
        set inside 1
        foreach layer [dict get $type_layers $type] {
            if {$layer ni $in_place_layers} {
                set inside 0
            }
        }
        if {$inside} {
            lappend low $rect
        }
    }
    return $low
}

# The cell in nm of its own axes, with the covering paint over its box
# turned into those axes, and its frame to the top cell.
proc colmatch::check::in_frame {layout transform covering} {
    set scale [nm_per_unit $layout]
    set rects [lmap rect [dict get $layout rects] {move_rect {1 0 0 0 1 0} $scale $rect}]
    set labels [lmap label [dict get $layout labels] {move_label {1 0 0 0 1 0} $scale $label}]
    if {[llength $rects] > 0 && [llength $covering] > 0} {
        set box {}
        foreach rect $rects {
            set box [box_extend $box [lrange $rect 1 4]]
        }
        lassign [move_box $transform {*}$box] bx1 by1 bx2 by2
        set back [invert $transform]
        foreach rect $covering {
            lassign $rect type x1 y1 x2 y2 number
            set cx1 [expr {max($x1, $bx1)}]
            set cy1 [expr {max($y1, $by1)}]
            set cx2 [expr {min($x2, $bx2)}]
            set cy2 [expr {min($y2, $by2)}]
            if {$cx1 < $cx2 && $cy1 < $cy2} {
                lappend rects [list $type {*}[move_box $back $cx1 $cy1 $cx2 $cy2] $number]
            }
        }
    }
    dict replace $layout rects $rects labels $labels uses {} unit 0.001 frame $transform
}

# Magic's transform {a b c d e f} moves x y to a x + b y + c, d x + e y + f.
proc colmatch::check::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    list [expr {$a * $p + $b * $s}] [expr {$a * $q + $b * $t}] [expr {$a * $r + $b * $u + $c}] \
        [expr {$d * $p + $e * $s}] [expr {$d * $q + $e * $t}] [expr {$d * $r + $e * $u + $f}]
}

# A Manhattan rotation is undone by its transpose.
proc colmatch::check::invert {transform} {
    lassign $transform a b c d e f
    list $a $d [expr {-($a * $c + $d * $f)}] $b $e [expr {-($b * $c + $e * $f)}]
}

proc colmatch::check::move_box {transform x1 y1 x2 y2} {
    lassign $transform a b c d e f
    set u1 [expr {$a * $x1 + $b * $y1 + $c}]
    set v1 [expr {$d * $x1 + $e * $y1 + $f}]
    set u2 [expr {$a * $x2 + $b * $y2 + $c}]
    set v2 [expr {$d * $x2 + $e * $y2 + $f}]
    list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]
}

proc colmatch::check::move_rect {transform scale rect} {
    lassign $rect type x1 y1 x2 y2 number
    list $type {*}[move_box $transform [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
        [expr {$x2 * $scale}] [expr {$y2 * $scale}]] $number
}

proc colmatch::check::move_label {transform scale label} {
    lassign $label type x1 y1 x2 y2 text number
    list $type {*}[move_box $transform [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
        [expr {$x2 * $scale}] [expr {$y2 * $scale}]] $text $number
}

proc colmatch::check::nm_per_unit {layout} {
    set scale [expr {[dict get $layout unit] * 1000.0}]
    if {abs($scale - round($scale)) > 1e-6 || round($scale) < 1} {
        return -code error -errorcode {COLMATCH GARBLED} \
            "[dict get $layout file]: a unit of [dict get $layout unit] um is not a whole number of nm"
    }
    expr {int(round($scale))}
}

proc colmatch::check::report_lines {result} {
    set cell [dict get $result cell]
    set lines {}
    foreach finding [dict get $result findings] {
        set where $cell
        if {[dict exists $finding instance] && [dict get $finding instance] ne ""} {
            append where ": [dict get $finding instance]"
        }
        lappend lines "$where: [dict get $finding message]"
    }
    foreach centroid [dict get $result centroids] {
        set where $cell
        if {[dict exists $centroid instance] && [dict get $centroid instance] ne ""} {
            append where ": [dict get $centroid instance]"
        }
        dict with centroid {
            lappend lines "$where: centroid [centroid_label $centroid] x=[um $x] y=[um $y] um offset dx=[um $dx] dy=[um $dy] um"
        }
    }
    return $lines
}

# COMMAND LINE

# Exit status: 0 clean, 1 findings, 2 an input or the tech file could not be
# read; with several files the worst one counts.
proc colmatch::check::main {arguments} {
    variable search_path
    while {[lindex $arguments 0] eq "-path" && [llength $arguments] >= 2} {
        lappend search_path [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] == 0 || [string match -* [lindex $arguments 0]]} {
        puts stderr "usage: tclsh check_layout.tcl ?-path FOLDER ...? FILE.mag ?FILE.mag ...?"
        return 2
    }
    set status 0
    foreach path $arguments {
        if {[catch {check_file $path} result]} {
            flush stdout
            puts stderr "check_layout: $result"
            set status 2
            continue
        }
        foreach line [report_lines $result] {
            puts $line
        }
        if {[llength [dict get $result findings]] > 0 && $status < 1} {
            set status 1
        }
    }
    return $status
}
