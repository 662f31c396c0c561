# Batch Magic: the generators, their refusals, names, netlists and ports.
set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
if {[catch {
source [file join $tests harness.tcl]
source [file join $tests generators.tcl]
lappend auto_path [file join $root colmatch]
package require colmatch
set out [file join [pwd] build]

# REFUSALS
expect_refusals pair {
    "odd fingers"            {-fingers 3}                    "*-fingers must be even*"
    "zero fingers"           {-fingers 0}                    "*-fingers must be even*"
    "too many fingers"       {-fingers 18}                   "*-fingers 18 is outside*"
    "zero dummies"           {-dummies 0}                    "*-dummies 0 is outside*"
    "width under minimum"    {-w 0.415}                      "*-w 0.415 um is under the nfet_01v8 minimum*"
    "length under minimum"   {-l 0.145}                      "*-l 0.145 um is under the nfet_01v8 minimum*"
    "lvt pfet length"        {-device pfet_01v8_lvt -l 0.3}  "*-l 0.3 um is under the pfet_01v8_lvt minimum*"
    "width over maximum"     {-w 10.005}                     "*-w 10.005 um is over*"
    "length over maximum"    {-l 8.005}                      "*-l 8.005 um is over*"
    "off-grid width"         {-w 1.0012}                     "*-w 1.0012 um is off the 0.005 um grid*"
    "negative length"        {-l -1}                         "*-l must be a positive length*"
    "unknown device"         {-device nfet_nokit}            "*-device nfet_nokit is not one of*"
    "unknown option"         {-width 2}                      "*unknown option -width*"
    "split on source well"   {-device pfet_01v8 -split 1}    "*-well source needs one common source*"
    "bad well"               {-device pfet_01v8 -well vss}   "*-well must be source or vdd*"
}

# NAMES
harness::expect "pair name is deterministic" {
    expr {[colmatch::pair_name -device pfet_01v8 -w 5 -l 2 -fingers 4] eq [colmatch::pair_name -fingers 4 -l 2 -w 5 -device pfet_01v8]}
} 1
harness::expect "pair name of the OTA input pair" {
    colmatch::pair_name -device pfet_01v8 -w 5 -l 2 -fingers 4
} cm_pair_pfet_w5_l2_f4x2_d1
harness::expect "pair name tells split and well apart" {
    llength [lsort -unique [list \
        [colmatch::pair_name -device pfet_01v8 -split 1 -well vdd] \
        [colmatch::pair_name -device pfet_01v8 -well vdd] \
        [colmatch::pair_name -device pfet_01v8]]]
} 3

# BUILT CELLS
# fingers per half in each row, dummies per row end, diffusion breaks per row
set built {
    {-device nfet_01v8 -w 1 -l 0.15 -fingers 2 -dummies 1}                          2 1 0 {da db ga gb s b}
    {-device pfet_01v8 -w 2 -l 0.5 -fingers 4 -dummies 2}                           4 2 0 {da db ga gb s}
    {-device pfet_01v8_lvt -w 0.42 -l 0.35 -fingers 2 -well vdd}                    2 1 0 {da db ga gb s b}
    {-device nfet_01v8_lvt -w 1 -l 0.15 -fingers 4 -split 1}                        4 1 2 {da db ga gb sa sb b}
}
foreach {arguments fingers dummies breaks ports} $built {
    set cell [colmatch::pair {*}$arguments -outdir $out]
    set lines [spice_lines $cell]
    set expected [expr {2 * (2 * $fingers + 2 * $dummies + 2 * $breaks)}]
    harness::expect "$cell: netlist holds every finger and dummy" {llength [device_lines $lines]} $expected
    harness::expect "$cell: Magic extracts the same count" {llength [device_lines [extracted_lines $cell]]} $expected
    harness::expect "$cell: no m= in the netlist" {llength [lsearch -all -regexp $lines {\ym=}]} 0
    harness::expect "$cell: every device has nf=1" {
        llength [lsearch -all -regexp $lines {^X.* nf=1$}]
    } $expected
    harness::expect "$cell: subckt ports" {spice_ports $lines} $ports
    harness::expect "$cell: labelled ports in the same order" {mag_ports [file join $out mag $cell.mag]} $ports
    harness::expect "$cell: file name follows the parameters" {
        expr {$cell eq [colmatch::pair_name {*}$arguments]}
    } 1
    harness::expect "$cell: stated units follow -fingers" {stated_groups $cell} \
        [list ga [expr {2 * $fingers}] gb [expr {2 * $fingers}]]
}

# MIRROR AND FET
expect_refusals mirror {
    "mirror zero ratio"           {-ratio {1 0}}                    "*-ratio holds whole unit counts*"
    "mirror fraction ratio"       {-ratio {1 1.5}}                  "*-ratio holds whole unit counts*"
    "mirror single branch"        {-ratio 3}                        "*-ratio needs two or more branches*"
    "mirror width under minimum"  {-w 0.4}                          "*-w 0.4 um is under the nfet_01v8 minimum*"
    "mirror length under minimum" {-device pfet_01v8_lvt -l 0.34}   "*-l 0.34 um is under the pfet_01v8_lvt minimum*"
    "mirror unknown device"       {-device pfet_nokit}              "*-device pfet_nokit is not one of*"
}
expect_refusals fet {
    "fet odd fingers"             {-fingers 5}                      "*-fingers must be even*"
    "fet too many fingers"        {-fingers 34}                     "*-fingers 34 is outside*"
    "fet width under minimum"     {-w 0.3}                          "*-w 0.3 um is under the nfet_01v8 minimum*"
    "fet length under minimum"    {-l 0.1}                          "*-l 0.1 um is under the nfet_01v8 minimum*"
    "fet unknown device"          {-device nfet_nokit}              "*-device nfet_nokit is not one of*"
    "fet zero dummies"            {-dummies 0}                      "*-dummies 0 is outside*"
}

# generator, arguments, devices, ports
set built {
    mirror {-device nfet_01v8 -w 1 -l 1 -ratio {1 1}}                       {2 * (2 * 2 + 2)}        {ref out1 s b}
    mirror {-device pfet_01v8_lvt -w 0.5 -l 0.5 -ratio {1 3 4} -dummies 2}  {2 * (2 * 8 + 4)}        {ref out1 out2 s}
    mirror {-device pfet_01v8 -w 0.5 -l 0.5 -ratio {2 1} -well vdd}          {2 * (2 * 3 + 2)}        {ref out1 s b}
    fet    {-device nfet_01v8 -w 2 -l 0.5 -fingers 8}                       {8 + 2}                  {d g s b}
    fet    {-device pfet_01v8 -w 1 -l 0.15 -fingers 4 -dummies 2}           {4 + 4}                  {d g s}
}
foreach {generator arguments count ports} $built {
    set cell [colmatch::$generator {*}$arguments -outdir $out]
    set lines [spice_lines $cell]
    set expected [expr $count]
    harness::expect "$cell: netlist holds every finger and dummy" {llength [device_lines $lines]} $expected
    harness::expect "$cell: Magic extracts the same count" {llength [device_lines [extracted_lines $cell]]} $expected
    harness::expect "$cell: no m= in the netlist" {llength [lsearch -all -regexp $lines {\ym=}]} 0
    harness::expect "$cell: subckt ports" {spice_ports $lines} $ports
    harness::expect "$cell: labelled ports in the same order" {mag_ports [file join $out mag $cell.mag]} $ports
    harness::expect "$cell: file name follows the parameters" {
        expr {$cell eq [colmatch::${generator}_name {*}$arguments]}
    } 1
}
harness::expect "mirror: units of each branch in the netlist" {
    set lines [spice_lines [colmatch::mirror_name -device pfet_01v8_lvt -w 0.5 -l 0.5 -ratio {1 3 4} -dummies 2]]
    list [llength [lsearch -all -regexp $lines {^XR\d+ ref ref s s }]] \
         [llength [lsearch -all -regexp $lines {^XO1_\d+ out1 ref s s }]] \
         [llength [lsearch -all -regexp $lines {^XO2_\d+ out2 ref s s }]]
} {4 12 16}
foreach {arguments stated} {
    {-device nfet_01v8 -w 1 -l 1 -ratio {1 1}}                       {ref 4 out1 4}
    {-device pfet_01v8_lvt -w 0.5 -l 0.5 -ratio {1 3 4} -dummies 2}  {ref 4 out1 12 out2 16}
    {-device pfet_01v8 -w 0.5 -l 0.5 -ratio {2 1} -well vdd}          {ref 8 out1 4}
} {
    set cell [colmatch::mirror_name {*}$arguments]
    harness::expect "$cell: stated units follow -ratio" {stated_groups $cell} $stated
}
foreach {arguments stated} {
    {-device nfet_01v8 -w 2 -l 0.5 -fingers 8}              {g 8}
    {-device pfet_01v8 -w 1 -l 0.15 -fingers 4 -dummies 2}  {g 4}
} {
    set cell [colmatch::fet_name {*}$arguments]
    harness::expect "$cell: stated units follow -fingers" {stated_groups $cell} $stated
}
harness::expect "mirror name of the 1:6:25 lvt mirror" {
    colmatch::mirror_name -device pfet_01v8_lvt -w 1 -l 1 -ratio {1 6 25}
} cm_mirror_pfetlvt_w1_l1_r1x6x25_d1
harness::expect "fet name of M6" {colmatch::fet_name -device nfet_01v8 -w 5 -l 0.5 -fingers 8} cm_fet_nfet_w5_l0p5_f8_d1

# TAP DISTANCE
set ring {0 0 40000 40000}
harness::expect "tap distance: 15 um passes" {
    colmatch::array::tap_distance {{14000 14000 15000 15000}} $ring
} 15000
harness::expect_error "tap distance: 15.005 um refused" {
    colmatch::array::tap_distance {{14000 14000 15005 15005}} $ring
} "*15.005 um from the ring*"
harness::expect_error "tap distance: far island first" {
    colmatch::array::tap_distance {{14000 14000 15005 15005} {100 100 200 200}} $ring
} "*15.005 um from the ring*"
harness::expect_error "tap distance: far island last" {
    colmatch::array::tap_distance {{100 100 200 200} {14000 14000 15005 15005}} $ring
} "*15.005 um from the ring*"

harness::summary
} message]} {
    puts "not ok magic_generators: $message"
    puts $::errorInfo
    exit 1
}
quit -noprompt
