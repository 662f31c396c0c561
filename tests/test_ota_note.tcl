source [file join [file dirname [info script]] harness.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ota_note.tcl]
set cases [file join $root tests cases ota_note]

proc case {name} {
    global cases
    file join $cases $name
}

proc row {min max} {
    dict create name gbw figure ac.gbw_mhz min $min max $max unit MHz stretch false
}

# PARASITICS
harness::expect "ota_note: node 1 sums its pieces, to vss and to diode" {
    set pairs [ota_note::capacitances [ota_note::read_text [case netlist.spice]]]
    lassign [ota_note::net_load $pairs first] total parts
    list [format %.3f $total] [lmap value [dict values $parts] {format %.3f $value}] [dict keys $parts]
} {5.000 {4.000 1.000} {vss diode}}
harness::expect "ota_note: the output's parts, largest first" {
    lassign [ota_note::net_load $pairs out] total parts
    list [format %.3f $total] [dict keys $parts]
} {14.500 {plate vss vbp}}
harness::expect "ota_note: capacitance between two pieces of one net is left out" {
    dict exists $pairs {first first}
} 0
harness::expect_error "ota_note: a netlist without capacitors fails" {
    ota_note::capacitances [ota_note::read_text [case no_capacitor.spice]]
} "the netlist holds no capacitor"
harness::expect_error "ota_note: a capacitor without a value fails" {
    ota_note::capacitances [ota_note::read_text [case garbled_capacitor.spice]]
} "unreadable capacitor line*"
harness::expect_error "ota_note: a net without capacitance fails" {
    ota_note::net_load $pairs tail
} "no capacitance on the net tail"

# first is p of cell_a (2 to b, 1 to q) and d and g of cell_b (3 and 0.5 to
# s; 5 between d and g is inside the net), so 6.5 fF; out is q of cell_a, 5 fF
harness::expect "ota_note: capacitance in the cells on a block net" {
    set text [ota_note::read_text [case block.spice]]
    list [format %.2f [ota_note::inside_cells $text [case cells] first]] [format %.2f [ota_note::inside_cells $text [case cells] out]]
} {6.50 5.00}
harness::expect_error "ota_note: a cell without its extraction fails" {
    ota_note::inside_cells "XA first out vss cell_none" [case cells] first
} "cannot read *cell_none.spice"
harness::expect_error "ota_note: an instance with too few nets fails" {
    ota_note::inside_cells "XA first out cell_a" [case cells] first
} "instance XA has 2 nets, but cell_a has 3 ports"

# WORST CORNER
harness::expect "ota_note: a lower limit picks the least, low first" {
    ota_note::worst [row 10 ""] {tt_27 10.3 ss_m40 10.1 netlist extracted}
} {ss_m40 10.1}
harness::expect "ota_note: a lower limit picks the least, low last" {
    ota_note::worst [row 10 ""] {ss_m40 10.1 tt_27 10.3}
} {ss_m40 10.1}
harness::expect "ota_note: an upper limit picks the greatest, in both orders" {
    list [ota_note::worst [row "" 150] {a 136 b 120}] [ota_note::worst [row "" 150] {b 120 a 136}]
} {{a 136} {a 136}}
harness::expect "ota_note: two limits pick the largest in size, in both orders" {
    list [ota_note::worst [row -2 2] {a 1.3 b -1.5}] [ota_note::worst [row -2 2] {b -1.5 a 1.3}]
} {{b -1.5} {b -1.5}}
harness::expect_error "ota_note: a row without figures fails" {
    ota_note::worst [row 10 ""] {netlist extracted}
} "row gbw has no figure"
harness::expect "ota_note: margins just past and just inside a lower limit" {
    list [format %.2f [ota_note::margin [row 10 ""] 9.99]] [format %.2f [ota_note::margin [row 10 ""] 10.01]]
} {-0.01 0.01}
harness::expect "ota_note: the margin of two limits is the nearer one" {
    format %.2f [ota_note::margin [row -2 2] -1.7]
} 0.30

harness::expect "ota_note: the rows missed, named with their worst corners" {
    set rows [dict create gbw [row 10 ""] noise [dict create name noise min "" max 30 unit nV/rtHz stretch true]]
    ota_note::misses $rows {gbw noise} {gbw {a 10.4 b 9.99} noise {a 31 b 29}}
} "After extraction the OTA misses `gbw` (binding, 9.990 MHz at b) and `noise` (stretch, 31.00 nV/rtHz at a). Their reasons and best figures stand in `signoff/pending`."
harness::expect "ota_note: no row missed" {
    ota_note::misses [dict create gbw [row 10 ""]] {gbw} {gbw {a 10.4}}
} "Every row of the OTA is met after extraction."

# VALUES AND ROWS
harness::expect "ota_note: values by row and corner" {
    set values [ota_note::read_values [case values_ok.csv]]
    list [dict get $values gbw ss_m40_rchigh] [dict get $values gbw netlist]
} {10.4 layout}
harness::expect "ota_note: values with CR LF line ends" {
    dict get [ota_note::read_values [case values_crlf.csv]] gbw netlist
} layout
harness::expect_error "ota_note: a values file without its header fails" {
    ota_note::read_values [case values_header.csv]
} "*does not start with the header of values.csv"
harness::expect_error "ota_note: a value that is no number fails" {
    ota_note::read_values [case values_garbled.csv]
} "*row gbw at tt_27 has no number, got {fast}"
harness::expect_error "ota_note: a line short of a field fails" {
    ota_note::read_values [case values_short.csv]
} "*unreadable line*"
harness::expect_error "ota_note: a missing values file fails" {
    ota_note::read_values [case values_none.csv]
} "cannot read *values_none.csv"
harness::expect "ota_note: rows of the limits and of our configuration" {
    set rows [ota_note::read_rows [list [file join $root signoff miller_ota.limits.toml] [file join $root signoff miller_ota.toml]]]
    list [dict get $rows gbw min] [dict get $rows gbw max] [dict get $rows offset_systematic min] \
        [dict get $rows input_range_low max] [dict get $rows slew_rate stretch]
} {10 {} -2 0.25 true}

# CONFIGURATION OF THE SCHEMATIC RUN
harness::expect "ota_note: the schematic run takes the OTA's layout away only" {
    set text "\[\[cell\]\]\nname = \"ota_bias\"\nlayout = \"build/mag/ota_bias.mag\"\n\n\[\[cell\]\]\nname = \"miller_ota\"\nlayout = \"build/mag/miller_ota.mag\"\nparasitics = \"rc\"\n\n\[\[bench\]\]\nname = \"op\""
    ota_note::schematic_config $text
} "\[\[cell\]\]\nname = \"ota_bias\"\nlayout = \"build/mag/ota_bias.mag\"\n\n\[\[cell\]\]\nname = \"miller_ota\"\nlayout = \"\"\n\n\[\[bench\]\]\nname = \"op\""
harness::expect_error "ota_note: a configuration without the OTA's layout fails" {
    ota_note::schematic_config "\[\[cell\]\]\nname = \"ota_bias\"\nlayout = \"build/mag/ota_bias.mag\"\n"
} "the configuration holds no layout of the cell miller_ota"

# AREAS
harness::expect "ota_note: boxes and route lengths" {
    set areas [ota_note::read_areas [case areas_ok.txt]]
    lassign [ota_note::areas_table $areas] text block parts
    list $block $parts [dict get $areas route plate]
} {20000.0 12875.0 16.225}
harness::expect_error "ota_note: a box file without Rz fails" {
    ota_note::read_areas [case areas_no_rz.txt]
} "*has no box of RZ"
harness::expect_error "ota_note: a box file without the plate route fails" {
    ota_note::read_areas [case areas_no_route.txt]
} "*has no length of the route plate"

# TWO POLES
# With the second pole far away the unity-gain frequency is gm1 / (2 pi Cc).
# With fnd equal to gm1 / (2 pi Cc) it is that times x, where
# x sqrt(1 + x^2) = 1, so x^2 = (sqrt(5) - 1) / 2 and x = 0.78615.
set pi [expr {acos(-1)}]
harness::expect_near "ota_note: unity gain of one pole, 100 uS on 1 pF" {
    expr {[ota_note::unity 100e-6 1e-12 1e3 1e-15 1e-15] / 1e6}
} [expr {100e-6 / (2 * $pi * 1e-12) / 1e6}] 0.001
harness::expect_near "ota_note: unity gain with fnd at gm1 / (2 pi Cc)" {
    # fnd = gm6 Cc / (2 pi (Cn1 CL + Cc (Cn1 + CL))) with Cn1 = CL = 1 pF, Cc = 1 pF: gm6 = 3 gm1
    expr {[ota_note::unity 100e-6 1e-12 300e-6 1e-12 1e-12] / (100e-6 / (2 * $pi * 1e-12))}
} [expr {sqrt((sqrt(5) - 1) / 2)}] 0.0001

# With the mirror pole at the one-pole unity frequency f1 and no second
# pole, |(1 + j x / 2) / (1 + j x)| / x = 1 at x = f / f1, so
# x^2 (1 + x^2) = 1 + x^2 / 4, x^4 + 0.75 x^2 - 1 = 0 and x^2 = 0.69300.
harness::expect_near "ota_note: unity gain with the mirror doublet at f1" {
    set f1 [expr {100e-6 / (2 * $pi * 1e-12)}]
    expr {[ota_note::unity 100e-6 1e-12 1e3 1e-15 1e-15 [expr {2 * $pi * $f1 * 1e-12}] 1e-12] / $f1}
} [expr {sqrt((-0.75 + sqrt(0.5625 + 4)) / 2)}] 0.0001

# GBW DROP
# Far second pole and mirror pole: the drop is 1 - (current ratio) / (Cc
# ratio) = 1 - 0.9 / 1.1
set predicted {gm1 100e-6 gm3 1e3 gm6 1e3 mim 0.9e-12 cgd6 0.1e-12 cn1 0.1e-12 cn1_wiring 0.02e-12 cn1_junction 0.01e-12
    cleff 2.2e-12 cleff_wiring 0.03e-12 cleff_bottom 0.04e-12 cleff_junction 0.03e-12 c3 0.3e-12 c3_wiring 0.01e-12 c3_junction 0.02e-12}
harness::expect_near "ota_note: a tenth more Cc and a tenth less tail current" {
    dict get [ota_note::gbw_drop $predicted {plate_out 0.1e-12 node1 0.02e-12 mirror 0.01e-12 output 0.03e-12} 10 9] drop
} [expr {1 - 0.9 / 1.1}] 0.0001
harness::expect "ota_note: schematic capacitances without the allowances" {
    set model [ota_note::gbw_drop $predicted {plate_out 0.1e-12 node1 0.005e-12 mirror 0.04e-12 output 0.03e-12} 10 9]
    lmap key {cc_schematic cc_extracted cn1_schematic cn1_extracted cleff_schematic c3_schematic c3_extracted} {format %.3f [expr {[dict get $model $key] * 1e12}]}
} {1.000 1.100 0.070 0.085 2.100 0.270 0.330}
harness::expect_error "ota_note: predictions without Cgd6 fail" {
    ota_note::gbw_drop [dict remove $predicted cgd6] {plate_out 0.1e-12 node1 0 mirror 0 output 0} 10 9
} "the predictions hold no cgd6"
harness::expect_error "ota_note: a supply current of zero fails" {
    ota_note::gbw_drop $predicted {plate_out 0.1e-12 node1 0 mirror 0 output 0} 10 0
} "supply currents must be positive*"

# LOOP GAIN TABLE
# 1000 / (1 + j f / 159.15 kHz): 60.00 dB at 1 kHz, 60 - 20 log10(sqrt(1 + (1e6 / 159155)^2))
# = 43.93 dB at 1 MHz with -80.96 deg, unity near 159.15 MHz
set work [file join $root build run tests test_ota_note loop]
harness::expect "ota_note: loop gain of one pole against the hand figures" {
    set table [ota_note::loop_table [case loop] $work]
    list [format %.2f [dict get $table 1k gain]] [format %.2f [dict get $table 1meg gain]] \
        [format %.1f [dict get $table 1meg phase]] [format %.0f [dict get $table ugf_mhz]]
} {60.00 43.93 -81.0 159}
harness::expect_error "ota_note: a loop deck without .endc fails" {
    ota_note::loop_table [case no_endc] $work
} "*has no loop gain and no .endc"
harness::expect_error "ota_note: a missing run folder fails" {
    ota_note::loop_table [case none] $work
} "cannot read *"

# TEMPLATE
harness::expect "ota_note: blocks and words" {
    ota_note::expand "# Title @commit@\n@rows\ntext" {rows "| a |"} {@commit@ abc1234}
} "# Title abc1234\n| a |\ntext\n"
harness::expect_error "ota_note: an unknown block fails" {
    ota_note::expand "@rows\n@other" {rows x} {}
} "the template asks for an unknown block @other"
harness::expect_error "ota_note: a block that the template never places fails" {
    ota_note::expand "@rows" {rows x checks y} {}
} "the template has no line @checks"

harness::summary
