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
    set fingers [colmatch::even_fingers pair [dict get $opts -fingers] $::colmatch::rules::fingers_max]
    set split [dict get $opts -split]
    if {$split ni {0 1}} {
        error "colmatch::pair: -split must be 0 or 1, got $split"
    }
    if {$split && [dict get $p body_on_source]} {
        error "colmatch::pair: -well source needs one common source, so -split 1 takes -well vdd"
    }
    set name [colmatch::device_name pair $p f${fingers}x2 [expr {$split ? "_split" : ""}]]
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
    set fingers [expr {2 * [dict get $p fingers]}]
    colmatch::array::draw [colmatch::array::plan $p \
        rows [colmatch::pattern::pair_rows [dict get $p fingers]] units $units \
        groups [list ga $fingers gb $fingers] top ga bottom gb drains {db da} sources $sources left $left right $right ports $ports]
}
