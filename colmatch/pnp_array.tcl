namespace eval colmatch {}
namespace eval colmatch::pnp {}

proc colmatch::pnp_array_defaults {} {
    return {-device pnp_05v5_W3p40L3p40 -dummies 1 -outdir build}
}

# Parameters checked and turned to nm, before anything is drawn.
proc colmatch::pnp_array_params {arguments} {
    set opts [colmatch::options pnp_array $arguments [colmatch::pnp_array_defaults]]
    set emitters $::colmatch::rules::pnp_emitters
    set device [dict get $opts -device]
    if {![dict exists $emitters $device]} {
        error "colmatch::pnp_array: -device $device is not one of [join [dict keys $emitters] {, }]"
    }
    set dummies [dict get $opts -dummies]
    if {![regexp {^[0-9]+$} $dummies]} {
        error "colmatch::pnp_array: -dummies must be a whole number, got $dummies"
    }
    set dummies [colmatch::count pnp_array -dummies [scan $dummies %d] 1 $::colmatch::rules::dummies_max]
    set side [dict get $emitters $device]
    set size [colmatch::name_number $side]
    set name [format "cm_pnp_w%s_l%s_r1x8_d%d" $size $size $dummies]
    return [dict create name $name device $device side $side dummies $dummies \
                pattern [colmatch::pattern::pnp_grid $dummies] outdir [dict get $opts -outdir]]
}

proc colmatch::pnp_array_name {args} {
    dict get [colmatch::pnp_array_params $args] name
}

# PLAN
# Base tap stripes run between all emitters in both directions, and the
# outermost ones are the base ring. Each emitter has a pnp mark of its own
# in the shared n-well, since Magic extracts one connected pnp region as one
# device with one emitter. The mark keeps difftap.8 around the emitter, and
# as Magic grows it for the GDS it reaches the base tap and no further, which
# keeps neighbouring marks apart once the GDS is read back.
proc colmatch::pnp::plan {side count} {
    namespace upvar ::colmatch::rules licon_size licon tap_over_licon tap_over diff_space diff_space \
        nwell_over_pdiff mark_over pnp_mark_grow grow nwell_over_ntap well_over ptap_nwell_space ptap_space
    set tap [expr {$licon + 2 * $tap_over}]
    set gap [expr {max($diff_space, $mark_over + $grow)}]
    set pitch [expr {$side + 2 * $gap + $tap}]
    set ring_space [expr {$well_over + $ptap_space}]
    set start [expr {$tap + $ring_space}]
    set last [expr {$start + $count * $pitch}]
    return [dict create tap $tap gap $gap pitch $pitch start $start last $last \
                ring_space $ring_space size [expr {$last + $tap + $ring_space + $tap}]]
}

# The collector ring's outer corner is the origin, and stripe k of the base
# grid starts at start + k pitch in x and in y.
proc colmatch::pnp_array {args} {
    set p [colmatch::pnp_array_params $args]
    dict with p {}
    namespace upvar ::colmatch::rules tap_over_licon tap_over li_over_licon_end inset \
        nwell_over_pdiff mark_over via1_size via via1_space via_space m2_over_via1_end m2_over
    set count [llength $pattern]
    set plan [colmatch::pnp::plan $side $count]
    dict with plan {}
    colmatch::draw::begin $name

    # BASE RING AND TAP GRID
    set far [expr {$last + $tap}]
    colmatch::guard_ring -type ntap -box [list [expr {$start + $tap}] [expr {$start + $tap}] $last $last] \
        -width $tap -label 0
    for {set k 1} {$k < $count} {incr k} {
        set a [expr {$start + $k * $pitch}]
        set b [expr {$a + $tap}]
        foreach stripe [list [list $a $start $b $far] [list $start $a $far $b]] {
            colmatch::draw::rect nsd {*}$stripe
            colmatch::draw::rect li {*}$stripe
        }
        colmatch::draw::rect nsc [expr {$a + $tap_over}] [expr {$start + $tap_over}] \
            [expr {$b - $tap_over}] [expr {$far - $tap_over}]
        colmatch::draw::rect nsc [expr {$start + $tap_over}] [expr {$a + $tap_over}] \
            [expr {$far - $tap_over}] [expr {$b - $tap_over}]
    }

    # COLLECTOR RING
    set low [expr {$start - $ring_space}]
    set high [expr {$far + $ring_space}]
    colmatch::guard_ring -type ptap -box [list $low $low $high $high] -width $tap -label 0

    # EMITTERS
    # Every emitter has the same contacts and metal1 pad. A dummy's emitter
    # joins the base stripe on its outer side in local interconnect.
    set centre [expr {$count / 2}]
    set singles {}
    set eights {}
    set ties {}
    set pads {}
    for {set j 0} {$j < $count} {incr j} {
        for {set i 0} {$i < $count} {incr i} {
            set x1 [expr {$start + $i * $pitch + $tap + $gap}]
            set y1 [expr {$start + $j * $pitch + $tap + $gap}]
            set x2 [expr {$x1 + $side}]
            set y2 [expr {$y1 + $side}]
            colmatch::draw::rect pnp [expr {$x1 - $mark_over}] [expr {$y1 - $mark_over}] \
                [expr {$x2 + $mark_over}] [expr {$y2 + $mark_over}]
            colmatch::draw::rect pdiff $x1 $y1 $x2 $y2
            colmatch::draw::rect li $x1 $y1 $x2 $y2
            colmatch::draw::rect m1 $x1 $y1 $x2 $y2
            foreach cut {pdc mcon} {
                colmatch::draw::rect $cut [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
                    [expr {$x2 - $inset}] [expr {$y2 - $inset}]
            }
            dict set pads $i,$j [list $x1 $y1 $x2 $y2]
            switch -- [lindex $pattern $j $i] {
                e1 {
                    lappend singles [colmatch::netlist::device Q1 $device {c b e1} {}]
                }
                e8 {
                    lappend eights [colmatch::netlist::device Q[expr {[llength $eights] + 2}] $device {c b e8} {}]
                }
                default {
                    lappend ties [colmatch::netlist::device D[expr {[llength $ties] + 1}] $device {c b b} {}]
                    set di [expr {$i - $centre}]
                    set dj [expr {$j - $centre}]
                    set stripe_x [expr {$start + $i * $pitch}]
                    set stripe_y [expr {$start + $j * $pitch}]
                    if {abs($di) >= abs($dj)} {
                        if {$di < 0} {
                            colmatch::draw::rect li $stripe_x $y1 $x1 $y2
                        } else {
                            colmatch::draw::rect li $x2 $y1 [expr {$stripe_x + $pitch + $tap}] $y2
                        }
                    } elseif {$dj < 0} {
                        colmatch::draw::rect li $x1 $stripe_y $x2 $y1
                    } else {
                        colmatch::draw::rect li $x1 $y2 $x2 [expr {$stripe_y + $pitch + $tap}]
                    }
                }
            }
        }
    }

    # E8 LOOP ON METAL1
    # Straps of 1 um, or as wide as the pad of the small emitter, join each of
    # the eight to its neighbours in the ring around e1.
    set strap [expr {min($side, 1000)}]
    set half [expr {$strap / 2}]
    for {set j [expr {$centre - 1}]} {$j <= $centre + 1} {incr j} {
        for {set i [expr {$centre - 1}]} {$i <= $centre + 1} {incr i} {
            if {$i == $centre && $j == $centre} continue
            lassign [dict get $pads $i,$j] x1 y1 x2 y2
            set mx [expr {($x1 + $x2) / 2}]
            set my [expr {($y1 + $y2) / 2}]
            if {$i < $centre + 1 && $j != $centre} {
                set next [lindex [dict get $pads [expr {$i + 1}],$j] 0]
                colmatch::draw::rect m1 $x2 [expr {$my - $half}] $next [expr {$my + $half}]
            }
            if {$j < $centre + 1 && $i != $centre} {
                set next [lindex [dict get $pads $i,[expr {$j + 1}]] 1]
                colmatch::draw::rect m1 [expr {$mx - $half}] $y2 [expr {$mx + $half}] $next
            }
        }
    }

    # EXITS ON METAL2
    # e1 leaves its pad eastwards and e8 leaves the pad west of e1 westwards,
    # each on metal2 over the rings to the cell's edge, from two by two via1
    # cuts.
    set cut_block [expr {2 * $via + $via_space}]
    set reach [expr {$cut_block / 2 + $m2_over}]
    lassign [dict get $pads $centre,$centre] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    set wx [expr {$cx - $pitch}]
    foreach x [list $cx $wx] {
        colmatch::draw::square via1 $x $cy $cut_block
    }
    set bottom [expr {$cy - $reach}]
    set top [expr {$cy + $reach}]
    colmatch::draw::rect m2 [expr {$cx - $reach}] $bottom $size $top
    colmatch::draw::rect m2 0 $bottom [expr {$wx + $reach}] $top

    # PORTS
    set mid [expr {$size / 2}]
    colmatch::draw::label e1 m2 [expr {$size - $tap}] $bottom $size $top 1
    colmatch::draw::label e8 m2 0 $bottom $tap $top 1
    colmatch::draw::label b m1 [expr {$mid - 500}] $start [expr {$mid + 500}] [expr {$start + $tap}] 1
    colmatch::draw::label c m1 [expr {$mid - 500}] 0 [expr {$mid + 500}] $tap 1

    colmatch::draw::property colmatch_groups {e1 1 e8 8}
    colmatch::emit_lines $name [colmatch::draw::ports] [concat $singles $eights $ties] $outdir
}
