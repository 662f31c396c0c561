source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root colmatch]
package require colmatch

# A primitive of box -1000 -500 9000 4500 with a port near each side
set primitive [dict create cell cm_case bbox {-1000 -500 9000 4500} \
                   ports {a {m2 -600 1000 -300 1300} b {m1 8500 2000 8800 2300}}]

# PLACEMENT
harness::expect "block: a port moves with the origin" {
    colmatch::draw::begin case
    dict get [colmatch::block::place X $primitive 20000 10000 /tmp] a
} {m2 19400 11000 19700 11300}
harness::expect "block: a flipped port mirrors about the box's middle" {
    # x -> -1000 + 9000 - x, so -600..-300 becomes 8300..8600
    colmatch::draw::begin case
    dict get [colmatch::block::place X $primitive 20000 10000 /tmp 1] a
} {m2 28300 11000 28600 11300}
harness::expect "block: a flipped port on the other side comes to the left" {
    colmatch::draw::begin case
    dict get [colmatch::block::place X $primitive 0 0 /tmp 1] b
} {m1 -800 2000 -500 2300}
harness::expect "block: the flip is kept with the instance" {
    colmatch::draw::begin case
    colmatch::block::place X $primitive 0 0 /tmp 1
    lindex $::colmatch::draw::instances 0 6
} 1

# PATHS
harness::expect "block: path length of an L with a jog" {
    colmatch::block::path_length 0 0 m4 0 5000 m3 2000 5000 m4 2000 4000
} 8000
harness::expect "block: a path changes layer with a via3 and paints both metals" {
    colmatch::draw::begin case
    colmatch::block::path 0 0 m4 0 5000 m3 2000 5000
    lsort -unique [lmap shape $::colmatch::draw::shapes {lindex $shape 0}]
} {m3 m4 via3}
harness::expect "block: one via3 at the one change of layer" {
    llength [lsearch -all -index 0 $::colmatch::draw::shapes via3]
} 1
harness::expect "block: no via3 where the layer stays" {
    colmatch::draw::begin case
    colmatch::block::path 0 0 m4 0 5000 m4 2000 5000
    llength [lsearch -all -index 0 $::colmatch::draw::shapes via3]
} 0
harness::expect_error "block: a path on metal2 is refused" {
    colmatch::block::path 0 0 m2 0 5000
} "colmatch::block: a path runs on m3 and m4 only, got m2"
harness::expect_error "block: a path with a missing point is refused" {
    colmatch::block::path 0 0 m3 5000
} "colmatch::block: a path needs layer x y steps*"
harness::expect_error "block: a diagonal piece is refused" {
    colmatch::block::path 0 0 m3 5000 5000
} "*neither horizontal nor vertical"

# SAVED CELLS
harness::expect_error "block: a saved cell without its file fails" {
    colmatch::block::saved nocell /tmp/colmatch_no_such_folder
} "colmatch::block: cannot read /tmp/colmatch_no_such_folder/nocell.mag"
set cases [file join $root tests cases block_saved]
harness::expect_error "block: a saved cell at another scale fails" {
    colmatch::block::saved scale $cases
} "*scale.mag is not at magscale 1 2"
harness::expect_error "block: a garbled port label fails" {
    colmatch::block::saved garbled $cases
} "*garbled.mag line 5 is no label*"
harness::expect_error "block: a saved cell without port labels fails" {
    colmatch::block::saved noport $cases
} "*noport.mag has no port labels"

harness::summary
