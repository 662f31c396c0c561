namespace eval colmatch::netlist {}

# devices: list of {name model d g s b w l} with w and l in nm
proc colmatch::netlist::subckt {cell ports devices} {
    set lines {}
    foreach device $devices {
        lassign $device name model d g s b w l
        lappend lines [format "X%s %s %s %s %s sky130_fd_pr__%s w=%s l=%s nf=1" \
                           $name $d $g $s $b $model [um $w] [um $l]]
    }
    return [frame $cell $ports $lines]
}

# A device of any kind: its nodes in order, parameters as name value pairs.
proc colmatch::netlist::device {name model nodes parameters} {
    set words [list X$name {*}$nodes sky130_fd_pr__$model]
    foreach {key value} $parameters {
        lappend words $key=$value
    }
    return [join $words]
}

proc colmatch::netlist::frame {cell ports lines} {
    set text [list "* colmatch $cell, written by its generator" ".subckt $cell [join $ports]"]
    lappend text {*}$lines ".ends $cell"
    return [join $text \n]\n
}

proc colmatch::netlist::um {nm} {
    set text [format %.3f [expr {$nm / 1000.0}]]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

proc colmatch::netlist::write {directory cell ports devices} {
    write_text $directory $cell [subckt $cell $ports $devices]
}

# lines: device lines from colmatch::netlist::device
proc colmatch::netlist::write_lines {directory cell ports lines} {
    write_text $directory $cell [frame $cell $ports $lines]
}

proc colmatch::netlist::write_text {directory cell text} {
    file mkdir $directory
    set path [file join $directory $cell.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
