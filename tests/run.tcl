# Runs every test script and ends with the line "N passed, N failed".
# Scripts named test_*.tcl run in tclsh, magic_*.tcl in batch Magic. A script
# that exits non-zero or ends without its summary line counts as one failure.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set misses {}
set failures {}

proc run_script {name command} {
    global passed failed misses failures root
    set folder [file join $root build run tests [file rootname $name]]
    file delete -force $folder
    file mkdir $folder
    set status [catch {exec sh -c {cd "$0" && "$@" 2>&1 < /dev/null} $folder {*}$command} output]
    set summary 0
    foreach line [split $output \n] {
        if {[regexp {^ok } $line]} {
            puts $line
        } elseif {[regexp {^not ok } $line]} {
            puts $line
            lappend failures "$name: $line"
        } elseif {[regexp {^info } $line]} {
            puts $line
        } elseif {[regexp {^miss } $line]} {
            puts $line
            lappend misses "$name: $line"
        } elseif {[regexp {^summary (\d+) (\d+) (\d+)$} $line -> p f m]} {
            set summary 1
            incr passed $p
            incr failed $f
        }
    }
    set handle [open [file join $folder output.txt] w]
    puts $handle $output
    close $handle
    if {$status || !$summary} {
        incr failed
        lappend failures "$name: ended without a summary or with an error (see [file join $folder output.txt])"
        puts "not ok $name: script failed"
        puts [join [lrange [split $output \n] end-10 end] \n]
    }
}

if {![info exists env(PDK_ROOT)]} {
    puts "not ok run: PDK_ROOT is not set"
    puts "0 passed, 1 failed"
    exit 1
}
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

foreach script [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]] {
    run_script [file tail $script] [list tclsh $script]
}
foreach script [lsort [glob -nocomplain -directory [file join $root tests] magic_*.tcl]] {
    run_script [file tail $script] [list magic -dnull -noconsole -rcfile $rcfile $script]
}

puts ""
if {[llength $misses]} {
    puts "Listed misses, which do not fail the run:"
    foreach miss $misses { puts "  $miss" }
}
if {[llength $failures]} {
    puts "Failures:"
    foreach failure $failures { puts "  $failure" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
