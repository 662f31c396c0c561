magic
tech sky130A
magscale 1 2
timestamp 1798199092
use pair_metal1_bottom  PAIR
timestamp 1798199092
transform -1 0 3000 0 1 0
box 0 0 100 100
use ring_gap  RING
timestamp 1798199092
transform 0 1 6000 -1 0 0
box 0 0 100 100
<< properties >>
string colmatch_case hand-written: a pair with a metal1 gap sideways and a ring with a gap turned by 90 degrees
<< end >>
