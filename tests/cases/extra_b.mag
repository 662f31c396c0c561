magic
tech sky130A
magscale 1 2
timestamp 1798173299
<< nmos >>
rect 58 0 88 84
rect 146 0 176 84
rect 234 0 264 84
rect 322 0 352 84
rect 410 0 440 84
rect 498 0 528 84
rect 586 0 616 84
<< ndiff >>
rect 0 0 58 84
rect 88 0 146 84
rect 176 0 234 84
rect 264 0 322 84
rect 352 0 410 84
rect 440 0 498 84
rect 528 0 586 84
rect 616 0 674 84
<< ndiffc >>
rect 12 25 46 59
rect 100 25 134 59
rect 188 25 222 59
rect 276 25 310 59
rect 364 25 398 59
rect 452 25 486 59
rect 540 25 574 59
rect 628 25 662 59
<< psubdiff >>
rect -198 -288 872 -220
rect -198 -220 -130 250
rect 804 -220 872 250
rect -198 250 872 318
<< psubdiffcont >>
rect 150 -271 184 -237
rect 320 -271 354 -237
rect 490 -271 524 -237
rect -181 -17 -147 17
rect 821 -17 855 17
rect 150 267 184 301
rect 320 267 354 301
rect 490 267 524 301
<< poly >>
rect 40 -154 106 -100
rect 568 -154 634 -100
rect 58 -100 88 0
rect 586 -100 616 0
rect 322 -98 440 -68
rect 322 -68 352 0
rect 410 -68 440 0
rect 146 -26 176 0
rect 234 -26 264 0
rect 498 -26 528 0
rect 58 84 88 110
rect 322 84 352 110
rect 410 84 440 110
rect 586 84 616 110
rect 146 84 176 152
rect 234 84 264 152
rect 498 84 528 152
rect 146 152 528 182
<< polycont >>
rect 56 -144 90 -110
rect 584 -144 618 -110
<< locali >>
rect -181 -271 855 -237
rect 56 -237 90 -94
rect 584 -237 618 -94
rect 12 5 46 79
rect 100 5 134 79
rect 188 5 222 79
rect 276 5 310 79
rect 364 5 398 79
rect 452 5 486 79
rect 540 5 574 79
rect 628 5 662 79
rect -181 -237 -147 267
rect 821 -237 855 267
rect -181 267 855 301
<< viali >>
rect 150 -271 184 -237
rect 320 -271 354 -237
rect 490 -271 524 -237
rect -181 -17 -147 17
rect 821 -17 855 17
rect 150 267 184 301
rect 320 267 354 301
rect 490 267 524 301
<< metal1 >>
rect -187 -277 861 -231
rect -187 -231 -141 261
rect 815 -231 861 261
rect -187 261 861 307
<< labels >>
flabel poly 371 -90 391 -76 0 FreeSans 80 0 0 0 ga
port 1 nsew signal input
flabel poly 195 160 215 174 0 FreeSans 80 0 0 0 gb
port 2 nsew signal input
flabel metal1 403 -270 423 -238 0 FreeSans 80 0 0 0 vss
port 3 nsew ground bidirectional
<< properties >>
string colmatch_groups ga 2 gb 3
<< end >>
