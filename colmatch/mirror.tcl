namespace eval colmatch {}

proc colmatch::mirror_params {arguments} {
    set opts [colmatch::options mirror $arguments {
        -device nfet_01v8 -w 1 -l 1 -ratio {1 1} -dummies 1 -well source -outdir build
    }]
    set p [colmatch::device_params mirror $opts]
    set ratio [dict get $opts -ratio]
    set rows [colmatch::pattern::mirror_rows $ratio $::colmatch::rules::mirror_units_max]
    set name [format "cm_mirror_%s_w%s_l%s_r%s_d%d" [colmatch::short_device [dict get $p device]] \
                  [colmatch::name_number [dict get $p w]] [colmatch::name_number [dict get $p l]] \
                  [join $ratio x] [dict get $p dummies]]
    append name [dict get $p suffix]
    dict set p name $name
    dict set p ratio $ratio
    dict set p rows $rows
    return $p
}

proc colmatch::mirror_name {args} {
    dict get [colmatch::mirror_params $args] name
}

# Branch 0 is the diode: its drain is the common gate, named ref.
proc colmatch::mirror {args} {
    set p [colmatch::mirror_params $args]
    set body [expr {[dict get $p body_on_source] ? "s" : "b"}]
    set branches [llength [dict get $p ratio]]
    set units {}
    set drains {ref}
    set left {ref}
    set right {}
    dict set units 0 {drain ref gate ref source s prefix R}
    for {set b 1} {$b < $branches} {incr b} {
        dict set units $b [list drain out$b gate ref source s prefix O${b}_]
        lappend drains out$b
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
    set plan [dict create \
        cell [dict get $p name] device [dict get $p device] type [dict get $p type] lvt [dict get $p lvt] \
        w [dict get $p w] l [dict get $p l] dummies [dict get $p dummies] outdir [dict get $p outdir] \
        rows [dict get $p rows] units $units top ref bottom "" drains $drains sources {s} body $body \
        left $left right $right ports $ports]
    colmatch::array::draw $plan
}
