# Usage: tclsh scripts/primitives_doc.tcl -commit HASH ?-command TEXT? ?-report FILE? ?-mag DIR?
#        ?-template FILE? ?-output FILE? ?-root DIR?

package require json
package require sha256

namespace eval primitives_doc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable typical tt_27
    variable lambda_nm 10               ;# sky130A
}

proc primitives_doc::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# SIGN-OFF REPORT
proc primitives_doc::report {path} {
    set text [read_text $path "sign-off report"]
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}]} {
        error "$path: not a JSON object"
    }
    foreach key {figures inputs checks} {
        if {![dict exists $report $key] || [catch {dict size [dict get $report $key]}]} {
            error "$path: no $key object"
        }
    }
    foreach check {drc lvs spec} {
        if {![dict exists $report checks $check items]} {
            error "$path: no $check check"
        }
    }
    return $report
}

proc primitives_doc::figure {report name} {
    if {![dict exists $report figures $name] ||
        ![string is double -strict [dict get $report figures $name]]} {
        error "the report has no figure $name"
    }
    return [dict get $report figures $name]
}

# Status, value text, unit, limit and place of every spec row, from the items
# of binding rows and the notes of stretch rows
proc primitives_doc::spec_rows {report} {
    set texts {}
    foreach item [dict get $report checks spec items] {
        set status [expr {[dict get $item status] eq "pass" ? "met" : "missed"}]
        lappend texts [dict get $item name] $status [dict get $item text]
    }
    if {[dict exists $report checks spec notes]} {
        foreach note [dict get $report checks spec notes] {
            if {[regexp {^stretch row (\S+), (met|missed): (.*)$} $note -> name status text]} {
                lappend texts $name $status $text
            }
        }
    }
    set rows {}
    foreach {name status text} $texts {
        if {![regexp {^\S+(?: (\S+))? \(([^)]*)\) at ([^;,]+)(.*)$} $text -> unit limit where rest]} {
            continue
        }
        set row [dict create status $status unit $unit limit $limit where $where]
        if {[regexp {^; (\d+) values from (\S+) to ([^,\s]+)} $rest -> count least greatest]} {
            dict set row corners $count
            dict set row least $least
            dict set row greatest $greatest
        } elseif {[regexp {^, (\S+) of (\d+) samples} $rest -> statistic samples]} {
            dict set row statistic $statistic
            dict set row samples $samples
        }
        dict set rows $name $row
    }
    return $rows
}

proc primitives_doc::check_passed {report check cell} {
    foreach item [dict get $report checks $check items] {
        if {[dict get $item name] eq $cell} {
            if {[dict get $item status] ne "pass"} {
                error "$cell did not pass $check in the run: [dict get $item text]"
            }
            return
        }
    }
    error "the report has no $check item for $cell"
}

# Every input of the run must be the file we read: build outputs on disk,
# sources at the commit that the doc names.
proc primitives_doc::check_inputs {report magdir root commit} {
    dict for {path hash} [dict get $report inputs] {
        if {[regexp {^build/mag/(.+)$} $path -> file]} {
            set local [file join $magdir $file]
            if {[file exists $local] && [sha2::sha256 -hex -filename $local] ne $hash} {
                error "$local differs from the cell that the run signed off; it was rebuilt after the run, so sign off again"
            }
        } elseif {![string match build/* $path]} {
            if {[catch {
                set pipe [open |[list git -C $root cat-file blob $commit:$path 2>@1] rb]
                set data [read $pipe]
                close $pipe
            }]} {
                error "$path of the run is not at commit $commit"
            }
            if {[sha2::sha256 -hex -- $data] ne $hash} {
                error "$path differs at commit $commit from the file that the run used"
            }
        }
    }
}

# Figures that a bench printed at one corner of the run
proc primitives_doc::bench_figures {folder bench corner} {
    set path [file join $folder spec $bench $corner run.log]
    set text [read_text $path "run log of $bench at $corner"]
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] &&
            [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc primitives_doc::bench_figure {folder bench corner name} {
    set figures [bench_figures $folder $bench $corner]
    if {![dict exists $figures $name]} {
        error "the run log of $bench at $corner prints no $name"
    }
    return [dict get $figures $name]
}

# BUILT CELLS
# Width and height in nm of the paint and labels of a flat sky130A .mag,
# leaving out the checkpaint.
proc primitives_doc::size {path} {
    variable lambda_nm
    set text [read_text $path "built cell"]
    set lines [split $text \n]
    if {[lindex $lines 0] ne "magic" || [lindex $lines 1] ne "tech sky130A"} {
        error "$path is not a sky130A Magic cell"
    }
    set scale $lambda_nm
    set section ""
    set box {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            set scale [expr {$lambda_nm * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
        } elseif {[regexp {^use } $line]} {
            error "$path has subcells, and a primitive is flat"
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2] ||
                  [regexp {^[fr]label \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) } $line -> x1 y1 x2 y2]} {
            if {$section eq "checkpaint"} continue
            if {![llength $box]} {
                set box [list $x1 $y1 $x2 $y2]
            } else {
                lassign $box bx1 by1 bx2 by2
                set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                             [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
            }
        }
    }
    if {![llength $box]} {
        error "$path has no paint"
    }
    lassign $box x1 y1 x2 y2
    return [list [expr {round(($x2 - $x1) * $scale)}] [expr {round(($y2 - $y1) * $scale)}]]
}

# FORMATS
proc primitives_doc::um {nm} {
    string trimright [string trimright [format %.3f [expr {$nm / 1000.0}]] 0] .
}

# Four significant digits, never in exponent form
proc primitives_doc::figure_text {value} {
    if {$value == 0} {
        return 0
    }
    set decimals [expr {3 - int(floor(log10(abs($value))))}]
    format %.*f [expr {max($decimals, 0)}] $value
}

# TABLES
proc primitives_doc::block_rows {block lines width} {
    set rows {}
    foreach {number line} $lines {
        if {[catch {llength $line} length] || $length != $width} {
            error "template line $number: a row of @$block has $width fields, got {$line}"
        }
        lappend rows $line
    }
    return $rows
}

proc primitives_doc::cells_table {context rows} {
    dict with context {}
    set areas {}
    dict for {name value} [dict get $report figures] {
        if {[regexp {^(cm_\w+)\.area_um2$} $name -> cell]} {
            lappend areas $cell
        }
    }
    set listed [lmap row $rows {lindex $row 0}]
    foreach cell $areas {
        if {$cell ni $listed} {
            error "$cell is in the report but has no row in @cells"
        }
    }
    set table [list "| Cell | Use | Size (um) | Area (um2) |" "|---|---|---|---|"]
    foreach row $rows {
        lassign $row cell use
        set mag [file join $magdir $cell.mag]
        if {![file exists $mag]} {
            error "$cell has a row in @cells but is not built ($mag)"
        }
        if {![dict exists $report inputs build/mag/$cell.mag]} {
            error "$cell has a row in @cells but the run did not read its layout"
        }
        set area [figure $report $cell.area_um2]
        check_passed $report drc $cell
        check_passed $report lvs $cell
        lassign [size $mag] width height
        lappend table "| `$cell` | $use | [um $width] x [um $height] | [format %.1f $area] |"
    }
    return $table
}

proc primitives_doc::corners_table {context rows} {
    variable typical
    dict with context {}
    set spec [spec_rows $report]
    set table [list "| Figure | Unit | Limit | $typical | Least | Greatest | Worst at | Status |" \
                   "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row name source label
        if {![regexp {^(\w+)\.(\w+)$} $source -> bench printed]} {
            error "@corners row $name: $source is not BENCH.FIGURE"
        }
        if {![dict exists $spec $name corners]} {
            error "the report has no corner row $name"
        }
        set worst [figure $report spec.$name]
        set where [dict get $spec $name where]
        set at_worst [bench_figure $folder $bench $where $printed]
        if {abs($at_worst - $worst) > 1e-6 * abs($worst)} {
            error "@corners row $name: $source at $where is $at_worst, but the row's worst is $worst"
        }
        set middle [bench_figure $folder $bench $typical $printed]
        lappend table [format "| %s | %s | %s | %s | %s | %s | %s | %s |" $label [dict get $spec $name unit] \
                           [dict get $spec $name limit] [figure_text $middle] \
                           [figure_text [dict get $spec $name least]] [figure_text [dict get $spec $name greatest]] \
                           $where [dict get $spec $name status]]
    }
    return $table
}

proc primitives_doc::samples_table {context rows} {
    dict with context {}
    set spec [spec_rows $report]
    set table [list "| Figure | Statistic | Limit | Value | Samples at | Status |" "|---|---|---|---|---|---|"]
    foreach row $rows {
        lassign $row name label
        if {![dict exists $spec $name statistic]} {
            error "the report has no sampled row $name"
        }
        set value [figure $report spec.$name]
        lappend table [format "| %s | %s of %s samples | %s | %s | %s | %s |" $label \
                           [dict get $spec $name statistic] [dict get $spec $name samples] \
                           [dict get $spec $name limit] [figure_text $value] \
                           [dict get $spec $name where] [dict get $spec $name status]]
    }
    return $table
}

# TEMPLATE
# A line @cells, @corners or @samples opens a block of rows, one Tcl list a
# line, that @end closes. @command@ and @commit@ name the run.
proc primitives_doc::expand {template context} {
    set widths {cells 2 corners 3 samples 2}
    set output {}
    set block ""
    set number 0
    foreach line [split [string trimright $template \n] \n] {
        incr number
        if {$block ne ""} {
            if {$line eq "@end"} {
                set rows [block_rows $block $lines [dict get $widths $block]]
                lappend output {*}[${block}_table $context $rows]
                set block ""
            } elseif {[string trim $line] ne ""} {
                lappend lines $number $line
            }
        } elseif {[regexp {^@(\w+)$} $line -> block]} {
            if {![dict exists $widths $block]} {
                error "template line $number: unknown block @$block"
            }
            set lines {}
        } else {
            lappend output [string map [list @command@ [dict get $context command] \
                                            @commit@ [dict get $context commit]] $line]
        }
    }
    if {$block ne ""} {
        error "template: @$block is not closed by @end"
    }
    return $output
}

proc primitives_doc::main {arguments} {
    variable root
    set options [dict create -root $root -command "signoff run signoff/miller_ota.toml" \
                     -report [file join $root build signoff miller_ota report.json] \
                     -mag [file join $root build mag] \
                     -template [file join $root doc primitives.md.in] \
                     -output [file join $root doc primitives.md]]
    if {[llength $arguments] % 2} {
        error "options come in pairs, got {$arguments}"
    }
    foreach {option value} $arguments {
        if {$option ni {-commit -root -command -report -mag -template -output}} {
            error "unknown option $option"
        }
        dict set options $option $value
    }
    if {![dict exists $options -commit] || [dict get $options -commit] eq ""} {
        error "-commit must name the commit of the sign-off run"
    }
    dict set options -root [file normalize [dict get $options -root]]
    dict with options {}
    if {[catch {exec git -C ${-root} rev-parse --verify --quiet --short "${-commit}^{commit}"} commit]} {
        error "${-commit} is not a commit of ${-root}"
    }

    set template [read_text ${-template} template]
    foreach placeholder {@command@ @commit@} {
        if {[string first $placeholder $template] < 0} {
            error "${-template} does not name the run: no $placeholder"
        }
    }
    set report [report ${-report}]
    check_inputs $report ${-mag} ${-root} $commit
    set context [dict create report $report magdir ${-mag} folder [file dirname ${-report}] \
                     command ${-command} commit $commit]
    set lines [expand $template $context]

    set template_name [file normalize ${-template}]
    if {[string first ${-root}/ $template_name] == 0} {
        set template_name [string range $template_name [string length ${-root}/] end]
    }
    set header "<!-- Generated by scripts/primitives_doc.tcl from $template_name; edit the template and run make doc. -->"
    set handle [open ${-output}.new w]
    puts $handle [join [list $header {*}$lines] \n]
    close $handle
    file rename -force ${-output}.new ${-output}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {primitives_doc::main $argv} message]} {
        puts stderr "primitives_doc: $message"
        exit 1
    }
}
