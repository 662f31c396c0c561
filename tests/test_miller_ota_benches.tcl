source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches figures.tcl]
set runs [pwd]

# COMPARISON
# The loop-gain probe against the open-loop response with the same load:
# phase margin within 2 deg, unity-gain frequency within 5 % of GBW.
proc compare_loop {loop open} {
    set pm [figures::value $loop pm_deg]
    set ugf [figures::value $loop ugf_mhz]
    set pm_open [figures::value $open pm_open_deg]
    set gbw [figures::value $open gbw_mhz]
    if {$gbw <= 0} {
        error "GBW $gbw MHz is no frequency"
    }
    set problems {}
    if {abs(double($pm) - $pm_open) > 2.0} {
        lappend problems [format "phase margin %.2f deg against %.2f deg" $pm $pm_open]
    }
    if {abs($ugf - $gbw) / double($gbw) > 0.05} {
        lappend problems [format "unity-gain frequency %.3f MHz against %.3f MHz" $ugf $gbw]
    }
    return $problems
}

foreach {label loop open expected} {
    "equal figures"            {pm_deg 70 ugf_mhz 20}      {pm_open_deg 70 gbw_mhz 20}      0
    "margin 1.99 deg below"    {pm_deg 68.01 ugf_mhz 20}   {pm_open_deg 70 gbw_mhz 20}      0
    "margin 2.01 deg below"    {pm_deg 67.99 ugf_mhz 20}   {pm_open_deg 70 gbw_mhz 20}      1
    "margin 2.01 deg above"    {pm_deg 72.01 ugf_mhz 20}   {pm_open_deg 70 gbw_mhz 20}      1
    "frequency 4.9 % below"    {pm_deg 70 ugf_mhz 19.02}   {pm_open_deg 70 gbw_mhz 20}      0
    "frequency 5.1 % below"    {pm_deg 70 ugf_mhz 18.98}   {pm_open_deg 70 gbw_mhz 20}      1
    "frequency 5.1 % above"    {pm_deg 70 ugf_mhz 21.02}   {pm_open_deg 70 gbw_mhz 20}      1
    "both off"                 {pm_deg 60 ugf_mhz 10}      {pm_open_deg 70 gbw_mhz 20}      2
} {
    harness::expect "benches: comparison, $label" {
        llength [compare_loop $loop $open]
    } $expected
}
harness::expect_error "benches: comparison without the probe's margin refused" {
    compare_loop {ugf_mhz 20} {pm_open_deg 70 gbw_mhz 20}
} "no figure pm_deg"
harness::expect_error "benches: comparison with a garbled GBW refused" {
    compare_loop {pm_deg 70 ugf_mhz 20} {pm_open_deg 70 gbw_mhz nan}
} "figure gbw_mhz is not a number: nan"
harness::expect_error "benches: summary without a bench's line refused" {
    figures::from_summary "op tt_27: idd_ua=60.9" ac tt_27
} "ac at tt_27 printed no figures"
harness::expect_error "benches: garbled summary refused" {
    figures::from_summary "ac tt_27: gain_db 72.9" ac tt_27
} "ac at tt_27 printed {gain_db 72.9}, not name=number pairs"

# BENCHES AT TT 27 C
cd $root
set out [file join $runs sim]
set status [catch {
    exec signoff sim signoff/miller_ota.toml op ac loopgain --corner tt_27 --schematic --out $out 2>@1
} output]
puts [join [lmap line [split $output \n] {string cat "info " $line}] \n]
set figures {}
foreach {bench names} {
    op {idd_ua vos_mv i_core_ua i_tail_ua i_second_ua}
    ac {gain_db gbw_mhz pm_open_deg}
    loopgain {pm_deg ugf_mhz}
} {
    if {[catch {figures::from_summary $output $bench tt_27} found]} {
        harness::report "benches: $bench prints its figures at tt_27" 0 $found
        continue
    }
    dict set figures $bench $found
    harness::expect "benches: $bench prints its figures at tt_27" {
        lmap name $names {expr {[string is double -strict [figures::value $found $name]] ? "" : $name}}
    } [lrepeat [llength $names] ""]
}

if {[dict exists $figures ac] && [dict exists $figures loopgain]} {
    set loop [dict get $figures loopgain]
    set open [dict get $figures ac]
    puts [format "info comparison at tt_27: phase margin %.2f deg (probe) against %.2f deg (open loop), unity-gain frequency %.3f MHz against %.3f MHz" \
              [figures::value $loop pm_deg] [figures::value $open pm_open_deg] [figures::value $loop ugf_mhz] [figures::value $open gbw_mhz]]
    harness::expect "benches: loop-gain probe against the open-loop response at tt_27" {
        compare_loop $loop $open
    } {}
} else {
    harness::report "benches: loop-gain probe against the open-loop response at tt_27" 0 "a bench gave no figures"
}

# Hand check of the branch currents that no row holds: the core's two
# branches, M5 and M7 make up the supply current, and the start-up draws
# under 0.1 uA.
if {[dict exists $figures op]} {
    set op [dict get $figures op]
    harness::expect_near "benches: branch copies add up to the supply current at tt_27" {
        expr {2 * [figures::value $op i_core_ua] + [figures::value $op i_tail_ua] + [figures::value $op i_second_ua]}
    } [figures::value $op idd_ua] [expr {0.01 * [figures::value $op idd_ua]}]
}

# A measure that finds nothing voids the run
set status [catch {
    exec signoff sim tests/cases/ota_void.toml ac_void --corner tt_27 --schematic --out [file join $runs void] 2>@1
} output]
harness::expect "benches: a failed measure voids the run" {
    list $status [regexp {ac_void tt_27: the measure gbw, phase_at_gbw found nothing} $output] \
        [regexp {gain_db=} $output]
} {1 1 0}

harness::summary
