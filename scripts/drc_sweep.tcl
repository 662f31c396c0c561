# Usage: tclsh scripts/drc_sweep.tcl ?-jobs N? ?-package DIR? ?-out DIR? ?-report FILE?
#        ?-run TEXT? ?-before DIR? ?-chunk N? ?-every N? ?-rerun 0|1?

package require json
source [file join [file dirname [file dirname [file normalize [info script]]]] colmatch netlist.tcl]

namespace eval drc_sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable gate_step 5                ;# manufacturing grid
    variable width_step 35
    variable width_length 1000          ;# gate length of the width sweeps
}

proc drc_sweep::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc drc_sweep::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# SWEEPS
# Every value from lo to hi in steps, both ends included, in nm
proc drc_sweep::values {lo hi step} {
    foreach value [list $lo $hi $step] {
        if {![string is integer -strict $value]} {
            error "sweep bound {$value} is not a whole number of nm"
        }
    }
    if {$step <= 0 || $hi < $lo} {
        error "no sweep from $lo to $hi by $step nm"
    }
    set values {}
    for {set value $lo} {$value <= $hi} {incr value $step} {
        lappend values $value
    }
    if {[lindex $values end] != $hi} {
        lappend values $hi
    }
    return $values
}

# Each sweep is {name device swept values}: a fet of two fingers and two
# dummies, 1 um wide when the length is swept, and width_length long when
# the width is.
proc drc_sweep::sweeps {models lmax wmax} {
    variable gate_step
    variable width_step
    set sweeps {}
    foreach device {nfet_01v8 pfet_01v8_lvt} {
        if {![dict exists $models $device]} {
            error "no model limits for $device"
        }
        set lmin [dict get $models $device lmin]
        set wmin [dict get $models $device wmin]
        lappend sweeps [list "$device length" $device length [values $lmin $lmax $gate_step]]
        lappend sweeps [list "$device width" $device width [values $wmin $wmax $width_step]]
    }
    return $sweeps
}

proc drc_sweep::call {device swept value} {
    variable width_length
    if {$swept eq "length"} {
        list fet -device $device -w 1 -l [colmatch::netlist::um $value] -fingers 2 -dummies 2
    } elseif {$swept eq "width"} {
        list fet -device $device -w [colmatch::netlist::um $value] -l [colmatch::netlist::um $width_length] -fingers 2 -dummies 2
    } else {
        error "no sweep of $swept"
    }
}

# RESULTS
# The DRC verdict of each cell from a sign-off report: pass, or the rules it
# failed. A cell that the report does not judge, or an item that neither
# passed nor failed, leaves the cell undecided, which fails the sweep.
proc drc_sweep::verdicts {path cells} {
    set text [read_text $path "sign-off report"]
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        error "$path: not a JSON object"
    }
    if {![dict exists $report checks drc items]} {
        error "$path: no drc check"
    }
    set found {}
    foreach item [dict get $report checks drc items] {
        if {[catch {dict get $item name} name] || [catch {dict get $item status} status]} {
            error "$path: a drc item without name or status"
        }
        set parts [split $name /]
        set cell [lindex $parts 0]
        set rule [join [lrange $parts 1 end] /]
        if {$cell ni $cells} {
            error "$path: drc item $name names no cell of the chunk"
        }
        switch -- $status {
            pass {
                if {![dict exists $found $cell]} {
                    dict set found $cell {}
                }
            }
            fail {
                dict lappend found $cell [expr {$rule eq "" ? "drc" : $rule}]
            }
            default {
                error "$path: drc item $name is $status, neither passed nor failed"
            }
        }
    }
    set verdicts {}
    foreach cell $cells {
        if {![dict exists $found $cell]} {
            error "$path: no drc verdict for $cell"
        }
        set rules [lsort -unique [dict get $found $cell]]
        dict set verdicts $cell [expr {[llength $rules] ? $rules : "pass"}]
    }
    return $verdicts
}

# A cell where the array engine ran a poly contact on across a gap: one
# polycont rectangle of the .mag longer than one contact (magscale 1 2, so
# 5 nm units).
proc drc_sweep::joined {mag} {
    set size [expr {170 / 5}]
    set inside 0
    foreach line [split [read_text $mag "layout"] \n] {
        if {[string match "<< *" $line]} {
            set inside [expr {$line eq "<< polycont >>"}]
            continue
        }
        if {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$x2 - $x1 > $size || $y2 - $y1 > $size} {
                return 1
            }
        }
    }
    return 0
}

# Results are lines of sweep, value in nm, cell, joined and verdict.
proc drc_sweep::read_results {path} {
    set results {}
    set number 0
    foreach line [split [string trim [read_text $path "sweep results"]] \n] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != 5 || ![string is integer -strict [lindex $fields 1]] ||
                [lindex $fields 3] ni {0 1} || [lindex $fields 4] eq ""} {
            error "$path:$number: cannot read {$line}"
        }
        lappend results $fields
    }
    if {![llength $results]} {
        error "$path holds no results"
    }
    return $results
}

# Cells, passes, failures and joined cells of each sweep, in sweep order
proc drc_sweep::counts {results} {
    set counts {}
    foreach result $results {
        lassign $result sweep value cell drawn_joined verdict
        if {![dict exists $counts $sweep]} {
            dict set counts $sweep {cells 0 passed 0 failed 0 joined 0 lo {} hi {}}
        }
        dict with counts $sweep {
            incr cells
            incr joined $drawn_joined
            if {$verdict eq "pass"} {
                incr passed
            } else {
                incr failed
            }
            set lo [expr {$lo eq {} ? $value : min($lo, $value)}]
            set hi [expr {$hi eq {} ? $value : max($hi, $value)}]
        }
    }
    return $counts
}

proc drc_sweep::failures {results} {
    set failures {}
    foreach result $results {
        lassign $result sweep value cell joined verdict
        if {$verdict ne "pass"} {
            lappend failures [list $cell $verdict]
        }
    }
    return $failures
}

# REPORT
proc drc_sweep::report {results before run} {
    variable width_length
    set counts [counts $results]
    set lines {}
    lappend lines "# DRC sweep of the array engine" ""
    lappend lines "We draw one fet of two fingers and two dummies at every gate length on the 5 nm grid\
        from the model's minimum to 8 um, 1 um wide, and at every finger width from the model's minimum\
        to 10 um by 35 nm (10 um included), [colmatch::netlist::um $width_length] um long, for nfet_01v8 and pfet_01v8_lvt.\
        Every cell is signed off by `signoff run --only drc`, which runs the kit's KLayout deck and\
        Magic's full rules. The sweep is `tclsh scripts/drc_sweep.tcl` and runs outside CI." ""
    lappend lines "The figures below are from $run." ""
    set header "| Sweep | Range | Cells | DRC clean | Failed | NPC joined |"
    set rule "|---|---|---|---|---|---|"
    set before_counts {}
    if {[llength $before]} {
        set before_counts [counts $before]
        append header " Failed before the mend |"
        append rule "---|"
    }
    lappend lines $header $rule
    dict for {sweep count} $counts {
        dict with count {
            set row "| $sweep | [colmatch::netlist::um $lo] to [colmatch::netlist::um $hi] um | $cells | $passed | $failed | $joined |"
        }
        if {[llength $before]} {
            append row [expr {[dict exists $before_counts $sweep] ? " [dict get $before_counts $sweep failed] |" : " not run |"}]
        }
        lappend lines $row
    }
    lappend lines ""
    lappend lines "\"NPC joined\" counts the cells in which the array engine ran a poly contact on across a\
        gap of the dummy bar, because Magic would otherwise have written two NPC shapes there closer than\
        npc.2 (0.27 um)." ""
    if {[llength $before]} {
        set joined_cells [lsort [lmap result $results {expr {[lindex $result 3] ? [lindex $result 2] : [continue]}}]]
        set failed_before [lsort [lmap failure [failures $before] {lindex $failure 0}]]
        if {$joined_cells eq $failed_before} {
            lappend lines "The cells with a joined contact are exactly the cells that failed before the mend." ""
        } else {
            lappend lines "The cells with a joined contact differ from the cells that failed before the mend." ""
        }
    }

    lappend lines "## Cause of the npc.2 errors" ""
    lappend lines "Magic writes NPC as every poly contact grown by 0.1 um (licon.15), then grows and shrinks\
        the result by 0.13 um, which closes gaps of up to 0.26 um and no wider. The contacts of each dummy\
        gate are centred on the gate, so the gap between the contacts of two neighbouring dummy gates on the\
        dummy bar is l + 0.47 um less a whole number of 0.36 um contact pitches. A gap of 0.465 um leaves\
        their NPC 0.265 um apart, too wide for Magic's merge and under npc.2, and on the 5 nm grid it is the\
        only such gap. So the errors came at l = n 0.36 um - 0.005 um, once in every contact pitch, in every\
        cell with two or more dummies at a row end. The contacts of neighbouring unit bars on a gate level\
        stand 0.38 um apart plus a leftover of 2 l + 0.37 um less whole pitches, which is a multiple of\
        0.01 um and never leaves the 0.265 um NPC space. The array engine now runs the poly contact on\
        across such a gap of the dummy bar, so that Magic writes one NPC shape there, and refuses a cell in\
        which separate gate bars would leave it." ""

    lappend lines "## Failing cells" "" {*}[failure_table [failures $results] "No cell fails."]
    if {[llength $before]} {
        lappend lines "## Before the mend" "" {*}[failure_table [failures $before] "No cell failed."]
    }
    join $lines \n
}

proc drc_sweep::failure_table {failures none} {
    if {![llength $failures]} {
        return [list $none ""]
    }
    set lines [list "| Cell | Rules |" "|---|---|"]
    foreach failure $failures {
        lappend lines "| `[lindex $failure 0]` | [join [lindex $failure 1] {, }] |"
    }
    lappend lines ""
}

# DRAWING
proc drc_sweep::draw {package out calls jobs chunk} {
    global env
    variable root
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file exists $rcfile]} {
        error "no Magic start-up file at $rcfile"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    uplevel #0 [list source [file join $root scripts jobs.tcl]]
    set tasks {}
    set batches {}
    for {set first 0} {$first < [llength $calls]} {incr first $chunk} {
        set batch [lrange $calls $first [expr {$first + $chunk - 1}]]
        set folder [file join $out run draw[llength $batches]]
        file delete -force $folder
        file mkdir $folder
        set script "lappend auto_path [list [file join $package colmatch]]\npackage require colmatch\n"
        foreach call $batch {
            append script "if {\[catch {colmatch::[lindex $call 0] [lrange $call 1 end] -outdir [list [file join $out build]]} message\]} {
    puts \"REFUSED [list $call]: \$message\"
}\n"
        }
        append script "quit -noprompt\n"
        write_text [file join $folder draw.tcl] $script
        lappend batches $folder
        lappend tasks [list $folder magic.log [list magic -dnull -noconsole -rcfile $rcfile [file join $folder draw.tcl]] \
                           [list drc_sweep::drawn $folder]]
    }
    variable failed {}
    jobs::run $jobs $tasks
    if {[llength $failed]} {
        error "Magic failed in [join $failed {, }]"
    }
    foreach folder $batches {
        set log [read_text [file join $folder magic.log] "Magic log"]
        if {[regexp -line {^REFUSED .*$} $log line]} {
            error "$folder: $line"
        }
    }
}

proc drc_sweep::drawn {folder status} {
    variable failed
    if {$status} {
        lappend failed $folder
    }
}

# SIGN-OFF
proc drc_sweep::signoff {out cells index jobs} {
    variable root
    set name drc_sweep_$index
    set relative [string range $out [string length $root/] end]
    set config [file join $out $name.toml]
    set lines [list {include = "signoff/miller_ota.limits.toml"} "name = \"$name\"" {[library]} "cells = \["]
    foreach cell $cells {
        lappend lines "    \"$cell\","
    }
    lappend lines "\]" "layout = \"$relative/build/mag/{cell}.mag\"" "mag_path = \[\"$relative/build/mag\"\]" \
        "schematic = \"$relative/build/spice/{cell}.spice\""
    write_text $config [join $lines \n]\n
    set folder [file join $out signoff $name]
    file mkdir [file dirname $folder]
    catch {exec sh -c {cd "$0" && signoff run "$1" --only drc -j "$2" --out "$3" > "$3.log" 2>&1} \
               $root [string range $config [string length $root/] end] $jobs $folder}
    verdicts [file join $folder report.json] $cells
}

# MAIN
# -package names the checkout whose colmatch draws the cells, and -before the
# folder of an earlier sweep, whose failures join the report. -every N keeps
# every Nth value of each sweep and its last, for a quick look, and -rerun 0
# only writes the report again from the results in -out.
proc drc_sweep::main {argv} {
    global env
    variable root
    set options [dict create -jobs 2 -package $root -out [file join $root build study drc_sweep] \
                     -report [file join $root doc drc_sweep.md] -run "" -before "" -chunk 400 -every 1 -rerun 1]
    foreach {option value} $argv {
        if {![dict exists $options $option]} {
            error "unknown option $option"
        }
        dict set options $option $value
    }
    dict with options {}
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set out [file normalize ${-out}]
    if {![string match $root/* $out]} {
        error "-out must lie inside the project, since signoff reads it from there"
    }
    if {!${-rerun}} {
        return [write_report $out ${-before} ${-report} ${-run}]
    }
    set package [file normalize ${-package}]
    uplevel #0 [list source [file join $package colmatch rules.tcl]]
    set sweeps [sweeps $::colmatch::rules::models $::colmatch::rules::lmax $::colmatch::rules::wmax]

    set calls {}
    set rows {}
    foreach sweep $sweeps {
        lassign $sweep name device swept values
        if {${-every} > 1} {
            set kept {}
            for {set i 0} {$i < [llength $values]} {incr i ${-every}} {
                lappend kept [lindex $values $i]
            }
            if {[lindex $kept end] != [lindex $values end]} {
                lappend kept [lindex $values end]
            }
            set values $kept
        }
        foreach value $values {
            set call [call $device $swept $value]
            lappend calls $call
            lappend rows [list $name $value $call]
        }
    }
    file delete -force [file join $out build]
    draw $package $out $calls ${-jobs} 50

    lappend ::auto_path [file join $package colmatch]
    package require colmatch
    set named {}
    foreach row $rows {
        lassign $row name value call
        set cell [::colmatch::[lindex $call 0]_name {*}[lrange $call 1 end]]
        if {![file exists [file join $out build mag $cell.mag]]} {
            error "Magic drew no $cell"
        }
        lappend named [list $name $value $cell]
    }
    set verdicts {}
    for {set first 0} {$first < [llength $named]} {incr first ${-chunk}} {
        set cells [lmap row [lrange $named $first [expr {$first + ${-chunk} - 1}]] {lindex $row 2}]
        set verdicts [dict merge $verdicts [signoff $out $cells [expr {$first / ${-chunk}}] ${-jobs}]]
        puts "drc_sweep: [dict size $verdicts] of [llength $named] cells judged"
    }
    set lines {}
    foreach row $named {
        lassign $row name value cell
        set joined [joined [file join $out build mag $cell.mag]]
        lappend lines [join [list $name $value $cell $joined [dict get $verdicts $cell]] \t]
    }
    write_text [file join $out results.tsv] [join $lines \n]\n
    write_report $out ${-before} ${-report} ${-run}
}

proc drc_sweep::write_report {out before_folder path run} {
    set results [read_results [file join $out results.tsv]]
    set before {}
    if {$before_folder ne ""} {
        set before [read_results [file join $before_folder results.tsv]]
    }
    write_text $path [report $results $before [expr {$run eq "" ? "a run of this script" : $run}]]\n
    set failures [failures $results]
    puts "drc_sweep: [llength $results] cells, [llength $failures] failed"
    return [expr {[llength $failures] ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {drc_sweep::main $argv} status]} {
        puts stderr "drc_sweep: $status"
        exit 2
    }
    exit $status
}
