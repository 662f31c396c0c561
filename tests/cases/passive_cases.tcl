# Writes the MiM and resistor cases beside it: tclsh tests/cases/passive_cases.tcl
# Each .mag file it writes says so in its properties. Lengths are in Magic
# units of 5 nm and follow the values of colmatch/rules.tcl.

# PLANES

# The union of rects less the union of holes as Magic keeps a plane: maximal
# runs in x within each band of y, a run carried up while its extent holds.
proc strips {rects holes} {
    set ys {}
    foreach rect [concat $rects $holes] {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -integer -unique $ys]
    set done {}
    set open {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set runs [subtract [spans $rects $low $high] [spans $holes $low $high]]
        set carried {}
        dict for {run start} $open {
            if {$run in $runs} {
                dict set carried $run $start
            } else {
                lappend done [list {*}$run $start $low]
            }
        }
        foreach run $runs {
            if {![dict exists $carried $run]} {
                dict set carried $run $low
            }
        }
        set open $carried
    }
    dict for {run start} $open {
        lappend done [list {*}$run $start [lindex $ys end]]
    }
    set result [lmap rect $done {
        lassign $rect x1 x2 y1 y2
        list $x1 $y1 $x2 $y2
    }]
    lsort -integer -index 0 [lsort -integer -decreasing -index 3 $result]
}

# Merged x intervals of the rects that cover the band from low to high.
proc spans {rects low high} {
    set intervals {}
    foreach rect [lsort -integer -index 0 $rects] {
        lassign $rect x1 y1 x2 y2
        if {$y1 > $low || $y2 < $high} {
            continue
        }
        if {[llength $intervals] && $x1 <= [lindex $intervals end 1]} {
            lset intervals end 1 [expr {max($x2, [lindex $intervals end 1])}]
        } else {
            lappend intervals [list $x1 $x2]
        }
    }
    return $intervals
}

proc subtract {intervals holes} {
    set result {}
    foreach interval $intervals {
        lassign $interval start end
        foreach hole $holes {
            lassign $hole hole_start hole_end
            if {$hole_end <= $start || $hole_start >= $end} {
                continue
            }
            if {$hole_start > $start} {
                lappend result [list $start $hole_start]
            }
            set start $hole_end
        }
        if {$start < $end} {
            lappend result [list $start $end]
        }
    }
    return $result
}

# FILE

# paint: type to rects; cut: type to the contact types stored over it
proc mag_text {paint cut order labels {groups {}}} {
    set lines {magic {tech sky130A} {magscale 1 2} {timestamp 1798176377}}
    set box {}
    dict for {type rects} $paint {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$box eq {}} {
                set box $rect
            }
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        }
    }
    lassign $box bx1 by1 bx2 by2
    lappend lines "<< checkpaint >>" "rect [expr {$bx1 - 1260}] [expr {$by1 - 1260}] [expr {$bx2 + 1260}] [expr {$by2 + 1260}]"
    foreach type $order {
        if {![dict exists $paint $type]} {
            continue
        }
        set holes {}
        if {[dict exists $cut $type]} {
            foreach contact [dict get $cut $type] {
                if {[dict exists $paint $contact]} {
                    lappend holes {*}[dict get $paint $contact]
                }
            }
        }
        lappend lines "<< $type >>"
        foreach rect [strips [dict get $paint $type] $holes] {
            lappend lines "rect $rect"
        }
    }
    lappend lines "<< labels >>"
    set port 0
    foreach label $labels {
        lassign $label text type x1 y1 x2 y2
        lappend lines "flabel $type $x1 $y1 $x2 $y2 0 FreeSans 320 0 0 0 $text" \
            "port [incr port] nsew signal bidirectional"
    }
    lappend lines "<< properties >>" "string generated_by tests/cases/passive_cases.tcl"
    if {[llength $groups]} {
        lappend lines "string colmatch_groups $groups"
    }
    lappend lines "<< end >>"
    join $lines \n
}

proc write_case {name text} {
    set handle [open [file join [file dirname [info script]] $name.mag] w]
    puts $handle $text
    close $handle
}

# MIM ARRAY

# Two groups of 5 um units at a pitch of 6 um in a ring of dummy units,
# drawn as colmatch::mimcap_array draws them. pattern: the inner rows from
# the bottom up, each a list of A (top1) and B (top2); left_out: {column row}
# places of the ring left empty.
proc mim_case {pattern {left_out {}}} {
    set unit 1000
    set pitch 1200
    set edge 28
    set via3 64
    set via4 236
    set via4_half 118
    set line_half 160
    set m5_over_via4 24
    set pad {15 15 985 985}
    set mimcc {16 16 749 984}
    set via4_x 749
    set slots {180 820}
    set middle 1100
    set centre 500
    lassign $pad pad_x1 pad_y1 pad_x2 pad_y2
    lassign $mimcc cc_x1 cc_y1 cc_x2 cc_y2

    set rows [llength $pattern]
    set columns [llength [lindex $pattern 0]]
    set last_column [expr {$columns + 1}]
    set last_row [expr {$rows + 1}]
    set paint {}

    # Units
    for {set j 0} {$j <= $last_row} {incr j} {
        for {set i 0} {$i <= $last_column} {incr i} {
            if {[list $i $j] in $left_out} {
                continue
            }
            set x0 [expr {$i * $pitch}]
            set y0 [expr {$j * $pitch}]
            dict lappend paint mimcap [list $x0 $y0 [expr {$x0 + $unit}] [expr {$y0 + $unit}]]
            dict lappend paint mimcapcontact [list [expr {$x0 + $cc_x1}] [expr {$y0 + $cc_y1}] [expr {$x0 + $cc_x2}] [expr {$y0 + $cc_y2}]]
            dict lappend paint metal4 [list [expr {$x0 + $pad_x1}] [expr {$y0 + $pad_y1}] [expr {$x0 + $pad_x2}] [expr {$y0 + $pad_y2}]]
            if {$i == 0 || $j == 0 || $i == $last_column || $j == $last_row} {
                continue
            }
            set g [expr {[lindex $pattern $j-1 $i-1] eq "A" ? 0 : 1}]
            set y [expr {$y0 + [lindex $slots [slot [expr {$j - 1}] $g]]}]
            dict lappend paint via4 [list [expr {$x0 + $via4_x}] [expr {$y - $via4_half}] [expr {$x0 + $via4_x + $via4}] [expr {$y + $via4_half}]]
        }
    }

    # Dummy ties
    set half [expr {$via3 / 2}]
    foreach j [list 0 $last_row] {
        for {set i 0} {$i < $last_column} {incr i} {
            if {[list $i $j] in $left_out || [list [expr {$i + 1}] $j] in $left_out} {
                continue
            }
            set x0 [expr {$i * $pitch}]
            set y0 [expr {$j * $pitch}]
            dict lappend paint metal4 [list [expr {$x0 + $pad_x2}] [expr {$y0 + $pad_y1}] [expr {$x0 + $pitch + $pad_x1}] [expr {$y0 + $pad_y2}]]
            dict lappend paint via3 [list [expr {$x0 + $middle - $half}] [expr {$y0 + $centre - $half}] [expr {$x0 + $middle + $half}] [expr {$y0 + $centre + $half}]]
        }
    }
    foreach i [list 0 $last_column] {
        for {set j 0} {$j < $last_row} {incr j} {
            if {[list $i $j] in $left_out || [list $i [expr {$j + 1}]] in $left_out} {
                continue
            }
            set x0 [expr {$i * $pitch}]
            set y0 [expr {$j * $pitch}]
            dict lappend paint metal4 [list [expr {$x0 + $pad_x1}] [expr {$y0 + $pad_y2}] [expr {$x0 + $pad_x2}] [expr {$y0 + $pitch + $pad_y1}]]
            dict lappend paint via3 [list [expr {$x0 + $centre - $half}] [expr {$y0 + $middle - $half}] [expr {$x0 + $centre + $half}] [expr {$y0 + $middle + $half}]]
        }
    }

    # Bottom plate
    set sheet_x2 [expr {$last_column * $pitch + $unit + $edge}]
    set sheet_y2 [expr {$last_row * $pitch + $unit + $edge}]
    dict lappend paint metal3 [list -$edge -$edge $sheet_x2 $sheet_y2]

    # Top-plate straps
    set bus_x0 [expr {$last_column * $pitch + $pad_x2 + 80}]
    set bus_step [expr {$via4 + 60}]
    set line_x1 [expr {$pitch + $via4_x - $m5_over_via4}]
    set labels {}
    foreach g {0 1} {
        set bx [expr {$bus_x0 + $g * $bus_step}]
        set line_x2 [expr {$bx + $via4 + $m5_over_via4}]
        set heights {}
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {($row + 1) * $pitch + [lindex $slots [slot $row $g]]}]
            dict lappend paint metal5 [list $line_x1 [expr {$y - $line_half}] $line_x2 [expr {$y + $line_half}]]
            dict lappend paint via4 [list $bx [expr {$y - $via4_half}] [expr {$bx + $via4}] [expr {$y + $via4_half}]]
            lappend heights $y
        }
        set by1 [expr {[lindex $heights 0] - $via4_half - 450}]
        dict lappend paint metal4 [list $bx $by1 [expr {$bx + $via4}] [expr {[lindex $heights end] + $via4_half}]]
        lappend labels [list top[expr {$g + 1}] metal4 $bx $by1 [expr {$bx + $via4}] [expr {$by1 + 300}]]
    }

    # Joins across row boundaries
    for {set row 0} {$row < $rows - 1} {incr row} {
        set g [expr {$row % 2 ? 0 : 1}]
        set low [expr {($row + 1) * $pitch + [lindex $slots end] + $line_half}]
        set high [expr {($row + 2) * $pitch + [lindex $slots 0] - $line_half}]
        set line_x2 [expr {$bus_x0 + $g * $bus_step + $via4 + $m5_over_via4}]
        dict lappend paint metal5 [list $line_x1 $low $line_x2 $high]
    }

    set mid [expr {($sheet_y2 - $edge) / 2 / 10 * 10}]
    lappend labels [list bot metal3 -$edge [expr {$mid - 150}] 0 [expr {$mid + 150}]]
    set cut {mimcap mimcapcontact metal3 via3 metal4 {mimcapcontact via3 via4} metal5 via4}
    set units [concat {*}$pattern]
    set groups [list top1 [llength [lsearch -all $units A]] top2 [llength [lsearch -all $units B]]]
    mag_text $paint $cut {metal3 via3 mimcap mimcapcontact metal4 via4 metal5} $labels $groups
}

# Slot of group g in inner row; the order turns over from row to row.
proc slot {row g} {
    expr {$row % 2 ? 1 - $g : $g}
}

# RESISTOR ROW

# Two res_xhigh_po_0p69 segments of 2 um in series between a and b, with a
# dummy column at each side whose heads run into the p-tap ring on metal1,
# as colmatch::res_array draws them. keep: the columns drawn, 0 to 3;
# ring_gap: cut the right side of the ring on every layer.
proc res_case {keep {ring_gap 0}} {
    set width 138
    set pitch 208
    set head 432
    set body 400
    set top [expr {2 * $head + $body}]
    set right [expr {3 * $pitch}]
    set paint {}

    # Bodies and heads
    foreach i $keep {
        set x1 [expr {$i * $pitch}]
        set x2 [expr {$x1 + $width}]
        dict lappend paint xpolyres [list $x1 $head $x2 [expr {$head + $body}]]
        foreach y1 [list 0 [expr {$head + $body}]] {
            set y2 [expr {$y1 + $head}]
            dict lappend paint xpolycontact [list $x1 $y1 $x2 $y2]
            dict lappend paint viali [list [expr {$x1 + 6}] [expr {$y1 + 12}] [expr {$x2 - 6}] [expr {$y2 - 12}]]
        }
    }

    # Serpentine
    set a_x1 $pitch
    set b_x1 [expr {2 * $pitch}]
    dict lappend paint metal1 [list $a_x1 0 [expr {$a_x1 + $width}] $head]
    dict lappend paint metal1 [list $pitch [expr {$head + $body}] [expr {2 * $pitch + $width}] $top]
    dict lappend paint metal1 [list $b_x1 0 [expr {$b_x1 + $width}] $head]

    # Ring
    set inner [list -96 -96 [expr {$right + $width + 96}] [expr {$top + 96}]]
    lassign $inner ix1 iy1 ix2 iy2
    set outer [list [expr {$ix1 - 82}] [expr {$iy1 - 82}] [expr {$ix2 + 82}] [expr {$iy2 + 82}]]
    lassign $outer ox1 oy1 ox2 oy2
    set frame [list \
        [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $ox2 $iy2]]
    set contacts [list \
        [list [expr {$ox1 + 24}] [expr {$oy1 + 24}] [expr {$ox2 - 24}] [expr {$oy1 + 58}]] \
        [list [expr {$ox1 + 24}] [expr {$oy2 - 58}] [expr {$ox2 - 24}] [expr {$oy2 - 24}]] \
        [list [expr {$ox1 + 24}] [expr {$oy1 + 58}] [expr {$ox1 + 58}] [expr {$oy2 - 58}]] \
        [list [expr {$ox2 - 58}] [expr {$oy1 + 58}] [expr {$ox2 - 24}] [expr {$oy2 - 58}]]]
    # The contacts stop 0.06 um short of the gap's edges.
    if {$ring_gap} {
        set gap [list [expr {$ix2 - 10}] 560 [expr {$ox2 + 10}] 704]
        set frame [concat {*}[lmap rect $frame {cut_out $rect $gap}]]
        lset gap 1 548
        lset gap 3 716
        set contacts [concat {*}[lmap rect $contacts {cut_out $rect $gap}]]
    }
    dict set paint psubdiff $frame
    dict set paint psubdiffcont $contacts
    dict set paint locali $frame
    dict lappend paint metal1 {*}$frame
    dict lappend paint viali {*}$contacts

    # Dummy ties
    foreach y1 [list 0 [expr {$head + $body}]] {
        set y2 [expr {$y1 + $head}]
        if {0 in $keep} {
            dict lappend paint metal1 [list $ox1 $y1 $width $y2]
        }
        if {3 in $keep} {
            dict lappend paint metal1 [list $right $y1 $ox2 $y2]
        }
    }

    set labels [list \
        [list a metal1 $a_x1 66 [expr {$a_x1 + $width}] 366] \
        [list b metal1 $b_x1 66 [expr {$b_x1 + $width}] 366] \
        [list sub metal1 $ox1 480 $ix1 780]]
    set cut {psubdiff psubdiffcont locali psubdiffcont metal1 viali}
    mag_text $paint $cut {psubdiff psubdiffcont xpolycontact xpolyres locali viali metal1} $labels
}

# Pieces of rect outside the band of y that gap spans, when gap crosses it.
proc cut_out {rect gap} {
    lassign $rect x1 y1 x2 y2
    lassign $gap gap_x1 gap_y1 gap_x2 gap_y2
    if {$gap_x2 <= $x1 || $gap_x1 >= $x2 || $gap_y2 <= $y1 || $gap_y1 >= $y2} {
        return [list $rect]
    }
    set pieces {}
    if {$gap_y1 > $y1} {
        lappend pieces [list $x1 $y1 $x2 $gap_y1]
    }
    if {$gap_y2 < $y2} {
        lappend pieces [list $x1 $gap_y2 $x2 $y2]
    }
    return $pieces
}

# CASES

write_case mim_abba [mim_case {{B A} {A B}}]
write_case mim_aabb [mim_case {{B B} {A A}}]
write_case mim_bbaa [mim_case {{A A} {B B}}]
write_case mim_ring_missing [mim_case {{B A} {A B}} {{3 1}}]
write_case res_row [res_case {0 1 2 3}]
write_case res_no_left_dummy [res_case {1 2 3}]
write_case res_no_right_dummy [res_case {0 1 2}]
write_case res_ring_gap [res_case {0 1 2 3} 1]
