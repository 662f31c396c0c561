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

# Device, finger size, dummies and well, common to every transistor
# primitive. The name suffix tells a pfet with its own well port apart.
proc colmatch::device_params {procname opts} {
    set device [dict get $opts -device]
    set model [colmatch::model $procname $device]
    set w [colmatch::length_nm $procname -w [dict get $opts -w]]
    set l [colmatch::length_nm $procname -l [dict get $opts -l]]
    if {$w < [dict get $model wmin]} {
        error "colmatch::$procname: -w [dict get $opts -w] um is under the $device minimum of [colmatch::netlist::um [dict get $model wmin]] um"
    }
    if {$l < [dict get $model lmin]} {
        error "colmatch::$procname: -l [dict get $opts -l] um is under the $device minimum of [colmatch::netlist::um [dict get $model lmin]] um"
    }
    if {$w > $::colmatch::rules::wmax} {
        error "colmatch::$procname: -w [dict get $opts -w] um is over the largest finger of [colmatch::netlist::um $::colmatch::rules::wmax] um"
    }
    if {$l > $::colmatch::rules::lmax} {
        error "colmatch::$procname: -l [dict get $opts -l] um is over the longest finger of [colmatch::netlist::um $::colmatch::rules::lmax] um"
    }
    set dummies [colmatch::count $procname -dummies [dict get $opts -dummies] 1 $::colmatch::rules::dummies_max]
    set well [dict get $opts -well]
    if {$well ni {source vdd}} {
        error "colmatch::$procname: -well must be source or vdd, got $well"
    }
    set type [dict get $model type]
    set suffix [expr {$type eq "p" && $well eq "vdd" ? "_wvdd" : ""}]
    return [dict create device $device type $type lvt [dict get $model lvt] w $w l $l \
                dummies $dummies well $well body_on_source [expr {$type eq "p" && $well eq "source"}] \
                suffix $suffix outdir [dict get $opts -outdir]]
}

proc colmatch::even_fingers {procname value maximum} {
    if {![string is integer -strict $value] || $value < 2 || $value % 2} {
        error "colmatch::$procname: -fingers must be even and at least 2, got $value"
    }
    colmatch::count $procname -fingers $value 2 $maximum
}

# cm_KIND_DEVICE_wW_lL_ARRANGEMENT_dDUMMIES, then the split and well marks
proc colmatch::device_name {kind p arrangement {mark ""}} {
    format "cm_%s_%s_w%s_l%s_%s_d%d%s%s" $kind [colmatch::short_device [dict get $p device]] \
        [colmatch::name_number [dict get $p w]] [colmatch::name_number [dict get $p l]] \
        $arrangement [dict get $p dummies] $mark [dict get $p suffix]
}
