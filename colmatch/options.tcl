namespace eval colmatch {}

# Parse -name value pairs against a dict of defaults; an unknown or
# unpaired option is an error naming it.
proc colmatch::options {procname arguments defaults} {
    if {[llength $arguments] % 2} {
        error "colmatch::$procname: options come in pairs, got {$arguments}"
    }
    set result $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "colmatch::$procname: unknown option $name (known: [join [dict keys $defaults] {, }])"
        }
        dict set result $name $value
    }
    return $result
}

# A length option in um, returned in nm on the 5 nm grid.
proc colmatch::length_nm {procname option value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "colmatch::$procname: $option must be a positive length in um, got $value"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($nm - $value * 1000.0) > 1e-6 || $nm % $::colmatch::rules::grid} {
        error "colmatch::$procname: $option $value um is off the 0.005 um grid"
    }
    return $nm
}

proc colmatch::count {procname option value minimum maximum} {
    if {![string is integer -strict $value]} {
        error "colmatch::$procname: $option must be a whole number, got $value"
    }
    if {$value < $minimum || $value > $maximum} {
        error "colmatch::$procname: $option $value is outside $minimum to $maximum"
    }
    return $value
}

proc colmatch::model {procname device} {
    if {![dict exists $::colmatch::rules::models $device]} {
        error "colmatch::$procname: -device $device is not one of [join [dict keys $::colmatch::rules::models] {, }]"
    }
    dict get $::colmatch::rules::models $device
}

# 5 -> 5, 0.42 -> 0p42, for cell names
proc colmatch::name_number {nm} {
    string map {. p} [colmatch::netlist::um $nm]
}

proc colmatch::short_device {device} {
    string map {_01v8_lvt lvt _01v8 {}} $device
}
