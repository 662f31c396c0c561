source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root blocks ota_bias ota_bias.tcl]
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

# Instance lines of one subcircuit of a netlist
proc subckt_lines {path name} {
    set lines {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        switch -- [lindex $line 0] {
            .subckt { set inside [expr {[lindex $line 1] eq $name}] }
            .ends { set inside 0 }
            default {
                if {$inside && $line ne ""} {
                    lappend lines $line
                }
            }
        }
    }
    if {![llength $lines]} {
        error "no subcircuit $name in $path"
    }
    return $lines
}

# Value of a parameter on an instance line
proc parameter {line name} {
    foreach word $line {
        if {[regexp "^$name=(.*)$" $word -> value]} {
            return $value
        }
    }
    error "no $name= on {$line}"
}

# FINGERS OF A MIRROR
# Each ratio unit is drawn as two fingers in each of the two rows.
foreach {ratio expected} {{1 1} {4 4} {1 6 25} {4 24 100} {1 1 9 18} {4 4 36 72}} {
    harness::expect "bench: fingers of a {$ratio} mirror" {
        colmatch::mirror_fingers -device pfet_01v8_lvt -w 2 -l 2 -ratio $ratio
    } $expected
}
harness::expect "bench: fingers of a mirror that fills one row" {
    colmatch::mirror_fingers -device pfet_01v8_lvt -w 2 -l 2 -ratio {1 1 10 20}
} {4 4 40 80}
harness::expect_error "bench: fingers of a mirror one unit over a row refused" {
    colmatch::mirror_fingers -device pfet_01v8_lvt -w 2 -l 2 -ratio {1 1 10 21}
} "*needs 33 units a row, over the 32*"

# The drawn netlist of the 1:6:25 mirror holds the same counts
set drawn [file join $root build spice cm_mirror_pfetlvt_w1_l1_r1x6x25_d1.spice]
harness::expect "bench: fingers of the drawn 1:6:25 mirror" {
    set counts {ref 0 out1 0 out2 0}
    foreach line [subckt_lines $drawn cm_mirror_pfetlvt_w1_l1_r1x6x25_d1] {
        if {[string match X* $line] && [dict exists $counts [lindex $line 1]]} {
            dict incr counts [lindex $line 1]
        }
    }
    dict values $counts
} [colmatch::mirror_fingers -device pfet_01v8_lvt -w 1 -l 1 -ratio {1 6 25}]

# DESIGN POINT
harness::expect "bench: design point of the made-up OTA" {
    ota_bias::design_point [case bias_point_ok.tcl] [case bias_design_ok.tcl]
} {mirror {-device pfet_01v8_lvt -w 2 -l 2 -ratio {1 1 9 18}} unit {-device pfet_01v8_lvt -w 2 -l 2} fingers {4 4 36 72} vcm 0.35 tail_voltage 1.35}
harness::expect "bench: M5's drain 10 mV under the supply" {
    dict get [ota_bias::design_point [case bias_point_tail_inside.tcl] [case bias_design_ok.tcl]] tail_voltage
} 1.79
harness::expect "bench: design point whose mirror fills a row" {
    dict get [ota_bias::design_point [case bias_point_full.tcl] [case bias_design_ok.tcl]] fingers
} {4 4 40 80}

foreach {label point design pattern} {
    "missing point file"    bias_point_absent.tcl    bias_design_ok.tcl "cannot read *bias_point_absent.tcl"
    "garbled point file"    bias_point_garbled.tcl   bias_design_ok.tcl "*bias_point_garbled.tcl does not read as Tcl: *"
    "point without M7"      bias_point_no_second.tcl bias_design_ok.tcl "*bias_point_no_second.tcl sets no miller_ota::point::second_units"
    "point without M5's drain" bias_point_no_tail.tcl bias_design_ok.tcl "*bias_point_no_tail.tcl sets no miller_ota::point::tail_voltage"
    "garbled M5 drain"      bias_point_tail_garbled.tcl bias_design_ok.tcl "*bias_point_tail_garbled.tcl: tail_voltage must be a voltage, got {1,35}"
    "M5 drain at the supply" bias_point_tail_high.tcl bias_design_ok.tcl "*bias_point_tail_high.tcl: tail_voltage must lie between 0 and vdd (1.8 V), got 1.8"
    "M5 drain at ground"    bias_point_tail_zero.tcl bias_design_ok.tcl "*bias_point_tail_zero.tcl: tail_voltage must lie between 0 and vdd (1.8 V), got 0"
    "ratio against M7"      bias_point_ratio.tcl     bias_design_ok.tcl "*bias_point_ratio.tcl: bias_mirror * needs -ratio {1 1 9 17}"
    "half a unit"           bias_point_count.tcl     bias_design_ok.tcl "*bias_point_count.tcl: tail_units must be a whole count of at least 1, got {9.5}"
    "no unit for M7"        bias_point_zero.tcl      bias_design_ok.tcl "*bias_point_zero.tcl: second_units must be a whole count of at least 1, got {0}"
    "mirror over one row"   bias_point_wide.tcl      bias_design_ok.tcl "*bias_point_wide.tcl: bias_mirror is no legal mirror: *33 units a row, over the 32*"
    "mirror without width"  bias_point_no_width.tcl  bias_design_ok.tcl "*bias_point_no_width.tcl: bias_mirror * names no -w"
    "nfet mirror"           bias_point_nfet.tcl      bias_design_ok.tcl "*bias_point_nfet.tcl: bias_mirror must be a pfet mirror, got nfet_01v8_lvt"
    "missing design file"   bias_point_ok.tcl        bias_design_absent.tcl "cannot read *bias_design_absent.tcl"
    "garbled design file"   bias_point_ok.tcl        bias_design_garbled.tcl "*bias_design_garbled.tcl does not read as Tcl: *"
    "garbled supply"        bias_point_ok.tcl        bias_design_vdd_garbled.tcl "*bias_design_vdd_garbled.tcl: vdd must be a voltage, got {1,8}"
    "garbled level"         bias_point_ok.tcl        bias_design_vcm_garbled.tcl "*bias_design_vcm_garbled.tcl: vcm must be a voltage, got {0.35V}"
    "level at the supply"   bias_point_ok.tcl        bias_design_vcm_high.tcl "*bias_design_vcm_high.tcl: vcm must lie between 0 and vdd (1.8 V), got 1.8"
    "level at ground"       bias_point_ok.tcl        bias_design_vcm_zero.tcl "*bias_design_vcm_zero.tcl: vcm must lie between 0 and vdd (1.8 V), got 0"
    "design file as point"  bias_design_ok.tcl       bias_design_ok.tcl "*bias_design_ok.tcl sets no miller_ota::point::bias_mirror"
    "point file as design"  bias_point_ok.tcl        bias_point_ok.tcl "*bias_point_ok.tcl sets no miller_ota::vdd"
} {
    harness::expect_error "bench: $label refused" {
        ota_bias::design_point [case $point] [case $design]
    } $pattern
}

# BENCH DEVICES OF THE MADE-UP OTA
set outdir [file join $runs made_up]
file delete -force $outdir
set bench [file join $outdir bench ota_bias.spice]
if {[catch {ota_bias::build $outdir [case bias_point_ok.tcl] [case bias_design_ok.tcl]} message]} {
    harness::report "bench: devices of the made-up OTA written" 0 $message
} else {
    harness::report "bench: devices of the made-up OTA written" 1 ""
    harness::expect "bench: load holds M5 and M7 of the made-up OTA at its levels" {
        subckt_lines $bench ota_bias_load
    } {{VTAIL tail 0 1.35} {VOUT out 0 0.35}}
    harness::expect "bench: load ports of the made-up OTA" {
        regexp -line -inline {^\.subckt ota_bias_load .*$} [read_file $bench]
    } {{.subckt ota_bias_load tail out}}
    harness::expect "bench: copy is one unit of the made-up family" {
        set line [lindex [subckt_lines $bench ota_bias_copy] 0]
        list [lindex $line 5] [parameter $line w] [parameter $line l] [parameter $line m]
    } {sky130_fd_pr__pfet_01v8_lvt 2 2 4}
    set netlist [file join $outdir spice ota_bias.spice]
    harness::expect "bench: ports of the made-up cell" {
        regexp -line -inline {^\.subckt ota_bias .*$} [read_file $netlist]
    } {{.subckt ota_bias vdd vss vbp tail out}}
    harness::expect "bench: the made-up family is the cell's mirror" {
        lsearch -inline -glob [subckt_lines $netlist ota_bias] XMIRROR*
    } "XMIRROR vbp gate tail out vdd [colmatch::mirror_name -device pfet_01v8_lvt -w 2 -l 2 -ratio {1 1 9 18}]"
    harness::expect "bench: copy of R is the core's array" {
        lindex [subckt_lines $bench ota_bias_rcopy] 0 end
    } [colmatch::res_array_name {*}$ota_bias::resistor]
}

# COPY OF R
# The copy is wired by port name, so a resistor netlist without the three
# ports, or without a netlist at all, stops the bench devices.
set outdir [file join $runs ports]
file delete -force $outdir
file mkdir [file join $outdir spice]
file copy [case bias_rcopy_two_ports.spice] [file join $outdir spice cm_res_two_ports.spice]
set made_up [ota_bias::design_point [case bias_point_ok.tcl] [case bias_design_ok.tcl]]
harness::expect_error "bench: copy of R without a substrate port refused" {
    ota_bias::bench_text $made_up {resistor cm_res_two_ports} $outdir
} "ota_bias: the bench copy of R needs the ports a b sub, but cm_res_two_ports has {a b}"
harness::expect_error "bench: copy of R without a netlist refused" {
    ota_bias::bench_text $made_up {resistor cm_res_absent} $outdir
} "ota_bias: cannot read the netlist *cm_res_absent.spice of cm_res_absent"

# The generator fails on a garbled point, and writes no bench devices
set outdir [file join $runs garbled]
file delete -force $outdir
harness::expect_error "bench: generator refuses a garbled point" {
    exec tclsh [file join $root blocks ota_bias ota_bias.tcl] -outdir $outdir -point [case bias_point_garbled.tcl]
} "ota_bias: *bias_point_garbled.tcl does not read as Tcl*"
harness::expect "bench: no bench devices after a garbled point" {
    file exists [file join $outdir bench ota_bias.spice]
} 0
harness::expect_error "bench: generator refuses an unknown option" {
    exec tclsh [file join $root blocks ota_bias ota_bias.tcl] -outdir $outdir -points [case bias_point_ok.tcl]
} "ota_bias: unknown option -points*"
harness::expect_error "bench: generator refuses an option without a value" {
    exec tclsh [file join $root blocks ota_bias ota_bias.tcl] -outdir
} "ota_bias: options come in pairs*"

# BENCH DEVICES OF THE BUILD
# Those of make ota_bias follow the design point of make sizing.
set point [file join $root build sizing miller_ota.tcl]
set bench [file join $root build bench ota_bias.spice]
set expected [ota_bias::design_point $point [file join $root blocks miller_ota design.tcl]]
harness::expect "bench: load of the build follows its design point" {
    set found [subckt_lines $bench ota_bias_load]
    set wanted [list "VTAIL tail 0 [dict get $expected tail_voltage]" "VOUT out 0 [dict get $expected vcm]"]
    expr {$found eq $wanted ? "agree" : "found {$found}, expected {$wanted}"}
} agree
harness::expect "bench: copy of the build is one unit of its family" {
    set unit [dict get $expected unit]
    set line [lindex [subckt_lines $bench ota_bias_copy] 0]
    set found [list [lindex $line 5] [parameter $line w] [parameter $line l] [parameter $line m]]
    set wanted [list sky130_fd_pr__[dict get $unit -device] [dict get $unit -w] [dict get $unit -l] \
                    [expr {[lindex [dict get $expected fingers] 0] / [lindex [dict get $expected mirror -ratio] 0]}]]
    expr {$found eq $wanted ? "agree" : "found {$found}, expected {$wanted}"}
} agree
harness::expect "bench: mirror of the built cell is the design point's" {
    set found [lindex [lsearch -inline -glob [subckt_lines [file join $root build spice ota_bias.spice] ota_bias] XMIRROR*] end]
    set wanted [colmatch::mirror_name {*}[dict get $expected mirror]]
    expr {$found eq $wanted ? "agree" : "found $found, expected $wanted"}
} agree

# BENCHES
# A bench of the bias cell types no device: every instance is the cell or one
# of its bench devices, none with m=.
set decks [lsort [concat [glob -directory [file join $root benches] *.sp] \
                      [glob -directory [file join $root benches study] *.sp]]]
set bias_decks {}
foreach deck $decks {
    set text [read_file $deck]
    if {[regexp -line {^X\S+\s.*\sota_bias\s*$} $text]} {
        lappend bias_decks $deck
    }
}
harness::expect "bench: decks of the bias cell" {
    lmap deck $bias_decks {file tail $deck}
} {ptat.sp startup.sp headroom.sp res_tc.sp}
foreach deck $bias_decks {
    harness::expect "bench: [file tail $deck] types no device" {
        set typed {}
        foreach line [split [read_file $deck] \n] {
            if {[regexp -nocase {^[xm]} $line] &&
                    ([lindex $line end] ni {ota_bias ota_bias_load ota_bias_copy ota_bias_rcopy} ||
                     [string match -nocase *m=* $line])} {
                lappend typed $line
            }
        }
        set typed
    } {}
    harness::expect "bench: [file tail $deck] includes the bench devices" {
        regexp -line {^\.include \$ROOT/build/bench/ota_bias\.spice$} [read_file $deck]
    } 1
}
harness::expect "bench: m= only on kit devices in the bench devices" {
    set own {}
    foreach line [split [read_file $bench] \n] {
        set model [lindex [lsearch -all -inline -not -glob $line *=*] end]
        if {[string match X* $line] && [string match *m=* $line] && ![string match sky130_fd_pr__* $model]} {
            lappend own $line
        }
    }
    set own
} {}

harness::summary
