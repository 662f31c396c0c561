# Shared by the cell build and the table sweep.

namespace eval jobs {
    variable running 0
}

# Each task is {folder log command done}: the command runs in its folder with
# its output in log, at most limit at once, and {*}$done is called with 0
# when it exited 0 and 1 when it did not.
proc jobs::run {limit tasks} {
    variable running
    foreach task $tasks {
        lassign $task folder log command done
        while {$running >= $limit} {
            vwait jobs::running
        }
        set script {cd "$0" && log="$1" && shift && "$@" > "$log" 2>&1 < /dev/null}
        set channel [open |[list sh -c $script $folder $log {*}$command] r]
        fconfigure $channel -blocking 0
        incr running
        fileevent $channel readable [list jobs::ended $channel $done]
    }
    while {$running > 0} {
        vwait jobs::running
    }
}

proc jobs::ended {channel done} {
    variable running
    if {![eof $channel] && ![catch {read $channel}]} {
        return
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    incr running -1
    {*}$done $status
}
