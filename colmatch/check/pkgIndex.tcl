package ifneeded colmatch::check 0.1 [list apply {{directory} {
    foreach name {magfile extract checks} {
        source [file join $directory $name.tcl]
    }
    package provide colmatch::check 0.1
}} $dir]
