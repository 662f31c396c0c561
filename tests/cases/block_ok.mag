magic
tech sky130A
magscale 1 2
timestamp 1798199092
use pair_ok  PAIR
timestamp 1798199092
transform 1 0 0 0 1 0
box 0 0 100 100
use pnp_ok  PNP
timestamp 1798199092
transform 0 -1 7000 1 0 0
box 0 0 100 100
use mirror_ok  MIRROR
timestamp 1798199092
transform -1 0 12000 0 -1 3000
box 0 0 100 100
<< properties >>
string colmatch_case tests/cases/check_cases.tcl: a pair as drawn, a pnp array turned by 90 degrees and a mirror by 180
<< end >>
