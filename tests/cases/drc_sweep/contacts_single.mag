magic
tech sky130A
magscale 1 2
timestamp 1798225020
<< poly >>
rect 0 0 400 66
<< polycont >>
rect 16 16 50 50
rect 88 16 122 50
<< locali >>
rect 0 16 400 50
<< end >>
