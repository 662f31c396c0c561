magic
tech sky130A
timestamp 1798200688
<< checkpaint >>
rect -719 -719 894 1186
<< psubdiff >>
rect -89 544 264 556
rect -89 -77 -77 544
rect -60 515 235 527
rect -60 -48 -48 515
rect 223 -48 235 515
rect -60 -60 235 -48
rect 252 -77 264 544
rect -89 -89 264 -77
<< psubdiffcont >>
rect -77 527 252 544
rect -77 -60 -60 527
rect 235 -60 252 527
rect -77 -77 252 -60
<< xpolycontact >>
rect 0 251 35 467
rect 0 0 35 216
rect 70 251 105 467
rect 70 0 105 216
rect 140 251 175 467
rect 140 0 175 216
<< xpolyres >>
rect 0 216 35 251
rect 70 216 105 251
rect 140 216 175 251
<< locali >>
rect -89 544 264 556
rect -89 -77 -77 544
rect -60 515 235 527
rect -60 -48 -48 515
rect 223 -48 235 515
rect -60 -60 235 -48
rect 252 -77 264 544
rect -89 -89 264 -77
<< viali >>
rect -77 527 252 544
rect -77 -60 -60 527
rect 3 257 32 461
rect 73 257 102 461
rect 143 257 172 461
rect 3 6 32 210
rect 73 6 102 210
rect 143 6 172 210
rect 235 -60 252 527
rect -77 -77 252 -60
<< metal1 >>
rect -89 544 264 556
rect -89 -77 -77 544
rect -60 515 235 527
rect -60 467 -48 515
rect 223 467 235 515
rect -60 461 35 467
rect -60 257 3 461
rect 32 257 35 461
rect -60 251 35 257
rect 70 461 105 467
rect 70 257 73 461
rect 102 257 105 461
rect 70 251 105 257
rect 140 461 235 467
rect 140 257 143 461
rect 172 257 235 461
rect 140 251 235 257
rect -60 216 -48 251
rect 223 216 235 251
rect -60 210 35 216
rect -60 6 3 210
rect 32 6 35 210
rect -60 0 35 6
rect 70 210 105 216
rect 70 6 73 210
rect 102 6 105 210
rect 70 0 105 6
rect 140 210 235 216
rect 140 6 143 210
rect 172 6 235 210
rect 140 0 235 6
rect -60 -48 -48 0
rect 223 -48 235 0
rect -60 -60 235 -48
rect 252 -77 264 544
rect -89 -89 264 -77
<< labels >>
flabel metal1 70 93 105 123 0 FreeSans 160 0 0 0 a
port 1 nsew signal bidirectional
flabel metal1 70 344 105 374 0 FreeSans 160 0 0 0 b
port 2 nsew signal bidirectional
flabel metal1 -89 218 -48 248 0 FreeSans 160 0 0 0 sub
port 3 nsew signal bidirectional
<< end >>
