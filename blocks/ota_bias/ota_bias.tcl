set ota_bias_home [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $ota_bias_home]] colmatch]
package require colmatch
source [file join $ota_bias_home design.tcl]

namespace eval ota_bias {
    variable home $::ota_bias_home
    variable root [file dirname [file dirname $home]]
    variable cell ota_bias
    variable ports {vdd vss vbp tail out}

    # The OTA's bias mirror, set from the design point by build
    variable mirror {}
    variable drawn {}                   ;# primitives of the last build, by entry

    # INSTANCES
    # Name, entry of design.tcl, and the block net on each primitive port.
    # The nfet gate line is gate, the top of R is top; sense, latch and foot
    # belong to the start-up. The mirror's out2 and out3 are M5 and M7 of
    # the OTA.
    variable instances {
        MIRROR     mirror             {ref vbp out1 gate out2 tail out3 out s vdd}
        PAIR       pair               {da vbp db gate ga gate gb gate sa top sb e1 b vss}
        R          resistor           {a top b e8 sub vss}
        PNP        pnp                {e1 e1 e8 e8 b vss c vss}
        DEFAULT    startup_switch     {d sense g gate s vbp b vdd}
        HOLD       startup_hold       {d sense g latch s vbp b vdd}
        LATCH_UP   startup_hold       {d latch g sense s vdd b vdd}
        LATCH_DOWN startup_latch_down {d latch g sense s vss b vss}
        SENSE      startup_sense      {d sense g gate s foot b vss}
        FOOT       startup_sense      {d foot g foot s vss b vss}
        INJECT     startup_switch     {d gate g latch s vdd b vdd}
        PULL       startup_pull       {d vbp g sense s vss b vss}
    }

    variable procs {
        mirror mirror pair pair resistor res_array pnp pnp_array
        startup_switch fet startup_hold fet startup_latch_down fet startup_sense fet
        startup_pull fet
    }
}

# Generator call of each entry in use
proc ota_bias::calls {} {
    variable instances
    variable procs
    set calls {}
    foreach {name entry nets} $instances {
        if {![dict exists $procs $entry]} {
            error "ota_bias: instance $name uses $entry, which design.tcl does not define"
        }
        if {[set ::ota_bias::$entry] eq ""} {
            error "ota_bias: instance $name has no $entry yet, which comes from the design point"
        }
        dict set calls $entry [list [dict get $procs $entry] {*}[set ::ota_bias::$entry]]
    }
    return $calls
}

# Nets in each primitive's own port order
proc ota_bias::lines {cells outdir} {
    variable instances
    colmatch::block::instance_lines ota_bias $instances $cells $outdir
}

# DESIGN POINT
# The OTA's bias mirror (core diode and output, M5, M7) and M5's drain
# voltage from the design point that make sizing writes, with the fingers of
# each branch, and the OTA's common-mode level from its design file
proc ota_bias::design_point {point_path design_path} {
    set point [colmatch::block::read_variables $point_path miller_ota::point {bias_mirror tail_units second_units tail_voltage}]
    set mirror [dict get $point bias_mirror]
    foreach name {tail_units second_units} {
        set value [dict get $point $name]
        if {![string is integer -strict $value] || $value < 1} {
            error "$point_path: $name must be a whole count of at least 1, got {$value}"
        }
    }
    set units [list 1 1 [dict get $point tail_units] [dict get $point second_units]]
    if {[catch {dict get $mirror -ratio} ratio] || $ratio ne $units} {
        error "$point_path: bias_mirror {$mirror} needs -ratio {$units}"
    }

    # The primitive would fill in a missing unit size with its own default
    foreach key {-device -w -l} {
        if {![dict exists $mirror $key]} {
            error "$point_path: bias_mirror {$mirror} names no $key"
        }
    }
    if {[catch {colmatch::mirror_fingers {*}$mirror} fingers]} {
        error "$point_path: bias_mirror is no legal mirror: $fingers"
    }
    if {![string match pfet_* [dict get $mirror -device]]} {
        error "$point_path: bias_mirror must be a pfet mirror, got [dict get $mirror -device]"
    }
    set design [colmatch::block::read_variables $design_path miller_ota {vdd vcm}]
    dict with design {}
    foreach name {vdd vcm} {
        if {![string is double -strict [set $name]]} {
            error "$design_path: $name must be a voltage, got {[set $name]}"
        }
    }
    if {$vcm <= 0 || $vcm >= $vdd} {
        error "$design_path: vcm must lie between 0 and vdd ($vdd V), got $vcm"
    }
    set tail [dict get $point tail_voltage]
    if {![string is double -strict $tail]} {
        error "$point_path: tail_voltage must be a voltage, got {$tail}"
    }
    if {$tail <= 0 || $tail >= $vdd} {
        error "$point_path: tail_voltage must lie between 0 and vdd ($vdd V), got $tail"
    }
    dict create mirror $mirror unit [dict filter $mirror key -device -w -l] fingers $fingers \
        vcm $vcm tail_voltage $tail
}

# BENCH DEVICES
# Subcircuits that the benches of the cell include, so that no bench types a
# size: the drains of M5 and M7 held where the OTA holds them, one ratio
# unit of the mirror family as a current meter, and a copy of R.
proc ota_bias::bench_text {point cells outdir} {
    set lines [list \
        "* Bench devices of ota_bias, written by blocks/ota_bias/ota_bias.tcl from the" \
        "* design point of miller_ota (make sizing) and the design files of both blocks" \
        ""]

    # LOAD
    lassign [dict get $point fingers] diode output tail second
    lappend lines \
        "* Drains of M5 ($tail fingers) at the OTA's tail and of M7 ($second fingers)" \
        "* at its common-mode level" \
        ".subckt ota_bias_load tail out" \
        "VTAIL tail 0 [dict get $point tail_voltage]" \
        "VOUT out 0 [dict get $point vcm]" \
        ".ends ota_bias_load" ""

    # COPY
    set unit [dict get $point unit]
    set ratio [dict get $point mirror -ratio]
    set per_unit [expr {$diode / [lindex $ratio 0]}]
    lappend lines \
        "* One unit of the mirror family, $per_unit fingers" \
        ".subckt ota_bias_copy d g s" \
        "XCOPY d g s s sky130_fd_pr__[dict get $unit -device] w=[dict get $unit -w] l=[dict get $unit -l] nf=1 m=$per_unit" \
        ".ends ota_bias_copy" ""

    # RESISTOR
    set resistor [dict get $cells resistor]
    set ports [colmatch::block::subckt_ports ota_bias [file join $outdir spice $resistor.spice] $resistor]
    if {[lsort $ports] ne {a b sub}} {
        error "ota_bias: the bench copy of R needs the ports a b sub, but $resistor has {$ports}"
    }
    lappend lines \
        "* The core's resistor array" \
        ".subckt ota_bias_rcopy a b sub" \
        "XR [join $ports] $resistor" \
        ".ends ota_bias_rcopy"
    return [join $lines \n]\n
}

# Draws every primitive (in Magic) or writes only its netlist (in tclsh),
# then writes the block's netlist and the bench devices. Returns the
# primitive cells by entry, and keeps each primitive's box and ports for the
# layout in drawn.
proc ota_bias::build {outdir {point_path ""} {design_path ""}} {
    variable cell
    variable ports
    variable root
    if {$point_path eq ""} {
        set point_path [file join $root build sizing miller_ota.tcl]
    }
    if {$design_path eq ""} {
        set design_path [file join $root blocks miller_ota design.tcl]
    }
    set point [design_point $point_path $design_path]
    variable mirror [dict get $point mirror]
    set cells {}
    variable drawn {}
    dict for {entry call} [calls] {
        set primitive [colmatch::block::primitive [lindex $call 0] {*}[lrange $call 1 end] -outdir $outdir]
        dict set drawn $entry $primitive
        dict set cells $entry [dict get $primitive cell]
    }
    set text [colmatch::netlist::frame $cell $ports [lines $cells $outdir]]
    colmatch::netlist::write_text [file join $outdir spice] $cell $text
    colmatch::netlist::write_text [file join $outdir bench] $cell [bench_text $point $cells $outdir]
    return $cells
}

# MAIN
if {![namespace exists ::magic] && [info exists argv0] &&
        [file normalize $argv0] eq [file normalize [info script]]} {
    colmatch::block::main ota_bias $ota_bias::root $argv
}
