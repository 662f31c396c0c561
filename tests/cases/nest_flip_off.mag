magic
tech sky130A
magscale 1 2
timestamp 1798199092
use nest_flip_off_mid  BIAS
timestamp 1798199092
transform 1 0 1000 0 1 12000
box 0 0 100 100
use mim_aabb  CC
timestamp 1798199092
transform -1 0 12305 0 1 4028
box 0 0 100 100
<< properties >>
string colmatch_case hand-written: nest_flip_off_mid moved and the MiM array AABB sideways
<< end >>
