magic
tech sky130A
magscale 1 2
timestamp 1798199092
use extra_a  ROW
timestamp 1798199092
transform -1 0 12305 0 1 4028
box 0 0 100 100
<< properties >>
string colmatch_case hand-written: the row D A B B A A D sideways, used by nest_flip_off
<< end >>
