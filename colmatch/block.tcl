namespace eval colmatch::block {}

# Draw a primitive and keep what a block needs of it: the cell, its drawn
# box and its port rectangles, all in the primitive's own nm.
proc colmatch::block::primitive {procname args} {
    set cell [colmatch::$procname {*}$args]
    set ports {}
    foreach item $::colmatch::draw::labels {
        lassign $item text layer x1 y1 x2 y2 port
        if {$port} {
            dict set ports $text [list $layer $x1 $y1 $x2 $y2]
        }
    }
    return [dict create cell $cell bbox [colmatch::draw::bbox] ports $ports]
}

# A cell saved before, such as another block, in the same form: its box
# from Magic and its port rectangles from the labels of its .mag file. Magic
# must run, and the cell being drawn is loaded again when it is rendered.
proc colmatch::block::saved {cell directory} {
    set path [file join $directory $cell.mag]
    if {![file readable $path]} {
        error "colmatch::block: cannot read $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    # Magic's internal unit is 5 nm in a sky130A cell of magscale 1 2
    if {[lsearch -exact $lines "magscale 1 2"] < 0} {
        error "colmatch::block: $path is not at magscale 1 2"
    }
    set ports {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set words [lindex $lines $index]
        if {[lindex $words 0] ne "flabel" || ![string match "port *" [lindex $lines $index+1]]} {
            continue
        }
        if {[llength $words] != 13} {
            error "colmatch::block: $path line [expr {$index + 1}] is no label: [lindex $lines $index]"
        }
        lassign $words - layer x1 y1 x2 y2
        set layer [dict get {via3 m3 metal3 m3 m4 m4 metal4 m4 m2 m2 metal2 m2 m1 m1 metal1 m1} $layer]
        dict set ports [lindex $words end] [list $layer [expr {5 * $x1}] [expr {5 * $y1}] [expr {5 * $x2}] [expr {5 * $y2}]]
    }
    if {![dict size $ports]} {
        error "colmatch::block: $path has no port labels"
    }
    ::magic::addpath $directory
    ::magic::load $cell -silent
    ::magic::select top cell
    set bbox [lmap value [::magic::box values] {expr {5 * $value}}]
    ::magic::select clear
    return [dict create cell $cell bbox $bbox ports $ports]
}

# Place a primitive as instance name with its origin at x y in the block
# being drawn, and return its ports moved to the block's coordinates. A
# flipped primitive keeps its box and mirrors its ports about the box's
# middle.
proc colmatch::block::place {name primitive x y directory {flip 0}} {
    colmatch::draw::instance [dict get $primitive cell] $directory $x $y [dict get $primitive bbox] $name $flip
    lassign [dict get $primitive bbox] bx1 by1 bx2 by2
    set moved {}
    dict for {port rect} [dict get $primitive ports] {
        lassign $rect layer x1 y1 x2 y2
        if {$flip} {
            lassign [list [expr {$bx1 + $bx2 - $x2}] [expr {$bx1 + $bx2 - $x1}]] x1 x2
        }
        dict set moved $port [list $layer [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    return $moved
}

proc colmatch::block::box_of {primitive x y} {
    lassign [dict get $primitive bbox] x1 y1 x2 y2
    list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]
}

# CONTACTS
# Via stack at x y from the pin's layer up to the routing layer, each via
# with a square pad of the metal above it that holds its enclosure.
proc colmatch::block::stack {x y from to} {
    set order {m1 m2 m3 m4}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    if {$first < 0 || $last < 0 || $last < $first} {
        error "colmatch::block: no via stack from $from to $to"
    }
    set via1 $::colmatch::rules::via1_size
    set via2 $::colmatch::rules::via2_size
    set via3 $::colmatch::rules::via3_size
    set pad2 [expr {$via2 + 2 * $::colmatch::rules::m2_over_via2_end}]
    set pad3 [expr {$via3 + 2 * $::colmatch::rules::m3_over_via3_end}]
    set pad4 [expr {$via3 + 2 * $::colmatch::rules::m4_over_via3}]
    set pad4 [expr {max($pad4, $::colmatch::rules::m4_width)}]
    set tall3 [expr {($::colmatch::rules::m3_min_area + $pad3 - 1) / $pad3}]
    set tall3 [expr {($tall3 + 9) / 10 * 10}]
    for {set k $first} {$k < $last} {incr k} {
        switch -- [lindex $order $k] {
            m1 {
                colmatch::draw::square via1 $x $y $via1
                colmatch::draw::square m1 $x $y [expr {$via1 + 2 * $::colmatch::rules::m1_over_via1_end}]
                colmatch::draw::square m2 $x $y $pad2
            }
            m2 {
                colmatch::draw::square m2 $x $y $pad2
                colmatch::draw::square via2 $x $y $via2
                pad m3 $x $y $pad3 $tall3
            }
            m3 {
                pad m3 $x $y $pad3 $tall3
                colmatch::draw::square via3 $x $y $via3
                colmatch::draw::square m4 $x $y $pad4
            }
        }
    }
}

# A riser meets a metal3 track: the track itself holds the via3 enclosure.
proc colmatch::block::via3 {x y} {
    set via3 $::colmatch::rules::via3_size
    colmatch::draw::square via3 $x $y $via3
    colmatch::draw::square m4 $x $y [expr {max($via3 + 2 * $::colmatch::rules::m4_over_via3, $::colmatch::rules::m4_width)}]
}

# A pad of width by height centred on x y; metal3 alone in a stack must
# still meet its minimum area, so its pad runs tall.
proc colmatch::block::pad {layer x y width height} {
    set half_width [expr {$width / 2}]
    set half_height [expr {$height / 2}]
    colmatch::draw::rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $width - $half_width}] [expr {$y + $height - $half_height}]
}

# WIRES
proc colmatch::block::wire {layer x1 y1 x2 y2 {width 400}} {
    set half [expr {$width / 2}]
    if {$x1 == $x2} {
        colmatch::draw::rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $width - $half}] [expr {max($y1, $y2) + $width - $half}]
    } elseif {$y1 == $y2} {
        colmatch::draw::rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $width - $half}] [expr {$y1 + $width - $half}]
    } else {
        error "colmatch::block: $layer wire from $x1 $y1 to $x2 $y2 is neither horizontal nor vertical"
    }
}

# A route from x y through each layer and point that follows: metal3 and
# metal4 pieces only, each horizontal or vertical, with a via3 wherever the
# layer changes. Pins at the ends are the caller's.
proc colmatch::block::path {x y args} {
    if {[llength $args] == 0 || [llength $args] % 3} {
        error "colmatch::block: a path needs layer x y steps, got {$args}"
    }
    set layer ""
    foreach {next nx ny} $args {
        if {$next ni {m3 m4}} {
            error "colmatch::block: a path runs on m3 and m4 only, got $next"
        }
        if {$layer ne "" && $layer ne $next} {
            via3 $x $y
        }
        wire $next $x $y $nx $ny
        lassign [list $next $nx $ny] layer x y
    }
}

# Length in nm of such a path, for the design note
proc colmatch::block::path_length {x y args} {
    set length 0
    foreach {layer nx ny} $args {
        incr length [expr {abs($nx - $x) + abs($ny - $y)}]
        lassign [list $nx $ny] x y
    }
    return $length
}

# Centre of a port rectangle on the grid
proc colmatch::block::pin_centre {rect} {
    lassign $rect layer x1 y1 x2 y2
    set grid $::colmatch::rules::grid
    list $layer [expr {($x1 + $x2) / 2 / $grid * $grid}] [expr {($y1 + $y2) / 2 / $grid * $grid}]
}

# NETLISTS
# Ports of a subcircuit in a netlist file; block names the caller in errors
proc colmatch::block::subckt_ports {block path cell} {
    if {![file readable $path]} {
        error "$block: cannot read the netlist $path of $cell"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "$block: no subcircuit $cell in $path"
}

# Instance lines of a block: each entry's cell with the block's nets in the
# cell's own port order
proc colmatch::block::instance_lines {block instances cells outdir} {
    set lines {}
    foreach {name entry nets} $instances {
        set cell [dict get $cells $entry]
        set ports [subckt_ports $block [file join $outdir spice $cell.spice] $cell]
        if {[lsort [dict keys $nets]] ne [lsort $ports]} {
            error "$block: instance $name names ports {[dict keys $nets]}, but $cell has {$ports}"
        }
        set nodes [lmap port $ports {dict get $nets $port}]
        lappend lines "X$name [join $nodes] $cell"
    }
    return $lines
}

# DESIGN FILES
# Variables of a design or sizing file, read in a safe interpreter so that a
# garbled file fails naming its path
proc colmatch::block::read_variables {path space names} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set reader [interp create -safe]
    try {
        if {[catch {$reader eval $text} message]} {
            error "$path does not read as Tcl: $message"
        }
        set values {}
        foreach name $names {
            if {![$reader eval [list info exists ::${space}::$name]]} {
                error "$path sets no ${space}::$name"
            }
            dict set values $name [$reader eval [list set ::${space}::$name]]
        }
    } finally {
        interp delete $reader
    }
    return $values
}

# COMMAND LINE
# tclsh of a block generator: -outdir, -point and -design, then the block's
# build proc, which writes the netlist and the bench devices
proc colmatch::block::main {block root arguments} {
    set outdir [file join $root build]
    set point ""
    set design ""
    if {[llength $arguments] % 2} {
        puts stderr "$block: options come in pairs, got {$arguments}"
        exit 2
    }
    foreach {option value} $arguments {
        switch -- $option {
            -outdir { set outdir [file normalize $value] }
            -point { set point [file normalize $value] }
            -design { set design [file normalize $value] }
            default {
                puts stderr "$block: unknown option $option (known: -outdir, -point, -design)"
                exit 2
            }
        }
    }
    if {[catch {
        ${block}::build $outdir $point $design
    } message]} {
        puts stderr "$block: $message"
        exit 1
    }
    puts "$block: [file join $outdir spice $block.spice] [file join $outdir bench $block.spice]"
}
