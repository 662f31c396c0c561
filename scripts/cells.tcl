# Reading the cell list, shared by the build and the tests.

proc cells_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set calls {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {![info complete $line] || [catch {llength $line}]} {
            error "$path:$number: cannot read {$line}"
        }
        set procname [lindex $line 0]
        if {[info commands ::colmatch::${procname}_name] eq ""} {
            error "$path:$number: no generator colmatch::$procname"
        }
        lappend calls [list $procname {*}[lrange $line 1 end]]
    }
    return $calls
}

proc cells_name {call} {
    ::colmatch::[lindex $call 0]_name {*}[lrange $call 1 end]
}
