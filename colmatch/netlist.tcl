namespace eval colmatch::netlist {}

# devices: list of {name model d g s b w l} with w and l in nm
proc colmatch::netlist::subckt {cell ports devices} {
    set lines [list "* colmatch $cell, written by its generator" ".subckt $cell [join $ports]"]
    foreach device $devices {
        lassign $device name model d g s b w l
        lappend lines [format "X%s %s %s %s %s sky130_fd_pr__%s w=%s l=%s nf=1" \
                           $name $d $g $s $b $model [um $w] [um $l]]
    }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

proc colmatch::netlist::um {nm} {
    set text [format %.3f [expr {$nm / 1000.0}]]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

proc colmatch::netlist::write {directory cell ports devices} {
    file mkdir $directory
    set path [file join $directory $cell.spice]
    set handle [open $path w]
    puts -nonewline $handle [subckt $cell $ports $devices]
    close $handle
    return $path
}
