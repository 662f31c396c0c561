set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root colmatch sizing gmid.tcl]
lappend auto_path [file join $root colmatch]
package require colmatch
package require csv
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

# Corners of the limits file: name, process, temp and, where given, res and cap
proc miller_ota::read_corners {path} {
    set corners {}
    set corner ""
    set inside 0
    foreach line [concat [split [miller_ota::read_text $path] \n] {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*\]} $line]} {
            if {$inside} {
                foreach key {name process temp} {
                    if {![dict exists $corner $key]} {
                        error "$path: a \[\[corner\]\] has no $key"
                    }
                }
                dict set corners [dict get $corner name] $corner
            }
            set inside [expr {$line eq {[[corner]]}}]
            set corner {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
            dict set corner $key $value
        }
    }
    if {![dict size $corners]} {
        error "$path holds no \[\[corner\]\] entries"
    }
    return $corners
}

# The design's corners must be the locked ones, each with the resistor's
# coefficient, since every bench applies it.
proc miller_ota::check_corners {design locked} {
    dict for {name corner} $locked {
        if {![dict exists $design $name]} {
            error "the design has no corner $name, which the limits lock"
        }
    }
    dict for {name values} $design {
        if {![dict exists $locked $name]} {
            error "the design's corner $name is not one of the limits"
        }
        set corner [dict get $locked $name]
        foreach key {process temperature passives coefficient} {
            if {![dict exists $values $key]} {
                error "the design's corner $name has no $key"
            }
        }
        if {[dict get $values process] ne [dict get $corner process]} {
            error "the design's corner $name has process [dict get $values process], the limits [dict get $corner process]"
        }
        if {![string is double -strict [dict get $values temperature]] || [dict get $values temperature] != [dict get $corner temp]} {
            error "the design's corner $name is at [dict get $values temperature] C, the limits at [dict get $corner temp] C"
        }
        set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nominal"}]
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nominal"}]
        if {$res ne $cap} {
            error "the limits' corner $name has R $res and C $cap, which the sizing cannot set apart"
        }
        if {[dict get $values passives] ne $res} {
            error "the design's corner $name has passives [dict get $values passives], the limits $res"
        }
        if {[dict get $values coefficient] ne "1"} {
            error "the design's corner $name leaves out the resistor's coefficient, which every bench applies"
        }
    }
}

# Core and branch ratios by corner from the design file's rows of corner,
# core ratio, its run, branch ratio, its run
proc miller_ota::bias_ratios {table runs corners} {
    if {[catch {dict size $runs}] || [llength $runs] % 2} {
        error "bias_runs must be a list of run names and descriptions"
    }
    dict for {name run} $runs {
        if {[catch {dict size $run}] || [llength $run] % 2 || ![dict exists $run command] || ![dict exists $run commit] || ![dict exists $run about]} {
            error "bias_runs: the run $name must give its command, commit and about"
        }
    }
    if {[catch {llength $table} count] || $count % 5} {
        error "bias_ratios must have rows of five entries (corner, core ratio, run, branch ratio, run)"
    }
    set ratios [dict create core_ratio {} branch_ratio {} runs {}]
    foreach {corner core core_run branch branch_run} $table {
        if {![dict exists $corners $corner]} {
            error "bias_ratios has a row for $corner, which is not a corner of the design"
        }
        if {[dict exists $ratios runs $corner]} {
            error "bias_ratios has two rows for $corner"
        }
        foreach {what value} [list "core ratio" $core "branch ratio" $branch] {
            if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
                error "bias_ratios: the $what at $corner must be a positive number, got {$value}"
            }
        }
        foreach run [list $core_run $branch_run] {
            if {[catch {dict exists $runs $run} known] || !$known} {
                error "bias_ratios: the row for $corner names the run $run, which bias_runs does not describe"
            }
        }
        dict set ratios core_ratio $corner $core
        dict set ratios branch_ratio $corner $branch
        dict set ratios runs $corner [list $core_run $branch_run]
    }
    foreach corner [dict keys $corners] {
        if {![dict exists $ratios runs $corner]} {
            error "bias_ratios has no row for $corner"
        }
    }
    return $ratios
}

# Options of colmatch::sizing::gmid::miller from the variables of the design
# file, with the bias cell's resistor
proc miller_ota::sizing_options {resistor tables} {
    set ratios [miller_ota::bias_ratios $::miller_ota::bias_ratios $::miller_ota::bias_runs $::miller_ota::corners]
    set bias [dict merge $::miller_ota::bias [dict filter $ratios key core_ratio branch_ratio] \
                  [dict create resistor [dict create -width [dict get $resistor -width] \
                       -length [dict get $resistor -length] -segments [dict get $resistor -segments]]]]
    list \
        -gbw $::miller_ota::gbw -cl $::miller_ota::cl -current $::miller_ota::current \
        -vdd $::miller_ota::vdd -vcm $::miller_ota::vcm \
        -phase_margin $::miller_ota::phase_margin -noise_100k $::miller_ota::noise_100k -slew $::miller_ota::slew \
        -alpha $::miller_ota::alpha -beta $::miller_ota::beta -gamma $::miller_ota::gamma \
        -rz_gm6 $::miller_ota::rz_gm6 -mirror_pole $::miller_ota::mirror_pole \
        -pair $::miller_ota::pair -load $::miller_ota::load -second $::miller_ota::second \
        -family $::miller_ota::family -cc $::miller_ota::cc -rz $::miller_ota::rz \
        -bias $bias -allowances $::miller_ota::allowances \
        -corners $::miller_ota::corners -roles $::miller_ota::roles -tables $tables
}

# SIGN-OFF FIGURES
# Rows of a sign-off run's spec/values.csv, by row and corner, for the rows
# asked for. Sample rows (where is not a bare corner name) are left out.
proc miller_ota::read_values {path rows} {
    if {![file readable $path]} {
        error "cannot read the sign-off figures $path"
    }
    set lines [split [string trim [miller_ota::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "$path:$number: expected five fields, got {$line}"
        }
        lassign $fields row where value unit netlist
        if {$row ni $rows || ![regexp {^\w+$} $where]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path:$number: $row at $where is not a number: {$value}"
        }
        dict set values $row $where [list [expr {double($value)}] $netlist]
    }
    foreach row $rows {
        if {![dict exists $values $row]} {
            error "$path holds no figure of the row $row"
        }
    }
    return $values
}

# Predicted against simulated at the given corners: a list of
# {row corner predicted simulated netlist}. A corner without a figure fails.
proc miller_ota::against_benches {values rows corners predictor} {
    set compared {}
    foreach row $rows {
        foreach corner $corners {
            if {![dict exists $values $row $corner]} {
                error "the sign-off figures hold no $row at $corner"
            }
            lassign [dict get $values $row $corner] simulated netlist
            lappend compared [list $row $corner [{*}$predictor $row $corner] $simulated $netlist]
        }
    }
    return $compared
}

# The worst corner of one row's figures, predicted or simulated: {corner value}. A row with a min
# is worst at its least value, one with a max at its greatest, and the
# offset row at its greatest size.
proc miller_ota::worst_figure {figures limit} {
    if {![dict size $figures]} {
        error "no figures of the row [dict get $limit name]"
    }
    set worst ""
    dict for {corner entry} $figures {
        set value [lindex $entry 0]
        if {[dict get $limit name] eq "offset_systematic"} {
            set badness [expr {abs($value)}]
        } elseif {[dict exists $limit min]} {
            set badness [expr {-$value}]
        } elseif {[dict exists $limit max]} {
            set badness $value
        } else {
            error "the row [dict get $limit name] has no bound"
        }
        if {$worst eq "" || $badness > [lindex $worst 2]} {
            set worst [list $corner $value $badness]
        }
    }
    lrange $worst 0 1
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

# Figures of a sized or evaluated point that the note compares: alpha at
# the design corner and each aim's figure at the worst of its corners
proc miller_ota::summary {design corners} {
    set roles [dict get $design roles]
    set every [dict keys $corners]
    set design_corner [dict get $roles design]
    foreach name $every {
        dict set corners $name pole_ratio [expr {[dict get $corners $name mirror_pole] / [dict get $corners $name gbw]}]
    }
    set figures [dict create alpha [expr {[dict get $corners $design_corner cleff] / [dict get $corners $design_corner cc]}] \
                     cc [dict get $corners $design_corner mim]]
    foreach {key names path sense} [list \
        gbw [dict get $roles speed] gbw least \
        supply [dict get $roles power] supply greatest \
        phase_margin $every phase_margin least \
        noise_100k $every {noise 100k total} greatest \
        noise_1k $every {noise 1k total} greatest \
        slew $every slew least \
        gain $every gain_db least \
        pole $every pole_ratio least] {
        dict set figures $key [colmatch::sizing::gmid::worst $corners $names $path $sense]
    }
    return $figures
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
set report [file join $root build sizing sizing.md]
set predictions [file join $root build sizing predictions.csv]
set values_path ""
set values_run ""
foreach {option value} $argv {
    switch -- $option {
        -design { set design_file $value }
        -bias { set bias_file $value }
        -limits { set limits_file $value }
        -tables { set tables $value }
        -output { set output $value }
        -report { set report $value }
        -predictions { set predictions $value }
        -values { set values_path $value }
        -run { set values_run $value }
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
if {[catch {
    set limits [miller_ota::read_limits $limits_file]
    miller_ota::check_corners $miller_ota::corners [miller_ota::read_corners $limits_file]
    miller_ota::source_commit $root
} run]} {
    puts stderr "sizing: $run"
    exit 2
}

# SIZING
if {[catch {
    set options [miller_ota::sizing_options $ota_bias::resistor $tables]
    set ratios [miller_ota::bias_ratios $miller_ota::bias_ratios $miller_ota::bias_runs $miller_ota::corners]
    set design [colmatch::sizing::gmid::design_inputs $options]
    colmatch::sizing::gmid::miller {*}$options
} result]} {
    puts stderr "sizing: $result"
    exit 1
}
set point [dict get $result point]
set corners [dict get $result corners]
set corner_names [dict keys $corners]
set design_corner [dict get $miller_ota::roles design]
set speed_corner [lindex [dict get $miller_ota::roles speed] 0]
set power_corner [lindex [dict get $miller_ota::roles power] 0]
set chosen [miller_ota::summary $design $corners]

# SIGN-OFF FIGURES
# With -values, the predictions are set beside a sign-off run's figures.
set compared_rows {dc_gain gbw phase_margin noise_100k noise_1k supply_current offset_systematic slew_rate}
if {$values_path ne ""} {
    if {$values_run eq ""} {
        puts stderr "sizing: -values needs -run, the run that wrote it"
        exit 2
    }
    if {[catch {
        set bench_values [miller_ota::read_values $values_path $compared_rows]
    } message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}

# ALPHA AND THE STRETCH ROWS
# The same design with other alphas, the first design point evaluated at
# these corners, and the changes that the stretch rows would need
set alphas {}
foreach alpha [lsort -real -unique [list 1.8 2.3 2.6 3.0 $miller_ota::alpha]] {
    if {$alpha == $miller_ota::alpha} {
        lappend alphas $alpha [dict create point $point figures $chosen]
        continue
    }
    if {[catch {colmatch::sizing::gmid::miller {*}[dict replace $options -alpha $alpha]} trial]} {
        lappend alphas $alpha [dict create error $trial]
        continue
    }
    lappend alphas $alpha [dict create point [dict get $trial point] \
                               figures [miller_ota::summary $design [dict get $trial corners]]]
}
proc evaluate_point {design point} {
    set corners {}
    foreach name [dict keys [dict get $design corners]] {
        dict set corners $name [colmatch::sizing::gmid::evaluate $design $point $name]
    }
    return $corners
}
set first [dict merge $miller_ota::first_point [dict create family [dict get $point family]]]
set first_figures [miller_ota::summary $design [evaluate_point $design $first]]
set more_second [dict replace $point second_units [expr {[dict get $point second_units] + 1}]]
set variants [list "One more M7 unit ([dict get $more_second second_units])" \
                  [miller_ota::summary $design [evaluate_point $design $more_second]] ""]
set load_choice $miller_ota::load
foreach {label change} [list \
    "Load at gm/ID [expr {[dict get $load_choice gm_id] + 1}]" [dict replace $load_choice gm_id [expr {[dict get $load_choice gm_id] + 1}]] \
    "Load at L [expr {2 * [dict get $load_choice l]}] um" [dict replace $load_choice l [expr {2 * [dict get $load_choice l]}]]] {
    if {[catch {colmatch::sizing::gmid::miller {*}[dict replace $options -load $change]} trial]} {
        lappend variants $label {} $trial
    } else {
        lappend variants $label [miller_ota::summary $design [dict get $trial corners]] [dict get $trial point]
    }
}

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
foreach {name primitive options_of role} $devices {
    if {[catch {colmatch::${primitive}_name {*}$options_of} cell]} {
        puts stderr "sizing: $name is not a legal $primitive: $cell"
        exit 1
    }
    dict set cells $name $cell
}
if {[dict get $miller_ota::allowances bottom] eq "output"} {
    set plates "Cc's bottom plate (bot) is on the output, and Rz runs from node 1 to top1."
} else {
    set plates "Rz runs from node 1 to Cc's bottom plate (bot), and top1 is on the output."
}
set tail_voltage [format "%.2f" [expr {round([dict get $corners $design_corner vtail] * 100.0) / 100.0}]]

# DESIGN POINT
set lines [list \
    "# Design point of miller_ota, written by $command (make sizing) from" \
    "# blocks/miller_ota/design.tcl; doc/sizing.md gives its predictions." \
    "namespace eval miller_ota::point \{"]
foreach {name primitive options_of role} $devices {
    lappend lines [format "    variable %-14s %-54s ;# %s" $name [list $options_of] "$role, $primitive"]
}
lappend lines \
    "" \
    "    # Branches of bias_mirror: ref vbp (core diode), out1 gate (core output)," \
    "    # out2 the tail (M5), out3 the output (M7)." \
    "    variable tail_units [dict get $point tail_units]" \
    "    variable second_units [dict get $point second_units]" \
    "" \
    "    # The pair's common source at $design_corner, vcm plus VSG of an input device at" \
    "    # its current, to 10 mV. The bias cell's benches hold M5's drain here." \
    "    variable tail_voltage $tail_voltage" \
    "" \
    "    # $plates" \
    "    variable cc_bottom [dict get $miller_ota::allowances bottom]" \
    "" \
    "    variable cells [list $cells]" \
    "\}"
miller_ota::write_text $output [join $lines \n]\n

# PREDICTIONS
# Figures of every corner in SI units, for the tests that hold the benches
# to the sizing
set lines [list "corner,figure,value"]
foreach name $corner_names {
    set values [dict get $corners $name]
    foreach frequency {1k 100k} {
        foreach part {pair load rest total} {
            lappend lines [format "%s,noise_%s_%s,%.6g" $name $frequency $part [dict get $values noise $frequency $part]]
        }
    }
    foreach key {i1 i5 i6 gm1 gm3 gm6 mim cc cgd6 cleff cn1 cn1_junction cleff_junction c3 c3_junction c3_wiring gbw fnd mirror_pole unity slew} {
        lappend lines [format "%s,%s,%.6g" $name $key [dict get $values $key]]
    }
    foreach {group prefix} {node1 cn1 output cleff} {
        dict for {part value} [dict get $values $group] {
            lappend lines [format "%s,%s_%s,%.6g" $name $prefix [string tolower $part] $value]
        }
    }
}
miller_ota::write_text $predictions [join $lines \n]\n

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

# A worst figure of miller_ota::summary with its corner
proc worst_text {figures key scale digits} {
    lassign [dict get $figures $key] corner value
    return "[number [expr {$value * $scale}] $digits] ($corner)"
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

# One table with a row a corner
proc corner_table {header columns} {
    global corner_names
    set rows {}
    foreach name $corner_names {
        set cells [list $name]
        foreach column $columns {
            lappend cells [apply [list {name} $column] $name]
        }
        lappend rows $cells
    }
    table [concat Corner $header] $rows
}

# REPORT
set doc {}
set gbw_aim [number [expr {$miller_ota::gbw / 1e6}] 0]
lappend doc "# Sizing of the Miller OTA" ""
lappend doc "This note is generated. `make sizing` runs `$command`, which sizes the OTA from `blocks/miller_ota/design.tcl`, the bias cell's `blocks/ota_bias/design.tcl` and the gm/ID tables of `make tables` in `build/tables`, writes the design point `build/sizing/miller_ota.tcl` for the block generator and a draft of this note in `build/sizing/sizing.md`. After a sign-off run, `make doc` runs it again with the run's figures and writes this note. Every figure below comes from the sizing made on $run, unless it names another run. Change the design file and run `make sizing` rather than editing this note." ""

lappend doc "## Method" ""
lappend doc "We follow the systematic design of the Miller OTA in \"Systematic Design of Operational Amplifiers\" (Design of Miller CMOS OTA, Design for GBW and phase margin), with the gm/ID tables in place of the square law. The designer chooses alpha = CLeff / Cc, beta = Cc / Cn1, gamma = fnd / GBW and a gm/ID and L for each device. Currents come in units of the bias core's mirror: the core current is UT ln 8 / R times the core's own ratio to it, with R at the corner's sheet and temperature." ""
lappend doc "The sizing evaluates the [llength $corner_names] corners of `signoff/miller_ota.limits.toml` under their own names, and checks that its corners are exactly those. Every corner carries the res_xhigh_po body's temperature coefficient (the model's tc1 and tc2 about 25 C), as every bench now applies it, and `ss_m40_rchigh` and `ff_125_rclow` also set R and C high and low." ""
lappend doc "Resistances come from the kit's res_xhigh_po model as `colmatch/sizing/resistor.tcl` reads it from the kit's files: the body in squares of its effective length and width, a head at each end of every segment, and the narrowing and current-crowding terms of the width. The body's voltage and substrate terms are left out. At tt 27 C the model is within 0.2 % of the simulated bias-core array and Rz (`tests/test_resistor.tcl`)." ""
set bottom_node [expr {[dict get $miller_ota::allowances bottom] eq "output" ? "CLeff" : "Cn1"}]
lappend doc "- Cc = CLeff / alpha at $design_corner. CLeff is CL, half the gate capacitance of one input device (the two gates are in series through the tail in the follower), the drains on the output and wiring. The MiM bottom plate with its dummy ring counts in $bottom_node."
lappend doc "- The tail is the least number of units that gives $gbw_aim MHz at [join [dict get $miller_ota::roles speed] {, }]. Cc is then grown until that corner is back at $gbw_aim MHz, so the point's alpha ends a little below the choice."
lappend doc "- At the stability corners ([join [dict get $miller_ota::roles stability] {, }]) Cn1 may reach Cc / beta. This bounds Cgs6 and sets the least fT6, and L6 is the longest tabulated length whose fT at M6's gm/ID still reaches it. gm6 gives fnd = gamma GBW with the real Cn1 in the two-pole response, and M6 runs at gm/ID [dict get $miller_ota::second gm_id] or more there, with its gds read at VDS [dict get $miller_ota::second vds] V."
lappend doc "- M7 then gets further units, at most eight, until the output's slew rate (I7 - I5) / CLeff reaches [number [expr {$miller_ota::slew / 1e6}] 1] V/us at [join [dict get $miller_ota::roles speed] {, }], the aim under the slew rate's stretch row."
lappend doc "- Rz is near [number $miller_ota::rz_gm6 0] / gm6 at $design_corner, and the load mirror's pole gm3 / (2 pi C3) must stay at [number $miller_ota::mirror_pole 0] GBW or more."
lappend doc "- Each device is then evaluated at every corner with its fixed width, at its own current density and drain voltage (blended between the tabulated 0.35 V and 0.9 V), and the follower's loop gain is solved with the Rz zero, the Rz pole and the mirror's pole and zero." ""

lappend doc "## Bias currents" ""
lappend doc "The core's ratio to UT ln 8 / R and the ratio of its e1 branch to its diode branch come from the runs of the bias cell listed below the table, and are held in `bias_ratios` of the design file. R is the bias cell's `[dict get $point bias_resistor]`, read from its design file." ""
set rows {}
foreach name $corner_names {
    set values [dict get $miller_ota::corners $name]
    set resistance [colmatch::sizing::resistor::resistance [dict get $point bias_resistor] \
                        [colmatch::sizing::gmid::resistor_conditions $values]]
    set ideal [expr {[colmatch::sizing::gmid::thermal_voltage [dict get $values temperature]] * log(8.0) / $resistance}]
    lassign [dict get $ratios runs $name] core_run branch_run
    lappend rows [list $name [number [expr {$resistance / 1e3}] 2] [number [expr {$ideal * 1e6}] 3] \
                      [number [dict get $ratios core_ratio $name] 3] $core_run \
                      [figure $name unit_current 1e6 3] [number [dict get $ratios branch_ratio $name] 3] $branch_run]
}
lappend doc [table {Corner "R (kOhm)" "UT ln 8 / R (uA)" "Core ratio" Run "Core current (uA)" "Branch ratio" Run} $rows] ""
dict for {key run} $miller_ota::bias_runs {
    lappend doc "- `$key`: `[dict get $run command]` at commit [dict get $run commit], [dict get $run about]."
}
lappend doc ""

lappend doc "## Design point" ""
set rows {}
foreach {name primitive options_of role} $devices {
    switch -- $primitive {
        pair { set size [format "%s um / %s um a half" [number [colmatch::sizing::gmid::pair_width $options_of] 2] [dict get $options_of -l]] }
        mirror {
            set per_unit [expr {4 * [dict get $options_of -w]}]
            set size [format "%s um / %s um a unit of the ratio" [number $per_unit 2] [dict get $options_of -l]]
        }
        fet { set size [format "%s um / %s um" [number [colmatch::sizing::gmid::fet_width $options_of] 2] [dict get $options_of -l]] }
        mimcap_array { set size "[number [expr {[colmatch::sizing::gmid::capacitance $options_of nominal] * 1e15}] 1] fF nominal" }
        res_array {
            set real [colmatch::sizing::resistor::resistance $options_of \
                          [colmatch::sizing::gmid::resistor_conditions [dict get $miller_ota::corners $design_corner]]]
            set size "[number [expr {$real / 1e3}] 3] kOhm at $design_corner"
        }
    }
    lappend rows [list $role "`$primitive $options_of`" "`[dict get $cells $name]`" $size]
}
lappend doc [table {Device Options Cell Size} $rows] ""
lappend doc "The bias mirror is one array for the core's two pfets, M5 ([dict get $point tail_units] units) and M7 ([dict get $point second_units] units). A mirror array of M5 and M7 with a diode of its own would put a second diode on `vbp`: the core's branch through R would then carry twice the other branch's current, and its PTAT voltage would fall from UT ln 8 to about a quarter of that. $plates The pair's common source sits at $tail_voltage V at $design_corner (`tail_voltage`, vcm plus VSG of an input device), where the bias cell's benches hold M5's drain." ""
set gamma_check [lsearch -inline -index 0 [dict get $result checks] gamma]
lappend doc "The design choices were alpha [number $miller_ota::alpha 2], beta [number $miller_ota::beta 2] and gamma [number $miller_ota::gamma 2]. Cc grown to the GBW aim leaves alpha at [number [dict get $chosen alpha] 2] ($design_corner), and gamma is [number [lindex $gamma_check 2] 2] at `[lindex $gamma_check 1]`, the least of the stability corners. The devices are set as below." ""
set rows {}
foreach {name label} {pair "Input pair" load "Load mirror" second "Second stage"} {
    set choice [set miller_ota::$name]
    set length [expr {[dict exists $choice l] ? "[dict get $choice l] um" : "[dict get $point second -l] um (from fT6)"}]
    lappend rows [list $label [dict get $choice device] [dict get $choice gm_id] $length [dict get $choice vds]]
}
lappend rows [list "Bias mirror unit" [dict get $miller_ota::family device] "set by the core" \
                  "[dict get $miller_ota::family l] um, fingers of [dict get $miller_ota::family w] um" ""]
lappend doc [table [list Device Model "gm/ID at $design_corner" Length "Table VDS (V)"] $rows] ""

lappend doc "## Choice of alpha" ""
set first_gbw [expr {[lindex [dict get $first_figures gbw] 1] / 1e6}]
set first_supply [expr {[lindex [dict get $first_figures supply] 1] * 1e6}]
set first_text "The first design point (commit cec0b97) aimed at 12 MHz at `$speed_corner` without the resistor's coefficient, with the bias cell's earlier R (4 x 4.375 um) and the core ratios of the 1 um mirror unit, and its own note put it at 10.35 MHz there with the coefficient. Evaluated here with the bias cell's present R and the family unit's ratios, the same devices reach [number $first_gbw 2] MHz at `$speed_corner` and [number $first_supply 1] uA at `$power_corner`."
if {$first_gbw * 1e6 >= $miller_ota::gbw && $first_supply * 1e-6 <= $miller_ota::current} {
    append first_text " The shorter R raises every current by about 5 %, and the family unit's core ratio is higher cold and lower hot than the 1 um unit's, which narrows the spread of the current between the two corners. Together they bring the GBW aim within the supply aim without a larger alpha, so the sizing keeps alpha and spends the GBW above the aim on a larger Cc."
} else {
    append first_text " Raising the tail current until that corner reaches $gbw_aim MHz would raise the supply current at `$power_corner` with it, so the sizing keeps the current and lowers Cc instead."
}
lappend doc "$first_text The table gives the same design with other choices of alpha, each sized and evaluated at every corner, and the first point evaluated at every corner. GBW is at `$speed_corner`, the supply current at `$power_corner`, and the phase margin and the noise at 100 kHz at the worst corner." ""
set rows {}
set header {"alpha chosen" "alpha" "Cc (fF)" "Tail, M7 units" "GBW (MHz)" "Supply (uA)" "Phase margin (deg)" "Noise at 100 kHz (nV/rtHz)" "Slew rate (V/us)"}
proc alpha_row {label point figures} {
    list $label [number [dict get $figures alpha] 2] [number [expr {[dict get $figures cc] * 1e15}] 0] \
        "[dict get $point tail_units], [dict get $point second_units]" \
        [number [expr {[lindex [dict get $figures gbw] 1] / 1e6}] 2] \
        [number [expr {[lindex [dict get $figures supply] 1] * 1e6}] 1] \
        [worst_text $figures phase_margin 1 1] [worst_text $figures noise_100k 1e9 2] [worst_text $figures slew 1e-6 2]
}
lappend rows [alpha_row "first point" $first $first_figures]
set seen {}
foreach {alpha entry} $alphas {
    if {[dict exists $entry error]} {
        lappend rows [concat [list [number $alpha 2]] [list "does not size: [lindex [split [dict get $entry error] \n] 0]"] [lrepeat 7 ""]]
        continue
    }
    set key [list [dict get $entry point tail_units] [dict get $entry point cc]]
    if {$key in $seen && $alpha != $miller_ota::alpha} {
        continue
    }
    lappend seen $key
    set label [number $alpha 2]
    if {$alpha == $miller_ota::alpha} {
        set label "**$label** (this point)"
    }
    lappend rows [alpha_row $label [dict get $entry point] [dict get $entry figures]]
}
lappend doc [table $header $rows] ""
set larger ""
foreach {alpha entry} $alphas {
    if {$alpha > $miller_ota::alpha && [dict exists $entry figures] && $larger eq ""} {
        set larger [list $alpha [dict get $entry figures]]
    }
}
set cost_text "This point's alpha is [number [dict get $chosen alpha] 2] against the first point's [number [dict get $first_figures alpha] 2]. Its worst phase margin is [worst_text $chosen phase_margin 1 1] against the first point's [worst_text $first_figures phase_margin 1 1], with GBW at [number [expr {[lindex [dict get $chosen gbw] 1] / 1e6}] 2] MHz and the supply current at [number [expr {[lindex [dict get $chosen supply] 1] * 1e6}] 1] uA."
if {$larger ne ""} {
    lassign $larger alpha figures
    append cost_text " Choosing alpha [number $alpha 2] instead would save [number [expr {([lindex [dict get $chosen supply] 1] - [lindex [dict get $figures supply] 1]) * 1e6}] 1] uA at `$power_corner` and cost [number [expr {[lindex [dict get $chosen phase_margin] 1] - [lindex [dict get $figures phase_margin] 1]}] 1] deg of phase margin, and the noise at 100 kHz would reach [worst_text $figures noise_100k 1e9 2]."
}
lappend doc "$cost_text A larger alpha needs fewer tail units and less current and raises the slew rate, but a smaller Cc lowers gm1 with it and the noise at 100 kHz rises toward the aim of [number [expr {$miller_ota::noise_100k * 1e9}] 1] nV/rtHz. At the same currents a smaller Cc raises GBW at every corner while fnd and the mirror pole move little, so the phase margin falls with alpha." ""

lappend doc "## Predictions" ""
lappend doc "Currents and operating point:" ""
lappend doc [corner_table {"Core a unit (uA)" "Tail M5 (uA)" "M6, M7 (uA)" "Supply (uA)" "gm/ID M1" "gm/ID M3" "gm/ID M6" "Offset (mV)"} {
    {figure $name unit_current 1e6 3} {figure $name i5 1e6 1} {figure $name i6 1e6 1} {figure $name supply 1e6 1}
    {figure $name gm_id1 1 1} {figure $name gm_id3 1 1} {figure $name gm_id6 1 1} {figure $name offset 1e3 2}}] ""
lappend doc "Gain, GBW and the loop:" ""
lappend doc [corner_table {"DC gain (dB)" "A1, A2" "GBW (MHz)" "fnd (MHz)" "gamma" "Mirror pole / GBW" "Rz (kOhm)" "Unity gain (MHz)" "Phase margin (deg)" "Slew rate (V/us)"} {
    {figure $name gain_db 1 1} {return "[figure $name first_gain 1 0], [figure $name second_gain 1 0]"}
    {figure $name gbw 1e-6 2} {figure $name fnd 1e-6 1} {figure $name gamma 1 2}
    {number [expr {[dict get $::corners $name mirror_pole] / [dict get $::corners $name gbw]}] 2}
    {figure $name rz 1e-3 2} {figure $name unity 1e-6 2} {figure $name phase_margin 1 1} {figure $name slew 1e-6 2}}] ""
lappend doc "Input-referred noise (nV/rtHz), split into the input pair, the load mirror and the rest:" ""
lappend doc [corner_table {"1 kHz pair" "load" "rest" "total" "100 kHz pair" "load" "rest" "total"} {
    {figure $name {noise 1k pair} 1e9 1} {figure $name {noise 1k load} 1e9 1} {figure $name {noise 1k rest} 1e9 1} {figure $name {noise 1k total} 1e9 1}
    {figure $name {noise 100k pair} 1e9 1} {figure $name {noise 100k load} 1e9 1} {figure $name {noise 100k rest} 1e9 1} {figure $name {noise 100k total} 1e9 2}}] ""
lappend doc "Capacitances (pF), Cc with its straps and Cgd6:" ""
lappend doc [corner_table {"Cc" "Cn1" "CLeff" "C3"} {
    {figure $name cc 1e12 3} {figure $name cn1 1e12 3} {figure $name cleff 1e12 3} {figure $name c3 1e12 3}}] ""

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
lappend doc "Each row of `signoff/miller_ota.limits.toml` that the sizing predicts is shown with its worst value over the [llength $corner_names] corners." ""
set rows {}
set misses {}
foreach limit $limits {
    set figure [dict get $limit figure]
    set figures {}
    foreach name $corner_names {
        set value [predicted $figure $name]
        if {$value ne ""} {
            dict set figures $name [list $value predicted]
        }
    }
    set worst ""
    set where ""
    if {$figure eq "miller_ota.area_um2" && [dict size $figures]} {
        set worst [lindex [dict get $figures $design_corner] 0]
        set where "layout"
    } elseif {[dict size $figures]} {
        lassign [miller_ota::worst_figure $figures $limit] where worst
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

lappend doc "The sizing's own aims, each at the worst of its corners:" ""
set rows {}
foreach check [dict get $result checks] {
    lassign $check name corner value aim ok
    switch -- $name {
        gbw { set text [list "GBW (MHz)" [number [expr {$value / 1e6}] 2] "at least [number [expr {$aim / 1e6}] 1]"] }
        gamma { set text [list "gamma" [number $value 2] "at least [number $aim 2]"] }
        gm_id6 { set text [list "gm/ID of M6" [number $value 2] "at least [number $aim 1]"] }
        supply { set text [list "Supply current (uA)" [number [expr {$value * 1e6}] 1] "at most [number [expr {$aim * 1e6}] 0]"] }
        mirror_pole { set text [list "Mirror pole (MHz)" [number [expr {$value / 1e6}] 1] "at least [number [expr {$aim / 1e6}] 1]"] }
        phase_margin { set text [list "Phase margin (deg)" [number $value 1] "at least [number $aim 1]"] }
        noise_100k { set text [list "Noise at 100 kHz (nV/rtHz)" [number [expr {$value * 1e9}] 2] "at most [number [expr {$aim * 1e9}] 1]"] }
        slew { set text [list "Slew rate (V/us)" [number [expr {$value / 1e6}] 2] "at least [number [expr {$aim / 1e6}] 1]"] }
    }
    lassign $text label shown bound
    if {!$ok} {
        lappend misses "aim $label: $shown at $corner, $bound"
    }
    lappend rows [list $label $corner $shown $bound [expr {$ok ? "met" : "missed"}]]
}
lappend doc [table {Aim Corner Predicted Bound Verdict} $rows] ""

if {$values_path ne ""} {
    proc row_prediction {row corner} {
        foreach limit $::limits {
            if {[dict get $limit name] eq $row} {
                return [predicted [dict get $limit figure] $corner]
            }
        }
        error "no row $row in the limits"
    }
    if {[catch {miller_ota::against_benches $bench_values $compared_rows \
                    [list $design_corner $speed_corner $power_corner] row_prediction} compared]} {
        puts stderr "sizing: $compared"
        exit 1
    }
    lappend doc "## Against the benches" ""
    lappend doc "The sizing's predictions beside the figures of the benches in $values_run, on the netlist named in the last column, at $design_corner and the two corners with R and C set. The row's worst value over all [llength $corner_names] corners follows in the second table." ""
    set rows {}
    foreach item $compared {
        lassign $item row corner prediction simulated netlist
        lappend rows [list $row $corner [number $prediction 2] [number $simulated 2] \
                          [format %+.2f [expr {$simulated - $prediction}]] $netlist]
    }
    lappend doc [table {Row Corner Predicted Simulated "Simulated less predicted" Netlist} $rows] ""
    set rows {}
    foreach row $compared_rows {
        set limit [lindex [lsearch -inline -index 1 [lmap limit $limits {list $limit [dict get $limit name]}] $row] 0]
        set worst [miller_ota::worst_figure [dict get $bench_values $row] $limit]
        lappend rows [list $row [number [lindex $worst 1] 2] [lindex $worst 0] [dict size [dict get $bench_values $row]]]
    }
    lappend doc [table {Row "Worst simulated" Corner Corners} $rows] ""
}
lappend doc "## Stretch rows" ""
lappend doc "The slew rate is least at `[lindex [dict get $chosen slew] 0]`, where the output's (I7 - I5) / CLeff limits it before I5 / Cc, and the noise at 1 kHz is largest at `[lindex [dict get $chosen noise_1k] 0]`, where the load mirror's flicker noise leads. Each change below is sized (or, for M7, evaluated) at every corner with the rest of the design as it is. The table of alpha above gives the effect of one tail unit less." ""
proc stretch_row {label figures} {
    list $label [worst_text $figures slew 1e-6 2] [worst_text $figures noise_1k 1e9 1] \
        [number [expr {[lindex [dict get $figures supply] 1] * 1e6}] 1] [worst_text $figures noise_100k 1e9 2] \
        [worst_text $figures phase_margin 1 1] [worst_text $figures gain 1 1] [worst_text $figures pole 1 2]
}
set rows [list [stretch_row "This point" $chosen]]
foreach {label figures trial} $variants {
    if {![dict size $figures]} {
        lappend rows [concat [list $label "does not size: [lindex [split $trial \n] 0]"] [lrepeat 6 ""]]
    } else {
        lappend rows [stretch_row $label $figures]
    }
}
lappend doc [table {Change "Slew rate (V/us)" "Noise at 1 kHz (nV/rtHz)" "Supply (uA)" "Noise at 100 kHz (nV/rtHz)" "Phase margin (deg)" "DC gain (dB)" "Mirror pole / GBW"} $rows] ""

# What each stretch row would cost, from the rows above
foreach limit $limits {
    switch -- [dict get $limit name] {
        slew_rate { set slew_limit [expr {[dict get $limit min] * 1e6}] }
        noise_1k { set noise_1k_limit [expr {[dict get $limit max] * 1e-9}] }
    }
}
proc value_of {figures key} {
    lindex [dict get $figures $key] 1
}
proc within_aims {figures} {
    expr {[value_of $figures supply] <= $::miller_ota::current && [value_of $figures noise_100k] <= $::miller_ota::noise_100k
          && [value_of $figures phase_margin] >= $::miller_ota::phase_margin && [value_of $figures pole] >= $::miller_ota::mirror_pole}
}
proc verdict_of {figures} {
    set broken {}
    if {[value_of $figures supply] > $::miller_ota::current} { lappend broken "the supply current at [number [expr {[value_of $figures supply] * 1e6}] 1] uA" }
    if {[value_of $figures noise_100k] > $::miller_ota::noise_100k} { lappend broken "the noise at 100 kHz at [number [expr {[value_of $figures noise_100k] * 1e9}] 2] nV/rtHz" }
    if {[value_of $figures phase_margin] < $::miller_ota::phase_margin} { lappend broken "the phase margin at [number [value_of $figures phase_margin] 1] deg" }
    if {[value_of $figures pole] < $::miller_ota::mirror_pole} { lappend broken "the mirror pole at [number [value_of $figures pole] 3] GBW" }
    switch -- [llength $broken] {
        0 { return "keeps every aim" }
        1 { return "puts [lindex $broken 0] past its aim" }
        default { return "puts [join $broken { and }] past their aims" }
    }
}
set fewer ""
foreach {alpha entry} $alphas {
    if {![dict exists $entry error] && $fewer eq ""
            && [dict get $entry point tail_units] == [dict get $point tail_units] - 1} {
        set fewer [list $alpha [dict get $entry figures]]
    }
}
set slew_text "The slew rate of [number [expr {[value_of $chosen slew] / 1e6}] 2] V/us at `[lindex [dict get $chosen slew] 0]` [expr {[value_of $chosen slew] >= $slew_limit ? "meets" : "misses"}] its stretch row."
foreach {label figures trial} [lrange $variants 0 2] {
    append slew_text " $label gives [number [expr {[value_of $figures slew] / 1e6}] 2] V/us and [verdict_of $figures]."
}
if {$fewer ne ""} {
    lassign $fewer alpha figures
    append slew_text " One tail unit less (alpha [number $alpha 2] chosen) gives [number [expr {[value_of $figures slew] / 1e6}] 2] V/us and [verdict_of $figures]."
}
set candidates [lrange $variants 0 2]
if {$fewer ne ""} {
    lappend candidates fewer [lindex $fewer 1] ""
}
if {[value_of $chosen slew] < $slew_limit && ![llength [lmap {label figures trial} $candidates {
        expr {[dict size $figures] && [value_of $figures slew] >= $slew_limit && [within_aims $figures] ? 1 : [continue]}}]]} {
    append slew_text " Neither meets it inside the aims, so [number [expr {[value_of $chosen slew] / 1e6}] 2] V/us is the best figure that keeps them."
}
lappend doc "- $slew_text"
set noise_text "The noise at 1 kHz of [number [expr {[value_of $chosen noise_1k] * 1e9}] 1] nV/rtHz at `[lindex [dict get $chosen noise_1k] 0]` [expr {[value_of $chosen noise_1k] <= $noise_1k_limit ? "meets" : "misses"}] its stretch row."
foreach {label figures trial} [lrange $variants 3 end] {
    if {[dict size $figures]} {
        append noise_text " [string map {Load "The load"} $label] gives [number [expr {[value_of $figures noise_1k] * 1e9}] 1] nV/rtHz and [verdict_of $figures]."
    }
}
if {[value_of $chosen noise_1k] > $noise_1k_limit && ![llength [lmap {label figures trial} [lrange $variants 3 end] {
        expr {[dict size $figures] && [value_of $figures noise_1k] <= $noise_1k_limit && [within_aims $figures] ? 1 : [continue]}}]]} {
    append noise_text " Neither meets it inside the aims, so [number [expr {[value_of $chosen noise_1k] * 1e9}] 1] nV/rtHz is the best figure that keeps them."
}
lappend doc "- $noise_text"
lappend doc ""

lappend doc "## Limits of the prediction" ""
if {[llength $misses]} {
    lappend doc "The sizing predicts these misses:" ""
    foreach miss $misses {
        lappend doc "- $miss"
    }
    lappend doc ""
}
lappend doc "- The tables hold W = 5 um devices, and narrower fingers differ from their per-um figures. `tests/test_sizing_gmid.tcl` holds M6 on its [dict get $point second -w] um fingers to its own operating point and prints how far the load's [dict get $point load -w] um fingers and the bias unit's [dict get $family -w] um fingers are from the tables. The mirror ratios are not affected, but the load's gm/ID and VGS and the core's VSG are somewhat off."
lappend doc "- The core and branch ratios come from one run of the bias cell (see Bias currents), made before this point moved: its R is the bias cell's, but its load held M7 to 18 units of the first point. Each 1 % of core current moves the supply current at `$power_corner` by [number [expr {[lindex [dict get $chosen supply] 1] * 1e6 / 100}] 2] uA."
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
lappend doc "- The drain junctions (n [number [expr {$junction_n * 1e15}] 2] fF/um, p [number [expr {$junction_p * 1e15}] 2] fF/um) and the wiring allowances are in the figures, but the schematic netlists carry no drain area, so the schematic benches see less capacitance at $design_corner: [join $shares {, }]."
lappend doc "- M7's drain at [number [expr {$miller_ota::vdd - $miller_ota::vcm}] 2] V lies beyond the tables' 0.9 V, so its gds is the 0.9 V value and its current is extrapolated with that slope."
lappend doc "- The tail, the bias core and Cc's substrate coupling are left out of the noise and of the supply rejection; offset with mismatch and PSRR are not predicted. A second simulation of the first point, a flat deck of kit devices with the bias core as an ideal current, gave 28.0 nV/rtHz at 100 kHz at sf_125, where this model gives [number [expr {[dict get [colmatch::sizing::gmid::evaluate $design $first sf_125] noise 100k total] * 1e9}] 2], so the noise aim keeps room below the row."
lappend doc "- L6 comes out at [dict get $point second -l] um, the length whose fT at gm/ID [dict get $miller_ota::second gm_id] meets fT6 with Cn1 up to Cc / beta; M6's gds there limits the second stage's gain at 125 C."
miller_ota::write_text $report [join $doc \n]\n

puts "sizing: wrote [file tail $output] and [file tail $report]"
foreach miss $misses {
    puts "sizing: $miss"
}
