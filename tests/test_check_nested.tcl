source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] check_script.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set script [file join $root colmatch check check_layout.tcl]
lappend auto_path [file join $root colmatch check]
package require colmatch::check

# HELPERS

proc case {name} {
    global cases
    file join $cases $name.mag
}

proc result {path} {
    colmatch::check::check_file $path
}

# Findings as {instance message}, of the given kinds only when kinds is set.
proc placed_findings {path {kinds {}}} {
    lmap finding [dict get [result $path] findings] {
        if {[llength $kinds] > 0 && [dict get $finding kind] ni $kinds} {
            continue
        }
        list [dict get $finding instance] [dict get $finding message]
    }
}

proc entry_of {path instance net} {
    foreach entry [dict get [result $path] centroids] {
        if {[dict get $entry instance] eq $instance && [dict get $entry net] eq $net} {
            return $entry
        }
    }
    error "no centroid $net of $instance in $path"
}

proc centroid_of {path instance net key} {
    dict get [entry_of $path $instance $net] $key
}

proc um {value} {
    colmatch::check::um $value
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Cells written on the fly go in a folder of their own, because a cell's
# name is its file name and its subcells are looked up beside it.
close [file tempfile scratch colmatch_nested]
file delete $scratch
file mkdir $scratch

proc scratch_cell {name text} {
    global scratch
    set path [file join $scratch $name.mag]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A cell of uses only, each given as {cell id transform ?folder?}.
proc block_text {uses {scale "1 2"}} {
    set lines [list magic "tech sky130A"]
    if {$scale ne ""} {
        lappend lines "magscale $scale"
    }
    lappend lines "timestamp 1"
    foreach use $uses {
        lassign $use cell id transform folder
        lappend lines [string trimright "use $cell  $id $folder"] "timestamp 1" "transform $transform" "box 0 0 100 100"
    }
    lappend lines "<< end >>"
    return [join $lines \n]\n
}

proc scratch_block {name uses {scale "1 2"}} {
    scratch_cell $name [block_text $uses $scale]
}

# TWO LEVELS
# nest_ota holds nest_bias as drawn (BIAS) and sideways about x = 150 um
# (BIASFLIP), a MiM array sideways (CC) and a pair sideways (PAIR); nest_bias
# holds a mirror sideways and a pair as drawn. Every group is on its centre.

harness::expect two_level_clean {placed_findings [case nest_ota]} {}
harness::expect two_level_instances {
    lsort -unique [lmap entry [dict get [result [case nest_ota]] centroids] {dict get $entry instance}]
} {BIAS/MIRROR BIAS/PAIR BIASFLIP/MIRROR BIASFLIP/PAIR CC PAIR}
harness::expect two_level_offsets_zero {
    lsort -unique [lmap entry [dict get [result [case nest_ota]] centroids] {
        list [um [dict get $entry dx]] [um [dict get $entry dy]]
    }]
} {{0.000 0.000}}
harness::expect_near two_level_flip_about_axis {
    expr {[centroid_of [case nest_ota] BIAS/MIRROR out1 x] + [centroid_of [case nest_ota] BIASFLIP/MIRROR out1 x]}
} 300.0 0.0005
harness::expect_near two_level_flip_same_y {
    expr {[centroid_of [case nest_ota] BIAS/PAIR ga y] - [centroid_of [case nest_ota] BIASFLIP/PAIR ga y]}
} 0.0 0.0005
harness::expect two_level_script {run_script [case nest_ota]} [list 0 [list \
    "nest_ota: BIAS/MIRROR: centroid branch out1 x=13.585 y=52.830 um offset dx=0.000 dy=0.000 um" \
    "nest_ota: BIAS/MIRROR: centroid branch ref x=13.585 y=52.830 um offset dx=0.000 dy=0.000 um" \
    "nest_ota: BIAS/PAIR: centroid ga x=26.415 y=53.655 um offset dx=0.000 dy=0.000 um" \
    "nest_ota: BIAS/PAIR: centroid gb x=26.415 y=53.655 um offset dx=0.000 dy=0.000 um" \
    "nest_ota: BIASFLIP/MIRROR: centroid branch out1 x=286.415 y=52.830 um offset dx=0.000 dy=0.000 um" \
    "nest_ota: BIASFLIP/MIRROR: centroid branch ref x=286.415 y=52.830 um offset dx=0.000 dy=0.000 um" \
    "nest_ota: BIASFLIP/PAIR: centroid ga x=273.585 y=53.655 um offset dx=0.000 dy=0.000 um" \
    "nest_ota: BIASFLIP/PAIR: centroid gb x=273.585 y=53.655 um offset dx=0.000 dy=0.000 um" \
    "nest_ota: CC: centroid group top1 x=110.025 y=31.640 um offset dx=0.000 dy=0.000 um" \
    "nest_ota: CC: centroid group top2 x=110.025 y=31.640 um offset dx=0.000 dy=0.000 um" \
    "nest_ota: PAIR: centroid ga x=168.585 y=3.655 um offset dx=0.000 dy=0.000 um" \
    "nest_ota: PAIR: centroid gb x=168.585 y=3.655 um offset dx=0.000 dy=0.000 um"]]

# A third level above nest_ota lengthens every path by one name.
harness::expect three_levels {
    set path [scratch_block three_levels [list [list nest_ota OTA {1 0 0 0 1 0} $cases]]]
    set result [result $path]
    list [llength [dict get $result findings]] \
        [lsort -unique [lmap entry [dict get $result centroids] {dict get $entry instance}]]
} {0 {OTA/BIAS/MIRROR OTA/BIAS/PAIR OTA/BIASFLIP/MIRROR OTA/BIASFLIP/PAIR OTA/CC OTA/PAIR}}

# MIRRORED AND OFF CENTRE
# nest_flip_off holds nest_flip_off_mid at (1000, 12000) units of 5 nm as
# BIAS, which holds the row D A B B A A D of extra_a sideways at (12305,
# 4028) as ROW, and the MiM array mim_aabb sideways at (12305, 4028) as CC.
#
# ROW in the top cell's units: x' = 1000 + 12305 - x = 13305 - x and
# y' = 12000 + 4028 + y = 16028 + y. On its own the row has its A gates at
# 161, 425 and 513, its B gates at 249 and 337, and its gate box centre at
# 337, all at y = 42. So
#   ga x' = 13305 - 1099 / 3 = 12938.667, 64.693 um
#   gb x' = 13305 - 293 = 13012, 65.060 um
#   centre x' = 13305 - 337 = 12968, 64.840 um
#   ga dx = (12938.667 - 12968) * 0.005 = -0.147 um, gb dx = +0.220 um
#   y' = 16070, 80.350 um for both
# which are the row's own offsets (+0.147 and -0.220 um) mirrored.
#
# CC: x' = 12305 * 0.005 - x = 61.525 - x and y' = 20.14 + y in um. On its
# own top1 is at (11.5, 14.5) um, top2 at (11.5, 8.5) um, the centre at
# (11.5, 11.5) um. So both x' = 50.025 um, top1 y' = 34.640 um, top2 y' =
# 28.640 um, and the offsets stay dx = 0 and dy = +3 and -3 um.

set flip_off [case nest_flip_off]
harness::expect_near hand_row_ga_x {centroid_of $flip_off BIAS/ROW ga x} [expr {(13305 - 1099 / 3.0) * 0.005}] 0.0005
harness::expect_near hand_row_gb_x {centroid_of $flip_off BIAS/ROW gb x} [expr {(13305 - 293) * 0.005}] 0.0005
harness::expect_near hand_row_ga_y {centroid_of $flip_off BIAS/ROW ga y} [expr {(16028 + 42) * 0.005}] 0.0005
harness::expect_near hand_row_ga_dx {centroid_of $flip_off BIAS/ROW ga dx} [expr {-(1099 / 3.0 - 337) * 0.005}] 0.0005
harness::expect_near hand_row_gb_dx {centroid_of $flip_off BIAS/ROW gb dx} 0.220 0.0005
harness::expect_near hand_row_ga_dy {centroid_of $flip_off BIAS/ROW ga dy} 0.0 0.0005
harness::expect_near hand_cc_top1_x {centroid_of $flip_off CC top1 x} [expr {12305 * 0.005 - 11.5}] 0.0005
harness::expect_near hand_cc_top1_y {centroid_of $flip_off CC top1 y} [expr {4028 * 0.005 + 14.5}] 0.0005
harness::expect_near hand_cc_top2_y {centroid_of $flip_off CC top2 y} [expr {4028 * 0.005 + 8.5}] 0.0005
harness::expect_near hand_cc_top1_dx {centroid_of $flip_off CC top1 dx} 0.0 0.0005
harness::expect_near hand_cc_top1_dy {centroid_of $flip_off CC top1 dy} 3.0 0.0005
harness::expect_near hand_cc_top2_dy {centroid_of $flip_off CC top2 dy} -3.0 0.0005
harness::expect flip_off_findings {placed_findings $flip_off} [list \
    {BIAS/ROW {centroid off (ga dx=-0.147 dy=0.000 um, limit 0.005 um)}} \
    {BIAS/ROW {centroid off (gb dx=0.220 dy=0.000 um, limit 0.005 um)}} \
    {CC {centroid off (group top1 dx=0.000 dy=3.000 um, limit 0.005 um)}} \
    {CC {centroid off (group top2 dx=0.000 dy=-3.000 um, limit 0.005 um)}}]
harness::expect flip_off_script {
    lassign [run_script $flip_off] status lines
    list $status [lrange $lines 0 0] [lsearch -inline $lines "*BIAS/ROW: centroid ga *"]
} [list 1 {{nest_flip_off: BIAS/ROW: centroid off (ga dx=-0.147 dy=0.000 um, limit 0.005 um)}} \
    {nest_flip_off: BIAS/ROW: centroid ga x=64.693 y=80.350 um offset dx=-0.147 dy=0.000 um}]

# The same offset in size as the row on its own, and in the top cell's axes
harness::expect flip_same_size {
    set own [dict get [colmatch::check::check_file [case extra_a]] centroids]
    lmap entry $own {
        set net [dict get $entry net]
        list $net [um [expr {-[dict get $entry dx]}]] [um [centroid_of $flip_off BIAS/ROW $net dx]]
    }
} {{ga -0.147 -0.147} {gb 0.220 0.220}}

# RINGS
# nest_ring_gap, in units of 10 nm, holds nest_ring_gap_mid at (5, 7) um,
# which holds a pair with a metal1 gap sideways and a ring with a gap on
# every layer turned by 90 degrees.

harness::expect ring_gap_nested {placed_findings [case nest_ring_gap] {ring_open dummy_missing}} [list \
    {BIAS/PAIR {ring open (metal1)}} \
    {BIAS/RING {ring open (ptap)}} \
    {BIAS/RING {ring open (locali)}} \
    {BIAS/RING {ring open (metal1)}}]
harness::expect ring_gap_nested_script {
    lassign [run_script [case nest_ring_gap]] status lines
    list $status [lrange $lines 0 1]
} {1 {{nest_ring_gap: BIAS/PAIR: ring open (metal1)} {nest_ring_gap: BIAS/RING: ring open (ptap)}}}
harness::expect_near ring_gap_coarse_top_x {centroid_of [case nest_ring_gap] BIAS/PAIR ga x} 18.585 0.0005

# DUMMIES
# nest_no_dummy_mid holds no_left_dummy, whose left end at (0.365, 0.210) um
# lacks a dummy, sideways about x = 5 um (ROW) and turned by 90 degrees
# at x = 25 um (ROWTURN), where x' = 25 - y and y' = x. The cell's left end
# is the right end in the first, (10 - 0.365, 0.210), and the bottom end in
# the second, (25 - 0.210, 0.365).

harness::expect dummy_nested {placed_findings [case nest_no_dummy] dummy_missing} [list \
    {BIAS/ROW {dummy missing (right end of island at x=9.635 y=0.210 um)}} \
    {BIAS/ROWTURN {dummy missing (bottom end of island at x=24.790 y=0.365 um)}}]
harness::expect dummy_nested_script {
    lassign [run_script [case nest_no_dummy]] status lines
    list $status [lindex $lines 0]
} {1 {nest_no_dummy: BIAS/ROW: dummy missing (right end of island at x=9.635 y=0.210 um)}}

# ORIENTATIONS
# Each of Magic's eight orientations, two levels down, finds what the cell
# finds on its own, with offsets turned into the top cell's axes.

set orientations {{1 0 0 1} {0 1 -1 0} {-1 0 0 -1} {0 -1 1 0} {-1 0 0 1} {1 0 0 -1} {0 1 1 0} {0 -1 -1 0}}
set sides {left {-1 0} right {1 0} bottom {0 -1} top {0 1}}
foreach name {mirror_swap_lower split_missing no_left_dummy res_no_left_dummy res_ring_gap mim_ring_missing pair_metal1_left} {
    set own [result [case $name]]
    set own_kinds [lmap finding [dict get $own findings] {dict get $finding kind}]
    foreach orientation $orientations {
        lassign $orientation a b d e
        set mid [scratch_block ${name}_turned [list [list $name CELL "$a $b 3000 $d $e -2000" $cases]]]
        set path [scratch_block ${name}_top [list [list ${name}_turned MID {1 0 400 0 1 600}]]]
        set nested [result $path]
        set label [join $orientation _]
        harness::expect orient_${name}_$label {
            list [lmap finding [dict get $nested findings] {dict get $finding kind}] \
                [lsort -unique [lmap finding [dict get $nested findings] {dict get $finding instance}]]
        } [list $own_kinds [expr {[llength $own_kinds] ? "MID/CELL" : ""}]]
        harness::expect orient_${name}_${label}_offsets {
            lmap entry [dict get $nested centroids] flat [dict get $own centroids] {
                set dx [dict get $flat dx]
                set dy [dict get $flat dy]
                expr {abs([dict get $entry dx] - ($a * $dx + $b * $dy)) < 1e-9
                      && abs([dict get $entry dy] - ($d * $dx + $e * $dy)) < 1e-9}
            }
        } [lrepeat [llength [dict get $own centroids]] 1]
        harness::expect orient_${name}_${label}_sides {
            lmap finding [dict get $nested findings] flat [dict get $own findings] {
                if {![dict exists $flat side]} {
                    continue
                }
                lassign [dict get $sides [dict get $flat side]] x y
                set turned [list [expr {$a * $x + $b * $y}] [expr {$d * $x + $e * $y}]]
                expr {[dict get $sides [dict get $finding side]] eq $turned}
            }
        } [lmap finding [dict get $own findings] {expr {[dict exists $finding side] ? 1 : [continue]}}]
    }
}

# A break between islands is a line across the row, so a turned row gives
# it in y.
harness::expect orient_break_turned {
    set mid [scratch_block break_turned [list [list split_missing CELL {0 -1 1000 1 0 0} $cases]]]
    lmap finding [dict get [result $mid] findings] {
        expr {[dict get $finding kind] eq "dummy_missing" ? [dict get $finding message] : [continue]}
    }
} {{dummy missing (break at y=2.200 um, top side)}}

# A BLOCK'S OWN PAINT
# The paint of a block inside another is judged as that of a top cell: here
# nfet_ring with a pair placed in it, used in turn by a top cell.

harness::expect own_paint_nested {
    set text [read_text [case nfet_ring]]
    set use "use pair_ok PAIR $cases\ntimestamp 1\ntransform 1 0 4000 0 1 0\nbox 0 0 10 10\n<< labels >>"
    scratch_cell own_paint_mid [string map [list "<< labels >>" $use] $text]
    set path [scratch_block own_paint_top [list {own_paint_mid BIAS {-1 0 0 0 1 0}}]]
    set result [result $path]
    list [llength [dict get $result findings]] \
        [lmap entry [dict get $result centroids] {list [dict get $entry instance] [dict get $entry net] [um [dict get $entry x]]}]
} {0 {{BIAS ga -1.465} {BIAS gb -1.465} {BIAS/PAIR ga -21.415} {BIAS/PAIR gb -21.415}}}

# MISSING AND GARBLED SUBCELLS

harness::expect_error missing_nested {result [case nest_missing]} \
    "*nest_missing_mid.mag: subcell check_cases_nocell (BIAS/GONE) has no file *check_cases_nocell.mag"
harness::expect missing_nested_script {
    lassign [run_script [case nest_missing]] status lines
    list $status [string match "*check_cases_nocell (BIAS/GONE)*" $lines]
} {2 1}
harness::expect missing_nested_stops {
    lassign [run_script [case nest_missing]] status lines
    llength $lines
} 1

harness::expect_error garbled_nested {result [case nest_garbled]} \
    "*nest_garbled_mid.mag:7: malformed transform line (instance BIAS)"
harness::expect garbled_nested_script {
    lassign [run_script [case nest_garbled]] status lines
    list $status [string match "*nest_garbled_mid.mag:7: malformed transform line*" $lines]
} {2 1}

foreach {label transform pattern} {
    word {1 0 x 0 1 0} "*garbled_word_mid.mag:7: malformed transform line (instance BIAS)"
    seven {1 0 0 0 1 0 0} "*garbled_seven_mid.mag:7: malformed transform line (instance BIAS)"
    scaled {2 0 0 0 2 0} "*garbled_scaled_mid.mag:*not a Manhattan rotation (instance BIAS)"
    skewed {1 1 0 0 1 0} "*garbled_skewed_mid.mag:*not a Manhattan rotation (instance BIAS)"
    collapsed {1 0 0 1 0 0} "*garbled_collapsed_mid.mag:*not a Manhattan rotation (instance BIAS)"
} {
    harness::expect_error garbled_nested_$label {
        scratch_block garbled_${label}_mid [list [list pair_ok PAIR $transform $cases]]
        result [scratch_block garbled_${label}_top [list [list garbled_${label}_mid BIAS {1 0 0 0 1 0}]]]
    } $pattern
}
harness::expect_error garbled_nested_no_transform {
    scratch_cell no_transform_mid "magic\ntech sky130A\nmagscale 1 2\nuse pair_ok PAIR $cases\nbox 0 0 1 1\n<< end >>\n"
    result [scratch_block no_transform_top {{no_transform_mid BIAS {1 0 0 0 1 0}}}]
} "*no_transform_mid.mag:*use of pair_ok has no transform line (instance BIAS)"

harness::expect_error holds_itself {
    scratch_block loop_first {{loop_second SECOND {1 0 0 0 1 0}}}
    scratch_block loop_second {{loop_first FIRST {1 0 0 0 1 0}}}
    result [file join $scratch loop_first.mag]
} "*loop_second.mag: subcell loop_first (SECOND/FIRST) holds itself"

# SUBCELL FILES
# Magic names the folder of a subcell on its first use only, and the folder
# it writes can be wrong when the parent is saved apart from its subcells.

harness::expect folder_named {
    llength [dict get [result [scratch_block folder_named [list [list pair_ok PAIR {1 0 0 0 1 0} $cases]]]] centroids]
} 2
harness::expect folder_first_use_only {
    set path [scratch_block folder_first [list \
        [list pair_ok PAIR {1 0 0 0 1 0} $cases] {pair_ok AGAIN {-1 0 0 0 1 0}}]]
    lsort -unique [lmap entry [dict get [result $path] centroids] {dict get $entry instance}]
} {AGAIN PAIR}
harness::expect_error folder_wrong {
    result [scratch_block folder_wrong {{pair_ok PAIR {1 0 0 0 1 0} mag}}]
} "*subcell pair_ok (PAIR) has no file *mag/pair_ok.mag, *pair_ok.mag"
harness::expect folder_search_path {
    set path [scratch_block folder_search {{pair_ok PAIR {1 0 0 0 1 0} mag}}]
    lassign [run_script -path $cases $path] status lines
    list $status [llength $lines]
} {0 2}
harness::expect folder_home {
    set saved $env(HOME)
    set env(HOME) [file dirname $cases]
    set outcome [catch {result [scratch_block folder_home {{pair_ok PAIR {1 0 0 0 1 0} ~/cases}}]}]
    set env(HOME) $saved
    set outcome
} 0
harness::expect script_usage {lindex [run_script -path] 0} 2

file delete -force $scratch
harness::summary
