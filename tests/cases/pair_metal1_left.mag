magic
tech sky130A
magscale 1 2
timestamp 1798199088
<< checkpaint >>
rect -1682 -1422 2388 2860
<< nmos >>
rect 53 1059 83 1143
rect 139 1059 169 1143
rect 225 1059 255 1143
rect 311 1059 341 1143
rect 397 1059 427 1143
rect 483 1059 513 1143
rect 53 319 83 403
rect 139 319 169 403
rect 225 319 255 403
rect 311 319 341 403
rect 397 319 427 403
rect 483 319 513 403
<< ndiff >>
rect 0 1131 53 1143
rect 0 1071 8 1131
rect 42 1071 53 1131
rect 0 1059 53 1071
rect 83 1131 139 1143
rect 83 1071 94 1131
rect 128 1071 139 1131
rect 83 1059 139 1071
rect 169 1131 225 1143
rect 169 1071 180 1131
rect 214 1071 225 1131
rect 169 1059 225 1071
rect 255 1131 311 1143
rect 255 1071 266 1131
rect 300 1071 311 1131
rect 255 1059 311 1071
rect 341 1131 397 1143
rect 341 1071 352 1131
rect 386 1071 397 1131
rect 341 1059 397 1071
rect 427 1131 483 1143
rect 427 1071 438 1131
rect 472 1071 483 1131
rect 427 1059 483 1071
rect 513 1131 566 1143
rect 513 1071 524 1131
rect 558 1071 566 1131
rect 513 1059 566 1071
rect 0 391 53 403
rect 0 331 8 391
rect 42 331 53 391
rect 0 319 53 331
rect 83 391 139 403
rect 83 331 94 391
rect 128 331 139 391
rect 83 319 139 331
rect 169 391 225 403
rect 169 331 180 391
rect 214 331 225 391
rect 169 319 225 331
rect 255 391 311 403
rect 255 331 266 391
rect 300 331 311 391
rect 255 319 311 331
rect 341 391 397 403
rect 341 331 352 391
rect 386 331 397 391
rect 341 319 397 331
rect 427 391 483 403
rect 427 331 438 391
rect 472 331 483 391
rect 427 319 483 331
rect 513 391 566 403
rect 513 331 524 391
rect 558 331 566 391
rect 513 319 566 331
<< ndiffc >>
rect 8 1071 42 1131
rect 94 1071 128 1131
rect 180 1071 214 1131
rect 266 1071 300 1131
rect 352 1071 386 1131
rect 438 1071 472 1131
rect 524 1071 558 1131
rect 8 331 42 391
rect 94 331 128 391
rect 180 331 214 391
rect 266 331 300 391
rect 352 331 386 391
rect 438 331 472 391
rect 524 331 558 391
<< psubdiff >>
rect -422 1576 1128 1600
rect -422 -138 -398 1576
rect -364 1518 1070 1542
rect -364 -80 -340 1518
rect 1046 -80 1070 1518
rect -364 -104 1070 -80
rect 1104 -138 1128 1576
rect -422 -162 1128 -138
<< psubdiffcont >>
rect -398 1542 1104 1576
rect -398 -104 -364 1542
rect 1070 -104 1104 1542
rect -398 -138 1104 -104
<< poly >>
rect 311 1422 427 1438
rect 311 1388 352 1422
rect 386 1388 427 1422
rect 311 1372 427 1388
rect 53 1143 83 1169
rect 139 1143 169 1169
rect 225 1143 255 1169
rect 311 1143 341 1372
rect 397 1143 427 1372
rect 483 1143 513 1169
rect 53 806 83 1059
rect 139 916 169 1059
rect 225 916 255 1059
rect 311 1033 341 1059
rect 397 1033 427 1059
rect 139 900 255 916
rect 139 866 180 900
rect 214 866 255 900
rect 139 850 255 866
rect 483 806 513 1059
rect 33 790 533 806
rect 33 756 51 790
rect 85 756 481 790
rect 515 756 533 790
rect 33 740 533 756
rect 139 682 255 698
rect 139 648 180 682
rect 214 648 255 682
rect 139 632 255 648
rect 53 403 83 429
rect 139 403 169 632
rect 225 403 255 632
rect 311 403 341 429
rect 397 403 427 429
rect 483 403 513 429
rect 53 66 83 319
rect 139 293 169 319
rect 225 293 255 319
rect 311 176 341 319
rect 397 176 427 319
rect 311 160 427 176
rect 311 126 352 160
rect 386 126 427 160
rect 311 110 427 126
rect 483 66 513 319
rect 33 50 533 66
rect 33 16 51 50
rect 85 16 481 50
rect 515 16 533 50
rect 33 0 533 16
<< polycont >>
rect 352 1388 386 1422
rect 180 866 214 900
rect 51 756 85 790
rect 481 756 515 790
rect 180 648 214 682
rect 352 126 386 160
rect 51 16 85 50
rect 481 16 515 50
<< locali >>
rect -422 1576 1128 1600
rect -422 -138 -398 1576
rect -364 1518 1070 1542
rect -364 790 -340 1518
rect 336 1388 352 1422
rect 386 1388 402 1422
rect 8 1131 42 1147
rect 8 986 42 1071
rect 94 1131 128 1147
rect 94 986 128 1071
rect 180 1131 214 1216
rect 180 1055 214 1071
rect 266 1131 300 1147
rect 266 986 300 1071
rect 352 1131 386 1302
rect 352 1055 386 1071
rect 438 1131 472 1147
rect 438 986 472 1071
rect 524 1131 558 1147
rect 524 986 558 1071
rect 164 866 180 900
rect 214 866 230 900
rect 1046 790 1070 1518
rect -364 756 51 790
rect 85 756 481 790
rect 515 756 1070 790
rect -364 50 -340 756
rect 164 648 180 682
rect 214 648 230 682
rect 8 391 42 407
rect 8 246 42 331
rect 94 391 128 407
rect 94 246 128 331
rect 180 391 214 562
rect 180 315 214 331
rect 266 391 300 407
rect 266 246 300 331
rect 352 391 386 476
rect 352 315 386 331
rect 438 391 472 407
rect 438 246 472 331
rect 524 391 558 407
rect 524 246 558 331
rect 336 126 352 160
rect 386 126 402 160
rect 1046 50 1070 756
rect -364 16 51 50
rect 85 16 481 50
rect 515 16 1070 50
rect -364 -80 -340 16
rect 1046 -80 1070 16
rect -364 -104 1070 -80
rect 1104 -138 1128 1576
rect -422 -162 1128 -138
rect -398 300 -364 330
<< viali >>
rect -398 1542 1104 1576
rect -398 -104 -364 300
rect -398 330 -364 1542
rect 352 1388 386 1422
rect 352 1302 386 1336
rect 180 1216 214 1250
rect 8 952 42 986
rect 94 952 128 986
rect 266 952 300 986
rect 438 952 472 986
rect 524 952 558 986
rect 180 866 214 900
rect 51 756 85 790
rect 481 756 515 790
rect 180 648 214 682
rect 180 562 214 596
rect 8 212 42 246
rect 352 476 386 510
rect 94 212 128 246
rect 266 212 300 246
rect 438 212 472 246
rect 524 212 558 246
rect 352 126 386 160
rect 51 16 85 50
rect 481 16 515 50
rect 1070 -104 1104 1542
rect -398 -138 1104 -104
<< metal1 >>
rect -422 1576 1128 1600
rect -422 -138 -398 300
rect -422 330 -398 1576
rect -364 1518 1070 1542
rect -364 802 -340 1518
rect -264 1431 398 1434
rect -264 1379 -256 1431
rect -204 1422 398 1431
rect -204 1388 352 1422
rect 386 1388 398 1422
rect -204 1379 398 1388
rect -264 1376 398 1379
rect -124 1345 398 1348
rect -124 1293 -116 1345
rect -64 1336 398 1345
rect -64 1302 352 1336
rect 386 1302 398 1336
rect -64 1293 398 1302
rect -124 1290 398 1293
rect 168 1259 690 1262
rect 168 1250 630 1259
rect 168 1216 180 1250
rect 214 1216 630 1250
rect 168 1207 630 1216
rect 682 1207 690 1259
rect 168 1204 690 1207
rect -4 995 970 998
rect -4 986 910 995
rect -4 952 8 986
rect 42 952 94 986
rect 128 952 266 986
rect 300 952 438 986
rect 472 952 524 986
rect 558 952 910 986
rect -4 943 910 952
rect 962 943 970 995
rect -4 940 970 943
rect 168 909 830 912
rect 168 900 770 909
rect 168 866 180 900
rect 214 866 770 900
rect 168 857 770 866
rect 822 857 830 909
rect 168 854 830 857
rect 1046 802 1070 1518
rect -364 790 1070 802
rect -364 756 51 790
rect 85 756 481 790
rect 515 756 1070 790
rect -364 744 1070 756
rect -364 62 -340 300
rect -364 330 -340 744
rect -264 691 226 694
rect -264 639 -256 691
rect -204 682 226 691
rect -204 648 180 682
rect 214 648 226 682
rect -204 639 226 648
rect -264 636 226 639
rect -124 605 226 608
rect -124 553 -116 605
rect -64 596 226 605
rect -64 562 180 596
rect 214 562 226 596
rect -64 553 226 562
rect -124 550 226 553
rect 340 519 690 522
rect 340 510 630 519
rect 340 476 352 510
rect 386 476 630 510
rect 340 467 630 476
rect 682 467 690 519
rect 340 464 690 467
rect -4 255 970 258
rect -4 246 910 255
rect -4 212 8 246
rect 42 212 94 246
rect 128 212 266 246
rect 300 212 438 246
rect 472 212 524 246
rect 558 212 910 246
rect -4 203 910 212
rect 962 203 970 255
rect -4 200 970 203
rect 340 169 830 172
rect 340 160 770 169
rect 340 126 352 160
rect 386 126 770 160
rect 340 117 770 126
rect 822 117 830 169
rect 340 114 830 117
rect 1046 62 1070 744
rect -364 50 1070 62
rect -364 16 51 50
rect 85 16 481 50
rect 515 16 1070 50
rect -364 4 1070 16
rect -364 -80 -340 4
rect 1046 -80 1070 4
rect -364 -104 1070 -80
rect 1104 -138 1128 1576
rect -422 -162 1128 -138
<< via1 >>
rect -256 1379 -204 1431
rect -116 1293 -64 1345
rect 630 1207 682 1259
rect 910 943 962 995
rect 770 857 822 909
rect -256 639 -204 691
rect -116 553 -64 605
rect 630 467 682 519
rect 910 203 962 255
rect 770 117 822 169
<< metal2 >>
rect -260 1431 -200 1439
rect -260 1379 -256 1431
rect -204 1379 -200 1431
rect -260 691 -200 1379
rect -260 639 -256 691
rect -204 639 -200 691
rect -260 631 -200 639
rect -120 1345 -60 1353
rect -120 1293 -116 1345
rect -64 1293 -60 1345
rect -120 605 -60 1293
rect -120 553 -116 605
rect -64 553 -60 605
rect -120 545 -60 553
rect 626 1259 686 1267
rect 626 1207 630 1259
rect 682 1207 686 1259
rect 626 519 686 1207
rect 906 995 966 1003
rect 906 943 910 995
rect 962 943 966 995
rect 626 467 630 519
rect 682 467 686 519
rect 626 459 686 467
rect 766 909 826 917
rect 766 857 770 909
rect 822 857 826 909
rect 766 169 826 857
rect 906 255 966 943
rect 906 203 910 255
rect 962 203 966 255
rect 906 195 966 203
rect 766 117 770 169
rect 822 117 826 169
rect 766 109 826 117
<< labels >>
flabel metal2 -120 918 -60 978 0 FreeSans 320 0 0 0 da
port 1 nsew signal bidirectional
flabel metal2 626 832 686 892 0 FreeSans 320 0 0 0 db
port 2 nsew signal bidirectional
flabel metal2 -260 1004 -200 1064 0 FreeSans 320 0 0 0 ga
port 3 nsew signal bidirectional
flabel metal2 766 482 826 542 0 FreeSans 320 0 0 0 gb
port 4 nsew signal bidirectional
flabel metal2 906 568 966 628 0 FreeSans 320 0 0 0 s
port 5 nsew signal bidirectional
flabel metal1 -422 688 -340 748 0 FreeSans 320 0 0 0 b
port 6 nsew signal bidirectional
<< properties >>
string colmatch_groups ga 4 gb 4
string colmatch_case tests/cases/check_cases.tcl from cm_pair_nfet_w0p42_l0p15_f2x2_d1: ring metal1 and its vias cut across 0.15 um on the left side
<< end >>
