source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs [pwd]
source [file join $root benches figures.tcl]
source [file join $root benches tran_edges.tcl]

proc case {name} {
    global cases
    file join $cases $name
}

# CC FROM THE KIT
# Capacitance between top1 and bot of a MiM array cell, from the kit's area
# capacitance and width offset of cap_mim_m3_1. The benches run with
# corner_factor = 1 and no process spread, so the nominal value is a + b in
# {a+corner_factor*b}.
proc mim_capacitance {parameters netlist} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set text [figures::read_text $parameters]
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        if {![regexp "(?n)^\\.param\\s+$name\\s*=\\s*\\{\\s*($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*\\}" \
                  $text -> nominal step]} {
            error "$parameters gives no readable $name"
        }
        set value($name) [expr {$nominal + $step}]
    }
    if {$value(sw_cap_mim_ca) <= 0} {
        error "$parameters gives sw_cap_mim_ca = $value(sw_cap_mim_ca), no capacitance"
    }

    # The kit's w and l are in um, the offset in m.
    set offset [expr {$value(sw_cap_mim_dw) * 1e6}]
    set total 0.0
    set units 0
    foreach line [split [figures::read_text $netlist] \n] {
        if {![regexp -nocase {^x\S*\s+top1\s+bot\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> terms]} {
            continue
        }
        if {![regexp "(?:^|\\s)w\\s*=\\s*($number)(?:\\s|\$)" $terms -> width] ||
                ![regexp "(?:^|\\s)l\\s*=\\s*($number)(?:\\s|\$)" $terms -> length]} {
            error "$netlist: a unit gives no readable w and l: [string trim $line]"
        }
        set total [expr {$total + $value(sw_cap_mim_ca) * ($width + $offset) * ($length + $offset)}]
        incr units
    }
    if {!$units} {
        error "$netlist holds no cap_mim_m3_1 unit between top1 and bot"
    }
    return $total
}

# A .param of the bench values that make miller_ota writes
proc bench_param {path name} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp "(?n)^\\.param\\s+$name\\s*=\\s*($number)\\s*\$" [figures::read_text $path] -> value]} {
        error "$path gives no readable $name"
    }
    return $value
}

# Cell of Cc in the OTA's netlist
proc cc_cell {netlist} {
    foreach line [split [figures::read_text $netlist] \n] {
        if {[regexp -nocase {^xcc\s+\S+\s+\S+\s+(\S+)\s*$} $line -> cell]} {
            return $cell
        }
    }
    error "$netlist has no instance XCC"
}

# COMPARISONS
# The follower's slew rate against I5 / Cc by hand, within 30 % of the hand
# value. I5 is the op bench's copy of the tail current, Cc in farad.
proc compare_slew {tran op cc} {
    set slew [figures::value $tran slew_vus]
    set tail [figures::value $op i_tail_ua]
    if {![string is double -strict $cc] || $cc <= 0} {
        error "Cc {$cc} is no capacitance"
    }
    if {$tail <= 0} {
        error "tail current $tail uA is no current"
    }
    set hand [expr {$tail * 1e-6 / $cc / 1e6}]
    if {abs($slew / $hand - 1) > 0.30} {
        return [list [format "slew rate %.3f V/us against I5 / Cc %.3f V/us" $slew $hand]]
    }
    return {}
}

# The slower edge's slew rate against the smaller of the circuit's two
# limits by hand, within 10 %: I5 / Cc inside the loop and (I7 - I5) / CL at
# the output. I5 and I7 are the op bench's copies of the tail and M7
# currents, Cc and CL in farad. Returns the complaints and the hand value.
proc compare_slew_limit {tran op cc cl} {
    set slew [figures::value $tran slew_vus]
    set tail [figures::value $op i_tail_ua]
    set second [figures::value $op i_second_ua]
    foreach {name value} [list Cc $cc CL $cl] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name {$value} is no capacitance"
        }
    }
    if {$tail <= 0} {
        error "tail current $tail uA is no current"
    }
    if {$second <= $tail} {
        error "M7 current $second uA does not exceed the tail current $tail uA"
    }
    set inner [expr {$tail * 1e-6 / $cc / 1e6}]
    set outer [expr {($second - $tail) * 1e-6 / $cl / 1e6}]
    set hand [expr {min($inner, $outer)}]
    set complaints {}
    if {abs($slew / $hand - 1) > 0.10} {
        lappend complaints [format "slew rate %.3f V/us against min(I5 / Cc, (I7 - I5) / CL) = min(%.3f, %.3f) V/us" \
                                $slew $inner $outer]
    }
    list $complaints $hand
}

# The follower's supply rejection against the ratio of the open-loop
# differential and supply gains at 10 kHz, within 3 dB
proc compare_psrr {psrr open} {
    set closed [figures::value $psrr psrr_10k_db]
    set ratio [expr {[figures::value $open adm_10k_db] - [figures::value $open avdd_10k_db]}]
    if {abs($closed - $ratio) > 3.0} {
        return [list [format "supply rejection %.2f dB against %.2f dB from the open-loop gains" $closed $ratio]]
    }
    return {}
}

# SLEW COMPARISON CASES
# 20 uA into 1 pF is 20 V/us by hand.
foreach {label slew expected} {
    "equal"            20     0
    "29.9 % below"     14.02  0
    "30.1 % below"     13.98  1
    "29.9 % above"     25.98  0
    "30.1 % above"     26.02  1
} {
    harness::expect "psrr_tran: slew comparison, $label" {
        llength [compare_slew [list slew_vus $slew] {i_tail_ua 20} 1e-12]
    } $expected
}
harness::expect_error "psrr_tran: slew comparison without a slew rate refused" {
    compare_slew {settle_ns 50} {i_tail_ua 20} 1e-12
} "no figure slew_vus"
harness::expect_error "psrr_tran: slew comparison with a garbled tail current refused" {
    compare_slew {slew_vus 20} {i_tail_ua -nan} 1e-12
} "figure i_tail_ua is not a number: -nan"
harness::expect_error "psrr_tran: slew comparison without Cc refused" {
    compare_slew {slew_vus 20} {i_tail_ua 20} 0
} "Cc {0} is no capacitance"

# SLEW LIMIT CASES
# 20 uA of tail into 2 pF of Cc is 10 V/us, and 40 uA of M7 leaves 20 uA for
# 2 pF of CL, 10 V/us as well. Each limit is made the smaller in turn by
# halving the other's capacitance.
foreach {limit cc cl} {
    "I5 / Cc"         2e-12 1e-12
    "(I7 - I5) / CL"  1e-12 2e-12
} {
    foreach {label slew expected} {
        "9.9 % below"     9.01   0
        "10.1 % below"    8.99   1
        "9.9 % above"     10.99  0
        "10.1 % above"    11.01  1
    } {
        harness::expect "psrr_tran: slew limit, $limit the smaller, $label" {
            lassign [compare_slew_limit [list slew_vus $slew] {i_tail_ua 20 i_second_ua 40} $cc $cl] complaints hand
            list [llength $complaints] [format %.6g $hand]
        } [list $expected 10]
    }
}
harness::expect_error "psrr_tran: slew limit without the M7 current refused" {
    compare_slew_limit {slew_vus 10} {i_tail_ua 20} 2e-12 2e-12
} "no figure i_second_ua"
harness::expect_error "psrr_tran: slew limit with a garbled M7 current refused" {
    compare_slew_limit {slew_vus 10} {i_tail_ua 20 i_second_ua 4O} 2e-12 2e-12
} "figure i_second_ua is not a number: 4O"
harness::expect_error "psrr_tran: slew limit without the tail current refused" {
    compare_slew_limit {slew_vus 10} {i_second_ua 40} 2e-12 2e-12
} "no figure i_tail_ua"
harness::expect_error "psrr_tran: slew limit with a garbled tail current refused" {
    compare_slew_limit {slew_vus 10} {i_tail_ua nan i_second_ua 40} 2e-12 2e-12
} "figure i_tail_ua is not a number: nan"
harness::expect_error "psrr_tran: slew limit with M7 no larger than the tail refused" {
    compare_slew_limit {slew_vus 10} {i_tail_ua 20 i_second_ua 20} 2e-12 2e-12
} "M7 current 20.0 uA does not exceed the tail current 20.0 uA"
harness::expect_error "psrr_tran: slew limit without CL refused" {
    compare_slew_limit {slew_vus 10} {i_tail_ua 20 i_second_ua 40} 2e-12 {}
} "CL {} is no capacitance"

# PSRR COMPARISON CASES
# Open-loop gains of 65 dB and -9 dB give 74 dB.
foreach {label psrr expected} {
    "equal"            74     0
    "2.99 dB below"    71.01  0
    "3.01 dB below"    70.99  1
    "2.99 dB above"    76.99  0
    "3.01 dB above"    77.01  1
} {
    harness::expect "psrr_tran: psrr comparison, $label" {
        llength [compare_psrr [list psrr_10k_db $psrr] {adm_10k_db 65 avdd_10k_db -9}]
    } $expected
}
harness::expect_error "psrr_tran: psrr comparison without the differential gain refused" {
    compare_psrr {psrr_10k_db 74} {avdd_10k_db -9}
} "no figure adm_10k_db"
harness::expect_error "psrr_tran: psrr comparison with a garbled rejection refused" {
    compare_psrr {psrr_10k_db inf} {adm_10k_db 65 avdd_10k_db -9}
} "figure psrr_10k_db is not a number: inf"

# CC
set kit_parameters [file join $env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_nom.spice]
# 2 fF/um2 on 10 um widened by 0.15 um each way
harness::expect_near "psrr_tran: a 10 um MiM unit from the kit's parameters, in fF" {
    expr {1e15 * [mim_capacitance $kit_parameters [case mim_one_unit.spice]]}
} [expr {2.0 * 10.15 * 10.15}] 1e-9
harness::expect_error "psrr_tran: garbled MiM parameters refused" {
    mim_capacitance [case mim_parameters_garbled.spice] [file join $root build spice cm_mimcap_u11p845_2x2_g4.spice]
} "*mim_parameters_garbled.spice gives no readable sw_cap_mim_ca"
harness::expect_error "psrr_tran: a MiM array of dummies only refused" {
    mim_capacitance $kit_parameters [case mim_dummies_only.spice]
} "*mim_dummies_only.spice holds no cap_mim_m3_1 unit between top1 and bot"
harness::expect_error "psrr_tran: a missing MiM parameter file refused" {
    mim_capacitance [case mim_parameters_absent.spice] [case mim_dummies_only.spice]
} "no file *mim_parameters_absent.spice"

# EDGE PICKS OF THE TRAN BENCH
foreach {label figures slew settle} {
    "rising edge slower and later"   {window_ns 1000 slew_rise_vus 5 slew_fall_vus 7 settle_rise_ns 90 settle_fall_ns 60} 5 90
    "falling edge slower and later"  {window_ns 1000 slew_rise_vus 7 slew_fall_vus 5 settle_rise_ns 60 settle_fall_ns 90} 5 90
    "rising slower, falling later"   {window_ns 1000 slew_rise_vus 5 slew_fall_vus 7 settle_rise_ns 60 settle_fall_ns 90} 5 90
    "settled at half the window"     {window_ns 1000 slew_rise_vus 5 slew_fall_vus 7 settle_rise_ns 500 settle_fall_ns 90} 5 500
} {
    harness::expect "psrr_tran: tran picks, $label" {
        set picked [tran_edges::pick $figures]
        list [expr {double([dict get $picked slew_vus])}] [expr {double([dict get $picked settle_ns])}]
    } [list [expr {double($slew)}] [expr {double($settle)}]]
}
foreach {label figures pattern} {
    "rising edge settled just past half the window"
        {window_ns 1000 slew_rise_vus 5 slew_fall_vus 7 settle_rise_ns 500.1 settle_fall_ns 90}
        "settle_rise_ns is 500.1, past half the window of 1000 ns"
    "falling edge settled just past half the window"
        {window_ns 1000 slew_rise_vus 5 slew_fall_vus 7 settle_rise_ns 90 settle_fall_ns 500.1}
        "settle_fall_ns is 500.1, past half the window of 1000 ns"
    "settled before the edge"
        {window_ns 1000 slew_rise_vus 5 slew_fall_vus 7 settle_rise_ns -1 settle_fall_ns 90}
        "settle_rise_ns is -1.0, before the input edge"
    "falling edge moving the wrong way"
        {window_ns 1000 slew_rise_vus 5 slew_fall_vus -7 settle_rise_ns 90 settle_fall_ns 90}
        "slew_fall_vus is -7.0, not a slope in the direction of the step"
    "no falling settling time"
        {window_ns 1000 slew_rise_vus 5 slew_fall_vus 7 settle_rise_ns 90}
        "no figure settle_fall_ns"
    "garbled rising slew rate"
        {window_ns 1000 slew_rise_vus nan slew_fall_vus 7 settle_rise_ns 90 settle_fall_ns 90}
        "figure slew_rise_vus is not a number: nan"
} {
    harness::expect_error "psrr_tran: tran picks, $label refused" {
        tran_edges::pick $figures
    } $pattern
}

# The script as signoff runs it, on a recorded log of tt_27 and two spoilt copies
set script [file join $root benches tran_edges.tcl]
harness::expect "psrr_tran: tran figures from a recorded log" {
    exec tclsh $script [case tran_run_ok.out]
} "slew_vus = 11.1387\nsettle_ns = 56.0274"
foreach {label log} {
    "a log without the falling settling time"  tran_run_no_fall.out
    "a log with a garbled slew rate"           tran_run_nan.out
    "a missing log"                            tran_run_absent.out
} {
    harness::expect "psrr_tran: tran figures from $label fail" {
        list [catch {exec tclsh $script [case $log]}]
    } 1
}

# BENCHES AT TT 27 C
cd $root
set status [catch {
    exec signoff sim tests/cases/ota_psrr_open.toml op psrr tran range psrr_open --corner tt_27 --schematic -j 2 \
        --out [file join $runs sim] 2>@1
} output]
puts [join [lmap line [split $output \n] {string cat "info " $line}] \n]
set figures {}
foreach {bench names} {
    op {i_tail_ua i_second_ua}
    psrr {psrr_10k_db}
    tran {slew_rise_vus slew_fall_vus settle_rise_ns settle_fall_ns slew_vus settle_ns}
    range {vin_low_v vin_high_v vout_low_v vout_high_v}
    psrr_open {adm_10k_db avdd_10k_db}
} {
    if {[catch {figures::from_summary $output $bench tt_27} found]} {
        harness::report "psrr_tran: $bench prints its figures at tt_27" 0 $found
        continue
    }
    dict set figures $bench $found
    harness::expect "psrr_tran: $bench prints its figures at tt_27" {
        lmap name $names {expr {[string is double -strict [figures::value $found $name]] ? "" : $name}}
    } [lrepeat [llength $names] ""]
}

# Slew rate by hand. Cc is the kit's nominal capacitance of the array that
# the OTA's netlist names, without its wiring.
set slew_case "psrr_tran: slew rate against I5 / Cc at tt_27"
harness::known_miss $slew_case "at tt_27 the output stage, (I7 - I5) / CL, sets the slew rate, not I5 / Cc"
if {[dict exists $figures tran] && [dict exists $figures op]} {
    set tran [dict get $figures tran]
    set op [dict get $figures op]
    if {[catch {
        set ota [file join $root build spice miller_ota.spice]
        set cl [bench_param [file join $root build bench miller_ota.spice] cl]
        mim_capacitance $kit_parameters [file join $root build spice [cc_cell $ota].spice]
    } cc]} {
        harness::report $slew_case 0 $cc
    } else {
        puts [format "info slew rate at tt_27: %.3f V/us (rising %.3f, falling %.3f), I5 / Cc %.3f V/us with I5 %.3f uA and Cc %.1f fF, (I7 - I5) / CL %.3f V/us" \
                  [figures::value $tran slew_vus] [figures::value $tran slew_rise_vus] [figures::value $tran slew_fall_vus] \
                  [expr {[figures::value $op i_tail_ua] / $cc / 1e12}] [figures::value $op i_tail_ua] [expr {$cc * 1e15}] \
                  [expr {([figures::value $op i_second_ua] - [figures::value $op i_tail_ua]) * 1e-12 / $cl}]]
        harness::expect $slew_case {compare_slew $tran $op $cc} {}
    }
} else {
    harness::report $slew_case 0 "a bench gave no figures"
}

# Slew rate against the smaller of its two limits by hand, at tt_27 and at
# the slowest corner. Cc is the kit's nominal value at both, as above.
set status [catch {
    exec signoff sim tests/cases/ota_psrr_open.toml op tran --corner ss_m40_rchigh --schematic -j 2 \
        --out [file join $runs sim_slow] 2>@1
} slow_output]
puts [join [lmap line [split $slow_output \n] {string cat "info " $line}] \n]
foreach {corner summary} [list tt_27 $output ss_m40_rchigh $slow_output] {
    set case "psrr_tran: slew rate against min(I5 / Cc, (I7 - I5) / CL) at $corner"
    if {[catch {
        set tran [figures::from_summary $summary tran $corner]
        set op [figures::from_summary $summary op $corner]
        set ota [file join $root build spice miller_ota.spice]
        set cl [bench_param [file join $root build bench miller_ota.spice] cl]
        set cc [mim_capacitance $kit_parameters [file join $root build spice [cc_cell $ota].spice]]
        lassign [compare_slew_limit $tran $op $cc $cl] complaints hand
        puts [format "info slew rate at %s: %.3f V/us, by hand %.3f V/us, I5 / Cc %.3f V/us, (I7 - I5) / CL %.3f V/us with I5 %.3f uA, I7 %.3f uA, Cc %.1f fF, CL %.2f pF" \
                  $corner [figures::value $tran slew_vus] $hand \
                  [expr {[figures::value $op i_tail_ua] / $cc / 1e12}] \
                  [expr {([figures::value $op i_second_ua] - [figures::value $op i_tail_ua]) / $cl / 1e12}] \
                  [figures::value $op i_tail_ua] [figures::value $op i_second_ua] [expr {$cc * 1e15}] [expr {$cl * 1e12}]]
        set complaints
    } result]} {
        harness::report $case 0 $result
    } else {
        harness::report $case [expr {![llength $result]}] [join $result "; "]
    }
}

if {[dict exists $figures psrr] && [dict exists $figures psrr_open]} {
    set psrr [dict get $figures psrr]
    set open [dict get $figures psrr_open]
    puts [format "info supply rejection at tt_27: %.2f dB (follower), %.2f dB from the open-loop gains (%.2f dB, %.2f dB)" \
              [figures::value $psrr psrr_10k_db] [expr {[figures::value $open adm_10k_db] - [figures::value $open avdd_10k_db]}] \
              [figures::value $open adm_10k_db] [figures::value $open avdd_10k_db]]
    harness::expect "psrr_tran: supply rejection against the open-loop gains at tt_27" {
        compare_psrr $psrr $open
    } {}
} else {
    harness::report "psrr_tran: supply rejection against the open-loop gains at tt_27" 0 "a bench gave no figures"
}

harness::summary
