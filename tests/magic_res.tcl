# Batch Magic: the resistor array, its refusals, names, netlists and ports.
set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
if {[catch {
source [file join $tests harness.tcl]
source [file join $tests generators.tcl]
lappend auto_path [file join $root colmatch]
package require colmatch
set out [file join [pwd] build]

# Model and l of every device line, sorted and without repeats.
proc sizes {lines} {
    set result {}
    foreach line [device_lines $lines] {
        regexp {l=([0-9.]+)} $line -> l
        lappend result [list [lindex $line 4] $l]
    }
    lsort -unique $result
}

# REFUSALS
expect_refusals res_array {
    "width 1.0"                 {-width 1.0}                      "*-width 1.0 um has no res_xhigh_po model*"
    "width 0.34"                {-width 0.34}                     "*-width 0.34 um has no res_xhigh_po model*"
    "width 0.36"                {-width 0.36}                     "*-width 0.36 um has no res_xhigh_po model*"
    "width 5.74"                {-width 5.74}                     "*-width 5.74 um has no res_xhigh_po model*"
    "off-grid width"            {-width 1.4101}                   "*-width 1.4101 um is off the 0.005 um grid*"
    "width as text"             {-width wide}                     "*-width must be a positive length*"
    "length under minimum"      {-length 0.345}                   "*-length 0.345 um is under the shortest body of 0.35 um*"
    "length over maximum"       {-length 50.005}                  "*-length 50.005 um is over the longest body of 50 um*"
    "off-grid length"           {-length 4.3751}                  "*-length 4.3751 um is off the 0.005 um grid*"
    "negative length"           {-length -1}                      "*-length must be a positive length*"
    "zero segments"             {-segments 0}                     "*-segments 0 is outside 1 to 16*"
    "too many segments"         {-segments 17}                    "*-segments 17 is outside 1 to 16*"
    "fraction of a segment"     {-segments 2.5}                   "*-segments must be a whole number*"
    "tap before the first"      {-segments 4 -taps 0}             "*-taps entry 0 is not a boundary*"
    "tap after the last"        {-segments 4 -taps 4}             "*-taps entry 4 is not a boundary*"
    "tap on one segment"        {-segments 1 -taps 1}             "*-taps entry 1 is not a boundary*"
    "tap fraction"              {-segments 4 -taps 1.5}           "*-taps entry 1.5 is not a boundary*"
    "taps falling"              {-segments 4 -taps {3 1}}         "*-taps must rise*"
    "taps repeated"             {-segments 4 -taps {2 2}}         "*-taps must rise*"
    "taps not a list"           {-taps "\{"}                      "*-taps must be a list*"
    "dummy on a"                {-dummy a}                        "*-dummy must be sub or*got a"
    "dummy on a tap"            {-dummy t1}                       "*-dummy must be sub or*got t1"
    "dummy on an inner node"    {-dummy n2}                       "*-dummy must be sub or*got n2"
    "dummy in capitals"         {-dummy VSS}                      "*-dummy must be sub or*got VSS"
    "unknown option"            {-w 1.41}                         "*unknown option -w*"
    "unpaired option"           {-width}                          "*options come in pairs*"
}

# NAMES
harness::expect "res_array name is deterministic" {
    expr {[colmatch::res_array_name -width 1.41 -length 4.375 -segments 4 -taps {1 3}] eq
          [colmatch::res_array_name -taps {1 3} -segments 4 -length 4.375 -width 1.410]}
} 1
harness::expect "res_array name of the bias core resistor" {
    colmatch::res_array_name -width 1.41 -length 4.375 -segments 4
} cm_res_xhpo_w1p41_l4p375_s4
harness::expect "res_array name tells taps and dummy net apart" {
    llength [lsort -unique [list \
        [colmatch::res_array_name -segments 4] \
        [colmatch::res_array_name -segments 4 -taps 2] \
        [colmatch::res_array_name -segments 4 -taps {1 2}] \
        [colmatch::res_array_name -segments 4 -dummy vss] \
        [colmatch::res_array_name -segments 4 -dummy sub]]]
} 4

# BUILT CELLS
# arguments, segments, chain of nodes from a to b, dummy net, ports
set built {
    {-width 1.41 -length 4.375 -segments 4}                      4 {a n1 n2 n3 b}      sub {a b sub}
    {-width 0.35 -length 0.35 -segments 1}                       1 {a b}               sub {a b sub}
    {-width 0.69 -length 2 -segments 5 -taps {1 3}}              5 {a t1 n2 t2 n4 b}   sub {a b t1 t2 sub}
    {-width 2.85 -length 3 -segments 3 -taps 2 -dummy vss}       3 {a n1 t1 b}         vss {a b t1 sub vss}
    {-width 5.73 -length 1 -segments 2}                          2 {a n1 b}            sub {a b sub}
}
foreach {arguments segments chain dummy ports} $built {
    set cell [colmatch::res_array {*}$arguments -outdir $out]
    set lines [spice_lines $cell]
    set expected [expr {$segments + 2}]
    set p [colmatch::res_array_params $arguments]
    set size [list sky130_fd_pr__[dict get $p model] [colmatch::netlist::um [expr {[dict get $p l] + 160}]]]
    set extracted [extracted_lines $cell]
    harness::expect "$cell: netlist holds every segment and both dummies" {llength [device_lines $lines]} $expected
    harness::expect "$cell: Magic extracts the same count" {llength [device_lines $extracted]} $expected
    harness::expect "$cell: one model and l, the body plus 0.16 um" {sizes $lines} [list $size]
    harness::expect "$cell: Magic extracts the same model and l" {sizes $extracted} [list $size]
    harness::expect "$cell: no m= in the netlist" {llength [lsearch -all -regexp $lines {\ym=}]} 0
    harness::expect "$cell: segments in series from a to b" {
        set nodes {}
        for {set k 1} {$k <= $segments} {incr k} {
            set line [lsearch -inline -regexp $lines "^XR$k "]
            if {$k == 1} {
                lappend nodes [lindex $line 1]
            }
            lappend nodes [lindex $line 2]
        }
        set nodes
    } $chain
    harness::expect "$cell: both dummies on their net" {
        llength [lsearch -all -regexp $lines "^XD\[12\] $dummy $dummy sub "]
    } 2
    harness::expect "$cell: subckt ports" {spice_ports $lines} $ports
    harness::expect "$cell: labelled ports in the same order" {mag_ports [file join $out mag $cell.mag]} $ports
    harness::expect "$cell: file name follows the parameters" {
        expr {$cell eq [colmatch::res_array_name {*}$arguments]}
    } 1
}

harness::summary
} message]} {
    puts "not ok magic_res: $message"
    puts $::errorInfo
    exit 1
}
quit -noprompt
