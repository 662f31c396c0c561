magic
tech sky130A
magscale 1 2
timestamp 1798173299
<< checkpaint >>
rect -1458 -1548 2044 1578
<< nmos >>
rect 58 0 88 84
rect 146 0 176 84
rect 234 0 264 84
rect 322 0 352 84
rect 410 0 440 84
rect 498 0 528 84
<< ndiff >>
rect 0 0 58 84
rect 88 0 146 84
rect 176 0 234 84
rect 264 0 322 84
rect 352 0 410 84
rect 440 0 498 84
rect 528 0 586 84
<< ndiffc >>
rect 12 25 46 59
rect 100 25 134 59
rect 188 25 222 59
rect 276 25 310 59
rect 364 25 398 59
rect 452 25 486 59
rect 540 25 574 59
<< psubdiff >>
rect -198 -288 784 -220
rect -198 -220 -130 250
rect 716 -220 784 250
rect -198 250 784 318
<< psubdiffcont >>
rect 47 -271 81 -237
rect 276 -271 310 -237
rect 505 -271 539 -237
rect -181 -17 -147 17
rect 733 -17 767 17
rect 47 267 81 301
rect 276 267 310 301
rect 505 267 539 301
<< poly >>
rect 40 -154 106 -100
rect 492 -154 558 -100
rect 58 -100 88 0
rect 498 -100 528 0
rect 234 -98 440 -68
rect 234 -68 264 0
rect 410 -68 440 0
rect 146 -26 176 0
rect 322 -26 352 0
rect 58 84 88 110
rect 234 84 264 110
rect 410 84 440 110
rect 498 84 528 110
rect 146 84 176 152
rect 322 84 352 152
rect 146 152 352 182
<< polycont >>
rect 56 -144 90 -110
rect 508 -144 542 -110
<< locali >>
rect -181 -271 767 -237
rect 56 -237 90 -94
rect 508 -237 542 -94
rect 12 5 46 79
rect 100 5 134 79
rect 188 5 222 79
rect 276 5 310 79
rect 364 5 398 79
rect 452 5 486 79
rect 540 5 574 79
rect -181 -237 -147 267
rect 733 -237 767 267
rect -181 267 767 301
<< viali >>
rect 47 -271 81 -237
rect 276 -271 310 -237
rect 505 -271 539 -237
rect -181 -17 -147 17
rect 733 -17 767 17
rect 47 267 81 301
rect 276 267 310 301
rect 505 267 539 301
<< metal1 >>
rect -187 -277 773 -231
rect -187 -231 -141 261
rect 727 -231 773 261
rect -187 261 773 307
<< labels >>
flabel poly 239 160 259 174 0 FreeSans 80 0 0 0 ga
port 1 nsew signal input
flabel poly 327 -90 347 -76 0 FreeSans 80 0 0 0 gb
port 2 nsew signal input
flabel metal1 283 -270 303 -238 0 FreeSans 80 0 0 0 vss
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX -198 -288 784 318
string colmatch_groups ga 2 gb 2
<< end >>
