magic
tech sky130A
magscale 1 2
timestamp 1798199092
use nest_bias  BIAS
timestamp 1798199092
transform 1 0 0 0 1 10000
box 0 0 100 100
use nest_bias  BIASFLIP
timestamp 1798199092
transform -1 0 60000 0 1 10000
box 0 0 100 100
use mim_abba  CC
timestamp 1798199092
transform -1 0 24305 0 1 4028
box 0 0 100 100
use pair_ok  PAIR
timestamp 1798199092
transform -1 0 34000 0 1 0
box 0 0 100 100
<< properties >>
string colmatch_case hand-written: nest_bias as drawn and sideways, a MiM array and a pair sideways
<< end >>
