namespace eval colmatch::check {}

# ENCLOSURE

# For each box, 1 when no path from outside reaches it without crossing the
# shape. Free space is kept as x intervals per y band of the compressed grid;
# intervals of adjacent bands join when they share a length, so a shape that
# closes only through a corner still counts as closed.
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
            if {min($a2, $b2) > max($a1, $b1)} {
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

# A candidate is judged only against the transistors within its bounding
# box; a tap strip with none there is not a ring and is skipped.
proc colmatch::check::judge_rings {extraction} {
    set devices [dict get $extraction devices]
    set judged {}
    foreach ring [dict get $extraction rings] {
        set inside {}
        set boxes {}
        set index 0
        foreach device $devices {
            if {[box_inside [dict get $device box] [dict get $ring box]]} {
                lappend inside $index
                lappend boxes [dict get $device box]
            }
            incr index
        }
        if {[llength $inside] == 0} {
            continue
        }
        set open {}
        dict for {layer shape} [dict get $ring shapes] {
            if {0 in [enclosed $shape $boxes]} {
                lappend open $layer
            }
        }
        dict set ring devices $inside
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
    set unit [dict get $extraction unit]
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
                set x [expr {[dict get $device x] * $unit}]
                set y [expr {[dict get $device y] * $unit}]
                set message "dummy missing ($side end of island at x=[um $x] y=[um $y] um)"
                lappend findings [dict create kind dummy_missing where end side $side x $x y $y message $message]
            } else {
                lassign [dict get $island box] x1 - x2 -
                lassign [dict get [lindex $islands $neighbour] box] n1 - n2 -
                set gap [expr {$side eq "left" ? ($n2 + $x1) / 2.0 : ($x2 + $n1) / 2.0}]
                set x [expr {$gap * $unit}]
                set broken [expr {$side eq "left" ? "right" : "left"}]
                set message "dummy missing (break at x=[um $x] um, $broken side)"
                lappend findings [dict create kind dummy_missing where break side $broken x $x message $message]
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
    set unit [dict get $extraction unit]
    return $prefix@[um [expr {[dict get $device x] * $unit}]],[um [expr {[dict get $device y] * $unit}]]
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
    dict create net [expr {$grouping eq "branch" ? $drain : $gate}] \
        grouping $grouping gate $gate drain $drain \
        x [expr {$x * $unit}] y [expr {$y * $unit}] \
        dx [expr {($x - $centre_x) * $unit}] dy [expr {($y - $centre_y) * $unit}] \
        fingers [llength $members] area [expr {$area * $unit * $unit}]
}

# Gates that share a label text form one group even when the cell does not
# join them, as the text is what the designer matched. A group whose members
# drive more than one drain, as in a current mirror, is reported by branch.
proc colmatch::check::centroids {extraction bodies} {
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
        if {[dict size $branches] < 2} {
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

    set findings {}
    set seen {}
    foreach ring $rings {
        foreach layer [dict get $ring open] {
            if {$layer ni $seen} {
                lappend seen $layer
                lappend findings [dict create kind ring_open layer $layer message "ring open ($layer)"]
            }
        }
    }
    if {"" in $bodies} {
        lappend findings [dict create kind ring_open layer none message "ring open (no ring)"]
    }
    lappend findings {*}[dummy_findings $extraction $bodies]

    set unit [dict get $extraction unit]
    set listed {}
    set index 0
    foreach device $devices {
        lappend listed [dict create \
            polarity [dict get $device polarity] \
            x [expr {[dict get $device x] * $unit}] \
            y [expr {[dict get $device y] * $unit}] \
            gate [net_name $extraction [dict get $device gate]] \
            dummy [expr {[lindex $bodies $index] ne "" && [dict get $device gate] eq [lindex $bodies $index]}]]
        incr index
    }

    return [dict create \
        file [dict get $layout file] \
        cell [dict get $layout cell] \
        findings $findings \
        centroids [centroids $extraction $bodies] \
        transistors $listed \
        islands [llength [dict get $extraction islands]] \
        rings [llength $rings]]
}

proc colmatch::check::check_file {path} {
    check_layout [parse_mag $path]
}

proc colmatch::check::report_lines {result} {
    set cell [dict get $result cell]
    set lines {}
    foreach finding [dict get $result findings] {
        lappend lines "$cell: [dict get $finding message]"
    }
    foreach centroid [dict get $result centroids] {
        dict with centroid {
            set label [expr {$grouping eq "branch" ? "branch $net" : $net}]
            lappend lines "$cell: centroid $label x=[um $x] y=[um $y] um offset dx=[um $dx] dy=[um $dy] um"
        }
    }
    return $lines
}

# COMMAND LINE

# Exit status: 0 clean, 1 findings, 2 an input or the tech file could not be
# read; with several files the worst one counts.
proc colmatch::check::main {arguments} {
    if {[llength $arguments] == 0} {
        puts stderr "usage: tclsh check_layout.tcl FILE.mag ?FILE.mag ...?"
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
