source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches figures.tcl]
source [file join $root colmatch mismatch.tcl]
set cases [file join $root tests cases]
set runs [pwd]

# SAMPLES
# Values of one figure in the run folders of a sampled bench, sample 1 to N
proc sample_values {spec bench corner figure} {
    set numbers {}
    foreach folder [glob -nocomplain -type d -directory [file join $spec $bench] ${corner}_sample_*] {
        if {![regexp "^${corner}_sample_(\\d+)\$" [file tail $folder] -> number]} {
            error "sample folder [file tail $folder] is not named ${corner}_sample_N"
        }
        lappend numbers $number
    }
    set numbers [lsort -integer $numbers]
    if {[llength $numbers] < 2} {
        error "$bench at $corner has [llength $numbers] samples in $spec, a sigma needs 2 or more"
    }
    set values {}
    set expected 1
    foreach number $numbers {
        if {$number != $expected} {
            error "$bench at $corner has no sample $expected in $spec"
        }
        set log [file join $spec $bench ${corner}_sample_$number run.log]
        if {[catch {figures::value [figures::from_output $log] $figure} value]} {
            error "$bench at $corner sample $number: $value"
        }
        lappend values $value
        incr expected
    }
    return $values
}

# Mean and sigma (n - 1), as signoff takes the sigma of a row
proc statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count values, a sigma needs 2 or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    dict create count $count mean $mean sigma [expr {sqrt($sum / ($count - 1))}]
}

# The row's value in values.csv of a signoff sim run
proc row_value {spec row where} {
    set text [figures::read_text [file join $spec values.csv]]
    foreach line [split $text \n] {
        if {[regexp "^$row,\"?$where\"?,(\[^,\]+)," $line -> value]} {
            if {![figures::is_number $value]} {
                error "row $row at $where is $value in values.csv"
            }
            return $value
        }
    }
    error "no row $row at $where in values.csv"
}

# The cell of an instance in the OTA's netlist
proc instance_cell {netlist instance} {
    foreach line [split [figures::read_text $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $instance]} {
            return [lindex $words end]
        }
    }
    error "no instance $instance in $netlist"
}

# A folder of the two model files, each the kit's own or changed by a map
proc kit_copy {folder global_map fet_map {leave_out ""}} {
    global env
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
    file delete -force $folder
    file mkdir $folder
    foreach {name map} [list models_global.spice $global_map models_fet.spice $fet_map] {
        if {$name eq $leave_out} {
            continue
        }
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle [string map $map [figures::read_text [file join $kit $name]]]
        close $handle
    }
    return $folder
}

proc with_kit {folder script} {
    set colmatch::mismatch::kit $folder
    set colmatch::mismatch::texts {}
    set code [catch {uplevel 1 $script} result]
    set colmatch::mismatch::kit ""
    set colmatch::mismatch::texts {}
    return -code $code $result
}

# KIT COEFFICIENTS
harness::expect_near "offset: A_VT of pfet_01v8" {
    colmatch::mismatch::vth_coefficient pfet_01v8
} 5.856e-3 1e-12
harness::expect_near "offset: A_VT of nfet_01v8_lvt" {
    colmatch::mismatch::vth_coefficient nfet_01v8_lvt
} 5.456e-3 1e-12
harness::expect_error "offset: unknown device refused" {
    colmatch::mismatch::vth_coefficient pfet_01v9
} "no parameter sw_mm_vth0_sky130_fd_pr__pfet_01v9 in *"
harness::expect_error "offset: scaled VT term refused" {
    colmatch::mismatch::vth_coefficient nfet_01v8
} "the mismatch of sky130_fd_pr__nfet_01v8 in * is not one VT term on delvto*"

set kits [file join $runs kits]
set pfet_coefficient "sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03"
set pfet_tox "* + deltox = 0.3*(sw_tox_lv_corner - sw_tox_lv_nom) + sw_tox_lv_mc + sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)\n+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8+"
set pfet_term "+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)\}"
harness::expect_near "offset: A_VT from an unchanged copy of the kit" {
    with_kit [kit_copy [file join $kits same] {} {}] {colmatch::mismatch::vth_coefficient pfet_01v8}
} 5.856e-3 1e-12
harness::expect_error "offset: garbled coefficient refused" {
    with_kit [kit_copy [file join $kits garbled] [list $pfet_coefficient [string map {e-03 e-O3} $pfet_coefficient]] {}] {
        colmatch::mismatch::vth_coefficient pfet_01v8
    }
} "parameter sw_mm_vth0_sky130_fd_pr__pfet_01v8 in * is 5.856e-O3, not a positive number"
harness::expect_error "offset: missing models_global.spice refused" {
    with_kit [kit_copy [file join $kits no_global] {} {} models_global.spice] {
        colmatch::mismatch::vth_coefficient pfet_01v8
    }
} "no model file */models_global.spice"
harness::expect_error "offset: current-factor term in the kit refused" {
    with_kit [kit_copy [file join $kits tox] {} [list $pfet_tox [string range $pfet_tox 2 end]]] {
        colmatch::mismatch::vth_coefficient pfet_01v8
    }
} "the mismatch of sky130_fd_pr__pfet_01v8 in * is not one VT term on delvto: + deltox*"
harness::expect_error "offset: kit without the VT term refused" {
    with_kit [kit_copy [file join $kits no_term] {} [list $pfet_term "\}"]] {
        colmatch::mismatch::vth_coefficient pfet_01v8
    }
} "the mismatch of sky130_fd_pr__pfet_01v8 in * is not one VT term on delvto: "

# MATCHED SIDES
set pair_cell cm_pair_pfet_w4p635_l1_f6x2_d1
set pair_netlist [file join $root build spice $pair_cell.spice]
harness::expect "offset: pair side on inp" {
    colmatch::mismatch::side $pair_netlist $pair_cell db gb
} {device pfet_01v8 fingers 12 width 4.635 length 1.0}
harness::expect "offset: load diode side" {
    colmatch::mismatch::side [file join $root build spice cm_mirror_nfetlvt_w1p38_l2_r2x2_d1.spice] \
        cm_mirror_nfetlvt_w1p38_l2_r2x2_d1 ref ref
} {device nfet_01v8_lvt fingers 8 width 1.38 length 2.0}
harness::expect_error "offset: side with unequal fingers refused" {
    colmatch::mismatch::side [file join $cases offset_pair_unequal.spice] $pair_cell db gb
} "the fingers of $pair_cell on db differ: *"
harness::expect_error "offset: finger with m= refused" {
    colmatch::mismatch::side [file join $cases offset_pair_multiplied.spice] $pair_cell db gb
} "finger XB5 of $pair_cell is not one plain device: *"
harness::expect_error "offset: side without fingers refused" {
    colmatch::mismatch::side $pair_netlist $pair_cell db ga
} "$pair_cell has no finger from drain db and gate ga"
harness::expect_error "offset: missing cell refused" {
    colmatch::mismatch::side $pair_netlist cm_pair_pfet_w5_l1_f6x2_d1 db gb
} "no cm_pair_pfet_w5_l1_f6x2_d1 subcircuit in *"
harness::expect_error "offset: missing netlist refused" {
    colmatch::mismatch::side [file join $cases offset_pair_absent.spice] $pair_cell db gb
} "no netlist file *offset_pair_absent.spice"

# HAND VALUES
# Sides of 1 mV (pfet_01v8) and 2 mV (nfet_01v8_lvt) at the kit's A_VT, and
# gm3 / gm1 = 0.5: both pair and load give sqrt 2 mV, 2 mV in all.
set pfet_1mv {device pfet_01v8 fingers 1 width 34.292736 length 1.0}
set nfet_2mv {device nfet_01v8_lvt fingers 2 width 1.860496 length 2.0}
set pfet_2mv {device pfet_01v8 fingers 1 width 8.573184 length 1.0}
harness::expect_near "offset: hand value" {
    dict get [colmatch::mismatch::offset_sigma [list $pfet_1mv $pfet_1mv] [list $nfet_2mv $nfet_2mv] 2 1] sigma_mv
} 2.0 1e-9
foreach {label pair} [list "1 and 2 mV" [list $pfet_1mv $pfet_2mv] "2 and 1 mV" [list $pfet_2mv $pfet_1mv]] {
    harness::expect_near "offset: pair sides of $label" {
        dict get [colmatch::mismatch::offset_sigma $pair [list $nfet_2mv $nfet_2mv] 2 1] pair_mv
    } [expr {sqrt(5.0)}] 1e-9
}
harness::expect_error "offset: garbled gm refused" {
    colmatch::mismatch::offset_sigma [list $pfet_1mv $pfet_1mv] [list $nfet_2mv $nfet_2mv] nan 1
} "gm1 nan is not a positive number"
harness::expect_error "offset: zero gm3 refused" {
    colmatch::mismatch::offset_sigma [list $pfet_1mv $pfet_1mv] [list $nfet_2mv $nfet_2mv] 2 0
} "gm3 0 is not a positive number"
harness::expect_error "offset: one-sided pair refused" {
    colmatch::mismatch::offset_sigma [list $pfet_1mv] [list $nfet_2mv $nfet_2mv] 2 1
} "the pair and the load need two sides each"

# COMPARISON LIMIT
foreach {label measured expected} {
    "29 % above"  1.29 1
    "31 % above"  1.31 0
    "29 % below"  0.71 1
    "31 % below"  0.69 0
} {
    harness::expect "offset: comparison $label" {
        expr {![catch {colmatch::mismatch::against $measured 1.0 0.3}]}
    } $expected
}
harness::expect_error "offset: garbled measurement refused" {
    colmatch::mismatch::against 1.6x 1.8 0.3
} "measured 1.6x is not a positive number"
harness::expect_error "offset: zero estimate refused" {
    colmatch::mismatch::against 1.6 0 0.3
} "estimate 0 is not a positive number"

# SAMPLE FOLDERS
# Written here in the layout of a signoff run, since .gitignore keeps run.log
# files out of the repository. A value of "" leaves the sample's figure out.
proc write_samples {folder numbers values} {
    foreach number $numbers value $values {
        set sample [file join $folder offset tt_27_sample_$number]
        file mkdir $sample
        set lines [list "Circuit: * run at tt, 1.8 v, 27 c" "resistor_tc_bodies = 1.0000000000e+01"]
        if {$value ne ""} {
            lappend lines "vos_mv = $value"
        }
        lappend lines "Note: Simulation executed from .control section "
        set channel [open [file join $sample run.log] w]
        puts $channel [join $lines \n]
        close $channel
    }
}
set samples [file join $runs offset_samples]
file delete -force $samples
write_samples [file join $samples ok] {1 2 3} {1.0000000000e+00 2.0000000000e+00 4.0000000000e+00}
write_samples [file join $samples gap] {1 3} {1.0000000000e+00 4.0000000000e+00}
write_samples [file join $samples garbled] {1 2} {1.0000000000e+00 nan}
write_samples [file join $samples none] {1 2} {1.0000000000e+00 ""}
write_samples [file join $samples single] {1} {1.0000000000e+00}
harness::expect "offset: samples read in order" {
    sample_values [file join $samples ok] offset tt_27 vos_mv
} {1.0 2.0 4.0}
harness::expect "offset: statistics of three samples" {
    dict map {key value} [statistics {1.0 2.0 4.0}] {format %.6f $value}
} {count 3.000000 mean 2.333333 sigma 1.527525}
harness::expect_error "offset: gap in the samples refused" {
    sample_values [file join $samples gap] offset tt_27 vos_mv
} "offset at tt_27 has no sample 2 in *"
harness::expect_error "offset: garbled sample refused" {
    sample_values [file join $samples garbled] offset tt_27 vos_mv
} "offset at tt_27 sample 2: figure vos_mv is not a number: nan"
harness::expect_error "offset: sample without its figure refused" {
    sample_values [file join $samples none] offset tt_27 vos_mv
} "offset at tt_27 sample 2: no figure vos_mv"
harness::expect_error "offset: single sample refused" {
    sample_values [file join $samples single] offset tt_27 vos_mv
} "offset at tt_27 has 1 samples in *, a sigma needs 2 or more"
harness::expect_error "offset: missing run refused" {
    sample_values [file join $samples absent] offset tt_27 vos_mv
} "offset at tt_27 has 0 samples in *, a sigma needs 2 or more"

# BENCH AT TT 27 C
# The locked row draws its 40 samples at its own corner, so the bench is run
# here at tt_27 with the row's count, beside the finger deck without mismatch.
cd $root
set out [file join $runs sim]
set status [catch {
    exec signoff sim tests/cases/ota_offset.toml offset offset_gm --corner tt_27 --schematic -j 2 --out $out 2>@1
} output]
puts [join [lmap line [split $output \n] {string cat "info " $line}] \n]
set spec [file join $out spec]

if {[catch {
    set values [sample_values $spec offset tt_27 vos_mv]
    set measured [statistics $values]
    set fingers [figures::from_output [file join $spec offset_gm tt_27 run.log]]
    set ota [file join $root build spice miller_ota.spice]
    set pair_cell [instance_cell $ota XPAIR]
    set load_cell [instance_cell $ota XLOAD]
    set pair_netlist [file join $root build spice $pair_cell.spice]
    set load_netlist [file join $root build spice $load_cell.spice]
    set pair [list [colmatch::mismatch::side $pair_netlist $pair_cell da ga] \
                  [colmatch::mismatch::side $pair_netlist $pair_cell db gb]]
    set load [list [colmatch::mismatch::side $load_netlist $load_cell ref ref] \
                  [colmatch::mismatch::side $load_netlist $load_cell out1 ref]]
    set gm1 [expr {[dict get [lindex $pair 1] fingers] * [figures::value $fingers gm1_finger_us]}]
    set gm3 [expr {[dict get [lindex $load 0] fingers] * [figures::value $fingers gm3_finger_us]}]
    set estimate [colmatch::mismatch::offset_sigma $pair $load $gm1 $gm3]
} problem]} {
    foreach name {"40 samples at tt_27" "signoff's sigma at tt_27" "Pelgrom estimate at tt_27"} {
        harness::report "offset: $name" 0 $problem
    }
} else {
    harness::expect "offset: 40 samples at tt_27" {dict get $measured count} 40
    harness::expect_near "offset: signoff's sigma at tt_27" {
        row_value $spec offset_sigma "tt_27, sigma of 40 samples"
    } [dict get $measured sigma] 1e-9
    puts [format "info offset at tt_27: mean %.3f mV, sigma %.3f mV over %d samples" \
              [dict get $measured mean] [dict get $measured sigma] [dict get $measured count]]
    puts [format "info Pelgrom at tt_27: sigma VT %.4f mV (pair side), %.4f mV (load side), gm1 %.2f uS, gm3 %.2f uS, gm3/gm1 %.4f" \
              [lindex [dict get $estimate pair_vt_mv] 0] [lindex [dict get $estimate load_vt_mv] 0] \
              $gm1 $gm3 [dict get $estimate gm_ratio]]
    puts [format "info Pelgrom at tt_27: pair %.3f mV, load %.3f mV, sigma %.3f mV, measured over estimate %.3f" \
              [dict get $estimate pair_mv] [dict get $estimate load_mv] [dict get $estimate sigma_mv] \
              [expr {[dict get $measured sigma] / [dict get $estimate sigma_mv]}]]
    harness::expect_true "offset: Pelgrom estimate at tt_27" {
        colmatch::mismatch::against [dict get $measured sigma] [dict get $estimate sigma_mv] 0.3
    }
}

harness::summary
