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
    set device [dict get $opts -device]
    set model [colmatch::model pair $device]
    set w [colmatch::length_nm pair -w [dict get $opts -w]]
    set l [colmatch::length_nm pair -l [dict get $opts -l]]
    if {$w < [dict get $model wmin]} {
        error "colmatch::pair: -w [dict get $opts -w] um is under the $device minimum of [colmatch::netlist::um [dict get $model wmin]] um"
    }
    if {$l < [dict get $model lmin]} {
        error "colmatch::pair: -l [dict get $opts -l] um is under the $device minimum of [colmatch::netlist::um [dict get $model lmin]] um"
    }
    if {$w > $::colmatch::rules::wmax} {
        error "colmatch::pair: -w [dict get $opts -w] um is over the largest finger of [colmatch::netlist::um $::colmatch::rules::wmax] um"
    }
    if {$l > $::colmatch::rules::lmax} {
        error "colmatch::pair: -l [dict get $opts -l] um is over the longest finger of [colmatch::netlist::um $::colmatch::rules::lmax] um"
    }
    set fingers [dict get $opts -fingers]
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2} {
        error "colmatch::pair: -fingers must be even and at least 2, got $fingers"
    }
    colmatch::count pair -fingers $fingers 2 $::colmatch::rules::fingers_max
    set dummies [colmatch::count pair -dummies [dict get $opts -dummies] 1 $::colmatch::rules::dummies_max]
    set split [dict get $opts -split]
    if {$split ni {0 1}} {
        error "colmatch::pair: -split must be 0 or 1, got $split"
    }
    set well [dict get $opts -well]
    if {$well ni {source vdd}} {
        error "colmatch::pair: -well must be source or vdd, got $well"
    }
    set type [dict get $model type]
    if {$type eq "p" && $split && $well eq "source"} {
        error "colmatch::pair: -well source needs one common source, so -split 1 takes -well vdd"
    }
    set body_on_source [expr {$type eq "p" && $well eq "source"}]

    set name [format "cm_pair_%s_w%s_l%s_f%dx2_d%d" [colmatch::short_device $device] \
                  [colmatch::name_number $w] [colmatch::name_number $l] $fingers $dummies]
    if {$split} {
        append name _split
    }
    if {$type eq "p" && $well eq "vdd"} {
        append name _wvdd
    }
    return [dict create device $device type $type lvt [dict get $model lvt] w $w l $l \
                fingers $fingers dummies $dummies split $split body_on_source $body_on_source \
                name $name outdir [dict get $opts -outdir]]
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
