# Batch Magic: the pnp array, its refusals, names, netlists and ports.
set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
if {[catch {
source [file join $tests harness.tcl]
source [file join $tests generators.tcl]
lappend auto_path [file join $root colmatch]
package require colmatch
set out [file join [pwd] build]

# Collector, base, emitter and model of every device line, counted.
proc terminals {lines} {
    set counts {}
    foreach line [device_lines $lines] {
        dict incr counts [lrange $line 1 4]
    }
    lsort -stride 2 -index 0 $counts
}

# REFUSALS
expect_refusals pnp_array {
    "the generic pnp"           {-device pnp_05v5}                       "*-device pnp_05v5 is not one of pnp_05v5_W3p40L3p40, pnp_05v5_W0p68L0p68"
    "a size with no model"      {-device pnp_05v5_W1p00L1p00}            "*-device pnp_05v5_W1p00L1p00 is not one of*"
    "the kit's full name"       {-device sky130_fd_pr__pnp_05v5_W3p40L3p40} "*-device sky130_fd_pr__pnp_05v5_W3p40L3p40 is not one of*"
    "a name in lower case"      {-device pnp_05v5_w3p40l3p40}            "*-device pnp_05v5_w3p40l3p40 is not one of*"
    "an npn"                    {-device npn_05v5_W1p00L1p00}            "*-device npn_05v5_W1p00L1p00 is not one of*"
    "a transistor"              {-device pfet_01v8}                      "*-device pfet_01v8 is not one of*"
    "no dummy ring"             {-dummies 0}                             "*-dummies 0 is outside 1 to 4*"
    "five dummy rings"          {-dummies 5}                             "*-dummies 5 is outside 1 to 4*"
    "fraction of a ring"        {-dummies 1.5}                           "*-dummies must be a whole number, got 1.5"
    "negative rings"            {-dummies -1}                            "*-dummies must be a whole number, got -1"
    "unknown option"            {-w 3.4}                                 "*unknown option -w*"
    "unpaired option"           {-device}                                "*options come in pairs*"
}

# NAMES
harness::expect "pnp_array name is deterministic" {
    expr {[colmatch::pnp_array_name -device pnp_05v5_W3p40L3p40 -dummies 1] eq
          [colmatch::pnp_array_name -dummies 01 -device pnp_05v5_W3p40L3p40]}
} 1
harness::expect "pnp_array name of the bias core's array" {
    colmatch::pnp_array_name -device pnp_05v5_W3p40L3p40
} cm_pnp_w3p4_l3p4_r1x8_d1
harness::expect "pnp_array name tells sizes and rings apart" {
    llength [lsort -unique [list \
        [colmatch::pnp_array_name] \
        [colmatch::pnp_array_name -device pnp_05v5_W0p68L0p68] \
        [colmatch::pnp_array_name -dummies 2] \
        [colmatch::pnp_array_name -device pnp_05v5_W3p40L3p40 -dummies 1]]]
} 3

# BUILT CELLS
# arguments, dummy count
set built {
    {-device pnp_05v5_W3p40L3p40}               16
    {-device pnp_05v5_W0p68L0p68}               16
    {-device pnp_05v5_W0p68L0p68 -dummies 2}    40
}
foreach {arguments dummies} $built {
    set cell [colmatch::pnp_array {*}$arguments -outdir $out]
    set lines [spice_lines $cell]
    set model sky130_fd_pr__[dict get [colmatch::pnp_array_params $arguments] device]
    set expected [list [list c b b $model] $dummies [list c b e1 $model] 1 [list c b e8 $model] 8]
    set extracted [extracted_lines $cell]
    harness::expect "$cell: netlist holds 1, 8 and every dummy" {llength [device_lines $lines]} [expr {9 + $dummies}]
    harness::expect "$cell: Magic extracts the same count" {llength [device_lines $extracted]} [expr {9 + $dummies}]
    harness::expect "$cell: 1 and 8 split by emitter net, dummies off" {terminals $lines} $expected
    harness::expect "$cell: Magic extracts the same split" {terminals $extracted} $expected
    set names {XQ1 XQ2 XQ3 XQ4 XQ5 XQ6 XQ7 XQ8 XQ9}
    for {set k 1} {$k <= $dummies} {incr k} {
        lappend names XD$k
    }
    harness::expect "$cell: devices named Q1, Q2 to Q9 and D1 onwards" {
        lmap line [device_lines $lines] {lindex $line 0}
    } $names
    harness::expect "$cell: no m= in the netlist" {llength [lsearch -all -regexp $lines {\ym=}]} 0
    harness::expect "$cell: subckt ports" {spice_ports $lines} {e1 e8 b c}
    harness::expect "$cell: labelled ports in the same order, on metal" {
        mag_port_labels [file join $out mag $cell.mag]
    } {{e1 metal2} {e8 metal2} {b metal1} {c metal1}}
    harness::expect "$cell: Magic's ports in the same order" {spice_ports $extracted} {e1 e8 b c}
    harness::expect "$cell: file name follows the parameters" {
        expr {$cell eq [colmatch::pnp_array_name {*}$arguments]}
    } 1
}

harness::summary
} message]} {
    puts "not ok magic_pnp: $message"
    puts $::errorInfo
    exit 1
}
quit -noprompt
