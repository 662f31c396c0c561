if {![info exists ::colmatch::rules::res_length_extra]} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] rules.tcl]
}

namespace eval colmatch::sizing::resistor {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable sheet_files {nominal parameters_res_nom.spice high parameters_res_high.spice low parameters_res_low.spice}
    variable plate_files {nominal parameters_cap_nom.spice high parameters_cap_high.spice low parameters_cap_low.spice}
    variable processes {tt ss ff sf fs}
    variable kit ""                     ;# folder of the model files, the kit's own when empty
    variable models {}                  ;# by path
    variable values {}                  ;# by path and name
}

package provide colmatch::sizing::resistor 0.1

# KIT FILES

proc colmatch::sizing::resistor::kit_file {name} {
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

proc colmatch::sizing::resistor::read_text {path what} {
    if {![file exists $path]} {
        error "no $what file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A parameter written {nominal+corner_factor*offset}. sky130.lib.spice sets
# corner_factor to 1 in every section, and the statistical terms after the
# braces are off outside its mc section.
proc colmatch::sizing::resistor::parameter {path name} {
    variable number
    variable values
    if {[dict exists $values $path $name]} {
        return [dict get $values $path $name]
    }
    foreach line [split [read_text $path parameter] \n] {
        if {![regexp "^\\.param\\s+$name\\s*=" $line]} {
            continue
        }
        if {![regexp "=\\s*\\{\\s*($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*\\}" \
                $line -> nominal offset]} {
            error "parameter $name in $path is not readable: [string trim $line]"
        }
        set value [expr {double($nominal) + double($offset)}]
        dict set values $path $name $value
        return $value
    }
    error "no parameter $name in $path"
}

# The lines of a subcircuit, from .subckt to its .ends
proc colmatch::sizing::resistor::subcircuit {text name path} {
    if {![regexp -line -indices "^\\.subckt\\s+$name\\s" $text start]
            || ![regexp -line -indices -start [lindex $start 0] "^\\.ends\\s+$name\\s*\$" $text end]} {
        error "no $name subcircuit in $path"
    }
    string range $text [lindex $start 0] [lindex $end 1]
}

# Terms of sky130_fd_pr__res_xhigh_po in models_resistors.spice. Each is
# matched on the kit's own expression, so a kit that writes its model in
# another form is refused rather than misread.
proc colmatch::sizing::resistor::model {{path ""}} {
    variable number
    variable models
    if {$path eq ""} {
        set path [kit_file models_resistors.spice]
    }
    if {[dict exists $models $path]} {
        return [dict get $models $path]
    }
    set text [read_text $path model]
    set body [subcircuit $text sky130_fd_pr__res_xhigh_po $path]
    # The pattern of a number stands as @ in each expression.
    set patterns {
        leff {leff\s*=\s*\{l-(@)\}} {offset}
        weff {weff\s*=\s*\{w-(@)\+(@)\*sw_polycd\}} {narrowing polycd_factor}
        rhead0 {rhead0\s*=\s*\{(@)/\(weff-(@)\*max\((@)-w,0\)\+(@)\)\}} {head head_crowding head_crowding_width head_width}
        rbody0 {rbody0\s*=\s*\{sw_sky130_fd_pr__res_xhigh_po_rs\*leff/\(weff-(@)\*max\((@)-w,0\)\)\}} {crowding crowding_width}
        rhead {rhead\s*=\s*\{rhead0\*sw_poly_head_res\*} {}
        rbody {rbody\s*=\s*\{rbody0\*\(1\+} {}
        body {\nrbody \S+ \S+ resbody r = \{rbody\*\(1-bp2\+bp2\*sqrt\(1\+} {}
        resbody {\.model resbody r tc1 = \{(@)-(@)\*sw_sky130_fd_pr__res_xhigh_po_rs\} tc2 = (@) tnom = (@)} {tc1_a tc1_b tc2 tnom}
        reshead {\.model reshead r tc1 = (@) tc2 = (@) tnom = (@)} {head_tc1 head_tc2 head_tnom}
    }
    set terms {}
    foreach {term pattern names} $patterns {
        set found [regexp -inline [string map [list @ $number] $pattern] $body]
        if {![llength $found]} {
            error "the $term of sky130_fd_pr__res_xhigh_po in $path is not readable"
        }
        foreach name $names value [lrange $found 1 end] {
            dict set terms $name [expr {double($value)}]
        }
    }

    # Heads and plates, by their instances. Every instance of the kind must
    # have the known form, so a changed one is refused rather than left out.
    set heads [llength [regexp -all -inline -line {^rend\d+ \S+ \S+ reshead r = \{rhead\}\s*$} $body]]
    if {!$heads || $heads != [llength [regexp -all -inline -line {^rend} $body]]} {
        error "the heads of sky130_fd_pr__res_xhigh_po in $path are not readable"
    }
    dict set terms heads $heads
    set plate_pattern [string map [list @ $number] \
        {^xc\d+ \S+ sub sky130_fd_pr__model__parasitic__cap_p2ps w = \{weff\} l = \{l\+(@)\} m = (@)\s*$}]
    set plates [regexp -all -inline -line $plate_pattern $body]
    set extensions [lsort -unique [lmap {line extension share} $plates {expr {double($extension)}}]]
    if {![llength $plates] || [llength $plates] / 3 != [llength [regexp -all -inline -line {^xc} $body]]
            || [llength $extensions] != 1} {
        error "the plate capacitance of sky130_fd_pr__res_xhigh_po in $path is not readable"
    }
    dict set terms plate_extension [lindex $extensions 0]
    dict set terms plate [tcl::mathop::+ {*}[lmap {line extension share} $plates {expr {double($share)}}]]

    dict set models $path $terms
    return $terms
}

# CONDITIONS
# sheet is the kit's resistor corner (nominal, high or low), process the
# transistor corner whose sw_polycd applies, and coefficient 1 applies the
# body's tc1 and tc2, which ngspice drops. The heads always have theirs.
proc colmatch::sizing::resistor::conditions {procname conditions} {
    variable sheet_files
    variable processes
    set names {sheet process temperature coefficient}
    if {[catch {dict size $conditions}] || [llength $conditions] % 2} {
        error "colmatch::sizing::resistor::$procname: conditions must be a list of names and values, got {$conditions}"
    }
    foreach name $names {
        if {![dict exists $conditions $name]} {
            error "colmatch::sizing::resistor::$procname: conditions have no $name (they need [join $names {, }])"
        }
    }
    foreach name [dict keys $conditions] {
        if {$name ni $names} {
            error "colmatch::sizing::resistor::$procname: conditions have an unknown entry $name"
        }
    }
    dict with conditions {}
    if {![dict exists $sheet_files $sheet]} {
        error "colmatch::sizing::resistor::$procname: sheet $sheet is not one of [join [dict keys $sheet_files] {, }]"
    }
    if {$process ni $processes} {
        error "colmatch::sizing::resistor::$procname: process $process is not one of [join $processes {, }]"
    }
    if {![string is double -strict $temperature] || ![regexp {\d} $temperature]} {
        error "colmatch::sizing::resistor::$procname: temperature must be a number in C, got {$temperature}"
    }
    if {$coefficient ni {0 1}} {
        error "colmatch::sizing::resistor::$procname: coefficient must be 0 or 1, got {$coefficient}"
    }
    return $conditions
}

proc colmatch::sizing::resistor::sheet {name} {
    variable sheet_files
    parameter [kit_file [dict get $sheet_files $name]] sw_sky130_fd_pr__res_xhigh_po_rs
}

# Body resistance at a temperature over its value at tnom, with the tc1 of
# the sheet's corner
proc colmatch::sizing::resistor::body_factor {sheet temperature} {
    set terms [model]
    set tc1 [expr {[dict get $terms tc1_a] - [dict get $terms tc1_b] * [sheet $sheet]}]
    set delta [expr {$temperature - [dict get $terms tnom]}]
    expr {1.0 + $tc1 * $delta + [dict get $terms tc2] * $delta ** 2}
}

proc colmatch::sizing::resistor::head_factor {temperature} {
    set terms [model]
    set delta [expr {$temperature - [dict get $terms head_tnom]}]
    expr {1.0 + [dict get $terms head_tc1] * $delta + [dict get $terms head_tc2] * $delta ** 2}
}

# SEGMENTS
# The kit adds sw_polycd, which its parameter files give in metres, to a width
# in um, so it moves weff by about 1e-8 um. It is added as the kit writes it.
proc colmatch::sizing::resistor::width {width process} {
    set terms [model]
    set polycd [parameter [kit_file parameters_fet_$process.spice] sw_polycd]
    expr {$width - [dict get $terms narrowing] + [dict get $terms polycd_factor] * $polycd}
}

# One segment of netlist length l (the drawn body plus the extraction's
# extension): its body and one head in ohm. The voltage and substrate terms
# are left out; they stay under 0.1 % at the arrays' 0.1 V and in the bias
# cell.
proc colmatch::sizing::resistor::segment {width length conditions} {
    variable sheet_files
    set conditions [conditions segment $conditions]
    dict with conditions {}
    set terms [model]
    set weff [width $width $process]
    set body_width [expr {$weff - [dict get $terms crowding] * max([dict get $terms crowding_width] - $width, 0.0)}]
    set head_width [expr {$weff - [dict get $terms head_crowding] * max([dict get $terms head_crowding_width] - $width, 0.0) + [dict get $terms head_width]}]
    set body [expr {[sheet $sheet] * ($length - [dict get $terms offset]) / $body_width}]
    if {$coefficient} {
        set body [expr {$body * [body_factor $sheet $temperature]}]
    }
    set head_share [parameter [kit_file [dict get $sheet_files $sheet]] sw_poly_head_res]
    set head [expr {$head_share * [dict get $terms head] / $head_width * [head_factor $temperature]}]
    dict create body $body head $head body_width $body_width
}

# Segments as {width length} pairs of netlist lengths, in series
proc colmatch::sizing::resistor::segments_ohm {segments conditions} {
    if {![llength $segments]} {
        error "colmatch::sizing::resistor::segments_ohm: no segments"
    }
    conditions segments_ohm $conditions
    set heads [dict get [model] heads]
    set total 0.0
    foreach segment $segments {
        lassign $segment width length
        set ohm [segment $width $length $conditions]
        set total [expr {$total + [dict get $ohm body] + $heads * [dict get $ohm head]}]
    }
    return $total
}

# ARRAYS
# A res_array's options; its taps and dummies leave the resistance from a to
# b as it is.
proc colmatch::sizing::resistor::array_options {procname array} {
    if {[catch {dict size $array}] || [llength $array] % 2} {
        error "colmatch::sizing::resistor::$procname: the array must be a list of options and values, got {$array}"
    }
    foreach option {-width -length -segments} {
        if {![dict exists $array $option]} {
            error "colmatch::sizing::resistor::$procname: the array has no $option"
        }
    }
    foreach option {-width -length} {
        set value [dict get $array $option]
        if {![string is double -strict $value] || ![regexp {\d} $value] || $value <= 0} {
            error "colmatch::sizing::resistor::$procname: $option must be a positive number in um, got {$value}"
        }
    }
    set segments [dict get $array -segments]
    if {![string is integer -strict $segments] || $segments < 1} {
        error "colmatch::sizing::resistor::$procname: -segments must be a whole number of at least 1, got {$segments}"
    }
    return $array
}

proc colmatch::sizing::resistor::netlist_length {length} {
    expr {$length + $::colmatch::rules::res_length_extra / 1000.0}
}

# Resistance from a to b in ohm
proc colmatch::sizing::resistor::resistance {array conditions} {
    set array [array_options resistance $array]
    conditions resistance $conditions
    set length [netlist_length [dict get $array -length]]
    segments_ohm [lrepeat [dict get $array -segments] [list [dict get $array -width] $length]] $conditions
}

# Body length of each segment for a resistance, the inverse of resistance
proc colmatch::sizing::resistor::length {width segments resistance conditions} {
    array_options length [list -width $width -length 1 -segments $segments]
    conditions length $conditions
    if {![string is double -strict $resistance] || ![regexp {\d} $resistance] || $resistance <= 0} {
        error "colmatch::sizing::resistor::length: the resistance must be a positive number in ohm, got {$resistance}"
    }
    set terms [model]
    set unit [segment $width [expr {[dict get $terms offset] + 1.0}] $conditions]
    set heads [expr {[dict get $terms heads] * [dict get $unit head]}]
    set share [expr {double($resistance) / $segments}]
    if {$share <= $heads} {
        error [format "colmatch::sizing::resistor::length: %.6g ohm in %d segments is no more than their heads" $resistance $segments]
    }
    expr {($share - $heads) / [dict get $unit body] + [dict get $terms offset] - [netlist_length 0.0]}
}

# Poly area under the plate capacitance of the kit's model (um2)
proc colmatch::sizing::resistor::plate_area {array conditions} {
    set array [array_options plate_area $array]
    set conditions [conditions plate_area $conditions]
    set terms [model]
    set length [expr {[netlist_length [dict get $array -length]] + [dict get $terms plate_extension]}]
    expr {[dict get $array -segments] * [dict get $terms plate] * [width [dict get $array -width] [dict get $conditions process]] * $length}
}

# Capacitance per um2 of sky130_fd_pr__model__parasitic__cap_p2ps in
# models_capacitors.spice, before the corner's sw_fox_poly_cap
proc colmatch::sizing::resistor::plate_model {{path ""}} {
    variable number
    variable models
    if {$path eq ""} {
        set path [kit_file models_capacitors.spice]
    }
    if {[dict exists $models $path]} {
        return [dict get $models $path]
    }
    set text [read_text $path model]
    set body [subcircuit $text sky130_fd_pr__model__parasitic__cap_p2ps $path]
    if {![regexp "crpf_precision\\s*=\\s*($number)" $body -> precision] ||
            ![regexp "\\nc0 r0 sub\\s+c = \\{l\\*w\\*crpf_precision\\*($number)\\*sw_fox_poly_cap\\}" $body -> scale]} {
        error "the capacitance of sky130_fd_pr__model__parasitic__cap_p2ps in $path is not readable"
    }
    set area [expr {double($precision) * double($scale)}]
    dict set models $path $area
    return $area
}

# Plate capacitance of the whole array to the substrate (F)
proc colmatch::sizing::resistor::plate_capacitance {array conditions} {
    variable plate_files
    set area [plate_area $array $conditions]
    set share [parameter [kit_file [dict get $plate_files [dict get $conditions sheet]]] sw_fox_poly_cap]
    expr {$area * [plate_model] * $share}
}
