namespace eval colmatch {}

proc colmatch::pair_defaults {} {
    return {
        -device nfet_01v8 -w 1 -l 0.15 -fingers 2 -dummies 1 -split 0
        -well source -outdir build
    }
}

# Parameters checked and turned to nm, before anything is drawn.
proc colmatch::pair_params {arguments} {
    set opts [colmatch::options pair $arguments [colmatch::pair_defaults]]
    set p [colmatch::device_params pair $opts]
    set fingers [dict get $opts -fingers]
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        error "colmatch::pair: -fingers must be even and at least 2, got $fingers"
    }
    colmatch::count pair -fingers $fingers 2 $::colmatch::rules::fingers_max
    set split [dict get $opts -split]
    if {$split ni {0 1}} {
        error "colmatch::pair: -split must be 0 or 1, got $split"
    }
    if {$split && [dict get $p body_on_source]} {
        error "colmatch::pair: -well source needs one common source, so -split 1 takes -well vdd"
    }
    set name [format "cm_pair_%s_w%s_l%s_f%dx2_d%d" [colmatch::short_device [dict get $p device]] \
                  [colmatch::name_number [dict get $p w]] [colmatch::name_number [dict get $p l]] \
                  $fingers [dict get $p dummies]]
    if {$split} {
        append name _split
    }
    append name [dict get $p suffix]
    dict set p fingers $fingers
    dict set p split $split
    dict set p name $name
    return $p
}

proc colmatch::pair_name {args} {
    dict get [colmatch::pair_params $args] name
}

# Units of the pattern are two fingers each, ABBA over BAAB.
proc colmatch::pair {args} {
    set p [colmatch::pair_params $args]
    set body [expr {[dict get $p body_on_source] ? "s" : "b"}]
    if {[dict get $p split]} {
        set units {
            A {drain da gate ga source sa prefix A}
            B {drain db gate gb source sb prefix B}
        }
        set sources {sa sb}
        set left {da ga sa}
        set right {db gb sb}
        set ports {da db ga gb sa sb b}
    } else {
        set units {
            A {drain da gate ga source s prefix A}
            B {drain db gate gb source s prefix B}
        }
        set sources {s}
        set left {da ga}
        set right {db gb}
        if {[dict get $p body_on_source]} {
            set ports {da db ga gb s}
        } else {
            lappend right s
            set ports {da db ga gb s b}
        }
    }
    set plan [dict create \
        cell [dict get $p name] device [dict get $p device] type [dict get $p type] lvt [dict get $p lvt] \
        w [dict get $p w] l [dict get $p l] dummies [dict get $p dummies] outdir [dict get $p outdir] \
        rows [colmatch::pattern::pair_rows [dict get $p fingers]] units $units \
        top ga bottom gb drains {db da} sources $sources body $body \
        left $left right $right ports $ports]
    colmatch::array::draw $plan
}
