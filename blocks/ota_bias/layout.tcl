# Batch Magic: draws ota_bias from the instances of ota_bias.tcl. The
# primitives stand in two rows, and every net runs on its own metal3 track in
# the channel between them, reached from each pin by a via stack and a metal4
# riser.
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
    # Those of the build, drawn once: Magic would keep a cell's first drawing
    # in this session if it were drawn again.
    set drawn $ota_bias::drawn
    if {[lsort [dict keys $drawn]] ne [lsort [dict keys [calls]]]} {
        error "the layout needs the primitives of ota_bias::build, which has not drawn them"
    }

    # PLACEMENT
    # Two rows in the order of the instance list, split where the wider row is
    # narrowest. The channel runs between them, so risers of the lower row go
    # up and those of the upper row go down, and no riser crosses a cell.
    colmatch::draw::begin $cell
    set widths {}
    set heights {}
    foreach {name entry nets} $instances {
        lassign [dict get [dict get $drawn $entry] bbox] bx1 by1 bx2 by2
        lappend widths [expr {$bx2 - $bx1}]
        lappend heights [expr {$by2 - $by1}]
    }
    set count [llength $widths]
    set best {}
    for {set split 1} {$split < $count} {incr split} {
        set lower [expr {[tcl::mathop::+ {*}[lrange $widths 0 $split-1]] + ($split - 1) * $gap}]
        set upper [expr {[tcl::mathop::+ {*}[lrange $widths $split end]] + ($count - $split - 1) * $gap}]
        set wider [expr {max($lower, $upper)}]
        if {$best eq {} || $wider < [lindex $best 1]} {
            set best [list $split $wider]
        }
    }
    set split [lindex $best 0]
    set lower_top [tcl::mathfunc::max {*}[lrange $heights 0 $split-1]]

    # Tracks, one a net, between the rows
    set nets_all {}
    foreach {name entry nets} $instances {
        foreach net [dict values $nets] {
            if {$net ni $nets_all} {
                lappend nets_all $net
            }
        }
    }
    set nets_all [lsort $nets_all]
    set track [expr {($lower_top + $channel_clearance + 9) / 10 * 10}]
    set track_of {}
    foreach net $nets_all {
        dict set track_of $net $track
        incr track $track_pitch
    }
    set upper_bottom [expr {$track - $track_pitch + $channel_clearance}]
    set upper_bottom [expr {($upper_bottom + 9) / 10 * 10}]

    # A riser of the lower row and one of the upper row at one x would
    # overlap wherever their tracks cross, so the upper row slides right in
    # small steps until no two risers of other nets stand closer than the
    # metal4 pitch.
    set shift [upper_shift $instances $drawn $split]

    set pins {}                         ;# net -> list of {layer x y}
    set x 0
    set index 0
    foreach {name entry nets} $instances {
        if {$index == $split} {
            set x $shift
        }
        set primitive [dict get $drawn $entry]
        lassign [dict get $primitive bbox] bx1 by1 bx2 by2
        set base [expr {$index < $split ? 0 : $upper_bottom}]
        set moved [colmatch::block::place $name $primitive [expr {$x - $bx1}] [expr {$base - $by1}] $directory]
        dict for {port net} $nets {
            dict lappend pins $net [colmatch::block::pin_centre [dict get $moved $port]]
        }
        set x [expr {$x + $bx2 - $bx1 + $gap}]
        incr index
    }

    # ROUTING
    # Pins that share an x share one riser, which suits two rings of one net
    # labelled above each other.
    set tracks {}
    foreach net $nets_all {
        set track [dict get $track_of $net]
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
            colmatch::block::wire m4 $px [expr {min($low, $track)}] $px [expr {max($high, $track)}]
            colmatch::block::via3 $px $track
        }
        set xs [lsort -integer $xs]
        if {[lindex $xs 0] == [lindex $xs end]} {
            colmatch::block::wire m3 [expr {[lindex $xs 0] - 1000}] $track [expr {[lindex $xs 0] + 1000}] $track
        } else {
            colmatch::block::wire m3 [lindex $xs 0] $track [lindex $xs end] $track
        }
        dict set tracks $net [list $track [lindex $xs 0]]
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

# Pin x positions of each row, relative to the row's start, by net.
proc ota_bias::row_pins {instances drawn first last} {
    variable gap
    set x 0
    set index 0
    set pins {}
    foreach {name entry nets} $instances {
        if {$index >= $first && $index < $last} {
            set primitive [dict get $drawn $entry]
            lassign [dict get $primitive bbox] bx1 by1 bx2 by2
            dict for {port net} $nets {
                lassign [colmatch::block::pin_centre [dict get $primitive ports $port]] layer px py
                lappend pins [list $net [expr {$x - $bx1 + $px}]]
            }
            set x [expr {$x + $bx2 - $bx1 + $gap}]
        }
        incr index
    }
    return $pins
}

proc ota_bias::upper_shift {instances drawn split} {
    set count [expr {[llength $instances] / 3}]
    set lower [row_pins $instances $drawn 0 $split]
    set upper [row_pins $instances $drawn $split $count]
    set pitch $::colmatch::rules::riser_pitch
    for {set step 0} {$step < 200} {incr step} {
        set shift [expr {$step * 350}]
        set clear 1
        foreach low $lower {
            lassign $low low_net low_x
            foreach high $upper {
                lassign $high high_net high_x
                if {$low_net ne $high_net && abs($high_x + $shift - $low_x) < $pitch} {
                    set clear 0
                    break
                }
            }
            if {!$clear} break
        }
        if {$clear} {
            return $shift
        }
    }
    error "ota_bias: no shift of the upper row clears its risers from the lower row's"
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
