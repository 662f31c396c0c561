set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root colmatch sizing tables.tcl]

# OPTIONS AND TOOLS

set jobs 2
set limits [file join $root signoff miller_ota.limits.toml]
set output [file join $root build tables]
set runs [file join $root build run tables]
foreach {option value} $argv {
    switch -- $option {
        -jobs { set jobs $value }
        -limits { set limits $value }
        -output { set output $value }
        default { puts stderr "sweep: unknown option $option"; exit 2 }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "sweep: -jobs must be a positive integer, not $jobs"
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "sweep: PDK_ROOT is not set"
    exit 2
}
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $models]} {
    puts stderr "sweep: no model library at $models"
    exit 2
}
if {[auto_execok ngspice] eq ""} {
    puts stderr "sweep: ngspice is not on PATH"
    exit 2
}

# SWEEP

set width 5
set points 73
set step 0.025
set drains {0.35 0.9}
set frequency 1e5
set devices {
    nfet_01v8      n {0.15 0.25 0.5 1 2 4 8}
    pfet_01v8      p {0.15 0.25 0.5 1 2 4 8}
    nfet_01v8_lvt  n {0.15 0.25 0.5 1 2 4 8}
    pfet_01v8_lvt  p {0.35 0.5 1 2 4 8}
}
set white_generators {id rd rs rg rbdb rbpb rbpd rbps rbsb igs igd igb}

# CORNERS

# Process and temperature of every [[corner]] of a limits file
proc read_corners {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set corners {}
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*\]} $line]} {
            if {[dict exists $current name]} {
                lappend corners $current
            }
            set current {}
            if {$line eq {[[corner]]}} {
                dict set current section corner
            }
        } elseif {[dict exists $current section] &&
                [regexp {^(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {[dict exists $current name]} {
        lappend corners $current
    }
    foreach corner $corners {
        foreach key {name process temp} {
            if {![dict exists $corner $key]} {
                error "$path: corner [dict get $corner name] has no $key"
            }
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "$path: corner [dict get $corner name] has process [dict get $corner process]"
        }
        if {![string is integer -strict [dict get $corner temp]]} {
            error "$path: corner [dict get $corner name] has temperature [dict get $corner temp]"
        }
    }
    if {![llength $corners]} {
        error "$path: no corners"
    }
    return $corners
}

# One table corner for each process and temperature, tt 27 C first. Corners
# that differ only in their resistors and capacitors share a table, because
# neither enters a transistor sweep.
proc table_corners {corners} {
    set tables [dict create tt_27 {process tt temp 27 names {}}]
    foreach corner $corners {
        set process [dict get $corner process]
        set temperature [dict get $corner temp]
        set key ${process}_[colmatch::sizing::tables::temperature_name $temperature]
        if {![dict exists $tables $key]} {
            dict set tables $key [dict create process $process temp $temperature names {}]
        }
        dict with tables $key {
            lappend names [dict get $corner name]
        }
    }
    return $tables
}

# DECK

# Every quantity comes from the terminals of one W = 5 um, nf = 1 device with
# its source and body at ground, not from the model's internal operating-point
# values, so the series resistances of the kit's models are included:
#   id_per_w   DC sweep of the gate, drain current over W
#   gm, Cgg    AC at 100 kHz with the gate driven: drain current, and the gate
#              current over j 2 pi f (intrinsic and overlap capacitance)
#   gds, Cgd   AC at 100 kHz with the drain driven: drain current, and minus
#              the gate current over j 2 pi f
#   noise      .noise at 1 kHz and 100 kHz of a voltage equal to the sum of
#              the drain currents (1 ohm current-controlled sources in
#              series), each device's generators read apart. The flicker
#              columns are its 1overf generator alone, the thermal column the
#              sum of its white generators (channel, rd, rs, rg, body network,
#              gate shot noise). All are in A2/Hz per um of W: at one current
#              density both grow with W.
# A pfet is swept with its gate and drain below its source, and the table holds
# |VGS|, |VDS| and |ID|.

# Device name inside ngspice
proc instance {index model} {
    return m.x$index.msky130_fd_pr__$model
}

# Deck of one device at one corner
proc deck_text {model polarity process temperature lengths} {
    global models width points step drains frequency white_generators
    set sign [expr {$polarity eq "p" ? -1 : 1}]
    set lines [list "gm/ID sweep of $model at $process $temperature C" \
        ".lib \"$models\" $process" ".temp $temperature" \
        "vg g 0 dc 0 ac 1"]
    set index 0
    set previous 0
    foreach length $lengths {
        foreach drain $drains {
            incr index
            lappend lines "vsg$index g g$index 0" \
                "vd$index d$index 0 dc [expr {$sign * $drain}] ac 0" \
                "x$index d$index g$index 0 0 sky130_fd_pr__$model w=$width l=$length nf=1" \
                "h$index o$index $previous vd$index 1"
            set previous o$index
        }
    }
    set count $index
    set omega "(2*pi*$frequency)"
    set stop [expr {$sign * $step * ($points - 1)}]
    # ID over the whole sweep
    lappend lines .control "dc vg 0 $stop [expr {$sign * $step}]" \
        "let sweep = v(g)" {echo vgs $&sweep}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "let current = i(vd$index)" "echo id $index \$&current"
    }
    lappend lines "destroy all"
    for {set point 0} {$point < $points} {incr point} {
        lappend lines "* POINT $point" "alter vg dc = [expr {$sign * $step * $point}]" \
            "ac lin 1 $frequency $frequency"
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "let gm = -real(i(vd$index))" \
                "let cgg = imag(i(vsg$index))/$omega" \
                "echo gate $point $index \$&gm \$&cgg"
        }
        # Drain driven
        lappend lines "alter vg acmag = 0"
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "alter vd$index acmag = 1"
        }
        lappend lines "ac lin 1 $frequency $frequency"
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "let gds = -real(i(vd$index))" \
                "let cgd = -imag(i(vsg$index))/$omega" \
                "echo drain $point $index \$&gds \$&cgd"
        }
        # Noise
        lappend lines "alter vg acmag = 1"
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "alter vd$index acmag = 0"
        }
        lappend lines "noise v($previous) vg lin 2 1e3 1e5 1" "setplot previous"
        for {set index 1} {$index <= $count} {incr index} {
            set device onoise.[instance $index $model]
            set white {}
            foreach generator $white_generators {
                lappend white "$device.$generator^2"
            }
            lappend lines "let flicker = $device.1overf^2" \
                "let white = [join $white { + }]" \
                "echo noise $point $index \$&flicker \$&white"
        }
        lappend lines "destroy all"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# READING A RUN

# Numbers or an error
proc numbers {values path what} {
    foreach value $values {
        if {![colmatch::sizing::tables::is_number $value]} {
            error "$path: $what holds $value, not a number"
        }
    }
    return $values
}

# Figures the deck printed, by kind, point and device
proc read_run {path lengths} {
    global points step drains
    set count [expr {[llength $lengths] * [llength $drains]}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set results [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] || [string match "Warning from checkvalid*" $line]} {
            error "$path: ngspice says: [string trim $line]"
        }
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        switch -- $kind {
            vgs {
                dict set results sweep [numbers [lrange $words 1 end] $path "the gate sweep"]
            }
            id {
                dict set results id [lindex $words 1] \
                    [numbers [lrange $words 2 end] $path "the current of device [lindex $words 1]"]
            }
            gate - drain {
                if {[llength $words] != 5} {
                    error "$path: cannot read {$line}"
                }
                lassign $words kind point index first second
                dict set results $kind $point $index \
                    [numbers [list $first $second] $path "$kind point $point device $index"]
            }
            noise {
                if {[llength $words] != 7} {
                    error "$path: cannot read {$line}"
                }
                lassign $words kind point index
                dict set results noise $point $index \
                    [numbers [lrange $words 3 end] $path "noise point $point device $index"]
            }
        }
    }
    if {![dict exists $results sweep] || [llength [dict get $results sweep]] != $points} {
        error "$path: the gate sweep does not hold $points points"
    }
    set point 0
    foreach value [dict get $results sweep] {
        if {abs(abs($value) - $step * $point) > 1e-6} {
            error "$path: sweep point $point is at $value V"
        }
        incr point
    }
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $results id $index] || [llength [dict get $results id $index]] != $points} {
            error "$path: no current of device $index at every point"
        }
        for {set point 0} {$point < $points} {incr point} {
            foreach kind {gate drain noise} {
                if {![dict exists $results $kind $point $index]} {
                    error "$path: no $kind figures of device $index at point $point"
                }
            }
        }
    }
    return $results
}

# Rows per um of W
proc table_rows {results lengths} {
    global points step drains width
    set pi [expr {acos(-1)}]
    set rows {}
    set index 0
    foreach length $lengths {
        foreach drain $drains {
            incr index
            set currents [dict get $results id $index]
            for {set point 0} {$point < $points} {incr point} {
                set id [expr {abs([lindex $currents $point])}]
                lassign [dict get $results gate $point $index] gm cgg
                lassign [dict get $results drain $point $index] gds cgd
                lassign [dict get $results noise $point $index] flicker_low flicker_high thermal
                if {$id <= 0 || $cgg <= 0} {
                    error "L $length um, VDS $drain V, point $point: ID $id A and Cgg $cgg F must be positive"
                }
                lappend rows [list $length $drain [format %.4g [expr {$step * $point}]] \
                    [format %.6g [expr {$id / $width}]] \
                    [format %.6g [expr {$gm / $id}]] \
                    [format %.6g [expr {$gds / $id}]] \
                    [format %.6g [expr {$gm / (2 * $pi * $cgg)}]] \
                    [format %.6g [expr {$cgg / $width}]] \
                    [format %.6g [expr {$cgd / $width}]] \
                    [format %.6g [expr {$flicker_low / $width}]] \
                    [format %.6g [expr {$flicker_high / $width}]] \
                    [format %.6g [expr {$thermal / $width}]]]
            }
        }
    }
    return $rows
}

# The table is read back before it replaces the old one.
proc write_table {path rows} {
    set channel [open $path.part w]
    puts $channel [join $colmatch::sizing::tables::columns ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
    colmatch::sizing::tables::load $path.part
    file rename -force $path.part $path
}

# RUNS

if {[catch {table_corners [read_corners $limits]} tables]} {
    puts stderr "sweep: $tables"
    exit 2
}
file mkdir $output
set queue {}
dict for {key corner} $tables {
    set shared [lsearch -all -inline -not -exact [dict get $corner names] $key]
    if {[llength $shared]} {
        puts "corner $key also serves [join $shared {, }]"
    }
    foreach {model polarity lengths} $devices {
        set table [colmatch::sizing::tables::path $model \
            [dict get $corner process] [dict get $corner temp] $output]
        set name [file rootname [file tail $table]]
        set folder [file join $runs $name]
        file delete -force $folder $table $table.part
        file mkdir $folder
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1"
        close $channel
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [deck_text $model $polarity \
            [dict get $corner process] [dict get $corner temp] $lengths]
        close $channel
        lappend queue [list $name $folder $lengths]
    }
}

# Job queue
source [file join $root scripts jobs.tcl]
set failed {}
proc finish {name folder lengths status} {
    global failed output
    set log [file join $folder output.txt]
    if {$status} {
        lappend failed $name
        puts "FAIL $name: ngspice stopped (see $log)"
        return
    }
    if {[catch {write_table [file join $output $name.csv] [table_rows [read_run $log $lengths] $lengths]} message]} {
        lappend failed $name
        puts "FAIL $name: $message"
        return
    }
    puts "swept $name"
}

set tasks {}
foreach entry $queue {
    lassign $entry name folder lengths
    lappend tasks [list $folder output.txt {ngspice -b deck.sp} [list finish $name $folder $lengths]]
}
jobs::run $jobs $tasks

if {[llength $failed]} {
    puts "sweep: [llength $failed] of [llength $queue] tables failed: [join $failed]"
    exit 1
}
puts "sweep: [llength $queue] tables in $output"
