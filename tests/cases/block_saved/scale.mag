magic
tech sky130A
magscale 1 1
<< labels >>
flabel metal3 0 0 60 60 0 FreeSans 320 0 0 0 vdd
port 1 nsew signal bidirectional
<< end >>
