source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests simulation.tcl]
source [file join $root benches resistor_noise.tcl]
source [file join $root benches noise_split.tcl]
set cases [file join $root tests cases noise]
set runs [pwd]

# BODIES AND THEIR NOISE RESISTORS
# One segment between p and q, and a dummy with both heads on 0
set good {
  4032 : r.xa.xr1.x0.rend1 p xa.xr1.x0.t1 xa.xr1.x0:reshead r=   6.8e+01
  4034 : r.xa.xr1.x0.rend2 xa.xr1.x0.t2 q xa.xr1.x0:reshead r=   6.8e+01
  4040 : b.xa.xr1.x0.brbody xa.xr1.x0.t1 xa.xr1.x0.t2 i= v(xa.xr1.x0.t1,xa.xr1.x0.t2) / ( 1.5e3 )
  4032 : r.xa.xd1.x0.rend1 0 xa.xd1.x0.t1 xa.xd1.x0:reshead r=   6.8e+01
  4034 : r.xa.xd1.x0.rend2 xa.xd1.x0.t2 0 xa.xd1.x0:reshead r=   6.8e+01
  4040 : b.xa.xd1.x0.brbody xa.xd1.x0.t1 xa.xd1.x0.t2 i= v(xa.xd1.x0.t1,xa.xd1.x0.t2) / ( 1.5e3 )
  8238 : rnoise_xa_xr1_x0 xa.xr1.x0.t1 xa.xr1.x0.t2 1e9
  8239 : rcancel_xa_xr1_x0 xa.xr1.x0.t1 xa.xr1.x0.t2 -1e9 noisy=0
  8240 : itest_xa_xr1_x0 xa.xr1.x0.t1 xa.xr1.x0.t2 0
}
harness::expect "resistor noise: the segment gets its pair, the dummy none" {
    resistor_noise::pairs $good
} {xa_xr1_x0 {t1 xa.xr1.x0.t1 t2 xa.xr1.x0.t2 r0 p r1 q path xa.xr1.x0}}
harness::expect "resistor noise: the measure script sets, reads and clears the test source" {
    lrange [split [resistor_noise::measure_script [resistor_noise::pairs $good]] \n] 2 end
} [list "alter @itest_xa_xr1_x0\[dc\] = 1e-7" op \
       "let resistor_noise_xa_xr1_x0 = (v(xa.xr1.x0.t1) - v(xa.xr1.x0.t2)) / (@r.xa.xr1.x0.rend1\[i\] - 1e-7)" \
       "print resistor_noise_xa_xr1_x0 > resistor_noise_values.txt" \
       "alter @itest_xa_xr1_x0\[dc\] = 0" .endc]
harness::expect "resistor noise: the set script gives the pair plus and minus R" {
    lrange [split [resistor_noise::set_script {xa_xr1_x0 1234.5}] \n] 2 3
} {{alter rnoise_xa_xr1_x0 = 1234.5} {alter rcancel_xa_xr1_x0 = -1234.5}}

foreach {label edit pattern} {
    "a segment without its pair"   {regsub -all -line {^.*_xa_xr1_x0 .*$} $good ""}                       "*b.xa.xr1.x0.brbody has no noise resistor*"
    "a pair on the dummy"          {string map {xa.xr1.x0.t1 xa.xd1.x0.t1 xa.xr1.x0.t2 xa.xd1.x0.t2} [regsub -all -line {^.*(rend|brbody).*xr1.*$} $good ""]} "*no res_xhigh_po body carries signal*"
    "a noisy cancelling resistor"  {string map {noisy=0 noisy=1} $good}                                     "*rcancel_xa_xr1_x0 is not noiseless*"
    "no test source"               {regsub -line {^.*itest_.*$} $good ""}                                  "*has no itest_xa_xr1_x0*"
    "a test source on other nodes" {regsub {itest_xa_xr1_x0 xa.xr1.x0.t1} $good {itest_xa_xr1_x0 p}}       "*itest_xa_xr1_x0 is not on the nodes*"
    "a body without its head"      {regsub -line {^.*xr1.x0.rend2.*$} $good ""}                            "*has no head r.xa.xr1.x0.rend2*"
    "no body at all"               {regsub -all -line {^.*brbody.*$} $good ""}                             "*holds no res_xhigh_po body*"
    "a garbled value"              {string map {-1e9 -1e9x9} $good}                                       "*rcancel_xa_xr1_x0 has no readable value*"
} {
    harness::expect_error "resistor noise: $label fails" [list resistor_noise::pairs [eval $edit]] $pattern
}

# The dummy's heads on two pieces of one net, as an extraction with "rc"
# gives them: only the dummies that the netlist names may go without a pair.
set pieces [string map {"rend1 0 " "rend1 xa.vss__1 " "t2 0 " "t2 xa.vss__2 "} $good]
harness::expect_error "resistor noise: a dummy on two pieces fails when it is not named" {
    resistor_noise::pairs $pieces
} "*b.xa.xd1.x0.brbody has no noise resistor*"
harness::expect "resistor noise: a named dummy on two pieces needs no pair" {
    resistor_noise::pairs $pieces xa.xd1.x0
} [resistor_noise::pairs $good]
harness::expect_error "resistor noise: a named dummy that is no body fails" {
    resistor_noise::pairs $good {xa.xd1.x0 xa.xd2.x0}
} "the dummy xa.xd2.x0 is no body*"
harness::expect_error "resistor noise: a segment named as a dummy fails" {
    resistor_noise::pairs $good xa.xr1.x0
} "*no res_xhigh_po body carries signal*"

# RESISTANCES READ BACK
harness::expect "resistor noise: a resistance just above 0 ohm is taken" {
    resistor_noise::values "resistor_noise_a = 1e-6\n" a
} {a 1e-6}
harness::expect "resistor noise: a resistance just under 1e12 ohm is taken" {
    resistor_noise::values "resistor_noise_a = 9.99e11\n" a
} {a 9.99e11}
foreach {label text names pattern} {
    "zero ohm"          "resistor_noise_a = 0\n"                    a   "*gave 0 ohm"
    "a negative value"  "resistor_noise_a = -1.5e3\n"               a   "*gave -1.5e3 ohm"
    "1e12 ohm"          "resistor_noise_a = 1e12\n"                 a   "*gave 1e12 ohm"
    "a garbled line"    "resistor_noise_a = nan\n"                  a   "unreadable line*"
    "a missing body"    "resistor_noise_a = 1e3\n"                  {a b} "no resistance for b"
    "an extra body"     "resistor_noise_a = 1e3\nresistor_noise_b = 1e3\n" a "values for 2 bodies, expected 1"
} {
    harness::expect_error "resistor noise: $label fails" [list resistor_noise::values $text $names] $pattern
}

# A failed step leaves no script, so the deck's source fails.
proc step {mode input output} {
    global root
    write_text $output stale
    set status [catch {exec tclsh [file join $root benches resistor_noise.tcl] $mode $input $output} message]
    list $status [file exists $output]
}
write_text [file join $runs garbled_values.txt] "resistor_noise_a = x\n"
write_text [file join $runs resistor_noise_names.txt] "a\n"
harness::expect "resistor noise: a missing listing fails and leaves no script" {
    step measure [file join $runs no_listing.txt] [file join $runs measure.ctl]
} {1 0}
harness::expect "resistor noise: garbled values fail and leave no script" {
    step set [file join $runs garbled_values.txt] [file join $runs set.ctl]
} {1 0}

# The dummies come from resistor_noise_dummies.txt in the run's folder
write_text [file join $runs pieces_listing.txt] $pieces
harness::expect "resistor noise: a dummy on two pieces fails the step without the dummies file" {
    step measure [file join $runs pieces_listing.txt] [file join $runs pieces.ctl]
} {1 0}
write_text [file join $runs resistor_noise_dummies.txt] "xa.xd1.x0\n"
harness::expect "resistor noise: the dummies file lets the step pass" {
    step measure [file join $runs pieces_listing.txt] [file join $runs pieces.ctl]
} {0 1}
file delete [file join $runs resistor_noise_dummies.txt]

# NOISE SPLIT
# frequency, inoise, onoise, then device totals and one generator part: at
# 1 kHz the output's 5 V/rtHz is the pair's 3 and the load's 4, referred
# to the input by 0.5.
proc raw {values {names ""}} {
    if {$names eq ""} {
        set names {frequency inoise_spectrum onoise_spectrum onoise.m.xdut.xpair.xa1.m onoise.m.xdut.xpair.xa1.m.1overf
            onoise.m.xdut.xload.xd1.m onoise_rnoise_xrz_x0 onoise_rnoise_xrz_x0_thermal onoise_r.xdut.xbias.x0.rend1}
    }
    set lines [list "Title: case" "Plotname: Noise Spectral Density Curves" "Flags: real" \
                   "No. Variables: [llength $names]" "No. Points: [llength $values]" Variables:]
    set index 0
    foreach name $names {
        lappend lines "\t$index\t$name\tvoltage-density"
        incr index
    }
    lappend lines Values:
    set point 0
    foreach row $values {
        lappend lines " $point\t[lindex $row 0]"
        foreach value [lrange $row 1 end] {
            lappend lines "\t$value"
        }
        lappend lines ""
        incr point
    }
    join $lines \n
}
set rows {
    {1e3 2.5 5.0 3.0 2.9 4.0 0.0 0.0 0.0}
    {1e5 1.0 2.0 1.2 1.1 1.6 0.0 0.0 0.0}
}
set groups {pair xdut.xpair. load xdut.xload. bodies rnoise_}
harness::expect "noise split: groups at 1 kHz, referred to the input" {
    dict get [noise_split::parts [raw $rows] {1k 1e3} $groups] 1k
} {total 2.5 rest 0.0 pair 1.5 load 2.0 bodies 0.0}
harness::expect "noise split: generator parts are not counted twice" {
    noise_split::totals {frequency onoise.m.a.m onoise.m.a.m.1overf onoise.m.a.m.id onoise_r.b onoise_r.b_thermal onoise_spectrum}
} {onoise.m.a.m onoise_r.b}
harness::expect "noise split: the first group that matches owns a device, pair first" {
    dict get [noise_split::parts [raw $rows] {100k 1e5} {pair xdut.xpair. all xdut.}] 100k
} {total 1.0 rest 0.0 pair 0.6 all 0.8}
harness::expect "noise split: the first group that matches owns a device, all first" {
    dict get [noise_split::parts [raw $rows] {100k 1e5} {all xdut. pair xdut.xpair.}] 100k
} {total 1.0 rest 0.0 all 1.0 pair 0.0}
harness::expect "noise split: a group of two prefixes sums both devices" {
    dict get [noise_split::parts [raw $rows] {1k 1e3} {pair xdut.xpair.xa1. pair xdut.xload.xd1.}] 1k
} {total 2.5 rest 0.0 pair 2.5}
harness::expect_error "noise split: a prefix that begins no device's path fails" {
    noise_split::parts [raw $rows] {1k 1e3} {pair xdut.xpair. load xdut.x7.}
} "the prefix xdut.x7. of the group load begins no device's path"
harness::expect "noise split: the script prints nV/rtHz" {
    lrange [split [noise_split::script [noise_split::parts [raw $rows] {1k 1e3} {pair xdut.xpair.}] {pair xdut.xpair.}] \n] 2 end
} {{let vn_1k = 2.5e+09} {let vn_pair_1k = 1.5e+09} {let vn_rest_1k = 2e+09} {print vn_1k vn_pair_1k vn_rest_1k} .endc}

# The device totals must add up to the output within 0.1 % in power
set inside [list [list 1e3 2.5 [expr {5.0 / sqrt(1.00099)}] 3.0 2.9 4.0 0.0 0.0 0.0]]
set outside [list [list 1e3 2.5 [expr {5.0 / sqrt(1.00101)}] 3.0 2.9 4.0 0.0 0.0 0.0]]
harness::expect "noise split: totals 0.099 % over the output in power are taken" {
    dict size [noise_split::parts [raw $inside] {1k 1e3} $groups]
} 1
harness::expect_error "noise split: totals 0.101 % over the output in power fail" {
    noise_split::parts [raw $outside] {1k 1e3} $groups
} "the device totals at 1000 Hz add up to*"
set short [list [list 1e3 2.5 [expr {5.0 * sqrt(1.00101)}] 3.0 2.9 4.0 0.0 0.0 0.0]]
harness::expect_error "noise split: totals 0.101 % under the output in power fail" {
    noise_split::parts [raw $short] {1k 1e3} $groups
} "the device totals at 1000 Hz add up to*"
foreach {label text at pattern} [list \
    "a frequency the run lacks" [raw $rows] {10k 1e4} "the run has no point at 1e4 Hz" \
    "a garbled value" [string map {"\t4.0\n" "\tx4\n"} [raw $rows]] {1k 1e3} "unreadable value of onoise.m.xdut.xload.xd1.m at point 0*" \
    "a file cut short" [join [lrange [split [raw $rows] \n] 0 end-8] \n] {1k 1e3} "unreadable value*" \
    "no input density" [raw $rows {frequency inputs onoise_spectrum a b c d e f}] {1k 1e3} "the raw file holds no inoise_spectrum" \
    "no noise at all" [raw {{1e3 0 0 0 0 0 0 0 0}}] {1k 1e3} "no noise at 1e3 Hz*" \
    "an empty file" "" {1k 1e3} "the raw file gives no variables or points" \
] {
    harness::expect_error "noise split: $label fails" [list noise_split::parts $text $at $groups] $pattern
}
foreach {label words pattern} {
    "an unknown option"  {-near 1k 1e3}               "unknown option {-near}"
    "a word missing"     {-at 1k}                     "options come as*"
    "a frequency of 0"   {-at 1k 0}                   "-at takes a label and a frequency*"
    "a group named rest" {-at 1k 1e3 -group rest x}   "-group takes a name and a prefix*"
    "no frequency"       {-group pair xdut.xpair.}    "no frequency given (-at)"
} {
    harness::expect_error "noise split: $label fails" [list noise_split::arguments $words] $pattern
}

# Groups from a file take their place among the options
write_text [file join $runs groups.txt] "pair xdut.x0.\npair xdut.x7.\n\nload xdut.x2.\n"
harness::expect "noise split: groups of a file, then the options after it" {
    noise_split::arguments [list -at 1k 1e3 -groups [file join $runs groups.txt] -group bodies rnoise_]
} {{1k 1e3} {pair xdut.x0. pair xdut.x7. load xdut.x2. bodies rnoise_}}
write_text [file join $runs groups_garbled.txt] "pair xdut.x0.\npair\n"
write_text [file join $runs groups_empty.txt] "\n"
foreach {label words pattern} [list \
    "a missing groups file"  [list -at 1k 1e3 -groups [file join $runs no_groups.txt]]      "no groups file *" \
    "a garbled groups file"  [list -at 1k 1e3 -groups [file join $runs groups_garbled.txt]] "unreadable line in *: {pair}" \
    "an empty groups file"   [list -at 1k 1e3 -groups [file join $runs groups_empty.txt]]   "the groups file * names no group" \
    "-groups without a file" {-at 1k 1e3 -groups}                                          "options come as*" \
] {
    harness::expect_error "noise split: $label fails" [list noise_split::arguments $words] $pattern
}

# ONE BODY AGAINST 4kTR
# A 1.41 x 4.15 um segment from a to ground, its body with the bench's noise
# resistor: the density at a must be sqrt(4kTR) of its DC resistance at
# 27 C within 1 %, and without the body's part only the heads' remain.
if {[catch {simulate body_noise [case body_noise.sp]} output]} {
    harness::report "noise: one body against 4kTR at 27 C" 0 $output
} else {
    set figures [figures::from_output $output]
    set resistance [figures::value $figures r_ohm]
    set hand [expr {sqrt(4 * 1.380649e-23 * 300.15 * $resistance) * 1e9}]
    puts [format "info one segment of %.1f ohm at 27 C: %.4f nV/rtHz by ngspice, %.4f nV/rtHz by hand, %.4f nV/rtHz without the body's resistor" \
              $resistance [figures::value $figures vn_nv] $hand [figures::value $figures vn_heads_nv]]
    harness::expect_true "noise: one body against 4kTR at 27 C" {
        expr {abs([figures::value $figures vn_nv] / $hand - 1) < 0.01}
    } "[figures::value $figures vn_nv] nV/rtHz against $hand"
    harness::expect_true "noise: the heads alone give under a fifth of it" {
        expr {[figures::value $figures vn_heads_nv] < 0.2 * $hand}
    }
}

# THE BENCH AGAINST THE SIZING
# The total at 100 kHz and the pair's and load's parts at 1 kHz and 100 kHz,
# each within 20 % of the sizing's hand value
proc compare_noise {bench predicted} {
    set problems {}
    foreach {figure key} {vn_100k noise_100k_total vn_pair_100k noise_100k_pair vn_load_100k noise_100k_load
                          vn_1k noise_1k_total vn_pair_1k noise_1k_pair vn_load_1k noise_1k_load} {
        set simulated [figures::value $bench $figure]
        if {![dict exists $predicted $key]} {
            error "the sizing gives no $key"
        }
        set hand [expr {[dict get $predicted $key] * 1e9}]
        if {!($hand > 0)} {
            error "the sizing's $key is $hand"
        }
        if {abs($simulated / $hand - 1) > 0.2} {
            lappend problems [format "%s %.2f nV/rtHz against %.2f" $figure $simulated $hand]
        }
    }
    return $problems
}

proc read_predictions {path corner} {
    set predicted {}
    foreach line [lrange [split [string trim [figures::read_text $path]] \n] 1 end] {
        if {![regexp {^([a-z0-9_]+),([a-z0-9_]+),(\S+)$} $line -> name key value] || ![figures::is_number $value]} {
            error "unreadable line in $path: {$line}"
        }
        if {$name eq $corner} {
            dict set predicted $key $value
        }
    }
    if {![dict size $predicted]} {
        error "$path holds no corner $corner"
    }
    return $predicted
}

set hand {noise_100k_total 25e-9 noise_100k_pair 15e-9 noise_100k_load 20e-9 noise_1k_total 125e-9 noise_1k_pair 80e-9 noise_1k_load 95e-9}
set bench {vn_100k 25 vn_pair_100k 15 vn_load_100k 20 vn_1k 125 vn_pair_1k 80 vn_load_1k 95}
foreach {label figure value expected} {
    "equal figures"               vn_100k 25     0
    "total 19.9 % over"           vn_100k 29.975 0
    "total 20.1 % over"           vn_100k 30.025 1
    "total 20.1 % under"          vn_100k 19.975 1
    "pair at 1 kHz 20.1 % over"   vn_pair_1k 96.08 1
    "load at 100 kHz 19.9 % under" vn_load_100k 16.02 0
} {
    harness::expect "noise: comparison, $label" {
        llength [compare_noise [dict replace $bench $figure $value] $hand]
    } $expected
}
harness::expect_error "noise: comparison without the load's part fails" {
    compare_noise [dict remove $bench vn_load_1k] $hand
} "no figure vn_load_1k"
harness::expect_error "noise: comparison with a garbled figure fails" {
    compare_noise [dict replace $bench vn_1k nan] $hand
} "figure vn_1k is not a number: nan"
harness::expect_error "noise: comparison with a prediction missing fails" {
    compare_noise $bench [dict remove $hand noise_1k_pair]
} "the sizing gives no noise_1k_pair"
write_text [file join $runs predictions_garbled.csv] "corner,figure,value\ntt_27,noise_1k_pair,x\n"
harness::expect_error "noise: a garbled prediction file fails" {
    read_predictions [file join $runs predictions_garbled.csv] tt_27
} "unreadable line*"

# At tt_27 and at sf_125, the corner of the largest noise at 100 kHz
cd $root
set status [catch {
    exec signoff sim signoff/miller_ota.toml noise --corner tt_27,sf_125 --schematic --out [file join $runs sim] 2>@1
} output]
puts [join [lmap line [split $output \n] {string cat "info " $line}] \n]
foreach corner {tt_27 sf_125} {
    if {[catch {
        set bench [figures::from_summary $output noise $corner]
        set predicted [read_predictions [file join $root build sizing predictions.csv] $corner]
        puts [format "info noise at %s (nV/rtHz): 100 kHz %.2f against %.2f by hand, pair %.2f against %.2f, load %.2f against %.2f" \
                  $corner [figures::value $bench vn_100k] [expr {[dict get $predicted noise_100k_total] * 1e9}] \
                  [figures::value $bench vn_pair_100k] [expr {[dict get $predicted noise_100k_pair] * 1e9}] \
                  [figures::value $bench vn_load_100k] [expr {[dict get $predicted noise_100k_load] * 1e9}]]
        compare_noise $bench $predicted
    } problems]} {
        harness::report "noise: the bench against the sizing at $corner" 0 $problems
    } else {
        harness::expect "noise: the bench against the sizing at $corner" {set problems} {}
    }
}

harness::summary
