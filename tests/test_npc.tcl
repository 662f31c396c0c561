source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root colmatch]
package require colmatch

# Poly contacts that npc_join adds between pieces, as {x1 x2}
proc joins {pieces continuous} {
    colmatch::draw::begin npc_case
    colmatch::array::npc_join $pieces 0 $continuous g
    set found {}
    foreach shape $colmatch::draw::shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "pc"} {
            lappend found [list $x1 $x2]
        }
    }
    return $found
}

# Two pieces whose facing contacts leave the given gap between the cuts;
# the contacts are 170 nm and their NPC stands gap - 200 nm apart.
proc two_pieces {gap} {
    set second [expr {1000 + 170 + $gap}]
    list [list 0 1200 {300 1000}] [list [expr {$second - 100}] [expr {$second + 1000}] [list $second [expr {$second + 360}]]]
}

# NPC SPACE ON ONE POLY BAR
foreach {gap expected label} {
    455 {}              "NPC 255 nm apart, merged by Magic"
    460 {}              "NPC 260 nm apart, merged by Magic"
    465 {{1085 1550}}   "NPC 265 nm apart, under npc.2"
    470 {}              "NPC 270 nm apart, at npc.2"
    475 {}              "NPC 275 nm apart, past npc.2"
} {
    harness::expect "npc: contacts on one bar, $label" {
        joins [two_pieces $gap] 1
    } $expected
}
harness::expect "npc: pieces given right to left join the same way" {
    joins [lreverse [two_pieces 465]] 1
} {{1085 1550}}
harness::expect "npc: contacts given in any order join the same way" {
    joins [lmap piece [two_pieces 465] {lreplace $piece 2 2 [lreverse [lindex $piece 2]]}] 1
} {{1085 1550}}
harness::expect "npc: a piece without contacts between two others is passed over" {
    lassign [two_pieces 465] left right
    joins [list $left {1300 1400 {}} $right] 1
} {{1085 1550}}
harness::expect_error "npc: separate gate bars under npc.2 refused" {
    joins [two_pieces 465] 0
} "colmatch: the NPC of two gate bars on g would stand 0.265 um apart, under npc.2"
harness::expect "npc: separate gate bars at npc.2 pass" {
    joins [two_pieces 470] 0
} {}

# GATE LEVELS OF THE ARRAY ENGINE
# The unit bars of a fet row of four units, laid out as the engine lays them
# out, at every gate length on the grid: no two facing contacts may leave
# their NPC under npc.2 unmerged, so that the refusal above never fires.
proc unit_bar_spaces {l} {
    set items [colmatch::array::row_items {A A A A} {A {drain d gate g source s prefix M}} 1]
    lassign [colmatch::array::place_row $items $l] gates
    set bars {}
    set fingers [lmap gate $gates {expr {[lindex $gate 2] eq "" ? [continue] : $gate}}]
    for {set i 0} {$i < [llength $fingers]} {incr i 2} {
        set x1 [lindex $fingers $i 0]
        set x2 [lindex $fingers [expr {$i + 1}] 1]
        lappend bars [colmatch::draw::cut_centres [expr {$x1 + 50}] [expr {$x2 - 50}] 170 190]
    }
    set spaces {}
    for {set i 1} {$i < [llength $bars]} {incr i} {
        lappend spaces [expr {[lindex $bars $i 0] - [lindex $bars [expr {$i - 1}] end] - 170 - 200}]
    }
    return $spaces
}
harness::expect "npc: unit bars never leave NPC between 260 and 270 nm, 0.15 to 8 um" {
    set bad {}
    for {set l 150} {$l <= 8000} {incr l 5} {
        foreach space [unit_bar_spaces $l] {
            if {$space > 260 && $space < 270} {
                lappend bad $l
            }
        }
    }
    set bad
} {}
harness::expect "npc: unit bars at 3.955 um stand where the arithmetic puts them" {
    lsort -unique [unit_bar_spaces 3955]
} [expr {380 + 2 * 3955 + 370 - 360 * 23 - 200}]

harness::summary
