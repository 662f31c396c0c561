source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] simulation.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root colmatch sizing resistor.tcl]
source [file join $root benches resistor_tc.tcl]
lappend auto_path [file join $root colmatch]
package require colmatch
set cases [file join $root tests cases resistor_tc]
set runs [file join $root build run tests test_resistor_tc]
file mkdir $runs

# CONVERTER
# listing_res_rz.txt is the listing that benches/resistor_tc.ctl wrote in a
# signoff sim of res_rz at ss_m40_rchigh, on the extracted two-segment array.
set listing [figures::read_text [case listing_res_rz.txt]]
harness::expect "resistor_tc: four bodies of the extracted res_rz array" {
    dict keys [resistor_tc::bodies $listing]
} {xarray.x0.x0 xarray.x1.x0 xarray.x2.x0 xarray.x3.x0}
harness::expect "resistor_tc: terms of a body's model" {
    dict get [resistor_tc::bodies $listing] xarray.x2.x0
} {tc1 -0.00262 tc2 2.7e-6 tnom 25.0}
harness::expect "resistor_tc: alter lines of one body" {
    lrange [split [resistor_tc::script [dict create x.y {tc1 -0.00262 tc2 2.7e-6 tnom 25.0}]] \n] 2 end
} [list "alter @b.x.y.brbody\[tc1\] = -0.00262" "alter @b.x.y.brbody\[tc2\] = 2.7e-06" \
       "alter @b.x.y.brbody\[dtemp\] = 2" "let resistor_tc_bodies = 1" .endc]

harness::expect_error "resistor_tc: a listing without bodies fails" {
    resistor_tc::bodies [regsub -all -line {^.*brbody.*$} $listing ""]
} "*holds no res_xhigh_po body*"
harness::expect_error "resistor_tc: a body without its model fails" {
    resistor_tc::bodies [regsub -line {^.*xarray\.x1\.x0:resbody.*$} $listing ""]
} "*b.xarray.x1.x0.brbody has no model*"
harness::expect_error "resistor_tc: a garbled tc1 fails" {
    resistor_tc::bodies [regsub {tc1=   -2\.62} $listing {tc1= --2.62}]
} "*gives no readable tc1*"
harness::expect_error "resistor_tc: a model without tnom fails" {
    resistor_tc::bodies [regsub {tnom=25} $listing {}]
} "*gives no readable tnom*"

# A missing listing leaves no script behind, so the deck's source fails.
proc convert {listing output} {
    global root
    file delete $output
    write_text $output "stale"
    set status [catch {exec tclsh [file join $root benches resistor_tc.tcl] $listing $output} message]
    list $status [file exists $output]
}
harness::expect "resistor_tc: a missing listing fails and leaves no script" {
    convert [file join $runs no_listing.txt] [file join $runs missing.ctl]
} {1 0}
harness::expect "resistor_tc: the real listing gives a script" {
    convert [case listing_res_rz.txt] [file join $runs real.ctl]
} {0 1}

# A deck whose circuit holds no body stops at the step.
proc deck_without_body {} {
    global root runs
    set deck [file join $runs no_body.sp]
    write_text $deck [join [list "no_body: the step on a circuit without res_xhigh_po" \
        "VDRIVE a 0 1" "R1 a 0 1k" ".control" \
        "setcs bench_root = \"$root\"" "source $root/benches/resistor_tc.ctl" "op" "print v(a)" \
        ".endc" ".end"] \n]
    if {![catch {simulate no_body $deck}]} {
        return "ran to the end"
    }
    set output [figures::read_text [file join $runs no_body output.txt]]
    expr {[string match "*holds no res_xhigh_po body*" $output] ? "stopped at the step" : "failed elsewhere"}
}
harness::expect "resistor_tc: a deck without a body stops at the step" deck_without_body "stopped at the step"

# CHECKOUT PATH
# The res_rz deck and the step, copied with the array's netlist under a path
# with capitals, a hyphen and a dot, must step all four bodies (two segments,
# two dummies) and print what the same deck prints from this checkout.
# ngspice lower-cases the value of a plain set, so the decks use setcs.
proc res_rz_from {name project} {
    global root
    set saved $root
    set root $project
    set status [catch {simulate $name [file join $project benches res_rz.sp] \
                           [file join $project build spice cm_res_xhpo_w1p41_l1p5_s2.spice]} result]
    set root $saved
    if {$status} {
        error $result
    }
    set figures [figures::from_output $result]
    list [figures::value $figures resistor_tc_bodies] [figures::value $figures r_kohm]
}

proc checkout_copy {folder} {
    global root runs
    set checkout [file join $runs $folder ColMatch]
    file delete -force [file dirname $checkout]
    foreach path {benches/res_rz.sp benches/resistor_tc.ctl benches/resistor_tc.tcl
                  build/spice/cm_res_xhpo_w1p41_l1p5_s2.spice} {
        file mkdir [file join $checkout [file dirname $path]]
        file copy [file join $root $path] [file join $checkout $path]
    }
    return $checkout
}

set here [res_rz_from res_rz_here $root]
harness::known_miss "resistor_tc: the step runs from a checkout under Review 2.0/ColMatch" \
    "ngspice splits the deck's source line at the space in the path"
foreach {folder run} {Review-2.0 res_rz_there {Review 2.0} res_rz_space} {
    harness::expect "resistor_tc: the step runs from a checkout under $folder/ColMatch" {
        set there [res_rz_from $run [checkout_copy $folder]]
        list [expr {int([lindex $there 0])}] [expr {abs([lindex $there 1] / [lindex $here 1] - 1) < 1e-9}]
    } {4 1}
}

# STEPPED RESISTANCE AGAINST THE MODEL
# The res_array bench on the schematic, at corners that hold the three sheets
# and -40, 27 and 125 C, against the model's body factor
# 1 + tc1 (T - 25) + tc2 (T - 25)^2 with tc1 = -1.47e-3 - 5e-7 rs.
proc signoff_figure {bench corner figure} {
    global root
    if {[catch {exec sh -c {cd "$0" && signoff sim signoff/miller_ota.toml "$1" --corner "$2" --schematic 2>&1} \
            $root $bench $corner} output]} {
        error "signoff sim $bench at $corner failed: [lindex [split $output \n] end]"
    }
    if {![regexp "(?:^|\[ ,\])$figure=($figures::number)" $output -> value]} {
        error "signoff sim $bench at $corner printed no $figure"
    }
    return $value
}

set array {-width 1.41 -length 4.375 -segments 4}
foreach {corner sheet process temperature} {
    ss_m40_rchigh high ss -40
    tt_m40 nominal tt -40
    tt_27 nominal tt 27
    tt_125 nominal tt 125
    ff_125_rclow low ff 125
} {
    set conditions [dict create sheet $sheet process $process temperature $temperature coefficient 1]
    set model [expr {[colmatch::sizing::resistor::resistance $array $conditions] / 1e3}]
    set simulated [signoff_figure res_array $corner r_kohm]
    puts [format "info resistor_tc: res_array at %s %.4f kOhm, model %.4f kOhm, without the coefficient %.4f kOhm" \
              $corner $simulated $model [expr {[colmatch::sizing::resistor::resistance $array [dict replace $conditions coefficient 0]] / 1e3}]]
    harness::expect_near "resistor_tc: res_array at $corner within 0.5 % of the model with its coefficient" {
        expr {$simulated / $model - 1}
    } 0.0 0.005
}

harness::summary
