magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1000 -1000 1000 1000
<< metal1 >>
rect 0 0 100 50
rect 200 -20 260 40
<< labels >>
flabel metal1 -30 10 -10 30 0 FreeSans 160 0 0 0 a
<< end >>
