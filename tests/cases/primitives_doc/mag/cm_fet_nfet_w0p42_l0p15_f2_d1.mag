magic
tech sky130A
magscale 1 2
timestamp 1798200687
<< checkpaint >>
rect -1542 -1422 2076 1924
<< nmos >>
rect 53 209 83 293
rect 139 209 169 293
rect 225 209 255 293
rect 311 209 341 293
<< ndiff >>
rect 0 281 53 293
rect 0 221 8 281
rect 42 221 53 281
rect 0 209 53 221
rect 83 281 139 293
rect 83 221 94 281
rect 128 221 139 281
rect 83 209 139 221
rect 169 281 225 293
rect 169 221 180 281
rect 214 221 225 281
rect 169 209 225 221
rect 255 281 311 293
rect 255 221 266 281
rect 300 221 311 281
rect 255 209 311 221
rect 341 281 394 293
rect 341 221 352 281
rect 386 221 394 281
rect 341 209 394 221
<< ndiffc >>
rect 8 221 42 281
rect 94 221 128 281
rect 180 221 214 281
rect 266 221 300 281
rect 352 221 386 281
<< psubdiff >>
rect -282 640 816 664
rect -282 -138 -258 640
rect -224 582 758 606
rect -224 -80 -200 582
rect 734 -80 758 582
rect -224 -104 758 -80
rect 792 -138 816 640
rect -282 -162 816 -138
<< psubdiffcont >>
rect -258 606 792 640
rect -258 -104 -224 606
rect 758 -104 792 606
rect -258 -138 792 -104
<< poly >>
rect 139 486 255 502
rect 139 452 180 486
rect 214 452 255 486
rect 139 436 255 452
rect 53 293 83 319
rect 139 293 169 436
rect 225 293 255 436
rect 311 293 341 319
rect 53 66 83 209
rect 139 183 169 209
rect 225 183 255 209
rect 311 66 341 209
rect 33 50 361 66
rect 33 16 51 50
rect 85 16 309 50
rect 343 16 361 50
rect 33 0 361 16
<< polycont >>
rect 180 452 214 486
rect 51 16 85 50
rect 309 16 343 50
<< locali >>
rect -282 640 816 664
rect -282 -138 -258 640
rect -224 582 758 606
rect -224 50 -200 582
rect 164 452 180 486
rect 214 452 230 486
rect 8 281 42 297
rect 8 136 42 221
rect 94 281 128 297
rect 94 136 128 221
rect 180 281 214 366
rect 180 205 214 221
rect 266 281 300 297
rect 266 136 300 221
rect 352 281 386 297
rect 352 136 386 221
rect 734 50 758 582
rect -224 16 51 50
rect 85 16 309 50
rect 343 16 758 50
rect -224 -80 -200 16
rect 734 -80 758 16
rect -224 -104 758 -80
rect 792 -138 816 640
rect -282 -162 816 -138
<< viali >>
rect -258 606 792 640
rect -258 -104 -224 606
rect 180 452 214 486
rect 180 366 214 400
rect 8 102 42 136
rect 94 102 128 136
rect 266 102 300 136
rect 352 102 386 136
rect 51 16 85 50
rect 309 16 343 50
rect 758 -104 792 606
rect -258 -138 792 -104
<< metal1 >>
rect -282 640 816 664
rect -282 -138 -258 640
rect -224 582 758 606
rect -224 62 -200 582
rect -124 495 226 498
rect -124 443 -116 495
rect -64 486 226 495
rect -64 452 180 486
rect 214 452 226 486
rect -64 443 226 452
rect -124 440 226 443
rect 168 409 518 412
rect 168 400 458 409
rect 168 366 180 400
rect 214 366 458 400
rect 168 357 458 366
rect 510 357 518 409
rect 168 354 518 357
rect -4 145 658 148
rect -4 136 598 145
rect -4 102 8 136
rect 42 102 94 136
rect 128 102 266 136
rect 300 102 352 136
rect 386 102 598 136
rect -4 93 598 102
rect 650 93 658 145
rect -4 90 658 93
rect 734 62 758 582
rect -224 50 758 62
rect -224 16 51 50
rect 85 16 309 50
rect 343 16 758 50
rect -224 4 758 16
rect -224 -80 -200 4
rect 734 -80 758 4
rect -224 -104 758 -80
rect 792 -138 816 640
rect -282 -162 816 -138
<< via1 >>
rect -116 443 -64 495
rect 458 357 510 409
rect 598 93 650 145
<< metal2 >>
rect -120 495 -60 503
rect -120 443 -116 495
rect -64 443 -60 495
rect -120 435 -60 443
rect 454 409 514 417
rect 454 357 458 409
rect 510 357 514 409
rect 454 349 514 357
rect 594 145 654 153
rect 594 93 598 145
rect 650 93 654 145
rect 594 85 654 93
<< labels >>
flabel metal2 454 352 514 412 0 FreeSans 320 0 0 0 d
port 1 nsew signal bidirectional
flabel metal2 -120 438 -60 498 0 FreeSans 320 0 0 0 g
port 2 nsew signal bidirectional
flabel metal2 594 88 654 148 0 FreeSans 320 0 0 0 s
port 3 nsew signal bidirectional
flabel metal1 -282 220 -200 280 0 FreeSans 320 0 0 0 b
port 4 nsew signal bidirectional
<< end >>
