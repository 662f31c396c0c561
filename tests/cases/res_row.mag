magic
tech sky130A
magscale 1 2
timestamp 1798176377
<< checkpaint >>
rect -1438 -1438 2200 2702
<< psubdiff >>
rect -178 1418 940 1442
rect -178 -154 -154 1418
rect -178 -178 940 -154
rect -120 1360 882 1384
rect -120 -96 -96 1360
rect -120 -120 882 -96
rect 858 -96 882 1360
rect 916 -154 940 1418
<< psubdiffcont >>
rect -154 1384 916 1418
rect -154 -120 -120 1384
rect -154 -154 916 -120
rect 882 -120 916 1384
<< xpolycontact >>
rect 0 832 138 1264
rect 0 0 138 432
rect 208 832 346 1264
rect 208 0 346 432
rect 416 832 554 1264
rect 416 0 554 432
rect 624 832 762 1264
rect 624 0 762 432
<< xpolyres >>
rect 0 432 138 832
rect 208 432 346 832
rect 416 432 554 832
rect 624 432 762 832
<< locali >>
rect -178 1418 940 1442
rect -178 -154 -154 1418
rect -178 -178 940 -154
rect -120 1360 882 1384
rect -120 -96 -96 1360
rect -120 -120 882 -96
rect 858 -96 882 1360
rect 916 -154 940 1418
<< viali >>
rect -154 1384 916 1418
rect -154 -120 -120 1384
rect -154 -154 916 -120
rect 6 844 132 1252
rect 6 12 132 420
rect 214 844 340 1252
rect 214 12 340 420
rect 422 844 548 1252
rect 422 12 548 420
rect 630 844 756 1252
rect 630 12 756 420
rect 882 -120 916 1384
<< metal1 >>
rect -178 1418 940 1442
rect -178 -154 -154 1418
rect -178 -178 940 -154
rect -120 1360 882 1384
rect -120 1264 -96 1360
rect -120 1252 138 1264
rect -120 844 6 1252
rect -120 832 138 844
rect -120 432 -96 832
rect -120 420 138 432
rect -120 12 6 420
rect -120 0 138 12
rect -120 -96 -96 0
rect -120 -120 882 -96
rect 132 844 138 1252
rect 132 12 138 420
rect 208 1252 554 1264
rect 208 844 214 1252
rect 208 832 554 844
rect 208 420 346 432
rect 208 12 214 420
rect 208 0 346 12
rect 340 844 422 1252
rect 340 12 346 420
rect 416 420 554 432
rect 416 12 422 420
rect 416 0 554 12
rect 548 844 554 1252
rect 548 12 554 420
rect 624 1252 882 1264
rect 624 844 630 1252
rect 624 832 882 844
rect 624 420 882 432
rect 624 12 630 420
rect 624 0 882 12
rect 756 844 882 1252
rect 756 12 882 420
rect 858 1264 882 1360
rect 858 432 882 832
rect 858 -96 882 0
rect 916 -154 940 1418
<< labels >>
flabel metal1 208 66 346 366 0 FreeSans 320 0 0 0 a
port 1 nsew signal bidirectional
flabel metal1 416 66 554 366 0 FreeSans 320 0 0 0 b
port 2 nsew signal bidirectional
flabel metal1 -178 480 -96 780 0 FreeSans 320 0 0 0 sub
port 3 nsew signal bidirectional
<< properties >>
string generated_by tests/cases/passive_cases.tcl
<< end >>
