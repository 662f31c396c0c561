magic
tech sky130A
magscale 1 2
timestamp 1798199092
use pair_ok  PAIR
timestamp 1798199092
transform 1 0 0 0 1
box 0 0 100 100
<< properties >>
string colmatch_case hand-written: a use whose transform has five numbers
<< end >>
