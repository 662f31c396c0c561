set ota_bias_home [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $ota_bias_home]] colmatch]
package require colmatch
source [file join $ota_bias_home design.tcl]

namespace eval ota_bias {
    variable home $::ota_bias_home
    variable cell ota_bias
    variable ports {vdd vss vbp}

    # INSTANCES
    # Name, entry of design.tcl, and the block net on each primitive port.
    # The nfet gate line is gate, the top of R is top; sense, latch and foot
    # belong to the start-up.
    variable instances {
        MIRROR     mirror             {ref vbp out1 gate s vdd}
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
    }

    variable procs {
        mirror mirror pair pair resistor res_array pnp pnp_array
        startup_switch fet startup_hold fet startup_latch_down fet startup_sense fet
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
        dict set calls $entry [list [dict get $procs $entry] {*}[set ::ota_bias::$entry]]
    }
    return $calls
}

proc ota_bias::subckt_ports {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "ota_bias: no subcircuit $cell in $path"
}

# Nets in each primitive's own port order
proc ota_bias::lines {cells outdir} {
    variable instances
    set lines {}
    foreach {name entry nets} $instances {
        set cell [dict get $cells $entry]
        set ports [subckt_ports [file join $outdir spice $cell.spice] $cell]
        if {[lsort [dict keys $nets]] ne [lsort $ports]} {
            error "ota_bias: instance $name names ports {[dict keys $nets]}, but $cell has {$ports}"
        }
        set nodes [lmap port $ports {dict get $nets $port}]
        lappend lines "X$name [join $nodes] $cell"
    }
    return $lines
}

# Draws every primitive (in Magic) or writes only its netlist (in tclsh),
# then writes the block's netlist. Returns the primitive cells by entry.
proc ota_bias::build {outdir} {
    variable cell
    variable ports
    set cells {}
    dict for {entry call} [calls] {
        dict set cells $entry [colmatch::[lindex $call 0] {*}[lrange $call 1 end] -outdir $outdir]
    }
    set text [colmatch::netlist::frame $cell $ports [lines $cells $outdir]]
    colmatch::netlist::write_text [file join $outdir spice] $cell $text
    return $cells
}

# MAIN
if {![namespace exists ::magic] && [info exists argv0] &&
        [file normalize $argv0] eq [file normalize [info script]]} {
    set outdir [file join [file dirname [file dirname $ota_bias::home]] build]
    foreach {option value} $argv {
        switch -- $option {
            -outdir { set outdir [file normalize $value] }
            default {
                puts stderr "ota_bias: unknown option $option (known: -outdir)"
                exit 2
            }
        }
    }
    if {[llength $argv] % 2} {
        puts stderr "ota_bias: options come in pairs, got {$argv}"
        exit 2
    }
    if {[catch {
        ota_bias::build $outdir
    } message]} {
        puts stderr "ota_bias: $message"
        exit 1
    }
    puts "ota_bias: [file join $outdir spice ota_bias.spice]"
}
