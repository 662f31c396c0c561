namespace eval colmatch {}
namespace eval colmatch::mim {}

proc colmatch::mimcap_array_defaults {} {
    return {-unit 10 -rows 2 -columns 2 -groups {4} -outdir build}
}

# Parameters checked and turned to nm, before anything is drawn.
proc colmatch::mimcap_array_params {arguments} {
    set opts [colmatch::options mimcap_array $arguments [colmatch::mimcap_array_defaults]]
    set text [dict get $opts -unit]
    set unit [colmatch::length_nm mimcap_array -unit $text]
    if {$unit < $::colmatch::rules::mim_width} {
        error "colmatch::mimcap_array: -unit $text um is under the capm.1 minimum of [colmatch::netlist::um $::colmatch::rules::mim_width] um"
    }
    if {$unit > $::colmatch::rules::mim_unit_max} {
        error "colmatch::mimcap_array: -unit $text um is over the largest unit of [colmatch::netlist::um $::colmatch::rules::mim_unit_max] um"
    }
    set rows [colmatch::count mimcap_array -rows [dict get $opts -rows] 1 $::colmatch::rules::mim_rows_max]
    set columns [colmatch::count mimcap_array -columns [dict get $opts -columns] 1 $::colmatch::rules::mim_columns_max]
    set groups [dict get $opts -groups]
    set pattern [colmatch::pattern::common_centroid $rows $columns $groups]
    set count [llength $groups]
    if {![colmatch::mim::fits $unit $count $rows]} {
        set least [colmatch::mim::least_unit $count $rows]
        if {$least eq ""} {
            error "colmatch::mimcap_array: -groups {$groups} has $count groups, too many to strap on metal5 even on the largest unit of [colmatch::netlist::um $::colmatch::rules::mim_unit_max] um (least-unit rule)"
        }
        error "colmatch::mimcap_array: -unit $text um leaves no room for the metal5 straps of -groups {$groups}; $count groups need a unit of at least [colmatch::netlist::um $least] um (least-unit rule)"
    }
    set name [format "cm_mimcap_u%s_%dx%d_g%s" [colmatch::name_number $unit] $rows $columns [join $groups x]]
    return [dict create name $name unit $unit rows $rows columns $columns groups $groups \
                pattern $pattern outdir [dict get $opts -outdir]]
}

proc colmatch::mimcap_array_name {args} {
    dict get [colmatch::mimcap_array_params $args] name
}

# UNIT GEOMETRY
# Offsets inside a unit whose MiM plate spans 0 to unit in x and y. Every
# unit has the same metal4 pad: the contact to the top plate on the left and
# a column for the via4 on the right. Each group has a metal5 line over every
# unit row, and its via4 sits under that line, so the pad reaches over all
# the lines' via4 places.
proc colmatch::mim::unit_plan {unit count} {
    namespace upvar ::colmatch::rules grid grid mim_over_mimcc inset m4_over_mimcc m4_over \
        via4_size via4 m5_width m5_width m5_space m5_space mimcc_size mimcc_size mim_space space
    set pad_inset [expr {$inset - $m4_over}]
    set half [expr {$via4 / 2}]
    set line_pitch [expr {$m5_width + $m5_space}]
    set centre [expr {$unit / 2 / $grid * $grid}]
    set slots {}
    for {set m 0} {$m < $count} {incr m} {
        lappend slots [expr {$centre + (2 * $m - $count + 1) * $line_pitch / 2}]
    }
    set via4_x [expr {max($inset + $mimcc_size, $unit - $pad_inset - $via4)}]
    set pad [list $pad_inset \
                 [expr {min($pad_inset, [lindex $slots 0] - $half)}] \
                 [expr {$via4_x + $via4}] \
                 [expr {max($unit - $pad_inset, [lindex $slots end] + $half)}]]
    return [dict create pitch [expr {$unit + $space}] centre $centre slots $slots \
                line_pitch $line_pitch via4_x $via4_x pad $pad \
                mimcc [list $inset $inset $via4_x [expr {$unit - $inset}]]]
}

# The lines of one group in neighbouring rows meet or keep the metal5 space,
# since the row order of the groups alternates. What limits the unit is the
# via4 space between those rows and the metal4 space between pads above one
# another. Side by side the pads keep over 0.3 um for any unit of capm.1.
proc colmatch::mim::fits {unit count rows} {
    set plan [unit_plan $unit $count]
    set pitch [dict get $plan pitch]
    lassign [dict get $plan pad] x1 y1 x2 y2
    set space $::colmatch::rules::m4_space
    if {min($x2 - $x1, $y2 - $y1) > $::colmatch::rules::m4_wide} {
        set space $::colmatch::rules::m4_wide_space
    }
    if {$pitch - ($y2 - $y1) < $space} {
        return 0
    }
    set boundary [expr {$pitch - [lindex [dict get $plan slots] end] + [lindex [dict get $plan slots] 0]}]
    if {$rows > 1 && $boundary < $::colmatch::rules::via4_size + $::colmatch::rules::via4_space} {
        return 0
    }
    return 1
}

# The search gives 3.2 (count - 1) + 0.76 um on two rows or more, where the
# via4 space across a row boundary limits, and 0.02 um less on one row, where
# the wide metal4 space between pads limits. One group needs only capm.1.
proc colmatch::mim::least_unit {count rows} {
    for {set unit $::colmatch::rules::mim_width} {$unit <= $::colmatch::rules::mim_unit_max} \
        {incr unit $::colmatch::rules::grid} {
        if {[fits $unit $count $rows]} {
            return $unit
        }
    }
    return ""
}

# Slot of group g in an inner row; the order turns over from row to row.
proc colmatch::mim::slot {row g count} {
    expr {$row % 2 ? $count - 1 - $g : $g}
}

# The inner array sits in a ring of dummy units, grid positions 0 and
# rows + 1 or columns + 1, with the bottom-left dummy's plate at the origin.
proc colmatch::mimcap_array {args} {
    set p [colmatch::mimcap_array_params $args]
    dict with p {}
    namespace upvar ::colmatch::rules grid grid mim_space space m3_over_mim edge \
        via3_size via3 m4_space m4_space \
        m4_wide_space m4_wide_space via4_size via4 m5_width m5_width m5_over_via4 m5_over_via4
    set count [llength $groups]
    set plan [colmatch::mim::unit_plan $unit $count]
    set pitch [dict get $plan pitch]
    set slots [dict get $plan slots]
    set via4_x [dict get $plan via4_x]
    set centre [dict get $plan centre]
    lassign [dict get $plan pad] pad_x1 pad_y1 pad_x2 pad_y2
    lassign [dict get $plan mimcc] cc_x1 cc_y1 cc_x2 cc_y2
    set via4_half [expr {$via4 / 2}]
    set line_half [expr {$m5_width / 2}]
    set last_column [expr {$columns + 1}]
    set last_row [expr {$rows + 1}]
    set size [colmatch::netlist::um $unit]
    colmatch::draw::begin $name

    # UNITS
    set lines {}
    set dummies {}
    for {set j 0} {$j <= $last_row} {incr j} {
        for {set i 0} {$i <= $last_column} {incr i} {
            set x0 [expr {$i * $pitch}]
            set y0 [expr {$j * $pitch}]
            colmatch::draw::rect mimcap $x0 $y0 [expr {$x0 + $unit}] [expr {$y0 + $unit}]
            colmatch::draw::rect mimcc [expr {$x0 + $cc_x1}] [expr {$y0 + $cc_y1}] [expr {$x0 + $cc_x2}] [expr {$y0 + $cc_y2}]
            colmatch::draw::rect m4 [expr {$x0 + $pad_x1}] [expr {$y0 + $pad_y1}] [expr {$x0 + $pad_x2}] [expr {$y0 + $pad_y2}]
            if {$i == 0 || $j == 0 || $i == $last_column || $j == $last_row} {
                lappend dummies [colmatch::netlist::device D[expr {[llength $dummies] + 1}] cap_mim_m3_1 \
                                     {bot bot} [list w $size l $size]]
                continue
            }
            set g [lindex $pattern [expr {$j - 1}] [expr {$i - 1}]]
            set y [expr {$y0 + [lindex $slots [colmatch::mim::slot [expr {$j - 1}] $g $count]]}]
            colmatch::draw::rect via4 [expr {$x0 + $via4_x}] [expr {$y - $via4_half}] \
                [expr {$x0 + $via4_x + $via4}] [expr {$y + $via4_half}]
            lappend lines [colmatch::netlist::device C[expr {[llength $lines] + 1}] cap_mim_m3_1 \
                               [list top[expr {$g + 1}] bot] [list w $size l $size]]
        }
    }

    # DUMMY TIES
    # Ring neighbours are joined on metal4 across each gap, as wide as their
    # pads, with a via3 in the middle of the gap down to the bottom plate. A
    # narrower bridge between pads over 3 um wide breaks met4.5a.
    set middle [expr {$unit + $space / 2 / $grid * $grid}]
    foreach j [list 0 $last_row] {
        for {set i 0} {$i < $last_column} {incr i} {
            set x0 [expr {$i * $pitch}]
            set y0 [expr {$j * $pitch}]
            colmatch::draw::rect m4 [expr {$x0 + $pad_x2}] [expr {$y0 + $pad_y1}] \
                [expr {$x0 + $pitch + $pad_x1}] [expr {$y0 + $pad_y2}]
            colmatch::draw::square via3 [expr {$x0 + $middle}] [expr {$y0 + $centre}] $via3
        }
    }
    foreach i [list 0 $last_column] {
        for {set j 0} {$j < $last_row} {incr j} {
            set x0 [expr {$i * $pitch}]
            set y0 [expr {$j * $pitch}]
            colmatch::draw::rect m4 [expr {$x0 + $pad_x1}] [expr {$y0 + $pad_y2}] \
                [expr {$x0 + $pad_x2}] [expr {$y0 + $pitch + $pad_y1}]
            colmatch::draw::square via3 [expr {$x0 + $centre}] [expr {$y0 + $middle}] $via3
        }
    }

    # BOTTOM PLATE
    set sheet_x2 [expr {$last_column * $pitch + $unit + $edge}]
    set sheet_y2 [expr {$last_row * $pitch + $unit + $edge}]
    colmatch::draw::rect m3 -$edge -$edge $sheet_x2 $sheet_y2

    # TOP-PLATE STRAPS
    # One metal5 line a group over every inner row, out to the group's
    # metal4 bus right of the ring; the first group's bus is innermost.
    set bus_step [expr {$via4 + $m4_space}]
    set bus_x0 [expr {$last_column * $pitch + $pad_x2 + $m4_wide_space}]
    set line_x1 [expr {$pitch + $via4_x - $m5_over_via4}]
    set line_pitch [dict get $plan line_pitch]
    set heights {}
    for {set g 0} {$g < $count} {incr g} {
        set bx [expr {$bus_x0 + $g * $bus_step}]
        set line_x2 [expr {$bx + $via4 + $m5_over_via4}]
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {($row + 1) * $pitch + [lindex $slots [colmatch::mim::slot $row $g $count]]}]
            colmatch::draw::rect m5 $line_x1 [expr {$y - $line_half}] $line_x2 [expr {$y + $line_half}]
            colmatch::draw::rect via4 $bx [expr {$y - $via4_half}] [expr {$bx + $via4}] [expr {$y + $via4_half}]
            dict lappend heights $g $y
        }
    }

    # Lines of one group that meet across a row boundary closer than the
    # metal5 space are joined into one.
    for {set row 0} {$row < $rows - 1} {incr row} {
        set g [expr {$row % 2 ? 0 : $count - 1}]
        set low [expr {($row + 1) * $pitch + [lindex $slots end]}]
        set high [expr {($row + 2) * $pitch + [lindex $slots 0]}]
        if {$high - $low > 2 * $line_half && $high - $low < $line_pitch} {
            set line_x2 [expr {$bus_x0 + $g * $bus_step + $via4 + $m5_over_via4}]
            colmatch::draw::rect m5 $line_x1 [expr {$low + $line_half}] $line_x2 [expr {$high - $line_half}]
        }
    }

    # Buses reach below their lowest via4 to hold the port label on plain
    # metal4.
    set label_room 450
    set buses {}
    for {set g 0} {$g < $count} {incr g} {
        set bx [expr {$bus_x0 + $g * $bus_step}]
        set ys [lsort -integer [dict get $heights $g]]
        set by1 [expr {[lindex $ys 0] - $via4_half - $label_room}]
        colmatch::draw::rect m4 $bx $by1 [expr {$bx + $via4}] [expr {[lindex $ys end] + $via4_half}]
        lappend buses [list $bx $by1]
    }

    # PORTS
    for {set g 0} {$g < $count} {incr g} {
        lassign [lindex $buses $g] bx by1
        colmatch::draw::label top[expr {$g + 1}] m4 $bx $by1 [expr {$bx + $via4}] [expr {$by1 + 300}] 1
    }
    set mid [expr {($sheet_y2 - $edge) / 2 / 10 * 10}]
    colmatch::draw::label bot m3 -$edge [expr {$mid - 150}] 0 [expr {$mid + 150}] 1

    set stated {}
    for {set g 0} {$g < $count} {incr g} {
        lappend stated top[expr {$g + 1}] [lindex $groups $g]
    }
    colmatch::draw::property colmatch_groups $stated
    colmatch::emit_lines $name [colmatch::draw::ports] [concat $lines $dummies] $outdir
}
