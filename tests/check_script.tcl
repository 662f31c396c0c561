# Exit status and combined output of the layout check's command line.
proc run_script {args} {
    global script
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [split [string trim $output] \n]
}
