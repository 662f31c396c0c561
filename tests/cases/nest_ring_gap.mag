magic
tech sky130A
timestamp 1798199092
use nest_ring_gap_mid  BIAS
timestamp 1798199092
transform 1 0 500 0 1 700
box 0 0 100 100
<< properties >>
string colmatch_case hand-written: nest_ring_gap_mid moved, in units of 10 nm
<< end >>
