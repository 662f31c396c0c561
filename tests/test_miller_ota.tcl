source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root blocks miller_ota miller_ota.tcl]
set cases [file join $root tests cases]
set runs [pwd]

proc case {name} {
    global cases
    file join $cases $name
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# .subckt line and instance lines of one subcircuit
proc subckt {path name} {
    set header ""
    set lines {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        switch -- [lindex $line 0] {
            .subckt {
                set inside [expr {[lindex $line 1] eq $name}]
                if {$inside} {
                    set header $line
                }
            }
            .ends { set inside 0 }
            default {
                if {$inside && $line ne "" && ![string match {\**} $line]} {
                    lappend lines $line
                }
            }
        }
    }
    if {$header eq ""} {
        error "no subcircuit $name in $path"
    }
    return [list $header $lines]
}

# Problems of a block netlist: ports, one instance of each cell, nothing
# but subcircuits of ours, no m=
proc netlist_problems {path cells} {
    lassign [subckt $path miller_ota] header lines
    set problems {}
    if {[lrange $header 2 end] ne {vdd vss inp inn out}} {
        lappend problems "ports {[lrange $header 2 end]}"
    }
    set found {}
    foreach line $lines {
        if {![string match {[Xx]*} $line]} {
            lappend problems "element {$line}"
            continue
        }
        if {[regexp {(?:^|\s)m\s*=} $line]} {
            lappend problems "m= on {$line}"
        }
        set words [lsearch -all -inline -not -glob [lrange $line 1 end] *=*]
        lappend found [lindex $words end]
    }
    set wanted [lsort [concat [dict values $cells] ota_bias]]
    if {[lsort $found] ne $wanted} {
        lappend problems "cells {[lsort $found]}, expected {$wanted}"
    }
    return $problems
}

# Cells of the [library] list of a sign-off configuration
proc library_cells {path} {
    set inside 0
    set listing 0
    set closed 0
    set cells {}
    foreach line [split [read_file $path] \n] {
        regsub {#.*$} $line {} line
        set line [string trim $line]
        if {$line eq ""} continue
        if {$listing} {
            if {[string match {\[*} $line]} {
                error "$path: the library's cells list is not closed"
            }
            foreach {match name} [regexp -all -inline {"([^"]*)"} $line] {
                lappend cells $name
            }
            if {[string match *\] $line]} {
                set listing 0
                set closed 1
            }
        } elseif {[regexp {^\[+([^\]]*)\]+$} $line -> section]} {
            set inside [expr {$section eq "library"}]
        } elseif {$inside && [regexp {^cells\s*=\s*\[(.*)$} $line -> rest]} {
            set listing 1
            foreach {match name} [regexp -all -inline {"([^"]*)"} $rest] {
                lappend cells $name
            }
            if {[string match *\] $rest]} {
                set listing 0
                set closed 1
            }
        }
    }
    if {$listing} {
        error "$path: the library's cells list is not closed"
    }
    if {!$closed} {
        error "$path: no cells list under \[library\]"
    }
    return $cells
}

proc missing_from_library {point_cells toml} {
    set listed [library_cells $toml]
    set missing {}
    dict for {entry cell} $point_cells {
        if {$cell ni $listed} {
            lappend missing $cell
        }
    }
    return $missing
}

# DESIGN POINT
set made_up [miller_ota::design_point [case ota_point_ok.tcl] [case ota_design_ok.tcl]]
harness::expect "ota: design point of the made-up OTA" {
    list [dict get $made_up cc_bottom] [dict get $made_up vcm] [dict get $made_up cl] \
        [dict get $made_up options second]
} {output 0.35 2e-12 {-device nfet_01v8 -w 4 -l 0.25 -fingers 10}}

foreach {label point design pattern} {
    "missing point file"     ota_point_absent.tcl      ota_design_ok.tcl "cannot read *ota_point_absent.tcl"
    "garbled point file"     ota_point_garbled.tcl     ota_design_ok.tcl "*ota_point_garbled.tcl does not read as Tcl: *"
    "point without cells"    ota_point_no_cells.tcl    ota_design_ok.tcl "*ota_point_no_cells.tcl sets no miller_ota::point::cells"
    "stale cell name"        ota_point_stale_cell.tcl  ota_design_ok.tcl "*ota_point_stale_cell.tcl: second * is the cell cm_fet_nfet_w4_l0p25_f10_d1, but cells names cm_fet_nfet_w4_l0p25_f12_d1"
    "second without width"   ota_point_no_width.tcl    ota_design_ok.tcl "*ota_point_no_width.tcl: second * names no -w"
    "odd pair fingers"       ota_point_odd_pair.tcl    ota_design_ok.tcl "*ota_point_odd_pair.tcl: pair is no legal pair: *-fingers must be even*"
    "unequal load"           ota_point_load_ratio.tcl  ota_design_ok.tcl "*ota_point_load_ratio.tcl: load must be a mirror of two equal branches, got -ratio {1 2}"
    "unknown bottom plate"   ota_point_bottom.tcl      ota_design_ok.tcl "*ota_point_bottom.tcl: cc_bottom must be output or node1, got {top}"
    "missing design file"    ota_point_ok.tcl          ota_design_absent.tcl "cannot read *ota_design_absent.tcl"
    "design without load"    ota_point_ok.tcl          ota_design_no_cl.tcl "*ota_design_no_cl.tcl sets no miller_ota::cl"
    "garbled load"           ota_point_ok.tcl          ota_design_cl_garbled.tcl "*ota_design_cl_garbled.tcl: cl must be a number, got {2p}"
    "load in microfarad"     ota_point_ok.tcl          ota_design_cl_large.tcl "*ota_design_cl_large.tcl: cl must be a load in farad between 0 and 1 nF, got 2e-6"
    "level at the supply"    ota_point_ok.tcl          ota_design_vcm_high.tcl "*ota_design_vcm_high.tcl: vcm must lie between 0 and vdd (1.8 V), got 1.8"
    "design file as point"   ota_design_ok.tcl         ota_design_ok.tcl "*ota_design_ok.tcl sets no miller_ota::point::pair"
} {
    harness::expect_error "ota: $label refused" {
        miller_ota::design_point [case $point] [case $design]
    } $pattern
}

# NETLIST OF THE MADE-UP OTA
proc made_up_build {name point bias} {
    global runs
    set outdir [file join $runs $name]
    file delete -force $outdir
    file mkdir [file join $outdir spice]
    file copy [case $bias] [file join $outdir spice ota_bias.spice]
    miller_ota::build $outdir [case $point] [case ota_design_ok.tcl]
    return $outdir
}

if {[catch {made_up_build made_up ota_point_ok.tcl ota_bias_five_ports.spice} outdir]} {
    harness::report "ota: netlist of the made-up OTA written" 0 $outdir
} else {
    harness::report "ota: netlist of the made-up OTA written" 1 ""
    set netlist [file join $outdir spice miller_ota.spice]
    set cells [dict remove [dict get $made_up cells] bias_mirror bias_resistor]
    harness::expect "ota: made-up netlist has its ports, cells and no ideal element or m=" {
        netlist_problems $netlist $cells
    } {}
    harness::expect "ota: made-up netlist in the primitives' port order" {
        lindex [subckt $netlist miller_ota] 1
    } [list \
           "XPAIR diode first inn inp tail cm_pair_pfet_w5_l1_f4x2_d1" \
           "XLOAD diode first vss vss cm_mirror_nfetlvt_w2_l2_r1x1_d1" \
           "XSECOND out first vss vss cm_fet_nfet_w4_l0p25_f10_d1" \
           "XCC plate out cm_mimcap_u11_2x2_g4" \
           "XRZ first plate vss cm_res_xhpo_w1p41_l1p5_s2" \
           "XBIAS vdd vss vbp tail out ota_bias"]

    set bench [read_file [file join $outdir bench miller_ota.spice]]
    harness::expect "ota: bench values of the made-up design" {
        list [regexp -line {^\.param cl = 2e-12$} $bench] [regexp -line {^\.param vcm = 0.35$} $bench]
    } {1 1}
    harness::expect "ota: current copies of the made-up bias mirror" {
        lmap branch {core tail second} {
            set line [lindex [lindex [subckt [file join $outdir bench miller_ota.spice] miller_ota_$branch] 1] 0]
            list [lindex $line 5] [lindex $line end]
        }
    } {{sky130_fd_pr__pfet_01v8_lvt m=4} {sky130_fd_pr__pfet_01v8_lvt m=36} {sky130_fd_pr__pfet_01v8_lvt m=72}}
    harness::expect "ota: noise resistors on the made-up Rz's two segments" {
        regexp -all -inline -line {^RNOISE_\S+ \S+ \S+} [read_file [file join $outdir bench miller_ota_noise.spice]]
    } {{RNOISE_xrz_xr1_x0 xdut.xrz.xr1.x0.t1 xdut.xrz.xr1.x0.t2} {RNOISE_xrz_xr2_x0 xdut.xrz.xr2.x0.t1 xdut.xrz.xr2.x0.t2}}
}

# Bodies under a kit wrapper are its x0; a bare kit body has none, and a
# dummy with both ends on one net is left out
harness::expect "ota: resistor bodies by path" {
    miller_ota::resistor_paths [join {
        "XR1 a n1 sub sky130_fd_pr__res_xhigh_po_1p41 l=1.135"
        "XR2 n1 b sub sky130_fd_pr__res_xhigh_po w=0.35 l=2"
        "XD1 sub sub sub sky130_fd_pr__res_xhigh_po_1p41 l=1.135"
        "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1"
    } \n] [file join $runs no_cells] xdut.xrz
} {xdut.xrz.xr1.x0 xdut.xrz.xr2}
harness::expect_error "ota: noise resistors of a netlist without a body refused" {
    miller_ota::noise_text "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1" [file join $runs no_cells]
} "miller_ota: the netlist holds no res_xhigh_po body"

harness::expect "ota: bottom plate on node 1 swaps Cc's nets" {
    set outdir [made_up_build node1 ota_point_node1.tcl ota_bias_five_ports.spice]
    lsearch -inline [lindex [subckt [file join $outdir spice miller_ota.spice] miller_ota] 1] XCC*
} "XCC out plate cm_mimcap_u11_2x2_g4"
harness::expect_error "ota: bias cell without the tail and output ports refused" {
    made_up_build three_ports ota_point_ok.tcl ota_bias_three_ports.spice
} "miller_ota: instance BIAS names ports {vdd vss vbp tail out}, but ota_bias has {vdd vss vbp}"
harness::expect_error "ota: nfet input pair refused" {
    made_up_build nfet_pair ota_point_nfet_pair.tcl ota_bias_five_ports.spice
} "miller_ota: instance PAIR names ports {da db ga gb s}, but cm_pair_nfet_w5_l1_f4x2_d1 has {da db ga gb s b}"
harness::expect_error "ota: missing bias netlist refused" {
    set outdir [file join $runs no_bias]
    file delete -force $outdir
    miller_ota::build $outdir [case ota_point_ok.tcl] [case ota_design_ok.tcl]
} "miller_ota: cannot read the netlist *ota_bias.spice of ota_bias"

# The generator fails on a garbled point, and writes nothing
set outdir [file join $runs garbled]
file delete -force $outdir
harness::expect_error "ota: generator refuses a garbled point" {
    exec tclsh [file join $root blocks miller_ota miller_ota.tcl] -outdir $outdir -point [case ota_point_garbled.tcl]
} "miller_ota: *ota_point_garbled.tcl does not read as Tcl*"
harness::expect "ota: nothing written after a garbled point" {
    list [file exists [file join $outdir spice miller_ota.spice]] [file exists [file join $outdir bench miller_ota.spice]]
} {0 0}
harness::expect_error "ota: generator refuses an unknown option" {
    exec tclsh [file join $root blocks miller_ota miller_ota.tcl] -outdir $outdir -points [case ota_point_ok.tcl]
} "miller_ota: unknown option -points*"

# CELLS OF THE DESIGN POINT
# A build folder that holds the made-up point's bias mirror and arrays only
proc partial_build {point} {
    global runs
    set outdir [file join $runs partial_build]
    file delete -force $outdir
    foreach kind {mag spice} {
        file mkdir [file join $outdir $kind]
        foreach entry {bias_mirror rz bias_resistor} {
            close [open [file join $outdir $kind [dict get $point cells $entry].$kind] w]
        }
    }
    return $outdir
}
harness::expect "ota: cells of the made-up point missing from the build" {
    miller_ota::missing_cells $made_up [partial_build $made_up]
} [list cm_pair_pfet_w5_l1_f4x2_d1.mag cm_pair_pfet_w5_l1_f4x2_d1.spice \
       cm_mirror_nfetlvt_w2_l2_r1x1_d1.mag cm_mirror_nfetlvt_w2_l2_r1x1_d1.spice \
       cm_fet_nfet_w4_l0p25_f10_d1.mag cm_fet_nfet_w4_l0p25_f10_d1.spice \
       cm_mimcap_u11_2x2_g4.mag cm_mimcap_u11_2x2_g4.spice]
harness::expect "ota: made-up cells all listed" {
    missing_from_library [dict get $made_up cells] [case ota_library_ok.toml]
} {}
harness::expect "ota: made-up cell missing from the list found" {
    missing_from_library [dict get $made_up cells] [case ota_library_missing.toml]
} {cm_mimcap_u11_2x2_g4}
harness::expect_error "ota: unclosed library list refused" {
    library_cells [case ota_library_garbled.toml]
} "*ota_library_garbled.toml: the library's cells list is not closed"
harness::expect_error "ota: configuration without a library refused" {
    library_cells [case ota_library_no_section.toml]
} "*ota_library_no_section.toml: no cells list under \\\[library\\\]"

# THE BUILD
# The design point of make sizing, the netlist of make miller_ota and the
# sign-off configuration
set point_path [file join $root build sizing miller_ota.tcl]
set point [miller_ota::design_point $point_path [file join $root blocks miller_ota design.tcl]]
harness::expect "ota: every cell of the design point in the library list" {
    missing_from_library [dict get $point cells] [file join $root signoff miller_ota.toml]
} {}
harness::expect "ota: every cell of the design point built" {
    miller_ota::missing_cells $point [file join $root build]
} {}
harness::expect "ota: built netlist has its ports, cells and no ideal element or m=" {
    netlist_problems [file join $root build spice miller_ota.spice] \
        [dict remove [dict get $point cells] bias_mirror bias_resistor]
} {}
harness::expect "ota: bias cell of the build holds the design point's mirror" {
    lassign [subckt [file join $root build spice ota_bias.spice] ota_bias] header lines
    set used [lmap line $lines {lindex $line end}]
    expr {[dict get $point cells bias_mirror] in $used}
} 1
harness::expect "ota: bench values of the build from the design file" {
    set bench [read_file [file join $root build bench miller_ota.spice]]
    list [regexp -line -inline {^\.param cl = .*$} $bench] [regexp -line -inline {^\.param vcm = .*$} $bench]
} [lmap name {cl vcm} {
    list ".param $name = [dict get [colmatch::block::read_variables [file join $root blocks miller_ota design.tcl] miller_ota $name] $name]"
}]

# BENCHES
# Each deck has a title line, includes the bench values, instantiates the
# OTA by name and types no device, and applies the resistor's coefficient
# before its first analysis.
foreach name {op ac loopgain} {
    set deck [file join $root benches $name.sp]
    set lines [split [read_file $deck] \n]
    harness::expect "ota: $name.sp has a title line and includes the bench values" {
        list [string match "$name: *" [lindex $lines 0]] \
            [expr {{.include $ROOT/build/bench/miller_ota.spice} in $lines}]
    } {1 1}
    harness::expect "ota: $name.sp instantiates miller_ota and types no device" {
        set duts 0
        set typed {}
        foreach line [lrange $lines 0 [lsearch -exact $lines .control]] {
            if {![regexp -nocase {^[xm]} $line]} continue
            set model [lindex $line end]
            if {$model eq "miller_ota"} {
                incr duts
            } elseif {$model ni {miller_ota_core miller_ota_tail miller_ota_second} || [string match -nocase *m=* $line]} {
                lappend typed $line
            }
        }
        list $duts $typed
    } {1 {}}
    harness::expect "ota: $name.sp applies the resistor coefficient before its first analysis" {
        set step [lsearch -exact $lines {source $ROOT/benches/resistor_tc.ctl}]
        set first [lsearch -regexp $lines {^(op|ac|dc|tran|noise)(\s|$)}]
        expr {$step >= 0 && $first > $step}
    } 1
}

harness::summary
