# Usage: tclsh scripts/build_cells.tcl ?-jobs N? ?-list FILE?
# Runs one batch Magic a cell, each in build/run/CELL, several at once.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root colmatch]
package require colmatch
source [file join $root scripts cells.tcl]

set jobs 2
set list [file join $root blocks gallery cells.tcl]
foreach {option value} $argv {
    switch -- $option {
        -jobs { set jobs $value }
        -list { set list $value }
        default { puts stderr "build_cells: unknown option $option"; exit 2 }
    }
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "build_cells: PDK_ROOT is not set"
    exit 2
}
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
if {![file exists $rcfile]} {
    puts stderr "build_cells: no Magic start-up file at $rcfile"
    exit 2
}
if {[auto_execok magic] eq ""} {
    puts stderr "build_cells: magic is not on PATH"
    exit 2
}

set calls [cells_read $list]
set queue {}
foreach call $calls {
    set name [cells_name $call]
    set folder [file join $root build run $name]
    file delete -force $folder [file join $root build mag $name.mag] [file join $root build spice $name.spice]
    file mkdir $folder
    set script [file join $folder build.tcl]
    set handle [open $script w]
    puts $handle [list lappend auto_path [file join $root colmatch]]
    puts $handle "if {\[catch {
    package require colmatch
    colmatch::[lindex $call 0] [lrange $call 1 end] -outdir [list [file join $root build]]
} message\]} {
    puts stderr \"BUILD FAILED: \$message\"
    exit 1
}
quit -noprompt"
    close $handle
    lappend queue [list $name $folder]
}

# RUN
source [file join $root scripts jobs.tcl]
set failed {}
proc finish {name folder status} {
    global failed root
    set mag [file join $root build mag $name.mag]
    set spice [file join $root build spice $name.spice]
    if {$status || ![file exists $mag] || ![file exists $spice]} {
        lappend failed $name
        puts "FAIL $name (see [file join $folder magic.log])"
    } else {
        puts "built $name"
    }
}

set tasks {}
foreach entry $queue {
    lassign $entry name folder
    set command [list magic -dnull -noconsole -rcfile $rcfile [file join $folder build.tcl]]
    lappend tasks [list $folder magic.log $command [list finish $name $folder]]
}
jobs::run $jobs $tasks

if {[llength $failed]} {
    puts "build_cells: [llength $failed] of [llength $queue] cells failed: [join $failed]"
    exit 1
}
puts "build_cells: [llength $queue] cells in [file join $root build mag]"
