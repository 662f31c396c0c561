namespace eval colmatch::mismatch {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable kit ""                     ;# folder of the model files, the kit's own when empty
    variable texts {}                   ;# by path
}

package provide colmatch::mismatch 0.1

# KIT FILES

proc colmatch::mismatch::kit_file {name} {
    global env
    variable kit
    if {$kit ne ""} {
        return [file join $kit $name]
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file join $env(PDK_ROOT) sky130A libs.tech combined continuous $name
}

proc colmatch::mismatch::read_text {path what} {
    variable texts
    if {[dict exists $texts $path]} {
        return [dict get $texts $path]
    }
    if {![file exists $path]} {
        error "no $what file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    dict set texts $path $text
    return $text
}

# PELGROM COEFFICIENT
# A_VT of a device in V um, from sw_mm_vth0_sky130_fd_pr__DEVICE in
# models_global.spice. The kit's subcircuit in models_fet.spice must apply it
# as its only mismatch term, AGAUSS(0,1,1) / sqrt(l w mult) on delvto with l
# and w in um. Its deltox line (the current factor) is commented out in the
# kit, so a kit that turns it or any other statistical term on is refused.
# mismatch_factor is 1 in every section of sky130.lib.spice and is not read.
proc colmatch::mismatch::vth_coefficient {device} {
    variable number
    set name sw_mm_vth0_sky130_fd_pr__$device
    set path [kit_file models_global.spice]
    set text [read_text $path model]
    if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "no parameter $name in $path"
    }
    if {![regexp "^$number\$" $value] || $value <= 0} {
        error "parameter $name in $path is $value, not a positive number"
    }

    set path [kit_file models_fet.spice]
    set text [read_text $path model]
    set subckt sky130_fd_pr__$device
    if {![regexp -line -indices "^\\.subckt\\s+$subckt\\s" $text start]
            || ![regexp -line -indices -start [lindex $start 0] "^\\.ends\\s+$subckt\\s*\$" $text end]} {
        error "no $subckt subcircuit in $path"
    }
    set terms {}
    foreach line [split [string range $text [lindex $start 0] [lindex $end 1]] \n] {
        if {![string match {\**} [string trim $line]] && [string match -nocase *mc_mm_switch* $line]} {
            lappend terms [string trim $line]
        }
    }
    # The term must be a summand of delvto itself, outside every bracket and
    # not scaled after it, so the draw shifts VT by exactly its own sigma.
    set term "+$name*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    set line [lindex $terms 0]
    set at [string first $term $line]
    set before [string range $line 0 $at]
    set after [string index $line [expr {$at + [string length $term]}]]
    if {[llength $terms] != 1 || ![regexp {^\+\s*delvto\s*=\s*\{} $line] || $at < 0
            || [regexp -all {\(} $before] != [regexp -all {\)} $before] || $after ni {+ - \} ""}} {
        error "the mismatch of $subckt in $path is not one VT term on delvto: [join $terms { | }]"
    }
    expr {double($value)}
}

# MATCHED SIDES
# The fingers of a cell whose drain and gate are on the given ports, as a
# dict of device, fingers, width and length (um). Every finger must be the
# same device of the same size, one instance each.
proc colmatch::mismatch::side {netlist cell drain gate} {
    variable number
    set text [read_text $netlist netlist]
    if {![regexp -line -indices "^\\.subckt\\s+$cell\\s" $text start]
            || ![regexp -line -indices -start [lindex $start 0] "^\\.ends\\s+$cell\\s*\$" $text end]} {
        error "no $cell subcircuit in $netlist"
    }
    set sizes {}
    set fingers 0
    foreach line [split [string range $text [lindex $start 0] [lindex $end 1]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]
                || [lindex $words 1] ne $drain || [lindex $words 2] ne $gate} {
            continue
        }
        if {![regexp "^\\S+ \\S+ \\S+ \\S+ \\S+ sky130_fd_pr__(\\w+) w=($number) l=($number) nf=1\$" \
                [join $words " "] -> device width length]} {
            error "finger [lindex $words 0] of $cell is not one plain device: [string trim $line]"
        }
        lappend sizes [list $device [expr {double($width)}] [expr {double($length)}]]
        incr fingers
    }
    if {!$fingers} {
        error "$cell has no finger from drain $drain and gate $gate"
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "the fingers of $cell on $drain differ: [lsort -unique $sizes]"
    }
    lassign [lindex $sizes 0] device width length
    dict create device $device fingers $fingers width $width length $length
}

# Sigma of the threshold of a side, in V, with every finger drawn apart
proc colmatch::mismatch::sigma_vt {side} {
    foreach key {device fingers width length} {
        if {![dict exists $side $key]} {
            error "side has no $key"
        }
    }
    set area [expr {[dict get $side fingers] * [dict get $side width] * [dict get $side length]}]
    if {$area <= 0} {
        error "side has no gate area"
    }
    expr {[vth_coefficient [dict get $side device]] / sqrt($area)}
}

# OFFSET ESTIMATE
# Input offset sigma of a five-transistor first stage, in mV: both sides of
# the pair, and both sides of the load mirror scaled by gm3 / gm1. gm1 is one
# side of the pair and gm3 the mirror's diode, in the same unit.
proc colmatch::mismatch::offset_sigma {pair load gm1 gm3} {
    variable number
    foreach {name value} [list gm1 $gm1 gm3 $gm3] {
        if {![regexp "^$number\$" $value] || $value <= 0} {
            error "$name $value is not a positive number"
        }
    }
    if {[llength $pair] != 2 || [llength $load] != 2} {
        error "the pair and the load need two sides each"
    }
    set ratio [expr {double($gm3) / $gm1}]
    set pair_vt [lmap side $pair {expr {1e3 * [sigma_vt $side]}}]
    set load_vt [lmap side $load {expr {1e3 * [sigma_vt $side]}}]
    set pair_mv [expr {hypot([lindex $pair_vt 0], [lindex $pair_vt 1])}]
    set load_mv [expr {$ratio * hypot([lindex $load_vt 0], [lindex $load_vt 1])}]
    dict create pair_vt_mv $pair_vt load_vt_mv $load_vt gm_ratio $ratio \
        pair_mv $pair_mv load_mv $load_mv sigma_mv [expr {hypot($pair_mv, $load_mv)}]
}

# Measured over estimated; an error when it is further from 1 than tolerance
proc colmatch::mismatch::against {measured estimate tolerance} {
    variable number
    foreach {name value} [list measured $measured estimate $estimate tolerance $tolerance] {
        if {![regexp "^$number\$" $value] || $value <= 0} {
            error "$name $value is not a positive number"
        }
    }
    set ratio [expr {double($measured) / $estimate}]
    if {abs($ratio - 1) > $tolerance} {
        error [format "measured %.4g against estimated %.4g is %.3f, outside 1 +/- %g" \
            $measured $estimate $ratio $tolerance]
    }
    return $ratio
}
