set directory [file dirname [file normalize [info script]]]
foreach name {magfile extract checks} {
    source [file join $directory $name.tcl]
}

exit [colmatch::check::main $argv]
