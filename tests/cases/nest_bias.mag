magic
tech sky130A
magscale 1 2
timestamp 1798199092
use mirror_ok  MIRROR
timestamp 1798199092
transform -1 0 3000 0 1 0
box 0 0 100 100
use pair_ok  PAIR
timestamp 1798199092
transform 1 0 5000 0 1 0
box 0 0 100 100
<< properties >>
string colmatch_case hand-written: a mirror drawn sideways and a pair as drawn, used by nest_ota
<< end >>
