namespace eval colmatch::array {}

# Every transistor primitive is drawn by this engine from a plan of rows of
# two-finger units that share their drain:
#   cell device type lvt w l dummies outdir
#   rows     list of rows, each a list of unit names
#   units    name -> {drain NET gate NET source NET prefix NAME}
#   top      gate net on the poly level above the rows, or ""
#   bottom   gate net on the poly level below the source rails, or ""
#   drains   drain rails above the diffusion, lowest first
#   sources  source rails below the diffusion, highest first
#   body     ring net; a source net of the same name is tied to the ring
#   left right  nets on metal2 verticals, innermost first
#   ports    port order of the cell
# The diffusion breaks wherever the source net changes along a row, with one
# dummy gate on each side of the break.

# ROW ITEMS
# A row is a list of {sd NET}, {gate UNIT} and {break} items from left to
# right. Every island of diffusion starts and ends with a dummy gate.
proc colmatch::array::row_items {row units dummies} {
    set runs {}
    set run {}
    set source ""
    foreach unit $row {
        set net [dict get $units $unit source]
        if {$run ne {} && $net ne $source} {
            lappend runs [list $source $run]
            set run {}
        }
        set source $net
        lappend run $unit
    }
    lappend runs [list $source $run]

    set items {}
    set last [expr {[llength $runs] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        lassign [lindex $runs $k] source run
        set left [expr {$k == 0 ? $dummies : 1}]
        set right [expr {$k == $last ? $dummies : 1}]
        if {$k > 0} {
            lappend items {break}
        }
        lappend items [list sd $source]
        for {set i 0} {$i < $left} {incr i} {
            lappend items {gate {}} [list sd $source]
        }
        foreach unit $run {
            set drain [dict get $units $unit drain]
            lappend items [list gate $unit] [list sd $drain] [list gate $unit] [list sd $source]
        }
        for {set i 0} {$i < $right} {incr i} {
            lappend items {gate {}} [list sd $source]
        }
    }
    return $items
}

# X positions of the items: gates {x1 x2 unit left right}, columns
# {x1 x2 net centre}, islands {x1 x2}, and the row length.
proc colmatch::array::place_row {items l} {
    set sd [expr {2 * $::colmatch::rules::licon_gate_space + $::colmatch::rules::licon_size}]
    set sd_end [expr {max($::colmatch::rules::diff_past_gate, \
                          $::colmatch::rules::licon_gate_space + $::colmatch::rules::licon_size + $::colmatch::rules::diff_over_licon)}]
    set edge [expr {$::colmatch::rules::licon_gate_space + $::colmatch::rules::licon_size / 2}]
    set count [llength $items]
    set x 0
    set gates {}
    set columns {}
    set islands {}
    set island_start 0
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        switch -- [lindex $item 0] {
            sd {
                set before [lindex $items [expr {$i - 1}] 0]
                set after [lindex $items [expr {$i + 1}] 0]
                if {$i == 0 || $before eq "break"} {
                    set width $sd_end
                    set centre [expr {$x + $width - $edge}]
                    set island_start $x
                } elseif {$i == $count - 1 || $after eq "break"} {
                    set width $sd_end
                    set centre [expr {$x + $edge}]
                } else {
                    set width $sd
                    set centre [expr {$x + $edge}]
                }
                lappend columns [list $x [expr {$x + $width}] [lindex $item 1] $centre]
                incr x $width
                if {$i == $count - 1 || $after eq "break"} {
                    lappend islands [list $island_start $x]
                }
            }
            gate {
                set left [lindex $items [expr {$i - 1}] 1]
                set right [lindex $items [expr {$i + 1}] 1]
                lappend gates [list $x [expr {$x + $l}] [lindex $item 1] $left $right]
                incr x $l
            }
            break {
                incr x $::colmatch::rules::diff_space
            }
        }
    }
    return [list $gates $columns $islands $x]
}

# LEVELS
# Heights of every metal1 level relative to the bottom of a row's diffusion:
# drain rails above, then the top gate level; source rails below, then the
# bottom gate level and the dummy bar.
proc colmatch::array::levels {plan} {
    set w [dict get $plan w]
    set pitch $::colmatch::rules::rail_pitch
    set rail_half [expr {$::colmatch::rules::rail_width / 2}]
    set bar_half [expr {$::colmatch::rules::bar_width / 2}]
    set level {}
    set y [expr {$w + $::colmatch::rules::rail_offset}]
    foreach net [dict get $plan drains] {
        dict set level $net $y
        incr y $pitch
    }
    if {[dict get $plan top] ne ""} {
        dict set level top $y
    }
    set top_edge [expr {$y - $pitch + $rail_half}]
    if {[dict get $plan top] ne ""} {
        set top_edge [expr {$y + $bar_half}]
    }
    set y -$::colmatch::rules::rail_offset
    foreach net [dict get $plan sources] {
        dict set level $net $y
        incr y -$pitch
    }
    if {[dict get $plan bottom] ne ""} {
        dict set level bottom $y
        incr y -$::colmatch::rules::bar_pitch
    }
    dict set level dummy $y
    dict set level row_bottom [expr {$y - $bar_half}]
    dict set level row_top $top_edge
    return $level
}

# The fields of a plan that come from the checked device parameters.
proc colmatch::array::plan {p args} {
    set plan [dict create cell [dict get $p name] device [dict get $p device] type [dict get $p type] \
                  lvt [dict get $p lvt] w [dict get $p w] l [dict get $p l] dummies [dict get $p dummies] \
                  outdir [dict get $p outdir] body [body $p]]
    dict merge $plan [dict create {*}$args]
}

proc colmatch::array::body {p} {
    expr {[dict get $p body_on_source] ? "s" : "b"}
}

proc colmatch::array::draw {plan} {
    dict with plan {}
    colmatch::draw::begin $cell

    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set dcon [expr {$type eq "n" ? "ndc" : "pdc"}]
    set fet [expr {$type eq "n" ? "nfet" : "pfet"}][expr {$lvt ? "lvt" : ""}]
    set bar_half [expr {$::colmatch::rules::bar_width / 2}]
    set rail_half [expr {$::colmatch::rules::rail_width / 2}]

    set level [levels $plan]
    set row_bottom [dict get $level row_bottom]
    set row_top [dict get $level row_top]
    set row_pitch [expr {$row_top - $row_bottom + $::colmatch::rules::poly_space}]
    set row_pitch [expr {($row_pitch + 9) / 10 * 10}]

    # ROWS
    set devices {}
    set lines {}                        ;# net -> list of {x1 x2 y} metal1 pieces
    set counter {}
    set array_x1 {}
    set array_x2 {}
    set diffusions {}
    set dummy_levels {}
    set row_count [llength $rows]
    for {set r 0} {$r < $row_count} {incr r} {
        set y0 [expr {-$row_bottom + $r * $row_pitch}]
        set items [row_items [lindex $rows $r] $units $dummies]
        lassign [place_row $items $l] gates columns islands length

        foreach island $islands {
            lassign $island x1 x2
            colmatch::draw::rect $diff $x1 $y0 $x2 [expr {$y0 + $w}]
            lappend diffusions [list $x1 $y0 $x2 [expr {$y0 + $w}]]
        }

        # Gates and their poly
        set bars {}
        foreach gate $gates {
            lassign $gate x1 x2 unit left_net right_net
            colmatch::draw::rect $fet $x1 $y0 $x2 [expr {$y0 + $w}]
            set top_end [expr {$y0 + $w + $::colmatch::rules::poly_past_diff}]
            set bottom_end [expr {$y0 - $::colmatch::rules::poly_past_diff}]
            if {$unit eq ""} {
                set bottom_end [expr {$y0 + [dict get $level dummy] + $bar_half}]
                set gnet $body
                set d $left_net
                set s $right_net
                set prefix D
            } else {
                set gnet [dict get $units $unit gate]
                set prefix [dict get $units $unit prefix]
                if {$gnet eq $top} {
                    set top_end [expr {$y0 + [dict get $level top] - $bar_half}]
                    dict lappend bars top [list $x1 $x2]
                } else {
                    set bottom_end [expr {$y0 + [dict get $level bottom] + $bar_half}]
                    dict lappend bars bottom [list $x1 $x2]
                }
                set d [dict get $units $unit drain]
                set s [expr {$left_net eq $d ? $right_net : $left_net}]
            }
            colmatch::draw::rect poly $x1 [expr {$y0 + $w}] $x2 $top_end
            colmatch::draw::rect poly $x1 $bottom_end $x2 $y0
            dict incr counter $prefix
            lappend devices [list "$prefix[dict get $counter $prefix]" $device $d $gnet $s $body $w $l]
        }

        # Unit bars, poly contacts, li strap and metal1 line of each gate level
        foreach side {top bottom} {
            if {![dict exists $bars $side]} continue
            set y [expr {$y0 + [dict get $level $side]}]
            set fingers [dict get $bars $side]
            set pieces {}
            for {set i 0} {$i < [llength $fingers]} {incr i 2} {
                set bx1 [lindex $fingers $i 0]
                set bx2 [lindex $fingers [expr {$i + 1}] 1]
                colmatch::draw::rect poly $bx1 [expr {$y - $bar_half}] $bx2 [expr {$y + $bar_half}]
                lappend pieces [list $bx1 $bx2 [colmatch::draw::cut_centres \
                    [expr {$bx1 + $::colmatch::rules::poly_over_licon}] \
                    [expr {$bx2 - $::colmatch::rules::poly_over_licon}] \
                    $::colmatch::rules::licon_size $::colmatch::rules::mcon_space]]
            }
            strap $pieces $y 0 [set $side] lines
        }

        # Dummy bar under the row, tied to the body
        set y [expr {$y0 + [dict get $level dummy]}]
        lassign [dummy_bar $gates $y $bar_half $body lines] dx1 dx2
        lappend dummy_levels $y

        # Source and drain columns
        foreach column $columns {
            lassign $column x1 x2 net centre
            set cx1 [expr {$centre - $::colmatch::rules::licon_size / 2}]
            set cx2 [expr {$cx1 + $::colmatch::rules::licon_size}]
            set ylo [expr {$y0 + $::colmatch::rules::diff_over_licon_end}]
            set yhi [expr {$y0 + $w - $::colmatch::rules::diff_over_licon_end}]
            colmatch::draw::rect $dcon $cx1 $ylo $cx2 $yhi
            set rail [expr {$y0 + [dict get $level $net]}]
            set half_cut [expr {$::colmatch::rules::mcon_size / 2}]
            set past $::colmatch::rules::li_over_licon_end
            if {$rail > $yhi} {
                colmatch::draw::rect li $cx1 [expr {$ylo - $past}] $cx2 [expr {$rail + $half_cut}]
            } else {
                colmatch::draw::rect li $cx1 [expr {$rail - $half_cut}] $cx2 [expr {$yhi + $past}]
            }
            colmatch::draw::rect mcon $cx1 [expr {$rail - $half_cut}] $cx2 [expr {$rail + $half_cut}]
            dict lappend lines $net [list [expr {$centre - $half_cut - $::colmatch::rules::m1_over_mcon_end}] \
                                         [expr {$centre + $half_cut + $::colmatch::rules::m1_over_mcon_end}] $rail]
        }

        set row_left [expr {min(0, $dx1)}]
        set row_right [expr {max($length, $dx2)}]
        set array_x1 [expr {$array_x1 eq {} ? $row_left : min($array_x1, $row_left)}]
        set array_x2 [expr {$array_x2 eq {} ? $row_right : max($array_x2, $row_right)}]
    }
    set array_y1 0
    set array_y2 [expr {$row_count * $row_pitch - $::colmatch::rules::poly_space}]

    # VERTICALS ON METAL2
    set via $::colmatch::rules::via1_size
    set overhang $::colmatch::rules::via1_overhang
    set strip $::colmatch::rules::vertical_width
    set space $::colmatch::rules::vertical_space
    # Verticals stand at the riser pitch, so that a block can stack a via up
    # to metal4 on each of them at one height and run a riser from each.
    set step $::colmatch::rules::riser_pitch
    set verticals {}
    set k 0
    foreach net $left {
        set x2 [expr {$array_x1 - $space - $k * $step}]
        dict set verticals $net [list [expr {$x2 - $strip}] $x2 left]
        incr k
    }
    set k 0
    foreach net $right {
        set x1 [expr {$array_x2 + $space + $k * $step}]
        dict set verticals $net [list $x1 [expr {$x1 + $strip}] right]
        incr k
    }
    set metal_x1 [expr {[llength $left] ? [lindex [dict get $verticals [lindex $left end]] 0] : $array_x1}]
    set metal_x2 [expr {[llength $right] ? [lindex [dict get $verticals [lindex $right end]] 1] : $array_x2}]

    # GUARD RING
    set ring_space $::colmatch::rules::ring_space
    set ring_box [list [expr {$metal_x1 - $ring_space}] [expr {$array_y1 - $ring_space}] \
                      [expr {$metal_x2 + $ring_space}] [expr {$array_y2 + $ring_space}]]
    set ring_type [expr {$type eq "n" ? "ptap" : "ntap"}]
    tap_distance $diffusions $ring_box
    lassign $ring_box rx1 ry1 rx2 ry2

    # METAL1 LINES
    # Each level of a row carries one net, so its line runs from the array to
    # the vertical of that net, or into the ring for the body.
    set via_rows {}
    dict for {net pieces} $lines {
        set ys [lsort -unique -integer [lmap piece $pieces {lindex $piece 2}]]
        foreach y $ys {
            set xs {}
            foreach piece $pieces {
                if {[lindex $piece 2] == $y} {
                    lappend xs [lindex $piece 0] [lindex $piece 1]
                }
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            if {$net eq $body} {
                set x1 [expr {$rx1 - $::colmatch::rules::ring_overlap}]
                set x2 [expr {$rx2 + $::colmatch::rules::ring_overlap}]
                if {$y in $dummy_levels} {
                    set li_half [expr {$::colmatch::rules::li_width / 2}]
                    colmatch::draw::rect li $x1 [expr {$y - $li_half}] $x2 [expr {$y + $li_half}]
                }
            } else {
                lassign [dict get $verticals $net] vx1 vx2 side
                set vc [expr {($vx1 + $vx2) / 2}]
                if {$side eq "left"} {
                    set x1 [expr {min($x1, $vc - $via / 2 - $overhang)}]
                } else {
                    set x2 [expr {max($x2, $vc + $via / 2 + $overhang)}]
                }
                colmatch::draw::square via1 $vc $y $via
                dict lappend via_rows $net $y
            }
            colmatch::draw::rect m1 $x1 [expr {$y - $rail_half}] $x2 [expr {$y + $rail_half}]
        }
    }
    set vertical_span {}
    dict for {net ys} $via_rows {
        lassign [dict get $verticals $net] vx1 vx2
        set ys [lsort -integer $ys]
        set ylo [expr {[lindex $ys 0] - $via / 2 - $overhang}]
        set yhi [expr {[lindex $ys end] + $via / 2 + $overhang}]
        colmatch::draw::rect m2 $vx1 $ylo $vx2 $yhi
        dict set vertical_span $net [list $ylo $yhi]
    }

    colmatch::guard_ring -type $ring_type -box $ring_box -net $body -label 0

    # PORTS
    foreach net $ports {
        if {$net eq $body} {
            set middle [expr {($ry1 + $ry2) / 2 / 10 * 10}]
            colmatch::draw::label $net m1 [expr {$rx1 - 410}] [expr {$middle - 150}] $rx1 [expr {$middle + 150}] 1
        } else {
            lassign [dict get $verticals $net] vx1 vx2
            lassign [dict get $vertical_span $net] ylo yhi
            set middle [expr {($ylo + $yhi) / 2 / 10 * 10}]
            colmatch::draw::label $net m2 $vx1 [expr {$middle - 150}] $vx2 [expr {$middle + 150}] 1
        }
    }

    colmatch::draw::property colmatch_groups $groups
    colmatch::emit $cell [colmatch::draw::ports] $devices $outdir
    return $cell
}

# One poly bar under the row joins every dummy gate, with a contact on each.
proc colmatch::array::dummy_bar {gates y bar_half body linesvar} {
    upvar 1 $linesvar lines
    set overhang $::colmatch::rules::bar_contact_overhang
    set xs {}
    set pieces {}
    foreach gate $gates {
        lassign $gate x1 x2 unit
        if {$unit ne ""} continue
        lappend xs $x1 $x2
        lappend pieces [list $x1 $x2 [colmatch::draw::cut_centres [expr {$x1 - $overhang}] [expr {$x2 + $overhang}] \
                                         $::colmatch::rules::licon_size $::colmatch::rules::mcon_space]]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $::colmatch::rules::bar_end}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $::colmatch::rules::bar_end}]
    colmatch::draw::rect poly $x1 [expr {$y - $bar_half}] $x2 [expr {$y + $bar_half}]
    strap $pieces $y 1 $body lines
    return [list $x1 $x2]
}

# Poly contacts on one level, joined by li and metal1. Each piece is the
# poly {x1 x2} of a bar or a gate with the contact centres over it, and
# continuous tells that one poly bar runs under all the pieces.
proc colmatch::array::strap {pieces y continuous net linesvar} {
    upvar 1 $linesvar lines
    set centres {}
    foreach piece $pieces {
        lappend centres {*}[lindex $piece 2]
    }
    if {![llength $centres]} {
        error "colmatch: no room for a poly contact on $net"
    }
    set half [expr {$::colmatch::rules::licon_size / 2}]
    set xmin [tcl::mathfunc::min {*}$centres]
    set xmax [tcl::mathfunc::max {*}$centres]
    foreach x $centres {
        colmatch::draw::rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        colmatch::draw::rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    npc_join $pieces $y $continuous $net
    set end [expr {$half + $::colmatch::rules::li_over_licon_end}]
    colmatch::draw::rect li [expr {$xmin - $end}] [expr {$y - $half}] [expr {$xmax + $end}] [expr {$y + $half}]
    set end [expr {$half + $::colmatch::rules::m1_over_mcon_end}]
    dict lappend lines $net [list [expr {$xmin - $end}] [expr {$xmax + $end}] $y]
}

# Magic writes NPC as each poly contact grown by licon.15 and closes only the
# gaps that its grow and shrink span. Where the nearest contacts of two pieces
# on one poly bar would leave NPC apart by less than npc.2, the contact runs
# on across the gap, so that Magic writes one NPC shape. This happens between
# dummy gates at one length in every contact pitch. The unit bars of a gate
# level are separate poly, and their equal lengths never leave such a gap at
# the present pitches, so a gap there is refused rather than drawn.
proc colmatch::array::npc_join {pieces y continuous net} {
    set size $::colmatch::rules::licon_size
    set grown [expr {2 * $::colmatch::rules::npc_over_licon}]
    set last {}
    foreach piece [lsort -integer -index 0 $pieces] {
        set centres [lsort -integer [lindex $piece 2]]
        if {![llength $centres]} continue
        set first [lindex $centres 0]
        if {$last ne {}} {
            set space [expr {$first - $last - $size - $grown}]
            if {$space > $::colmatch::rules::npc_merge && $space < $::colmatch::rules::npc_space} {
                if {!$continuous} {
                    error "colmatch: the NPC of two gate bars on $net would stand [colmatch::netlist::um $space] um apart, under npc.2"
                }
                colmatch::draw::rect pc [expr {$last + $size / 2}] [expr {$y - $size / 2}] \
                    [expr {$first - $size / 2}] [expr {$y + $size / 2}]
            }
        }
        set last [lindex $centres end]
    }
}

# Latch-up: every point of diffusion within the tap distance of the ring.
proc colmatch::array::tap_distance {diffusions ring_box} {
    lassign $ring_box rx1 ry1 rx2 ry2
    set cx [expr {($rx1 + $rx2) / 2}]
    set cy [expr {($ry1 + $ry2) / 2}]
    set worst 0
    foreach box $diffusions {
        lassign $box x1 y1 x2 y2
        set px [expr {min(max($cx, $x1), $x2)}]
        set py [expr {min(max($cy, $y1), $y2)}]
        set distance [expr {min($px - $rx1, $rx2 - $px, $py - $ry1, $ry2 - $py)}]
        set worst [expr {max($worst, $distance)}]
    }
    if {$worst > $::colmatch::rules::tap_distance} {
        error "colmatch: diffusion lies [colmatch::netlist::um $worst] um from the ring, over the [colmatch::netlist::um $::colmatch::rules::tap_distance] um tap distance (LU.2, LU.3); use fewer fingers or a smaller -w"
    }
    return $worst
}
