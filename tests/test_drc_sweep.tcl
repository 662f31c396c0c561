source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts drc_sweep.tcl]
set cases [file join $root tests cases drc_sweep]

proc case {name} {
    global cases
    file join $cases $name
}

# SWEEP VALUES
harness::expect "drc_sweep: gate lengths on the grid from 0.15 to 8 um" {
    set values [drc_sweep::values 150 8000 5]
    list [llength $values] [lindex $values 0] [lindex $values 1] [lindex $values end]
} {1571 150 155 8000}
harness::expect "drc_sweep: widths by 35 nm keep the 10 um end" {
    lrange [drc_sweep::values 420 10000 35] end-2 end
} {9940 9975 10000}
harness::expect "drc_sweep: widths by 35 nm from 0.42 to 10 um" {
    llength [drc_sweep::values 420 10000 35]
} 275
harness::expect "drc_sweep: one value when both ends agree" {
    drc_sweep::values 350 350 5
} 350
harness::expect_error "drc_sweep: a bound in um refused" {
    drc_sweep::values 0.15 8000 5
} "sweep bound {0.15} is not a whole number of nm"
harness::expect_error "drc_sweep: ends in the wrong order refused" {
    drc_sweep::values 8000 150 5
} "no sweep from 8000 to 150 by 5 nm"
harness::expect_error "drc_sweep: a zero step refused" {
    drc_sweep::values 150 8000 0
} "no sweep from 150 to 8000 by 0 nm"

# SWEEPS AND CALLS
set models {nfet_01v8 {lmin 150 wmin 420} pfet_01v8_lvt {lmin 350 wmin 420}}
harness::expect "drc_sweep: four sweeps from the model limits" {
    lmap sweep [drc_sweep::sweeps $models 8000 10000] {
        list [lindex $sweep 0] [llength [lindex $sweep 3]] [lindex $sweep 3 0]
    }
} {{{nfet_01v8 length} 1571 150} {{nfet_01v8 width} 275 420} {{pfet_01v8_lvt length} 1531 350} {{pfet_01v8_lvt width} 275 420}}
harness::expect_error "drc_sweep: a device without model limits refused" {
    drc_sweep::sweeps {nfet_01v8 {lmin 150 wmin 420}} 8000 10000
} "no model limits for pfet_01v8_lvt"
harness::expect "drc_sweep: a length call" {
    drc_sweep::call nfet_01v8 length 3955
} {fet -device nfet_01v8 -w 1 -l 3.955 -fingers 2 -dummies 2}
harness::expect "drc_sweep: a width call" {
    drc_sweep::call pfet_01v8_lvt width 9975
} {fet -device pfet_01v8_lvt -w 9.975 -l 1 -fingers 2 -dummies 2}
harness::expect_error "drc_sweep: a sweep of another parameter refused" {
    drc_sweep::call nfet_01v8 fingers 4
} "no sweep of fingers"

# VERDICTS FROM A SIGN-OFF REPORT
set chunk {cm_fet_nfet_w1_l3p95_f2_d2 cm_fet_nfet_w1_l3p955_f2_d2 cm_fet_nfet_w1_l3p96_f2_d2}
harness::expect "drc_sweep: one clean cell and two failing ones, rules sorted" {
    drc_sweep::verdicts [case report_ok.json] $chunk
} {cm_fet_nfet_w1_l3p95_f2_d2 pass cm_fet_nfet_w1_l3p955_f2_d2 {licon.15 npc.2} cm_fet_nfet_w1_l3p96_f2_d2 npc.2}
harness::expect_error "drc_sweep: a cell the report does not judge fails" {
    drc_sweep::verdicts [case report_ok.json] [linsert $chunk end cm_fet_nfet_w1_l4_f2_d2]
} "*no drc verdict for cm_fet_nfet_w1_l4_f2_d2"
harness::expect_error "drc_sweep: an item that neither passed nor failed fails" {
    drc_sweep::verdicts [case report_error.json] $chunk
} "*drc item cm_fet_nfet_w1_l3p95_f2_d2 is error, neither passed nor failed"
harness::expect_error "drc_sweep: an item of a cell outside the chunk fails" {
    drc_sweep::verdicts [case report_foreign.json] $chunk
} "*drc item cm_fet_nfet_w1_l9_f2_d2/npc.2 names no cell of the chunk"
harness::expect_error "drc_sweep: a report without the drc check fails" {
    drc_sweep::verdicts [case report_no_drc.json] $chunk
} "*: no drc check"
harness::expect_error "drc_sweep: a garbled report fails" {
    drc_sweep::verdicts [case report_garbled.json] $chunk
} "*: not a JSON object"
harness::expect_error "drc_sweep: a missing report fails" {
    drc_sweep::verdicts [case report_absent.json] $chunk
} "no sign-off report at *report_absent.json"

# JOINED CONTACTS
harness::expect "drc_sweep: contacts of one size are not joined" {
    drc_sweep::joined [case contacts_single.mag]
} 0
harness::expect "drc_sweep: a contact run across a gap is joined" {
    drc_sweep::joined [case contacts_joined.mag]
} 1
harness::expect_error "drc_sweep: a missing layout fails" {
    drc_sweep::joined [case contacts_absent.mag]
} "no layout at *contacts_absent.mag"

# RESULTS AND COUNTS
harness::expect "drc_sweep: counts with the values in either order" {
    set one [drc_sweep::counts [drc_sweep::read_results [case results_order.tsv]]]
    set two [drc_sweep::counts [lreverse [drc_sweep::read_results [case results_order.tsv]]]]
    list [expr {$one eq $two}] [dict get $one {nfet_01v8 length}]
} {1 {cells 2 passed 1 failed 1 joined 1 lo 150 hi 3955}}
harness::expect "drc_sweep: lowest and highest value in either order" {
    set one [drc_sweep::counts [drc_sweep::read_results [case results_order.tsv]]]
    set two [drc_sweep::counts [lreverse [drc_sweep::read_results [case results_order.tsv]]]]
    list [dict get $one {nfet_01v8 length} lo] [dict get $two {nfet_01v8 length} lo] \
        [dict get $one {nfet_01v8 length} hi] [dict get $two {nfet_01v8 length} hi]
} {150 150 3955 3955}
harness::expect "drc_sweep: failures name the cell and its rules" {
    drc_sweep::failures [drc_sweep::read_results [case results_order.tsv]]
} {{cm_a npc.2}}
harness::expect_error "drc_sweep: a short results line fails" {
    drc_sweep::read_results [case results_short.tsv]
} "*results_short.tsv:2: cannot read *"
harness::expect_error "drc_sweep: empty results fail" {
    drc_sweep::read_results [case results_empty.tsv]
} "*results_empty.tsv holds no results"

# REPORT
harness::expect "drc_sweep: the report finds the joined cells equal to those that failed before" {
    set text [drc_sweep::report [drc_sweep::read_results [case results_order.tsv]] \
                  [drc_sweep::read_results [case results_before.tsv]] "a test"]
    string match "*are exactly the cells that failed before the mend*" $text
} 1
harness::expect "drc_sweep: the report finds joined cells that differ from those that failed before" {
    set text [drc_sweep::report [drc_sweep::read_results [case results_order.tsv]] \
                  [drc_sweep::read_results [case results_order.tsv]] "a test"]
    string match "*differ from the cells that failed before the mend*" $text
} 1
harness::expect "drc_sweep: the report names a failing cell and its rule" {
    set text [drc_sweep::report [drc_sweep::read_results [case results_order.tsv]] {} "a test"]
    string match "*| `cm_a` | npc.2 |*" $text
} 1

harness::summary
