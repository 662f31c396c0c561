# Batch Magic: the MiM array.
set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
if {[catch {
source [file join $tests harness.tcl]
source [file join $tests generators.tcl]
lappend auto_path [file join $root colmatch]
package require colmatch
set out [file join [pwd] build]

# Left edges of the MiM plates of the cell drawn last, in nm.
proc plate_edges {} {
    set edges {}
    foreach shape $::colmatch::draw::shapes {
        if {[lindex $shape 0] eq "mimcap"} {
            lappend edges [lindex $shape 1]
        }
    }
    lsort -integer -unique $edges
}

proc group_counts {lines count} {
    set counts {}
    for {set g 1} {$g <= $count} {incr g} {
        lappend counts [llength [lsearch -all -regexp $lines "^X\\S+ top$g bot "]]
    }
    return $counts
}

# REFUSALS
expect_refusals mimcap_array {
    "unit under minimum"       {-unit 0.995}                                 "*-unit 0.995 um is under the capm.1 minimum of 1 um"
    "unit over maximum"        {-unit 20.005}                                "*-unit 20.005 um is over the largest unit of 20 um"
    "off-grid unit"            {-unit 10.0012}                               "*-unit 10.0012 um is off the 0.005 um grid"
    "negative unit"            {-unit -5}                                    "*-unit must be a positive length*"
    "zero rows"                {-rows 0 -groups {2}}                         "*-rows 0 is outside 1 to 6"
    "fractional columns"       {-columns 1.5}                                "*-columns must be a whole number, got 1.5"
    "too many columns"         {-columns 7 -groups {14}}                     "*-columns 7 is outside 1 to 6"
    "zero group"               {-groups {0 4}}                               "*-groups holds whole unit counts of at least 1, got 0*"
    "fractional group"         {-groups {2.5 1.5}}                           "*-groups holds whole unit counts of at least 1, got 2.5*"
    "groups short of the array" {-groups {2 1}}                              "*-groups {2 1} sums to 3 units, not the 4 of 2 x 2"
    "odd group, no centre"     {-rows 2 -columns 4 -groups {3 5}}            "*-groups {3 5} has a group of odd count, which needs the centre unit*(odd-group rule)"
    "unit too small to strap"  {-unit 3.955 -rows 2 -columns 4 -groups {4 4}} "*-unit 3.955 um leaves no room for the metal5 straps of -groups {4 4}; 2 groups need a unit of at least 3.96 um (least-unit rule)"
    "too many groups to strap" {-unit 20 -rows 6 -columns 6 -groups {4 4 4 4 4 4 4 4 4}} "*has 9 groups, too many to strap on metal5 even on the largest unit of 20 um (least-unit rule)"
    "unknown option"           {-units 4}                                    "*unknown option -units*"
}

# NAMES
harness::expect "mimcap_array name is deterministic" {
    expr {[colmatch::mimcap_array_name -unit 11.03 -rows 2 -columns 4 -groups {4 4}] eq
          [colmatch::mimcap_array_name -groups {4 4} -columns 4 -rows 2 -unit 11.030]}
} 1
harness::expect "mimcap_array name of the 1 pF pair" {
    colmatch::mimcap_array_name -unit 11.03 -rows 2 -columns 4 -groups {4 4}
} cm_mimcap_u11p03_2x4_g4x4
harness::expect "mimcap_array name tells the group order apart" {
    expr {[colmatch::mimcap_array_name -rows 2 -columns 4 -groups {2 6}] ne [colmatch::mimcap_array_name -rows 2 -columns 4 -groups {6 2}]}
} 1
harness::expect "mimcap_array accepts the least unit that straps its groups" {
    colmatch::mimcap_array_name -unit 3.96 -rows 2 -columns 4 -groups {4 4}
} cm_mimcap_u3p96_2x4_g4x4

# BUILT CELLS
set built {
    {-unit 1 -rows 1 -columns 1 -groups {1}}
    {-unit 1 -rows 3 -columns 2 -groups {6}}
    {-unit 5 -rows 2 -columns 4 -groups {4 4}}
    {-unit 9 -rows 3 -columns 3 -groups {3 3 3}}
    {-unit 8.5 -rows 4 -columns 3 -groups {2 4 6}}
}
set handle [open [file join $tests cases mim_rules.tcl]]
foreach line [split [read $handle] \n] {
    if {[string match #* $line]} continue
    if {[lindex $line 0] eq "legal"} {
        lappend built [lindex $line 1]
    }
}
close $handle
foreach arguments $built {
    set opts [dict create {*}$arguments]
    set rows [dict get $opts -rows]
    set columns [dict get $opts -columns]
    set groups [dict get $opts -groups]
    set units [expr {($rows + 2) * ($columns + 2)}]
    set unit [expr {round([dict get $opts -unit] * 1000)}]
    set size [colmatch::netlist::um $unit]
    set ports {}
    for {set g 1} {$g <= [llength $groups]} {incr g} {
        lappend ports top$g
    }
    lappend ports bot

    set cell [colmatch::mimcap_array {*}$arguments -outdir $out]
    set edges [plate_edges]
    set lines [spice_lines $cell]
    set devices [device_lines $lines]
    set extracted [device_lines [extracted_lines $cell]]
    harness::expect "$cell: netlist holds every unit and dummy" {llength $devices} $units
    harness::expect "$cell: Magic extracts the same count" {llength $extracted} $units
    harness::expect "$cell: units of each group in the netlist" {group_counts $devices [llength $groups]} $groups
    harness::expect "$cell: units of each group in the layout" {group_counts $extracted [llength $groups]} $groups
    harness::expect "$cell: top plate first in every device line" {
        llength [lsearch -all -regexp $devices "^XC\\d+ top\\d+ bot sky130_fd_pr__cap_mim_m3_1 w=$size l=$size\$"]
    } [tcl::mathop::+ {*}$groups]
    harness::expect "$cell: dummies on the bottom plate" {
        llength [lsearch -all -regexp $devices "^XD\\d+ bot bot sky130_fd_pr__cap_mim_m3_1 w=$size l=$size\$"]
    } [expr {$units - [tcl::mathop::+ {*}$groups]}]
    harness::expect "$cell: no m= in the netlist" {llength [lsearch -all -regexp $lines {\ym=}]} 0
    harness::expect "$cell: subckt ports" {spice_ports $lines} $ports
    harness::expect "$cell: labelled ports in the same order" {mag_ports [file join $out mag $cell.mag]} $ports
    harness::expect "$cell: file name follows the parameters" {
        expr {$cell eq [colmatch::mimcap_array_name {*}$arguments]}
    } 1
    harness::expect "$cell: plates a unit and the MiM space apart" {
        lsort -unique [lmap a [lrange $edges 0 end-1] b [lrange $edges 1 end] {expr {$b - $a}}]
    } [expr {$unit + $::colmatch::rules::mim_space}]
}

harness::summary
} message]} {
    puts "not ok magic_mimcap: $message"
    puts $::errorInfo
    exit 1
}
quit -noprompt
