# Shapes are collected in nm and painted in one pass, so that plain layers go
# down before the contacts that sit on them. Magic would otherwise let a later
# plain layer overwrite a contact's image on its plane.

namespace eval colmatch::draw {
    variable cell ""
    variable shapes {}
    variable labels {}
    variable instances {}
    variable properties {}

    variable paint_order {
        nwell pnp
        ndiff pdiff psd nsd
        poly xres
        nfet pfet nfetlvt pfetlvt
        ndc pdc psc nsc pc xpc
        li
        mcon
        m1
        via1
        m2
        m3 m4 m5
        mimcap
        via2 via3 mimcc via4
    }
}

proc colmatch::draw::begin {name} {
    variable cell $name
    variable shapes {}
    variable labels {}
    variable instances {}
    variable properties {}
}

# A subcell placed with its own origin at x y; bbox is its drawn box, and
# name its instance name, as in the block's netlist. A flipped subcell is
# mirrored left to right within the box it would take unflipped.
proc colmatch::draw::instance {child directory x y bbox name {flip 0}} {
    variable instances
    lappend instances [list $child $directory $x $y $bbox $name $flip]
}

# A string property saved with the cell, such as the unit counts of the
# matched groups that the layout check reads.
proc colmatch::draw::property {key value} {
    variable properties
    dict set properties $key $value
}

proc colmatch::draw::on_grid {value} {
    expr {$value % $::colmatch::rules::grid == 0}
}

proc colmatch::draw::rect {layer x1 y1 x2 y2} {
    variable shapes
    variable paint_order
    if {$layer ni $paint_order} {
        error "colmatch: no paint rule for layer $layer"
    }
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is integer -strict $value] || ![on_grid $value]} {
            error "colmatch: $layer rectangle {$x1 $y1 $x2 $y2} is off the 5 nm grid"
        }
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "colmatch: empty $layer rectangle {$x1 $y1 $x2 $y2}"
    }
    lappend shapes [list $layer $x1 $y1 $x2 $y2]
}

# Port labels are numbered in the order they are given, which is the order of
# the .subckt line.
proc colmatch::draw::label {text layer x1 y1 x2 y2 {port 0}} {
    variable labels
    lappend labels [list $text $layer $x1 $y1 $x2 $y2 $port]
}

proc colmatch::draw::ports {} {
    variable labels
    set ports {}
    foreach item $labels {
        if {[lindex $item 6]} {
            lappend ports [lindex $item 0]
        }
    }
    return $ports
}

proc colmatch::draw::bbox {} {
    variable shapes
    set box {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$box eq {}} {
            set box [list $x1 $y1 $x2 $y2]
        } else {
            lassign $box bx1 by1 bx2 by2
            set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                         [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        }
    }
    return $box
}

# CONTACT ROWS
# Centres of as many cuts of size and space as fit between lo and hi, the
# group centred so that both ends keep equal margin.
proc colmatch::draw::cut_centres {lo hi size space} {
    set length [expr {$hi - $lo}]
    if {$length < $size} {
        return {}
    }
    set count [expr {($length - $size) / ($size + $space) + 1}]
    set span [expr {$count * $size + ($count - 1) * $space}]
    set start [expr {$lo + ($length - $span) / 2}]
    set start [expr {$start - $start % $::colmatch::rules::grid}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {$start + $size / 2 + $i * ($size + $space)}]
    }
    return $centres
}

proc colmatch::draw::square {layer cx cy size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$cx - $half}] [expr {$cy - $half}] \
        [expr {$cx + $size - $half}] [expr {$cy + $size - $half}]
}

# PAINTING IN MAGIC
proc colmatch::draw::um {value} {
    format %.3fum [expr {$value / 1000.0}]
}

proc colmatch::draw::render {} {
    variable cell
    variable shapes
    variable labels
    variable paint_order

    variable instances
    variable properties
    ::magic::load $cell -silent
    foreach item $instances {
        lassign $item child directory x y bbox name flip
        ::magic::addpath $directory
        lassign $bbox bx1 by1
        ::magic::box values [um [expr {$x + $bx1}]] [um [expr {$y + $by1}]] [um [expr {$x + $bx1}]] [um [expr {$y + $by1}]]
        ::magic::getcell $child
        ::magic::identify $name
        if {$flip} {
            ::magic::sideways
        }
    }
    foreach layer $paint_order {
        foreach shape $shapes {
            lassign $shape kind x1 y1 x2 y2
            if {$kind ne $layer} continue
            ::magic::box values [um $x1] [um $y1] [um $x2] [um $y2]
            ::magic::paint $layer
        }
    }

    set index 0
    foreach item $labels {
        lassign $item text layer x1 y1 x2 y2 port
        ::magic::box values [um $x1] [um $y1] [um $x2] [um $y2]
        ::magic::label $text FreeSans 0.2um 0 0 0 c $layer
        if {$port} {
            incr index
            ::magic::port make $index
            ::magic::port class bidirectional
            ::magic::port use signal
        }
    }
    dict for {key value} $properties {
        ::magic::property $key $value
    }
    ::magic::select clear
}

proc colmatch::draw::save {directory} {
    variable cell
    file mkdir $directory
    ::magic::save [file join $directory $cell]
    return [file join $directory $cell.mag]
}
