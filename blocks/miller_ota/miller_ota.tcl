set miller_ota_home [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $miller_ota_home]] colmatch]
package require colmatch

namespace eval miller_ota {
    variable home $::miller_ota_home
    variable root [file dirname [file dirname $home]]
    variable cell miller_ota
    variable ports {vdd vss inp inn out}

    # INSTANCES
    # Name, entry of the design point, and the block net on each port. The
    # pair's A side is the diode side of the load, so the OTA does not invert
    # from inp. first is node 1, plate the end of Rz at Cc; the bias cell's
    # entry is the block ota_bias itself.
    variable instances {
        PAIR   pair   {da diode db first ga inn gb inp s tail}
        LOAD   load   {ref diode out1 first s vss b vss}
        SECOND second {d out g first s vss b vss}
        CC     cc     {top1 plate bot out}
        RZ     rz     {a first b plate sub vss}
        BIAS   bias   {vdd vdd vss vss vbp vbp tail tail out out}
    }

    # With the bottom plate on node 1, Cc's nets swap
    variable plates {
        output {top1 plate bot out}
        node1  {top1 out bot plate}
    }

    variable procs {pair pair load mirror second fet cc mimcap_array rz res_array}
    variable drawn {}                   ;# primitives of the last build, by entry
}

# DESIGN POINT
# Primitive options of each device, checked against the cell names that the
# sizing wrote beside them, and the bench levels from the design file
proc miller_ota::design_point {point_path design_path} {
    variable procs
    set entries [dict keys $procs]
    set point [colmatch::block::read_variables $point_path miller_ota::point [concat $entries bias_mirror cc_bottom cells]]
    set cells [dict get $point cells]
    if {[catch {dict size $cells}]} {
        error "$point_path: cells must be a list of entries and cell names, got {$cells}"
    }
    set options {}
    foreach entry [concat $entries bias_mirror] {
        set procname [expr {$entry eq "bias_mirror" ? "mirror" : [dict get $procs $entry]}]
        set value [dict get $point $entry]
        if {[catch {dict size $value}]} {
            error "$point_path: $entry must be a list of options, got {$value}"
        }
        if {$procname in {pair mirror fet}} {
            foreach key {-device -w -l} {
                if {![dict exists $value $key]} {
                    error "$point_path: $entry {$value} names no $key"
                }
            }
        }
        if {[catch {colmatch::${procname}_name {*}$value} name]} {
            error "$point_path: $entry is no legal $procname: $name"
        }
        if {![dict exists $cells $entry]} {
            error "$point_path: cells names no cell for $entry"
        }
        if {[dict get $cells $entry] ne $name} {
            error "$point_path: $entry {$value} is the cell $name, but cells names [dict get $cells $entry]"
        }
        dict set options $entry $value
    }

    # The load must be a 1:1 mirror, or the first stage is unbalanced
    set ratio [dict get $options load -ratio]
    if {[llength $ratio] != 2 || [lindex $ratio 0] != [lindex $ratio 1]} {
        error "$point_path: load must be a mirror of two equal branches, got -ratio {$ratio}"
    }
    set bottom [dict get $point cc_bottom]
    if {![dict exists $::miller_ota::plates $bottom]} {
        error "$point_path: cc_bottom must be output or node1, got {$bottom}"
    }

    set design [colmatch::block::read_variables $design_path miller_ota {vdd vcm cl}]
    dict with design {}
    foreach name {vdd vcm cl} {
        if {![string is double -strict [set $name]]} {
            error "$design_path: $name must be a number, got {[set $name]}"
        }
    }
    if {$vcm <= 0 || $vcm >= $vdd} {
        error "$design_path: vcm must lie between 0 and vdd ($vdd V), got $vcm"
    }
    if {$cl <= 0 || $cl > 1e-9} {
        error "$design_path: cl must be a load in farad between 0 and 1 nF, got $cl"
    }
    dict create options $options cells $cells cc_bottom $bottom vcm $vcm cl $cl
}

# Instance list of a design point: the nets of Cc follow its bottom plate
proc miller_ota::instances {point} {
    variable instances
    variable plates
    set list {}
    foreach {name entry nets} $instances {
        if {$name eq "CC"} {
            set nets [dict get $plates [dict get $point cc_bottom]]
        }
        lappend list $name $entry $nets
    }
    return $list
}

# Generator call of each primitive entry
proc miller_ota::calls {point} {
    variable procs
    set calls {}
    dict for {entry procname} $procs {
        dict set calls $entry [list $procname {*}[dict get $point options $entry]]
    }
    return $calls
}

# NETLIST
# Nets in each subcircuit's own port order
proc miller_ota::lines {point cells outdir} {
    colmatch::block::instance_lines miller_ota [instances $point] $cells $outdir
}

# Every cell of the design point, the bias cell's too, must be built
proc miller_ota::missing_cells {point outdir} {
    set missing {}
    foreach cell [dict values [dict get $point cells]] {
        foreach kind {mag spice} {
            if {![file exists [file join $outdir $kind $cell.$kind]]} {
                lappend missing $cell.$kind
            }
        }
    }
    return $missing
}

# BENCH VALUES
# The load and common-mode level of every bench, and copies of the bias
# mirror's core diode, tail and output branches for the op bench to meter
# the currents with each drain held at the branch's own voltage.
proc miller_ota::bench_text {point} {
    set lines [list \
        "* Bench values of miller_ota, written by blocks/miller_ota/miller_ota.tcl from" \
        "* blocks/miller_ota/design.tcl and the design point of make sizing" \
        "" \
        ".param cl = [dict get $point cl]" \
        ".param vcm = [dict get $point vcm]" \
        ""]
    set mirror [dict get $point options bias_mirror]
    set device "sky130_fd_pr__[dict get $mirror -device] w=[dict get $mirror -w] l=[dict get $mirror -l] nf=1"
    set fingers [colmatch::mirror_fingers {*}$mirror]
    if {[llength $fingers] != 4} {
        error "miller_ota: bias_mirror needs four branches (core diode and output, M5, M7), got [llength $fingers]"
    }
    foreach {branch role} {core "core diode" tail M5 second M7} count [lreplace $fingers 1 1] {
        lappend lines \
            "* $role, $count fingers" \
            ".subckt miller_ota_$branch d g s" \
            "XCOPY d g s s $device m=$count" \
            ".ends miller_ota_$branch" ""
    }
    return [join $lines \n]
}

# RESISTOR NOISE
# Paths of the res_xhigh_po bodies under a DUT instantiated as XDUT, found
# by walking the netlists; dummies, with both ends on one net, are left out.
# The kit's wrappers (sky130_fd_pr__res_xhigh_po_1p41 and the other widths)
# call the body x0.
proc miller_ota::resistor_paths {text outdir prefix} {
    set paths {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set nodes {}
        set subckt ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            if {$subckt ne ""} {
                lappend nodes $subckt
            }
            set subckt $word
        }
        set path $prefix.[string tolower [lindex $words 0]]
        if {[regexp {^sky130_fd_pr__res_xhigh_po(_\S+)?$} $subckt -> wrapper]} {
            if {[lindex $nodes 0] ne [lindex $nodes 1]} {
                lappend paths [expr {$wrapper eq "" ? $path : "$path.x0"}]
            }
        } elseif {[file exists [file join $outdir spice $subckt.spice]]} {
            set channel [open [file join $outdir spice $subckt.spice]]
            set cell [read $channel]
            close $channel
            lappend paths {*}[resistor_paths $cell $outdir $path]
        }
    }
    return $paths
}

# A noisy resistor, its noiseless negative copy and a test source across
# each body of the schematic. The noise bench writes its own from the run's
# netlist (benches/noise_circuit.tcl), and its test compares the two.
proc miller_ota::noise_text {text outdir} {
    set paths [resistor_paths $text $outdir xdut]
    if {![llength $paths]} {
        error "miller_ota: the netlist holds no res_xhigh_po body"
    }
    set lines [list \
        "* Noise resistors of miller_ota's res_xhigh_po bodies for a DUT named XDUT," \
        "* written by blocks/miller_ota/miller_ota.tcl from the netlists" \
        ""]
    foreach path $paths {
        set name [string map {. _} [string range $path 5 end]]
        set nodes "$path.t1 $path.t2"
        lappend lines "RNOISE_$name $nodes 1e9" "RCANCEL_$name $nodes -1e9 noisy=0" "ITEST_$name $nodes 0"
    }
    return [join $lines \n]
}

# Writes the primitives (drawn in Magic, netlists only in tclsh), the
# block's netlist and the bench values. Returns the cells by entry, and
# keeps each primitive's box and ports for the layout in drawn.
proc miller_ota::build {outdir {point_path ""} {design_path ""}} {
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
    set cells {}
    variable drawn {}
    dict for {entry call} [calls $point] {
        set primitive [colmatch::block::primitive [lindex $call 0] {*}[lrange $call 1 end] -outdir $outdir]
        dict set drawn $entry $primitive
        dict set cells $entry [dict get $primitive cell]
    }
    dict set cells bias ota_bias
    set text [colmatch::netlist::frame $cell $ports [lines $point $cells $outdir]]
    colmatch::netlist::write_text [file join $outdir spice] $cell $text
    colmatch::netlist::write_text [file join $outdir bench] $cell [bench_text $point]
    colmatch::netlist::write_text [file join $outdir bench] ${cell}_noise [noise_text $text $outdir]
    return $cells
}

# MAIN
if {![namespace exists ::magic] && [info exists argv0] &&
        [file normalize $argv0] eq [file normalize [info script]]} {
    colmatch::block::main miller_ota $miller_ota::root $argv
}
