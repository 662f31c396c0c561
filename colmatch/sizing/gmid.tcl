source [file join [file dirname [file normalize [info script]]] tables.tcl]
source [file join [file dirname [file normalize [info script]]] sansen.tcl]
source [file join [file dirname [file normalize [info script]]] resistor.tcl]

namespace eval colmatch::sizing::gmid {
    variable pi [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable cache {}

    # Device options of the look-ups and their units
    variable device_units {-gm_id {} -l um -vds V -current A}
    variable operate_units {-w um -l um -vds V -current A}

    # cap_mim_m3_1: sw_cap_mim_ca (F/um2) and the growth sw_cap_mim_dw (um)
    # of each side, by corner
    variable mim {nominal {2.0e-15 0.15} high {2.23e-15 0.245} low {1.78e-15 0.055}}
    variable mim_space 0.84
    variable mim_edge 0.14

    # Metal3 to substrate in Magic's sky130A tech file, aF/um2 and aF/um
    variable metal3_area 12.37e-18
    variable metal3_perimeter 40.99e-18
}

package provide colmatch::sizing::gmid 0.1

# INPUTS

proc colmatch::sizing::gmid::options {procname arguments units} {
    colmatch::sizing::sansen::inputs $procname $arguments $units colmatch::sizing::gmid
}

# A structured option: a dict with every name given and no other key than
# those and the optional ones
proc colmatch::sizing::gmid::entry {procname option value names {optional {}}} {
    if {[catch {dict size $value}] || [llength $value] % 2} {
        error "colmatch::sizing::gmid::$procname: $option must be a list of names and values, got {$value}"
    }
    foreach name $names {
        if {![dict exists $value $name]} {
            error "colmatch::sizing::gmid::$procname: $option has no $name (it needs [join $names {, }])"
        }
    }
    foreach name [dict keys $value] {
        if {$name ni $names && $name ni $optional} {
            error "colmatch::sizing::gmid::$procname: $option has an unknown entry $name (it takes [join [concat $names $optional] {, }])"
        }
    }
    return $value
}

proc colmatch::sizing::gmid::positive {procname what value} {
    if {![colmatch::sizing::tables::is_number $value] || $value <= 0} {
        error "colmatch::sizing::gmid::$procname: $what must be a positive number, got {$value}"
    }
    expr {double($value)}
}

proc colmatch::sizing::gmid::whole {procname what value {least 1}} {
    if {![string is integer -strict $value] || $value < $least} {
        error "colmatch::sizing::gmid::$procname: $what must be a whole number of at least $least, got {$value}"
    }
    return $value
}

# TABLES

# Each table is read once per run.
proc colmatch::sizing::gmid::table {device process temperature {directory build/tables}} {
    variable cache
    set path [colmatch::sizing::tables::path $device $process $temperature $directory]
    if {![dict exists $cache $path]} {
        dict set cache $path [colmatch::sizing::tables::load $path]
    }
    dict get $cache $path
}

proc colmatch::sizing::gmid::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    expr {$boltzmann * ($celsius + 273.15) / $charge}
}

# Per-um columns scaled to a device of width w (um) at its current
proc colmatch::sizing::gmid::totals {row w current} {
    dict create \
        w $w l [dict get $row l_um] vds [dict get $row vds_v] vgs [dict get $row vgs_v] \
        current $current id_per_w [dict get $row id_per_w] gm_id [dict get $row gm_id] \
        gm [expr {[dict get $row gm_id] * $current}] \
        gds [expr {[dict get $row gds_id] * $current}] \
        ft [dict get $row ft_hz] \
        cgg [expr {[dict get $row cgg_per_w] * $w}] \
        cgd [expr {[dict get $row cgd_per_w] * $w}] \
        thermal [expr {[dict get $row sid_thermal] * $w}] \
        flicker_1k [expr {[dict get $row sid_flicker_1k] * $w}] \
        flicker_100k [expr {[dict get $row sid_flicker_100k] * $w}]
}

# DEVICE AT A GM/ID

# Width and small-signal values of a device that carries -current at
# -gm_id, read on the tabulated curve at -l and -vds.
proc colmatch::sizing::gmid::device {table args} {
    variable device_units
    set given [options device $args $device_units]
    dict with given {}
    set row {}
    foreach column $colmatch::sizing::tables::columns {
        dict set row $column [colmatch::sizing::tables::at_gm_id $table $column $l $vds $gm_id]
    }
    dict set row l_um $l
    dict set row vds_v $vds
    totals $row [expr {$current / [dict get $row id_per_w]}] $current
}

# DEVICE OF A GIVEN WIDTH

# Row of one tabulated curve at a current density (A/um). ID/W rises with
# VGS, so the crossing is found from below.
proc colmatch::sizing::gmid::row_at_density {table l vds density} {
    set rows [colmatch::sizing::tables::curve $table $l $vds]
    set index [colmatch::sizing::tables::column_index id_per_w]
    for {set i 0} {$i < [llength $rows] - 1} {incr i} {
        set low [lindex $rows $i $index]
        set high [lindex $rows [expr {$i + 1}] $index]
        if {$low <= $density && $density <= $high && $high > $low} {
            set fraction [expr {log($density / $low) / log($high / $low)}]
            set x0 [lindex $rows $i 2]
            set x1 [lindex $rows [expr {$i + 1}] 2]
            set vgs [expr {$x0 + $fraction * ($x1 - $x0)}]
            set row {}
            foreach column $colmatch::sizing::tables::columns {
                dict set row $column [colmatch::sizing::tables::at_vgs $table $column $l $vds $vgs]
            }
            return $row
        }
    }
    error [format "current density %.4g A/um is outside the table's %.4g to %.4g A/um at L %s um, VDS %s V" \
               $density [lindex $rows 0 $index] [lindex $rows end $index] $l $vds]
}

# A device of width -w at -current and -vds. Between the two tabulated
# drains each column is blended in VDS; outside them the nearer curve is used.
proc colmatch::sizing::gmid::operate {table args} {
    variable operate_units
    set given [options operate $args $operate_units]
    dict with given {}
    set density [expr {$current / $w}]
    set drains [colmatch::sizing::tables::drains $table]
    set first [lindex $drains 0]
    set last [lindex $drains end]
    if {$vds <= $first || $first == $last} {
        set row [row_at_density $table $l $first $density]
    } elseif {$vds >= $last} {
        set row [row_at_density $table $l $last $density]
    } else {
        foreach lower $drains upper [lrange $drains 1 end] {
            if {$upper ne "" && $vds <= $upper} break
        }
        set below [row_at_density $table $l $lower $density]
        set above [row_at_density $table $l $upper $density]
        set fraction [expr {($vds - $lower) / ($upper - $lower)}]
        set row {}
        foreach column $colmatch::sizing::tables::columns {
            dict set row $column [colmatch::sizing::tables::blend $column \
                                      [dict get $below $column] [dict get $above $column] $fraction]
        }
    }
    dict set row l_um $l
    dict set row vds_v $vds
    totals $row $w $current
}

# ID/W at a VGS and any VDS: log blend between the tabulated drains, and
# beyond them the slope gds/ID of the nearer curve.
proc colmatch::sizing::gmid::density_at {table l vgs vds} {
    set drains [colmatch::sizing::tables::drains $table]
    set first [lindex $drains 0]
    set last [lindex $drains end]
    if {$vds <= $first} {
        set density [colmatch::sizing::tables::at_vgs $table id_per_w $l $first $vgs]
        set slope [colmatch::sizing::tables::at_vgs $table gds_id $l $first $vgs]
        return [expr {$density * exp($slope * ($vds - $first))}]
    }
    if {$vds >= $last} {
        set density [colmatch::sizing::tables::at_vgs $table id_per_w $l $last $vgs]
        set slope [colmatch::sizing::tables::at_vgs $table gds_id $l $last $vgs]
        return [expr {$density * exp($slope * ($vds - $last))}]
    }
    foreach lower $drains upper [lrange $drains 1 end] {
        if {$upper ne "" && $vds <= $upper} break
    }
    set below [colmatch::sizing::tables::at_vgs $table id_per_w $l $lower $vgs]
    set above [colmatch::sizing::tables::at_vgs $table id_per_w $l $upper $vgs]
    colmatch::sizing::tables::blend id_per_w $below $above [expr {($vds - $lower) / ($upper - $lower)}]
}

# A diode-connected device: VDS = VGS, found by a few rounds from 0.35 V
proc colmatch::sizing::gmid::diode {table w l current} {
    set vds 0.35
    for {set round 0} {$round < 8} {incr round} {
        set point [operate $table -w $w -l $l -vds $vds -current $current]
        set vds [dict get $point vgs]
    }
    return $point
}

# Current of a mirror output over that of the diode it copies, from the
# output's drain voltage
proc colmatch::sizing::gmid::drain_factor {table l vgs vds_diode vds_out} {
    expr {[density_at $table $l $vgs $vds_out] / [density_at $table $l $vgs $vds_diode]}
}

# LENGTH OF THE SECOND STAGE

# Longest tabulated length whose fT at gm/ID reaches fT, to within rounding.
# A length whose curve does not reach the gm/ID is passed over.
proc colmatch::sizing::gmid::longest_length {table gm_id vds fT} {
    set gm_id [positive longest_length gm/ID $gm_id]
    set fT [positive longest_length fT $fT]
    set best ""
    set seen {}
    foreach l [colmatch::sizing::tables::lengths $table $vds] {
        if {[catch {colmatch::sizing::tables::at_gm_id $table ft_hz $l $vds $gm_id} value]} {
            lappend seen "$l um: gm/ID not reached"
            continue
        }
        lappend seen [format "%s um: %.3g Hz" $l $value]
        if {$value >= $fT * (1.0 - 1e-9)} {
            set best $l
        }
    }
    if {$best eq ""} {
        error [format "colmatch::sizing::gmid::longest_length: no length of %s reaches fT %.4g Hz at gm/ID %s and VDS %s V (%s)" \
                   [dict get $table path] $fT $gm_id $vds [join $seen {; }]]
    }
    return $best
}

# PASSIVES

# The resistor model's conditions at a corner of the design
proc colmatch::sizing::gmid::resistor_conditions {values} {
    dict create sheet [dict get $values passives] process [dict get $values process] \
        temperature [dict get $values temperature] coefficient [dict get $values coefficient]
}

# mimcap_array capacitance of all its inner units (F)
proc colmatch::sizing::gmid::capacitance {array corner} {
    variable mim
    set array [entry capacitance array $array {-unit -rows -columns} {-groups -outdir}]
    if {![dict exists $mim $corner]} {
        error "colmatch::sizing::gmid::capacitance: corner $corner is not one of [join [dict keys $mim] {, }]"
    }
    lassign [dict get $mim $corner] per_area growth
    set unit [positive capacitance -unit [dict get $array -unit]]
    set count [expr {[whole capacitance -rows [dict get $array -rows]] * [whole capacitance -columns [dict get $array -columns]]}]
    expr {$count * $per_area * ($unit + $growth) ** 2}
}

# Bottom-plate sheet of the array with its dummy ring, and its capacitance
# to the substrate
proc colmatch::sizing::gmid::plate {array} {
    variable mim_space
    variable mim_edge
    variable metal3_area
    variable metal3_perimeter
    set pitch [expr {[dict get $array -unit] + $mim_space}]
    set x [expr {([dict get $array -columns] + 2) * $pitch - $mim_space + 2 * $mim_edge}]
    set y [expr {([dict get $array -rows] + 2) * $pitch - $mim_space + 2 * $mim_edge}]
    dict create width $x height $y \
        capacitance [expr {$x * $y * $metal3_area + 2 * ($x + $y) * $metal3_perimeter}]
}

# Side of the unit (um, on the 5 nm grid) that gives a capacitance at a
# corner, to the nearest grid step or the one below
proc colmatch::sizing::gmid::mim_unit {capacitance rows columns {corner nominal} {rounding nearest}} {
    variable mim
    lassign [dict get $mim $corner] per_area growth
    set unit [expr {sqrt($capacitance / ($rows * $columns * $per_area)) - $growth}]
    if {$rounding eq "down"} {
        return [expr {floor($unit * 200.0 + 1e-6) / 200.0}]
    }
    expr {round($unit * 200.0) / 200.0}
}

# PRIMITIVE REALISATION

proc colmatch::sizing::gmid::on_grid {value} {
    expr {round($value * 200.0) / 200.0}
}

# Finger width of count fingers that make up at least width, within the
# model's narrowest and the primitive's widest finger. Rounding up keeps
# every device at or above its gm/ID.
proc colmatch::sizing::gmid::finger {procname width count} {
    set finger [expr {ceil($width / $count * 200.0 - 1e-6) / 200.0}]
    if {$finger < 0.42 || $finger > 10.0} {
        error [format "colmatch::sizing::gmid::%s: %.3f um in %d fingers needs %.3f um fingers, outside 0.42 to 10 um" \
                   $procname $width $count $finger]
    }
    return $finger
}

# Input pair: each half has 2 x fingers fingers, fingers even and at most 16.
proc colmatch::sizing::gmid::pair_options {device width l widest} {
    set fingers [expr {2 * int(ceil($width / (4.0 * $widest)))}]
    if {$fingers > 16} {
        error [format "colmatch::sizing::gmid::pair_options: %.1f um a half needs %d fingers a row, over 16" $width $fingers]
    }
    set w [finger pair_options $width [expr {2 * $fingers}]]
    list -device $device -w $w -l $l -fingers $fingers
}

# 1:1 mirror: each branch has 4 r fingers.
proc colmatch::sizing::gmid::mirror_options {device width l widest} {
    set units [expr {max(1, int(ceil($width / (4.0 * $widest))))}]
    set w [finger mirror_options $width [expr {4 * $units}]]
    list -device $device -w $w -l $l -ratio [list $units $units]
}

# One fet: an even number of fingers, at most 32
proc colmatch::sizing::gmid::fet_options {device width l widest} {
    set fingers [expr {2 * max(1, int(ceil($width / (2.0 * $widest))))}]
    if {$fingers > 32} {
        error [format "colmatch::sizing::gmid::fet_options: %.1f um needs %d fingers, over 32" $width $fingers]
    }
    set w [finger fet_options $width $fingers]
    list -device $device -w $w -l $l -fingers $fingers
}

proc colmatch::sizing::gmid::pair_width {options} {
    expr {2 * [dict get $options -fingers] * [dict get $options -w]}
}

proc colmatch::sizing::gmid::mirror_width {options} {
    expr {4 * [lindex [dict get $options -ratio] 0] * [dict get $options -w]}
}

proc colmatch::sizing::gmid::fet_width {options} {
    expr {[dict get $options -fingers] * [dict get $options -w]}
}

# Bounding boxes (um) of the transistor primitives: a finger pitch of L plus
# one contacted diffusion (0.28 um), and the dummy and ring margins of the
# cells listed in the note "Primitive cells".
proc colmatch::sizing::gmid::box {kind options} {
    if {$kind in {pair mirror fet}} {
        set pitch [expr {[dict get $options -l] + 0.28}]
        set w [dict get $options -w]
    }
    switch -- $kind {
        pair {
            list [expr {(2 * [dict get $options -fingers] + 2) * $pitch + 4.4}] [expr {2 * $w + 8.4}]
        }
        mirror {
            set units [tcl::mathop::+ {*}[dict get $options -ratio]]
            list [expr {(2 * $units + 2) * $pitch + 3.9}] [expr {2 * $w + 8.1}]
        }
        fet {
            list [expr {([dict get $options -fingers] + 2) * $pitch + 3.5}] [expr {$w + 4.1}]
        }
        res {
            set width [dict get $options -width]
            list [expr {([dict get $options -segments] + 2) * ($width + 0.35) + 1.43}] \
                [expr {[dict get $options -length] + 6.1}]
        }
        mim {
            set sheet [plate $options]
            list [expr {[dict get $sheet width] + 1.5}] [dict get $sheet height]
        }
    }
}

proc colmatch::sizing::gmid::area {kind options} {
    tcl::mathop::* {*}[box $kind $options]
}

# DESIGN INPUTS

# Checked once, so that the chain below can read them freely
proc colmatch::sizing::gmid::design_inputs {arguments} {
    set scalars {-gbw Hz -cl F -current A -vdd V -vcm V -alpha {} -beta {} -gamma {} -rz_gm6 {} -mirror_pole {}
        -phase_margin deg -noise_100k V/rtHz -slew V/s}
    set structured {-pair -load -second -family -cc -rz -bias -allowances -corners -roles -tables}
    if {[llength $arguments] % 2} {
        error "colmatch::sizing::gmid::miller: options come in pairs, got {$arguments}"
    }
    set numbers {}
    set design {}
    foreach {name value} $arguments {
        if {[dict exists $scalars $name]} {
            lappend numbers $name $value
        } elseif {$name in $structured} {
            dict set design [string range $name 1 end] $value
        } else {
            error "colmatch::sizing::gmid::miller: unknown option $name (known: [join [concat [dict keys $scalars] $structured] {, }])"
        }
    }
    set design [dict merge $design [options miller $numbers $scalars]]
    foreach name $structured {
        if {![dict exists $design [string range $name 1 end]]} {
            error "colmatch::sizing::gmid::miller: $name is missing"
        }
    }
    dict with design {
        entry miller -pair $pair {device gm_id l vds widest}
        entry miller -load $load {device gm_id l vds widest}
        entry miller -second $second {device gm_id vds widest}
        entry miller -family $family {device w l}
        entry miller -cc $cc {rows columns}
        entry miller -rz $rz {width segments}
        entry miller -bias $bias {resistor core_ratio branch_ratio startup area}
        entry miller -allowances $allowances {junction wiring strap bottom routing}
        entry miller -roles $roles {design speed stability power}
        foreach part {pair load second} {
            set values [set $part]
            positive miller "-$part gm_id" [dict get $values gm_id]
            positive miller "-$part vds" [dict get $values vds]
            positive miller "-$part widest" [dict get $values widest]
        }
        foreach part {pair load} {
            positive miller "-$part l" [dict get [set $part] l]
        }
        positive miller "-family w" [dict get $family w]
        positive miller "-family l" [dict get $family l]
        whole miller "-cc rows" [dict get $cc rows]
        whole miller "-cc columns" [dict get $cc columns]
        positive miller "-rz width" [dict get $rz width]
        whole miller "-rz segments" [dict get $rz segments]
        entry miller "-allowances junction" [dict get $allowances junction] {n p}
        entry miller "-allowances wiring" [dict get $allowances wiring] {node1 output mirror}
        if {[dict get $allowances bottom] ni {output node1}} {
            error "colmatch::sizing::gmid::miller: -allowances bottom must be output or node1, got [dict get $allowances bottom]"
        }
        if {![dict size $corners] || [llength $corners] % 2} {
            error "colmatch::sizing::gmid::miller: -corners must name at least one corner"
        }
        dict for {name corner} $corners {
            entry miller "-corners $name" $corner {process temperature passives coefficient}
            if {[dict get $corner passives] ni {nominal high low}} {
                error "colmatch::sizing::gmid::miller: -corners $name passives must be nominal, high or low, got [dict get $corner passives]"
            }
            if {[dict get $corner coefficient] ni {0 1}} {
                error "colmatch::sizing::gmid::miller: -corners $name coefficient must be 0 or 1, got [dict get $corner coefficient]"
            }
            if {![string is integer -strict [dict get $corner temperature]]} {
                error "colmatch::sizing::gmid::miller: -corners $name temperature must be whole degrees, got [dict get $corner temperature]"
            }
            foreach part {core_ratio branch_ratio} {
                if {![dict exists $bias $part $name]} {
                    error "colmatch::sizing::gmid::miller: -bias $part has no value for corner $name"
                }
                positive miller "-bias $part $name" [dict get $bias $part $name]
            }
        }
        dict for {role names} $roles {
            if {![llength $names]} {
                error "colmatch::sizing::gmid::miller: -roles $role names no corner"
            }
            foreach name $names {
                if {![dict exists $corners $name]} {
                    error "colmatch::sizing::gmid::miller: -roles $role names $name, which -corners does not define"
                }
            }
        }
        if {[llength [dict get $roles design]] != 1} {
            error "colmatch::sizing::gmid::miller: -roles design must name one corner"
        }
    }
    return $design
}

# OPERATING POINT AND PREDICTIONS

proc colmatch::sizing::gmid::corner_table {design part corner} {
    set device [dict get $design $part device]
    set values [dict get $design corners $corner]
    table $device [dict get $values process] [dict get $values temperature] [dict get $design tables]
}

# Core current per unit of the bias mirror family: the core's own ratio to
# UT ln 8 / R, at the corner's sheet and temperature
proc colmatch::sizing::gmid::core_current {design corner} {
    set values [dict get $design corners $corner]
    set temperature [dict get $values temperature]
    set resistor [colmatch::sizing::resistor::resistance [dict get $design bias resistor] [resistor_conditions $values]]
    expr {[dict get $design bias core_ratio $corner] * [thermal_voltage $temperature] * log(8.0) / $resistor}
}

# Saturation voltage by gm/ID, never under 4 UT
proc colmatch::sizing::gmid::saturation {point temperature} {
    expr {max(2.0 / [dict get $point gm_id], 4.0 * [thermal_voltage $temperature])}
}

# Everything the sizing predicts for a design point at one corner
proc colmatch::sizing::gmid::evaluate {design point corner} {
    variable pi
    variable boltzmann
    set values [dict get $design corners $corner]
    set temperature [dict get $values temperature]
    set passives [dict get $values passives]
    set coefficient [dict get $values coefficient]
    set vdd [dict get $design vdd]
    set vout [dict get $design vcm]
    set kelvin [expr {$temperature + 273.15}]
    set pair_table [corner_table $design pair $corner]
    set load_table [corner_table $design load $corner]
    set second_table [corner_table $design second $corner]
    set family_table [corner_table $design family $corner]
    set pair [dict get $point pair]
    set load [dict get $point load]
    set second [dict get $point second]
    set family [dict get $point family]
    set w1 [pair_width $pair]
    set l1 [dict get $pair -l]
    set w3 [mirror_width $load]
    set l3 [dict get $load -l]
    set w6 [fet_width $second]
    set l6 [dict get $second -l]
    set lu [dict get $family -l]
    set wu [expr {4.0 * [dict get $family -w]}]
    set tail_units [dict get $point tail_units]
    set second_units [dict get $point second_units]

    # BIAS
    set unit_current [core_current $design $corner]
    set reference [diode $family_table $wu $lu $unit_current]
    set vsg_reference [dict get $reference vgs]
    set second_factor [drain_factor $family_table $lu $vsg_reference $vsg_reference [expr {$vdd - $vout}]]
    set i6 [expr {$second_units * $unit_current * $second_factor}]

    # FIRST STAGE
    # The tail's drain voltage depends on the pair's VSG, which depends on
    # the tail current, so the two are found together.
    set vsd5 [expr {$vdd - $vout - 1.0}]
    for {set round 0} {$round < 8} {incr round} {
        set tail_factor [drain_factor $family_table $lu $vsg_reference $vsg_reference $vsd5]
        set i5 [expr {$tail_units * $unit_current * $tail_factor}]
        set i1 [expr {$i5 / 2.0}]
        set m3 [diode $load_table $w3 $l3 $i1]
        if {$round == 0} {
            set m1 [operate $pair_table -w $w1 -l $l1 -vds 0.5 -current $i1]
        }
        set vtail [expr {$vout + [dict get $m1 vgs]}]
        set m1 [operate $pair_table -w $w1 -l $l1 -vds [expr {max(0.05, $vtail - [dict get $m3 vgs])}] -current $i1]
        set vtail [expr {$vout + [dict get $m1 vgs]}]
        set vsd5 [expr {$vdd - $vtail}]
    }
    set m5 [operate $family_table -w [expr {$tail_units * $wu}] -l $lu -vds $vsd5 -current $i5]

    # SECOND STAGE
    set m6 [operate $second_table -w $w6 -l $l6 -vds $vout -current $i6]
    set vgs6 [dict get $m6 vgs]
    set m7 [operate $family_table -w [expr {$second_units * $wu}] -l $lu -vds [expr {$vdd - $vout}] -current $i6]
    set m2 [operate $pair_table -w $w1 -l $l1 -vds [expr {max(0.05, $vtail - $vgs6)}] -current $i1]
    set m4 [operate $load_table -w $w3 -l $l3 -vds $vgs6 -current $i1]

    # CAPACITANCES
    set junction [dict get $design allowances junction]
    set wiring [dict get $design allowances wiring]
    set pair_junction [dict get $junction [expr {[string match p* [dict get $design pair device]] ? "p" : "n"}]]
    set load_junction [dict get $junction n]
    set mim [capacitance [dict get $point cc] $passives]
    set mim_effective [expr {$mim * (1.0 + [dict get $design allowances strap])}]
    set bottom [dict get [plate [dict get $point cc]] capacitance]
    set rz_array [dict get $point rz]
    set rz [colmatch::sizing::resistor::resistance $rz_array [resistor_conditions $values]]
    set rz_parasitic [colmatch::sizing::resistor::plate_capacitance $rz_array [resistor_conditions $values]]
    set cc [expr {$mim_effective + [dict get $m6 cgd]}]
    set cgs6 [expr {[dict get $m6 cgg] - [dict get $m6 cgd]}]
    set node1 [dict create Cgs6 $cgs6 \
                   pair [expr {[dict get $m2 cgd] + $pair_junction * $w1}] \
                   load [expr {[dict get $m4 cgd] + $load_junction * $w3}] \
                   Rz $rz_parasitic wiring [dict get $wiring node1]]
    set output [dict create CL [dict get $design cl] \
                    input [expr {([dict get $m1 cgg] - [dict get $m1 cgd]) / 2.0}] \
                    drains [expr {[dict get $junction n] * $w6 + [dict get $junction p] * $second_units * $wu + [dict get $m7 cgd]}] \
                    wiring [dict get $wiring output]]
    if {[dict get $design allowances bottom] eq "node1"} {
        dict set node1 bottom $bottom
    } else {
        dict set output bottom $bottom
    }
    set cn1 [tcl::mathop::+ {*}[dict values $node1]]
    set cn1_rest [expr {$cn1 - $cgs6}]
    set cleff [tcl::mathop::+ {*}[dict values $output]]
    set c3 [expr {[dict get $m3 cgg] - [dict get $m3 cgd] + [dict get $m4 cgg] + $load_junction * $w3 \
                      + $pair_junction * $w1 + [dict get $m1 cgd] + [dict get $wiring mirror]}]

    # GAIN, POLES AND ZERO
    set gm1 [dict get $m1 gm]
    set gm3 [dict get $m3 gm]
    set gm6 [dict get $m6 gm]
    set first_gain [expr {$gm1 / ([dict get $m2 gds] + [dict get $m4 gds])}]
    set second_gain [expr {$gm6 / ([dict get $m6 gds] + [dict get $m7 gds])}]
    set gain [expr {$first_gain * $second_gain}]
    set gbw [expr {$gm1 / (2 * $pi * $cc)}]
    set fnd [expr {$gm6 * $cc / (2 * $pi * ($cn1 * $cleff + $cc * ($cn1 + $cleff)))}]
    set mirror_pole [expr {$gm3 / (2 * $pi * $c3)}]
    set rz_pole [expr {1.0 / (2 * $pi * $rz * $cn1)}]
    set lag [expr {1.0 / $gm6 - $rz}]
    set zero [expr {abs($lag) < 1e-12 ? Inf : 1.0 / (2 * $pi * $mim_effective * $lag)}]
    set fd [expr {$gbw / $gain}]
    set response [list $gain $fd $fnd $rz_pole $mirror_pole $zero]
    lassign [loop_margin $response $gbw] unity margin

    # NOISE
    set noise {}
    foreach {label frequency} {1k 1e3 100k 1e5} {
        set pair_noise [expr {([dict get $m1 thermal] + [dict get $m1 flicker_$label] \
                                   + [dict get $m2 thermal] + [dict get $m2 flicker_$label]) / $gm1 ** 2}]
        set load_noise [expr {([dict get $m3 thermal] + [dict get $m3 flicker_$label] \
                                   + [dict get $m4 thermal] + [dict get $m4 flicker_$label]) / $gm1 ** 2}]
        set referral [expr {(([dict get $m2 gds] + [dict get $m4 gds]) ** 2 + (2 * $pi * $frequency * $cc) ** 2) / $gm1 ** 2}]
        set rest [expr {([dict get $m6 thermal] + [dict get $m6 flicker_$label] \
                             + [dict get $m7 thermal] + [dict get $m7 flicker_$label]) / $gm6 ** 2 * $referral \
                            + 4 * $boltzmann * $kelvin * $rz * (2 * $pi * $frequency * $mim_effective / $gm1) ** 2}]
        dict set noise $label [dict create pair [expr {sqrt($pair_noise)}] load [expr {sqrt($load_noise)}] \
                                   rest [expr {sqrt($rest)}] total [expr {sqrt($pair_noise + $load_noise + $rest)}]]
    }

    # CURRENT, HEADROOM, OFFSET, SLEW
    set core [expr {$unit_current * (1.0 + [dict get $design bias branch_ratio $corner]) + [dict get $design bias startup]}]
    set supply [expr {$core + $i5 + $i6}]
    set headroom [dict create \
        M5 [expr {$vsd5 - [saturation $m5 $temperature]}] \
        M1 [expr {[dict get $m1 vds] - [saturation $m1 $temperature]}] \
        M2 [expr {[dict get $m2 vds] - [saturation $m2 $temperature]}] \
        M6 [expr {$vout - [saturation $m6 $temperature]}] \
        M7 [expr {$vdd - $vout - [saturation $m7 $temperature]}]]
    set offset [expr {($vgs6 - [dict get $m3 vgs]) / $first_gain}]
    set slew [expr {min($i5 / $cc, ($i6 - $i5) / $cleff)}]

    dict create corner $corner unit_current $unit_current tail_factor $tail_factor second_factor $second_factor \
        i1 $i1 i5 $i5 i6 $i6 core $core supply $supply \
        vsg_reference $vsg_reference vtail $vtail vgs3 [dict get $m3 vgs] vgs6 $vgs6 \
        gm1 $gm1 gm3 $gm3 gm6 $gm6 gm_id1 [dict get $m1 gm_id] gm_id3 [dict get $m3 gm_id] gm_id6 [dict get $m6 gm_id] \
        first_gain $first_gain second_gain $second_gain gain_db [expr {20 * log10($gain)}] \
        mim $mim cc $cc cgs6 $cgs6 cgd6 [dict get $m6 cgd] cn1 $cn1 cn1_rest $cn1_rest cleff $cleff c3 $c3 bottom $bottom \
        node1 $node1 output $output \
        cn1_junction [expr {$pair_junction * $w1 + $load_junction * $w3}] \
        cleff_junction [expr {[dict get $junction n] * $w6 + [dict get $junction p] * $second_units * $wu}] \
        c3_junction [expr {$load_junction * $w3 + $pair_junction * $w1}] c3_wiring [dict get $wiring mirror] \
        rz $rz gbw $gbw fnd $fnd gamma [expr {$fnd / $gbw}] mirror_pole $mirror_pole rz_pole $rz_pole zero $zero \
        unity $unity phase_margin $margin noise $noise headroom $headroom offset $offset slew $slew \
        ft6 [dict get $m6 ft]
}

# Unity-gain frequency and phase margin (deg) of the follower's loop gain:
# gain A0, poles fd, fnd, the Rz pole and the mirror's pole with its zero
# at twice the pole, and the Rz zero (negative when it lies in the left
# half plane). The crossing is bisected on a log scale within 200 steps.
proc colmatch::sizing::gmid::loop_margin {response gbw} {
    variable pi
    lassign $response gain fd fnd rz_pole mirror_pole zero
    set magnitude {{f} {
        upvar 1 gain gain fd fd fnd fnd rz_pole rz_pole mirror_pole mirror_pole zero zero
        set value [expr {$gain * hypot(1.0, $f / (2 * $mirror_pole)) / hypot(1.0, $f / $fd) \
                             / hypot(1.0, $f / $fnd) / hypot(1.0, $f / $rz_pole) / hypot(1.0, $f / $mirror_pole)}]
        if {$zero < Inf} {
            set value [expr {$value * hypot(1.0, $f / $zero)}]
        }
        return $value
    }}
    set low [expr {log($fd)}]
    set high [expr {log(1000.0 * $gbw)}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[apply $magnitude [expr {exp($middle)}]] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set f [expr {exp(($low + $high) / 2.0)}]
    set phase [expr {-atan($f / $fd) - atan($f / $fnd) - atan($f / $rz_pole) - atan($f / $mirror_pole) \
                         + atan($f / (2 * $mirror_pole))}]
    if {$zero < Inf} {
        set phase [expr {$phase - atan($f / $zero)}]
    }
    list $f [expr {180.0 + $phase * 180.0 / $pi}]
}

# MILLER OTA

# Pair and load for a tail of tail_units at the design corner
proc colmatch::sizing::gmid::first_stage {design point tail_units} {
    set corner [dict get $design roles design]
    set current [expr {$tail_units * [core_current $design $corner] / 2.0}]
    foreach part {pair load} procname {pair_options mirror_options} {
        set choice [dict get $design $part]
        set sized [device [corner_table $design $part $corner] -gm_id [dict get $choice gm_id] \
                       -l [dict get $choice l] -vds [dict get $choice vds] -current $current]
        dict set point $part [$procname [dict get $choice device] [dict get $sized w] \
                                  [dict get $choice l] [dict get $choice widest]]
    }
    dict set point tail_units $tail_units
    return $point
}

# Sansen's method on the tables ("Systematic Design of Operational
# Amplifiers", Design for GBW and phase margin), with the currents in units
# of the bias core's mirror. Cc = CLeff / alpha at the design corner; the
# tail is the least number of units that gives -gbw at every speed corner,
# and Cc is then grown back to -gbw there. At every stability corner Cn1 may reach Cc / beta, which bounds Cgs6 and so
# sets the least fT6 and L6; gm6 gives fnd = gamma GBW with the real Cn1,
# M6 runs at -second gm_id there, and its units are rounded up.
proc colmatch::sizing::gmid::miller {args} {
    variable pi
    set design [design_inputs $args]
    set design_corner [dict get $design roles design]
    set second_choice [dict get $design second]
    set gm_id6 [dict get $second_choice gm_id]
    set vds6 [dict get $second_choice vds]
    set family [dict get $design family]
    set point [dict create \
        family [list -device [dict get $family device] -w [dict get $family w] -l [dict get $family l]] \
        second_units 8 \
        cc [list -unit 10.0 -rows [dict get $design cc rows] -columns [dict get $design cc columns]] \
        rz [list -width [dict get $design rz width] -length 2.0 -segments [dict get $design rz segments]]]
    set lengths [colmatch::sizing::tables::lengths [corner_table $design second $design_corner] $vds6]
    dict set point second [list -device [dict get $second_choice device] -w 5.0 -l [lindex $lengths 0] -fingers 4]
    set started 0
    foreach units {6 8 12 16 24 4 2 1} {
        if {![catch {first_stage $design $point $units} start]} {
            set started 1
            break
        }
    }
    if {!$started} {
        error "colmatch::sizing::gmid::miller: no tail of 1 to 24 units gives a pair and load that the primitives can draw ($start)"
    }
    set point $start

    set converged 0
    for {set round 0} {$round < 40} {incr round} {
        set previous $point

        # CC FROM ALPHA
        set figures [evaluate $design $point $design_corner]
        set target [expr {([dict get $figures cleff] / [dict get $design alpha] - [dict get $figures cgd6]) \
                              / (1.0 + [dict get $design allowances strap])}]
        set rows [dict get $design cc rows]
        set columns [dict get $design cc columns]
        set unit [mim_unit $target $rows $columns]
        if {$unit < 1.0 || $unit > 20.0} {
            error [format "colmatch::sizing::gmid::miller: Cc of %.3g pF in %d x %d units needs a %.2f um unit, outside 1 to 20 um" \
                       [expr {$target * 1e12}] $rows $columns $unit]
        }
        dict set point cc [list -unit $unit -rows $rows -columns $columns]

        # TAIL FOR GBW
        set found 0
        for {set units 1} {$units <= 30} {incr units} {
            # A tail too small for the primitives' narrowest fingers is passed over.
            if {[catch {first_stage $design $point $units} trial]} {
                continue
            }
            set enough 1
            foreach corner [dict get $design roles speed] {
                if {[dict get [evaluate $design $trial $corner] gbw] < [dict get $design gbw]} {
                    set enough 0
                    break
                }
            }
            if {$enough} {
                set point $trial
                set found 1
                break
            }
        }
        if {!$found} {
            error "colmatch::sizing::gmid::miller: 30 tail units do not reach GBW [dict get $design gbw] Hz at [join [dict get $design roles speed] {, }]"
        }

        # The tail comes in whole units, so Cc is then grown until the slowest
        # speed corner is back at -gbw.
        set least Inf
        foreach corner [dict get $design roles speed] {
            set figures [evaluate $design $point $corner]
            set grown [expr {([dict get $figures cc] * [dict get $figures gbw] / [dict get $design gbw] \
                                  - [dict get $figures cgd6]) / (1.0 + [dict get $design allowances strap])}]
            set unit [mim_unit $grown $rows $columns [dict get $design corners $corner passives] down]
            set least [expr {min($least, $unit)}]
        }
        if {$least > [dict get $point cc -unit] && $least <= 20.0} {
            dict set point cc -unit $least
        }

        # SECOND STAGE FOR GAMMA
        set l6 ""
        set second_units 1
        set widths {}
        foreach corner [dict get $design roles stability] {
            set figures [evaluate $design $point $corner]
            set cc [dict get $figures cc]
            set cleff [dict get $figures cleff]
            set cgs6_bound [expr {$cc / [dict get $design beta] - [dict get $figures cn1_rest]}]
            if {$cgs6_bound <= 0} {
                error [format "colmatch::sizing::gmid::miller: Cn1 without Cgs6 is %.3g pF at %s, over Cc / beta = %.3g pF" \
                           [expr {[dict get $figures cn1_rest] * 1e12}] $corner [expr {$cc / [dict get $design beta] * 1e12}]]
            }
            set bound [expr {$cc / [dict get $design beta]}]
            set fT6 [expr {[second_gm $design $figures $bound] / (2 * $pi * $cgs6_bound)}]
            set gm6 [second_gm $design $figures [dict get $figures cn1]]
            set table [corner_table $design second $corner]
            set length [longest_length $table $gm_id6 $vds6 $fT6]
            if {$l6 eq "" || $length < $l6} {
                set l6 $length
            }
            set per_unit [expr {[dict get $figures unit_current] * [dict get $figures second_factor]}]
            set second_units [expr {max($second_units, int(ceil($gm6 / ($gm_id6 * $per_unit) - 1e-9)))}]
            lappend widths [list $table $per_unit]
        }
        # M7 UNITS FOR THE SLEW RATE
        # The output slews at (I7 - I5) / CLeff, so M7 gets units until the
        # speed corners reach the slew aim, at most eight more.
        set trial [dict replace $point second_units $second_units]
        for {set extra 0} {$extra < 8} {incr extra} {
            set slow 0
            foreach corner [dict get $design roles speed] {
                if {[dict get [evaluate $design $trial $corner] slew] < [dict get $design slew]} {
                    set slow 1
                }
            }
            if {!$slow} {
                break
            }
            incr second_units
            dict set trial second_units $second_units
        }

        set w6 0.0
        foreach entry $widths {
            lassign $entry table per_unit
            set sized [device $table -gm_id $gm_id6 -l $l6 -vds $vds6 -current [expr {$second_units * $per_unit}]]
            set w6 [expr {max($w6, [dict get $sized w])}]
        }
        dict set point second_units $second_units
        dict set point second [fet_options [dict get $second_choice device] $w6 $l6 [dict get $second_choice widest]]

        # RZ NEAR rz_gm6 / gm6
        set figures [evaluate $design $point $design_corner]
        set width [dict get $design rz width]
        set segments [dict get $design rz segments]
        set length [on_grid [colmatch::sizing::resistor::length $width $segments [expr {[dict get $design rz_gm6] / [dict get $figures gm6]}] \
                                 [resistor_conditions [dict get $design corners $design_corner]]]]
        if {$length < 0.35 || $length > 50.0} {
            error [format "colmatch::sizing::gmid::miller: Rz in %d segments of %s um needs %.3f um segments, outside 0.35 to 50 um" \
                       $segments $width $length]
        }
        dict set point rz [list -width $width -length $length -segments $segments]

        if {$point eq $previous} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "colmatch::sizing::gmid::miller: the design point did not settle in 40 rounds"
    }

    # PREDICTIONS
    set corners {}
    foreach corner [dict keys [dict get $design corners]] {
        dict set corners $corner [evaluate $design $point $corner]
    }
    dict set point bias_resistor [dict get $design bias resistor]
    dict create point $point corners $corners area [area_figures $design $point] \
        checks [checks $design $corners] rounds [expr {$round + 1}]
}

# gm6 for fnd = gamma GBW, from the two-pole Miller response with Cn1 kept
# beside CLeff
proc colmatch::sizing::gmid::second_gm {design figures cn1} {
    variable pi
    set cc [dict get $figures cc]
    set cleff [dict get $figures cleff]
    expr {[dict get $design gamma] * 2 * $pi * [dict get $figures gbw] * ($cn1 * $cleff + $cc * ($cn1 + $cleff)) / $cc}
}

# Layout area: the OTA's primitives, the tail and second-stage units in one
# array with the core's two, the bias cell less its own mirror, and a
# routing allowance over the sum
proc colmatch::sizing::gmid::area_figures {design point} {
    set family [dict get $point family]
    set shared [dict merge $family [dict create -ratio [list 1 1 [dict get $point tail_units] [dict get $point second_units]]]]
    set core_mirror [dict merge $family [dict create -ratio {1 1}]]
    set parts [dict create \
        pair [area pair [dict get $point pair]] \
        load [area mirror [dict get $point load]] \
        second [area fet [dict get $point second]] \
        family [area mirror $shared] \
        cc [area mim [dict get $point cc]] \
        rz [area res [dict get $point rz]] \
        bias [expr {[dict get $design bias area] - [area mirror $core_mirror]}]]
    set sum [tcl::mathop::+ {*}[dict values $parts]]
    dict create parts $parts sum $sum total [expr {$sum * [dict get $design allowances routing]}]
}

# Corner of names whose figure at path is the least (sense least) or the
# greatest (sense greatest), with that figure; the first of equals wins
proc colmatch::sizing::gmid::worst {corners names path sense} {
    set where ""
    foreach name $names {
        if {![dict exists $corners $name {*}$path]} {
            error "colmatch::sizing::gmid::worst: corner $name has no figure $path"
        }
        set value [dict get $corners $name {*}$path]
        if {![string is double -strict $value] || $value != $value} {
            error "colmatch::sizing::gmid::worst: $path at $name is {$value}, not a number"
        }
        if {$where eq "" || ($sense eq "least" ? $value < $found : $value > $found)} {
            set where $name
            set found $value
        }
    }
    if {$where eq ""} {
        error "colmatch::sizing::gmid::worst: no corner to pick $path from"
    }
    list $where $found
}

# The sizing's own aims, each at the worst of its corners: GBW at the speed
# corners, gamma and M6's gm/ID at the stability corners, supply current at
# the power corners, the mirror pole over GBW, the phase margin and the
# noise at 100 kHz at every corner, and the slew rate at the speed corners
proc colmatch::sizing::gmid::checks {design corners} {
    set roles [dict get $design roles]
    set every [dict keys $corners]
    foreach corner $every {
        dict set corners $corner pole_ratio [expr {[dict get $corners $corner mirror_pole] / [dict get $corners $corner gbw]}]
    }
    set checks {}
    lassign [worst $corners [dict get $roles speed] gbw least] corner value
    lappend checks [list gbw $corner $value [dict get $design gbw] [expr {$value >= [dict get $design gbw]}]]
    lassign [worst $corners [dict get $roles stability] gamma least] corner value
    lappend checks [list gamma $corner $value [dict get $design gamma] [expr {$value >= [dict get $design gamma] * (1 - 1e-9)}]]
    lassign [worst $corners [dict get $roles stability] gm_id6 least] corner value
    lappend checks [list gm_id6 $corner $value [dict get $design second gm_id] \
                        [expr {$value >= [dict get $design second gm_id] * (1 - 1e-6)}]]
    lassign [worst $corners [dict get $roles power] supply greatest] corner value
    lappend checks [list supply $corner $value [dict get $design current] [expr {$value <= [dict get $design current]}]]
    lassign [worst $corners $every pole_ratio least] corner ratio
    set value [dict get $corners $corner mirror_pole]
    set least [expr {[dict get $design mirror_pole] * [dict get $corners $corner gbw]}]
    lappend checks [list mirror_pole $corner $value $least [expr {$value >= $least}]]
    lassign [worst $corners $every phase_margin least] corner value
    lappend checks [list phase_margin $corner $value [dict get $design phase_margin] [expr {$value >= [dict get $design phase_margin]}]]
    lassign [worst $corners $every {noise 100k total} greatest] corner value
    lappend checks [list noise_100k $corner $value [dict get $design noise_100k] [expr {$value <= [dict get $design noise_100k]}]]
    lassign [worst $corners [dict get $roles speed] slew least] corner value
    lappend checks [list slew $corner $value [dict get $design slew] [expr {$value >= [dict get $design slew]}]]
    return $checks
}
