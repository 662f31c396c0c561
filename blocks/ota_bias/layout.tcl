# Batch Magic: draws ota_bias from the instances of ota_bias.tcl. The
# primitives stand in one row, and every net runs on its own metal3 track in a
# channel above them, reached from each pin by a via stack and a metal4 riser.
# Run from build/run/ota_bias: magic -dnull -noconsole -rcfile ... layout.tcl

source [file join [file dirname [file normalize [info script]]] ota_bias.tcl]

namespace eval ota_bias {
    variable gap 2000                   ;# between primitive boxes, over nwell.2a and difftap.9
    variable track_pitch 900            ;# metal3 of 400, clear of the 640 via pads on the next track
    variable channel_clearance 1500     ;# from the highest primitive to the first track
}

proc ota_bias::layout {outdir} {
    variable cell
    variable ports
    variable instances
    variable gap
    variable track_pitch
    variable channel_clearance
    set directory [file join $outdir mag]

    # PRIMITIVES
    set drawn {}
    dict for {entry call} [calls] {
        dict set drawn $entry [colmatch::block::primitive [lindex $call 0] {*}[lrange $call 1 end] -outdir $outdir]
    }

    # PLACEMENT
    # Left to right in the order of the instance list, bottoms aligned.
    colmatch::draw::begin $cell
    set x 0
    set pins {}                         ;# net -> list of {layer x y}
    set top 0
    foreach {name entry nets} $instances {
        set primitive [dict get $drawn $entry]
        lassign [dict get $primitive bbox] bx1 by1 bx2 by2
        set origin_x [expr {$x - $bx1}]
        set origin_y [expr {-$by1}]
        set moved [colmatch::block::place $primitive $origin_x $origin_y $directory]
        dict for {port net} $nets {
            dict lappend pins $net [colmatch::block::pin_centre [dict get $moved $port]]
        }
        set x [expr {$x + $bx2 - $bx1 + $gap}]
        set top [expr {max($top, $by2 - $by1)}]
    }

    # ROUTING
    # Pins that share an x share one riser, which suits two rings of one net
    # labelled above each other.
    set track [expr {($top + $channel_clearance + 9) / 10 * 10}]
    set tracks {}
    foreach net [lsort [dict keys $pins]] {
        set xs {}
        set risers {}
        foreach pin [dict get $pins $net] {
            lassign $pin layer px py
            colmatch::block::stack $px $py $layer m4
            dict lappend risers $px $py
            lappend xs $px
        }
        dict for {px ys} $risers {
            set low [tcl::mathfunc::min {*}$ys]
            set high [tcl::mathfunc::max {*}$ys]
            if {$high > $low} {
                # The tall metal3 pads of stacked pins would stand too close
                colmatch::block::wire m3 $px $low $px $high 380
            }
            colmatch::block::wire m4 $px $low $px $track
            colmatch::block::stack $px $track m3 m4
        }
        set xs [lsort -integer $xs]
        if {[lindex $xs 0] == [lindex $xs end]} {
            colmatch::block::wire m3 [expr {[lindex $xs 0] - 1000}] $track [expr {[lindex $xs 0] + 1000}] $track
        } else {
            colmatch::block::wire m3 [lindex $xs 0] $track [lindex $xs end] $track
        }
        dict set tracks $net [list $track [lindex $xs 0]]
        incr track $track_pitch
    }

    # PORTS AND NET NAMES
    # Inner nets are labelled too, so that benches can probe them by name in
    # the extracted cell.
    foreach net $ports {
        lassign [dict get $tracks $net] y px
        colmatch::draw::label $net m3 [expr {$px - 150}] [expr {$y - 150}] [expr {$px + 150}] [expr {$y + 150}] 1
    }
    dict for {net track} $tracks {
        if {$net in $ports} continue
        lassign $track y px
        colmatch::draw::label $net m3 [expr {$px - 150}] [expr {$y - 150}] [expr {$px + 150}] [expr {$y + 150}] 0
    }

    colmatch::draw::render
    colmatch::draw::save $directory
    return $cell
}

if {[namespace exists ::magic]} {
    if {[catch {
        set outdir [file join [file dirname [file dirname $ota_bias::home]] build]
        if {[info exists env(COLMATCH_OUTDIR)]} {
            set outdir $env(COLMATCH_OUTDIR)
        }
        ota_bias::build $outdir
        ota_bias::layout $outdir
    } message]} {
        puts stderr "BUILD FAILED: $message"
        exit 1
    }
    quit -noprompt
}
