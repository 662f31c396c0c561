namespace eval colmatch {}

proc colmatch::fet_params {arguments} {
    set opts [colmatch::options fet $arguments {
        -device nfet_01v8 -w 1 -l 0.15 -fingers 2 -dummies 1 -well source -outdir build
    }]
    set p [colmatch::device_params fet $opts]
    set fingers [dict get $opts -fingers]
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        error "colmatch::fet: -fingers must be even and at least 2, got $fingers"
    }
    colmatch::count fet -fingers $fingers 2 $::colmatch::rules::fet_fingers_max
    set name [format "cm_fet_%s_w%s_l%s_f%d_d%d" [colmatch::short_device [dict get $p device]] \
                  [colmatch::name_number [dict get $p w]] [colmatch::name_number [dict get $p l]] \
                  $fingers [dict get $p dummies]]
    append name [dict get $p suffix]
    dict set p name $name
    dict set p fingers $fingers
    return $p
}

proc colmatch::fet_name {args} {
    dict get [colmatch::fet_params $args] name
}

# One row of two-finger units that share their drain.
proc colmatch::fet {args} {
    set p [colmatch::fet_params $args]
    set body [expr {[dict get $p body_on_source] ? "s" : "b"}]
    set right {d}
    set ports {d g s}
    if {![dict get $p body_on_source]} {
        lappend right s
        lappend ports b
    }
    set plan [dict create \
        cell [dict get $p name] device [dict get $p device] type [dict get $p type] lvt [dict get $p lvt] \
        w [dict get $p w] l [dict get $p l] dummies [dict get $p dummies] outdir [dict get $p outdir] \
        rows [list [lrepeat [expr {[dict get $p fingers] / 2}] A]] \
        units {A {drain d gate g source s prefix M}} top g bottom "" drains {d} sources {s} body $body \
        left {g} right $right ports $ports]
    colmatch::array::draw $plan
}
