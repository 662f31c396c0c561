namespace eval colmatch {}

# The ring paints into the cell being drawn and returns its outer box.
proc colmatch::guard_ring {args} {
    set opts [colmatch::options guard_ring $args {
        -type ptap -box {} -net ring -width 410 -label 1
    }]
    set type [dict get $opts -type]
    set box [dict get $opts -box]
    set width [dict get $opts -width]
    if {$type ni {ptap ntap}} {
        error "colmatch::guard_ring: -type must be ptap or ntap, got $type"
    }
    if {[llength $box] != 4} {
        error "colmatch::guard_ring: -box must be {x1 y1 x2 y2} in nm, got {$box}"
    }
    lassign $box x1 y1 x2 y2
    foreach value $box {
        if {![string is integer -strict $value] || ![colmatch::draw::on_grid $value]} {
            error "colmatch::guard_ring: -box corner $value is not a whole nm on the 5 nm grid"
        }
    }
    set minimum [expr {$::colmatch::rules::licon_size + 2 * $::colmatch::rules::tap_over_licon}]
    if {![string is integer -strict $width] || $width < $minimum || ![colmatch::draw::on_grid $width]} {
        error "colmatch::guard_ring: -width must be at least $minimum nm on the grid, got $width"
    }
    if {$x2 - $x1 < 2 * $::colmatch::rules::li_space || $y2 - $y1 < 2 * $::colmatch::rules::li_space} {
        error "colmatch::guard_ring: -box {$box} is too small to hold anything"
    }
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    lassign $outer ox1 oy1 ox2 oy2
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] \
        [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] \
        [list $x2 $y1 $ox2 $y2]]
    set tap [expr {$type eq "ptap" ? "psd" : "nsd"}]
    set cut [expr {$type eq "ptap" ? "psc" : "nsc"}]
    set inset [expr {($width - $::colmatch::rules::licon_size) / 2}]

    # TAP, LI AND METAL1
    foreach side $sides {
        colmatch::draw::rect $tap {*}$side
        colmatch::draw::rect li {*}$side
        colmatch::draw::rect m1 {*}$side
    }

    # CONTACT STRIPS
    # The strips run along the centre line of each side and cross at the corners.
    set cx1 [expr {$ox1 + $inset}]
    set cx2 [expr {$ox2 - $inset}]
    set cy1 [expr {$oy1 + $inset}]
    set cy2 [expr {$oy2 - $inset}]
    set size $::colmatch::rules::licon_size
    foreach strip [list \
        [list $cx1 $cy1 $cx2 [expr {$cy1 + $size}]] \
        [list $cx1 [expr {$cy2 - $size}] $cx2 $cy2] \
        [list $cx1 $cy1 [expr {$cx1 + $size}] $cy2] \
        [list [expr {$cx2 - $size}] $cy1 $cx2 $cy2]] {
        colmatch::draw::rect $cut {*}$strip
        colmatch::draw::rect mcon {*}$strip
    }

    if {$type eq "ntap"} {
        set margin $::colmatch::rules::nwell_over_ntap
        colmatch::draw::rect nwell [expr {$ox1 - $margin}] [expr {$oy1 - $margin}] \
            [expr {$ox2 + $margin}] [expr {$oy2 + $margin}]
    }

    if {[dict get $opts -label]} {
        set middle [expr {($y1 + $y2) / 2 - ($y1 + $y2) / 2 % 5}]
        colmatch::draw::label [dict get $opts -net] m1 $ox1 [expr {$middle - 150}] $x1 [expr {$middle + 150}] 1
    }
    return $outer
}

