# Judgement of benches/startup.sp, on traces from ngspice's wrdata

namespace eval ota_bias::startup {
    variable band 0.05
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ota_bias::startup::read_trace {path} {
    variable number
    if {![file exists $path]} {
        error "no trace $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set samples {}
    set line_number 0
    set last ""
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path:$line_number: expected a time and a current, got {[string trim $line]}"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path:$line_number: $field is not a number"
            }
        }
        lassign $fields time current
        if {$last ne "" && $time < $last} {
            error "$path:$line_number: time $time runs back from $last"
        }
        set last $time
        lappend samples [expr {double($time)}] [expr {double($current)}]
    }
    if {![llength $samples]} {
        error "empty trace $path"
    }
    return $samples
}

proc ota_bias::startup::reference {value} {
    variable number
    if {![regexp $number $value] || $value <= 0} {
        error "reference current $value is not a positive number"
    }
    expr {double($value)}
}

# Largest departure from the reference in % over the samples from judge to
# the end of the trace (err_*_pct of the deck)
proc ota_bias::startup::error_pct {path reference judge} {
    set reference [reference $reference]
    set worst -1.0
    foreach {time current} [read_trace $path] {
        if {$time >= $judge} {
            set worst [expr {max($worst, abs($current / $reference - 1))}]
        }
    }
    if {$worst < 0} {
        error "trace $path ends before the judging time $judge"
    }
    expr {100 * $worst}
}

# Last time the current is more than the band off the reference, less the
# start of the event (t_*_us of the deck, in seconds here)
proc ota_bias::startup::settle_time {path reference start} {
    variable band
    set reference [reference $reference]
    set last 0.0
    foreach {time current} [read_trace $path] {
        if {abs($current / $reference - 1) > $band} {
            set last $time
        }
    }
    expr {$last - $start}
}

# The error in %, or an error naming it when it is over limit
proc ota_bias::startup::check {path reference judge limit} {
    set error [error_pct $path $reference $judge]
    if {$error > $limit} {
        error [format "start-up: the core current is %.3f %% off its running state, over %.3f %%" $error $limit]
    }
    return $error
}
