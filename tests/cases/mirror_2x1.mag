magic
tech sky130A
magscale 1 2
timestamp 1798173299
<< checkpaint >>
rect -1458 -1548 2220 1748
<< nmos >>
rect 58 0 88 240
rect 146 0 176 240
rect 234 0 264 240
rect 322 0 352 240
rect 410 0 440 240
rect 498 0 528 240
rect 586 0 616 240
rect 674 0 704 240
<< ndiff >>
rect 0 0 58 240
rect 88 0 146 240
rect 176 0 234 240
rect 264 0 322 240
rect 352 0 410 240
rect 440 0 498 240
rect 528 0 586 240
rect 616 0 674 240
rect 704 0 762 240
<< ndiffc >>
rect 12 24 46 216
rect 100 24 134 216
rect 188 24 222 216
rect 276 24 310 216
rect 364 24 398 216
rect 452 24 486 216
rect 540 24 574 216
rect 628 24 662 216
rect 716 24 750 216
<< psubdiff >>
rect -198 -288 960 -220
rect -198 -220 -130 420
rect 892 -220 960 420
rect -198 420 960 488
<< psubdiffcont >>
rect 47 -271 81 -237
rect 364 -271 398 -237
rect 681 -271 715 -237
rect -181 83 -147 117
rect 909 83 943 117
rect 47 437 81 471
rect 364 437 398 471
rect 681 437 715 471
<< poly >>
rect 40 -154 106 -100
rect 58 -100 88 0
rect 58 240 88 266
rect 146 -26 176 0
rect 146 240 176 266
rect 234 -26 264 0
rect 234 240 264 266
rect 322 -26 352 0
rect 322 240 352 266
rect 410 -26 440 0
rect 410 240 440 266
rect 498 -26 528 0
rect 498 240 528 266
rect 586 -26 616 0
rect 586 240 616 266
rect 656 -154 722 -100
rect 674 -100 704 0
rect 674 240 704 266
rect 146 266 616 296
rect 172 296 238 350
<< polycont >>
rect 56 -144 90 -110
rect 672 -144 706 -110
rect 188 306 222 340
<< locali >>
rect -181 -271 943 -237
rect 56 -237 90 -94
rect 672 -237 706 -94
rect 12 8 46 232
rect 100 8 134 232
rect 188 8 222 232
rect 276 8 310 232
rect 364 8 398 232
rect 452 8 486 232
rect 540 8 574 232
rect 628 8 662 232
rect 716 8 750 232
rect 188 288 222 358
rect -181 -237 -147 437
rect 909 -237 943 437
rect -181 437 943 471
<< viali >>
rect 47 -271 81 -237
rect 364 -271 398 -237
rect 681 -271 715 -237
rect -181 83 -147 117
rect 909 83 943 117
rect 47 437 81 471
rect 364 437 398 471
rect 681 437 715 471
rect 12 16 46 50
rect 100 16 134 50
rect 188 184 222 218
rect 276 16 310 50
rect 364 184 398 218
rect 452 16 486 50
rect 540 103 574 137
rect 628 16 662 50
rect 716 16 750 50
rect 188 306 222 340
<< metal1 >>
rect -187 -277 949 -231
rect -187 -231 -141 431
rect 903 -231 949 431
rect -187 431 949 477
rect 6 4 756 62
rect 514 91 600 149
rect 182 172 404 230
rect 182 230 228 352
<< labels >>
flabel poly 380 272 400 290 0 FreeSans 80 0 0 0 ref
port 1 nsew signal bidirectional
flabel metal1 547 107 567 133 0 FreeSans 80 0 0 0 out
port 2 nsew signal bidirectional
flabel metal1 459 20 479 46 0 FreeSans 80 0 0 0 s
port 3 nsew signal bidirectional
flabel metal1 371 -270 391 -238 0 FreeSans 80 0 0 0 vss
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX -198 -288 960 488
string generated_by tests/cases/mirror_cases.tcl
string colmatch_groups out 2 ref 4
<< end >>
