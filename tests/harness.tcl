# Shared by every test script: each result is one line that tests/run.tcl counts.
namespace eval harness {
    variable passed 0
    variable failed 0
    variable missed 0
    variable known_misses {}
}

# A case listed here is reported as a miss and does not fail the run.
proc harness::known_miss {name reason} {
    variable known_misses
    dict set known_misses $name $reason
}

proc harness::report {name ok message} {
    variable passed
    variable failed
    variable missed
    variable known_misses
    if {$ok} {
        incr passed
        puts "ok $name"
    } elseif {[dict exists $known_misses $name]} {
        incr missed
        puts "miss $name: $message ([dict get $known_misses $name])"
    } else {
        incr failed
        puts "not ok $name: $message"
    }
}

# Evaluate script in the caller and compare its result.
proc harness::expect {name script expected} {
    set code [catch {uplevel 1 $script} result]
    if {$code} {
        report $name 0 "error: $result"
    } else {
        report $name [expr {$result eq $expected}] "got {$result}, expected {$expected}"
    }
}

# The script must raise an error whose message matches pattern.
proc harness::expect_error {name script pattern} {
    set code [catch {uplevel 1 $script} result]
    if {!$code} {
        report $name 0 "no error, returned {$result}"
    } else {
        report $name [string match $pattern $result] "error {$result} does not match {$pattern}"
    }
}

# |value - expected| <= tolerance
proc harness::expect_near {name script expected tolerance} {
    set code [catch {uplevel 1 $script} result]
    if {$code} {
        report $name 0 "error: $result"
    } elseif {![string is double -strict $result]} {
        report $name 0 "not a number: {$result}"
    } else {
        report $name [expr {abs($result - $expected) <= $tolerance}] "got $result, expected $expected +/- $tolerance"
    }
}

proc harness::expect_true {name script {message "condition false"}} {
    set code [catch {uplevel 1 $script} result]
    if {$code} {
        report $name 0 "error: $result"
    } else {
        report $name [expr {$result ? 1 : 0}] $message
    }
}

proc harness::summary {} {
    variable passed
    variable failed
    variable missed
    puts "summary $passed $failed $missed"
}
