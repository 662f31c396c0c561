magic
tech sky130A
magscale 1 2
timestamp 1798199092
use block_ok  INNER
timestamp 1798199092
transform 1 0 0 0 1 0
box 0 0 100 100
use pair_metal1_bottom  LOWER
timestamp 1798199092
transform 1 0 0 0 1 5000
box 0 0 100 100
<< properties >>
string colmatch_case tests/cases/check_cases.tcl: block_ok and a pair with a metal1 gap, one level down
<< end >>
