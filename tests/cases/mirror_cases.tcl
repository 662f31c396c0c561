# Writes the four mirror cases beside it: tclsh tests/cases/mirror_cases.tcl
# Each .mag file it writes says so in its properties.
# roles: D, R or O for fingers 0 to 7; strips: s, ref or out for strips 0 to 8

proc emit {roles strips keep_left keep_right} {
    set W 240
    set lines {magic {tech sky130A} {magscale 1 2} {timestamp 1798173299}}
    set fingers {}
    for {set k 0} {$k < 8} {incr k} {
        if {$k == 0 && !$keep_left} continue
        if {$k == 7 && !$keep_right} continue
        lappend fingers $k
    }
    set strip_ids {}
    for {set k 0} {$k <= 8} {incr k} {
        if {$k == 0 && !$keep_left} continue
        if {$k == 8 && !$keep_right} continue
        lappend strip_ids $k
    }
    lappend lines "<< checkpaint >>" "rect -1458 -1548 2220 1748"
    lappend lines "<< nmos >>"
    foreach k $fingers { lappend lines "rect [expr {58+88*$k}] 0 [expr {88+88*$k}] $W" }
    lappend lines "<< ndiff >>"
    foreach k $strip_ids { lappend lines "rect [expr {88*$k}] 0 [expr {88*$k+58}] $W" }
    lappend lines "<< ndiffc >>"
    foreach k $strip_ids { lappend lines "rect [expr {88*$k+12}] 24 [expr {88*$k+46}] 216" }
    lappend lines "<< psubdiff >>" "rect -198 -288 960 -220" "rect -198 -220 -130 420" "rect 892 -220 960 420" "rect -198 420 960 488"
    set taps {{47 -271 81 -237} {364 -271 398 -237} {681 -271 715 -237} {-181 83 -147 117} {909 83 943 117} {47 437 81 471} {364 437 398 471} {681 437 715 471}}
    lappend lines "<< psubdiffcont >>"
    foreach t $taps { lappend lines "rect $t" }
    lappend lines "<< poly >>"
    # dummies down to the ring
    foreach k $fingers {
        set x1 [expr {58+88*$k}]; set x2 [expr {$x1+30}]
        if {[lindex $roles $k] eq "D"} {
            lappend lines "rect [expr {$x1-18}] -154 [expr {$x2+18}] -100" "rect $x1 -100 $x2 0" "rect $x1 $W $x2 [expr {$W+26}]"
        } else {
            lappend lines "rect $x1 -26 $x2 0" "rect $x1 $W $x2 [expr {$W+26}]"
        }
    }
    lappend lines "rect 146 266 616 296" "rect 172 296 238 350"
    lappend lines "<< polycont >>"
    foreach k $fingers {
        if {[lindex $roles $k] eq "D"} {
            set x1 [expr {58+88*$k}]
            lappend lines "rect [expr {$x1-2}] -144 [expr {$x1+32}] -110"
        }
    }
    lappend lines "rect 188 306 222 340"
    lappend lines "<< locali >>" "rect -181 -271 943 -237"
    foreach k $fingers {
        if {[lindex $roles $k] eq "D"} {
            set x1 [expr {58+88*$k}]
            lappend lines "rect [expr {$x1-2}] -237 [expr {$x1+32}] -94"
        }
    }
    foreach k $strip_ids { lappend lines "rect [expr {88*$k+12}] 8 [expr {88*$k+46}] 232" }
    lappend lines "rect 188 288 222 358"
    lappend lines "rect -181 -237 -147 437" "rect 909 -237 943 437" "rect -181 437 943 471"
    lappend lines "<< viali >>"
    foreach t $taps { lappend lines "rect $t" }
    set y {s {16 50} out {103 137} ref {184 218}}
    foreach k $strip_ids {
        lassign [dict get $y [lindex $strips $k]] y1 y2
        lappend lines "rect [expr {88*$k+12}] $y1 [expr {88*$k+46}] $y2"
    }
    lappend lines "rect 188 306 222 340"
    lappend lines "<< metal1 >>" "rect -187 -277 949 -231" "rect -187 -231 -141 431" "rect 903 -231 949 431" "rect -187 431 949 477"
    foreach net {s out ref} {
        set xs {}
        foreach k $strip_ids { if {[lindex $strips $k] eq $net} { lappend xs [expr {88*$k}] } }
        lassign [dict get $y $net] y1 y2
        set left [expr {[tcl::mathfunc::min {*}$xs]+6}]
        set right [expr {[tcl::mathfunc::max {*}$xs]+52}]
        if {$right - $left < 60} { incr left -20; incr right 20 }
        lappend lines "rect $left [expr {$y1-12}] $right [expr {$y2+12}]"
    }
    lappend lines "rect 182 230 228 352"
    lappend lines "<< labels >>"
    lappend lines "flabel poly 380 272 400 290 0 FreeSans 80 0 0 0 ref" "port 1 nsew signal bidirectional"
    set ox [expr {88*[lsearch [lmap k $strip_ids {lindex $strips $k}] out]}]
    set outstrip [lindex $strip_ids [lsearch [lmap k $strip_ids {lindex $strips $k}] out]]
    set ox [expr {88*$outstrip+19}]
    lappend lines "flabel metal1 $ox 107 [expr {$ox+20}] 133 0 FreeSans 80 0 0 0 out" "port 2 nsew signal bidirectional"
    lappend lines "flabel metal1 459 20 479 46 0 FreeSans 80 0 0 0 s" "port 3 nsew signal bidirectional"
    lappend lines "flabel metal1 371 -270 391 -238 0 FreeSans 80 0 0 0 vss" "port 4 nsew ground bidirectional"
    lappend lines "<< properties >>" "string FIXED_BBOX -198 -288 960 488" \
        "string generated_by tests/cases/mirror_cases.tcl" \
        "string colmatch_groups out [llength [lsearch -all $roles O]] ref [llength [lsearch -all $roles R]]" "<< end >>"
    join $lines \n
}
set r12 {D R R O O O O D}
set s12 {s s ref s out s out s s}
set r21 {D R R R R O O D}
set s21 {s s ref s ref s out s s}
foreach {name roles strips l r} [list mirror_1x2 $r12 $s12 1 1 mirror_2x1 $r21 $s21 1 1 mirror_no_left_dummy $r12 $s12 0 1 mirror_no_right_dummy $r12 $s12 1 0] {
    set handle [open [file join [file dirname [info script]] $name.mag] w]
    puts $handle [emit $roles $strips $l $r]
    close $handle
}
