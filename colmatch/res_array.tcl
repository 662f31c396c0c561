namespace eval colmatch {}

proc colmatch::res_array_defaults {} {
    return {-width 1.41 -length 10 -segments 2 -taps {} -dummy sub -outdir build}
}

# Parameters checked and turned to nm, before anything is drawn.
proc colmatch::res_array_params {arguments} {
    set opts [colmatch::options res_array $arguments [colmatch::res_array_defaults]]
    set widths $::colmatch::rules::res_widths

    set width [dict get $opts -width]
    set w [colmatch::length_nm res_array -width $width]
    if {$w ni $widths} {
        error "colmatch::res_array: -width $width um has no res_xhigh_po model (widths [join [lmap nm $widths {colmatch::netlist::um $nm}] {, }] um)"
    }

    set length [dict get $opts -length]
    set l [colmatch::length_nm res_array -length $length]
    if {$l < $::colmatch::rules::res_length_min} {
        error "colmatch::res_array: -length $length um is under the shortest body of [colmatch::netlist::um $::colmatch::rules::res_length_min] um"
    }
    if {$l > $::colmatch::rules::res_length_max} {
        error "colmatch::res_array: -length $length um is over the longest body of [colmatch::netlist::um $::colmatch::rules::res_length_max] um"
    }

    set segments [dict get $opts -segments]
    if {![regexp {^[0-9]+$} $segments]} {
        error "colmatch::res_array: -segments must be a whole number, got $segments"
    }
    set segments [colmatch::count res_array -segments [scan $segments %d] 1 $::colmatch::rules::res_segments_max]

    set taps [dict get $opts -taps]
    if {[catch {llength $taps}]} {
        error "colmatch::res_array: -taps must be a list of segment numbers, got $taps"
    }
    set last 0
    foreach tap $taps {
        if {![regexp {^[1-9][0-9]*$} $tap] || $tap >= $segments} {
            error "colmatch::res_array: -taps entry $tap is not a boundary between two of the $segments segments"
        }
        if {$tap <= $last} {
            error "colmatch::res_array: -taps must rise from left to right, got {$taps}"
        }
        set last $tap
    }

    set dummy [dict get $opts -dummy]
    if {![regexp {^[a-z][a-z0-9_]*$} $dummy] || $dummy in {a b} || [regexp {^[nt][0-9]+$} $dummy]} {
        error "colmatch::res_array: -dummy must be sub or a lower-case net of its own, not a, b or an inner name such as n1 or t1, got $dummy"
    }

    set name [format "cm_res_xhpo_w%s_l%s_s%d" [colmatch::name_number $w] [colmatch::name_number $l] $segments]
    if {[llength $taps]} {
        append name _t[join $taps x]
    }
    if {$dummy ne "sub"} {
        append name _d$dummy
    }
    return [dict create name $name w $w l $l segments $segments taps $taps dummy $dummy \
                model res_xhigh_po_[colmatch::name_number $w] outdir [dict get $opts -outdir]]
}

proc colmatch::res_array_name {args} {
    dict get [colmatch::res_array_params $args] name
}

# Segments stand side by side with their bodies vertical. The serpentine
# joins segment k to k + 1 at the top when k is odd and at the bottom when
# k is even; the first and the last column are the dummies.
proc colmatch::res_array {args} {
    set p [colmatch::res_array_params $args]
    dict with p {}
    colmatch::draw::begin $name

    set head $::colmatch::rules::res_head_length
    set pitch [expr {$w + $::colmatch::rules::res_space}]
    set top [expr {2 * $head + $l}]
    set columns [expr {$segments + 2}]
    set levels [dict create bottom 0 top [expr {$head + $l}]]
    set inset $::colmatch::rules::m1_over_mcon
    set inset_end $::colmatch::rules::m1_over_mcon_end

    # BODIES AND HEADS
    for {set i 0} {$i < $columns} {incr i} {
        set x1 [expr {$i * $pitch}]
        set x2 [expr {$x1 + $w}]
        colmatch::draw::rect xres $x1 $head $x2 [expr {$head + $l}]
        dict for {level y1} $levels {
            set y2 [expr {$y1 + $head}]
            colmatch::draw::rect xpc $x1 $y1 $x2 $y2
            colmatch::draw::rect mcon [expr {$x1 + $inset}] [expr {$y1 + $inset_end}] \
                [expr {$x2 - $inset}] [expr {$y2 - $inset_end}]
        }
    }

    # NETS
    set nodes {a}
    for {set k 1} {$k < $segments} {incr k} {
        set index [lsearch -exact $taps $k]
        lappend nodes [expr {$index < 0 ? "n$k" : "t[expr {$index + 1}]"}]
    }
    lappend nodes b

    # SERPENTINE ON METAL1
    # pieces: net, first and last column, level
    set pieces [list [list a 1 1 bottom]]
    for {set k 1} {$k < $segments} {incr k} {
        lappend pieces [list [lindex $nodes $k] $k [expr {$k + 1}] [expr {$k % 2 ? "top" : "bottom"}]]
    }
    lappend pieces [list b $segments $segments [expr {$segments % 2 ? "top" : "bottom"}]]
    set labelled {}
    foreach piece $pieces {
        lassign $piece net first last level
        set x1 [expr {$first * $pitch}]
        set x2 [expr {$last * $pitch + $w}]
        set y1 [dict get $levels $level]
        colmatch::draw::rect m1 $x1 $y1 $x2 [expr {$y1 + $head}]
        if {$net in {a b} || [string match t* $net]} {
            set middle [expr {$y1 + $head / 2}]
            dict set labelled $net [list $x1 [expr {$middle - 150}] $x2 [expr {$middle + 150}]]
        }
    }

    # DEVICES
    set length [colmatch::netlist::um [expr {$l + $::colmatch::rules::res_length_extra}]]
    set lines {}
    for {set k 1} {$k <= $segments} {incr k} {
        lappend lines [colmatch::netlist::device R$k $model \
                           [list [lindex $nodes [expr {$k - 1}]] [lindex $nodes $k] sub] [list l $length]]
    }
    foreach k {1 2} {
        lappend lines [colmatch::netlist::device D$k $model [list $dummy $dummy sub] [list l $length]]
    }

    # GUARD RING
    set space $::colmatch::rules::res_diff_space
    set right [expr {($columns - 1) * $pitch}]
    set ring_box [list [expr {-$space}] [expr {-$space}] [expr {$right + $w + $space}] [expr {$top + $space}]]
    lassign [colmatch::guard_ring -type ptap -box $ring_box -net sub -label 0] ox1 oy1 ox2 oy2
    lassign $ring_box rx1 ry1 rx2 ry2

    # DUMMIES
    # On the substrate net the dummy heads run into the ring. A net of its
    # own joins each dummy along its length on metal1 and both dummies on a
    # metal2 bar across the middle of the bodies, clear of the head contacts.
    if {$dummy eq "sub"} {
        foreach y1 [dict values $levels] {
            set y2 [expr {$y1 + $head}]
            colmatch::draw::rect m1 $ox1 $y1 $w $y2
            colmatch::draw::rect m1 $right $y1 $ox2 $y2
        }
    } else {
        set via $::colmatch::rules::via1_size
        set y [expr {$head + $l / 2 - ($head + $l / 2) % $::colmatch::rules::grid}]
        foreach x1 [list 0 $right] {
            colmatch::draw::rect m1 $x1 0 [expr {$x1 + $w}] $top
            colmatch::draw::square via1 [expr {$x1 + $w / 2}] $y $via
        }
        set half [expr {$via / 2 + $::colmatch::rules::m2_over_via1_end}]
        colmatch::draw::rect m2 0 [expr {$y - $half}] [expr {$right + $w}] [expr {$y + $half}]
    }

    # PORTS
    set order {a b}
    for {set j 1} {$j <= [llength $taps]} {incr j} {
        lappend order t$j
    }
    foreach net $order {
        colmatch::draw::label $net m1 {*}[dict get $labelled $net] 1
    }
    set middle [expr {($ry1 + $ry2) / 2 / 10 * 10}]
    colmatch::draw::label sub m1 $ox1 [expr {$middle - 150}] $rx1 [expr {$middle + 150}] 1
    if {$dummy ne "sub"} {
        colmatch::draw::label $dummy m2 0 [expr {$y - 150}] [expr {$right + $w}] [expr {$y + 150}] 1
    }

    colmatch::emit_lines $name [colmatch::draw::ports] $lines $outdir
}
