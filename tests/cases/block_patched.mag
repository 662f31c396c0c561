magic
tech sky130A
magscale 1 2
timestamp 1798199092
<< metal1 >>
rect -422 290 -340 340
use pair_metal1_left  PAIR
timestamp 1798199092
transform 1 0 0 0 1 0
box 0 0 100 100
<< properties >>
string colmatch_case tests/cases/check_cases.tcl: a pair with a metal1 gap on its left side that the block's metal1 closes
<< end >>
