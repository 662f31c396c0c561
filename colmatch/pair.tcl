namespace eval colmatch {}

proc colmatch::pair_defaults {} {
    return {
        -device nfet_01v8 -w 1 -l 0.15 -fingers 2 -dummies 1 -split 0
        -well source -outdir build
    }
}

# Parameters checked and turned to nm, before anything is drawn.
proc colmatch::pair_params {arguments} {
    set opts [colmatch::options pair $arguments [colmatch::pair_defaults]]
    set device [dict get $opts -device]
    set model [colmatch::model pair $device]
    set w [colmatch::length_nm pair -w [dict get $opts -w]]
    set l [colmatch::length_nm pair -l [dict get $opts -l]]
    if {$w < [dict get $model wmin]} {
        error "colmatch::pair: -w [dict get $opts -w] um is under the $device minimum of [colmatch::netlist::um [dict get $model wmin]] um"
    }
    if {$l < [dict get $model lmin]} {
        error "colmatch::pair: -l [dict get $opts -l] um is under the $device minimum of [colmatch::netlist::um [dict get $model lmin]] um"
    }
    if {$w > $::colmatch::rules::wmax} {
        error "colmatch::pair: -w [dict get $opts -w] um is over the largest finger of [colmatch::netlist::um $::colmatch::rules::wmax] um"
    }
    if {$l > $::colmatch::rules::lmax} {
        error "colmatch::pair: -l [dict get $opts -l] um is over the longest finger of [colmatch::netlist::um $::colmatch::rules::lmax] um"
    }
    set fingers [dict get $opts -fingers]
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        error "colmatch::pair: -fingers must be even and at least 2, got $fingers"
    }
    colmatch::count pair -fingers $fingers 2 $::colmatch::rules::fingers_max
    set dummies [colmatch::count pair -dummies [dict get $opts -dummies] 1 $::colmatch::rules::dummies_max]
    set split [dict get $opts -split]
    if {$split ni {0 1}} {
        error "colmatch::pair: -split must be 0 or 1, got $split"
    }
    set well [dict get $opts -well]
    if {$well ni {source vdd}} {
        error "colmatch::pair: -well must be source or vdd, got $well"
    }
    set type [dict get $model type]
    if {$type eq "p" && $split && $well eq "source"} {
        error "colmatch::pair: -well source needs one common source, so -split 1 takes -well vdd"
    }
    set body_on_source [expr {$type eq "p" && $well eq "source"}]

    set name [format "cm_pair_%s_w%s_l%s_f%dx2_d%d" [colmatch::short_device $device] \
                  [colmatch::name_number $w] [colmatch::name_number $l] $fingers $dummies]
    if {$split} {
        append name _split
    }
    if {$type eq "p" && $well eq "vdd"} {
        append name _wvdd
    }
    return [dict create device $device type $type lvt [dict get $model lvt] w $w l $l \
                fingers $fingers dummies $dummies split $split body_on_source $body_on_source \
                name $name outdir [dict get $opts -outdir]]
}

proc colmatch::pair_name {args} {
    dict get [colmatch::pair_params $args] name
}

# ROW ITEMS
# A row is a list of {sd NET}, {gate HALF} and {break} items from left to
# right. Every island of diffusion starts and ends with a dummy gate.
proc colmatch::pair_row_items {row split dummies} {
    if {$split} {
        set runs [colmatch::pattern::runs $row]
    } else {
        set runs [list $row]
    }
    set items {}
    set last [expr {[llength $runs] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set run [lindex $runs $k]
        set source [expr {$split ? "s[string tolower [lindex $run 0]]" : "s"}]
        set left [expr {$k == 0 ? $dummies : 1}]
        set right [expr {$k == $last ? $dummies : 1}]
        if {$k > 0} {
            lappend items {break}
        }
        lappend items [list sd $source]
        for {set i 0} {$i < $left} {incr i} {
            lappend items {gate D} [list sd $source]
        }
        for {set u 0} {$u < [llength $run]} {incr u 2} {
            set half [lindex $run $u]
            set drain "d[string tolower $half]"
            lappend items [list gate $half] [list sd $drain] [list gate $half] [list sd $source]
        }
        for {set i 0} {$i < $right} {incr i} {
            lappend items {gate D} [list sd $source]
        }
    }
    return $items
}

# Units of the pattern are two fingers each, so a row of the pattern with n
# units per half becomes 2n slots of two names each.
proc colmatch::pair_rows {fingers} {
    set rows {}
    foreach row [colmatch::pattern::pair_rows $fingers] {
        set fingers_row {}
        foreach half $row {
            lappend fingers_row $half $half
        }
        lappend rows $fingers_row
    }
    return $rows
}

# X positions of the items: gates {x1 x2 half left right}, columns
# {x1 x2 net centre}, islands {x1 x2}.
proc colmatch::pair_place_row {items l} {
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

proc colmatch::pair {args} {
    set p [colmatch::pair_params $args]
    dict with p {}
    set cell $name
    colmatch::draw::begin $cell

    set body [expr {$body_on_source ? "s" : "b"}]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set dcon [expr {$type eq "n" ? "ndc" : "pdc"}]
    set fet [expr {$type eq "n" ? "nfet" : "pfet"}][expr {$lvt ? "lvt" : ""}]

    # LEVELS, relative to the bottom of the row's diffusion
    set pitch 430                       ;# metal1 line 290 plus m1 space 140
    set bar_half 165                    ;# poly bar of 330 holds a poly contact with 80 on each side
    set rail_half 145
    set level [dict create db [expr {$w + 450}] da [expr {$w + 880}] A [expr {$w + 1310}]]
    if {$split} {
        dict set level sa -450
        dict set level sb -880
        dict set level B -1310
    } else {
        dict set level s -450
        dict set level B -880
    }
    dict set level D [expr {[dict get $level B] - 550}]
    set row_bottom [expr {[dict get $level D] - $bar_half}]
    set row_top [expr {[dict get $level A] + $bar_half}]
    set row_pitch [expr {$row_top - $row_bottom + $::colmatch::rules::poly_space}]
    set row_pitch [expr {($row_pitch + 9) / 10 * 10}]

    # ROWS
    set rows [colmatch::pair_rows $fingers]
    set devices {}
    set lines {}                        ;# net -> list of {x1 x2 y} metal1 pieces
    set counter [dict create A 0 B 0 D 0]
    set array_x1 {}
    set array_x2 {}
    set diffusions {}
    set dummy_levels {}
    for {set r 0} {$r < 2} {incr r} {
        set y0 [expr {-$row_bottom + $r * $row_pitch}]
        set items [colmatch::pair_row_items [lindex $rows $r] $split $dummies]
        lassign [colmatch::pair_place_row $items $l] gates columns islands length

        foreach island $islands {
            lassign $island x1 x2
            colmatch::draw::rect $diff $x1 $y0 $x2 [expr {$y0 + $w}]
            lappend diffusions [list $x1 $y0 $x2 [expr {$y0 + $w}]]
        }

        # Gates and their poly
        set bars {A {} B {}}
        foreach gate $gates {
            lassign $gate x1 x2 half left right
            colmatch::draw::rect $fet $x1 $y0 $x2 [expr {$y0 + $w}]
            set top [expr {$y0 + $w + $::colmatch::rules::poly_past_diff}]
            set bottom [expr {$y0 - $::colmatch::rules::poly_past_diff}]
            switch -- $half {
                A { set top [expr {$y0 + [dict get $level A] - $bar_half}] }
                B { set bottom [expr {$y0 + [dict get $level B] + $bar_half}] }
                D { set bottom [expr {$y0 + [dict get $level D] + $bar_half}] }
            }
            colmatch::draw::rect poly $x1 [expr {$y0 + $w}] $x2 $top
            colmatch::draw::rect poly $x1 $bottom $x2 $y0
            if {$half eq "D"} {
                set gnet $body
                set d $left
                set s $right
            } else {
                dict lappend bars $half [list $x1 $x2]
                set gnet "g[string tolower $half]"
                if {[string match d* $left]} {
                    set d $left
                    set s $right
                } else {
                    set d $right
                    set s $left
                }
            }
            dict incr counter $half
            lappend devices [list "$half[dict get $counter $half]" $device $d $gnet $s $body $w $l]
        }

        # Unit bars of each half, poly contacts, li strap and metal1 line
        foreach half {A B} {
            set y [expr {$y0 + [dict get $level $half]}]
            set fingers_half [dict get $bars $half]
            set centres {}
            for {set i 0} {$i < [llength $fingers_half]} {incr i 2} {
                set bx1 [lindex $fingers_half $i 0]
                set bx2 [lindex $fingers_half [expr {$i + 1}] 1]
                colmatch::draw::rect poly $bx1 [expr {$y - $bar_half}] $bx2 [expr {$y + $bar_half}]
                lappend centres {*}[colmatch::draw::cut_centres \
                    [expr {$bx1 + $::colmatch::rules::poly_over_licon}] \
                    [expr {$bx2 - $::colmatch::rules::poly_over_licon}] \
                    $::colmatch::rules::licon_size $::colmatch::rules::mcon_space]
            }
            colmatch::pair_strap $centres $y g[string tolower $half] lines
        }

        # Dummy bar under the row, tied to the body
        set y [expr {$y0 + [dict get $level D]}]
        lassign [colmatch::pair_dummy_bar $gates $y $bar_half $body lines] dx1 dx2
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

        set left [tcl::mathfunc::min 0 $dx1]
        set right [tcl::mathfunc::max $length $dx2]
        set array_x1 [expr {$array_x1 eq {} ? $left : min($array_x1, $left)}]
        set array_x2 [expr {$array_x2 eq {} ? $right : max($array_x2, $right)}]
    }
    set array_y1 0
    set array_y2 [expr {2 * $row_pitch - $::colmatch::rules::poly_space}]

    # VERTICALS ON METAL2
    set left_nets {da ga}
    set right_nets {db gb}
    if {$split} {
        lappend left_nets sa
        lappend right_nets sb
    } elseif {!$body_on_source} {
        lappend right_nets s
    }
    set via $::colmatch::rules::via1_size
    set strip 300
    set step [expr {$strip + 140}]
    set verticals {}
    set k 0
    foreach net $left_nets {
        set x2 [expr {$array_x1 - 300 - $k * $step}]
        dict set verticals $net [list [expr {$x2 - $strip}] $x2 left]
        incr k
    }
    set k 0
    foreach net $right_nets {
        set x1 [expr {$array_x2 + 300 + $k * $step}]
        dict set verticals $net [list $x1 [expr {$x1 + $strip}] right]
        incr k
    }
    set metal_x1 [lindex [dict get $verticals [lindex $left_nets end]] 0]
    set metal_x2 [lindex [dict get $verticals [lindex $right_nets end]] 1]

    # GUARD RING
    set ring_box [list [expr {$metal_x1 - 400}] [expr {$array_y1 - 400}] \
                      [expr {$metal_x2 + 400}] [expr {$array_y2 + 400}]]
    set ring_type [expr {$type eq "n" ? "ptap" : "ntap"}]
    colmatch::pair_tap_distance $diffusions $ring_box
    lassign $ring_box rx1 ry1 rx2 ry2

    # METAL1 LINES
    # Each level of a row carries one net, so its line runs from the array to
    # the vertical of that net, or to the ring for the body.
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
                set x1 [expr {$rx1 - 200}]
                set x2 [expr {$rx2 + 200}]
                if {$y in $dummy_levels} {
                    colmatch::draw::rect li $x1 [expr {$y - 85}] $x2 [expr {$y + 85}]
                }
            } else {
                lassign [dict get $verticals $net] vx1 vx2 side
                set vc [expr {($vx1 + $vx2) / 2}]
                if {$side eq "left"} {
                    set x1 [expr {$vc - $via / 2 - 40}]
                } else {
                    set x2 [expr {$vc + $via / 2 + 40}]
                }
                colmatch::draw::square via1 $vc $y $via
                dict lappend via_rows $net $y
            }
            colmatch::draw::rect m1 $x1 [expr {$y - $rail_half}] $x2 [expr {$y + $rail_half}]
        }
    }
    dict for {net ys} $via_rows {
        lassign [dict get $verticals $net] vx1 vx2
        set ylo [expr {[lindex [lsort -integer $ys] 0] - $via / 2 - 40}]
        set yhi [expr {[lindex [lsort -integer $ys] end] + $via / 2 + 40}]
        colmatch::draw::rect m2 $vx1 $ylo $vx2 $yhi
        dict set vertical_span $net [list $ylo $yhi]
    }

    colmatch::guard_ring -type $ring_type -box $ring_box -net $body -label 0

    # PORTS
    set ports {da db ga gb}
    if {$split} {
        lappend ports sa sb b
    } elseif {$body_on_source} {
        lappend ports s
    } else {
        lappend ports s b
    }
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

    colmatch::emit $cell [colmatch::draw::ports] $devices $outdir
    return $cell
}

# One poly bar under the row joins every dummy gate, with a contact on each.
proc colmatch::pair_dummy_bar {gates y bar_half body linesvar} {
    upvar 1 $linesvar lines
    set xs {}
    set centres {}
    foreach gate $gates {
        lassign $gate x1 x2 half
        if {$half ne "D"} continue
        lappend xs $x1 $x2
        lappend centres {*}[colmatch::draw::cut_centres [expr {$x1 - 10}] [expr {$x2 + 10}] \
                                $::colmatch::rules::licon_size $::colmatch::rules::mcon_space]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 100}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 100}]
    colmatch::draw::rect poly $x1 [expr {$y - $bar_half}] $x2 [expr {$y + $bar_half}]
    colmatch::pair_strap $centres $y $body lines
    return [list $x1 $x2]
}

# Poly contacts at the given centres on one level, joined by li and metal1.
proc colmatch::pair_strap {centres y net linesvar} {
    upvar 1 $linesvar lines
    if {![llength $centres]} {
        error "colmatch::pair: no room for a poly contact on $net"
    }
    set half [expr {$::colmatch::rules::licon_size / 2}]
    set xmin [tcl::mathfunc::min {*}$centres]
    set xmax [tcl::mathfunc::max {*}$centres]
    foreach x $centres {
        colmatch::draw::rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        colmatch::draw::rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set end [expr {$half + $::colmatch::rules::li_over_licon_end}]
    colmatch::draw::rect li [expr {$xmin - $end}] [expr {$y - $half}] [expr {$xmax + $end}] [expr {$y + $half}]
    set end [expr {$half + $::colmatch::rules::m1_over_mcon_end}]
    dict lappend lines $net [list [expr {$xmin - $end}] [expr {$xmax + $end}] $y]
}

# Latch-up: every point of diffusion within the tap distance of the ring.
proc colmatch::pair_tap_distance {diffusions ring_box} {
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
        error "colmatch::pair: diffusion lies [colmatch::netlist::um $worst] um from the ring, over the [colmatch::netlist::um $::colmatch::rules::tap_distance] um tap distance (LU.2, LU.3); use fewer -fingers or a smaller -w"
    }
    return $worst
}
