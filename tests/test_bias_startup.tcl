source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root blocks ota_bias startup.tcl]
set cases [file join $root tests cases]

proc case {name} {
    global cases
    file join $cases $name
}

# The recorded 1 us ramp at tt 27 C and the running-state current of the same
# run; the core is within a few ppm of it from 1.1 us on.
set ramp [case startup_ramp_tt_27.txt]
set running 2.048467e-6
set judge 3e-6

# The deck's own figures of the run that wrote a trace
proc deck_figure {name {run startup_ramp_tt_27.out}} {
    set handle [open [case $run]]
    set text [read $handle]
    close $handle
    if {![regexp "(?n)^$name = (\\S+)\$" $text -> value]} {
        error "no $name in the recorded output"
    }
    return $value
}

# SETTLED TRACE
harness::expect_true "startup: recorded ramp settles inside 5 %" {
    expr {[ota_bias::startup::check $ramp $running $judge 5] < 0.001}
}
harness::expect_near "startup: settling time agrees with the deck's t_1us_us" {
    expr {1e6 * [ota_bias::startup::settle_time $ramp $running 0]}
} [deck_figure t_1us_us] 0.005

# OFFSETS
# A reference of running / (1 + x) puts the recorded current x off it, above
# for x > 0 and below for x < 0.
foreach {label offset} {
    "4.9 % high" 0.049 "4.9 % low" -0.049
} {
    harness::expect_true "startup: current $label passes" {
        set error [ota_bias::startup::check $ramp [expr {$running / (1 + $offset)}] $judge 5]
        expr {abs($error - 100 * abs($offset)) < 0.001}
    }
}
foreach {label offset} {
    "5.1 % high" 0.051 "5.1 % low" -0.051 "6 % high" 0.06 "6 % low" -0.06
} {
    harness::expect_error "startup: current $label fails" {
        ota_bias::startup::check $ramp [expr {$running / (1 + $offset)}] $judge 5
    } "start-up: the core current is * % off its running state, over 5.000 %"
}
harness::expect_error "startup: a core that never starts fails" {
    ota_bias::startup::check [case startup_dead_ss_m40.txt] 1.300853e-6 $judge 5
} "start-up: the core current is 100.000 % off*"

# LATE START
# The 1 us ramp at sf -40 C on the extracted layout with the first start-up
# (COPY1 and COPY2, DEFAULT and INJECT of 8 um): the core enters the band only
# at 3.41 us, after the judging time, and ends its trace 1.1 % off.
set late [case startup_late_sf_m40.txt]
set late_running 1.294831e-6
harness::expect_error "startup: a core that starts after the judging time fails" {
    ota_bias::startup::check $late $late_running $judge 5
} "start-up: the core current is 53.968 % off its running state*"
harness::expect_near "startup: late error agrees with the deck's err_1us_pct" {
    ota_bias::startup::error_pct $late $late_running $judge
} [deck_figure err_1us_pct startup_late_sf_m40.out] 0.001
harness::expect_near "startup: late settling time agrees with the deck's t_1us_us" {
    expr {1e6 * [ota_bias::startup::settle_time $late $late_running 0]}
} [deck_figure t_1us_us startup_late_sf_m40.out] 0.005
harness::expect_true "startup: the late start is inside 5 % at the end of its trace" {
    expr {[ota_bias::startup::error_pct $late $late_running 3.9e-6] < 5}
}

# HELD CASE WITH THE FAMILY MIRROR
# Released at 2 us and judged from 4 us, at sf -40 C on the schematic with
# the resistor's coefficient. Without PULL the core creeps up from a few
# nanoamperes and is still 97 % off at 5 us, and with it the core is inside
# the band 0.66 us after release.
set release 2e-6
set held_judge 4e-6
foreach {label name} {"with PULL" startup_held_sf_m40 "without PULL" startup_held_nopull_sf_m40} {
    set held_running [expr {1e-6 * [deck_figure i_run_ua $name.out]}]
    harness::expect_near "startup: held error $label agrees with the deck's err_held_pct" {
        ota_bias::startup::error_pct [case $name.txt] $held_running $held_judge
    } [deck_figure err_held_pct $name.out] 0.001
}
set held_running [expr {1e-6 * [deck_figure i_run_ua startup_held_sf_m40.out]}]
harness::expect_true "startup: held case with PULL passes" {
    expr {[ota_bias::startup::check [case startup_held_sf_m40.txt] $held_running $held_judge 5] < 0.1}
}
harness::expect_near "startup: held settling time with PULL agrees with the deck's t_held_us" {
    expr {1e6 * ([ota_bias::startup::settle_time [case startup_held_sf_m40.txt] $held_running 0] - $release)}
} [deck_figure t_held_us startup_held_sf_m40.out] 0.005
set held_running [expr {1e-6 * [deck_figure i_run_ua startup_held_nopull_sf_m40.out]}]
harness::expect_error "startup: held case without PULL fails" {
    ota_bias::startup::check [case startup_held_nopull_sf_m40.txt] $held_running $held_judge 5
} "start-up: the core current is 97.4* % off its running state*"

# MISSING AND GARBLED INPUT
foreach {label name pattern} {
    "missing trace" startup_absent.txt "no trace *"
    "empty trace" startup_empty.txt "empty trace *"
    "nan current" startup_nan.txt "*:401: nan is not a number"
    "line without a current" startup_one_column.txt "*:401: expected a time and a current*"
    "time running back" startup_time_back.txt "*: time 1.00000000e-06 runs back from *"
    "trace ending before the judging time" startup_short.txt "trace * ends before the judging time *"
} {
    harness::expect_error "startup: $label fails" {
        ota_bias::startup::check [case $name] $running $judge 5
    } $pattern
}
foreach value {0 -2e-6 nan {}} {
    harness::expect_error "startup: reference {$value} fails" {
        ota_bias::startup::check $ramp $value $judge 5
    } "reference current * is not a positive number"
}

harness::summary
