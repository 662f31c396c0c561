namespace eval colmatch {}

proc colmatch::mirror_params {arguments} {
    set opts [colmatch::options mirror $arguments {
        -device nfet_01v8 -w 1 -l 1 -ratio {1 1} -dummies 1 -well source -outdir build
    }]
    set p [colmatch::device_params mirror $opts]
    set ratio [dict get $opts -ratio]
    set rows [colmatch::pattern::mirror_rows $ratio $::colmatch::rules::mirror_units_max]
    dict set p name [colmatch::device_name mirror $p r[join $ratio x]]
    dict set p ratio $ratio
    dict set p rows $rows
    return $p
}

proc colmatch::mirror_name {args} {
    dict get [colmatch::mirror_params $args] name
}

# Fingers of each branch: every row holds each unit once, as two fingers
proc colmatch::mirror_fingers {args} {
    set p [colmatch::mirror_params $args]
    set counts [lrepeat [llength [dict get $p ratio]] 0]
    foreach row [dict get $p rows] {
        foreach branch $row {
            lset counts $branch [expr {[lindex $counts $branch] + 2}]
        }
    }
    return $counts
}

# Branch 0 is the diode: its drain is the common gate, named ref.
proc colmatch::mirror {args} {
    set p [colmatch::mirror_params $args]
    set branches [llength [dict get $p ratio]]
    set units {}
    set drains {ref}
    set left {ref}
    set right {}
    dict set units 0 {drain ref gate ref source s prefix R}
    # A unit of the ratio is a two-finger unit in each of the two rows.
    set groups [list ref [expr {4 * [lindex [dict get $p ratio] 0]}]]
    for {set b 1} {$b < $branches} {incr b} {
        dict set units $b [list drain out$b gate ref source s prefix O${b}_]
        lappend drains out$b
        lappend groups out$b [expr {4 * [lindex [dict get $p ratio] $b]}]
        if {$b % 2} {
            lappend right out$b
        } else {
            lappend left out$b
        }
    }
    set ports $drains
    if {[dict get $p body_on_source]} {
        lappend ports s
    } else {
        lappend right s
        lappend ports s b
    }
    colmatch::array::draw [colmatch::array::plan $p \
        rows [dict get $p rows] units $units groups $groups top ref bottom "" drains $drains sources {s} \
        left $left right $right ports $ports]
}
