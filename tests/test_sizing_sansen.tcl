source [file join [file dirname [info script]] harness.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root colmatch sizing sansen.tcl]

# HELPERS

proc within {value note tolerance} {
    expr {[string is double -strict $value] && abs($value - $note) <= $tolerance}
}

# A figure of a worked case against the note's, in the note's unit. The
# values just past the tolerance on either side must be refused by within.
proc against_note {case figure value note tolerance unit} {
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    puts [format "info %s: %s code %.4g%s, note %s%s, tolerance %s%s" \
              $case $figure $value $unit $note $unit $tolerance $unit]
    harness::report "$case: $figure" [within $value $note $tolerance] \
        "code $value$unit, note $note +/- $tolerance$unit"
    foreach side {above below} sign {1 -1} {
        set past [expr {$note + $sign * 1.02 * $tolerance}]
        harness::report "$case: $figure just $side the tolerance refused" \
            [expr {![within $past $note $tolerance]}] "within accepted $past"
    }
}

# A figure the code cannot recompute, printed and not counted
proc note_only {case figure note reason} {
    puts "info $case: $figure note $note, not recomputed: $reason"
}

proc size {args} {
    colmatch::sizing::sansen::miller {*}$::colmatch::sizing::sansen::note_technology \
        -vgst6 0.2 -vgst1 0.2 -temperature 300 {*}$args
}

# Tolerances are a little wider than the half unit of the note's last digit,
# unless a case says otherwise.

# CC = 1 PF AT GBW = 100 MHZ AND CL = 2 PF
# Design for GBW and phase margin, design versus Cc: fnd = 3 GBW and
# Cc = 3 Cn1, so gamma = 3, beta = 3 and alpha = CL/Cc = 2.
set case "sansen Cc 1 pF, 100 MHz, 2 pF"
set result [size -gbw 100e6 -cl 2e-12 -alpha 2 -beta 3 -gamma 3]
against_note $case gm1 [expr {[dict get $result gm1] * 1e3}] 0.6 0.06 mS
# The note's 4.8 mS is gm6 = 4 (CL/Cc) gm1 = 8 gm1 taken from its rounded
# 0.6 mS, so it carries eight times the rounding of gm1: 8 x 0.06 mS.
against_note $case gm6 [expr {[dict get $result gm6] * 1e3}] 4.8 0.48 mS

# ALPHA, BETA, GAMMA = 2, 3, 2
# Maximum GBW versus channel length: GBW = fT6 / 16
set case "sansen alpha beta gamma 2 3 2"
set result [size -gbw 0.4e9 -cl 5e-12 -alpha 2 -beta 3 -gamma 2]
against_note $case fT6/GBW [expr {[dict get $result fT6] / 0.4e9}] 16 0.6 {}

# GBW = 0.4 GHZ AND CL = 5 PF
# Design for GBW and phase margin, design example for GBW = 0.4 GHz
set case "sansen 0.4 GHz, 5 pF"
set result [size -gbw 0.4e9 -cl 5e-12 -alpha 2 -beta 3 -gamma 2]
against_note $case fT6 [expr {[dict get $result fT6] / 1e9}] 6.4 0.06 GHz
against_note $case L6 [expr {[dict get $result L6] * 1e6}] 0.5 0.06 um
against_note $case W6 [expr {[dict get $result W6] * 1e6}] 417 0.6 um
against_note $case Cn1 [expr {[dict get $result Cn1] * 1e12}] 0.83 0.006 pF
against_note $case Cc [expr {[dict get $result Cc] * 1e12}] 2.5 0.06 pF
against_note $case IDS6 [expr {[dict get $result IDS6] * 1e3}] 2.3 0.06 mA
against_note $case IDS1 [expr {[dict get $result IDS1] * 1e3}] 0.63 0.006 mA
# The note's fT-L relation does not reach 6.4 GHz at its L6 = 0.5 um
puts [format "info %s: longest L6 for fT6 by the fT-L relation %.3f um, fT at L6 = 0.5 um %.2f GHz against fT6 6.4 GHz" \
          $case [expr {[dict get $result L6_fT] * 1e6}] [expr {[dict get $result fT6_at_L6] / 1e9}]]
harness::expect "$case: L6 held at the minimum length, fT6 not met" {
    list [expr {[dict get $result L6] == 0.5e-6}] [dict get $result fT6_met]
} {1 0}

# GBW = 1 MHZ AND CL = 5 PF
# Design for GBW and phase margin, design example for GBW = 1 MHz. The
# low-speed form runs M6 in weak inversion, which the square law leaves out.
set case "sansen 1 MHz, 5 pF"
set result [size -gbw 1e6 -cl 5e-12 -alpha 2 -beta 3 -gamma 2]
against_note $case fT6 [expr {[dict get $result fT6] / 1e6}] 16 0.6 MHz
against_note $case W6 [expr {[dict get $result W6] * 1e6}] 417 0.6 um
against_note $case Cn1 [expr {[dict get $result Cn1] * 1e12}] 0.83 0.006 pF
against_note $case Cc [expr {[dict get $result Cc] * 1e12}] 2.5 0.06 pF
against_note $case IDS1 [expr {[dict get $result IDS1] * 1e6}] 1.6 0.06 uA
note_only $case fTH6 "2 GHz" "fTH = 2 mu (kT/q) / (2 pi L^2) needs the mobility, which the note does not give"
note_only $case i 0.008 [format "needs fTH6; fT6 / fTH6 with the note's 2 GHz is %.4f" \
                             [expr {[dict get $result fT6] / 2e9}]]
note_only $case IDST6 "0.33 mA" "needs the slope factor n"
note_only $case IDS6 "2.7 uA" "i IDST6 in weak inversion"
note_only $case L6 "0.5 um" [format "the note takes the minimum length; the strong-inversion fT-L relation allows %.2f um" \
                                 [expr {[dict get $result L6_fT] * 1e6}]]

# INTEGRATED INPUT NOISE AT CC = 1 PF
# Other specifications, integrated noise: (4/3) kT / Cc. The note gives no
# temperature; its 74 uVrms is 300 K (290 K would give 73.0 uVrms).
set case "sansen noise Cc 1 pF, 1 MHz, 10 pF"
set result [size -gbw 1e6 -cl 10e-12 -alpha 10 -beta 3 -gamma 2]
against_note $case noise_rms [expr {[dict get $result noise_rms] * 1e6}] 74 0.6 uVrms
puts [format "info %s: input noise density code %.1f nV/rtHz, the note prints none" \
          $case [expr {[dict get $result noise_density] * 1e9}]]
set case "sansen noise Cc 1 pF, 100 MHz, 2 pF"
set result [size -gbw 100e6 -cl 2e-12 -alpha 2 -beta 3 -gamma 3]
against_note $case noise_rms [expr {[dict get $result noise_rms] * 1e6}] 74 0.6 uVrms

# FT AGAINST LENGTH
set vsat [dict get $colmatch::sizing::sansen::note_technology -vsat]
set field [dict get $colmatch::sizing::sansen::note_technology -critical_field]
foreach fT {16e6 6.4e9 100e9} {
    harness::expect_true "sansen fT-L: longest length gives back fT $fT" {
        set length [colmatch::sizing::sansen::longest_length $fT 0.2 $vsat $field]
        set back [colmatch::sizing::sansen::transit_frequency $length 0.2 $vsat $field]
        expr {abs($back / $fT - 1.0) < 1e-9}
    }
}
harness::expect_true "sansen fT-L: a longer device is slower" {
    expr {[colmatch::sizing::sansen::transit_frequency 0.5e-6 0.2 $vsat $field]
          > [colmatch::sizing::sansen::transit_frequency 0.6e-6 0.2 $vsat $field]}
}
# Optimum design for high speed Miller OTA: "if VGST = 0.2 V, vsat takes over
# for L < 65 nm (if 0.5 V for L < 0.15 um)"; the relation's two terms meet at
# Ecrit L = VGST
foreach vgst {0.2 0.5} note {"65 nm" "0.15 um"} {
    puts [format "info sansen fT-L: at VGST = %s V the terms meet at %.0f nm, note %s" \
              $vgst [expr {$vgst / $field * 1e9}] $note]
}

# L6 AGAINST THE MINIMUM LENGTH
harness::expect "sansen L6: the fT-L length when it is over the minimum" {
    set result [size -gbw 1e6 -cl 5e-12 -alpha 2 -beta 3 -gamma 2]
    list [expr {[dict get $result L6] == [dict get $result L6_fT]}] \
        [expr {[dict get $result L6] > 0.5e-6}] [dict get $result fT6_met]
} {1 1 1}
harness::expect "sansen L6: the minimum when the fT-L length is under it" {
    set result [size -gbw 0.4e9 -cl 5e-12 -alpha 2 -beta 3 -gamma 2]
    list [expr {[dict get $result L6] == 0.5e-6}] \
        [expr {[dict get $result L6_fT] < 0.5e-6}] [dict get $result fT6_met]
} {1 1 0}
harness::expect "sansen L6: a floor just under the fT-L length leaves it" {
    set length [dict get [size -gbw 0.4e9 -cl 5e-12 -alpha 2 -beta 3 -gamma 2] L6_fT]
    set result [size -gbw 0.4e9 -cl 5e-12 -alpha 2 -beta 3 -gamma 2 -lmin [expr {$length * 0.999}]]
    list [expr {[dict get $result L6] == $length}] [dict get $result fT6_met]
} {1 1}

# REFUSALS
set good {-gbw 0.4e9 -cl 5e-12 -alpha 2 -beta 3 -gamma 2}
harness::expect_error "sansen refuses a negative GBW" {
    size {*}$good -gbw -1e8
} "*-gbw must be a positive number in Hz, got {-1e8}"
harness::expect_error "sansen refuses a zero GBW" {
    size {*}$good -gbw 0
} "*-gbw must be a positive number in Hz, got {0}"
harness::expect_error "sansen refuses gamma of zero" {
    size {*}$good -gamma 0
} "*-gamma must be a positive number, got {0}"
harness::expect_error "sansen refuses a non-number" {
    size {*}$good -cl 5pF
} "*-cl must be a positive number in F, got {5pF}"
harness::expect_error "sansen refuses an empty value" {
    size {*}$good -beta {}
} "*-beta must be a positive number, got {}"
harness::expect_error "sansen refuses NaN" {
    size {*}$good -alpha NaN
} "*-alpha must be a positive number, got {NaN}"
harness::expect_error "sansen refuses an infinite value" {
    size {*}$good -kprime Inf
} "*-kprime must be a positive number in A/V^2, got {Inf}"
harness::expect_error "sansen refuses an unknown option" {
    size {*}$good -gm1 1e-3
} "*unknown option -gm1*"
harness::expect_error "sansen refuses an unpaired option" {
    size {*}$good -lmin
} "*options come in pairs*"
set all [dict merge $colmatch::sizing::sansen::note_technology $good \
             {-vgst6 0.2 -vgst1 0.2 -temperature 300}]
harness::expect "sansen takes every input it knows" {
    lsort [dict keys $all]
} [lsort [dict keys $colmatch::sizing::sansen::units]]
foreach name [dict keys $all] {
    harness::expect_error "sansen refuses a missing $name" {
        colmatch::sizing::sansen::miller {*}[dict remove $all $name]
    } "*$name is missing"
}

harness::summary
