set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root colmatch sizing gmid.tcl]
lappend auto_path [file join $root colmatch]
package require colmatch
namespace eval miller_ota {}

# INPUTS

proc miller_ota::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc miller_ota::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# Rows of the limits file: name, figure, min, max, unit, stretch
proc miller_ota::read_limits {path} {
    set rows {}
    set row {}
    foreach line [split [miller_ota::read_text $path] \n] {
        set line [string trim $line]
        if {[string match {\[*\]} $line]} {
            if {[dict exists $row figure]} {
                lappend rows $row
            }
            set row [expr {$line eq {[[spec]]} ? [dict create stretch false] : {}}]
        } elseif {[dict size $row] && [regexp {^(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
            dict set row $key $value
        }
    }
    if {[dict exists $row figure]} {
        lappend rows $row
    }
    if {![llength $rows]} {
        error "$path holds no \[\[spec\]\] rows"
    }
    return $rows
}

# Options of colmatch::sizing::gmid::miller from the variables of the design
# file, with the bias cell's resistor
proc miller_ota::sizing_options {resistor tables} {
    set bias [dict merge $::miller_ota::bias [dict create resistor [dict create \
        -width [dict get $resistor -width] -length [dict get $resistor -length] \
        -segments [dict get $resistor -segments]]]]
    list \
        -gbw $::miller_ota::gbw -cl $::miller_ota::cl -current $::miller_ota::current \
        -vdd $::miller_ota::vdd -vcm $::miller_ota::vcm \
        -alpha $::miller_ota::alpha -beta $::miller_ota::beta -gamma $::miller_ota::gamma \
        -rz_gm6 $::miller_ota::rz_gm6 -mirror_pole $::miller_ota::mirror_pole \
        -pair $::miller_ota::pair -load $::miller_ota::load -second $::miller_ota::second \
        -family $::miller_ota::family -cc $::miller_ota::cc -rz $::miller_ota::rz \
        -bias $bias -allowances $::miller_ota::allowances \
        -corners $::miller_ota::corners -roles $::miller_ota::roles -tables $tables
}

# The commit the note's figures come from: the last that changed the
# sizing's inputs (the package, the design files, the table sweep and the
# locked corners), so a commit of notes alone leaves the note as it is.
proc miller_ota::source_commit {root} {
    set paths {colmatch blocks tables scripts signoff/miller_ota.limits.toml}
    if {[catch {exec git -C $root log -1 --format=%h -- {*}$paths} commit] || $commit eq ""} {
        error "cannot name the commit of $root: $commit"
    }
    set changed [exec git -C $root status --porcelain -- {*}$paths]
    if {$changed eq ""} {
        return "commit $commit"
    }
    set files [lmap line [split $changed \n] {string range $line 3 end}]
    return "commit $commit with uncommitted changes to [join $files {, }]"
}

# MAIN
# The tests source this file for its procs only.
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

# OPTIONS
set design_file [file join $root blocks miller_ota design.tcl]
set bias_file [file join $root blocks ota_bias design.tcl]
set limits_file [file join $root signoff miller_ota.limits.toml]
set tables [file join $root build tables]
set output [file join $root build sizing miller_ota.tcl]
set report [file join $root doc sizing.md]
foreach {option value} $argv {
    switch -- $option {
        -design { set design_file $value }
        -bias { set bias_file $value }
        -limits { set limits_file $value }
        -tables { set tables $value }
        -output { set output $value }
        -report { set report $value }
        default { puts stderr "sizing: unknown option $option"; exit 2 }
    }
}
set command "tclsh colmatch/sizing/miller_ota.tcl"

foreach path [list $design_file $bias_file $limits_file] {
    if {![file readable $path]} {
        puts stderr "sizing: cannot read $path"
        exit 2
    }
}
source $design_file
source $bias_file
set limits [miller_ota::read_limits $limits_file]
if {[catch {miller_ota::source_commit $root} run]} {
    puts stderr "sizing: $run"
    exit 2
}

# SIZING
if {[catch {
    colmatch::sizing::gmid::miller {*}[miller_ota::sizing_options $ota_bias::resistor $tables]
} result]} {
    puts stderr "sizing: $result"
    exit 1
}
set point [dict get $result point]
set corners [dict get $result corners]
set corner_names [dict keys $corners]
set design_corner [dict get $miller_ota::roles design]

# Primitive options of every block device, checked by the primitives' own
# parameter checks
set family [dict get $point family]
set units [list 1 1 [dict get $point tail_units] [dict get $point second_units]]
set bias_mirror [dict merge $family [dict create -ratio $units]]
set cc_count [expr {[dict get $point cc -rows] * [dict get $point cc -columns]}]
set cc [dict merge [dict get $point cc] [dict create -groups [list $cc_count]]]
set devices [list \
    pair pair [dict get $point pair] "M1, M2" \
    load mirror [dict get $point load] "M3, M4" \
    second fet [dict get $point second] "M6" \
    bias_mirror mirror $bias_mirror "core diode and output, M5, M7" \
    cc mimcap_array $cc "Cc" \
    rz res_array [dict get $point rz] "Rz" \
    bias_resistor res_array [dict get $point bias_resistor] "R of the bias core"]
set cells {}
foreach {name primitive options role} $devices {
    if {[catch {colmatch::${primitive}_name {*}$options} cell]} {
        puts stderr "sizing: $name is not a legal $primitive: $cell"
        exit 1
    }
    dict set cells $name $cell
}
set unit_note ""
set bias_unit [dict filter $ota_bias::mirror key -device -w -l]
foreach key {-device -w -l} {
    if {[dict get $bias_unit $key] ne [dict get $family $key]} {
        set unit_note [format "The bias cell's design file still has the mirror unit %s; the family unit of this design point is %s, and the bias cell must take it over." \
                           "`$bias_unit`" "`$family`"]
    }
}
if {[dict get $miller_ota::allowances bottom] eq "output"} {
    set plates "Cc's bottom plate (bot) is on the output, and Rz runs from node 1 to top1."
} else {
    set plates "Rz runs from node 1 to Cc's bottom plate (bot), and top1 is on the output."
}

# DESIGN POINT
set lines [list \
    "# Design point of miller_ota, written by $command (make sizing) from" \
    "# blocks/miller_ota/design.tcl; doc/sizing.md gives its predictions." \
    "namespace eval miller_ota::point \{"]
foreach {name primitive options role} $devices {
    lappend lines [format "    variable %-14s %-54s ;# %s" $name [list $options] "$role, $primitive"]
}
lappend lines \
    "" \
    "    # Branches of bias_mirror: ref vbp (core diode), out1 gate (core output)," \
    "    # out2 the tail (M5), out3 the output (M7)." \
    "    variable tail_units [dict get $point tail_units]" \
    "    variable second_units [dict get $point second_units]" \
    "" \
    "    # $plates" \
    "    variable cc_bottom [dict get $miller_ota::allowances bottom]" \
    "" \
    "    variable cells [list $cells]" \
    "\}"
miller_ota::write_text $output [join $lines \n]\n

# REPORT HELPERS

proc number {value digits} {
    format "%.${digits}f" $value
}

proc row {cells} {
    return "| [join $cells { | }] |"
}

proc table {header rows} {
    set lines [list [row $header] [row [lrepeat [llength $header] ---]]]
    foreach cells $rows {
        lappend lines [row $cells]
    }
    join $lines \n
}

# Figure of a corner, scaled
proc figure {corner path scale digits} {
    global corners
    number [expr {[dict get $corners $corner {*}$path] * $scale}] $digits
}

proc corner_label {name} {
    global miller_ota::corners
    set values [dict get $miller_ota::corners $name]
    set passives [dict get $values passives]
    set label "[dict get $values process] [dict get $values temperature] C"
    if {$passives ne "nominal"} {
        append label ", R and C $passives"
    }
    if {$passives ne "nominal" && [dict get $values coefficient]} {
        append label ", R with its coefficient"
    } elseif {$passives ne "nominal"} {
        append label ", as simulated"
    }
    return $label
}

# Predicted value of a limits row at a corner, in the row's unit, or ""
proc predicted {figure corner} {
    global corners result
    set values [dict get $corners $corner]
    switch -- $figure {
        ac.gain_db { return [dict get $values gain_db] }
        ac.gbw_mhz { return [expr {[dict get $values gbw] / 1e6}] }
        loopgain.pm_deg { return [dict get $values phase_margin] }
        noise.vn_100k { return [expr {[dict get $values noise 100k total] * 1e9}] }
        noise.vn_1k { return [expr {[dict get $values noise 1k total] * 1e9}] }
        op.idd_ua { return [expr {[dict get $values supply] * 1e6}] }
        op.vos_mv { return [expr {[dict get $values offset] * 1e3}] }
        tran.slew_vus { return [expr {[dict get $values slew] / 1e6}] }
        miller_ota.area_um2 { return [dict get $result area total] }
    }
    return ""
}

# REPORT
set header [concat Figure [lmap name $corner_names {corner_label $name}]]
set doc {}
lappend doc "# Sizing of the Miller OTA" ""
lappend doc "This note is generated. `make sizing` runs `$command`, which sizes the OTA from `blocks/miller_ota/design.tcl`, the bias cell's `blocks/ota_bias/design.tcl` and the gm/ID tables of `make tables` in `build/tables`, writes the design point `build/sizing/miller_ota.tcl` for the block generator and writes this note. Every figure below comes from that run, made on $run. Change the design file and run `make sizing` rather than editing this note." ""

lappend doc "## Method" ""
lappend doc "We follow the systematic design of the Miller OTA in \"Systematic Design of Operational Amplifiers\" (Design of Miller CMOS OTA, Design for GBW and phase margin), with the gm/ID tables in place of the square law. The designer chooses alpha = CLeff / Cc, beta = Cc / Cn1, gamma = fnd / GBW and a gm/ID and L for each device. Currents come in units of the bias core's mirror: the core current is UT ln 8 / R times the core's own ratio to it, with R at the corner's sheet and temperature." ""
lappend doc "Resistances come from the kit's res_xhigh_po model as `colmatch/sizing/resistor.tcl` reads it from the kit's files: the body in squares of its effective length and width, a head at each end of every segment, and the narrowing and current-crowding terms of the width. The body's voltage and substrate terms are left out. At tt 27 C the model is within 0.2 % of the simulated bias-core array and Rz (`tests/test_resistor.tcl`)." ""
set bottom_node [expr {[dict get $miller_ota::allowances bottom] eq "output" ? "CLeff" : "Cn1"}]
lappend doc "- Cc = CLeff / alpha at tt 27 C. CLeff is CL, half the gate capacitance of one input device (the two gates are in series through the tail in the follower), the drains on the output and wiring. The MiM bottom plate with its dummy ring counts in $bottom_node."
lappend doc "- The tail is the least number of units that gives [number [expr {$miller_ota::gbw / 1e6}] 0] MHz at [join [lmap name [dict get $miller_ota::roles speed] {corner_label $name}] {, }]. Cc is then grown until that corner is back at [number [expr {$miller_ota::gbw / 1e6}] 0] MHz."
lappend doc "- At the stability corners ([join [lmap name [dict get $miller_ota::roles stability] {corner_label $name}] {; }]) Cn1 may reach Cc / beta. This bounds Cgs6 and sets the least fT6, and L6 is the longest tabulated length whose fT at M6's gm/ID still reaches it. gm6 gives fnd = gamma GBW with the real Cn1 in the two-pole response, and M6 runs at gm/ID [dict get $miller_ota::second gm_id] there, with its gds read at VDS [dict get $miller_ota::second vds] V."
lappend doc "- Rz is near [number $miller_ota::rz_gm6 0] / gm6 at tt 27 C, and the load mirror's pole gm3 / (2 pi C3) must stay at [number $miller_ota::mirror_pole 0] GBW or more."
lappend doc "- Each device is then evaluated at every corner with its fixed width, at its own current density and drain voltage (blended between the tabulated 0.35 V and 0.9 V), and the follower's loop gain is solved with the Rz zero, the Rz pole and the mirror's pole and zero." ""

lappend doc "## Design point" ""
set rows {}
foreach {name primitive options role} $devices {
    switch -- $primitive {
        pair { set size [format "%s um / %s um a half" [number [colmatch::sizing::gmid::pair_width $options] 2] [dict get $options -l]] }
        mirror {
            set per_unit [expr {4 * [dict get $options -w]}]
            set size [format "%s um / %s um a unit of the ratio" [number $per_unit 2] [dict get $options -l]]
        }
        fet { set size [format "%s um / %s um" [number [colmatch::sizing::gmid::fet_width $options] 2] [dict get $options -l]] }
        mimcap_array { set size "[number [expr {[colmatch::sizing::gmid::capacitance $options nominal] * 1e15}] 1] fF nominal" }
        res_array {
            set simulated [colmatch::sizing::resistor::resistance $options {sheet nominal process tt temperature 27 coefficient 0}]
            set real [colmatch::sizing::resistor::resistance $options {sheet nominal process tt temperature 27 coefficient 1}]
            set size "[number [expr {$simulated / 1e3}] 3] kOhm at tt 27 C as simulated, [number [expr {$real / 1e3}] 3] kOhm with its coefficient"
        }
    }
    lappend rows [list $role "`$primitive $options`" "`[dict get $cells $name]`" $size]
}
lappend doc [table {Device Options Cell Size} $rows] ""
lappend doc "The bias mirror is one array for the core's two pfets, M5 ([dict get $point tail_units] units) and M7 ([dict get $point second_units] units). A mirror array of M5 and M7 with a diode of its own would put a second diode on `vbp`: the core's branch through R would then carry twice the other branch's current, and its PTAT voltage would fall from UT ln 8 to about a quarter of that. $plates The design choices were alpha [number $miller_ota::alpha 2], beta [number $miller_ota::beta 2] and gamma [number $miller_ota::gamma 2], with the devices below." ""
set rows {}
foreach {name label} {pair "Input pair" load "Load mirror" second "Second stage"} {
    set choice [set miller_ota::$name]
    set length [expr {[dict exists $choice l] ? "[dict get $choice l] um" : "[dict get $point second -l] um (from fT6)"}]
    lappend rows [list $label [dict get $choice device] [dict get $choice gm_id] $length [dict get $choice vds]]
}
lappend rows [list "Bias mirror unit" [dict get $miller_ota::family device] "set by the core" \
                  "[dict get $miller_ota::family l] um, fingers of [dict get $miller_ota::family w] um" ""]
lappend doc [table {Device Model gm/ID Length "Table VDS (V)"} $rows] ""
if {$unit_note ne ""} {
    lappend doc $unit_note ""
}

lappend doc "## Predictions" ""
lappend doc "The passive corners appear twice: as the benches simulate them, where ngspice drops the res_xhigh_po body's temperature coefficient, and with the coefficient as the note \"Temperature coefficient of res_xhigh_po in the bias cell\" gives it." ""
set rows {}
foreach {label path scale digits} {
    "Core current a unit (uA)" unit_current 1e6 3
    "Tail M5 (uA)" i5 1e6 1
    "Second stage M6, M7 (uA)" i6 1e6 1
    "Supply current (uA)" supply 1e6 1
    "gm/ID of M1, M3, M6" {} 1 1
    "DC gain (dB)" gain_db 1 1
    "First and second stage gain" {} 1 0
    "GBW (MHz)" gbw 1e-6 2
    "fnd (MHz)" fnd 1e-6 1
    "gamma" gamma 1 2
    "Mirror pole over GBW" {} 1 2
    "Rz (kOhm)" rz 1e-3 2
    "Unity-gain frequency (MHz)" unity 1e-6 2
    "Phase margin (deg)" phase_margin 1 1
    "Noise at 1 kHz: pair, load, rest (nV/rtHz)" {} 1 1
    "Noise at 1 kHz, total (nV/rtHz)" {noise 1k total} 1e9 1
    "Noise at 100 kHz: pair, load, rest (nV/rtHz)" {} 1 1
    "Noise at 100 kHz, total (nV/rtHz)" {noise 100k total} 1e9 1
    "Systematic offset (mV)" offset 1e3 2
    "Slew rate (V/us)" slew 1e-6 1
    "Cc with straps and Cgd6 (pF)" cc 1e12 3
    "Cn1 (pF)" cn1 1e12 3
    "CLeff (pF)" cleff 1e12 3
    "C3 (pF)" c3 1e12 3
} {
    set cells [list $label]
    foreach name $corner_names {
        switch -- $label {
            "gm/ID of M1, M3, M6" {
                lappend cells [join [lmap key {gm_id1 gm_id3 gm_id6} {figure $name $key 1 1}] ", "]
            }
            "First and second stage gain" {
                lappend cells [join [lmap key {first_gain second_gain} {figure $name $key 1 0}] ", "]
            }
            "Mirror pole over GBW" {
                lappend cells [number [expr {[dict get $corners $name mirror_pole] / [dict get $corners $name gbw]}] 2]
            }
            "Noise at 1 kHz: pair, load, rest (nV/rtHz)" {
                lappend cells [join [lmap key {pair load rest} {figure $name [list noise 1k $key] 1e9 1}] ", "]
            }
            "Noise at 100 kHz: pair, load, rest (nV/rtHz)" {
                lappend cells [join [lmap key {pair load rest} {figure $name [list noise 100k $key] 1e9 1}] ", "]
            }
            default {
                lappend cells [figure $name $path $scale $digits]
            }
        }
    }
    lappend rows $cells
}
lappend doc [table $header $rows] ""

lappend doc "At $design_corner the capacitances are built up as follows (fF)." ""
set rows {}
foreach {node key} {"Node 1 (Cn1)" node1 "Output (CLeff)" output} {
    set parts {}
    dict for {part value} [dict get $corners $design_corner $key] {
        lappend parts "$part [number [expr {$value * 1e15}] 1]"
    }
    lappend rows [list $node [join $parts ", "] [number [expr {[tcl::mathop::+ {*}[dict values [dict get $corners $design_corner $key]]] * 1e15}] 1]]
}
lappend doc [table {Node Parts Sum} $rows] ""

lappend doc "## Area" ""
lappend doc "The area is the sum of the primitives' bounding boxes, fitted to the cells in the note \"Primitive cells\", with the bias cell's primitives (its note, Open points) less its own mirror, times [number [dict get $miller_ota::allowances routing] 1] for routing." ""
set rows {}
set part_names {pair "Input pair" load "Load mirror" second "M6" family "Bias mirror with M5 and M7"
    cc "Cc" rz "Rz" bias "Bias cell less its mirror"}
dict for {part value} [dict get $result area parts] {
    lappend rows [list [dict get $part_names $part] [number $value 0]]
}
lappend rows [list "Sum" [number [dict get $result area sum] 0]] [list "With routing" [number [dict get $result area total] 0]]
lappend doc [table {Part "Area (um2)"} $rows] ""

lappend doc "## Against the specification" ""
lappend doc "Each row of `signoff/miller_ota.limits.toml` that the sizing predicts is shown with its worst value over the corners above. The benches judge all 17 corners; these are the corners the sizing is set at." ""
set rows {}
set misses {}
foreach limit $limits {
    set figure [dict get $limit figure]
    set worst ""
    set where ""
    foreach name $corner_names {
        set value [predicted $figure $name]
        if {$value eq ""} {
            continue
        }
        if {[dict get $limit name] eq "offset_systematic"} {
            set badness [expr {abs($value)}]
        } elseif {[dict exists $limit min]} {
            set badness [expr {-$value}]
        } else {
            set badness $value
        }
        if {$worst eq "" || $badness > $worst_badness} {
            set worst $value
            set worst_badness $badness
            set where $name
        }
        if {$figure eq "miller_ota.area_um2"} {
            set where "layout"
            break
        }
    }
    set bounds {}
    if {[dict exists $limit min]} { lappend bounds "at least [dict get $limit min]" }
    if {[dict exists $limit max]} { lappend bounds "at most [dict get $limit max]" }
    set kind [expr {[dict get $limit stretch] eq "true" ? "stretch" : "binding"}]
    set bound [expr {[llength $bounds] ? "[join $bounds { and }] [dict get $limit unit]" : "none"}]
    if {$worst eq ""} {
        lappend rows [list [dict get $limit name] $kind $bound "not predicted" "" ""]
        continue
    }
    set ok 1
    if {[dict exists $limit min] && $worst < [dict get $limit min]} { set ok 0 }
    if {[dict exists $limit max] && $worst > [dict get $limit max]} { set ok 0 }
    set verdict [expr {$ok ? "met" : "missed"}]
    if {!$ok} {
        lappend misses "[dict get $limit name] ($kind): [number $worst 2] [dict get $limit unit] at $where"
    }
    lappend rows [list [dict get $limit name] $kind $bound [number $worst 2] $where $verdict]
}
lappend doc [table {Row Kind Limit "Worst predicted" Corner Verdict} $rows] ""

lappend doc "The sizing's own aims:" ""
set rows {}
foreach check [dict get $result checks] {
    lassign $check name corner value aim ok
    switch -- $name {
        gbw { set text [list "GBW (MHz)" [number [expr {$value / 1e6}] 2] "at least [number [expr {$aim / 1e6}] 1]"] }
        gamma { set text [list "gamma" [number $value 2] "at least [number $aim 2]"] }
        gm_id6 { set text [list "gm/ID of M6" [number $value 2] "at least [number $aim 1]"] }
        supply { set text [list "Supply current (uA)" [number [expr {$value * 1e6}] 1] "at most [number [expr {$aim * 1e6}] 0]"] }
        mirror_pole { set text [list "Mirror pole (MHz)" [number [expr {$value / 1e6}] 1] "at least [number [expr {$aim / 1e6}] 1]"] }
    }
    lassign $text label shown bound
    if {!$ok} {
        lappend misses "aim $label: $shown at $corner, $bound"
    }
    lappend rows [list $label $corner $shown $bound [expr {$ok ? "met" : "missed"}]]
}
lappend doc [table {Aim Corner Predicted Bound Verdict} $rows] ""

lappend doc "## Limits of the prediction" ""
if {[llength $misses]} {
    lappend doc "The sizing predicts these misses:" ""
    foreach miss $misses {
        lappend doc "- $miss"
    }
    lappend doc ""
}
set cold [lindex [dict get $miller_ota::roles speed] 0]
set cold_tc ""
foreach name $corner_names {
    set values [dict get $miller_ota::corners $name]
    set reference [dict get $miller_ota::corners $cold]
    if {$name ne $cold && [dict get $values coefficient] && [dict get $values temperature] == [dict get $reference temperature]
            && [dict get $values passives] eq [dict get $reference passives]} {
        set cold_tc $name
    }
}
if {$cold_tc ne ""} {
    lappend doc "- GBW is set at $cold as the benches see it. With the resistor's real coefficient the same corner gives [figure $cold_tc gbw 1e-6 2] MHz, above the 10 MHz row but below the aim."
}
lappend doc "- The tables hold W = 5 um devices, and narrower fingers differ from their per-um figures. `tests/test_sizing_gmid.tcl` holds M6 on its [dict get $point second -w] um fingers to its own operating point and prints how far the load's [dict get $point load -w] um fingers and the bias unit's [dict get $family -w] um fingers are from the tables. The mirror ratios are not affected, but the load's gm/ID and VGS and the core's VSG are somewhat off."
lappend doc "- The core's ratio to UT ln 8 / R comes from the bias cell's runs with the 1 um unit. The 2 um unit's range in that note is narrower at both ends, so the currents above err high at 125 C and low at -40 C."
set junction_n [dict get $miller_ota::allowances junction n]
set junction_p [dict get $miller_ota::allowances junction p]
set w1 [colmatch::sizing::gmid::pair_width [dict get $point pair]]
set w3 [colmatch::sizing::gmid::mirror_width [dict get $point load]]
set w6 [colmatch::sizing::gmid::fet_width [dict get $point second]]
set w7 [expr {4 * [dict get $point second_units] * [dict get $family -w]}]
set shares {}
foreach {node junctions} [list Cn1 [expr {$junction_p * $w1 + $junction_n * $w3}] \
                              C3 [expr {$junction_p * $w1 + $junction_n * $w3}] \
                              CLeff [expr {$junction_n * $w6 + $junction_p * $w7}]] {
    set total [dict get $corners $design_corner [string tolower $node]]
    lappend shares "$node by [number [expr {100 * $junctions / $total}] 0] %"
}
lappend doc "- The drain junctions (n [number [expr {$junction_n * 1e15}] 2] fF/um, p [number [expr {$junction_p * 1e15}] 2] fF/um) and the wiring allowances are in the figures, but the schematic netlists carry no drain area, so the schematic benches see less capacitance at tt 27 C: [join $shares {, }]."
lappend doc "- M7's drain at 1.45 V lies beyond the tables' 0.9 V, so its gds is the 0.9 V value and its current is extrapolated with that slope."
lappend doc "- The tail, the bias core and Cc's substrate coupling are left out of the noise and of the supply rejection; offset with mismatch and PSRR are not predicted."
lappend doc "- L6 comes out at [dict get $point second -l] um, the length whose fT at gm/ID [dict get $miller_ota::second gm_id] meets fT6 with Cn1 up to Cc / beta; M6's gds there limits the second stage's gain at 125 C."
miller_ota::write_text $report [join $doc \n]\n

puts "sizing: wrote [file tail $output] and [file tail $report]"
foreach miss $misses {
    puts "sizing: $miss"
}
