magic
tech sky130A
timestamp 1798199091
<< checkpaint >>
rect -630 -630 1940 1940
<< nwell >>
rect 54 1157 1256 1256
rect 54 1053 153 1157
rect 257 1053 378 1157
rect 482 1053 603 1157
rect 707 1053 828 1157
rect 932 1053 1053 1157
rect 1157 1053 1256 1157
rect 54 932 1256 1053
rect 54 828 153 932
rect 257 828 378 932
rect 482 828 603 932
rect 707 828 828 932
rect 932 828 1053 932
rect 1157 828 1256 932
rect 54 707 1256 828
rect 54 603 153 707
rect 257 603 378 707
rect 482 603 603 707
rect 707 603 828 707
rect 932 603 1053 707
rect 1157 603 1256 707
rect 54 482 1256 603
rect 54 378 153 482
rect 257 378 378 482
rect 482 378 603 482
rect 707 378 828 482
rect 932 378 1053 482
rect 1157 378 1256 482
rect 54 257 1256 378
rect 54 153 153 257
rect 257 153 378 257
rect 482 153 603 257
rect 707 153 828 257
rect 932 153 1053 257
rect 1157 153 1256 257
rect 54 54 1256 153
<< nbase >>
rect 153 1053 257 1157
rect 378 1053 482 1157
rect 603 1053 707 1157
rect 828 1053 932 1157
rect 1053 1053 1157 1157
rect 153 828 257 932
rect 378 828 482 932
rect 603 828 707 932
rect 828 828 932 932
rect 1053 828 1157 932
rect 153 603 257 707
rect 378 603 482 707
rect 603 603 707 707
rect 828 603 932 707
rect 1053 603 1157 707
rect 153 378 257 482
rect 378 378 482 482
rect 603 378 707 482
rect 828 378 932 482
rect 1053 378 1157 482
rect 153 153 257 257
rect 378 153 482 257
rect 603 153 707 257
rect 828 153 932 257
rect 1053 153 1157 257
<< pdiff >>
rect 171 1131 239 1139
rect 171 1079 179 1131
rect 231 1079 239 1131
rect 171 1071 239 1079
rect 396 1131 464 1139
rect 396 1079 404 1131
rect 456 1079 464 1131
rect 396 1071 464 1079
rect 621 1131 689 1139
rect 621 1079 629 1131
rect 681 1079 689 1131
rect 621 1071 689 1079
rect 846 1131 914 1139
rect 846 1079 854 1131
rect 906 1079 914 1131
rect 846 1071 914 1079
rect 1071 1131 1139 1139
rect 1071 1079 1079 1131
rect 1131 1079 1139 1131
rect 1071 1071 1139 1079
rect 171 906 239 914
rect 171 854 179 906
rect 231 854 239 906
rect 171 846 239 854
rect 396 906 464 914
rect 396 854 404 906
rect 456 854 464 906
rect 396 846 464 854
rect 621 906 689 914
rect 621 854 629 906
rect 681 854 689 906
rect 621 846 689 854
rect 846 906 914 914
rect 846 854 854 906
rect 906 854 914 906
rect 846 846 914 854
rect 1071 906 1139 914
rect 1071 854 1079 906
rect 1131 854 1139 906
rect 1071 846 1139 854
rect 171 681 239 689
rect 171 629 179 681
rect 231 629 239 681
rect 171 621 239 629
rect 396 681 464 689
rect 396 629 404 681
rect 456 629 464 681
rect 396 621 464 629
rect 621 681 689 689
rect 621 629 629 681
rect 681 629 689 681
rect 621 621 689 629
rect 846 681 914 689
rect 846 629 854 681
rect 906 629 914 681
rect 846 621 914 629
rect 1071 681 1139 689
rect 1071 629 1079 681
rect 1131 629 1139 681
rect 1071 621 1139 629
rect 171 456 239 464
rect 171 404 179 456
rect 231 404 239 456
rect 171 396 239 404
rect 396 456 464 464
rect 396 404 404 456
rect 456 404 464 456
rect 396 396 464 404
rect 621 456 689 464
rect 621 404 629 456
rect 681 404 689 456
rect 621 396 689 404
rect 846 456 914 464
rect 846 404 854 456
rect 906 404 914 456
rect 846 396 914 404
rect 1071 456 1139 464
rect 1071 404 1079 456
rect 1131 404 1139 456
rect 1071 396 1139 404
rect 171 231 239 239
rect 171 179 179 231
rect 231 179 239 231
rect 171 171 239 179
rect 396 231 464 239
rect 396 179 404 231
rect 456 179 464 231
rect 396 171 464 179
rect 621 231 689 239
rect 621 179 629 231
rect 681 179 689 231
rect 621 171 689 179
rect 846 231 914 239
rect 846 179 854 231
rect 906 179 914 231
rect 846 171 914 179
rect 1071 231 1139 239
rect 1071 179 1079 231
rect 1131 179 1139 231
rect 1071 171 1139 179
<< pdiffc >>
rect 179 1079 231 1131
rect 404 1079 456 1131
rect 629 1079 681 1131
rect 854 1079 906 1131
rect 1079 1079 1131 1131
rect 179 854 231 906
rect 404 854 456 906
rect 629 854 681 906
rect 854 854 906 906
rect 1079 854 1131 906
rect 179 629 231 681
rect 404 629 456 681
rect 629 629 681 681
rect 854 629 906 681
rect 1079 629 1131 681
rect 179 404 231 456
rect 404 404 456 456
rect 629 404 681 456
rect 854 404 906 456
rect 1079 404 1131 456
rect 179 179 231 231
rect 404 179 456 231
rect 629 179 681 231
rect 854 179 906 231
rect 1079 179 1131 231
<< psubdiff >>
rect 0 1298 1310 1310
rect 0 12 12 1298
rect 29 1269 1281 1281
rect 29 41 41 1269
rect 1269 41 1281 1269
rect 29 29 1281 41
rect 1298 12 1310 1298
rect 0 0 1310 12
<< nsubdiff >>
rect 72 1226 1238 1238
rect 72 84 84 1226
rect 101 1197 309 1209
rect 101 1013 113 1197
rect 297 1013 309 1197
rect 101 1001 309 1013
rect 326 1197 534 1209
rect 326 1013 338 1197
rect 522 1013 534 1197
rect 326 1001 534 1013
rect 551 1197 759 1209
rect 551 1013 563 1197
rect 747 1013 759 1197
rect 551 1001 759 1013
rect 776 1197 984 1209
rect 776 1013 788 1197
rect 972 1013 984 1197
rect 776 1001 984 1013
rect 1001 1197 1209 1209
rect 1001 1013 1013 1197
rect 1197 1013 1209 1197
rect 1001 1001 1209 1013
rect 101 972 309 984
rect 101 788 113 972
rect 297 788 309 972
rect 101 776 309 788
rect 326 972 534 984
rect 326 788 338 972
rect 522 788 534 972
rect 326 776 534 788
rect 551 972 759 984
rect 551 788 563 972
rect 747 788 759 972
rect 551 776 759 788
rect 776 972 984 984
rect 776 788 788 972
rect 972 788 984 972
rect 776 776 984 788
rect 1001 972 1209 984
rect 1001 788 1013 972
rect 1197 788 1209 972
rect 1001 776 1209 788
rect 101 747 309 759
rect 101 563 113 747
rect 297 563 309 747
rect 101 551 309 563
rect 326 747 534 759
rect 326 563 338 747
rect 522 563 534 747
rect 326 551 534 563
rect 551 747 759 759
rect 551 563 563 747
rect 747 563 759 747
rect 551 551 759 563
rect 776 747 984 759
rect 776 563 788 747
rect 972 563 984 747
rect 776 551 984 563
rect 1001 747 1209 759
rect 1001 563 1013 747
rect 1197 563 1209 747
rect 1001 551 1209 563
rect 101 522 309 534
rect 101 338 113 522
rect 297 338 309 522
rect 101 326 309 338
rect 326 522 534 534
rect 326 338 338 522
rect 522 338 534 522
rect 326 326 534 338
rect 551 522 759 534
rect 551 338 563 522
rect 747 338 759 522
rect 551 326 759 338
rect 776 522 984 534
rect 776 338 788 522
rect 972 338 984 522
rect 776 326 984 338
rect 1001 522 1209 534
rect 1001 338 1013 522
rect 1197 338 1209 522
rect 1001 326 1209 338
rect 101 297 309 309
rect 101 113 113 297
rect 297 113 309 297
rect 101 101 309 113
rect 326 297 534 309
rect 326 113 338 297
rect 522 113 534 297
rect 326 101 534 113
rect 551 297 759 309
rect 551 113 563 297
rect 747 113 759 297
rect 551 101 759 113
rect 776 297 984 309
rect 776 113 788 297
rect 972 113 984 297
rect 776 101 984 113
rect 1001 297 1209 309
rect 1001 113 1013 297
rect 1197 113 1209 297
rect 1001 101 1209 113
rect 1226 84 1238 1226
rect 72 72 1238 84
<< psubdiffcont >>
rect 12 1281 1298 1298
rect 12 29 29 1281
rect 1281 29 1298 1281
rect 12 12 1298 29
<< nsubdiffcont >>
rect 84 1209 1226 1226
rect 84 1001 101 1209
rect 309 1001 326 1209
rect 534 1001 551 1209
rect 759 1001 776 1209
rect 984 1001 1001 1209
rect 1209 1001 1226 1209
rect 84 984 1226 1001
rect 84 776 101 984
rect 309 776 326 984
rect 534 776 551 984
rect 759 776 776 984
rect 984 776 1001 984
rect 1209 776 1226 984
rect 84 759 1226 776
rect 84 551 101 759
rect 309 551 326 759
rect 534 551 551 759
rect 759 551 776 759
rect 984 551 1001 759
rect 1209 551 1226 759
rect 84 534 1226 551
rect 84 326 101 534
rect 309 326 326 534
rect 534 326 551 534
rect 759 326 776 534
rect 984 326 1001 534
rect 1209 326 1226 534
rect 84 309 1226 326
rect 84 101 101 309
rect 309 101 326 309
rect 534 101 551 309
rect 759 101 776 309
rect 984 101 1001 309
rect 1209 101 1226 309
rect 84 84 1226 101
<< locali >>
rect 0 1298 1310 1310
rect 0 12 12 1298
rect 29 1269 1281 1281
rect 29 41 41 1269
rect 72 1226 1238 1238
rect 72 84 84 1226
rect 101 1197 309 1209
rect 101 1139 113 1197
rect 101 1131 239 1139
rect 101 1079 179 1131
rect 231 1079 239 1131
rect 101 1071 239 1079
rect 101 1013 113 1071
rect 297 1013 309 1197
rect 101 1001 309 1013
rect 326 1197 534 1209
rect 326 1013 338 1197
rect 396 1131 464 1197
rect 396 1079 404 1131
rect 456 1079 464 1131
rect 396 1071 464 1079
rect 522 1013 534 1197
rect 326 1001 534 1013
rect 551 1197 759 1209
rect 551 1013 563 1197
rect 621 1131 689 1197
rect 621 1079 629 1131
rect 681 1079 689 1131
rect 621 1071 689 1079
rect 747 1013 759 1197
rect 551 1001 759 1013
rect 776 1197 984 1209
rect 776 1013 788 1197
rect 846 1131 914 1197
rect 846 1079 854 1131
rect 906 1079 914 1131
rect 846 1071 914 1079
rect 972 1013 984 1197
rect 776 1001 984 1013
rect 1001 1197 1209 1209
rect 1001 1013 1013 1197
rect 1197 1139 1209 1197
rect 1071 1131 1209 1139
rect 1071 1079 1079 1131
rect 1131 1079 1209 1131
rect 1071 1071 1209 1079
rect 1197 1013 1209 1071
rect 1001 1001 1209 1013
rect 101 972 309 984
rect 101 914 113 972
rect 101 906 239 914
rect 101 854 179 906
rect 231 854 239 906
rect 101 846 239 854
rect 101 788 113 846
rect 297 788 309 972
rect 101 776 309 788
rect 326 972 534 984
rect 326 788 338 972
rect 396 906 464 914
rect 396 854 404 906
rect 456 854 464 906
rect 396 846 464 854
rect 522 788 534 972
rect 326 776 534 788
rect 551 972 759 984
rect 551 788 563 972
rect 621 906 689 914
rect 621 854 629 906
rect 681 854 689 906
rect 621 846 689 854
rect 747 788 759 972
rect 551 776 759 788
rect 776 972 984 984
rect 776 788 788 972
rect 846 906 914 914
rect 846 854 854 906
rect 906 854 914 906
rect 846 846 914 854
rect 972 788 984 972
rect 776 776 984 788
rect 1001 972 1209 984
rect 1001 788 1013 972
rect 1197 914 1209 972
rect 1071 906 1209 914
rect 1071 854 1079 906
rect 1131 854 1209 906
rect 1071 846 1209 854
rect 1197 788 1209 846
rect 1001 776 1209 788
rect 101 747 309 759
rect 101 689 113 747
rect 101 681 114 689
rect 170 681 239 689
rect 101 629 114 681
rect 170 629 179 681
rect 231 629 239 681
rect 101 621 114 629
rect 170 621 239 629
rect 101 563 113 621
rect 297 563 309 747
rect 101 551 309 563
rect 326 747 534 759
rect 326 563 338 747
rect 396 681 464 689
rect 396 629 404 681
rect 456 629 464 681
rect 396 621 464 629
rect 522 563 534 747
rect 326 551 534 563
rect 551 747 759 759
rect 551 563 563 747
rect 621 681 689 689
rect 621 629 629 681
rect 681 629 689 681
rect 621 621 689 629
rect 747 563 759 747
rect 551 551 759 563
rect 776 747 984 759
rect 776 563 788 747
rect 846 681 914 689
rect 846 629 854 681
rect 906 629 914 681
rect 846 621 914 629
rect 972 563 984 747
rect 776 551 984 563
rect 1001 747 1209 759
rect 1001 563 1013 747
rect 1197 689 1209 747
rect 1071 681 1209 689
rect 1071 629 1079 681
rect 1131 629 1209 681
rect 1071 621 1209 629
rect 1197 563 1209 621
rect 1001 551 1209 563
rect 101 522 309 534
rect 101 464 113 522
rect 101 456 239 464
rect 101 404 179 456
rect 231 404 239 456
rect 101 396 239 404
rect 101 338 113 396
rect 297 338 309 522
rect 101 326 309 338
rect 326 522 534 534
rect 326 338 338 522
rect 396 456 464 464
rect 396 404 404 456
rect 456 404 464 456
rect 396 396 464 404
rect 522 338 534 522
rect 326 326 534 338
rect 551 522 759 534
rect 551 338 563 522
rect 621 456 689 464
rect 621 404 629 456
rect 681 404 689 456
rect 621 396 689 404
rect 747 338 759 522
rect 551 326 759 338
rect 776 522 984 534
rect 776 338 788 522
rect 846 456 914 464
rect 846 404 854 456
rect 906 404 914 456
rect 846 396 914 404
rect 972 338 984 522
rect 776 326 984 338
rect 1001 522 1209 534
rect 1001 338 1013 522
rect 1197 464 1209 522
rect 1071 456 1209 464
rect 1071 404 1079 456
rect 1131 404 1209 456
rect 1071 396 1209 404
rect 1197 338 1209 396
rect 1001 326 1209 338
rect 101 297 309 309
rect 101 239 113 297
rect 101 231 239 239
rect 101 179 179 231
rect 231 179 239 231
rect 101 171 239 179
rect 101 113 113 171
rect 297 113 309 297
rect 101 101 309 113
rect 326 297 534 309
rect 326 113 338 297
rect 396 231 464 239
rect 396 179 404 231
rect 456 179 464 231
rect 396 113 464 179
rect 522 113 534 297
rect 326 101 534 113
rect 551 297 759 309
rect 551 113 563 297
rect 621 231 689 239
rect 621 179 629 231
rect 681 179 689 231
rect 621 113 689 179
rect 747 113 759 297
rect 551 101 759 113
rect 776 297 984 309
rect 776 113 788 297
rect 846 231 914 239
rect 846 179 854 231
rect 906 179 914 231
rect 846 113 914 179
rect 972 113 984 297
rect 776 101 984 113
rect 1001 297 1209 309
rect 1001 113 1013 297
rect 1197 239 1209 297
rect 1071 231 1209 239
rect 1071 179 1079 231
rect 1131 179 1209 231
rect 1071 171 1209 179
rect 1197 113 1209 171
rect 1001 101 1209 113
rect 1226 84 1238 1226
rect 72 72 1238 84
rect 1269 41 1281 1269
rect 29 29 1281 41
rect 1298 12 1310 1298
rect 0 0 1310 12
<< viali >>
rect 12 1281 1298 1298
rect 12 29 29 1281
rect 84 1209 1226 1226
rect 84 101 101 1209
rect 179 1079 231 1131
rect 404 1079 456 1131
rect 629 1079 681 1131
rect 854 1079 906 1131
rect 1079 1079 1131 1131
rect 179 854 231 906
rect 404 854 456 906
rect 629 854 681 906
rect 854 854 906 906
rect 1079 854 1131 906
rect 179 629 231 681
rect 404 629 456 681
rect 629 629 681 681
rect 854 629 906 681
rect 1079 629 1131 681
rect 179 404 231 456
rect 404 404 456 456
rect 629 404 681 456
rect 854 404 906 456
rect 1079 404 1131 456
rect 179 179 231 231
rect 404 179 456 231
rect 629 179 681 231
rect 854 179 906 231
rect 1079 179 1131 231
rect 1209 101 1226 1209
rect 84 84 1226 101
rect 1281 29 1298 1281
rect 12 12 1298 29
<< metal1 >>
rect 0 1298 1310 1310
rect 0 12 12 1298
rect 29 1269 1281 1281
rect 29 41 41 1269
rect 72 1226 1238 1238
rect 72 84 84 1226
rect 101 1197 1209 1209
rect 101 113 113 1197
rect 171 1131 239 1139
rect 171 1079 179 1131
rect 231 1079 239 1131
rect 171 1071 239 1079
rect 396 1131 464 1139
rect 396 1079 404 1131
rect 456 1079 464 1131
rect 396 1071 464 1079
rect 621 1131 689 1139
rect 621 1079 629 1131
rect 681 1079 689 1131
rect 621 1071 689 1079
rect 846 1131 914 1139
rect 846 1079 854 1131
rect 906 1079 914 1131
rect 846 1071 914 1079
rect 1071 1131 1139 1139
rect 1071 1079 1079 1131
rect 1131 1079 1139 1131
rect 1071 1071 1139 1079
rect 171 906 239 914
rect 171 854 179 906
rect 231 854 239 906
rect 171 846 239 854
rect 396 906 914 914
rect 396 854 404 906
rect 456 854 629 906
rect 681 854 854 906
rect 906 854 914 906
rect 396 846 914 854
rect 1071 906 1139 914
rect 1071 854 1079 906
rect 1131 854 1139 906
rect 1071 846 1139 854
rect 171 681 239 689
rect 171 629 179 681
rect 231 629 239 681
rect 171 621 239 629
rect 396 684 464 846
rect 396 626 401 684
rect 459 626 464 684
rect 396 464 464 626
rect 621 684 689 689
rect 621 626 626 684
rect 684 626 689 684
rect 621 621 689 626
rect 846 681 914 846
rect 846 629 854 681
rect 906 629 914 681
rect 846 464 914 629
rect 1071 681 1139 689
rect 1071 629 1079 681
rect 1131 629 1139 681
rect 1071 621 1139 629
rect 171 456 239 464
rect 171 404 179 456
rect 231 404 239 456
rect 171 396 239 404
rect 396 456 914 464
rect 396 404 404 456
rect 456 404 629 456
rect 681 404 854 456
rect 906 404 914 456
rect 396 396 914 404
rect 1071 456 1139 464
rect 1071 404 1079 456
rect 1131 404 1139 456
rect 1071 396 1139 404
rect 171 231 239 239
rect 171 179 179 231
rect 231 179 239 231
rect 171 171 239 179
rect 396 231 464 239
rect 396 179 404 231
rect 456 179 464 231
rect 396 171 464 179
rect 621 231 689 239
rect 621 179 629 231
rect 681 179 689 231
rect 621 171 689 179
rect 846 231 914 239
rect 846 179 854 231
rect 906 179 914 231
rect 846 171 914 179
rect 1071 231 1139 239
rect 1071 179 1079 231
rect 1131 179 1139 231
rect 1071 171 1139 179
rect 1197 113 1209 1197
rect 101 101 1209 113
rect 1226 84 1238 1226
rect 72 72 1238 84
rect 1269 41 1281 1269
rect 29 29 1281 41
rect 1298 12 1310 1298
rect 0 0 1310 12
<< via1 >>
rect 401 681 459 684
rect 401 629 404 681
rect 404 629 456 681
rect 456 629 459 681
rect 401 626 459 629
rect 626 681 684 684
rect 626 629 629 681
rect 629 629 681 681
rect 681 629 684 681
rect 626 626 684 629
<< metal2 >>
rect 0 684 462 687
rect 0 626 401 684
rect 459 626 462 684
rect 0 623 462 626
rect 623 684 1310 687
rect 623 626 626 684
rect 684 626 1310 684
rect 623 623 1310 626
<< labels >>
flabel metal2 1269 623 1310 687 0 FreeSans 160 0 0 0 e1
port 1 nsew signal bidirectional
flabel metal2 0 623 41 687 0 FreeSans 160 0 0 0 e8
port 2 nsew signal bidirectional
flabel metal1 605 72 705 113 0 FreeSans 160 0 0 0 b
port 3 nsew signal bidirectional
flabel metal1 605 0 705 41 0 FreeSans 160 0 0 0 c
port 4 nsew signal bidirectional
<< properties >>
string colmatch_groups e1 1 e8 8
string colmatch_case tests/cases/check_cases.tcl from cm_pnp_w0p68_l0p68_r1x8_d1: the lower left dummy's emitter joined to the base ring
<< end >>
