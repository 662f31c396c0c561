magic
tech sky130A
magscale 1 2
timestamp 1798199089
<< checkpaint >>
rect -1542 -1422 2248 2640
<< nmos >>
rect 53 839 83 923
rect 139 839 169 923
rect 225 839 255 923
rect 311 839 341 923
rect 397 839 427 923
rect 483 839 513 923
rect 53 209 83 293
rect 139 209 169 293
rect 225 209 255 293
rect 311 209 341 293
rect 397 209 427 293
rect 483 209 513 293
<< ndiff >>
rect 0 911 53 923
rect 0 851 8 911
rect 42 851 53 911
rect 0 839 53 851
rect 83 911 139 923
rect 83 851 94 911
rect 128 851 139 911
rect 83 839 139 851
rect 169 911 225 923
rect 169 851 180 911
rect 214 851 225 911
rect 169 839 225 851
rect 255 911 311 923
rect 255 851 266 911
rect 300 851 311 911
rect 255 839 311 851
rect 341 911 397 923
rect 341 851 352 911
rect 386 851 397 911
rect 341 839 397 851
rect 427 911 483 923
rect 427 851 438 911
rect 472 851 483 911
rect 427 839 483 851
rect 513 911 566 923
rect 513 851 524 911
rect 558 851 566 911
rect 513 839 566 851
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
rect 341 281 397 293
rect 341 221 352 281
rect 386 221 397 281
rect 341 209 397 221
rect 427 281 483 293
rect 427 221 438 281
rect 472 221 483 281
rect 427 209 483 221
rect 513 281 566 293
rect 513 221 524 281
rect 558 221 566 281
rect 513 209 566 221
<< ndiffc >>
rect 8 851 42 911
rect 94 851 128 911
rect 180 851 214 911
rect 266 851 300 911
rect 352 851 386 911
rect 438 851 472 911
rect 524 851 558 911
rect 8 221 42 281
rect 94 221 128 281
rect 180 221 214 281
rect 266 221 300 281
rect 352 221 386 281
rect 438 221 472 281
rect 524 221 558 281
<< psubdiff >>
rect -282 1356 988 1380
rect -282 -138 -258 1356
rect -224 1298 930 1322
rect -224 -80 -200 1298
rect 906 -80 930 1298
rect -224 -104 930 -80
rect 964 -138 988 1356
rect -282 -162 988 -138
<< psubdiffcont >>
rect -258 1322 964 1356
rect -258 -104 -224 1322
rect 930 -104 964 1322
rect -258 -138 964 -104
<< poly >>
rect 139 1202 255 1218
rect 139 1168 180 1202
rect 214 1168 255 1202
rect 139 1152 255 1168
rect 53 923 83 949
rect 139 923 169 1152
rect 225 923 255 1152
rect 311 1202 427 1218
rect 311 1168 352 1202
rect 386 1168 427 1202
rect 311 1152 427 1168
rect 311 923 341 1152
rect 397 923 427 1152
rect 483 923 513 949
rect 53 696 83 839
rect 139 813 169 839
rect 225 813 255 839
rect 311 813 341 839
rect 397 813 427 839
rect 483 696 513 839
rect 33 680 533 696
rect 33 646 51 680
rect 85 646 481 680
rect 515 646 533 680
rect 33 630 533 646
rect 139 572 255 588
rect 139 538 180 572
rect 214 538 255 572
rect 139 522 255 538
rect 53 293 83 319
rect 139 293 169 522
rect 225 293 255 522
rect 311 572 427 588
rect 311 538 352 572
rect 386 538 427 572
rect 311 522 427 538
rect 311 293 341 522
rect 397 293 427 522
rect 483 293 513 319
rect 53 66 83 209
rect 139 183 169 209
rect 225 183 255 209
rect 311 183 341 209
rect 397 183 427 209
rect 483 66 513 209
rect 33 50 533 66
rect 33 16 51 50
rect 85 16 481 50
rect 515 16 533 50
rect 33 0 533 16
<< polycont >>
rect 180 1168 214 1202
rect 352 1168 386 1202
rect 51 646 85 680
rect 481 646 515 680
rect 180 538 214 572
rect 352 538 386 572
rect 51 16 85 50
rect 481 16 515 50
<< locali >>
rect -282 1356 988 1380
rect -282 -138 -258 1356
rect -224 1298 930 1322
rect -224 680 -200 1298
rect 164 1168 180 1202
rect 214 1168 352 1202
rect 386 1168 402 1202
rect 8 911 42 927
rect 8 766 42 851
rect 94 911 128 927
rect 94 766 128 851
rect 180 911 214 1082
rect 180 835 214 851
rect 266 911 300 927
rect 266 766 300 851
rect 352 911 386 996
rect 352 835 386 851
rect 438 911 472 927
rect 438 766 472 851
rect 524 911 558 927
rect 524 766 558 851
rect 906 680 930 1298
rect -224 646 51 680
rect 85 646 481 680
rect 515 646 930 680
rect -224 50 -200 646
rect 164 538 180 572
rect 214 538 352 572
rect 386 538 402 572
rect 8 281 42 297
rect 8 136 42 221
rect 94 281 128 297
rect 94 136 128 221
rect 180 281 214 452
rect 180 205 214 221
rect 266 281 300 297
rect 266 136 300 221
rect 352 281 386 366
rect 352 205 386 221
rect 438 281 472 297
rect 438 136 472 221
rect 524 281 558 297
rect 524 136 558 221
rect 906 50 930 646
rect -224 16 51 50
rect 85 16 481 50
rect 515 16 930 50
rect -224 -80 -200 16
rect 906 -80 930 16
rect -224 -104 930 -80
rect 964 -138 988 1356
rect -282 -162 988 -138
<< viali >>
rect -258 1322 964 1356
rect -258 -104 -224 1322
rect 180 1168 214 1202
rect 352 1168 386 1202
rect 180 1082 214 1116
rect 8 732 42 766
rect 352 996 386 1030
rect 94 732 128 766
rect 266 732 300 766
rect 438 732 472 766
rect 524 732 558 766
rect 51 646 85 680
rect 481 646 515 680
rect 180 538 214 572
rect 352 538 386 572
rect 352 366 386 400
rect 180 452 214 486
rect 8 102 42 136
rect 94 102 128 136
rect 266 102 300 136
rect 438 102 472 136
rect 524 102 558 136
rect 51 16 85 50
rect 481 16 515 50
rect 930 -104 964 1322
rect -258 -138 964 -104
<< metal1 >>
rect -282 1356 988 1380
rect -282 -138 -258 1356
rect -224 1298 930 1322
rect -224 692 -200 1298
rect -124 1211 398 1214
rect -124 1159 -116 1211
rect -64 1202 398 1211
rect -64 1168 180 1202
rect 214 1168 352 1202
rect 386 1168 398 1202
rect -64 1159 398 1168
rect -124 1156 398 1159
rect 168 1125 690 1128
rect 168 1116 630 1125
rect 168 1082 180 1116
rect 214 1082 630 1116
rect 168 1073 630 1082
rect 682 1073 690 1125
rect 168 1070 690 1073
rect -124 1039 398 1042
rect -124 987 -116 1039
rect -64 1030 398 1039
rect -64 996 352 1030
rect 386 996 398 1030
rect -64 987 398 996
rect -124 984 398 987
rect -4 775 830 778
rect -4 766 770 775
rect -4 732 8 766
rect 42 732 94 766
rect 128 732 266 766
rect 300 732 438 766
rect 472 732 524 766
rect 558 732 770 766
rect -4 723 770 732
rect 822 723 830 775
rect -4 720 830 723
rect 906 692 930 1298
rect -224 680 930 692
rect -224 646 51 680
rect 85 646 481 680
rect 515 646 930 680
rect -224 634 930 646
rect -224 62 -200 634
rect -124 581 398 584
rect -124 529 -116 581
rect -64 572 398 581
rect -64 538 180 572
rect 214 538 352 572
rect 386 538 398 572
rect -64 529 398 538
rect -124 526 398 529
rect 340 495 690 498
rect 340 486 630 495
rect 340 452 352 486
rect 386 452 630 486
rect 340 443 630 452
rect 682 443 690 495
rect 340 440 690 443
rect -124 409 226 412
rect -124 357 -116 409
rect -64 400 226 409
rect -64 366 180 400
rect 214 366 226 400
rect -64 357 226 366
rect -124 354 226 357
rect -4 145 830 148
rect -4 136 770 145
rect -4 102 8 136
rect 42 102 94 136
rect 128 102 266 136
rect 300 102 438 136
rect 472 102 524 136
rect 558 102 770 136
rect -4 93 770 102
rect 822 93 830 145
rect -4 90 830 93
rect 906 62 930 634
rect -224 50 930 62
rect -224 16 51 50
rect 85 16 481 50
rect 515 16 930 50
rect -224 4 930 16
rect -224 -80 -200 4
rect 906 -80 930 4
rect -224 -104 930 -80
rect 964 -138 988 1356
rect -282 -162 988 -138
rect 226 354 398 412
rect 168 440 340 498
rect 180 366 214 400
rect 352 452 386 486
<< via1 >>
rect -116 1159 -64 1211
rect 630 1073 682 1125
rect -116 987 -64 1039
rect 770 723 822 775
rect -116 529 -64 581
rect 630 443 682 495
rect -116 357 -64 409
rect 770 93 822 145
<< metal2 >>
rect -120 1211 -60 1219
rect -120 1159 -116 1211
rect -64 1159 -60 1211
rect -120 1039 -60 1159
rect -120 987 -116 1039
rect -64 987 -60 1039
rect -120 581 -60 987
rect -120 529 -116 581
rect -64 529 -60 581
rect -120 409 -60 529
rect 626 1125 686 1133
rect 626 1073 630 1125
rect 682 1073 686 1125
rect 626 495 686 1073
rect 626 443 630 495
rect 682 443 686 495
rect 626 435 686 443
rect 766 775 826 783
rect 766 723 770 775
rect 822 723 826 775
rect -120 357 -116 409
rect -64 357 -60 409
rect -120 349 -60 357
rect 766 145 826 723
rect 766 93 770 145
rect 822 93 826 145
rect 766 85 826 93
<< labels >>
flabel metal2 -120 754 -60 814 0 FreeSans 320 0 0 0 ref
port 1 nsew signal bidirectional
flabel metal2 626 754 686 814 0 FreeSans 320 0 0 0 out1
port 2 nsew signal bidirectional
flabel metal2 766 404 826 464 0 FreeSans 320 0 0 0 s
port 3 nsew signal bidirectional
flabel metal1 -282 578 -200 638 0 FreeSans 320 0 0 0 b
port 4 nsew signal bidirectional
<< properties >>
string colmatch_groups out1 4 ref 4
string colmatch_case tests/cases/check_cases.tcl from cm_mirror_nfet_w0p42_l0p15_r1x1_d1: drains of the two lower-row units swapped
<< end >>
