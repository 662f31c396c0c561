magic
tech sky130A
magscale 1 2
timestamp 1798199092
use mirror_swap_lower  MIRROR
timestamp 1798199092
transform 0 -1 2000 1 0 0
box 0 0 100 100
<< properties >>
string colmatch_case tests/cases/check_cases.tcl: the mirror with swapped lower drains, turned by 90 degrees
<< end >>
