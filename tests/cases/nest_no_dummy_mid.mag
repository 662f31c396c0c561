magic
tech sky130A
magscale 1 2
timestamp 1798199092
use no_left_dummy  ROW
timestamp 1798199092
transform -1 0 2000 0 1 0
box 0 0 100 100
use no_left_dummy  ROWTURN
timestamp 1798199092
transform 0 -1 5000 1 0 0
box 0 0 100 100
<< properties >>
string colmatch_case hand-written: a row without its left dummy sideways and turned by 90 degrees
<< end >>
