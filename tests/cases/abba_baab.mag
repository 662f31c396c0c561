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
rect 58 -250 88 -166
rect 146 -250 176 -166
rect 234 -250 264 -166
rect 322 -250 352 -166
rect 410 -250 440 -166
rect 498 -250 528 -166
<< ndiff >>
rect 0 0 58 84
rect 88 0 146 84
rect 176 0 234 84
rect 264 0 322 84
rect 352 0 410 84
rect 440 0 498 84
rect 528 0 586 84
rect 0 -250 58 -166
rect 88 -250 146 -166
rect 176 -250 234 -166
rect 264 -250 322 -166
rect 352 -250 410 -166
rect 440 -250 498 -166
rect 528 -250 586 -166
<< ndiffc >>
rect 12 25 46 59
rect 100 25 134 59
rect 188 25 222 59
rect 276 25 310 59
rect 364 25 398 59
rect 452 25 486 59
rect 540 25 574 59
rect 12 -225 46 -191
rect 100 -225 134 -191
rect 188 -225 222 -191
rect 276 -225 310 -191
rect 364 -225 398 -191
rect 452 -225 486 -191
rect 540 -225 574 -191
<< psubdiff >>
rect -198 -538 784 -470
rect -198 -470 -130 250
rect 716 -470 784 250
rect -198 250 784 318
<< psubdiffcont >>
rect 47 -521 81 -487
rect 276 -521 310 -487
rect 505 -521 539 -487
rect -181 -127 -147 -93
rect 733 -127 767 -93
rect 47 267 81 301
rect 276 267 310 301
rect 505 267 539 301
<< poly >>
rect 40 -404 106 -350
rect 260 -402 326 -348
rect 480 -404 546 -350
rect 58 -350 88 -250
rect 498 -350 528 -250
rect 234 -348 352 -318
rect 234 -318 264 -250
rect 322 -318 352 -250
rect 146 -276 176 -250
rect 410 -276 440 -250
rect 58 -166 88 0
rect 498 -166 528 0
rect 146 -166 176 -98
rect 410 -166 440 -98
rect 234 -166 264 -140
rect 322 -166 352 -140
rect 146 -98 440 -68
rect 234 -68 264 0
rect 322 -68 352 0
rect 146 -26 176 0
rect 410 -26 440 0
rect 58 84 88 110
rect 234 84 264 110
rect 322 84 352 110
rect 498 84 528 110
rect 146 84 176 152
rect 410 84 440 152
rect 146 152 440 182
rect 260 156 326 210
<< polycont >>
rect 56 -394 90 -360
rect 276 -392 310 -358
rect 496 -394 530 -360
rect 276 166 310 200
<< locali >>
rect -181 -521 767 -487
rect 56 -487 90 -344
rect 496 -487 530 -344
rect 276 -408 310 -342
rect 12 -245 46 -171
rect 100 -245 134 -171
rect 188 -245 222 -171
rect 276 -245 310 -171
rect 364 -245 398 -171
rect 452 -245 486 -171
rect 540 -245 574 -171
rect 12 5 46 79
rect 100 5 134 79
rect 188 5 222 79
rect 276 5 310 79
rect 364 5 398 79
rect 452 5 486 79
rect 540 5 574 79
rect 276 150 310 216
rect -181 -487 -147 267
rect 733 -487 767 267
rect -181 267 767 301
<< viali >>
rect 47 -521 81 -487
rect 276 -521 310 -487
rect 505 -521 539 -487
rect 276 -392 310 -358
rect -181 -127 -147 -93
rect 733 -127 767 -93
rect 276 166 310 200
rect 47 267 81 301
rect 276 267 310 301
rect 505 267 539 301
<< metal1 >>
rect -187 -527 773 -481
rect -187 -481 -141 261
rect 727 -481 773 261
rect 270 -404 316 212
rect -187 261 773 307
<< labels >>
flabel poly 190 160 210 174 0 FreeSans 80 0 0 0 ga
port 1 nsew signal input
flabel poly 283 -90 303 -76 0 FreeSans 80 0 0 0 gb
port 2 nsew signal input
flabel metal1 383 -526 403 -482 0 FreeSans 80 0 0 0 vss
port 3 nsew ground bidirectional
<< properties >>
string colmatch_groups ga 4 gb 4
<< end >>
