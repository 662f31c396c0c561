namespace eval colmatch::sizing::tables {
    namespace export path temperature_name load check_header check_row lengths drains \
        curve row at_vgs at_gm_id
    variable columns {l_um vds_v vgs_v id_per_w gm_id gds_id ft_hz cgg_per_w cgd_per_w
        sid_flicker_1k sid_flicker_100k sid_thermal}

    # Current-like columns span decades over the sweep, so they are
    # interpolated on a log scale; the others linearly.
    variable logarithmic {id_per_w ft_hz sid_flicker_1k sid_flicker_100k sid_thermal}
    variable positive {l_um vds_v id_per_w gm_id ft_hz cgg_per_w}

    # The kit's short pfets at ff have a gate-drain capacitance a little
    # below zero in saturation, where the intrinsic part outweighs the overlap.
    variable signed {cgd_per_w}
    variable devices {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt}
    variable processes {tt ss ff sf fs}
}

# NAMES

# File name part: m40, 27, 125
proc colmatch::sizing::tables::temperature_name {temperature} {
    if {![string is integer -strict $temperature]} {
        return -code error "temperature $temperature is not a whole number of degrees"
    }
    if {$temperature < 0} {
        return m[expr {-$temperature}]
    }
    return [expr {$temperature}]
}

# A corner with its resistors and capacitors moved reads the table of its
# process and temperature.
proc colmatch::sizing::tables::path {device process temperature {directory build/tables}} {
    variable devices
    variable processes
    if {$device ni $devices} {
        return -code error "device $device has no table; tables exist for [join $devices {, }]"
    }
    if {$process ni $processes} {
        return -code error "process $process has no table; tables exist for [join $processes {, }]"
    }
    file join $directory ${device}_${process}_[temperature_name $temperature].csv
}

# READING

proc colmatch::sizing::tables::is_number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Header in the columns' order
proc colmatch::sizing::tables::check_header {line path} {
    variable columns
    set names [split [string trim $line] ,]
    if {[join $names ,] ne [join $columns ,]} {
        return -code error "$path: header {[string trim $line]} is not {[join $columns ,]}"
    }
    return $names
}

# Fields as doubles, in column order
proc colmatch::sizing::tables::check_row {line path number} {
    variable columns
    variable positive
    variable signed
    set fields [split [string trim $line] ,]
    if {[llength $fields] != [llength $columns]} {
        return -code error "$path:$number: [llength $fields] fields, expected [llength $columns]"
    }
    set values {}
    foreach name $columns field $fields {
        set field [string trim $field]
        if {![is_number $field]} {
            return -code error "$path:$number: $name is {$field}, not a number"
        }
        set value [expr {double($field)}]
        if {$name in $positive && $value <= 0} {
            return -code error "$path:$number: $name is $field, not positive"
        }
        if {$value < 0 && $name ni $signed} {
            return -code error "$path:$number: $name is $field, negative"
        }
        lappend values $value
    }
    return $values
}

# A table is a dict: path, and curves, a list of {l vds rows} with the rows
# of each curve in rising VGS.
proc colmatch::sizing::tables::load {path} {
    if {![file exists $path]} {
        return -code error "no table at $path"
    }
    if {[catch {open $path r} channel]} {
        return -code error "cannot open table $path: $channel"
    }
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    if {[string trim $text] eq ""} {
        return -code error "table $path is empty"
    }
    check_header [lindex $lines 0] $path
    set groups [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set values [check_row $line $path $number]
        lassign $values l vds vgs
        set key [list $l $vds]
        if {[dict exists $groups $key $vgs]} {
            return -code error "$path:$number: a second row at L $l um, VDS $vds V, VGS $vgs V"
        }
        dict set groups $key $vgs $values
    }
    if {![dict size $groups]} {
        return -code error "table $path has no rows"
    }
    set curves {}
    foreach key [lsort -command [namespace current]::compare_keys [dict keys $groups]] {
        set rows {}
        foreach vgs [lsort -real [dict keys [dict get $groups $key]]] {
            lappend rows [dict get $groups $key $vgs]
        }
        if {[llength $rows] < 2} {
            return -code error "$path: one row only at L [lindex $key 0] um, VDS [lindex $key 1] V"
        }
        lappend curves [list {*}$key $rows]
    }
    dict create path $path curves $curves
}

# Curve order: L, then VDS
proc colmatch::sizing::tables::compare_keys {first second} {
    foreach a $first b $second {
        if {$a < $b} { return -1 }
        if {$a > $b} { return 1 }
    }
    return 0
}

# LOOK-UP

# Equal within rounding
proc colmatch::sizing::tables::same {first second} {
    expr {abs($first - $second) <= 1e-9 + 1e-6 * abs($second)}
}

# Lengths, rising, at one VDS or all
proc colmatch::sizing::tables::lengths {table {vds ""}} {
    set lengths {}
    foreach curve [dict get $table curves] {
        lassign $curve l drain
        if {($vds eq "" || [same $drain $vds]) && $l ni $lengths} {
            lappend lengths $l
        }
    }
    lsort -real $lengths
}

# VDS values, rising
proc colmatch::sizing::tables::drains {table} {
    set drains {}
    foreach curve [dict get $table curves] {
        set drain [lindex $curve 1]
        if {$drain ni $drains} {
            lappend drains $drain
        }
    }
    lsort -real $drains
}

# Rows of one curve
proc colmatch::sizing::tables::curve {table l vds} {
    foreach name {l vds} {
        if {![is_number [set $name]]} {
            return -code error "[string toupper $name] [set $name] is not a number"
        }
    }
    foreach curve [dict get $table curves] {
        lassign $curve length drain rows
        if {[same $length $l] && [same $drain $vds]} {
            return $rows
        }
    }
    return -code error "[dict get $table path] has no curve at L $l um and VDS $vds V\
        (lengths [join [lengths $table] {, }] um at VDS [join [drains $table] {, }] V)"
}

# Column position
proc colmatch::sizing::tables::column_index {column} {
    variable columns
    set index [lsearch -exact $columns $column]
    if {$index < 0} {
        return -code error "no column $column; the columns are [join $columns {, }]"
    }
    return $index
}

# One tabulated row as a dict
proc colmatch::sizing::tables::row {table l vds vgs} {
    variable columns
    foreach values [curve $table $l $vds] {
        if {[same [lindex $values 2] $vgs]} {
            set row {}
            foreach name $columns value $values {
                dict set row $name $value
            }
            return $row
        }
    }
    return -code error "[dict get $table path] has no row at L $l um, VDS $vds V, VGS $vgs V"
}

# Linear or log blend
proc colmatch::sizing::tables::blend {column first second fraction} {
    variable logarithmic
    if {$column in $logarithmic && $first > 0 && $second > 0} {
        return [expr {exp(log($first) + $fraction * (log($second) - log($first)))}]
    }
    expr {$first + $fraction * ($second - $first)}
}

# A column between rows, at a VGS
proc colmatch::sizing::tables::at_vgs {table column l vds vgs} {
    set index [column_index $column]
    if {![is_number $vgs]} {
        return -code error "VGS $vgs is not a number"
    }
    set rows [curve $table $l $vds]
    set low [lindex $rows 0 2]
    set high [lindex $rows end 2]
    if {$vgs < $low - 1e-9 || $vgs > $high + 1e-9} {
        return -code error "VGS $vgs V is outside the table's $low to $high V at L $l um, VDS $vds V"
    }
    for {set i 0} {$i < [llength $rows] - 1} {incr i} {
        set first [lindex $rows $i]
        set second [lindex $rows [expr {$i + 1}]]
        set x0 [lindex $first 2]
        set x1 [lindex $second 2]
        if {$vgs <= $x1 + 1e-9} {
            set fraction [expr {min(1.0, max(0.0, ($vgs - $x0) / ($x1 - $x0)))}]
            return [blend $column [lindex $first $index] [lindex $second $index] $fraction]
        }
    }
}

# gm/ID rises from the leakage floor to a peak in weak inversion and falls
# from there, so only the rows from the highest gm/ID upwards are searched.
# Some of the kit's pfet corners have a second hump on the falling side, where
# a value is crossed more than once; the crossing at the highest VGS is used.
proc colmatch::sizing::tables::at_gm_id {table column l vds gm_id} {
    set index [column_index $column]
    set ratio [column_index gm_id]
    if {![is_number $gm_id] || $gm_id <= 0} {
        return -code error "gm/ID $gm_id is not a positive number"
    }
    set rows [curve $table $l $vds]
    set ratios {}
    foreach values $rows {
        lappend ratios [lindex $values $ratio]
    }
    set peak [lsearch -exact -real $ratios [tcl::mathfunc::max {*}$ratios]]
    for {set i [expr {[llength $rows] - 2}]} {$i >= $peak} {incr i -1} {
        set g0 [lindex $ratios $i]
        set g1 [lindex $ratios [expr {$i + 1}]]
        if {$g0 != $g1 && min($g0, $g1) <= $gm_id && $gm_id <= max($g0, $g1)} {
            set fraction [expr {($gm_id - $g0) / ($g1 - $g0)}]
            return [blend $column [lindex $rows $i $index] [lindex $rows [expr {$i + 1}] $index] $fraction]
        }
    }
    set falling [lrange $ratios $peak end]
    return -code error [format "gm/ID %s is outside the table's %.4g to %.4g at L %s um, VDS %s V" \
        $gm_id [tcl::mathfunc::min {*}$falling] [lindex $falling 0] $l $vds]
}
