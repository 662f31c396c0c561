# Batch Magic: draws the primitives of miller_ota and writes its netlist and
# bench values. Every cell of the design point must exist afterwards, so the
# bias cell must have been built before.
# Run from build/run/miller_ota: magic -dnull -noconsole -rcfile ... primitives.tcl

source [file join [file dirname [file normalize [info script]]] miller_ota.tcl]

if {[catch {
    set outdir [file join $miller_ota::root build]
    if {[info exists env(COLMATCH_OUTDIR)]} {
        set outdir $env(COLMATCH_OUTDIR)
    }
    miller_ota::build $outdir
    set point [miller_ota::design_point [file join $miller_ota::root build sizing miller_ota.tcl] \
                   [file join $miller_ota::home design.tcl]]
    set missing [miller_ota::missing_cells $point $outdir]
    if {[llength $missing]} {
        error "cells of the design point not built: [join $missing]"
    }
} message]} {
    puts stderr "BUILD FAILED: $message"
    exit 1
}
quit -noprompt
