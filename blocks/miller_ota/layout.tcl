# Batch Magic: draws the primitives of miller_ota, writes its netlist and
# bench values, and draws the block from them around the bias cell, which
# must have been built before.
# Run from build/run/miller_ota: magic -dnull -noconsole -rcfile ... layout.tcl

source [file join [file dirname [file normalize [info script]]] miller_ota.tcl]

namespace eval miller_ota {
    variable gap 2000                   ;# between primitive boxes, over nwell.2a and difftap.9
    variable stage_gap 3000             ;# pair over load, room for the drain jogs
    variable track_pitch 900            ;# metal3 of 400, clear of the via pads on the next track
    variable channel_clearance 1500     ;# from a cell box to the nearest track
    variable input_rise 1500            ;# input ports above the pair
}

# PLACEMENT
# The bias cell lies along the bottom. Above it a channel carries tail, vss
# and out, one metal3 track each. The first stage stands on one vertical
# axis, the pair over its load mirror, with M6 to the right of the load on
# node 1, Rz above M6 and Cc, mirrored so that its top plate faces Rz, to
# the right of both. Every pin is reached by a via stack. Vertical pieces run
# on metal4 and horizontal ones on metal3, over the transistor cells, which
# hold no metal3; only the last piece into Cc's top plate pad runs on metal4.
proc miller_ota::layout {outdir} {
    variable cell
    variable ports
    variable gap
    variable stage_gap
    variable track_pitch
    variable channel_clearance
    variable input_rise
    set directory [file join $outdir mag]
    set grid $::colmatch::rules::grid

    set point [design_point [file join $miller_ota::root build sizing miller_ota.tcl] \
                   [file join $miller_ota::home design.tcl]]
    if {[dict get $point cc_bottom] ne "output"} {
        error "the layout puts Cc's bottom plate on the output, but the design point has it on [dict get $point cc_bottom]"
    }
    # The primitives of the build, drawn once: Magic would keep a cell's first
    # drawing in this session if it were drawn again.
    set drawn $miller_ota::drawn
    if {[lsort [dict keys $drawn]] ne [lsort [dict keys [calls $point]]]} {
        error "the layout needs the primitives of miller_ota::build, which has not drawn them"
    }
    dict set drawn bias [colmatch::block::saved ota_bias $directory]

    colmatch::draw::begin $cell
    set placed {}

    # Bias cell and channel
    lassign [dict get $drawn bias bbox] bias_x1 bias_y1 bias_x2 bias_y2
    dict set placed BIAS [colmatch::block::place BIAS [dict get $drawn bias] 0 0 $directory]
    set track [snap [expr {$bias_y2 + $channel_clearance}] $grid]
    foreach net {tail vss out} {
        dict set tracks $net $track
        incr track $track_pitch
    }
    set channel_top [snap [expr {$track - $track_pitch + $channel_clearance}] $grid]

    # M6 takes node 1 from the load's out1 on one level, so the load stands
    # as high above the channel as M6's gate pin is above out1.
    set out1 [pin_offset $drawn load out1]
    set gate6 [pin_offset $drawn second g]
    set core [expr {$channel_top + max(0, [lindex $gate6 1] - [lindex $out1 1])}]

    # First stage on its axis
    set load_x 22000
    lassign [size $drawn load] load_width load_height
    lassign [size $drawn pair] pair_width pair_height
    set axis [expr {$load_x + $load_width / 2}]
    dict set placed LOAD [put LOAD $drawn load $load_x $core $directory]
    set pair_x [snap [expr {$axis - $pair_width / 2}] $grid]
    set pair_y [expr {$core + $load_height + $stage_gap}]
    dict set placed PAIR [put PAIR $drawn pair $pair_x $pair_y $directory]

    # M6, Rz over it with its a end on M6's gate line, Cc beside both
    set second_x [expr {$load_x + $load_width + $gap}]
    set second_y [expr {$core + [lindex $out1 1] - [lindex $gate6 1]}]
    dict set placed SECOND [put SECOND $drawn second $second_x $second_y $directory]
    lassign [size $drawn second] second_width second_height
    set rz_a [pin_offset $drawn rz a]
    set rz_x [expr {$second_x + [lindex $gate6 0] - [lindex $rz_a 0]}]
    set rz_y [expr {max($second_y + $second_height, $core + $load_height) + $channel_clearance}]
    if {$rz_x < $pair_x + $pair_width + $channel_clearance} {
        error "Rz at x $rz_x nm would stand closer than $channel_clearance nm to the pair"
    }
    dict set placed RZ [put RZ $drawn rz $rz_x $rz_y $directory]
    lassign [size $drawn rz] rz_width rz_height
    set cc_x [expr {max($second_x + $second_width, $rz_x + $rz_width) + $gap + 1000}]
    dict set placed CC [put CC $drawn cc $cc_x $channel_top $directory 1]
    lassign [size $drawn cc] cc_width cc_height

    # PINS
    foreach {instance port} {
        PAIR da PAIR db PAIR ga PAIR gb PAIR s
        LOAD ref LOAD out1 LOAD s LOAD b
        SECOND g SECOND d SECOND s SECOND b
        RZ a RZ b RZ sub
        CC top1 CC bot
        BIAS vdd BIAS vss BIAS vbp BIAS tail BIAS out
    } {
        dict set pins $instance.$port [colmatch::block::pin_centre [dict get $placed $instance $port]]
    }
    foreach key [dict keys $pins] {
        lassign [dict get $pins $key] layer x y
        set [string map {. _} $key] [list $x $y]
    }

    # FIRST STAGE
    # The drain jogs of the pair run at one level between the pair and the
    # load, mirror images of each other about the axis.
    set jog [expr {$core + $load_height + $stage_gap / 2}]
    set jog [snap $jog $grid]
    stack_pin $pins PAIR.da m4
    stack_pin $pins LOAD.ref m4
    set diode [list {*}$PAIR_da m4 [lindex $PAIR_da 0] $jog m3 [lindex $LOAD_ref 0] $jog m4 {*}$LOAD_ref]
    colmatch::block::path {*}$diode
    stack_pin $pins PAIR.db m4
    stack_pin $pins LOAD.out1 m4
    set node1 [list {*}$PAIR_db m4 [lindex $PAIR_db 0] $jog m3 [lindex $LOAD_out1 0] $jog m4 {*}$LOAD_out1]
    colmatch::block::path {*}$node1

    # Node 1 on to M6's gate and up to Rz
    stack_pin $pins SECOND.g m4
    stack_pin $pins RZ.a m4
    set gate [list {*}$LOAD_out1 m3 {*}$SECOND_g m4 [lindex $SECOND_g 0] [lindex $RZ_a 1]]
    colmatch::block::path {*}$gate

    # Inputs rise on metal4 to the ports above the pair. The gate pins of the
    # pair stand at two levels, so the higher input carries a stub down to
    # the lower pin's level and both inputs hold the same length of metal.
    set input_top [snap [expr {$pair_y + $pair_height + $input_rise}] $grid]
    stack_pin $pins PAIR.ga m4
    stack_pin $pins PAIR.gb m4
    set low [expr {min([lindex $PAIR_ga 1], [lindex $PAIR_gb 1])}]
    foreach net {inn inp} pin [list $PAIR_ga $PAIR_gb] {
        lassign $pin x y
        colmatch::block::wire m4 $x $low $x $input_top
        dict set inputs $net [list $x $input_top]
    }

    # COMPENSATION
    # Rz's b end runs on metal3 towards Cc, rises beside it and enters the
    # top plate's metal4 pad from the side.
    # The pad's label sits at its lower edge, so the route enters 300 nm higher.
    stack_pin $pins RZ.b m3
    set riser_x [expr {$cc_x - 1000}]
    lassign $CC_top1 top_x top_y
    incr top_y 300
    set plate [list {*}$RZ_b m3 $riser_x [lindex $RZ_b 1] m4 $riser_x $top_y m4 $top_x $top_y]
    colmatch::block::path {*}$plate

    # OUTPUT
    # Cc's bottom plate leaves on metal3 to a riser beside the array.
    set out_x [expr {$cc_x + $cc_width + 800}]
    lassign $CC_bot bot_x bot_y
    colmatch::block::wire m3 [expr {$bot_x - 500}] $bot_y $out_x $bot_y
    colmatch::block::via3 $out_x $bot_y
    colmatch::block::wire m4 $out_x $bot_y $out_x [dict get $tracks out]
    colmatch::block::via3 $out_x [dict get $tracks out]
    set risers [dict create out [list $out_x] tail {} vss {}]

    # CHANNEL
    # Pins of the core drop to their tracks, and the bias cell's ports rise to
    # theirs from its own channel, on metal4 over its upper row.
    foreach {key net} {PAIR.s tail LOAD.b vss LOAD.s vss SECOND.b vss SECOND.s vss RZ.sub vss SECOND.d out} {
        stack_pin $pins $key m4
        lassign [dict get $pins $key] layer x y
        set level [dict get $tracks $net]
        colmatch::block::wire m4 $x $y $x $level
        colmatch::block::via3 $x $level
        dict lappend risers $net $x
    }
    foreach net {tail vss out} {
        lassign [dict get $pins BIAS.$net] layer x y
        set level [dict get $tracks $net]
        colmatch::block::via3 $x $y
        colmatch::block::wire m4 $x $y $x $level
        colmatch::block::via3 $x $level
        dict lappend risers $net $x
    }
    foreach net {tail vss out} {
        set xs [lsort -integer [dict get $risers $net]]
        colmatch::block::wire m3 [lindex $xs 0] [dict get $tracks $net] [lindex $xs end] [dict get $tracks $net]
    }

    # The supply rises into the channel beside the bias cell's left edge
    lassign [dict get $pins BIAS.vdd] layer vdd_x vdd_y
    set vdd_top [expr {[dict get $tracks tail] - $track_pitch}]
    colmatch::block::via3 $vdd_x $vdd_y
    colmatch::block::wire m4 $vdd_x $vdd_y $vdd_x $vdd_top

    # PORTS AND NET NAMES
    # vbp stays in the bias cell, so its name is put on a patch of its track
    # there, well away from the output.
    foreach net $ports {
        switch -- $net {
            vdd { lassign [list m4 $vdd_x $vdd_top] layer x y }
            vss - out { lassign [list m3 [lindex [lsort -integer [dict get $risers $net]] 0] [dict get $tracks $net]] layer x y }
            inp - inn { lassign [list m4 {*}[dict get $inputs $net]] layer x y }
        }
        colmatch::draw::label $net $layer [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}] 1
    }
    lassign [dict get $pins BIAS.vbp] layer vbp_x vbp_y
    colmatch::block::wire m3 $vbp_x $vbp_y $vbp_x $vbp_y
    set names [list vbp [list m3 $vbp_x $vbp_y] \
                   tail [list m3 [lindex [lsort -integer [dict get $risers tail]] end] [dict get $tracks tail]] \
                   diode [list m3 [lindex $LOAD_ref 0] $jog] \
                   first [list m3 [lindex $LOAD_out1 0] $jog] \
                   plate [list m3 {*}$RZ_b]]
    foreach {net place} $names {
        lassign $place layer x y
        colmatch::draw::label $net $layer [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}] 0
    }

    # ROUTE LENGTHS
    set routes [dict create diode [colmatch::block::path_length {*}$diode] \
                    first [colmatch::block::path_length {*}$node1] \
                    input [expr {$input_top - $low}] \
                    gate [colmatch::block::path_length {*}$gate] \
                    plate [colmatch::block::path_length {*}$plate]]
    dict for {route length} $routes {
        puts "miller_ota: route $route $length nm"
    }

    colmatch::draw::render
    colmatch::draw::save $directory
    ::magic::select top cell
    set box [lmap value [::magic::box values] {expr {5 * $value}}]
    lassign $box x1 y1 x2 y2
    puts "miller_ota: box [expr {($x2 - $x1) / 1000.0}] x [expr {($y2 - $y1) / 1000.0}] um, [expr {($x2 - $x1) * ($y2 - $y1) / 1e6}] um2"

    # AREAS
    # Drawn boxes of the block and of each instance, for the design note
    set lines [list "# Drawn boxes of miller_ota in um, written by blocks/miller_ota/layout.tcl" \
                   "miller_ota miller_ota [format %.3f [expr {($x2 - $x1) / 1000.0}]] [format %.3f [expr {($y2 - $y1) / 1000.0}]]"]
    foreach {instance entry} {PAIR pair LOAD load SECOND second CC cc RZ rz BIAS bias} {
        lassign [size $drawn $entry] width height
        lappend lines "$instance [dict get $drawn $entry cell] [format %.3f [expr {$width / 1000.0}]] [format %.3f [expr {$height / 1000.0}]]"
    }
    dict for {route length} $routes {
        lappend lines "route $route [format %.3f [expr {$length / 1000.0}]]"
    }
    set handle [open [file join $directory $cell.areas] w]
    puts $handle [join $lines \n]
    close $handle
    return $cell
}

proc miller_ota::snap {value grid} {
    expr {($value + $grid - 1) / $grid * $grid}
}

proc miller_ota::size {drawn entry} {
    lassign [dict get $drawn $entry bbox] x1 y1 x2 y2
    list [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

# A pin's centre from the lower left corner of its primitive's box
proc miller_ota::pin_offset {drawn entry port} {
    lassign [dict get $drawn $entry bbox] x1 y1
    lassign [colmatch::block::pin_centre [dict get $drawn $entry ports $port]] layer x y
    list [expr {$x - $x1}] [expr {$y - $y1}]
}

# Place a primitive by the lower left corner of its box
proc miller_ota::put {name drawn entry x y directory {flip 0}} {
    set primitive [dict get $drawn $entry]
    lassign [dict get $primitive bbox] x1 y1
    colmatch::block::place $name $primitive [expr {$x - $x1}] [expr {$y - $y1}] $directory $flip
}

proc miller_ota::stack_pin {pins key layer} {
    lassign [dict get $pins $key] from x y
    if {$from ne $layer} {
        colmatch::block::stack $x $y $from $layer
    }
}

if {[namespace exists ::magic]} {
    if {[catch {
        set outdir [file join $miller_ota::root build]
        if {[info exists env(COLMATCH_OUTDIR)]} {
            set outdir $env(COLMATCH_OUTDIR)
        }
        miller_ota::build $outdir
        set point [miller_ota::design_point [file join $miller_ota::root build sizing miller_ota.tcl] \
                       [file join $miller_ota::home design.tcl]]
        set missing [miller_ota::missing_cells $point $outdir]
        if {[llength $missing]} {
            error "cells of the design point not built: [join $missing]"
        }
        miller_ota::layout $outdir
    } message]} {
        puts stderr "BUILD FAILED: $message"
        exit 1
    }
    quit -noprompt
}
