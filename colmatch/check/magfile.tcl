namespace eval colmatch::check {
    variable tech_types {}
    variable tech_path {}

    # Types that Magic defines itself and writes without a tech file entry.
    variable builtin_types {space error_p error_s error_ps checkpaint checksubcell}

    # One Magic lambda in sky130A is 0.01 um; magscale divides it further.
    variable lambda_um 0.01
}

# TECH FILE

proc colmatch::check::tech_file {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        return -code error -errorcode {COLMATCH TECH} \
            "PDK_ROOT is not set; the check reads \$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech for type names"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    if {![file readable $path]} {
        return -code error -errorcode {COLMATCH TECH} "tech file $path is missing or unreadable"
    }
    return $path
}

# Map every type name and alias of the types section to the type's first name.
proc colmatch::check::load_tech {{path ""}} {
    variable tech_types
    variable tech_path
    variable builtin_types
    if {$path eq ""} {
        set path [tech_file]
    }
    if {$path eq $tech_path && [dict size $tech_types] > 0} {
        return $tech_types
    }
    if {[catch {open $path r} channel]} {
        return -code error -errorcode {COLMATCH TECH} "cannot open tech file $path: $channel"
    }
    set text [read $channel]
    close $channel

    set types {}
    foreach name $builtin_types {
        dict set types $name $name
    }
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {!$inside} {
            if {$line eq "types"} {
                set inside 1
            }
            continue
        }
        if {$line eq "end"} {
            break
        }
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] < 2} {
            continue
        }
        set names [split [lindex $fields 1] ,]
        set first [lindex $names 0]
        foreach name $names {
            if {![dict exists $types $name]} {
                dict set types $name $first
            }
        }
    }
    if {!$inside || [dict size $types] <= [llength $builtin_types]} {
        return -code error -errorcode {COLMATCH TECH} "tech file $path has no types section"
    }
    set tech_types $types
    set tech_path $path
    return $types
}

# MAG FILE PARSER

proc colmatch::check::garbled {path number message} {
    return -code error -errorcode [list COLMATCH GARBLED $path $number] \
        "$path:$number: $message"
}

proc colmatch::check::integers {fields} {
    foreach field $fields {
        if {![string is entier -strict $field]} {
            return 0
        }
    }
    return 1
}

proc colmatch::check::parse_mag {path} {
    variable lambda_um
    set types [load_tech]

    if {![file exists $path]} {
        return -code error -errorcode [list COLMATCH MISSING $path] "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        return -code error -errorcode [list COLMATCH MISSING $path] "$path: cannot read: $channel"
    }
    if {[catch {read $channel} text]} {
        close $channel
        return -code error -errorcode [list COLMATCH MISSING $path] "$path: cannot read: $text"
    }
    close $channel

    set rects {}
    set labels {}
    set uses {}
    set use_number 0
    set properties {}
    set tech ""
    set scale_numerator 1
    set scale_denominator 1
    set section ""
    set seen_magic 0
    set seen_end 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {!$seen_magic} {
            if {$line ne "magic"} {
                garbled $path $number "file does not start with 'magic'"
            }
            set seen_magic 1
            continue
        }
        set fields [regexp -inline -all {\S+} $line]
        set keyword [lindex $fields 0]

        # Section headers
        if {$keyword eq "<<"} {
            if {[llength $fields] != 3 || [lindex $fields 2] ne ">>"} {
                garbled $path $number "malformed section header"
            }
            set name [lindex $fields 1]
            switch -- $name {
                end {
                    set seen_end 1
                    break
                }
                labels - properties - elements {
                    set section $name
                }
                default {
                    if {![dict exists $types $name]} {
                        garbled $path $number "unknown layer type '$name'"
                    }
                    set section [list paint [dict get $types $name]]
                }
            }
            continue
        }

        # Header and subcell lines
        switch -- $keyword {
            tech {
                if {[llength $fields] != 2} {
                    garbled $path $number "malformed tech line"
                }
                set tech [lindex $fields 1]
                if {![string match sky130* $tech]} {
                    garbled $path $number "tech '$tech' is not sky130A"
                }
                continue
            }
            magscale {
                if {[llength $fields] != 3 || ![integers [lrange $fields 1 2]]
                        || [lindex $fields 1] <= 0 || [lindex $fields 2] <= 0} {
                    garbled $path $number "malformed magscale line"
                }
                lassign [lrange $fields 1 2] scale_numerator scale_denominator
                continue
            }
            timestamp {
                if {$section ne "" && $section ne "use"} {
                    garbled $path $number "timestamp outside the header and the subcell uses"
                }
                continue
            }
            use {
                if {[llength $fields] < 3 || [llength $fields] > 4} {
                    garbled $path $number "malformed use line"
                }
                if {[llength $uses] > 0} {
                    check_use $path $use_number [lindex $uses end]
                }
                lappend uses [dict create cell [lindex $fields 1] id [lindex $fields 2] \
                    path [lindex $fields 3] transform {} box {} line $number]
                set use_number $number
                set section use
                continue
            }
            array {
                garbled $path $number "arrayed subcells are not supported"
            }
            transform - box {
                if {$section ne "use"} {
                    garbled $path $number "$keyword line outside a subcell use"
                }
                set count [expr {$keyword eq "transform" ? 6 : 4}]
                if {[llength $fields] != $count + 1 || ![integers [lrange $fields 1 end]]} {
                    garbled $path $number "malformed $keyword line"
                }
                lset uses end [dict replace [lindex $uses end] $keyword [lrange $fields 1 end]]
                continue
            }
        }

        # Section contents
        switch -- [lindex $section 0] {
            paint {
                if {$keyword eq "tri"} {
                    garbled $path $number "non-Manhattan tiles are not supported"
                }
                if {$keyword ne "rect" || [llength $fields] != 5 || ![integers [lrange $fields 1 4]]} {
                    garbled $path $number "malformed rect line"
                }
                lassign [lrange $fields 1 4] x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} {
                    garbled $path $number "rect has no area"
                }
                lappend rects [list [lindex $section 1] $x1 $y1 $x2 $y2 $number]
            }
            labels {
                switch -- $keyword {
                    rlabel - flabel {
                        lappend labels [parse_label $path $number $types $line]
                    }
                    port {
                        if {[llength $labels] == 0 || [llength $fields] < 2
                                || ![string is entier -strict [lindex $fields 1]]} {
                            garbled $path $number "malformed port line"
                        }
                    }
                    default {
                        garbled $path $number "unexpected line in labels section"
                    }
                }
            }
            properties {
                if {$keyword ne "string" || [llength $fields] < 2} {
                    garbled $path $number "unexpected line in properties section"
                }
                regexp {^string\s+\S+\s*(.*)$} $line -> value
                dict set properties [lindex $fields 1] $value
            }
            elements {
            }
            default {
                garbled $path $number "unexpected line '$keyword' outside any section"
            }
        }
    }
    if {!$seen_magic} {
        garbled $path 1 "file is empty"
    }
    if {!$seen_end} {
        garbled $path $number "missing '<< end >>'"
    }
    if {[llength $uses] > 0} {
        check_use $path $use_number [lindex $uses end]
    }

    set unit [expr {$lambda_um * $scale_numerator / double($scale_denominator)}]
    return [dict create file $path cell [file rootname [file tail $path]] \
        tech $tech unit $unit rects $rects labels $labels uses $uses properties $properties]
}

# Every use needs its transform; Magic writes one even for an unmoved cell.
proc colmatch::check::check_use {path number use} {
    if {[llength [dict get $use transform]] == 0} {
        garbled $path $number "use of [dict get $use cell] has no transform line"
    }
    lassign [dict get $use transform] a b - d e -
    if {abs($a) + abs($b) != 1 || abs($d) + abs($e) != 1 || $a * $d + $b * $e != 0} {
        garbled $path $number "use of [dict get $use cell] has a transform that is not a Manhattan rotation"
    }
}

# The text is the rest of the line, so it is cut out of the line rather than
# taken from the split fields.
proc colmatch::check::parse_label {path number types line} {
    set pattern {^(rlabel|flabel)\s+(\S+)\s+(s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(.*)$}
    if {![regexp $pattern $line -> keyword layer sticky x1 y1 x2 y2 position rest]} {
        garbled $path $number "malformed $keyword line"
    }
    if {![dict exists $types $layer]} {
        garbled $path $number "unknown label layer '$layer'"
    }
    if {$x2 < $x1 || $y2 < $y1} {
        garbled $path $number "label rectangle is inverted"
    }
    if {$keyword eq "flabel"} {
        set font {^(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(\S.*)$}
        if {![regexp $font $rest -> name size rotation dx dy text]} {
            garbled $path $number "malformed flabel line"
        }
    } else {
        set text $rest
    }
    set text [string trim $text]
    if {$text eq ""} {
        garbled $path $number "label has no text"
    }
    return [list [dict get $types $layer] $x1 $y1 $x2 $y2 $text $number]
}
