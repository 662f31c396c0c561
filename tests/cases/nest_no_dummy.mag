magic
tech sky130A
magscale 1 2
timestamp 1798199092
use nest_no_dummy_mid  BIAS
timestamp 1798199092
transform 1 0 0 0 1 0
box 0 0 100 100
<< properties >>
string colmatch_case hand-written: nest_no_dummy_mid as drawn
<< end >>
