source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] simulation.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root colmatch sizing tables.tcl]
set cases [file join $root tests cases]
set runs [file join $root build run tests test_tables]
set built [file join $root build tables]
namespace eval tables {
    namespace import ::colmatch::sizing::tables::*
}

set width 5
set tolerance 0.02

# HELPERS

# Case table by name
proc tables::load_case {name} {
    load [::case $name.csv]
}

# Process and temperature of every corner of the limits file, read apart from
# the generator's reader
proc limit_corners {path} {
    set corners {}
    set name ""
    foreach line [split [figures::read_text $path] \n] {
        if {[regexp {^\s*\[\[corner\]\]} $line]} {
            set name ""
        } elseif {[regexp {^\s*name\s*=\s*"(\w+)"} $line -> value]} {
            set name $value
        } elseif {[regexp {^\s*process\s*=\s*"(\w+)"} $line -> value]} {
            dict set corners $name process $value
        } elseif {[regexp {^\s*temp\s*=\s*(-?\d+)} $line -> value]} {
            dict set corners $name temp $value
        }
    }
    return $corners
}

# The device's own operating-point values at one bias, from a deck of its own
proc operating_point {name device process temperature l vds vgs} {
    global runs env width
    set sign [expr {[string match p* $device] ? -1 : 1}]
    set folder [file join $runs $name]
    file delete -force $folder
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $folder
    write_text [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n"
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set instance @m.x1.msky130_fd_pr__$device
    write_text [file join $folder deck.sp] [join [list \
        "Operating point of $device at $process $temperature C" \
        ".lib \"$models\" $process" ".temp $temperature" \
        "vg g 0 [expr {$sign * $vgs}]" "vd d 0 [expr {$sign * $vds}]" \
        "x1 d g 0 0 sky130_fd_pr__$device w=$width l=$l nf=1" \
        .control op \
        "let gm = $instance\[gm\]" \
        "let id = abs($instance\[id\])" \
        "let cgg = $instance\[cgg\] + $instance\[cgso\] + $instance\[cgdo\] + $instance\[cgbo\]" \
        "print gm id cgg" .endc .end] \n]\n
    if {[catch {exec sh -c {cd "$0" && ngspice -b deck.sp > output.txt 2>&1 < /dev/null} $folder}]} {
        error "ngspice failed, see [file join $folder output.txt]"
    }
    figures::from_output [file join $folder output.txt]
}

# READER ON CASES
# Two lengths in both orders
foreach order {rising falling} {
    harness::expect "tables: lengths of the $order case" {
        tables::lengths [tables::load_case tables_lengths_$order]
    } {0.5 1.0}
    foreach {l vgs expected} {0.5 0.525 2e-06 1 0.525 1e-06 1 0.5 5e-07 0.5 0.55 4e-06} {
        harness::expect_near "tables: $order case, row at L $l and VGS $vgs" {
            dict get [tables::row [tables::load_case tables_lengths_$order] $l 0.35 $vgs] id_per_w
        } $expected 1e-15
    }
    foreach {l gm_id expected} {0.5 19 0.5125 1 19 0.5375 0.5 17 0.5375 1 21 0.5125} {
        harness::expect_near "tables: $order case, VGS at L $l and gm/ID $gm_id" {
            tables::at_gm_id [tables::load_case tables_lengths_$order] vgs_v $l 0.35 $gm_id
        } $expected 1e-12
    }
    harness::expect_near "tables: $order case, ID/W between rows on a log scale" {
        tables::at_vgs [tables::load_case tables_lengths_$order] id_per_w 0.5 0.35 0.5125
    } [expr {sqrt(2) * 1e-6}] 1e-15
    harness::expect_near "tables: $order case, Cgg/W between rows on a linear scale" {
        tables::at_vgs [tables::load_case tables_lengths_$order] cgg_per_w 1 0.35 0.5125
    } 4.05e-15 1e-24
}
# Look-ups outside the table
harness::expect_error "tables: a length not in the table refused" {
    tables::row [tables::load_case tables_lengths_rising] 2 0.35 0.5
} "*has no curve at L 2 um and VDS 0.35 V (lengths 0.5, 1.0 um*"
harness::expect_error "tables: a VGS between rows is no row" {
    tables::row [tables::load_case tables_lengths_rising] 0.5 0.35 0.51
} "*has no row at L 0.5 um, VDS 0.35 V, VGS 0.51 V"
harness::expect_error "tables: VGS past the last row refused" {
    tables::at_vgs [tables::load_case tables_lengths_rising] gm_id 0.5 0.35 0.5501
} "VGS 0.5501 V is outside the table's 0.5 to 0.55 V*"
harness::expect_error "tables: gm/ID above the curve refused" {
    tables::at_gm_id [tables::load_case tables_lengths_rising] vgs_v 0.5 0.35 20.01
} "gm/ID 20.01 is outside the table's 16 to 20 at L 0.5 um*"
harness::expect_error "tables: gm/ID below the curve refused" {
    tables::at_gm_id [tables::load_case tables_lengths_rising] vgs_v 0.5 0.35 15.99
} "gm/ID 15.99 is outside*"
harness::expect_error "tables: an unknown column refused" {
    tables::at_vgs [tables::load_case tables_lengths_rising] gm_over_id 0.5 0.35 0.5
} "no column gm_over_id*"

# The hump case crosses gm/ID 16 three times, 18 twice (once on the leakage
# side) and 11 on the leakage side only.
foreach {gm_id expected} {16 0.08 18 0.035 11 ""} {
    if {$expected eq ""} {
        harness::expect_error "tables: hump case, gm/ID $gm_id on the leakage side only refused" {
            tables::at_gm_id [tables::load_case tables_hump] vgs_v 0.5 0.35 $gm_id
        } "gm/ID $gm_id is outside the table's 12 to 20*"
    } else {
        harness::expect_near "tables: hump case, gm/ID $gm_id at its highest crossing" {
            tables::at_gm_id [tables::load_case tables_hump] vgs_v 0.5 0.35 $gm_id
        } $expected 1e-12
    }
}

# GARBLED AND MISSING TABLES
foreach {name pattern} {
    tables_missing_field "*tables_missing_field.csv:4: 11 fields, expected 12"
    tables_not_number "*tables_not_number.csv:4: gm_id is {abc}, not a number"
    tables_nan "*tables_nan.csv:4: ft_hz is {nan}, not a number"
    tables_empty_field "*tables_empty_field.csv:4: gds_id is {}, not a number"
    tables_negative_current "*tables_negative_current.csv:4: id_per_w is -4e-06, not positive"
    tables_duplicate_row "*tables_duplicate_row.csv:4: a second row at L 0.5 um, VDS 0.35 V, VGS 0.525 V"
    tables_swapped_header "*tables_swapped_header.csv: header {l_um,*,sid_thermal,sid_flicker_100k} is not *"
    tables_empty "table *tables_empty.csv is empty"
    tables_header_only "table *tables_header_only.csv has no rows"
    tables_one_row "*tables_one_row.csv: one row only at L 0.5 um, VDS 0.35 V"
    tables_absent "no table at *tables_absent.csv"
} {
    harness::expect_error "tables: $name refused" {
        tables::load_case $name
    } $pattern
}
# File names
harness::expect_error "tables: a device without tables refused" {
    tables::path nfet_g5v0d10v5 tt 27
} "device nfet_g5v0d10v5 has no table*"
harness::expect_error "tables: a process without tables refused" {
    tables::path nfet_01v8 hh 27
} "process hh has no table*"
harness::expect "tables: a cold corner's file name" {
    file tail [tables::path pfet_01v8_lvt ss -40]
} pfet_01v8_lvt_ss_m40.csv

# TOLERANCE
foreach {label first second} {"larger first" 1.0199 1.0 "larger second" 1.0 1.0199} {
    harness::expect_true "tables: 1.99 % apart agrees, $label" {
        expr {[figures::agree $first $second $tolerance] <= $tolerance}
    }
}
foreach {label first second} {"larger first" 1.0201 1.0 "larger second" 1.0 1.0201} {
    harness::expect_error "tables: 2.01 % apart refused, $label" {
        figures::agree $first $second $tolerance
    } "values * differ by 2.0100 %*"
}

# BUILT TABLES
# Every corner's table
set limits [file join $root signoff miller_ota.limits.toml]
set corners [limit_corners $limits]
harness::expect "tables: the limits file holds 17 corners" {
    dict size $corners
} 17
foreach device $colmatch::sizing::tables::devices {
    foreach corner [dict keys $corners] {
        set process [dict get $corners $corner process]
        set temperature [dict get $corners $corner temp]
        harness::expect_true "tables: $device table for $corner reads" {
            set table [tables::load [tables::path $device $process $temperature $built]]
            expr {[tables::drains $table] eq {0.35 0.9}}
        } "the table does not hold VDS 0.35 and 0.9 V"
    }
}

# One row of each table, picked near gm/ID 16, against the device's own
# operating point at the row's bias
set step 0.025
foreach {device other vds_other} {
    nfet_01v8 {ss -40} 0.9
    pfet_01v8 {ff 125} 0.9
    nfet_01v8_lvt {sf 125} 0.9
    pfet_01v8_lvt {fs -40} 0.9
} {
    foreach {process temperature vds} [list tt 27 0.35 {*}$other $vds_other] {
        set label "$device $process $temperature C, L 0.5 um, VDS $vds V"
        set name ${device}_${process}_[tables::temperature_name $temperature]
        set figures {}
        set row {}
        harness::expect_true "tables: $label operating point runs" {
            set table [tables::load [tables::path $device $process $temperature $built]]
            set vgs [expr {$step * round([tables::at_gm_id $table vgs_v 0.5 $vds 16] / $step)}]
            set row [tables::row $table 0.5 $vds $vgs]
            set figures [operating_point $name $device $process $temperature 0.5 $vds $vgs]
            dict size $figures
        } "no figures"
        foreach {quantity column scale} {
            id id_per_w 1
            gm gm_id id
            cgg cgg_per_w 1
        } {
            harness::expect_true "tables: $label, $quantity within 2 % of the operating point" {
                set value [expr {$width * [dict get $row $column]}]
                if {$scale eq "id"} {
                    set value [expr {$value * [dict get $row id_per_w]}]
                }
                expr {[figures::agree $value [figures::value $figures $quantity] $tolerance $quantity] <= $tolerance}
            }
        }
    }
}

harness::summary
