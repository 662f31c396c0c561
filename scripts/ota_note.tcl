# Writes doc/miller_ota.md from its template, the sign-off run of the OTA on
# its extracted layout, a run of the same benches on its schematic, the
# extracted netlist, the drawn boxes and the sizing's predictions.
#
#   tclsh scripts/ota_note.tcl -commit C ?-run DIR? ?-schematic DIR? ?-output FILE?
#   tclsh scripts/ota_note.tcl -write-config PATH
#
# -write-config writes the configuration of the schematic run: the sign-off
# configuration with the OTA's layout taken away, so that its rows are held
# to the schematic.

package require csv

namespace eval ota_note {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable corners_shown {tt_27 ss_m40_rchigh ff_125_rclow}
    variable benches {op ac loopgain noise offset psrr tran range}
}

proc ota_note::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc ota_note::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

# CONFIGURATION OF THE SCHEMATIC RUN
proc ota_note::schematic_config {text} {
    set lines {}
    set inside 0
    set changed 0
    foreach line [split $text \n] {
        if {[string match {\[*\]} [string trim $line]]} {
            set inside 0
        }
        if {[string trim $line] eq {name = "miller_ota"}} {
            set inside 1
        }
        if {$inside && [regexp {^layout = } $line]} {
            set line {layout = ""}
            incr changed
        } elseif {$inside && [regexp {^parasitics = } $line]} {
            continue
        }
        lappend lines $line
    }
    if {$changed != 1} {
        error "the configuration holds no layout of the cell miller_ota"
    }
    return [join $lines \n]
}

# ROWS
# Rows of the limits and of our configuration: name figure min max unit
# stretch, in the order given
proc ota_note::read_rows {paths} {
    set rows {}
    foreach path $paths {
        set row {}
        foreach line [concat [split [read_text $path] \n] {{[end]}}] {
            set line [string trim $line]
            if {[string match {\[*\]} $line]} {
                if {[dict exists $row name] && [dict exists $row figure]} {
                    dict set rows [dict get $row name] $row
                }
                set row [expr {$line eq {[[spec]]} ? [dict create stretch false min "" max "" unit ""] : {}}]
            } elseif {[dict size $row] && [regexp {^(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
                dict set row $key $value
            }
        }
    }
    if {![dict size $rows]} {
        error "no \[\[spec\]\] rows in [join $paths {, }]"
    }
    return $rows
}

# VALUES
# values.csv of a run: row -> corner -> value, and the netlist of each row
proc ota_note::read_values {path} {
    variable number
    set values {}
    # signoff writes the file with CR LF line ends
    set lines [split [string trim [string map {\r ""} [read_text $path]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header of values.csv"
    }
    foreach line [lrange $lines 1 end] {
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "$path: unreadable line {$line}"
        }
        lassign $fields row where value unit netlist
        if {![regexp "^$number\$" $value]} {
            error "$path: row $row at $where has no number, got {$value}"
        }
        dict set values $row $where $value
        dict set values $row netlist $netlist
    }
    return $values
}

# Worst corner of a row against its limits: the least for a row with only a
# min, the greatest for one with only a max, and the largest in size for a
# row with both
proc ota_note::worst {row figures} {
    set best {}
    dict for {corner value} $figures {
        if {$corner eq "netlist"} continue
        set min [dict get $row min]
        set max [dict get $row max]
        if {$min ne "" && $max ne ""} {
            set score [expr {abs($value)}]
        } elseif {$min ne ""} {
            set score [expr {-$value}]
        } else {
            set score $value
        }
        if {$best eq {} || $score > [lindex $best 2]} {
            set best [list $corner $value $score]
        }
    }
    if {$best eq {}} {
        error "row [dict get $row name] has no figure"
    }
    lrange $best 0 1
}

# Margin of a value to its limits, in the row's unit
proc ota_note::margin {row value} {
    set margins {}
    if {[dict get $row min] ne ""} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict get $row max] ne ""} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {![llength $margins]} {
        return ""
    }
    tcl::mathfunc::min {*}$margins
}

# PARASITICS
# Capacitance of the extracted netlist in fF between nets, with every piece
# NET__x of a net counted as NET
proc ota_note::capacitances {text} {
    variable number
    set pairs {}
    set count 0
    foreach line [split $text \n] {
        if {![string match -nocase c* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4 || ![regexp "^($number)(f?)\$" [lindex $words 3] -> value femto]} {
            error "unreadable capacitor line {$line}"
        }
        set farad [expr {$femto eq "f" ? $value * 1e-15 : $value}]
        set nets [lmap node [lrange $words 1 2] {regsub {__.*$} $node {}}]
        if {[lindex $nets 0] eq [lindex $nets 1]} continue
        set key [lsort $nets]
        dict set pairs $key [expr {([dict exists $pairs $key] ? [dict get $pairs $key] : 0) + $farad * 1e15}]
        incr count
    }
    if {!$count} {
        error "the netlist holds no capacitor"
    }
    return $pairs
}

# Total and parts of one net's capacitance, largest first
proc ota_note::net_load {pairs net} {
    set parts {}
    set total 0
    dict for {key value} $pairs {
        set at [lsearch -exact $key $net]
        if {$at < 0} continue
        set other [lindex $key [expr {1 - $at}]]
        dict set parts $other $value
        set total [expr {$total + $value}]
    }
    if {![dict size $parts]} {
        error "no capacitance on the net $net"
    }
    list $total [lsort -stride 2 -index 1 -real -decreasing $parts]
}

# AREAS
proc ota_note::read_areas {path} {
    variable number
    set areas {}
    foreach line [split [string trim [read_text $path]] \n] {
        if {[string match "#*" $line]} continue
        if {[regexp "^route (\\w+) ($number)\$" $line -> route length]} {
            dict set areas route $route $length
            continue
        }
        if {![regexp "^(\\w+) (\\w+) ($number) ($number)\$" $line -> instance cell width height]} {
            error "$path: unreadable line {$line}"
        }
        dict set areas $instance [list $cell $width $height]
    }
    foreach route {diode first input gate plate} {
        if {![dict exists $areas route $route]} {
            error "$path has no length of the route $route"
        }
    }
    foreach instance {miller_ota PAIR LOAD SECOND CC RZ BIAS} {
        if {![dict exists $areas $instance]} {
            error "$path has no box of $instance"
        }
    }
    return $areas
}

# PREDICTIONS
proc ota_note::read_predictions {path corner} {
    variable number
    set predicted {}
    foreach line [lrange [split [string trim [read_text $path]] \n] 1 end] {
        if {![regexp "^(\\w+),(\\w+),($number)\$" $line -> name key value]} {
            error "$path: unreadable line {$line}"
        }
        if {$name eq $corner} {
            dict set predicted $key $value
        }
    }
    if {![dict size $predicted]} {
        error "$path holds no corner $corner"
    }
    return $predicted
}

# UNITY-GAIN FREQUENCY
# Of gm1 / (s Cc) with the second pole fnd of the Miller OTA and the load
# mirror's pole fm = gm3 / (2 pi C3) with its zero at 2 fm, bisected on a log
# scale within 200 steps
proc ota_note::unity {gm1 cc gm6 cn1 cleff {gm3 Inf} {c3 0}} {
    set pi [expr {acos(-1)}]
    set gbw [expr {$gm1 / (2 * $pi * $cc)}]
    set fnd [expr {$gm6 * $cc / (2 * $pi * ($cn1 * $cleff + $cc * ($cn1 + $cleff)))}]
    set fm [expr {$c3 > 0 ? $gm3 / (2 * $pi * $c3) : Inf}]
    set low [expr {$gbw / 10.0}]
    set high $gbw
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set doublet [expr {$fm == Inf ? 1.0 : hypot(1.0, $middle / (2 * $fm)) / hypot(1.0, $middle / $fm)}]
        if {$gbw / $middle / hypot(1.0, $middle / $fnd) * $doublet > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

# The schematic has no drain junctions, no wiring, no strap beside Cc and
# no bottom plate. The extraction adds the junctions that the sizing allows
# for, the extracted wiring of node 1, the mirror node and the output, and
# the extracted plate-to-output capacitance beside Cc. gm1 follows the
# supply current, since every branch is a copy of the bias core.
proc ota_note::gbw_drop {predicted parasitics supply_schematic supply_extracted} {
    foreach key {gm1 gm3 gm6 mim cgd6 cn1 cn1_wiring cn1_junction cleff cleff_wiring cleff_bottom cleff_junction
                 c3 c3_wiring c3_junction} {
        if {![dict exists $predicted $key]} {
            error "the predictions hold no $key"
        }
        set $key [dict get $predicted $key]
    }
    foreach key {plate_out node1 mirror output} {
        if {![dict exists $parasitics $key]} {
            error "the parasitics hold no $key"
        }
        set $key [dict get $parasitics $key]
    }
    if {$supply_schematic <= 0 || $supply_extracted <= 0} {
        error "supply currents must be positive, got $supply_schematic and $supply_extracted"
    }
    set cc_schematic [expr {$mim + $cgd6}]
    set cn1_schematic [expr {$cn1 - $cn1_wiring - $cn1_junction}]
    set cleff_schematic [expr {$cleff - $cleff_wiring - $cleff_bottom - $cleff_junction}]
    set c3_schematic [expr {$c3 - $c3_wiring - $c3_junction}]
    set cc_extracted [expr {$cc_schematic + $plate_out}]
    set cn1_extracted [expr {$cn1_schematic + $cn1_junction + $node1}]
    set cleff_extracted [expr {$cleff_schematic + $cleff_junction + $output}]
    set c3_extracted [expr {$c3_schematic + $c3_junction + $mirror}]
    set gm1_extracted [expr {$gm1 * $supply_extracted / $supply_schematic}]
    set schematic [unity $gm1 $cc_schematic $gm6 $cn1_schematic $cleff_schematic $gm3 $c3_schematic]
    set extracted [unity $gm1_extracted $cc_extracted $gm6 $cn1_extracted $cleff_extracted $gm3 $c3_extracted]
    dict create schematic $schematic extracted $extracted drop [expr {1.0 - $extracted / $schematic}] \
        cc_schematic $cc_schematic cc_extracted $cc_extracted cn1_schematic $cn1_schematic cn1_extracted $cn1_extracted \
        cleff_schematic $cleff_schematic cleff_extracted $cleff_extracted c3_schematic $c3_schematic c3_extracted $c3_extracted
}

# LOOP GAIN
# The sign-off run's loopgain deck at one corner, run again in a folder of
# our own with the loop gain read at every decade
proc ota_note::loop_table {run_folder work} {
    variable number
    file delete -force $work
    file mkdir $work
    foreach name {run.sp cells.spice} {
        if {![file readable [file join $run_folder $name]]} {
            error "cannot read [file join $run_folder $name]"
        }
        file copy [file join $run_folder $name] [file join $work $name]
    }
    set frequencies {1k 10k 100k 1meg 3meg 10meg 30meg 100meg}
    set lines {}
    foreach frequency $frequencies {
        lappend lines "meas ac gain_$frequency find loop_db at=$frequency" \
            "meas ac phase_$frequency find loop_deg at=$frequency" \
            "print gain_$frequency phase_$frequency"
    }
    set deck [read_text [file join $work run.sp]]
    if {[string first "\n.endc" $deck] < 0 || [string first "let loop_deg" $deck] < 0} {
        error "[file join $run_folder run.sp] has no loop gain and no .endc"
    }
    set at [string last "\n.endc" $deck]
    set deck "[string range $deck 0 $at][join $lines \n][string range $deck $at end]"
    write_text [file join $work run.sp] $deck
    if {[catch {exec sh -c {cd "$0" && ngspice -b run.sp > run.log 2>&1} $work} message]} {
        error "ngspice failed in $work: $message"
    }
    set log [read_text [file join $work run.log]]
    set table {}
    foreach frequency $frequencies {
        foreach kind {gain phase} {
            if {![regexp -line "^${kind}_$frequency\\s+=\\s+($number)" $log -> value]} {
                error "[file join $work run.log] prints no ${kind}_$frequency"
            }
            dict set table $frequency $kind $value
        }
    }
    foreach name {ugf_mhz pm_deg} {
        if {![regexp -line "^$name\\s+=\\s+($number)" $log -> value]} {
            error "[file join $work run.log] prints no $name"
        }
        dict set table $name $value
    }
    return $table
}

# TABLES
proc ota_note::format_value {value} {
    if {$value eq ""} {
        return ""
    }
    set size [expr {abs($value)}]
    if {$size >= 100} {
        return [format %.1f $value]
    } elseif {$size >= 10} {
        return [format %.2f $value]
    }
    format %.3f $value
}

proc ota_note::limit_text {row} {
    set min [dict get $row min]
    set max [dict get $row max]
    if {$min ne "" && $max ne ""} {
        return "$min to $max"
    } elseif {$min ne ""} {
        return "at least $min"
    } elseif {$max ne ""} {
        return "at most $max"
    }
    return "none"
}

proc ota_note::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat { --- |} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    join $lines \n
}

# Rows of the OTA that both runs hold, in the order of the rows
proc ota_note::ota_rows {rows extracted schematic} {
    set names {}
    dict for {name row} $rows {
        lassign [split [dict get $row figure] .] bench
        if {$bench ni $ota_note::benches} continue
        foreach run [list $extracted $schematic] label {extracted schematic} {
            if {![dict exists $run $name]} {
                error "the $label run has no figure of the row $name"
            }
        }
        if {[dict get $extracted $name netlist] ne "layout"} {
            error "the sign-off run held $name on the [dict get $extracted $name netlist] netlist, not the extracted layout"
        }
        lappend names $name
    }
    return $names
}

proc ota_note::side_by_side {rows names extracted schematic} {
    variable corners_shown
    set lines {}
    foreach name $names {
        if {![dict exists $extracted $name tt_27]} continue
        set row [dict get $rows $name]
        set cells [list $name [dict get $row unit] [limit_text $row]]
        foreach corner $corners_shown {
            foreach run [list $schematic $extracted] {
                lappend cells [expr {[dict exists $run $name $corner] ? [format_value [dict get $run $name $corner]] : "not run"}]
            }
        }
        lappend lines $cells
    }
    set header {Row Unit Limit}
    foreach corner $corners_shown {
        lappend header "$corner schematic" "$corner extracted"
    }
    table $header $lines
}

# Sentence on the rows that the extraction misses, from the same picks
proc ota_note::misses {rows names extracted} {
    set missed {}
    foreach name $names {
        set row [dict get $rows $name]
        lassign [worst $row [dict get $extracted $name]] corner value
        set margin [margin $row $value]
        if {$margin ne "" && $margin < 0} {
            lappend missed "`$name` ([expr {[dict get $row stretch] ? "stretch" : "binding"}], [format_value $value] [dict get $row unit] at $corner)"
        }
    }
    if {![llength $missed]} {
        return "Every row of the OTA is met after extraction."
    }
    set last [lindex $missed end]
    set list [expr {[llength $missed] == 1 ? $last : "[join [lrange $missed 0 end-1] {, }] and $last"}]
    return "After extraction the OTA misses $list. Their reasons and best figures stand in `signoff/pending`."
}

proc ota_note::worst_table {rows names extracted schematic} {
    set lines {}
    foreach name $names {
        set row [dict get $rows $name]
        lassign [worst $row [dict get $extracted $name]] corner value
        lassign [worst $row [dict get $schematic $name]] schematic_corner schematic_value
        set margin [margin $row $value]
        set verdict [expr {$margin eq "" ? "recorded" : ($margin >= 0 ? "met" : "missed")}]
        lappend lines [list $name [expr {[dict get $row stretch] ? "stretch" : "binding"}] [limit_text $row] \
                           "[format_value $schematic_value] ($schematic_corner)" "[format_value $value] ($corner)" \
                           [format_value $margin] $verdict]
    }
    table {Row Kind Limit "Schematic worst" "Extracted worst" "Margin" Verdict} $lines
}

# Capacitance in fF that the cells' own extractions hold on the ports that a
# block net joins: instances are the block's instance lines, and each cell's
# extraction is read from the folder of netlists. Coupling between two ports
# of one cell on the same block net is left out.
proc ota_note::inside_cells {netlist_text folder net} {
    set total 0.0
    foreach line [split $netlist_text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set cell [lindex $words end]
        set nets [lrange $words 1 end-1]
        set path [file join $folder $cell.spice]
        set text [read_text $path]
        if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> ports]} {
            error "$path has no subcircuit $cell"
        }
        if {[llength $ports] != [llength $nets]} {
            error "instance [lindex $words 0] has [llength $nets] nets, but $cell has [llength $ports] ports"
        }
        set on {}
        foreach port $ports block $nets {
            if {$block eq $net} {
                lappend on $port
            }
        }
        if {![llength $on]} continue
        dict for {key value} [capacitances $text] {
            set inside [lmap port $key {expr {$port in $on}}]
            if {[tcl::mathop::+ {*}$inside] == 1} {
                set total [expr {$total + $value}]
            }
        }
    }
    return $total
}

proc ota_note::parasitics_table {pairs schematic_text folder} {
    set lines {}
    foreach {net label} {first "node 1 (first)" out "output (out)" vbp "bias line (vbp)" diode "mirror node (diode)" plate "Rz to Cc (plate)"} {
        lassign [net_load $pairs $net] total parts
        set shown {}
        foreach {other value} [lrange $parts 0 7] {
            lappend shown "$other [format %.1f $value]"
        }
        set inside [inside_cells $schematic_text $folder $net]
        lappend lines [list $label [format %.1f $total] [format %.1f $inside] [format %.1f [expr {$total - $inside}]] [join $shown {, }]]
    }
    table {Net "Total (fF)" "In the cells (fF)" "Routing (fF)" "Largest parts (fF)"} $lines
}

proc ota_note::areas_table {areas} {
    set lines {}
    set parts 0
    lassign [dict get $areas miller_ota] - width height
    set block [expr {$width * $height}]
    foreach {instance role} {PAIR "input pair M1, M2" LOAD "load mirror M3, M4" SECOND "second stage M6" \
                                 RZ "nulling resistor Rz" CC "compensation Cc" BIAS "bias cell with M5, M7"} {
        lassign [dict get $areas $instance] cell part_width part_height
        set area [expr {$part_width * $part_height}]
        set parts [expr {$parts + $area}]
        lappend lines [list $instance $role $cell "[format %.2f $part_width] x [format %.2f $part_height]" [format %.0f $area]]
    }
    lappend lines [list "" "wiring and spacing" "" "" [format %.0f [expr {$block - $parts}]]]
    lappend lines [list miller_ota "the block" "" "[format %.2f $width] x [format %.2f $height]" [format %.0f $block]]
    list [table {Instance Role Cell "Box (um)" "Area (um2)"} $lines] $block $parts
}

proc ota_note::loop_lines {table} {
    set lines {}
    foreach frequency {1k 10k 100k 1meg 3meg 10meg 30meg 100meg} {
        lappend lines [list $frequency [format %.2f [dict get $table $frequency gain]] [format %.1f [dict get $table $frequency phase]]]
    }
    table {"Frequency (Hz)" "Loop gain (dB)" "Phase (deg)"} $lines
}

# TEMPLATE
# A line @NAME alone is replaced by the generated block of that name, and
# @commit@ and @command@ inside a line by the run's names.
proc ota_note::expand {template blocks words} {
    set lines {}
    foreach line [split [string trimright $template \n] \n] {
        if {[regexp {^@(\w+)$} $line -> name]} {
            if {![dict exists $blocks $name]} {
                error "the template asks for an unknown block @$name"
            }
            lappend lines [dict get $blocks $name]
            dict set used $name 1
        } else {
            lappend lines [string map $words $line]
        }
    }
    dict for {name text} $blocks {
        if {![info exists used] || ![dict exists $used $name]} {
            error "the template has no line @$name"
        }
    }
    return [join $lines \n]\n
}

# MAIN
proc ota_note::main {arguments} {
    variable root
    variable corners_shown
    set options [dict create -run [file join $root build signoff miller_ota] \
                     -schematic [file join $root build signoff miller_ota_schematic] \
                     -template [file join $root doc miller_ota.md.in] -output [file join $root doc miller_ota.md] \
                     -areas [file join $root build mag miller_ota.areas] \
                     -predictions [file join $root build sizing predictions.csv] \
                     -work [file join $root build run note] -commit "" -write-config ""]
    if {[llength $arguments] % 2} {
        error "options come in pairs, got {$arguments}"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "unknown option $option (known: [join [dict keys $options] {, }])"
        }
        dict set options $option $value
    }
    if {[dict get $options -write-config] ne ""} {
        write_text [dict get $options -write-config] \
            [schematic_config [read_text [file join $root signoff miller_ota.toml]]]
        return
    }
    if {[dict get $options -commit] eq ""} {
        error "-commit must name the commit of the runs"
    }
    set run [dict get $options -run]
    set schematic_run [dict get $options -schematic]

    # INPUTS
    set rows [read_rows [list [file join $root signoff miller_ota.limits.toml] [file join $root signoff miller_ota.toml]]]
    set extracted [read_values [file join $run spec values.csv]]
    set schematic [read_values [file join $schematic_run spec values.csv]]
    set names [ota_rows $rows $extracted $schematic]
    set netlist [read_text [file join $run netlists miller_ota.spice]]
    set pairs [capacitances $netlist]
    foreach kind {x r c} {
        dict set counts $kind [llength [regexp -all -inline -line -nocase "^$kind\\S*\\s" $netlist]]
    }
    set areas [read_areas [dict get $options -areas]]
    set predicted [read_predictions [dict get $options -predictions] tt_27]

    # AREA AGAINST THE DRAWN BOX
    lassign [areas_table $areas] areas_text block parts
    set where "the bounding box of miller_ota"
    if {![dict exists $extracted area $where]} {
        error "the run has no area figure of the bounding box of miller_ota"
    }
    set area [dict get $extracted area $where]
    set area_error [expr {($area - $block) / $block * 100}]

    # NODE 1 AND GBW
    set plate_out [dict get $pairs [lsort {out plate}]]
    set node1 [lindex [net_load $pairs first] 0]
    set output [expr {[lindex [net_load $pairs out] 0] - $plate_out}]
    set mirror [lindex [net_load $pairs diode] 0]
    set parasitics [dict create plate_out [expr {$plate_out * 1e-15}] node1 [expr {$node1 * 1e-15}] \
                        mirror [expr {$mirror * 1e-15}] output [expr {$output * 1e-15}]]
    set checks {}
    foreach corner $corners_shown {
        foreach run_values [list $schematic $extracted] {
            foreach row {gbw} {
                if {![dict exists $run_values $row $corner]} {
                    error "a run has no $row at $corner"
                }
            }
        }
    }
    set supply_values {}
    foreach label {schematic extracted} folder [list $schematic_run $run] {
        set log [file join $folder spec op tt_27 run.log]
        if {![regexp -line {^idd_ua\s+=\s+(\S+)} [read_text $log] -> value] || ![string is double -strict $value]} {
            error "$log prints no idd_ua"
        }
        dict set supply_values $label $value
        if {![regexp -line {^i_tail_ua\s+=\s+(\S+)} [read_text $log] -> value] || ![string is double -strict $value]} {
            error "$log prints no i_tail_ua"
        }
        dict set tail_values $label $value
    }
    set model [gbw_drop $predicted $parasitics [dict get $supply_values schematic] [dict get $supply_values extracted]]
    set measured [expr {1.0 - [dict get $extracted gbw tt_27] / [dict get $schematic gbw tt_27]}]
    set predicted_drop [dict get $model drop]
    set ratio [expr {$predicted_drop == 0 ? Inf : $measured / $predicted_drop}]

    # LOOP GAIN
    set loop [loop_table [file join $run spec loopgain tt_27] [file join [dict get $options -work] loopgain_tt_27]]

    # CHECKS TEXT
    set check_lines [list \
        [list "Area against the drawn box" "[format %.1f $area] um2 (signoff)" "[format %.1f $block] um2 (Magic box)" "[format %+.2f $area_error] %" \
             [expr {abs($area_error) <= 1.0 ? "within 1 %" : "off by more than 1 %"}]] \
        [list "Node 1 wiring against the allowance" "[format %.1f $node1] fF" "[format %.1f [expr {[dict get $predicted cn1_wiring] * 1e15}]] fF" \
             "[format %+.1f [expr {$node1 - [dict get $predicted cn1_wiring] * 1e15}]] fF" \
             [expr {$node1 <= [dict get $predicted cn1_wiring] * 1e15 ? "within" : "over"}]] \
        [list "Cn1 against the sizing's budget" "[format %.1f [expr {[dict get $model cn1_extracted] * 1e15}]] fF" \
             "[format %.1f [expr {[dict get $predicted cn1] * 1e15}]] fF" \
             "[format %+.1f [expr {([dict get $model cn1_extracted] - [dict get $predicted cn1]) * 1e15}]] fF" \
             [expr {[dict get $model cn1_extracted] <= [dict get $predicted cn1] ? "within" : "over"}]] \
        [list "GBW drop at tt_27, schematic to extraction" "[format %.1f [expr {$measured * 100}]] % (benches)" \
             "[format %.1f [expr {$predicted_drop * 100}]] % (two-pole model)" "ratio [format %.2f $ratio]" \
             [expr {$ratio >= 1 / 1.5 && $ratio <= 1.5 ? "within a factor of 1.5" : "not within a factor of 1.5"}]]]
    set checks_text [table {Check Measured "Reference" Difference Verdict} $check_lines]

    set blocks [dict create \
        rows [side_by_side $rows $names $extracted $schematic] \
        worst [worst_table $rows $names $extracted $schematic] \
        misses [misses $rows $names $extracted] \
        parasitics [parasitics_table $pairs [read_text [file join $root build spice miller_ota.spice]] [file join $run netlists]] \
        areas $areas_text \
        loopgain [loop_lines $loop] \
        checks $checks_text]
    foreach route {diode first input gate plate} {
        lappend route_words @route_$route@ [format %.2f [dict get $areas route $route]]
    }
    set bias_pairs [capacitances [read_text [file join $run netlists ota_bias.spice]]]
    set out_vbp [expr {[dict exists $pairs {out vbp}] ? [dict get $pairs {out vbp}] : 0.0}]
    set out_vbp_bias [expr {[dict exists $bias_pairs {out vbp}] ? [dict get $bias_pairs {out vbp}] : 0.0}]
    lappend route_words @route_difference@ [format %.2f [expr {abs([dict get $areas route diode] - [dict get $areas route first])}]] \
        @out_vbp@ [format %.1f $out_vbp] @out_vbp_bias@ [format %.1f $out_vbp_bias]
    lassign [dict get $areas BIAS] - bias_width bias_height
    lassign [dict get $areas CC] - cc_width cc_height
    set node1_inside [inside_cells [read_text [file join $root build spice miller_ota.spice]] [file join $run netlists] first]
    set words [list @commit@ [dict get $options -commit] {*}$route_words \
                   @node1_inside@ [format %.1f $node1_inside] @node1_routing@ [format %.1f [expr {$node1 - $node1_inside}]] \
                   @box_mm2@ [format %.4f [expr {$block / 1e6}]] \
                   @bias_share@ [format %.0f [expr {100.0 * $bias_width * $bias_height / $block}]] \
                   @cc_share@ [format %.0f [expr {100.0 * $cc_width * $cc_height / $block}]] \
                   @devices@ [dict get $counts x] @resistors@ [dict get $counts r] @capacitors@ [dict get $counts c] \
                   @ugf@ [format %.2f [dict get $loop ugf_mhz]] @pm@ [format %.1f [dict get $loop pm_deg]] \
                   @supply_schematic@ [format %.3f [dict get $supply_values schematic]] \
                   @supply_extracted@ [format %.3f [dict get $supply_values extracted]] \
                   @supply_change@ [format %+.1f [expr {([dict get $supply_values extracted] / [dict get $supply_values schematic] - 1) * 100}]] \
                   @tail_change@ [format %+.1f [expr {([dict get $tail_values extracted] / [dict get $tail_values schematic] - 1) * 100}]] \
                   @plate_out@ [format %.1f $plate_out] @node1@ [format %.1f $node1] @output@ [format %.1f $output] \
                   @cc_schematic@ [format %.1f [expr {[dict get $model cc_schematic] * 1e15}]] \
                   @cc_extracted@ [format %.1f [expr {[dict get $model cc_extracted] * 1e15}]] \
                   @cn1_schematic@ [format %.1f [expr {[dict get $model cn1_schematic] * 1e15}]] \
                   @cn1_extracted@ [format %.1f [expr {[dict get $model cn1_extracted] * 1e15}]] \
                   @mirror@ [format %.1f $mirror] \
                   @c3_schematic@ [format %.1f [expr {[dict get $model c3_schematic] * 1e15}]] \
                   @c3_extracted@ [format %.1f [expr {[dict get $model c3_extracted] * 1e15}]]]
    write_text [dict get $options -output] [expand [read_text [dict get $options -template]] $blocks $words]
    puts "ota_note: wrote [dict get $options -output]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ota_note::main $argv} message]} {
        puts stderr "ota_note: $message"
        exit 1
    }
}
