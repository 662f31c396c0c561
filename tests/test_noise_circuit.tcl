source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests simulation.tcl]
source [file join $root benches noise_circuit.tcl]
set cases [file join $root tests cases noise]
set runs [pwd]

# HAND-WRITTEN FLAT NETLIST
# flat_ota.spice has the pair's two devices (X0, X1) and its dummy (X7), the
# load's two (X2, X3), one segment from first__1 to plate (X5) and a dummy
# body from vss to vss__1 (X6), where wiring joins first to first__1 and vss
# to vss__1. X10 and X11 have the model of the pair or the load but not its
# size. The schematic's pair cell holds three devices, the load's two.
set flat [figures::read_text [case flat_ota.spice]]
set deck [figures::read_text [case run_case.sp]]
set schematic [case schematic/miller_ota.spice]
set signatures [noise_circuit::signatures $schematic {pair xpair load xload}]

proc made {netlist {deck ""}} {
    global signatures
    if {$deck eq ""} {
        set deck $::deck
    }
    noise_circuit::make $deck $netlist miller_ota $signatures
}

harness::expect "noise circuit: the block and the DUT of the deck" {
    list [noise_circuit::block $schematic] [noise_circuit::dut $deck miller_ota]
} {miller_ota xdut}
harness::expect "noise circuit: sizes and units of the pair and the load" {
    set signatures
} {pair {cell pair_case sizes {{sky130_fd_pr__pfet_01v8 4.635 1}} units 3} load {cell load_case sizes {{sky130_fd_pr__nfet_01v8_lvt 1.38 2}} units 2}}
harness::expect "noise circuit: the segment gets its three elements on its inner nodes" {
    dict get [made $flat] elements
} {{RNOISE_x5_x0 xdut.x5.x0.t1 xdut.x5.x0.t2 1e9} {RCANCEL_x5_x0 xdut.x5.x0.t1 xdut.x5.x0.t2 -1e9 noisy=0} {ITEST_x5_x0 xdut.x5.x0.t1 xdut.x5.x0.t2 0}}
harness::expect "noise circuit: the body from vss to vss__1 is a dummy" {
    dict get [made $flat] dummies
} xdut.x6.x0
harness::expect "noise circuit: groups by model and size, the dummy in the pair" {
    dict get [made $flat] groups
} {pair {xdut.x0. xdut.x1. xdut.x7.} load {xdut.x2. xdut.x3.}}
harness::expect "noise circuit: the deck without its control section, the elements before .end" {
    split [dict get [made $flat] circuit] \n
} [list "* run at tt, 1.8 V, 27 C" "* Written by benches/noise_circuit.tcl from the run's deck and netlist" \
       ".include cells.spice" ".param cl = 2e-12" ".subckt miller_ota_core d g s" \
       "XCOPY d g s s sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 m=4" ".ends miller_ota_core" \
       "XDUT vdd 0 in out out miller_ota" "VDD vdd 0 {vdd}" "CL out 0 {cl}" ".param vdd=1.8" \
       "RNOISE_x5_x0 xdut.x5.x0.t1 xdut.x5.x0.t2 1e9" "RCANCEL_x5_x0 xdut.x5.x0.t1 xdut.x5.x0.t2 -1e9 noisy=0" \
       "ITEST_x5_x0 xdut.x5.x0.t1 xdut.x5.x0.t2 0" .end]
harness::expect "noise circuit: without the wiring to vss__1 the dummy joins two nets" {
    dict get [made [regsub -line {^Rw1 .*$} $flat ""]] elements
} [list {*}[dict get [made $flat] elements] \
       "RNOISE_x6_x0 xdut.x6.x0.t1 xdut.x6.x0.t2 1e9" "RCANCEL_x6_x0 xdut.x6.x0.t1 xdut.x6.x0.t2 -1e9 noisy=0" \
       "ITEST_x6_x0 xdut.x6.x0.t1 xdut.x6.x0.t2 0"]
harness::expect "noise circuit: a bare kit body is its own path" {
    dict get [made [string map {"sky130_fd_pr__res_xhigh_po_1p41 l=1.135\nX6" "sky130_fd_pr__res_xhigh_po w=1.41 l=1.135\nX6"} $flat]] elements
} {{RNOISE_x5 xdut.x5.t1 xdut.x5.t2 1e9} {RCANCEL_x5 xdut.x5.t1 xdut.x5.t2 -1e9 noisy=0} {ITEST_x5 xdut.x5.t1 xdut.x5.t2 0}}

# Sizes within 1 % of the cell's are the cell's, in both directions
foreach {label width expected} {
    "a pair device 0.99 % wider is the pair's"      4.68089 3
    "a pair device 0.99 % narrower is the pair's"   4.58956 3
    "a pair device 1.01 % wider is not"             4.68181 2
    "a pair device 1.01 % narrower is not"          4.58865 2
} {
    set edited [regsub -line {(^X1 .*) w=4.635} $flat "\\1 w=$width"]
    if {$expected == 3} {
        harness::expect "noise circuit: $label" {
            llength [dict get [made $edited] groups pair]
        } 3
    } else {
        harness::expect_error "noise circuit: $label, so the group falls short" {
            made $edited
        } "the group pair finds 2 devices of its sizes, but pair_case holds 3"
    }
}

# MISSING AND GARBLED NETLISTS
foreach {label edit pattern} {
    "a netlist with no body"         {regsub -all -line {^.*res_xhigh_po.*$} $flat ""}               "the netlist holds no res_xhigh_po body"
    "a netlist of dummy bodies only" {regsub -line {^X5 .*$} $flat ""}                                "no res_xhigh_po body of the netlist joins two nets"
    "a group with no device"         {regsub -all {w=4.635} $flat {w=5}}                              "the group pair finds 0 devices of its sizes, but pair_case holds 3"
    "a pair device more"             {regsub {\.ends} $flat "X12 a b c d sky130_fd_pr__pfet_01v8 w=4.635 l=1\n.ends"} "the group pair finds 4 devices*"
    "a load device of m=2"           {regsub -line {(^X3 .*)$} $flat {\1 m=2}}                        "the group load finds 3 devices*"
    "a garbled m"                    {regsub -line {(^X3 .*)$} $flat {\1 m=two}}                      "xdut.x3, a sky130_fd_pr__nfet_01v8_lvt, gives m=two"
    "an instance without its model"  {regsub -line {^X3 .*$} $flat {X3 vss diode first}}              "xdut.x3 is an instance of first, which is neither*"
    "a body of one node"             {regsub -line {^X5 .*$} $flat {X5 first__1 sky130_fd_pr__res_xhigh_po_1p41 l=1.135}} "xdut.x5, a sky130_fd_pr__res_xhigh_po_1p41, has 1 nodes, not r0 r1 sub"
    "an instance of no nodes"        {regsub -line {^X4 .*$} $flat {X4}}                              "line 7 names no nodes and subcircuit: x4"
    "a parameter without a value"    {regsub -line {l=1$} $flat {l=}}                                 "line 3 has a garbled parameter {l=}*"
    "a node after the parameters"    {regsub -line {^X2 diode diode vss vss} $flat {X2 diode diode l=2 vss vss}} "line 5 has a node after its parameters*"
    "a garbled width"                {regsub -line {(^X1 .*) w=4.635} $flat {\1 w=4.63.5}}            "xdut.x1, a sky130_fd_pr__pfet_01v8, gives w=4.63.5"
    "a pair device without l"        {regsub -line {(^X7 .*) l=1$} $flat {\1}}                        "xdut.x7, a sky130_fd_pr__pfet_01v8, gives no l"
    "a resistor without a value"     {regsub -line {^Rw2 .*$} $flat {Rw2 tail tail__1}}               "line * is no resistor of two nodes and a value*"
    "a transistor as an M line"      {regsub -line {^X4 } $flat {M4 }}                                "line 7 is no instance, resistor or capacitor*"
    "a subcircuit without .ends"     {regsub {\.ends miller_ota} $flat ""}                            "the subcircuit miller_ota has no .ends"
    "a line outside the subcircuit"  {string cat $flat "X99 a b sky130_fd_pr__pfet_01v8 w=1 l=1\n"} "line 22 stands outside every subcircuit*"
    "another block's netlist"        {string map {miller_ota other_block} $flat}                      "the netlist holds no subcircuit miller_ota"
} {
    harness::expect_error "noise circuit: $label fails" [list made [eval $edit]] $pattern
}

# A device that fits two groups, and a subcircuit that calls itself
harness::expect_error "noise circuit: a device that fits two groups fails" {
    noise_circuit::groups {{xdut.x0 sky130_fd_pr__pfet_01v8 {a b c d} {w 4.635 l 1}}} \
        {pair {cell a sizes {{sky130_fd_pr__pfet_01v8 4.635 1}} units 1} copy {cell b sizes {{sky130_fd_pr__pfet_01v8 4.64 1}} units 1}}
} "xdut.x0 (sky130_fd_pr__pfet_01v8 w=4.635 l=1) fits the groups pair and copy"
harness::expect_error "noise circuit: a subcircuit that calls itself fails" {
    noise_circuit::flatten [noise_circuit::subckts ".subckt loop a\nX1 a loop\n.ends loop\n"] loop xdut
} "the subcircuit loop sits 21 levels deep*"
harness::expect_error "noise circuit: an instance whose nodes do not fit the ports fails" {
    noise_circuit::flatten [noise_circuit::subckts ".subckt top a\nX1 a b cell\n.ends top\n.subckt cell a\n.ends cell\n"] top xdut
} "xdut.x1 has 2 nodes, but cell has 1 ports"

# DECKS, SCHEMATICS AND OPTIONS
foreach {label edit pattern} {
    "a deck without a control section" {regsub -all -line {^\.(control|endc)$} $deck ""}         "the deck has 0 .control and 0 .endc lines, not one section"
    "a deck with two DUTs"             {regsub {XDUT } $deck "XDUT2 vdd 0 in out out miller_ota\nXDUT "} "the deck holds 2 instances of miller_ota, not one"
    "a deck without a DUT"             {regsub -line {^XDUT .*$} $deck ""}                        "the deck holds 0 instances of miller_ota, not one"
    "a deck without .end"              {regsub {\.end\s*$} $deck ""}                              "the deck does not end with .end"
} {
    harness::expect_error "noise circuit: $label fails" [list made $flat [eval $edit]] $pattern
}
write_text [file join $runs two_cells.spice] ".subckt a x\n.ends a\n.subckt b x\n.ends b\n"
foreach {label script pattern} [list \
    "a missing schematic"         [list noise_circuit::signatures [file join $runs none.spice] {pair xpair}]     "no schematic *" \
    "a schematic of two cells"    [list noise_circuit::signatures [file join $runs two_cells.spice] {pair xa}]   "* holds 2 subcircuits, not the block's one" \
    "an instance not in it"       [list noise_circuit::signatures $schematic {pair xinput}]                     "* has no instance xinput for the group pair" \
    "a cell without its netlist"  [list noise_circuit::signatures $schematic {second xsecond}]                  "no netlist *second_case.spice of xsecond" \
    "no group"                    {noise_circuit::arguments {}}                                                  "groups come as -group NAME INSTANCE*" \
    "a group named bodies"        {noise_circuit::arguments {-group bodies xrz}}                                 "-group takes a new name and an instance*" \
    "a group twice"               {noise_circuit::arguments {-group pair xpair -group pair xload}}               "-group takes a new name and an instance*" \
    "a word missing"              {noise_circuit::arguments {-group pair}}                                       "groups come as*" \
] {
    harness::expect_error "noise circuit: $label fails" $script $pattern
}

# The script writes its three files, or none
proc circuit_step {netlist} {
    global root runs schematic
    set folder [file join $runs step]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder run.sp] $::deck
    write_text [file join $folder cells.spice] $netlist
    set status [catch {exec sh -c {cd "$0" && tclsh "$1" run.sp cells.spice "$2" noise_circuit.sp -group pair xpair -group load xload} \
                           $folder [file join $root benches noise_circuit.tcl] $schematic} message]
    list $status [lmap name {noise_circuit.sp noise_groups.txt resistor_noise_dummies.txt} {file exists [file join $folder $name]}]
}
harness::expect "noise circuit: the script writes the circuit, the groups and the dummies" {
    circuit_step $flat
} {0 {1 1 1}}
harness::expect "noise circuit: the groups file holds a prefix a line" {
    split [string trim [figures::read_text [file join $runs step noise_groups.txt]]] \n
} {{pair xdut.x0.} {pair xdut.x1.} {pair xdut.x7.} {load xdut.x2.} {load xdut.x3.}}
harness::expect "noise circuit: a failed step leaves none of them" {
    circuit_step [regsub -all -line {^.*res_xhigh_po.*$} $flat ""]
} {1 {0 0 0}}

# THE BUILT SCHEMATIC
# The bodies that blocks/miller_ota/miller_ota.tcl finds in the build's
# netlists, and the groups as the schematic's instance paths
proc built_netlist {folder cell} {
    set text ""
    set queue [list $cell]
    set seen {}
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        if {$cell in $seen} {
            continue
        }
        lappend seen $cell
        set part [figures::read_text [file join $folder $cell.spice]]
        append text $part \n
        foreach line [split $part \n] {
            set inner [lindex [regexp -all -inline {\S+} $line] end]
            if {[string match -nocase x* $line] && [file exists [file join $folder $inner.spice]]} {
                lappend queue $inner
            }
        }
    }
    return $text
}
set built [file join $root build spice]
if {[catch {
    noise_circuit::make $deck [built_netlist $built miller_ota] miller_ota \
        [noise_circuit::signatures [file join $built miller_ota.spice] {pair xpair load xload}]
} built_made]} {
    harness::report "noise circuit: the built schematic" 0 $built_made
} else {
    harness::expect "noise circuit: the built schematic's elements equal those of miller_ota.tcl" {
        expr {[dict get $built_made elements] eq [lsearch -all -inline -regexp \
                  [split [figures::read_text [file join $root build bench miller_ota_noise.spice]] \n] {^(RNOISE|RCANCEL|ITEST)_}]}
    } 1
    foreach {group instance} {pair xpair load xload} {
        set cell [dict get [noise_circuit::signatures [file join $built miller_ota.spice] [list $group $instance]] $group cell]
        set count [regexp -all -line {^X} [figures::read_text [file join $built $cell.spice]]]
        harness::expect "noise circuit: the built schematic's $group is the $count devices under xdut.$instance" {
            set prefixes [dict get $built_made groups $group]
            list [llength $prefixes] [lsearch -all -inline -not -glob $prefixes xdut.$instance.*]
        } [list $count {}]
    }
}

# THE BENCH ON THE SCHEMATIC AT TT 27 C
# The figures of the last sign-off run, when the bench still included the
# noise resistors that blocks/miller_ota/miller_ota.tcl writes. They hold for
# the present design point only.
set before {vn_1k 124.283 vn_pair_1k 82.3711 vn_load_1k 93.0335 vn_bodies_1k 0.14831 vn_rest_1k 2.46686
            vn_100k 24.7108 vn_pair_100k 15.4523 vn_load_100k 19.2756 vn_bodies_100k 0.163024 vn_rest_100k 0.524863}
proc same_figures {log expected} {
    set figures [figures::from_output $log]
    set differing {}
    dict for {name value} $expected {
        if {[figures::value $figures $name] != $value} {
            lappend differing "$name [dict get $figures $name] against $value"
        }
    }
    return $differing
}
cd $root
set status [catch {
    exec signoff sim signoff/miller_ota.toml noise --corner tt_27 --schematic --out [file join $runs sim] 2>@1
} output]
puts [join [lmap line [split $output \n] {string cat "info " $line}] \n]
set run [file join $runs sim spec noise tt_27]
harness::expect "noise circuit: the schematic at tt_27 gives the figures of before" {
    same_figures [file join $run run.log] $before
} {}

# THE BENCH ON FLAT NETLISTS
# The schematic as one flat subcircuit in the style of an extraction:
# devices renumbered X0, X1 and so on, a subcell's net named INSTANCE_net,
# wiring and capacitors kept. With pieces, the two ends of each body move to
# pieces NET__1 and NET__2 of their nets, chained to NET by 1 mOhm each.
proc flat_netlist {text cell {pieces 0}} {
    set cells {}
    set inside ""
    foreach line [split [string tolower $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set inside [lindex $words 1]
                dict set cells $inside [dict create ports [lrange $words 2 end] lines {}]
            }
            .ends {
                set inside ""
            }
            [xrc]* {
                dict with cells $inside {
                    lappend lines $words
                }
            }
        }
    }
    set ports [dict get $cells $cell ports]
    set lines {}
    set count {x 0 r 0 c 0}
    set wired {}
    set map {}
    foreach port $ports {
        dict set map $port $port
    }
    flat_cell $cells $cell "" $map $pieces lines count wired
    foreach net $wired {
        lappend lines "Rw[dict get $count r] $net ${net}__1 1e-3" "Rw[expr {[dict get $count r] + 1}] ${net}__1 ${net}__2 1e-3"
        dict incr count r 2
    }
    join [concat [list "* $cell, flattened from the schematic by tests/test_noise_circuit.tcl" ".subckt $cell [join $ports]"] \
              $lines [list ".ends $cell"]] \n
}

proc flat_cell {cells cell prefix map pieces linesName countName wiredName} {
    upvar 1 $linesName lines $countName count $wiredName wired
    foreach words [dict get $cells $cell lines] {
        set kind [string index [lindex $words 0] 0]
        set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        set parameters [lsearch -all -inline -glob [lrange $words 1 end] *=*]
        set model [lindex $plain end]
        set nodes [expr {$kind eq "x" ? [lrange $plain 0 end-1] : [lrange $plain 0 1]}]
        set nodes [lmap node $nodes {
            expr {[dict exists $map $node] ? [dict get $map $node] : ($prefix eq "" ? $node : "${prefix}_$node")}
        }]
        if {$kind eq "x" && [dict exists $cells $model]} {
            set inner {}
            foreach port [dict get $cells $model ports] node $nodes {
                dict set inner $port $node
            }
            set name [lindex $words 0]
            flat_cell $cells $model [expr {$prefix eq "" ? $name : "${prefix}_$name"}] $inner $pieces lines count wired
            continue
        }
        if {$kind eq "x" && $pieces && [string match sky130_fd_pr__res_xhigh_po* $model]} {
            foreach position {0 1} suffix {__1 __2} {
                set net [lindex $nodes $position]
                lset nodes $position $net$suffix
                if {$net ni $wired} {
                    lappend wired $net
                }
            }
        }
        if {$kind eq "x"} {
            lappend lines "X[dict get $count x] [join $nodes] $model [join $parameters]"
        } else {
            lappend lines "[string toupper $kind]w[dict get $count $kind] [join $nodes] [lindex $plain 2]"
        }
        dict incr count $kind
    }
}

# The sign-off run's deck in a folder of its own with another netlist, run
# as signoff runs it
proc flat_run {name netlist} {
    global runs run
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $run run.sp] $folder
    write_text [file join $folder cells.spice] $netlist
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n"
    if {[catch {exec sh -c {cd "$0" && ngspice -b run.sp > run.log 2>&1} $folder}]} {
        error "ngspice failed, see [file join $folder run.log]"
    }
    figures::refuse_errors [file join $folder run.log]
    return [file join $folder run.log]
}

proc agree_within {log expected tolerance} {
    set figures [figures::from_output $log]
    set differing {}
    dict for {name value} $expected {
        if {[catch {figures::agree [figures::value $figures $name] $value $tolerance $name} message]} {
            lappend differing $message
        }
    }
    return $differing
}

proc circuit_line {log} {
    lindex [regexp -line -inline {^noise_circuit: .*$} [figures::read_text $log]] 0
}

set schematic_cells [figures::read_text [file join $run cells.spice]]
set counted "noise_circuit: 6 bodies with noise resistors, 4 dummies, pair 28, load 20"
foreach {name pieces label} {
    flat      0 "the flat schematic"
    pieces    1 "the flat schematic with each body's ends on pieces"
} {
    if {[catch {flat_run $name [flat_netlist $schematic_cells miller_ota $pieces]} log]} {
        harness::report "noise circuit: $label gives the schematic's figures" 0 $log
        continue
    }
    harness::expect "noise circuit: $label finds the schematic's bodies and groups" {
        circuit_line $log
    } $counted
    harness::expect "noise circuit: $label gives the schematic's figures" {
        same_figures $log [figures::from_output [file join $run run.log]]
    } {}
}

# The bias cell as Magic extracts it, with its own net names and numbers, in
# the flat OTA: with "c" as the configuration has it, and with "rc" from a
# copy of the configuration that differs in that alone. The wiring moves
# the figures, so they must agree with the schematic's within 1 %.
set configuration [figures::read_text [file join $root signoff miller_ota.toml]]
set rc_configuration [file join $runs rc.toml]
if {[regsub {\[\[cell\]\]\nname = "ota_bias"\n} $configuration "\\0parasitics = \"rc\"\n" edited] != 1} {
    harness::report "noise circuit: a configuration with the bias cell in rc" 0 "signoff/miller_ota.toml has no \[\[cell\]\] ota_bias"
} else {
    write_text $rc_configuration "name = \"noise_circuit_rc\"\n$edited"
}
foreach {parasitics configuration} [list c signoff/miller_ota.toml rc $rc_configuration] {
    set label "the flat OTA with the bias cell extracted with \"$parasitics\""
    if {[catch {
        set folder [file join $runs extracted_$parasitics]
        exec signoff extract $configuration ota_bias -j 2 --out [file join $folder log] --to $folder 2>@1
        if {![regsub {\n\.subckt ota_bias .*?\.ends ota_bias\n} $schematic_cells \n cells]} {
            error "the schematic's netlist holds no ota_bias"
        }
        flat_run bias_$parasitics [flat_netlist "$cells\n[figures::read_text [file join $folder ota_bias.spice]]" miller_ota]
    } log]} {
        harness::report "noise circuit: $label" 0 $log
        continue
    }
    harness::expect "noise circuit: $label finds its bodies and groups" {
        circuit_line $log
    } $counted
    harness::expect "noise circuit: $label within 1 % of the schematic" {
        agree_within $log [figures::from_output [file join $run run.log]] 0.01
    } {}
}

# A flat netlist without bodies stops the run before any figure
catch {flat_run no_body [regsub -all -line {^.*res_xhigh_po.*$} [flat_netlist $schematic_cells miller_ota] ""]}
harness::expect "noise circuit: a flat netlist without bodies stops the run before any figure" {
    set log [file join $runs no_body run.log]
    list [circuit_line $log] [dict exists [figures::from_output $log] vn_100k]
} {{noise_circuit: the netlist holds no res_xhigh_po body} 0}

harness::summary
