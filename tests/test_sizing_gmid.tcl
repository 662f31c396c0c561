source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] simulation.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root colmatch sizing miller_ota.tcl]
source [file join $root blocks miller_ota design.tcl]
source [file join $root blocks ota_bias design.tcl]
set cases [file join $root tests cases]
set runs [file join $root build run tests test_sizing_gmid]
set built [file join $root build tables]
set pi [expr {acos(-1.0)}]

# HELPERS

proc case_table {name} {
    colmatch::sizing::tables::load [case $name.csv]
}

# Options of the OTA's sizing from its design file, with some replaced
proc design_options {args} {
    global built
    dict merge [miller_ota::sizing_options $::ota_bias::resistor $built] $args
}

proc size_ota {args} {
    colmatch::sizing::gmid::miller {*}[design_options {*}$args]
}

# gm and ID of count parallel fingers at one bias, from a deck of their own
proc operating_point {name device process temperature l vds vgs finger count} {
    global runs env
    set folder [file join $runs $name]
    file delete -force $folder
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $folder
    write_text [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n"
    set sign [expr {[string match p* $device] ? -1 : 1}]
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "Operating point of $count fingers of $device at $process $temperature C" \
                   ".lib \"$models\" $process" ".temp $temperature" \
                   "vg g 0 [expr {$sign * $vgs}]" "vd d 0 [expr {$sign * $vds}]"]
    set gm {}
    set id {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "x$i d g 0 0 sky130_fd_pr__$device w=$finger l=$l nf=1"
        lappend gm "@m.x$i.msky130_fd_pr__$device\[gm\]"
        lappend id "abs(@m.x$i.msky130_fd_pr__$device\[id\])"
    }
    lappend lines .control op "let gm = [join $gm { + }]" "let id = [join $id { + }]" "print gm id" .endc .end
    write_text [file join $folder deck.sp] [join $lines \n]\n
    set output [file join $folder output.txt]
    if {[catch {exec sh -c {cd "$0" && ngspice -b deck.sp > output.txt 2>&1 < /dev/null} $folder}]} {
        error "ngspice failed, see $output"
    }
    figures::refuse_errors $output
    set figures [figures::from_output $output]
    dict create gm [figures::value $figures gm] id [figures::value $figures id]
}

# LENGTH OF THE SECOND STAGE
# At gm/ID 18 the case tables have fT 2 GHz at L 0.5 um and 1 GHz at 1 um;
# gm/ID 21 is reached at 1 um only, where fT is 354 MHz.
foreach order {rising falling} {
    set table [case_table tables_lengths_$order]
    foreach {fT expected} {0.9e9 1.0 1.0e9 1.0 1.001e9 0.5 2.0e9 0.5} {
        harness::expect "gmid: $order case, L6 for fT [expr {$fT / 1e9}] GHz at gm/ID 18" {
            colmatch::sizing::gmid::longest_length $table 18 0.35 $fT
        } $expected
    }
    harness::expect_error "gmid: $order case, fT just above the shortest length's refused" {
        colmatch::sizing::gmid::longest_length $table 18 0.35 2.002e9
    } "*no length of *tables_lengths_$order.csv reaches fT 2.002e+09 Hz at gm/ID 18*"
    harness::expect "gmid: $order case, a length short of the gm/ID passed over" {
        colmatch::sizing::gmid::longest_length $table 21 0.35 0.35e9
    } 1.0
    harness::expect_error "gmid: $order case, no length reaches fT at gm/ID 21" {
        colmatch::sizing::gmid::longest_length $table 21 0.35 0.36e9
    } "*0.5 um: gm/ID not reached; 1.0 um: 3.54e+08 Hz*"
}

# ONE DEVICE ON A CASE TABLE
set table [case_table tables_lengths_rising]
set sized [colmatch::sizing::gmid::device $table -gm_id 18 -l 0.5 -vds 0.35 -current 10e-6]
foreach {figure expected tolerance} {w 5.0 1e-12 vgs 0.525 1e-12 gm 180e-6 1e-15 cgg 10.5e-15 1e-27 cgd 1.05e-15 1e-27 ft 2e9 1e-3} {
    harness::expect_near "gmid: device at gm/ID 18 and 10 uA, $figure" {
        dict get $sized $figure
    } $expected $tolerance
}
harness::expect_near "gmid: 5 um at 10 uA lands back on gm/ID 18" {
    dict get [colmatch::sizing::gmid::operate $table -w 5 -l 0.5 -vds 0.35 -current 10e-6] gm_id
} 18 1e-9
harness::expect_near "gmid: a density between rows is found on a log scale" {
    dict get [colmatch::sizing::gmid::operate $table -w 1 -l 0.5 -vds 0.35 -current [expr {sqrt(2) * 1e-6}]] vgs
} 0.5125 1e-9
harness::expect_near "gmid: a drain beyond the tabulated one reads that curve" {
    dict get [colmatch::sizing::gmid::operate $table -w 5 -l 1 -vds 0.9 -current 5e-6] gm_id
} 20 1e-9

# REFUSALS
harness::expect_error "gmid: a negative GBW refused" {
    size_ota -gbw -12e6
} "*-gbw must be a positive number in Hz, got {-12e6}"
harness::expect_error "gmid: gamma of zero refused" {
    size_ota -gamma 0
} "*-gamma must be a positive number, got {0}"
harness::expect_error "gmid: a missing table refused" {
    size_ota -tables [file join $runs absent]
} "no table at *absent*"
set garbled [file join $runs garbled]
file delete -force $garbled
file mkdir $garbled
foreach device $colmatch::sizing::tables::devices {
    file copy [case tables_not_number.csv] [colmatch::sizing::tables::path $device tt 27 $garbled]
}
harness::expect_error "gmid: a table with a garbled row refused" {
    size_ota -tables $garbled
} "*_tt_27.csv:4: gm_id is {abc}, not a number"
harness::expect_error "gmid: a second stage without its gm/ID refused" {
    size_ota -second {device nfet_01v8 vds 0.35 widest 5}
} "*-second has no gm_id*"
harness::expect_error "gmid: a role on an unknown corner refused" {
    size_ota -roles {design tt_27 speed ss_m40_tc stability ff_125_rclow power ff_125_rclow}
} "*-roles speed names ss_m40_tc, which -corners does not define"
harness::expect_error "gmid: a corner without its coefficient refused" {
    size_ota -corners [dict replace $::miller_ota::corners tt_27 {process tt temperature 27 passives nominal}]
} "*-corners tt_27 has no coefficient*"
harness::expect_error "gmid: a garbled corner entry refused" {
    size_ota -corners [dict replace $::miller_ota::corners tt_27 {process tt temperature}]
} "*-corners tt_27 must be a list of names and values*"
harness::expect_error "gmid: a phase margin aim of zero refused" {
    size_ota -phase_margin 0
} "*-phase_margin must be a positive number in deg, got {0}"
harness::expect_error "gmid: a noise aim that is not a number refused" {
    size_ota -noise_100k 27.5n
} "*-noise_100k must be a positive number in V/rtHz, got {27.5n}"
harness::expect_error "gmid: a missing option refused" {
    colmatch::sizing::gmid::miller {*}[dict remove [design_options] -pair]
} "*-pair is missing"
harness::expect_error "gmid: an unknown option refused" {
    size_ota -l6 0.5
} "*unknown option -l6*"
harness::expect_error "gmid: a device past the curve's gm/ID refused" {
    colmatch::sizing::gmid::device $table -gm_id 20.5 -l 0.5 -vds 0.35 -current 10e-6
} "gm/ID 20.5 is outside the table's 16 to 20*"
harness::expect_error "gmid: a negative current refused" {
    colmatch::sizing::gmid::device $table -gm_id 18 -l 0.5 -vds 0.35 -current -1e-6
} "*-current must be a positive number in A, got {-1e-6}"
harness::expect_error "gmid: a length not in the table refused" {
    colmatch::sizing::gmid::device $table -gm_id 18 -l 2 -vds 0.35 -current 1e-6
} "*has no curve at L 2.0 um*"
harness::expect_error "gmid: a density past the table refused" {
    colmatch::sizing::gmid::operate $table -w 1 -l 0.5 -vds 0.35 -current 4.1e-6
} "current density 4.1e-06 A/um is outside the table's 1e-06 to 4e-06 A/um*"
harness::expect_error "gmid: a resistor corner that the kit lacks refused" {
    size_ota -corners {tt_27 {process tt temperature 27 passives typical coefficient 1}} \
        -roles {design tt_27 speed tt_27 stability tt_27 power tt_27}
} "*-corners tt_27 passives must be nominal, high or low, got typical"
harness::expect_error "gmid: a MiM array without rows refused" {
    colmatch::sizing::gmid::capacitance {-unit 10 -columns 2} nominal
} "*array has no -rows*"

# PASSIVES
# Against the notes "Primitive cells" (Characterisation) and "Temperature
# coefficient of res_xhigh_po in the bias cell" (Results), within 1 %
# The note's array, which the bias cell had before its R was shortened
set bias_array {-width 1.41 -length 4.375 -segments 4}
foreach {label array corner temperature coefficient note} [list \
    "27 kOhm array" $bias_array nominal 27 0 26.99e3 \
    "27 kOhm array, R high" $bias_array high 27 0 31.01e3 \
    "27 kOhm array, R low" $bias_array low 27 0 22.87e3 \
    "5 kOhm array" {-width 1.41 -length 1.5 -segments 2} nominal 27 0 5.00e3 \
    "27 kOhm array with its coefficient at tt -40 C" $bias_array nominal -40 1 31.51e3 \
    "27 kOhm array with its coefficient at tt 125 C" $bias_array nominal 125 1 21.07e3 \
    "27 kOhm array with its coefficient at -40 C, R high" $bias_array high -40 1 36.52e3 \
    "27 kOhm array with its coefficient at 125 C, R low" $bias_array low 125 1 18.26e3] {
    harness::expect_true "gmid: $label within 1 % of the note" {
        set value [colmatch::sizing::resistor::resistance $array [colmatch::sizing::gmid::resistor_conditions \
            [dict create process tt temperature $temperature passives $corner coefficient $coefficient]]]
        expr {[figures::agree $value $note 0.01 resistance] <= 0.01}
    }
}
harness::expect_near "gmid: four 11.03 um MiM units give the kit's 999.9 fF" {
    expr {[colmatch::sizing::gmid::capacitance {-unit 11.03 -rows 2 -columns 2} nominal] * 1e15}
} 999.9 0.1
foreach {label first second} {"larger first" 1.0101 1.0 "larger second" 1.0 1.0101} {
    harness::expect_error "gmid: 1.01 % apart refused, $label" {
        figures::agree $first $second 0.01 resistance
    } "resistances * differ by 1.0100 %*"
}

# LOOP GAIN
# Two poles with fnd = 2 GBW: the loop crosses at GBW sqrt(2 (sqrt(2) - 1)),
# 0.910 GBW, with 65.53 deg of margin.
set far 1e30
set gbw 10e6
set crossing [expr {$gbw * sqrt(2 * (sqrt(2) - 1))}]
lassign [colmatch::sizing::gmid::loop_margin [list 1e6 [expr {$gbw / 1e6}] [expr {2 * $gbw}] $far $far Inf] $gbw] unity margin
harness::expect_near "gmid: two-pole loop, unity-gain frequency" {set unity} $crossing [expr {1e-4 * $crossing}]
harness::expect_near "gmid: two-pole loop, phase margin" {
    set margin
} [expr {90 - atan($crossing / (2 * $gbw)) * 180 / $pi}] 0.01
harness::expect_near "gmid: a left-half-plane zero on fnd restores 90 deg" {
    lindex [colmatch::sizing::gmid::loop_margin [list 1e6 [expr {$gbw / 1e6}] [expr {2 * $gbw}] $far $far [expr {-2 * $gbw}]] $gbw] 1
} 90.0 0.01
# A right-half-plane zero at 10 GBW moves the crossing to GBW / sqrt(0.99).
set x [expr {1 / sqrt(0.99)}]
harness::expect_near "gmid: a right-half-plane zero at 10 GBW" {
    lindex [colmatch::sizing::gmid::loop_margin [list 1e6 [expr {$gbw / 1e6}] $far $far $far [expr {10 * $gbw}]] $gbw] 1
} [expr {90 - atan($x / 10) * 180 / $pi}] 0.01

# The mirror's pole at 3 GBW with its zero at 6 GBW, crossing found by hand
set x 1.0
for {set step 0} {$step < 50} {incr step} {
    set x [expr {hypot(1, $x / 6) / hypot(1, $x / 3)}]
}
set cost [expr {(atan($x / 3) - atan($x / 6)) * 180 / $pi}]
harness::expect_near "gmid: a mirror pole at 3 GBW" {
    lindex [colmatch::sizing::gmid::loop_margin [list 1e6 [expr {$gbw / 1e6}] $far $far [expr {3 * $gbw}] Inf] $gbw] 1
} [expr {90 - $cost}] 0.01
harness::expect_true "gmid: a mirror pole at 3 GBW costs under 9 deg" {expr {$cost < 9}}

# WORST CORNER
foreach {label corners} {
    "larger first" {a {gbw 12e6} b {gbw 10e6}}
    "larger second" {b {gbw 10e6} a {gbw 12e6}}
} {
    harness::expect "gmid: least GBW picked, $label" {
        colmatch::sizing::gmid::worst $corners [dict keys $corners] gbw least
    } {b 10e6}
    harness::expect "gmid: greatest GBW picked, $label" {
        colmatch::sizing::gmid::worst $corners [dict keys $corners] gbw greatest
    } {a 12e6}
}
harness::expect "gmid: of equal figures the first is picked" {
    colmatch::sizing::gmid::worst {a {x 1.0} b {x 1.0}} {b a} x least
} {b 1.0}
harness::expect "gmid: a nested figure picked" {
    colmatch::sizing::gmid::worst {a {noise {100k {total 2e-8}}} b {noise {100k {total 3e-8}}}} {a b} {noise 100k total} greatest
} {b 3e-8}
harness::expect_error "gmid: a corner without the figure refused" {
    colmatch::sizing::gmid::worst {a {x 1.0} b {y 1.0}} {a b} x least
} "*corner b has no figure x"
harness::expect_error "gmid: a figure that is not a number refused" {
    colmatch::sizing::gmid::worst {a {x 1.0} b {x abc}} {a b} x least
} "*x at b is {abc}, not a number"
harness::expect_error "gmid: a nan figure refused" {
    colmatch::sizing::gmid::worst {a {x NaN} b {x 1.0}} {a b} x least
} "*x at a is {NaN}, not a number"
harness::expect_error "gmid: no corner to pick from refused" {
    colmatch::sizing::gmid::worst {a {x 1.0}} {} x least
} "*no corner to pick x from"

# AIMS
# Each aim met exactly and missed just past it
set aims [dict create gbw 11e6 gamma 2.2 current 140e-6 mirror_pole 3.0 second {gm_id 16} \
              phase_margin 65 noise_100k 27.5e-9 slew 5.1e6 roles {design a speed a stability a power a}]
set bounds {gbw 11e6 gamma 2.2 gm_id6 16 supply 140e-6 mirror_pole 33e6 phase_margin 65 noise {100k {total 27.5e-9}} slew 5.1e6}
foreach {label change expected} {
    "all at their bounds" {} {1 1 1 1 1 1 1 1}
    "GBW just under" {gbw 10.999e6 mirror_pole 32.997e6} {0 1 1 1 1 1 1 1}
    "gamma just under" {gamma 2.199} {1 0 1 1 1 1 1 1}
    "gm/ID of M6 just under" {gm_id6 15.99} {1 1 0 1 1 1 1 1}
    "supply just over" {supply 140.01e-6} {1 1 1 0 1 1 1 1}
    "mirror pole just under" {mirror_pole 32.99e6} {1 1 1 1 0 1 1 1}
    "phase margin just under" {phase_margin 64.99} {1 1 1 1 1 0 1 1}
    "noise at 100 kHz just over" {noise {100k {total 27.51e-9}}} {1 1 1 1 1 1 0 1}
    "slew rate just under" {slew 5.099e6} {1 1 1 1 1 1 1 0}
} {
    harness::expect "gmid: aims, $label" {
        lmap check [colmatch::sizing::gmid::checks $aims [dict create a [dict merge $bounds $change]]] {lindex $check end}
    } $expected
}

# Two corners: each aim is judged at the worse one, in either order
set both [dict replace $aims roles {design a speed {a b} stability {a b} power {a b}}]
set worse {gbw 10.9e6 gamma 2.1 gm_id6 15.9 supply 141e-6 mirror_pole 32e6 phase_margin 64 noise {100k {total 28e-9}} slew 5.0e6}
foreach {label corners} [list \
    "worse second" [dict create a $bounds b $worse] \
    "worse first" [dict create b $worse a $bounds]] {
    harness::expect "gmid: aims at two corners, $label" {
        lmap check [colmatch::sizing::gmid::checks $both $corners] {list [lindex $check 1] [lindex $check end]}
    } {{b 0} {b 0} {b 0} {b 0} {b 0} {b 0} {b 0} {b 0}}
}

# THE LOCKED CORNERS
set limits_file [file join $root signoff miller_ota.limits.toml]
set locked {}
harness::expect "gmid: the limits lock 17 corners" {
    set locked [miller_ota::read_corners $limits_file]
    dict size $locked
} 17
harness::expect "gmid: the design's corners are the locked ones" {
    miller_ota::check_corners $::miller_ota::corners $locked
} ""
foreach {label corners pattern} [list \
    "a locked corner missing" [dict remove $::miller_ota::corners tt_m40] "*has no corner tt_m40, which the limits lock" \
    "a corner the limits lack" [dict replace $::miller_ota::corners tt_0 {process tt temperature 0 passives nominal coefficient 1}] \
        "*corner tt_0 is not one of the limits" \
    "a corner on the wrong process" [dict replace $::miller_ota::corners sf_27 {process fs temperature 27 passives nominal coefficient 1}] \
        "*sf_27 has process fs, the limits sf" \
    "a corner at the wrong temperature" [dict replace $::miller_ota::corners tt_125 {process tt temperature 124 passives nominal coefficient 1}] \
        "*tt_125 is at 124 C, the limits at 125 C" \
    "a corner with the wrong passives" [dict replace $::miller_ota::corners ff_125_rclow {process ff temperature 125 passives high coefficient 1}] \
        "*ff_125_rclow has passives high, the limits low" \
    "a corner without the coefficient" [dict replace $::miller_ota::corners ss_m40_rchigh {process ss temperature -40 passives high coefficient 0}] \
        "*ss_m40_rchigh leaves out the resistor's coefficient*" \
    "a corner entry without its temperature" [dict replace $::miller_ota::corners tt_27 {process tt passives nominal coefficient 1}] \
        "*corner tt_27 has no temperature"] {
    harness::expect_error "gmid: $label refused" {
        miller_ota::check_corners $corners $locked
    } $pattern
}
harness::expect_error "gmid: a locked corner without its temperature refused" {
    miller_ota::read_corners [case sizing_corner_no_temp.toml]
} {*a \[\[corner\]\] has no temp}
harness::expect_error "gmid: a locked corner with R and C apart refused" {
    miller_ota::check_corners {tt_27 {process tt temperature 27 passives high coefficient 1}} \
        [miller_ota::read_corners [case sizing_corner_mixed.toml]]
} "*tt_27 has R high and C low*"
harness::expect_error "gmid: limits without corners refused" {
    miller_ota::read_corners [case sizing_no_corners.toml]
} {*holds no \[\[corner\]\] entries}

# BIAS RATIOS
set ratios_table $::miller_ota::bias_ratios
set bias_runs $::miller_ota::bias_runs
harness::expect "gmid: the bias table has a ratio for every corner" {
    set ratios [miller_ota::bias_ratios $ratios_table $bias_runs $::miller_ota::corners]
    expr {[lsort [dict keys [dict get $ratios core_ratio]]] eq [lsort [dict keys $::miller_ota::corners]]
          && [lsort [dict keys [dict get $ratios branch_ratio]]] eq [lsort [dict keys $::miller_ota::corners]]}
} 1
harness::expect "gmid: the bias table's figures reach the sizing" {
    dict get [design_options] -bias core_ratio ss_m40_rchigh
} [lindex $ratios_table [expr {[lsearch -exact $ratios_table ss_m40_rchigh] + 1}]]
set first_row [lrange $ratios_table 0 4]
foreach {label table pattern} [list \
    "a row short of an entry" [lrange $ratios_table 0 end-1] "*rows of five entries*" \
    "a row for no corner" [concat $ratios_table [list tt_0 1.0 res_tc 1.0 ptat]] "*row for tt_0, which is not a corner*" \
    "a corner twice" [concat $ratios_table $first_row] "*two rows for tt_m40" \
    "a corner missing" [lrange $ratios_table 5 end] "*no row for tt_m40" \
    "a ratio that is not a number" [lreplace $ratios_table 1 1 0.9o7] "*core ratio at tt_m40 must be a positive number, got {0.9o7}" \
    "a ratio of zero" [lreplace $ratios_table 3 3 0] "*branch ratio at tt_m40 must be a positive number, got {0}" \
    "an unknown run" [lreplace $ratios_table 2 2 res_tc2] "*names the run res_tc2, which bias_runs does not describe"] {
    harness::expect_error "gmid: bias table with $label refused" {
        miller_ota::bias_ratios $table $bias_runs $::miller_ota::corners
    } $pattern
}
harness::expect_error "gmid: a bias run without its commit refused" {
    miller_ota::bias_ratios $ratios_table [dict replace $bias_runs ptat {command "signoff sim" about "extracted"}] $::miller_ota::corners
} "*the run ptat must give its command, commit and about"

# THE OTA'S DESIGN POINT
set result {}
harness::expect_true "gmid: the design file sizes" {
    set result [size_ota]
    dict size $result
}
if {[dict size $result]} {
    set point [dict get $result point]
    set corners [dict get $result corners]
    set speed [dict get $::miller_ota::roles speed]

    # M7 units for the slew aim: without the aim gamma alone sets them
    harness::expect_true "gmid: the slew aim adds M7 units and is met at the speed corner" {
        set plain [dict get [size_ota -slew 1] point second_units]
        set least [tcl::mathfunc::min {*}[lmap corner $speed {dict get $corners $corner slew}]]
        puts "info gmid: M7 units [dict get $point second_units] with the slew aim, $plain without; least slew [format %.3f [expr {$least / 1e6}]] V/us"
        expr {[dict get $point second_units] > $plain && $least >= $::miller_ota::slew}
    }
    set stability [dict get $::miller_ota::roles stability]
    foreach corner $speed {
        harness::expect_true "gmid: Cc grown until GBW at $corner is within 0.5 % over the aim" {
            set value [dict get $corners $corner gbw]
            expr {$value >= $::miller_ota::gbw && $value <= 1.005 * $::miller_ota::gbw}
        }
    }
    foreach corner $stability {
        harness::expect_true "gmid: gamma at $corner reaches the choice" {
            expr {[dict get $corners $corner gamma] >= $::miller_ota::gamma}
        }
        harness::expect_true "gmid: M6 at $corner runs at gm/ID 16 or more" {
            expr {[dict get $corners $corner gm_id6] >= [dict get $::miller_ota::second gm_id] * (1 - 1e-6)}
        }
    }
    harness::expect_true "gmid: the bias mirror fits one row of 32 units" {
        expr {2 + [dict get $point tail_units] + [dict get $point second_units] <= 32}
    }

    # L6 is the longest length that meets fT6 at every stability corner: the
    # next longer one misses it at one of them at least.
    set inputs [colmatch::sizing::gmid::design_inputs [design_options]]
    set l6 [dict get $point second -l]
    set vds6 [dict get $::miller_ota::second vds]
    set gm_id6 [dict get $::miller_ota::second gm_id]
    set next ""
    set misses 0
    foreach corner $stability {
        set figures [dict get $corners $corner]
        set values [dict get $::miller_ota::corners $corner]
        set table [colmatch::sizing::gmid::table nfet_01v8 [dict get $values process] [dict get $values temperature] $built]
        set bound [expr {[dict get $figures cc] / $::miller_ota::beta}]
        set fT6 [expr {[colmatch::sizing::gmid::second_gm $inputs $figures $bound] \
                           / (2 * $pi * ($bound - [dict get $figures cn1_rest]))}]
        harness::expect_true "gmid: L6 $l6 um meets fT6 at $corner" {
            expr {[colmatch::sizing::tables::at_gm_id $table ft_hz $l6 $vds6 $gm_id6] >= $fT6}
        }
        set lengths [colmatch::sizing::tables::lengths $table $vds6]
        set next [lindex $lengths [expr {[lsearch -real $lengths $l6] + 1}]]
        if {$next ne "" && ([catch {colmatch::sizing::tables::at_gm_id $table ft_hz $next $vds6 $gm_id6} value]
                            || $value < $fT6)} {
            incr misses
        }
    }
    if {$next ne ""} {
        harness::expect_true "gmid: the next length $next um misses fT6 at a stability corner" {
            expr {$misses > 0}
        }
    }

    # GM/ID SIZING AGAINST NGSPICE
    # M6 at the hot corner with the resistor's coefficient and the input pair
    # at tt 27 C, each on the fingers of the design point
    set hot [lindex $stability end]
    set design_corner [dict get $::miller_ota::roles design]
    foreach {label part corner count current gm_id l vds} [list \
        M6 second $hot [dict get $point second -fingers] [dict get $corners $hot i6] \
            $gm_id6 $l6 $vds6 \
        "input device" pair $design_corner [expr {2 * [dict get $point pair -fingers]}] [dict get $corners $design_corner i1] \
            [dict get $::miller_ota::pair gm_id] [dict get $::miller_ota::pair l] [dict get $::miller_ota::pair vds]] {
        set values [dict get $::miller_ota::corners $corner]
        set process [dict get $values process]
        set temperature [dict get $values temperature]
        set device [dict get $point $part -device]
        set finger [dict get $point $part -w]
        set table [colmatch::sizing::gmid::table $device $process $temperature $built]
        set sized [colmatch::sizing::gmid::device $table -gm_id $gm_id -l $l -vds $vds -current $current]
        set predicted [expr {[dict get $sized gm] * $count * $finger / [dict get $sized w]}]
        harness::expect_true "gmid: $label at $corner, gm within 5 % of its operating point" {
            set simulated [operating_point [string map {" " _} $label] $device $process $temperature \
                               $l $vds [dict get $sized vgs] $finger $count]
            puts [format "info gmid: %s at %s, gm sized %.4g S, simulated %.4g S on %d fingers of %s um" \
                      $label $corner $predicted [dict get $simulated gm] $count $finger]
            expr {[figures::agree $predicted [dict get $simulated gm] 0.05 gm] <= 0.05}
        }
    }

    # Narrow fingers against the tables' 5 um, printed and no pass mark
    set unit_current [dict get $corners $design_corner unit_current]
    foreach {label part current count} [list \
        "load" load [dict get $corners $design_corner i1] [expr {4 * [lindex [dict get $point load -ratio] 0]}] \
        "bias unit" family $unit_current 4] {
        set device [dict get $point $part -device]
        set finger [dict get $point $part -w]
        set l [dict get $point $part -l]
        set table [colmatch::sizing::gmid::table $device tt 27 $built]
        if {[catch {
            set tabulated [colmatch::sizing::gmid::operate $table -w [expr {$count * $finger}] -l $l -vds 0.9 -current $current]
            set simulated [operating_point narrow_[string map {" " _} $label] $device tt 27 $l 0.9 \
                               [dict get $tabulated vgs] $finger $count]
            puts [format "info gmid: %s on %s um fingers at tt 27 C, VGS %.3f V: ID %.1f %% and gm %.1f %% off the tables" \
                      $label $finger [dict get $tabulated vgs] \
                      [expr {100 * ([dict get $simulated id] / $current - 1)}] \
                      [expr {100 * ([dict get $simulated gm] / [dict get $tabulated gm] - 1)}]]
        } message]} {
            puts "info gmid: $label on narrow fingers not compared: $message"
        }
    }
}
# THE GENERATOR
# The point file keeps the names the block generator reads, and gives the
# tail voltage at the design corner to 10 mV.
set generated [file join $runs generator]
file delete -force $generated
file mkdir $generated
harness::expect "gmid: the generator writes the point and the note" {
    exec tclsh [file join $root colmatch sizing miller_ota.tcl] -output [file join $generated point.tcl] \
        -report [file join $generated sizing.md]
    list [file exists [file join $generated point.tcl]] [file exists [file join $generated sizing.md]]
} {1 1}
harness::expect "gmid: the point file has every name the block generator reads" {
    uplevel #0 [list source [file join $generated point.tcl]]
    lmap name {pair load second bias_mirror cc rz bias_resistor tail_units second_units cc_bottom cells tail_voltage} {
        info exists ::miller_ota::point::$name
    }
} {1 1 1 1 1 1 1 1 1 1 1 1}
if {[dict size $result]} {
    harness::expect "gmid: tail_voltage is the pair's common source at the design corner" {
        set ::miller_ota::point::tail_voltage
    } [format "%.2f" [expr {round([dict get $result corners [dict get $::miller_ota::roles design] vtail] * 100) / 100.0}]]
}
harness::expect_true "gmid: the note gives every corner" {
    set text [figures::read_text [file join $generated sizing.md]]
    expr {[llength [lmap name [dict keys $::miller_ota::corners] {expr {[string first "| $name |" $text] >= 0 ? 1 : [continue]}}]] == 17}
}
set broken [file join $generated design.tcl]
write_text $broken "[figures::read_text [file join $root blocks miller_ota design.tcl]]\ndict unset miller_ota::corners fs_27\n"
harness::expect_error "gmid: the generator stops on a design without a locked corner" {
    exec tclsh [file join $root colmatch sizing miller_ota.tcl] -design $broken \
        -output [file join $generated broken.tcl] -report [file join $generated broken.md]
} "*the design has no corner fs_27, which the limits lock*"
harness::expect "gmid: a stopped generator writes no point" {
    file exists [file join $generated broken.tcl]
} 0

foreach {label first second} {
    "4.99 % apart, larger first" 1.0499 1.0 "4.99 % apart, larger second" 1.0 1.0499
} {
    harness::expect_true "gmid: gm $label agrees" {
        expr {[figures::agree $first $second 0.05 gm] <= 0.05}
    }
}
foreach {label first second} {"larger first" 1.0501 1.0 "larger second" 1.0 1.0501} {
    harness::expect_error "gmid: gm 5.01 % apart refused, $label" {
        figures::agree $first $second 0.05 gm
    } "gms * differ by 5.0100 %*"
}

harness::summary
