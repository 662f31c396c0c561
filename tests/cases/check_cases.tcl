# Writes the layout check's cases of built cells beside it, each a copy of a
# cell from make cells with a few shapes cut, moved or added:
#   tclsh tests/cases/check_cases.tcl build/mag
# Each .mag file it writes names this script in its properties. Boxes are in
# the units of the source file.

set here [file dirname [file normalize [info script]]]

# EDITS

proc read_cell {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set head {}
    set sections {}
    set order {}
    set current ""
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set current $name
            if {$name ni $order} {
                lappend order $name
                dict set sections $name {}
            }
            continue
        }
        if {$current eq ""} {
            lappend head $line
        } else {
            dict lappend sections $current $line
        }
    }
    dict create head $head order $order sections $sections
}

proc write_cell {cell path note} {
    set lines [dict get $cell head]
    set sections [dict get $cell sections]
    set order [dict get $cell order]
    if {"properties" ni $order} {
        set order [linsert $order [lsearch $order end] properties]
        dict set sections properties {}
    }
    dict lappend sections properties "string colmatch_case $note"
    foreach name $order {
        lappend lines "<< $name >>"
        if {$name ne "end"} {
            lappend lines {*}[dict get $sections $name]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc section_lines {cell name} {
    if {[dict exists $cell sections $name]} {
        return [dict get $cell sections $name]
    }
    return {}
}

proc set_section {cellName name lines} {
    upvar 1 $cellName cell
    if {$name ni [dict get $cell order]} {
        set order [dict get $cell order]
        set at [lsearch $order labels]
        if {$at < 0} {
            set at [lsearch $order end]
        }
        dict set cell order [linsert $order $at $name]
    }
    dict set cell sections $name $lines
}

# Parts of a rect outside a box
proc subtract {rect box} {
    lassign $rect x1 y1 x2 y2
    lassign $box bx1 by1 bx2 by2
    if {$bx1 >= $x2 || $bx2 <= $x1 || $by1 >= $y2 || $by2 <= $y1} {
        return [list $rect]
    }
    set parts {}
    if {$by1 > $y1} { lappend parts [list $x1 $y1 $x2 $by1] }
    if {$by2 < $y2} { lappend parts [list $x1 $by2 $x2 $y2] }
    set low [expr {max($y1, $by1)}]
    set high [expr {min($y2, $by2)}]
    if {$bx1 > $x1} { lappend parts [list $x1 $low $bx1 $high] }
    if {$bx2 < $x2} { lappend parts [list $bx2 $low $x2 $high] }
    return $parts
}

proc overlap {rect box} {
    lassign $rect x1 y1 x2 y2
    lassign $box bx1 by1 bx2 by2
    set ox1 [expr {max($x1, $bx1)}]
    set oy1 [expr {max($y1, $by1)}]
    set ox2 [expr {min($x2, $bx2)}]
    set oy2 [expr {min($y2, $by2)}]
    if {$ox1 < $ox2 && $oy1 < $oy2} {
        return [list [list $ox1 $oy1 $ox2 $oy2]]
    }
    return {}
}

# Removes the layers' paint inside the box; with a target layer the removed
# paint is drawn again on that layer.
proc cut {cellName layers box {target ""}} {
    upvar 1 $cellName cell
    set moved {}
    set found 0
    foreach layer $layers {
        set kept {}
        foreach line [section_lines $cell $layer] {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                lappend kept $line
                continue
            }
            set rect [list $x1 $y1 $x2 $y2]
            set inside [overlap $rect $box]
            if {[llength $inside]} {
                set found 1
                lappend moved {*}$inside
            }
            foreach part [subtract $rect $box] {
                lappend kept "rect $part"
            }
        }
        set_section cell $layer $kept
    }
    if {!$found} {
        error "no $layers inside {$box}"
    }
    if {$target ne ""} {
        set lines [section_lines $cell $target]
        foreach rect $moved {
            lappend lines "rect $rect"
        }
        set_section cell $target $lines
    }
}

proc add {cellName layer box} {
    upvar 1 $cellName cell
    set_section cell $layer [list {*}[section_lines $cell $layer] "rect $box"]
}

# Moves one rect, which must be in the cell as given
proc replace {cellName layer old new} {
    upvar 1 $cellName cell
    set lines [section_lines $cell $layer]
    set at [lsearch -exact $lines "rect $old"]
    if {$at < 0} {
        error "no $layer rect {$old}"
    }
    set_section cell $layer [lreplace $lines $at $at "rect $new"]
}

# Puts the label of a text on another layer
proc relabel {cellName text layer} {
    upvar 1 $cellName cell
    set lines [section_lines $cell labels]
    set found 0
    set result {}
    foreach line $lines {
        if {[regexp {^flabel (\S+) (.*) (\S+)$} $line -> old rest name] && $name eq $text} {
            set line "flabel $layer $rest $name"
            set found 1
        }
        lappend result $line
    }
    if {!$found} {
        error "no label $text"
    }
    set_section cell labels $result
}

# CASES
# Each case: its name, the built cell, what it shows, and its edits.

set pnp cm_pnp_w0p68_l0p68_r1x8_d1
set pair cm_pair_nfet_w0p42_l0p15_f2x2_d1
set mirror cm_mirror_nfet_w0p42_l0p15_r1x1_d1
set collector_ring {psubdiff psubdiffcont locali viali metal1}
set ring_layers {psubdiff psubdiffcont locali viali metal1}

set cases [list \
    pnp_ok $pnp "the cell as built" {} \
    pair_ok $pair "the cell as built" {} \
    mirror_ok $mirror "the cell as built" {} \
    pnp_collector_cut $pnp "collector ring cut across 0.15 um on the left side" {
        cut cell $collector_ring {0 710 41 725}
    } \
    pnp_collector_tap_cut $pnp "collector tap and contacts cut across 0.15 um on the left side" {
        cut cell {psubdiff psubdiffcont} {0 710 41 725}
    } \
    pnp_collector_li_only $pnp "collector ring on li only, cut across 0.15 um on the left side" {
        foreach band {{0 0 1310 41} {0 1269 1310 1310} {0 41 41 1269} {1269 41 1310 1269}} {
            cut cell metal1 $band
            cut cell viali $band locali
        }
        relabel cell c locali
        cut cell {psubdiff psubdiffcont locali} {0 710 41 725}
    } \
    pnp_base_cut $pnp "base ring cut across 0.15 um on the left side" {
        cut cell {nsubdiff nsubdiffcont locali viali metal1} {72 710 113 725}
    } \
    pnp_no_dummy $pnp "the lower left dummy's emitter joined to the base ring" {
        cut cell locali {114 621 170 689}
    } \
    pair_corner $pair "ring corner square removed at the lower left" {
        cut cell $ring_layers {-422 -162 -340 -80}
    } \
    pair_metal1_bottom $pair "ring metal1 and its vias cut across 0.15 um on the bottom side" {
        cut cell metal1 {340 -162 370 -80}
        cut cell viali {340 -162 370 -80} locali
    } \
    pair_metal1_left $pair "ring metal1 and its vias cut across 0.15 um on the left side" {
        cut cell metal1 {-422 300 -340 330}
        cut cell viali {-422 300 -340 330} locali
    } \
    pair_5_3 $pair "one gb finger strapped to ga" {
        cut cell poly {387 100 430 319}
        add cell poly {397 429 427 632}
        add cell poly {255 632 427 698}
    } \
    pair_3_5 $pair "one ga finger strapped to gb" {
        cut cell poly {220 403 260 700}
        add cell poly {225 176 255 293}
        add cell poly {225 110 311 176}
    } \
    mirror_swap_lower $mirror "drains of the two lower-row units swapped" {
        replace cell locali {180 281 214 366} {180 281 214 452}
        replace cell viali {180 366 214 400} {180 452 214 486}
        replace cell locali {352 281 386 452} {352 281 386 366}
        replace cell viali {352 452 386 486} {352 366 386 400}
        add cell metal1 {226 354 398 412}
        add cell metal1 {168 440 340 498}
        add cell metal1 {180 366 214 400}
        add cell metal1 {352 452 386 486}
    }]

# BLOCKS
# Blocks of the cases above, in units of 5 nm as Magic writes a block

proc block {name note uses {paint {}} {extra {}}} {
    set lines {magic {tech sky130A} {magscale 1 2} {timestamp 1798199092}}
    foreach {layer box} $paint {
        lappend lines "<< $layer >>" "rect $box"
    }
    foreach {cell id transform} $uses {
        lappend lines "use $cell  $id" "timestamp 1798199092"
        if {$transform ne ""} {
            lappend lines "transform $transform"
        }
        lappend lines {*}$extra "box 0 0 100 100"
    }
    lappend lines "<< properties >>" "string colmatch_case tests/cases/check_cases.tcl: $note" "<< end >>"
    set handle [open [file join $::here $name.mag] w]
    puts $handle [join $lines \n]
    close $handle
}

set blocks {
    block_ok "a pair as drawn, a pnp array turned by 90 degrees and a mirror by 180" {
        pair_ok PAIR {1 0 0 0 1 0}
        pnp_ok PNP {0 -1 7000 1 0 0}
        mirror_ok MIRROR {-1 0 12000 0 -1 3000}
    }
    block_turned "the mirror with swapped lower drains, turned by 90 degrees" {
        mirror_swap_lower MIRROR {0 -1 2000 1 0 0}
    }
    block_nested "block_ok and a pair with a metal1 gap, one level down" {
        block_ok INNER {1 0 0 0 1 0}
        pair_metal1_bottom LOWER {1 0 0 0 1 5000}
    }
    block_missing "a use of a cell that has no file" {
        pair_ok PAIR {1 0 0 0 1 0}
        check_cases_nocell GONE {1 0 3000 0 1 0}
    }
    block_no_transform "a use without its transform line" {
        pair_ok PAIR ""
    }
}

# MAIN
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh check_cases.tcl BUILT_MAG_FOLDER"
    exit 2
}
set source [lindex $argv 0]
foreach {name built note edits} $cases {
    set cell [read_cell [file join $source $built.mag]]
    if {[catch $edits message]} {
        puts stderr "$name: $message"
        exit 1
    }
    write_cell $cell [file join $here $name.mag] "tests/cases/check_cases.tcl from $built: $note"
}
foreach {name note uses} $blocks {
    block $name $note $uses
}
block block_patched "a pair with a metal1 gap on its left side that the block's metal1 closes" \
    {pair_metal1_left PAIR {1 0 0 0 1 0}} {metal1 {-422 290 -340 340}}
block block_array "an arrayed use" {pair_ok PAIR {1 0 0 0 1 0}} {} {"array 0 1 2000 0 0 0"}
