magic
tech sky130A
magscale 1 2
timestamp 1798173299
<< nmos >>
rect 58 0 88 84
rect 146 0 176 84
rect 234 0 264 84
rect 322 0 352 84
rect 528 0 558 84
rect 616 0 646 84
rect 704 0 734 84
rect 792 0 822 84
<< ndiff >>
rect 0 0 58 84
rect 88 0 146 84
rect 176 0 234 84
rect 264 0 322 84
rect 352 0 410 84
rect 470 0 528 84
rect 558 0 616 84
rect 646 0 704 84
rect 734 0 792 84
rect 822 0 880 84
<< ndiffc >>
rect 12 25 46 59
rect 100 25 134 59
rect 188 25 222 59
rect 276 25 310 59
rect 364 25 398 59
rect 482 25 516 59
rect 570 25 604 59
rect 658 25 692 59
rect 746 25 780 59
rect 834 25 868 59
<< psubdiff >>
rect -198 -288 1078 -220
rect -198 -220 -130 250
rect 1010 -220 1078 250
rect -198 250 1078 318
<< psubdiffcont >>
rect 153 -271 187 -237
rect 423 -271 457 -237
rect 693 -271 727 -237
rect -181 -17 -147 17
rect 1027 -17 1061 17
rect 153 267 187 301
rect 423 267 457 301
rect 693 267 727 301
<< poly >>
rect 40 -154 106 -100
rect 304 -154 370 -100
rect 498 -154 564 -100
rect 786 -154 852 -100
rect 58 -100 88 0
rect 322 -100 352 0
rect 528 -100 558 0
rect 792 -100 822 0
rect 616 -98 734 -68
rect 616 -68 646 0
rect 704 -68 734 0
rect 146 -26 176 0
rect 234 -26 264 0
rect 58 84 88 110
rect 322 84 352 110
rect 528 84 558 110
rect 616 84 646 110
rect 704 84 734 110
rect 792 84 822 110
rect 146 84 176 152
rect 234 84 264 152
rect 146 152 264 182
<< polycont >>
rect 56 -144 90 -110
rect 320 -144 354 -110
rect 514 -144 548 -110
rect 802 -144 836 -110
<< locali >>
rect -181 -271 1061 -237
rect 56 -237 90 -94
rect 320 -237 354 -94
rect 514 -237 548 -94
rect 802 -237 836 -94
rect 12 5 46 79
rect 100 5 134 79
rect 188 5 222 79
rect 276 5 310 79
rect 364 5 398 79
rect 482 5 516 79
rect 570 5 604 79
rect 658 5 692 79
rect 746 5 780 79
rect 834 5 868 79
rect -181 -237 -147 267
rect 1027 -237 1061 267
rect -181 267 1061 301
<< viali >>
rect 153 -271 187 -237
rect 423 -271 457 -237
rect 693 -271 727 -237
rect -181 -17 -147 17
rect 1027 -17 1061 17
rect 153 267 187 301
rect 423 267 457 301
rect 693 267 727 301
<< metal1 >>
rect -187 -277 1067 -231
rect -187 -231 -141 261
rect 1021 -231 1067 261
rect -187 261 1067 307
<< labels >>
flabel poly 195 160 215 174 0 FreeSans 80 0 0 0 ga
port 1 nsew signal input
flabel poly 665 -90 685 -76 0 FreeSans 80 0 0 0 gb
port 2 nsew signal input
flabel metal1 423 -270 443 -238 0 FreeSans 80 0 0 0 vss
port 3 nsew ground bidirectional
<< properties >>
string colmatch_groups ga 2 gb 2
<< end >>
