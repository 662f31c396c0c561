magic
tech sky130A
magscale 1 2
timestamp 1798199092
use pair_ok  PAIR
timestamp 1798199092
transform 1 0 0 0 1 0
box 0 0 100 100
use check_cases_nocell  GONE
timestamp 1798199092
transform 1 0 5000 0 1 0
box 0 0 100 100
<< properties >>
string colmatch_case hand-written: a pair and a use of a cell that has no file
<< end >>
