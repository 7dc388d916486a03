magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797558093
<< nwell >>
rect -48 350 1584 834
<< nmos >>
rect 89 142 115 286
rect 191 142 217 286
rect 293 142 319 286
rect 395 142 421 286
rect 497 142 523 286
rect 701 142 727 286
rect 803 142 829 286
rect 1007 142 1033 286
rect 1109 142 1135 286
rect 1211 142 1237 286
rect 1415 142 1441 286
<< pmos >>
rect 89 452 115 614
rect 191 452 217 614
rect 293 452 319 614
rect 497 452 523 614
rect 599 452 625 614
rect 803 452 829 614
rect 905 452 931 614
rect 1007 452 1033 614
rect 1109 452 1135 614
rect 1211 452 1237 614
rect 1313 452 1339 660
<< ndiff >>
rect 21 258 89 286
rect 21 226 35 258
rect 67 226 89 258
rect 21 190 89 226
rect 21 158 35 190
rect 67 158 89 190
rect 21 142 89 158
rect 115 258 191 286
rect 115 226 137 258
rect 169 226 191 258
rect 115 190 191 226
rect 115 158 137 190
rect 169 158 191 190
rect 115 142 191 158
rect 217 142 293 286
rect 319 258 395 286
rect 319 226 341 258
rect 373 226 395 258
rect 319 190 395 226
rect 319 158 341 190
rect 373 158 395 190
rect 319 142 395 158
rect 421 258 497 286
rect 421 226 443 258
rect 475 226 497 258
rect 421 190 497 226
rect 421 158 443 190
rect 475 158 497 190
rect 421 142 497 158
rect 523 258 591 286
rect 523 226 545 258
rect 577 226 591 258
rect 523 190 591 226
rect 523 158 545 190
rect 577 158 591 190
rect 523 142 591 158
rect 633 258 701 286
rect 633 226 647 258
rect 679 226 701 258
rect 633 190 701 226
rect 633 158 647 190
rect 679 158 701 190
rect 633 142 701 158
rect 727 142 803 286
rect 829 258 897 286
rect 829 226 851 258
rect 883 226 897 258
rect 829 190 897 226
rect 829 158 851 190
rect 883 158 897 190
rect 829 142 897 158
rect 939 258 1007 286
rect 939 226 953 258
rect 985 226 1007 258
rect 939 190 1007 226
rect 939 158 953 190
rect 985 158 1007 190
rect 939 142 1007 158
rect 1033 190 1109 286
rect 1033 158 1055 190
rect 1087 158 1109 190
rect 1033 142 1109 158
rect 1135 258 1211 286
rect 1135 226 1157 258
rect 1189 226 1211 258
rect 1135 190 1211 226
rect 1135 158 1157 190
rect 1189 158 1211 190
rect 1135 142 1211 158
rect 1237 258 1305 286
rect 1237 226 1259 258
rect 1291 226 1305 258
rect 1237 190 1305 226
rect 1237 158 1259 190
rect 1291 158 1305 190
rect 1237 142 1305 158
rect 1347 258 1415 286
rect 1347 226 1361 258
rect 1393 226 1415 258
rect 1347 190 1415 226
rect 1347 158 1361 190
rect 1393 158 1415 190
rect 1347 142 1415 158
rect 1441 258 1509 286
rect 1441 226 1463 258
rect 1495 226 1509 258
rect 1441 190 1509 226
rect 1441 158 1463 190
rect 1495 158 1509 190
rect 1441 142 1509 158
<< pdiff >>
rect 1251 614 1313 660
rect 21 580 89 614
rect 21 548 35 580
rect 67 548 89 580
rect 21 512 89 548
rect 21 480 35 512
rect 67 480 89 512
rect 21 452 89 480
rect 115 580 191 614
rect 115 548 137 580
rect 169 548 191 580
rect 115 512 191 548
rect 115 480 137 512
rect 169 480 191 512
rect 115 452 191 480
rect 217 580 293 614
rect 217 548 239 580
rect 271 548 293 580
rect 217 452 293 548
rect 319 580 387 614
rect 319 548 341 580
rect 373 548 387 580
rect 319 512 387 548
rect 319 480 341 512
rect 373 480 387 512
rect 319 452 387 480
rect 429 580 497 614
rect 429 548 443 580
rect 475 548 497 580
rect 429 512 497 548
rect 429 480 443 512
rect 475 480 497 512
rect 429 452 497 480
rect 523 452 599 614
rect 625 580 693 614
rect 625 548 647 580
rect 679 548 693 580
rect 625 512 693 548
rect 625 480 647 512
rect 679 480 693 512
rect 625 452 693 480
rect 735 600 803 614
rect 735 568 749 600
rect 781 568 803 600
rect 735 452 803 568
rect 829 580 905 614
rect 829 548 851 580
rect 883 548 905 580
rect 829 512 905 548
rect 829 480 851 512
rect 883 480 905 512
rect 829 452 905 480
rect 931 580 1007 614
rect 931 548 953 580
rect 985 548 1007 580
rect 931 512 1007 548
rect 931 480 953 512
rect 985 480 1007 512
rect 931 452 1007 480
rect 1033 452 1109 614
rect 1135 580 1211 614
rect 1135 548 1157 580
rect 1189 548 1211 580
rect 1135 512 1211 548
rect 1135 480 1157 512
rect 1189 480 1211 512
rect 1135 452 1211 480
rect 1237 580 1313 614
rect 1237 548 1259 580
rect 1291 548 1313 580
rect 1237 512 1313 548
rect 1237 480 1259 512
rect 1291 480 1313 512
rect 1237 452 1313 480
rect 1339 580 1407 660
rect 1339 548 1361 580
rect 1393 548 1407 580
rect 1339 512 1407 548
rect 1339 480 1361 512
rect 1393 480 1407 512
rect 1339 452 1407 480
<< ndiffc >>
rect 35 226 67 258
rect 35 158 67 190
rect 137 226 169 258
rect 137 158 169 190
rect 341 226 373 258
rect 341 158 373 190
rect 443 226 475 258
rect 443 158 475 190
rect 545 226 577 258
rect 545 158 577 190
rect 647 226 679 258
rect 647 158 679 190
rect 851 226 883 258
rect 851 158 883 190
rect 953 226 985 258
rect 953 158 985 190
rect 1055 158 1087 190
rect 1157 226 1189 258
rect 1157 158 1189 190
rect 1259 226 1291 258
rect 1259 158 1291 190
rect 1361 226 1393 258
rect 1361 158 1393 190
rect 1463 226 1495 258
rect 1463 158 1495 190
<< pdiffc >>
rect 35 548 67 580
rect 35 480 67 512
rect 137 548 169 580
rect 137 480 169 512
rect 239 548 271 580
rect 341 548 373 580
rect 341 480 373 512
rect 443 548 475 580
rect 443 480 475 512
rect 647 548 679 580
rect 647 480 679 512
rect 749 568 781 600
rect 851 548 883 580
rect 851 480 883 512
rect 953 548 985 580
rect 953 480 985 512
rect 1157 548 1189 580
rect 1157 480 1189 512
rect 1259 548 1291 580
rect 1259 480 1291 512
rect 1361 548 1393 580
rect 1361 480 1393 512
<< psubdiff >>
rect 0 16 1536 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1536 16
rect 0 -30 1536 -16
<< nsubdiff >>
rect 0 772 1536 786
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1536 772
rect 0 726 1536 740
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
rect 1472 -16 1504 16
<< nsubdiffcont >>
rect 32 740 64 772
rect 128 740 160 772
rect 224 740 256 772
rect 320 740 352 772
rect 416 740 448 772
rect 512 740 544 772
rect 608 740 640 772
rect 704 740 736 772
rect 800 740 832 772
rect 896 740 928 772
rect 992 740 1024 772
rect 1088 740 1120 772
rect 1184 740 1216 772
rect 1280 740 1312 772
rect 1376 740 1408 772
rect 1472 740 1504 772
<< poly >>
rect 191 686 625 712
rect 89 614 115 650
rect 191 614 217 686
rect 293 614 319 650
rect 497 614 523 650
rect 599 614 625 686
rect 803 686 1033 712
rect 803 614 829 686
rect 905 614 931 650
rect 1007 614 1033 686
rect 1313 660 1339 696
rect 1109 614 1135 650
rect 1211 614 1237 650
rect 89 438 115 452
rect 89 424 149 438
rect 89 392 103 424
rect 135 392 149 424
rect 89 378 149 392
rect 89 286 115 378
rect 191 360 217 452
rect 191 346 251 360
rect 191 314 205 346
rect 237 314 251 346
rect 191 300 251 314
rect 191 286 217 300
rect 293 286 319 452
rect 497 438 523 452
rect 497 424 557 438
rect 497 392 511 424
rect 543 392 557 424
rect 599 416 625 452
rect 497 378 557 392
rect 361 346 421 360
rect 361 314 375 346
rect 407 314 421 346
rect 361 300 421 314
rect 395 286 421 300
rect 497 286 523 378
rect 803 360 829 452
rect 905 438 931 452
rect 905 424 965 438
rect 905 392 919 424
rect 951 392 965 424
rect 905 378 965 392
rect 769 346 829 360
rect 701 286 727 322
rect 769 314 783 346
rect 815 314 829 346
rect 769 300 829 314
rect 803 286 829 300
rect 1007 286 1033 452
rect 1109 438 1135 452
rect 1075 424 1135 438
rect 1075 392 1089 424
rect 1121 392 1135 424
rect 1075 378 1135 392
rect 1109 286 1135 378
rect 1211 360 1237 452
rect 1313 438 1339 452
rect 1279 424 1339 438
rect 1279 392 1293 424
rect 1325 392 1339 424
rect 1279 378 1339 392
rect 1177 346 1237 360
rect 1177 314 1191 346
rect 1223 314 1237 346
rect 1313 346 1339 378
rect 1313 320 1441 346
rect 1177 300 1237 314
rect 1211 286 1237 300
rect 1415 286 1441 320
rect 89 106 115 142
rect 191 106 217 142
rect 293 70 319 142
rect 395 106 421 142
rect 497 70 523 142
rect 293 44 523 70
rect 701 70 727 142
rect 803 106 829 142
rect 1007 106 1033 142
rect 1109 70 1135 142
rect 1211 106 1237 142
rect 1415 106 1441 142
rect 701 44 1135 70
<< polycont >>
rect 103 392 135 424
rect 205 314 237 346
rect 511 392 543 424
rect 375 314 407 346
rect 919 392 951 424
rect 783 314 815 346
rect 1089 392 1121 424
rect 1293 392 1325 424
rect 1191 314 1223 346
<< metal1 >>
rect 0 772 1536 800
rect 0 740 32 772
rect 64 740 128 772
rect 160 740 224 772
rect 256 740 320 772
rect 352 740 416 772
rect 448 740 512 772
rect 544 740 608 772
rect 640 740 704 772
rect 736 740 800 772
rect 832 740 896 772
rect 928 740 992 772
rect 1024 740 1088 772
rect 1120 740 1184 772
rect 1216 740 1280 772
rect 1312 740 1376 772
rect 1408 740 1472 772
rect 1504 740 1536 772
rect 0 712 1536 740
rect 22 666 80 667
rect 22 626 31 666
rect 71 626 80 666
rect 22 625 80 626
rect 35 580 67 625
rect 35 512 67 548
rect 35 346 67 480
rect 137 580 169 590
rect 137 512 169 548
rect 239 580 271 712
rect 239 538 271 548
rect 341 580 373 590
rect 341 512 373 548
rect 169 480 341 502
rect 137 470 373 480
rect 443 580 475 590
rect 443 512 475 548
rect 103 424 135 434
rect 443 424 475 480
rect 647 580 679 712
rect 749 600 781 712
rect 749 558 781 568
rect 851 580 883 590
rect 647 512 679 548
rect 647 470 679 480
rect 851 512 883 548
rect 135 392 475 424
rect 103 382 135 392
rect 205 346 237 356
rect 375 346 407 356
rect 35 314 169 346
rect 35 258 67 268
rect 35 190 67 226
rect 35 44 67 158
rect 137 258 169 314
rect 237 314 375 346
rect 205 304 237 314
rect 375 304 407 314
rect 137 190 169 226
rect 137 148 169 158
rect 341 258 373 268
rect 341 190 373 226
rect 341 44 373 158
rect 443 258 475 392
rect 511 424 543 434
rect 511 310 543 392
rect 783 346 815 420
rect 783 304 815 314
rect 851 346 883 480
rect 953 580 985 712
rect 953 512 985 548
rect 953 470 985 480
rect 1157 580 1189 590
rect 1157 512 1189 548
rect 919 424 951 434
rect 1089 429 1121 434
rect 1042 428 1121 429
rect 1042 424 1051 428
rect 1091 424 1121 428
rect 951 392 1051 424
rect 1157 424 1189 480
rect 1259 580 1291 712
rect 1259 512 1291 548
rect 1259 470 1291 480
rect 1361 580 1393 590
rect 1361 512 1393 548
rect 1291 424 1325 434
rect 1157 392 1293 424
rect 919 382 951 392
rect 1042 388 1051 392
rect 1091 388 1121 392
rect 1042 387 1121 388
rect 1089 382 1121 387
rect 1259 382 1325 392
rect 1191 346 1223 356
rect 851 314 1191 346
rect 443 190 475 226
rect 443 148 475 158
rect 545 258 577 268
rect 545 190 577 226
rect 545 44 577 158
rect 647 258 679 268
rect 647 190 679 226
rect 647 44 679 158
rect 851 258 883 314
rect 1191 304 1223 314
rect 851 190 883 226
rect 851 148 883 158
rect 953 258 1189 268
rect 985 236 1157 258
rect 953 190 985 226
rect 953 148 985 158
rect 1055 190 1087 200
rect 1055 44 1087 158
rect 1157 190 1189 226
rect 1157 148 1189 158
rect 1259 258 1291 382
rect 1361 346 1393 480
rect 1361 314 1495 346
rect 1259 190 1291 226
rect 1259 148 1291 158
rect 1361 258 1393 268
rect 1361 190 1393 226
rect 1361 44 1393 158
rect 1463 258 1495 314
rect 1463 190 1495 226
rect 1463 148 1495 158
rect 0 16 1536 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1536 16
rect 0 -44 1536 -16
<< via1 >>
rect 31 626 71 666
rect 1051 424 1091 428
rect 1051 392 1089 424
rect 1089 392 1091 424
rect 1051 388 1091 392
<< metal2 >>
rect 22 626 31 666
rect 71 626 1091 666
rect 1051 428 1091 626
rect 1051 379 1091 388
<< labels >>
rlabel metal1 35 314 67 346 0 P
rlabel metal1 443 440 475 480 0 NR
rlabel metal1 851 440 883 480 0 N2
rlabel metal1 1259 240 1291 280 0 Y2
rlabel metal1 1463 160 1495 280 0 X
port 1 nsew signal output
rlabel metal1 255 314 355 346 0 A
port 2 nsew signal input
rlabel metal1 511 320 543 424 0 B
port 3 nsew signal input
rlabel metal1 783 304 815 356 0 C
port 4 nsew signal input
rlabel metal1 0 712 1536 800 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 1536 44 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1536 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 1550 720 -14 -36 1550 36
<< end >>
