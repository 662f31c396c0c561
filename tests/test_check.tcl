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

proc findings {path} {
    set result [colmatch::check::check_file $path]
    lmap finding [dict get $result findings] {dict get $finding message}
}

proc messages {name} {
    findings [case $name]
}

# Findings of the given kinds only, for rows that are deliberately off
# centre and are judged for their dummies or rings
proc findings_of {kinds path} {
    set result [colmatch::check::check_file $path]
    lmap finding [dict get $result findings] {
        expr {[dict get $finding kind] in $kinds ? [dict get $finding message] : [continue]}
    }
}

proc placement {name} {
    findings_of {ring_open dummy_missing} [case $name]
}

proc centroid {name net key} {
    foreach entry [dict get [colmatch::check::check_file [case $name]] centroids] {
        if {[dict get $entry net] eq $net} {
            return [dict get $entry $key]
        }
    }
    error "no centroid for $net in $name"
}

proc branch {name drain key} {
    foreach entry [dict get [colmatch::check::check_file [case $name]] centroids] {
        if {[dict get $entry grouping] eq "branch" && [dict get $entry drain] eq $drain} {
            return [dict get $entry $key]
        }
    }
    error "no branch $drain in $name"
}

proc centroid_nets {name} {
    lmap entry [dict get [colmatch::check::check_file [case $name]] centroids] {dict get $entry net}
}

proc temporary_case {text} {
    set channel [file tempfile path colmatch_check.mag]
    puts -nonewline $channel $text
    close $channel
    lappend ::temporary $path
    return $path
}

proc case_text {name} {
    set channel [open [case $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Drop whole paint sections from a case, for cases derived on the fly.
proc without_sections {text sections} {
    set kept {}
    set skipping 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set skipping [expr {$name in $sections}]
        }
        if {!$skipping} {
            lappend kept $line
        }
    }
    join $kept \n
}

set temporary {}
set gate_dx [expr {(1099 / 3.0 - 337) * 0.005}]

# TECH AND PARSER

harness::expect tech_first_name {dict get [colmatch::check::load_tech] nmos} nmos
harness::expect tech_alias {dict get [colmatch::check::load_tech] nfet} nmos
harness::expect tech_comment_type {dict get [colmatch::check::load_tech] comment} comment

harness::expect parse_unit {dict get [colmatch::check::parse_mag [case nfet_ring]] unit} 0.005
harness::expect parse_rect_count {llength [dict get [colmatch::check::parse_mag [case nfet_ring]] rects]} 76
harness::expect parse_labels {
    lmap label [dict get [colmatch::check::parse_mag [case nfet_ring]] labels] {lindex $label 5}
} {ga gb vss}

harness::expect_error missing_file_api {colmatch::check::check_file [case no_such_cell]} "*no_such_cell.mag: no such file"
harness::expect_error garbled_rect_api {colmatch::check::check_file [case garbled_rect]} "*garbled_rect.mag:40: malformed rect line"
harness::expect_error garbled_type_api {colmatch::check::check_file [case garbled_type]} "*garbled_type.mag:87: unknown layer type 'metl1'"

set clean [case_text nfet_ring]
harness::expect_error garbled_no_magic {
    colmatch::check::parse_mag [temporary_case "tech sky130A\n[string range $clean 6 end]"]
} "*:1: file does not start with 'magic'"
harness::expect_error garbled_no_end {
    colmatch::check::parse_mag [temporary_case [string map {"<< end >>" ""} $clean]]
} "*missing '<< end >>'"
harness::expect_error garbled_rect_word {
    colmatch::check::parse_mag [temporary_case [string map {"rect 58 0 88 84" "rect 58 0 88 x"} $clean]]
} "*:8: malformed rect line"
harness::expect_error garbled_empty {colmatch::check::parse_mag [temporary_case ""]} "*:1: file is empty"
harness::expect_error garbled_inverted_rect {
    colmatch::check::parse_mag [temporary_case [string map {"rect 58 0 88 84" "rect 88 0 58 84"} $clean]]
} "*:8: rect has no area"
harness::expect_error non_manhattan_unsupported {
    colmatch::check::parse_mag [temporary_case [string map {"rect 58 0 88 84" "tri 58 0 88 84 nw"} $clean]]
} "*:8: non-Manhattan tiles are not supported"
harness::expect_error garbled_flabel {
    colmatch::check::parse_mag [temporary_case [string map {"FreeSans 80 0 0 0 ga" "FreeSans 80 ga"} $clean]]
} "*malformed flabel line"
harness::expect_error garbled_label_layer {
    colmatch::check::parse_mag [temporary_case [string map {"flabel poly 283 160" "flabel polly 283 160"} $clean]]
} "*unknown label layer 'polly'"
harness::expect parse_use {
    set layout [colmatch::check::parse_mag [temporary_case [string map {"<< labels >>" "use other other_0 ../cells\ntimestamp 1\ntransform 0 -1 10 1 0 20\nbox 0 0 10 10\n<< labels >>"} $clean]]]
    dict filter [lindex [dict get $layout uses] 0] key cell id path transform
} {cell other id other_0 path ../cells transform {0 -1 10 1 0 20}}
harness::expect_error use_without_transform {
    colmatch::check::parse_mag [temporary_case [string map {"<< labels >>" "use other other_0\ntimestamp 1\nbox 0 0 10 10\n<< labels >>"} $clean]]
} "*use of other has no transform line"
harness::expect_error use_skewed_transform {
    colmatch::check::parse_mag [temporary_case [string map {"<< labels >>" "use other other_0\ntransform 1 1 0 0 1 0\n<< labels >>"} $clean]]
} "*not a Manhattan rotation"
harness::expect_error use_garbled_transform {
    colmatch::check::parse_mag [temporary_case [string map {"<< labels >>" "use other other_0\ntransform 1 0 0 0 1\n<< labels >>"} $clean]]
} "*malformed transform line"
harness::expect parse_properties {
    dict get [colmatch::check::parse_mag [case nfet_ring]] properties colmatch_groups
} {ga 2 gb 2}
harness::expect tech_valid_comment_layer {
    findings [temporary_case [string map {"<< labels >>" "<< comment >>\nrect 0 0 50 50\n<< labels >>"} $clean]]
} {}

# GEOMETRY PRIMITIVES

harness::expect touch_edge {colmatch::check::touching {a 0 0 10 10} {b 10 2 20 8}} 1
harness::expect touch_corner {colmatch::check::touching {a 0 0 10 10} {b 10 10 20 20}} 0
harness::expect touch_overlap {colmatch::check::touching {a 0 0 10 10} {b 5 5 20 20}} 1
harness::expect touch_apart {colmatch::check::touching {a 0 0 10 10} {b 11 0 20 10}} 0

set square {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 90}}
harness::expect enclosed_square {colmatch::check::enclosed $square {{40 40 60 60}}} 1
harness::expect enclosed_gap {
    colmatch::check::enclosed {{0 0 100 10} {0 90 100 100} {0 10 10 90} {90 10 100 45} {90 55 100 90}} {{40 40 60 60}}
} 0
harness::expect enclosed_outside {colmatch::check::enclosed $square {{140 40 160 60}}} 0
# Tiles that meet at a corner point are not connected in Magic.
harness::expect enclosed_corner_join {
    colmatch::check::enclosed {{0 0 50 10} {50 10 100 20} {0 10 10 100} {90 20 100 100} {0 100 100 110}} {{40 40 60 60}}
} 0
harness::expect enclosed_edge_join {
    colmatch::check::enclosed {{0 0 50 10} {40 10 100 20} {0 10 10 100} {90 20 100 100} {0 100 100 110}} {{40 40 60 60}}
} 1
harness::expect enclosed_nothing {colmatch::check::enclosed {} {{0 0 1 1}}} 0

# GUARD RINGS

harness::expect ring_closed {messages nfet_ring} {}
harness::expect ring_gap_all_layers {messages ring_gap} {{ring open (ptap)} {ring open (locali)} {ring open (metal1)}}
harness::expect ring_gap_metal1_only {messages ring_gap_metal1} {{ring open (metal1)}}
harness::expect ring_none {
    findings_of {ring_open dummy_missing} [temporary_case [without_sections $clean {psubdiff psubdiffcont}]]
} {{ring open (no ring)}}
harness::expect ring_ntap_pfet {messages pfet_ntap} {}
harness::expect pfet_polarity {
    lsort -unique [lmap device [dict get [colmatch::check::check_file [case pfet_ntap]] transistors] {dict get $device polarity}]
} p

# DUMMIES

harness::expect dummies_counted {
    set devices [dict get [colmatch::check::check_file [case nfet_ring]] transistors]
    tcl::mathop::+ {*}[lmap device $devices {dict get $device dummy}]
} 2
harness::expect pfet_dummies_on_source {
    set devices [dict get [colmatch::check::check_file [case pfet_ntap]] transistors]
    lmap device $devices {expr {[dict get $device dummy] ? [dict get $device gate] : "-"}}
} {s - - - - s}
harness::expect row_with_dummies {placement row_dummies} {}
harness::expect row_no_left_dummy {placement no_left_dummy} {{dummy missing (left end of island at x=0.365 y=0.210 um)}}
harness::expect row_no_right_dummy {placement no_right_dummy} {{dummy missing (right end of island at x=2.125 y=0.210 um)}}
harness::expect split_islands {dict get [colmatch::check::check_file [case split_ok]] islands} 2
harness::expect split_with_dummies {placement split_ok} {}
harness::expect split_missing_at_break {placement split_missing} {{dummy missing (break at x=2.200 um, right side)}}
harness::expect split_unlabelled_gate_name {centroid_nets split_missing} {ga gate@2.715,0.210 gb}

# CENTROIDS

harness::expect centroid_nets_ring {centroid_nets nfet_ring} {ga gb}
harness::expect_near centroid_ring_ga_x {centroid nfet_ring ga x} 1.465 0.0005
harness::expect_near centroid_ring_ga_dx {centroid nfet_ring ga dx} 0.0 0.0005
harness::expect_near centroid_ring_gb_dx {centroid nfet_ring gb dx} 0.0 0.0005
harness::expect_near centroid_interdigitated_ga {centroid row_dummies ga dx} -0.22 0.0005
harness::expect_near centroid_interdigitated_gb {centroid row_dummies gb dx} 0.22 0.0005

# ABBA over BAAB: each group has two fingers per row, so both land on the
# centre of the transistor box, x = 293 and y = -83 units.
harness::expect_near centroid_abba_ga_x {centroid abba_baab ga x} 1.465 0.0005
harness::expect_near centroid_abba_ga_y {centroid abba_baab ga y} -0.415 0.0005
harness::expect_near centroid_abba_gb_y {centroid abba_baab gb y} -0.415 0.0005
harness::expect_near centroid_abba_ga_dx {centroid abba_baab ga dx} 0.0 0.0005
harness::expect_near centroid_abba_ga_dy {centroid abba_baab ga dy} 0.0 0.0005
harness::expect_near centroid_abba_gb_dx {centroid abba_baab gb dx} 0.0 0.0005
harness::expect_near centroid_abba_gb_dy {centroid abba_baab gb dy} 0.0 0.0005

# D A B B A A D: A gates at 161, 425 and 513 units, B at 249 and 337, box
# centre at 337; extra_b is its mirror with the labels swapped.
harness::expect_near centroid_a_heavier_ga {centroid extra_a ga dx} $gate_dx 0.0005
harness::expect_near centroid_a_heavier_gb {centroid extra_a gb dx} -0.22 0.0005
harness::expect_near centroid_b_heavier_gb {centroid extra_b gb dx} [expr {-$gate_dx}] 0.0005
harness::expect_near centroid_b_heavier_ga {centroid extra_b ga dx} 0.22 0.0005
harness::expect_near centroid_orders_mirror {
    expr {[centroid extra_a ga dx] + [centroid extra_b gb dx]}
} 0.0 0.0005
harness::expect_true centroid_groups_differ {
    expr {abs([centroid extra_a ga dx] - [centroid extra_a gb dx]) > 0.3}
}

# MIRROR BRANCHES

# D R R O O O O D in one row, fingers at 88 unit pitch, device box centre at
# x = 381 units: ref fingers at 161 and 249, out fingers at 337, 425, 513
# and 601. mirror_2x1 is its mirror image with the roles swapped,
# D R R R R O O D, so there ref is the heavier branch.
harness::expect branch_nets {centroid_nets mirror_1x2} {out ref}
harness::expect branch_keys {
    lmap entry [dict get [colmatch::check::check_file [case mirror_1x2]] centroids] {
        dict filter $entry key grouping gate drain fingers
    }
} {{grouping branch gate ref drain out fingers 4} {grouping branch gate ref drain ref fingers 2}}
harness::expect_near branch_out_x {branch mirror_1x2 out x} 2.345 0.001
harness::expect_near branch_out_dx {branch mirror_1x2 out dx} 0.44 0.001
harness::expect_near branch_ref_x {branch mirror_1x2 ref x} 1.025 0.001
harness::expect_near branch_ref_dx {branch mirror_1x2 ref dx} -0.88 0.001
harness::expect_near branch_ref_dy {branch mirror_1x2 ref dy} 0.0 0.001
harness::expect_near branch_heavy_ref_dx {branch mirror_2x1 ref dx} -0.44 0.001
harness::expect_near branch_light_out_dx {branch mirror_2x1 out dx} 0.88 0.001
harness::expect_near branch_light_out_x {branch mirror_2x1 out x} 2.785 0.001
harness::expect_true branch_heavier_out_nearer {
    expr {abs([branch mirror_1x2 out dx]) < abs([branch mirror_1x2 ref dx])}
}
harness::expect_true branch_heavier_ref_nearer {
    expr {abs([branch mirror_2x1 ref dx]) < abs([branch mirror_2x1 out dx])}
}
harness::expect_near branch_orders_mirror {
    expr {[branch mirror_1x2 out dx] + [branch mirror_2x1 ref dx]}
} 0.0 0.001
harness::expect branch_row_dummies {placement mirror_1x2} {}
harness::expect branch_no_left_dummy {placement mirror_no_left_dummy} {{dummy missing (left end of island at x=0.805 y=0.600 um)}}
harness::expect branch_no_right_dummy {placement mirror_no_right_dummy} {{dummy missing (right end of island at x=3.005 y=0.600 um)}}

# An unlabelled drain still splits the group from a labelled one; drains
# sharing a label text join.
set mirror [case_text mirror_1x2]
harness::expect branch_unlabelled_drain {
    regsub {flabel metal1 [^\n]* out\nport [^\n]*\n} $mirror {} text
    regsub {string colmatch_groups [^\n]*\n} $text {} text
    set path [temporary_case $text]
    lmap entry [dict get [colmatch::check::check_file $path] centroids] {dict get $entry net}
} {drain@1.685,0.600 ref}
harness::expect branch_same_text_joins {
    set path [temporary_case [string map {" 0 FreeSans 80 0 0 0 out" " 0 FreeSans 80 0 0 0 ref"} $mirror]]
    lmap entry [dict get [colmatch::check::check_file $path] centroids] {dict filter $entry key net grouping drain}
} {{net ref grouping gate drain {}}}
harness::expect gate_group_keys {
    lmap entry [dict get [colmatch::check::check_file [case nfet_ring]] centroids] {dict filter $entry key grouping drain}
} {{grouping gate drain {}} {grouping gate drain {}}}

# Fingers alternating between d and s touch both equally: the source goes to
# the first name and the group keeps one drain.
harness::expect branch_tie_first_name {
    colmatch::check::branches [dict create \
        devices {{terminals {n1 n2}} {terminals {n2 n3}} {terminals {n3 n4}}} \
        net_names {n1 d n2 s n3 d n4 s}] {0 1 2}
} {s {0 1 2}}

# MIM ARRAYS

# 5 um plates at a 6 um pitch in a four by four grid whose outer places are
# dummies; plate centres at 2.5 + 6 i um, all units' box centre at 11.5 um.
# In mim_abba each group has one unit in each inner row and column, so both
# centroids sit on the centre. mim_aabb holds top1 in the upper inner row at
# y = 14.5 um and top2 in the lower one at y = 8.5 um; mim_bbaa swaps them.
harness::expect mim_units_counted {
    set units [dict get [colmatch::check::check_file [case mim_abba]] capacitors]
    list [llength $units] [tcl::mathop::+ {*}[lmap unit $units {dict get $unit dummy}]]
} {16 12}
harness::expect mim_dummies_on_bottom {
    set units [dict get [colmatch::check::check_file [case mim_abba]] capacitors]
    lsort -unique [lmap unit $units {expr {[dict get $unit dummy] ? "[dict get $unit top]/[dict get $unit bottom]" : "-"}}]
} {- bot/bot}
harness::expect mim_ring_complete {messages mim_abba} {}
harness::expect mim_group_nets {centroid_nets mim_abba} {top1 top2}
harness::expect mim_group_units {
    lmap entry [dict get [colmatch::check::check_file [case mim_abba]] centroids] {dict filter $entry key grouping units}
} {{grouping group units 2} {grouping group units 2}}
harness::expect_near mim_abba_top1_x {centroid mim_abba top1 x} 11.5 0.0005
harness::expect_near mim_abba_top1_y {centroid mim_abba top1 y} 11.5 0.0005
harness::expect_near mim_abba_top1_dx {centroid mim_abba top1 dx} 0.0 0.0005
harness::expect_near mim_abba_top1_dy {centroid mim_abba top1 dy} 0.0 0.0005
harness::expect_near mim_abba_top2_dx {centroid mim_abba top2 dx} 0.0 0.0005
harness::expect_near mim_abba_top2_dy {centroid mim_abba top2 dy} 0.0 0.0005
harness::expect_near mim_abba_top1_area {centroid mim_abba top1 area} 50.0 0.0005
harness::expect_near mim_aabb_top1_y {centroid mim_aabb top1 y} 14.5 0.0005
harness::expect_near mim_aabb_top1_dx {centroid mim_aabb top1 dx} 0.0 0.0005
harness::expect_near mim_aabb_top1_dy {centroid mim_aabb top1 dy} 3.0 0.0005
harness::expect_near mim_aabb_top2_y {centroid mim_aabb top2 y} 8.5 0.0005
harness::expect_near mim_aabb_top2_dy {centroid mim_aabb top2 dy} -3.0 0.0005
harness::expect_near mim_bbaa_top1_dy {centroid mim_bbaa top1 dy} -3.0 0.0005
harness::expect_near mim_bbaa_top2_dy {centroid mim_bbaa top2 dy} 3.0 0.0005
harness::expect_near mim_bbaa_top2_dx {centroid mim_bbaa top2 dx} 0.0 0.0005
harness::expect_near mim_orders_mirror {
    expr {[centroid mim_aabb top1 dy] + [centroid mim_bbaa top1 dy]}
} 0.0 0.0005
harness::expect_near mim_orders_swap {
    expr {[centroid mim_aabb top1 dy] - [centroid mim_bbaa top2 dy]}
} 0.0 0.0005
harness::expect mim_uneven_ring_complete {list [placement mim_aabb] [placement mim_bbaa]} {{} {}}

# The right-hand dummy of the lower inner row, at x = 20.5 um and y = 8.5 um,
# is left out; its place still counts from the units above and below it.
harness::expect mim_ring_missing_dummy {messages mim_ring_missing} {{dummy missing (MiM ring at x=20.500 y=8.500 um, no unit)}}
harness::expect_near mim_ring_missing_centre_kept {centroid mim_ring_missing top1 dx} 0.0 0.0005

# Without its via3 the metal4 ring of dummy pads floats: all twelve ring
# units leave the bottom plate and form one unlabelled group.
set mim_text [case_text mim_abba]
harness::expect mim_ring_floating {
    set found [findings_of dummy_missing [temporary_case [without_sections $mim_text via3]]]
    list [llength $found] [lsort -unique [lmap message $found {regsub {at x=\S+ y=\S+ um} $message {at}}]]
} {12 {{dummy missing (MiM ring at, top plate on top@2.500,2.500)}}}
harness::expect mim_ring_floating_group {
    set result [colmatch::check::check_file [temporary_case [without_sections $mim_text via3]]]
    list [lmap entry [dict get $result centroids] {dict get $entry net}] \
        [tcl::mathop::+ {*}[lmap unit [dict get $result capacitors] {dict get $unit dummy}]]
} {{top1 top2 top@2.500,2.500} 0}
harness::expect_error mim_garbled_rect_api {
    colmatch::check::parse_mag [temporary_case [string map {"\nrect 0 0 1000 16\n" "\nrect 0 0 1000\n"} $mim_text]]
} "*:56: malformed rect line"
harness::expect mim_garbled_type {
    lassign [run_script [temporary_case [string map {"<< mimcapcontact >>" "<< mimcapcontac >>"} $mim_text]]] status lines
    list $status [string match "*unknown layer type 'mimcapcontac'*" $lines]
} {2 1}

# RESISTOR ARRAYS

# D R R D: 0.69 um segments at a 1.04 um pitch in a p-tap ring, the dummies'
# heads tied to the ring on metal1.
harness::expect res_row_clean {messages res_row} {}
harness::expect res_row_dummies {
    lmap resistor [dict get [colmatch::check::check_file [case res_row]] resistors] {dict get $resistor dummy}
} {1 0 0 1}
harness::expect res_row_terminals {
    lmap resistor [dict get [colmatch::check::check_file [case res_row]] resistors] {dict get $resistor terminals}
} {sub {a {}} {{} b} sub}
harness::expect res_no_left_dummy {messages res_no_left_dummy} {{dummy missing (resistor left side)}}
harness::expect res_no_right_dummy {messages res_no_right_dummy} {{dummy missing (resistor right side)}}
harness::expect res_ring_gap {messages res_ring_gap} {{ring open (ptap)} {ring open (locali)} {ring open (metal1)}}
harness::expect res_ring_none {
    findings [temporary_case [without_sections [case_text res_row] {psubdiff psubdiffcont}]]
} {{ring open (no ring)}}
harness::expect res_rings_judged {dict get [colmatch::check::check_file [case res_row]] rings} 1

# MATCHING LIMITS

proc entry {net dx dy {count 2}} {
    dict create net $net grouping gate dx $dx dy $dy count $count
}
proc off {entries} {
    lmap finding [colmatch::check::centroid_findings $entries] {dict get $finding net}
}
harness::expect centroid_on_limit {off [list [entry ga 0.005 -0.005] [entry gb -0.005 0.005]]} {}
harness::expect centroid_inside_limit {off [list [entry ga 0.0049 0.0]]} {}
harness::expect centroid_past_limit_x {off [list [entry ga 0.0051 0.0] [entry gb -0.0051 0.0]]} {ga gb}
harness::expect centroid_past_limit_y {off [list [entry ga 0.0 -0.0051] [entry gb 0.0 0.0051]]} {ga gb}
harness::expect centroid_past_limit_one {off [list [entry ga 0.0 0.0] [entry gb 0.0 0.0051]]} {gb}
harness::expect centroid_message {
    dict get [lindex [colmatch::check::centroid_findings [list [dict replace [entry out 0.43 -0.002] grouping branch]]] 0] message
} {centroid off (branch out dx=0.430 dy=-0.002 um, limit 0.005 um)}

proc counted {stated entries} {
    lmap finding [colmatch::check::count_findings $entries $stated] {dict get $finding message}
}
harness::expect count_equal {counted {ga 4 gb 4} [list [entry ga 0 0 4] [entry gb 0 0 4]]} {}
harness::expect count_five_three {counted {ga 4 gb 4} [list [entry ga 0 0 5] [entry gb 0 0 3]]} \
    {{unit count off (stated ga 4 gb 4, drawn ga 5 gb 3)}}
harness::expect count_three_five {counted {ga 4 gb 4} [list [entry ga 0 0 3] [entry gb 0 0 5]]} \
    {{unit count off (stated ga 4 gb 4, drawn ga 3 gb 5)}}
harness::expect count_ratio_order {counted {out1 4 ref 8} [list [entry out1 0 0 8] [entry ref 0 0 4]]} \
    {{unit count off (stated out1 4 ref 8, drawn out1 8 ref 4)}}
harness::expect count_group_missing {counted {ga 4 gb 4} [list [entry ga 0 0 4]]} \
    {{unit count off (stated ga 4 gb 4, drawn ga 4)}}
harness::expect count_group_extra {counted {ga 4} [list [entry ga 0 0 4] [entry gb 0 0 4]]} \
    {{unit count off (stated ga 4, drawn ga 4 gb 4)}}
harness::expect count_unstated {counted {} [list [entry ga 0 0 4]]} \
    {{unit count not stated (no colmatch_groups property)}}
harness::expect count_nothing_drawn {counted {} {}} {}

harness::expect stated_read {colmatch::check::stated_groups {colmatch_groups {e1 1 e8 8}}} {e1 1 e8 8}
harness::expect stated_absent {colmatch::check::stated_groups {FIXED_BBOX {0 0 1 1}}} {}
foreach {name text} {odd {ga 4 gb} word {ga four} zero {ga 0} twice {ga 4 ga 4} brace "ga \{4" empty {}} {
    harness::expect_error stated_garbled_$name {
        colmatch::check::stated_groups [list colmatch_groups $text]
    } "*is not a list of group names and counts"
}
harness::expect stated_garbled_exit {
    lassign [run_script [temporary_case [string map {"colmatch_groups ga 2 gb 2" "colmatch_groups ga 2 gb"} $clean]]] status lines
    list $status [string match "*colmatch_groups*not a list*" $lines]
} {2 1}

# BUILT CELLS
# Copies of built cells with shapes cut, moved or added by
# tests/cases/check_cases.tcl; boxes of the pnp array in units of 10 nm.

harness::expect pnp_clean {messages pnp_ok} {}
harness::expect pnp_emitters {
    set result [colmatch::check::check_file [case pnp_ok]]
    set bipolars [dict get $result bipolars]
    list [llength $bipolars] [tcl::mathop::+ {*}[lmap unit $bipolars {dict get $unit dummy}]] \
        [lmap entry [dict get $result centroids] {dict filter $entry key net grouping count}]
} {25 16 {{net e1 grouping emitter count 1} {net e8 grouping emitter count 8}}}
harness::expect_near pnp_e1_x {centroid pnp_ok e1 x} 6.55 0.0005
harness::expect_near pnp_e8_dy {centroid pnp_ok e8 dy} 0.0 0.0005
harness::expect pnp_rings_judged {dict get [colmatch::check::check_file [case pnp_ok]] rings} 2
harness::expect pnp_collector_cut {messages pnp_collector_cut} \
    {{ring open (ptap)} {ring open (locali over ptap)} {ring open (metal1 over ptap)}}
harness::expect pnp_collector_tap_cut {messages pnp_collector_tap_cut} {{ring open (ptap)}}
harness::expect pnp_collector_li_only {messages pnp_collector_li_only} \
    {{ring open (ptap)} {ring open (locali over ptap)} {ring open (metal1 over ptap)}}
harness::expect pnp_base_cut {messages pnp_base_cut} {{ring open (ntap)} {ring open (metal1 over ntap)}}
harness::expect pnp_no_dummy {lindex [messages pnp_no_dummy] 0} \
    {dummy missing (pnp ring at x=2.050 y=6.550 um, emitter on emitter@2.050,6.550)}
harness::expect pnp_no_ring {
    findings_of ring_open [temporary_case [without_sections [case_text pnp_ok] {psubdiff psubdiffcont}]]
} {{ring open (no ring)}}

harness::expect pair_clean {messages pair_ok} {}
harness::expect pair_corner {messages pair_corner} {{ring open (ptap)}}
harness::expect pair_metal1_bottom {messages pair_metal1_bottom} {{ring open (metal1)}}
harness::expect pair_metal1_left {messages pair_metal1_left} {{ring open (metal1)}}
harness::expect pair_5_3 {messages pair_5_3} [list \
    {centroid off (ga dx=0.129 dy=-0.370 um, limit 0.005 um)} \
    {centroid off (gb dx=-0.215 dy=0.617 um, limit 0.005 um)} \
    {unit count off (stated ga 4 gb 4, drawn ga 5 gb 3)}]
harness::expect pair_3_5 {messages pair_3_5} [list \
    {centroid off (ga dx=0.072 dy=0.617 um, limit 0.005 um)} \
    {centroid off (gb dx=-0.043 dy=-0.370 um, limit 0.005 um)} \
    {unit count off (stated ga 4 gb 4, drawn ga 3 gb 5)}]

# The lower row's two units sit 0.86 um apart, so swapping their drains puts
# each branch half of that off the centre.
harness::expect mirror_clean {messages mirror_ok} {}
harness::expect mirror_swap_lower {messages mirror_swap_lower} [list \
    {centroid off (branch out1 dx=-0.430 dy=0.000 um, limit 0.005 um)} \
    {centroid off (branch ref dx=0.430 dy=0.000 um, limit 0.005 um)}]
harness::expect_near mirror_swap_spacing {
    expr {[branch mirror_swap_lower ref x] - [branch mirror_swap_lower out1 x]}
} 0.86 0.0005

# BLOCKS
# block_ok holds pair_ok as drawn, pnp_ok turned by 90 degrees at x = 35 um
# and mirror_ok turned by 180 degrees about (30, 7.5) um.

harness::expect compose_turns {colmatch::check::compose {0 -1 0 1 0 0} {0 -1 0 1 0 0}} {-1 0 0 0 -1 0}
harness::expect compose_moves {colmatch::check::compose {0 -1 100 1 0 0} {1 0 10 0 1 20}} {0 -1 80 1 0 10}
harness::expect move_turned_box {colmatch::check::move_box {0 -1 100 1 0 0} 10 20 30 60} {40 10 80 30}

proc instance_centroids {name} {
    lmap entry [dict get [colmatch::check::check_file [case $name]] centroids] {
        list [dict get $entry instance] [dict get $entry net] [um [dict get $entry x]] [um [dict get $entry y]]
    }
}
proc um {value} {colmatch::check::um $value}
harness::expect block_clean {messages block_ok} {}
harness::expect block_instances {instance_centroids block_ok} [list \
    {PAIR ga 1.415 3.655} {PAIR gb 1.415 3.655} \
    {PNP e1 28.450 6.550} {PNP e8 28.450 6.550} \
    {MIRROR out1 58.585 12.170} {MIRROR ref 58.585 12.170}]
harness::expect block_turned {
    lmap finding [dict get [colmatch::check::check_file [case block_turned]] findings] {
        list [dict get $finding instance] [dict get $finding message]
    }
} {{MIRROR {centroid off (branch out1 dx=0.000 dy=-0.430 um, limit 0.005 um)}} {MIRROR {centroid off (branch ref dx=0.000 dy=0.430 um, limit 0.005 um)}}}
harness::expect block_nested {
    lmap finding [dict get [colmatch::check::check_file [case block_nested]] findings] {
        list [dict get $finding instance] [dict get $finding message]
    }
} {{LOWER {ring open (metal1)}}}
harness::expect block_nested_names {lsort -unique [lmap entry [instance_centroids block_nested] {lindex $entry 0}]} \
    {INNER/MIRROR INNER/PAIR INNER/PNP LOWER}
harness::expect block_patched {messages block_patched} {}
harness::expect_error block_missing {colmatch::check::check_file [case block_missing]} \
    "*subcell check_cases_nocell (GONE) has no file*"
harness::expect_error block_no_transform {colmatch::check::check_file [case block_no_transform]} \
    "*use of pair_ok has no transform line"
harness::expect_error block_array {colmatch::check::check_file [case block_array]} \
    "*arrayed subcells are not supported"
harness::expect script_block_lines {lrange [lindex [run_script [case block_nested]] 1] 0 1} [list \
    {block_nested: LOWER: ring open (metal1)} \
    {block_nested: INNER/PAIR: centroid ga x=1.415 y=3.655 um offset dx=0.000 dy=0.000 um}]
harness::expect script_block_missing {
    lassign [run_script [case block_missing]] status lines
    list $status [string match "*check_cases_nocell*" $lines]
} {2 1}

# COMMAND LINE

harness::expect script_clean {run_script [case nfet_ring]} [list 0 [list \
    "nfet_ring: centroid ga x=1.465 y=0.210 um offset dx=0.000 dy=0.000 um" \
    "nfet_ring: centroid gb x=1.465 y=0.210 um offset dx=0.000 dy=0.000 um"]]
harness::expect script_abba_lines {lindex [run_script [case abba_baab]] 1} [list \
    "abba_baab: centroid ga x=1.465 y=-0.415 um offset dx=0.000 dy=0.000 um" \
    "abba_baab: centroid gb x=1.465 y=-0.415 um offset dx=0.000 dy=0.000 um"]
harness::expect script_a_heavier {lindex [run_script [case extra_a]] 1} [list \
    "extra_a: centroid off (ga dx=0.147 dy=0.000 um, limit 0.005 um)" \
    "extra_a: centroid off (gb dx=-0.220 dy=0.000 um, limit 0.005 um)" \
    "extra_a: centroid ga x=1.832 y=0.210 um offset dx=0.147 dy=0.000 um" \
    "extra_a: centroid gb x=1.465 y=0.210 um offset dx=-0.220 dy=0.000 um"]
harness::expect script_b_heavier {lindex [run_script [case extra_b]] 1} [list \
    "extra_b: centroid off (ga dx=0.220 dy=0.000 um, limit 0.005 um)" \
    "extra_b: centroid off (gb dx=-0.147 dy=0.000 um, limit 0.005 um)" \
    "extra_b: centroid ga x=1.905 y=0.210 um offset dx=0.220 dy=0.000 um" \
    "extra_b: centroid gb x=1.538 y=0.210 um offset dx=-0.147 dy=0.000 um"]
harness::expect script_branches {run_script [case mirror_1x2]} [list 1 [list \
    "mirror_1x2: centroid off (branch out dx=0.440 dy=0.000 um, limit 0.005 um)" \
    "mirror_1x2: centroid off (branch ref dx=-0.880 dy=0.000 um, limit 0.005 um)" \
    "mirror_1x2: centroid branch out x=2.345 y=0.600 um offset dx=0.440 dy=0.000 um" \
    "mirror_1x2: centroid branch ref x=1.025 y=0.600 um offset dx=-0.880 dy=0.000 um"]]
harness::expect script_branch_no_left_dummy {lindex [run_script [case mirror_no_left_dummy]] 0} 1
harness::expect script_branch_no_right_dummy {lindex [run_script [case mirror_no_right_dummy]] 0} 1
harness::expect script_ring_gap {lindex [run_script [case ring_gap]] 0} 1
harness::expect script_ring_gap_metal1 {lrange [lindex [run_script [case ring_gap_metal1]] 1] 0 0} {{ring_gap_metal1: ring open (metal1)}}
harness::expect script_no_left_dummy {lindex [run_script [case no_left_dummy]] 0} 1
harness::expect script_no_right_dummy {lindex [run_script [case no_right_dummy]] 0} 1
harness::expect script_split_ok {lindex [run_script [case split_ok]] 0} 1
harness::expect script_abba {lindex [run_script [case abba_baab]] 0} 0
harness::expect script_split_missing {lindex [run_script [case split_missing]] 0} 1
harness::expect script_pfet {lindex [run_script [case pfet_ntap]] 0} 0
harness::expect script_missing_file {
    lassign [run_script [case no_such_cell]] status lines
    list $status [string match "*no_such_cell.mag*" $lines]
} {2 1}
harness::expect script_garbled_rect {
    lassign [run_script [case garbled_rect]] status lines
    list $status [string match "*garbled_rect.mag:40:*" $lines]
} {2 1}
harness::expect script_garbled_type {lindex [run_script [case garbled_type]] 0} 2
harness::expect script_worst_findings {lindex [run_script [case nfet_ring] [case no_left_dummy] [case split_ok]] 0} 1
harness::expect script_worst_error {lindex [run_script [case garbled_type] [case nfet_ring] [case no_left_dummy]] 0} 2
harness::expect script_reports_each {
    lmap line [lindex [run_script [case nfet_ring] [case no_such_cell] [case row_dummies]] 1] {
        lindex [split $line :] 0
    }
} {nfet_ring nfet_ring check_layout row_dummies row_dummies row_dummies row_dummies}
harness::expect script_mim_lines {run_script [case mim_aabb]} [list 1 [list \
    "mim_aabb: centroid off (group top1 dx=0.000 dy=3.000 um, limit 0.005 um)" \
    "mim_aabb: centroid off (group top2 dx=0.000 dy=-3.000 um, limit 0.005 um)" \
    "mim_aabb: centroid group top1 x=11.500 y=14.500 um offset dx=0.000 dy=3.000 um" \
    "mim_aabb: centroid group top2 x=11.500 y=8.500 um offset dx=0.000 dy=-3.000 um"]]
harness::expect script_mim_mirror_lines {lindex [run_script [case mim_bbaa]] 1} [list \
    "mim_bbaa: centroid off (group top1 dx=0.000 dy=-3.000 um, limit 0.005 um)" \
    "mim_bbaa: centroid off (group top2 dx=0.000 dy=3.000 um, limit 0.005 um)" \
    "mim_bbaa: centroid group top1 x=11.500 y=8.500 um offset dx=0.000 dy=-3.000 um" \
    "mim_bbaa: centroid group top2 x=11.500 y=14.500 um offset dx=0.000 dy=3.000 um"]
harness::expect script_mim_ring_missing {lindex [run_script [case mim_ring_missing]] 0} 1
harness::expect script_mim_garbled {
    lassign [run_script [temporary_case [string map {"\nrect 0 0 1000 16\n" "\nrect 0 0 1000\n"} $mim_text]]] status lines
    list $status [string match "*:56: malformed rect line*" $lines]
} {2 1}
harness::expect script_res_row {run_script [case res_row]} {0 {}}
harness::expect script_res_no_left_dummy {run_script [case res_no_left_dummy]} {1 {{res_no_left_dummy: dummy missing (resistor left side)}}}
harness::expect script_res_no_right_dummy {lindex [run_script [case res_no_right_dummy]] 0} 1
harness::expect script_no_arguments {lindex [run_script] 0} 2
harness::expect script_no_pdk {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set outcome [run_script [case nfet_ring]]
    set env(PDK_ROOT) $saved
    list [lindex $outcome 0] [string match "*PDK_ROOT is not set*" [lindex $outcome 1]]
} {2 1}

foreach path $temporary {
    file delete $path
}
harness::summary
