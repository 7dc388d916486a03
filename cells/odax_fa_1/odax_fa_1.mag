magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797522176
<< nwell >>
rect -48 350 1776 834
<< nmos >>
rect 129 142 155 286
rect 231 142 257 286
rect 327 142 353 286
rect 429 142 455 286
rect 531 142 557 286
rect 633 142 659 286
rect 837 142 863 286
rect 939 142 965 286
rect 1041 142 1067 286
rect 1160 142 1186 286
rect 1279 142 1305 286
rect 1375 142 1401 286
rect 1471 142 1497 286
rect 1573 142 1599 286
<< pmos >>
rect 129 452 155 660
rect 231 452 257 614
rect 327 452 353 614
rect 429 452 455 614
rect 531 452 557 614
rect 633 452 659 614
rect 837 452 863 614
rect 939 452 965 614
rect 1041 452 1067 614
rect 1160 452 1186 614
rect 1279 452 1305 614
rect 1375 452 1401 614
rect 1471 452 1497 614
rect 1573 452 1599 660
<< ndiff >>
rect 61 258 129 286
rect 61 226 75 258
rect 107 226 129 258
rect 61 190 129 226
rect 61 158 75 190
rect 107 158 129 190
rect 61 142 129 158
rect 155 258 231 286
rect 155 226 177 258
rect 209 226 231 258
rect 155 190 231 226
rect 155 158 177 190
rect 209 158 231 190
rect 155 142 231 158
rect 257 142 327 286
rect 353 190 429 286
rect 353 158 375 190
rect 407 158 429 190
rect 353 142 429 158
rect 455 190 531 286
rect 455 158 477 190
rect 509 158 531 190
rect 455 142 531 158
rect 557 190 633 286
rect 557 158 579 190
rect 611 158 633 190
rect 557 142 633 158
rect 659 190 727 286
rect 659 158 681 190
rect 713 158 727 190
rect 659 142 727 158
rect 769 190 837 286
rect 769 158 783 190
rect 815 158 837 190
rect 769 142 837 158
rect 863 190 939 286
rect 863 158 885 190
rect 917 158 939 190
rect 863 142 939 158
rect 965 190 1041 286
rect 965 158 987 190
rect 1019 158 1041 190
rect 965 142 1041 158
rect 1067 190 1160 286
rect 1067 158 1089 190
rect 1121 158 1160 190
rect 1067 142 1160 158
rect 1186 190 1279 286
rect 1186 158 1225 190
rect 1257 158 1279 190
rect 1186 142 1279 158
rect 1305 142 1375 286
rect 1401 142 1471 286
rect 1497 258 1573 286
rect 1497 226 1519 258
rect 1551 226 1573 258
rect 1497 190 1573 226
rect 1497 158 1519 190
rect 1551 158 1573 190
rect 1497 142 1573 158
rect 1599 258 1667 286
rect 1599 226 1621 258
rect 1653 226 1667 258
rect 1599 190 1667 226
rect 1599 158 1621 190
rect 1653 158 1667 190
rect 1599 142 1667 158
<< pdiff >>
rect 61 600 129 660
rect 61 568 75 600
rect 107 568 129 600
rect 61 532 129 568
rect 61 500 75 532
rect 107 500 129 532
rect 61 452 129 500
rect 155 614 217 660
rect 1511 614 1573 660
rect 155 580 231 614
rect 155 548 177 580
rect 209 548 231 580
rect 155 452 231 548
rect 257 452 327 614
rect 353 580 429 614
rect 353 548 375 580
rect 407 548 429 580
rect 353 452 429 548
rect 455 580 531 614
rect 455 548 477 580
rect 509 548 531 580
rect 455 452 531 548
rect 557 580 633 614
rect 557 548 579 580
rect 611 548 633 580
rect 557 452 633 548
rect 659 580 727 614
rect 659 548 681 580
rect 713 548 727 580
rect 659 452 727 548
rect 769 580 837 614
rect 769 548 783 580
rect 815 548 837 580
rect 769 452 837 548
rect 863 580 939 614
rect 863 548 885 580
rect 917 548 939 580
rect 863 452 939 548
rect 965 580 1041 614
rect 965 548 987 580
rect 1019 548 1041 580
rect 965 452 1041 548
rect 1067 580 1160 614
rect 1067 548 1089 580
rect 1121 548 1160 580
rect 1067 452 1160 548
rect 1186 580 1279 614
rect 1186 548 1225 580
rect 1257 548 1279 580
rect 1186 452 1279 548
rect 1305 452 1375 614
rect 1401 452 1471 614
rect 1497 580 1573 614
rect 1497 548 1519 580
rect 1551 548 1573 580
rect 1497 452 1573 548
rect 1599 600 1667 660
rect 1599 568 1621 600
rect 1653 568 1667 600
rect 1599 532 1667 568
rect 1599 500 1621 532
rect 1653 500 1667 532
rect 1599 452 1667 500
<< ndiffc >>
rect 75 226 107 258
rect 75 158 107 190
rect 177 226 209 258
rect 177 158 209 190
rect 375 158 407 190
rect 477 158 509 190
rect 579 158 611 190
rect 681 158 713 190
rect 783 158 815 190
rect 885 158 917 190
rect 987 158 1019 190
rect 1089 158 1121 190
rect 1225 158 1257 190
rect 1519 226 1551 258
rect 1519 158 1551 190
rect 1621 226 1653 258
rect 1621 158 1653 190
<< pdiffc >>
rect 75 568 107 600
rect 75 500 107 532
rect 177 548 209 580
rect 375 548 407 580
rect 477 548 509 580
rect 579 548 611 580
rect 681 548 713 580
rect 783 548 815 580
rect 885 548 917 580
rect 987 548 1019 580
rect 1089 548 1121 580
rect 1225 548 1257 580
rect 1519 548 1551 580
rect 1621 568 1653 600
rect 1621 500 1653 532
<< psubdiff >>
rect 0 16 1728 30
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
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1728 16
rect 0 -30 1728 -16
<< nsubdiff >>
rect 0 772 1728 786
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
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1728 772
rect 0 726 1728 740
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
rect 1568 -16 1600 16
rect 1664 -16 1696 16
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
rect 1568 740 1600 772
rect 1664 740 1696 772
<< poly >>
rect 129 660 155 696
rect 327 686 1401 712
rect 231 614 257 650
rect 327 614 353 686
rect 429 614 455 650
rect 531 614 557 650
rect 633 614 659 686
rect 837 614 863 650
rect 939 614 965 650
rect 1041 614 1067 686
rect 1160 614 1186 650
rect 1279 614 1305 650
rect 1375 614 1401 686
rect 1573 660 1599 696
rect 1471 614 1497 650
rect 129 438 155 452
rect 129 424 189 438
rect 129 392 143 424
rect 175 392 189 424
rect 129 378 189 392
rect 129 286 155 378
rect 231 286 257 452
rect 327 360 353 452
rect 293 346 353 360
rect 293 314 307 346
rect 339 314 353 346
rect 293 300 353 314
rect 327 286 353 300
rect 429 360 455 452
rect 429 346 489 360
rect 429 314 443 346
rect 475 314 489 346
rect 429 300 489 314
rect 429 286 455 300
rect 531 286 557 452
rect 633 286 659 452
rect 837 360 863 452
rect 820 346 880 360
rect 820 314 834 346
rect 866 314 880 346
rect 820 300 880 314
rect 837 286 863 300
rect 939 286 965 452
rect 1041 286 1067 452
rect 1160 438 1186 452
rect 1143 424 1203 438
rect 1143 392 1157 424
rect 1189 392 1203 424
rect 1143 378 1203 392
rect 1160 286 1186 378
rect 1279 360 1305 452
rect 1279 346 1339 360
rect 1279 314 1293 346
rect 1325 314 1339 346
rect 1279 300 1339 314
rect 1279 286 1305 300
rect 1375 286 1401 452
rect 1471 360 1497 452
rect 1573 438 1599 452
rect 1539 424 1599 438
rect 1539 392 1553 424
rect 1585 392 1599 424
rect 1539 378 1599 392
rect 1437 346 1497 360
rect 1437 314 1451 346
rect 1483 314 1497 346
rect 1437 300 1497 314
rect 1471 286 1497 300
rect 1573 286 1599 378
rect 129 106 155 142
rect 231 70 257 142
rect 327 106 353 142
rect 429 106 455 142
rect 531 70 557 142
rect 633 106 659 142
rect 837 106 863 142
rect 939 70 965 142
rect 1041 106 1067 142
rect 1160 106 1186 142
rect 1279 106 1305 142
rect 1375 106 1401 142
rect 1471 70 1497 142
rect 1573 106 1599 142
rect 231 44 1497 70
<< polycont >>
rect 143 392 175 424
rect 307 314 339 346
rect 443 314 475 346
rect 834 314 866 346
rect 1157 392 1189 424
rect 1293 314 1325 346
rect 1553 392 1585 424
rect 1451 314 1483 346
<< metal1 >>
rect 0 772 1728 800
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
rect 1504 740 1568 772
rect 1600 740 1664 772
rect 1696 740 1728 772
rect 0 712 1728 740
rect 35 600 141 610
rect 35 568 75 600
rect 107 568 141 600
rect 35 532 141 568
rect 177 580 209 712
rect 177 538 209 548
rect 375 580 407 590
rect 35 500 75 532
rect 107 500 141 532
rect 35 470 141 500
rect 75 268 107 470
rect 143 424 175 434
rect 375 424 407 548
rect 477 580 509 590
rect 477 502 509 548
rect 579 580 611 712
rect 579 538 611 548
rect 681 580 713 590
rect 681 502 713 548
rect 783 580 815 712
rect 783 538 815 548
rect 885 580 917 590
rect 477 470 713 502
rect 885 502 917 548
rect 987 580 1019 712
rect 987 538 1019 548
rect 1089 580 1121 590
rect 1089 502 1121 548
rect 885 470 1121 502
rect 1225 580 1257 590
rect 1157 424 1189 434
rect 175 392 1157 424
rect 143 382 175 392
rect 279 346 339 356
rect 279 314 307 346
rect 35 258 141 268
rect 35 226 75 258
rect 107 226 141 258
rect 35 190 141 226
rect 35 158 75 190
rect 107 158 141 190
rect 35 148 141 158
rect 177 258 209 268
rect 279 236 339 314
rect 177 190 209 226
rect 177 44 209 158
rect 375 190 407 392
rect 1157 382 1189 392
rect 1225 424 1257 548
rect 1519 580 1551 712
rect 1519 538 1551 548
rect 1587 600 1693 610
rect 1587 568 1621 600
rect 1653 568 1693 600
rect 1587 532 1693 568
rect 1587 500 1621 532
rect 1653 500 1693 532
rect 1587 470 1693 500
rect 1553 424 1585 434
rect 1225 392 1553 424
rect 443 346 475 356
rect 834 346 866 356
rect 475 314 834 346
rect 866 314 1189 346
rect 443 304 475 314
rect 749 304 866 314
rect 375 148 407 158
rect 477 236 713 268
rect 749 236 849 304
rect 885 236 1121 268
rect 477 190 509 236
rect 477 148 509 158
rect 579 190 611 200
rect 579 44 611 158
rect 681 190 713 236
rect 681 148 713 158
rect 783 190 815 200
rect 783 44 815 158
rect 885 190 917 236
rect 885 148 917 158
rect 987 190 1019 200
rect 987 44 1019 158
rect 1089 190 1121 236
rect 1089 148 1121 158
rect 1157 112 1189 314
rect 1225 190 1257 392
rect 1553 382 1585 392
rect 1225 148 1257 158
rect 1293 346 1325 356
rect 1293 112 1325 314
rect 1423 346 1483 356
rect 1423 314 1451 346
rect 1423 236 1483 314
rect 1621 268 1653 470
rect 1519 258 1551 268
rect 1157 80 1325 112
rect 1519 190 1551 226
rect 1519 44 1551 158
rect 1587 258 1693 268
rect 1587 226 1621 258
rect 1653 226 1693 258
rect 1587 190 1693 226
rect 1587 158 1621 190
rect 1653 158 1693 190
rect 1587 148 1693 158
rect 0 16 1728 44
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
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1728 16
rect 0 -44 1728 -16
<< labels >>
rlabel metal1 375 392 407 424 0 H
rlabel metal1 1587 148 1693 268 0 S
port 1 nsew signal output
rlabel metal1 35 148 141 268 0 CO
port 2 nsew signal output
rlabel metal1 1423 236 1483 356 0 A
port 3 nsew signal input
rlabel metal1 279 236 339 356 0 B
port 4 nsew signal input
rlabel metal1 749 236 849 346 0 CI
port 5 nsew signal input
rlabel metal1 0 712 1728 800 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 -44 1728 44 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1728 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 1742 720 -14 -36 1742 36
<< end >>
