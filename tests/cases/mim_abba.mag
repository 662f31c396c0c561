magic
tech sky130A
magscale 1 2
timestamp 1798176377
<< checkpaint >>
rect -1288 -1288 6481 5888
<< metal3 >>
rect -28 4132 4628 4628
rect -28 4068 1068 4132
rect -28 3532 4628 4068
rect -28 3468 468 3532
rect -28 2332 4628 3468
rect -28 2268 468 2332
rect -28 1132 4628 2268
rect -28 1068 468 1132
rect -28 532 4628 1068
rect -28 468 1068 532
rect -28 -28 4628 468
rect 532 3468 4068 3532
rect 532 2268 4068 2332
rect 532 1068 4068 1132
rect 1132 4068 2268 4132
rect 1132 468 2268 532
rect 2332 4068 3468 4132
rect 2332 468 3468 532
rect 3532 4068 4628 4132
rect 3532 468 4628 532
rect 4132 3468 4628 3532
rect 4132 2268 4628 2332
rect 4132 1068 4628 1132
<< via3 >>
rect 468 3468 532 3532
rect 468 2268 532 2332
rect 468 1068 532 1132
rect 1068 4068 1132 4132
rect 1068 468 1132 532
rect 2268 4068 2332 4132
rect 2268 468 2332 532
rect 3468 4068 3532 4132
rect 3468 468 3532 532
rect 4068 3468 4132 3532
rect 4068 2268 4132 2332
rect 4068 1068 4132 1132
<< mimcap >>
rect 0 4584 1000 4600
rect 0 3616 16 4584
rect 0 3600 1000 3616
rect 0 3384 1000 3400
rect 0 2416 16 3384
rect 0 2400 1000 2416
rect 0 2184 1000 2200
rect 0 1216 16 2184
rect 0 1200 1000 1216
rect 0 984 1000 1000
rect 0 16 16 984
rect 0 0 1000 16
rect 749 3616 1000 4584
rect 749 2416 1000 3384
rect 749 1216 1000 2184
rect 749 16 1000 984
rect 1200 4584 2200 4600
rect 1200 3616 1216 4584
rect 1200 3600 2200 3616
rect 1200 3384 2200 3400
rect 1200 2416 1216 3384
rect 1200 2400 2200 2416
rect 1200 2184 2200 2200
rect 1200 1216 1216 2184
rect 1200 1200 2200 1216
rect 1200 984 2200 1000
rect 1200 16 1216 984
rect 1200 0 2200 16
rect 1949 3616 2200 4584
rect 1949 2416 2200 3384
rect 1949 1216 2200 2184
rect 1949 16 2200 984
rect 2400 4584 3400 4600
rect 2400 3616 2416 4584
rect 2400 3600 3400 3616
rect 2400 3384 3400 3400
rect 2400 2416 2416 3384
rect 2400 2400 3400 2416
rect 2400 2184 3400 2200
rect 2400 1216 2416 2184
rect 2400 1200 3400 1216
rect 2400 984 3400 1000
rect 2400 16 2416 984
rect 2400 0 3400 16
rect 3149 3616 3400 4584
rect 3149 2416 3400 3384
rect 3149 1216 3400 2184
rect 3149 16 3400 984
rect 3600 4584 4600 4600
rect 3600 3616 3616 4584
rect 3600 3600 4600 3616
rect 3600 3384 4600 3400
rect 3600 2416 3616 3384
rect 3600 2400 4600 2416
rect 3600 2184 4600 2200
rect 3600 1216 3616 2184
rect 3600 1200 4600 1216
rect 3600 984 4600 1000
rect 3600 16 3616 984
rect 3600 0 4600 16
rect 4349 3616 4600 4584
rect 4349 2416 4600 3384
rect 4349 1216 4600 2184
rect 4349 16 4600 984
<< mimcapcontact >>
rect 16 3616 749 4584
rect 16 2416 749 3384
rect 16 1216 749 2184
rect 16 16 749 984
rect 1216 3616 1949 4584
rect 1216 2416 1949 3384
rect 1216 1216 1949 2184
rect 1216 16 1949 984
rect 2416 3616 3149 4584
rect 2416 2416 3149 3384
rect 2416 1216 3149 2184
rect 2416 16 3149 984
rect 3616 3616 4349 4584
rect 3616 2416 4349 3384
rect 3616 1216 4349 2184
rect 3616 16 4349 984
<< metal4 >>
rect 15 4584 4585 4585
rect 15 3616 16 4584
rect 15 3615 4585 3616
rect 15 3532 985 3615
rect 15 3468 468 3532
rect 15 3384 985 3468
rect 15 2416 16 3384
rect 15 2332 985 2416
rect 15 2268 468 2332
rect 15 2184 985 2268
rect 15 1216 16 2184
rect 15 1132 985 1216
rect 15 1068 468 1132
rect 15 985 985 1068
rect 15 984 4585 985
rect 15 16 16 984
rect 15 15 4585 16
rect 532 3468 985 3532
rect 532 2268 985 2332
rect 532 1068 985 1132
rect 749 4132 1216 4584
rect 749 4068 1068 4132
rect 749 3616 1216 4068
rect 749 2416 985 3384
rect 749 1216 985 2184
rect 749 532 1216 984
rect 749 468 1068 532
rect 749 16 1216 468
rect 1132 4068 1216 4132
rect 1132 468 1216 532
rect 1215 3384 2185 3385
rect 1215 2416 1216 3384
rect 1215 2415 2185 2416
rect 1215 2184 2185 2185
rect 1215 1216 1216 2184
rect 1215 1215 2185 1216
rect 1949 4132 2416 4584
rect 1949 4068 2268 4132
rect 1949 3616 2416 4068
rect 1949 3338 2185 3384
rect 1949 2416 2185 3102
rect 1949 2138 2185 2184
rect 1949 1216 2185 1902
rect 1949 532 2416 984
rect 1949 468 2268 532
rect 1949 16 2416 468
rect 2332 4068 2416 4132
rect 2332 468 2416 532
rect 2415 3384 3385 3385
rect 2415 2416 2416 3384
rect 2415 2415 3385 2416
rect 2415 2184 3385 2185
rect 2415 1216 2416 2184
rect 2415 1215 3385 1216
rect 3149 4132 3616 4584
rect 3149 4068 3468 4132
rect 3149 3616 3616 4068
rect 3149 2698 3385 3384
rect 3149 2416 3385 2462
rect 3149 1498 3385 2184
rect 3149 1216 3385 1262
rect 3149 532 3616 984
rect 3149 468 3468 532
rect 3149 16 3616 468
rect 3532 4068 3616 4132
rect 3532 468 3616 532
rect 3615 3532 4585 3615
rect 3615 3468 4068 3532
rect 3615 3384 4585 3468
rect 3615 2416 3616 3384
rect 3615 2332 4585 2416
rect 3615 2268 4068 2332
rect 3615 2184 4585 2268
rect 3615 1216 3616 2184
rect 3615 1132 4585 1216
rect 3615 1068 4068 1132
rect 3615 985 4585 1068
rect 4132 3468 4585 3532
rect 4132 2268 4585 2332
rect 4132 1068 4585 1132
rect 4349 3616 4585 4584
rect 4349 2416 4585 3384
rect 4349 1216 4585 2184
rect 4349 16 4585 984
rect 4665 1498 4901 3102
rect 4665 812 4901 1262
rect 4961 2138 5197 2462
rect 4961 1452 5197 1902
<< via4 >>
rect 1949 3102 2185 3338
rect 1949 1902 2185 2138
rect 3149 2462 3385 2698
rect 3149 1262 3385 1498
rect 4665 3102 4901 3338
rect 4665 1262 4901 1498
rect 4961 2462 5197 2698
rect 4961 1902 5197 2138
<< metal5 >>
rect 1925 3338 4925 3380
rect 1925 3102 1949 3338
rect 1925 3060 4925 3102
rect 1925 2698 5221 2740
rect 1925 2462 3149 2698
rect 1925 2138 5221 2462
rect 1925 1902 1949 2138
rect 1925 1860 5221 1902
rect 1925 1498 4925 1540
rect 1925 1262 3149 1498
rect 1925 1220 4925 1262
rect 2185 3102 4665 3338
rect 2185 1902 4961 2138
rect 3385 2462 4961 2698
rect 3385 1262 4665 1498
rect 4901 3102 4925 3338
rect 4901 1262 4925 1498
rect 5197 2462 5221 2698
rect 5197 1902 5221 2138
<< labels >>
flabel metal4 4665 812 4901 1112 0 FreeSans 320 0 0 0 top1
port 1 nsew signal bidirectional
flabel metal4 4961 1452 5197 1752 0 FreeSans 320 0 0 0 top2
port 2 nsew signal bidirectional
flabel metal3 -28 2150 0 2450 0 FreeSans 320 0 0 0 bot
port 3 nsew signal bidirectional
<< properties >>
string generated_by tests/cases/passive_cases.tcl
string colmatch_groups top1 2 top2 2
<< end >>
