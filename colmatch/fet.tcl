namespace eval colmatch {}

proc colmatch::fet_params {arguments} {
    set opts [colmatch::options fet $arguments {
        -device nfet_01v8 -w 1 -l 0.15 -fingers 2 -dummies 1 -well source -outdir build
    }]
    set p [colmatch::device_params fet $opts]
    set fingers [colmatch::even_fingers fet [dict get $opts -fingers] $::colmatch::rules::fet_fingers_max]
    dict set p name [colmatch::device_name fet $p f$fingers]
    dict set p fingers $fingers
    return $p
}

proc colmatch::fet_name {args} {
    dict get [colmatch::fet_params $args] name
}

# One row of two-finger units that share their drain.
proc colmatch::fet {args} {
    set p [colmatch::fet_params $args]
    set right {d}
    set ports {d g s}
    if {![dict get $p body_on_source]} {
        lappend right s
        lappend ports b
    }
    colmatch::array::draw [colmatch::array::plan $p \
        rows [list [lrepeat [expr {[dict get $p fingers] / 2}] A]] \
        units {A {drain d gate g source s prefix M}} groups [list g [dict get $p fingers]] top g bottom "" drains {d} sources {s} \
        left {g} right $right ports $ports]
}
