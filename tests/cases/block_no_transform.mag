magic
tech sky130A
magscale 1 2
timestamp 1798199092
use pair_ok  PAIR
timestamp 1798199092
box 0 0 100 100
<< properties >>
string colmatch_case tests/cases/check_cases.tcl: a use without its transform line
<< end >>
