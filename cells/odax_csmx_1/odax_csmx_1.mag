magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797573691
<< nwell >>
rect -48 350 1392 834
<< nmos >>
rect 98 118 124 270
rect 200 142 226 270
rect 302 142 328 270
rect 404 142 430 270
rect 506 142 532 270
rect 608 202 634 270
rect 710 202 736 270
rect 812 142 838 270
rect 914 142 940 270
rect 1016 142 1042 270
rect 1118 142 1144 270
rect 1220 118 1246 270
<< pmos >>
rect 98 460 124 660
rect 200 460 226 614
rect 302 460 328 614
rect 404 460 430 614
rect 506 460 532 614
rect 608 460 634 544
rect 710 460 736 544
rect 812 460 838 614
rect 914 460 940 614
rect 1016 460 1042 614
rect 1118 460 1144 614
rect 1220 460 1246 660
<< ndiff >>
rect 30 232 98 270
rect 30 200 44 232
rect 76 200 98 232
rect 30 164 98 200
rect 30 132 44 164
rect 76 132 98 164
rect 30 118 98 132
rect 124 256 200 270
rect 124 224 146 256
rect 178 224 200 256
rect 124 188 200 224
rect 124 156 146 188
rect 178 156 200 188
rect 124 142 200 156
rect 226 142 302 270
rect 328 256 404 270
rect 328 224 350 256
rect 382 224 404 256
rect 328 188 404 224
rect 328 156 350 188
rect 382 156 404 188
rect 328 142 404 156
rect 430 142 506 270
rect 532 256 608 270
rect 532 224 554 256
rect 586 224 608 256
rect 532 202 608 224
rect 634 248 710 270
rect 634 216 656 248
rect 688 216 710 248
rect 634 202 710 216
rect 736 256 812 270
rect 736 224 758 256
rect 790 224 812 256
rect 736 202 812 224
rect 532 142 590 202
rect 754 142 812 202
rect 838 142 914 270
rect 940 256 1016 270
rect 940 224 962 256
rect 994 224 1016 256
rect 940 188 1016 224
rect 940 156 962 188
rect 994 156 1016 188
rect 940 142 1016 156
rect 1042 142 1118 270
rect 1144 256 1220 270
rect 1144 224 1166 256
rect 1198 224 1220 256
rect 1144 188 1220 224
rect 1144 156 1166 188
rect 1198 156 1220 188
rect 1144 142 1220 156
rect 124 118 172 142
rect 1172 118 1220 142
rect 1246 232 1314 270
rect 1246 200 1268 232
rect 1300 200 1314 232
rect 1246 164 1314 200
rect 1246 132 1268 164
rect 1300 132 1314 164
rect 1246 118 1314 132
<< pdiff >>
rect 30 642 98 660
rect 30 610 44 642
rect 76 610 98 642
rect 30 574 98 610
rect 30 542 44 574
rect 76 542 98 574
rect 30 506 98 542
rect 30 474 44 506
rect 76 474 98 506
rect 30 460 98 474
rect 124 614 172 660
rect 124 574 200 614
rect 124 542 146 574
rect 178 542 200 574
rect 124 506 200 542
rect 124 474 146 506
rect 178 474 200 506
rect 124 460 200 474
rect 226 460 302 614
rect 328 574 404 614
rect 328 542 350 574
rect 382 542 404 574
rect 328 506 404 542
rect 328 474 350 506
rect 382 474 404 506
rect 328 460 404 474
rect 430 460 506 614
rect 532 544 590 614
rect 1172 614 1220 660
rect 754 544 812 614
rect 532 506 608 544
rect 532 474 554 506
rect 586 474 608 506
rect 532 460 608 474
rect 634 506 710 544
rect 634 474 656 506
rect 688 474 710 506
rect 634 460 710 474
rect 736 506 812 544
rect 736 474 758 506
rect 790 474 812 506
rect 736 460 812 474
rect 838 460 914 614
rect 940 574 1016 614
rect 940 542 962 574
rect 994 542 1016 574
rect 940 506 1016 542
rect 940 474 962 506
rect 994 474 1016 506
rect 940 460 1016 474
rect 1042 460 1118 614
rect 1144 574 1220 614
rect 1144 542 1166 574
rect 1198 542 1220 574
rect 1144 506 1220 542
rect 1144 474 1166 506
rect 1198 474 1220 506
rect 1144 460 1220 474
rect 1246 642 1314 660
rect 1246 610 1268 642
rect 1300 610 1314 642
rect 1246 574 1314 610
rect 1246 542 1268 574
rect 1300 542 1314 574
rect 1246 506 1314 542
rect 1246 474 1268 506
rect 1300 474 1314 506
rect 1246 460 1314 474
<< ndiffc >>
rect 44 200 76 232
rect 44 132 76 164
rect 146 224 178 256
rect 146 156 178 188
rect 350 224 382 256
rect 350 156 382 188
rect 554 224 586 256
rect 656 216 688 248
rect 758 224 790 256
rect 962 224 994 256
rect 962 156 994 188
rect 1166 224 1198 256
rect 1166 156 1198 188
rect 1268 200 1300 232
rect 1268 132 1300 164
<< pdiffc >>
rect 44 610 76 642
rect 44 542 76 574
rect 44 474 76 506
rect 146 542 178 574
rect 146 474 178 506
rect 350 542 382 574
rect 350 474 382 506
rect 554 474 586 506
rect 656 474 688 506
rect 758 474 790 506
rect 962 542 994 574
rect 962 474 994 506
rect 1166 542 1198 574
rect 1166 474 1198 506
rect 1268 610 1300 642
rect 1268 542 1300 574
rect 1268 474 1300 506
<< psubdiff >>
rect 0 16 1344 30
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
rect 1312 -16 1344 16
rect 0 -30 1344 -16
<< nsubdiff >>
rect 0 772 1344 786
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
rect 1312 740 1344 772
rect 0 726 1344 740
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
<< poly >>
rect 98 660 124 696
rect 200 686 1144 712
rect 200 614 226 686
rect 302 614 328 650
rect 404 614 430 650
rect 506 614 532 650
rect 608 544 634 686
rect 710 544 736 686
rect 812 614 838 650
rect 914 614 940 650
rect 1016 614 1042 650
rect 1118 614 1144 686
rect 1220 660 1246 696
rect 98 348 124 460
rect 200 424 226 460
rect 302 444 328 460
rect 264 430 328 444
rect 264 398 278 430
rect 310 398 328 430
rect 264 384 328 398
rect 98 334 162 348
rect 98 302 116 334
rect 148 302 162 334
rect 98 288 162 302
rect 98 270 124 288
rect 200 270 226 306
rect 302 270 328 384
rect 404 348 430 460
rect 506 444 532 460
rect 489 430 549 444
rect 489 398 503 430
rect 535 398 549 430
rect 489 384 549 398
rect 608 348 634 460
rect 404 334 468 348
rect 404 302 422 334
rect 454 302 468 334
rect 570 334 634 348
rect 570 310 584 334
rect 404 288 468 302
rect 506 302 584 310
rect 616 302 634 334
rect 404 270 430 288
rect 506 284 634 302
rect 506 270 532 284
rect 608 270 634 284
rect 710 310 736 460
rect 812 444 838 460
rect 795 430 855 444
rect 795 398 809 430
rect 841 398 855 430
rect 795 384 855 398
rect 914 348 940 460
rect 876 334 940 348
rect 710 284 838 310
rect 876 302 890 334
rect 922 302 940 334
rect 876 288 940 302
rect 710 270 736 284
rect 812 270 838 284
rect 914 270 940 288
rect 1016 444 1042 460
rect 1016 430 1080 444
rect 1016 398 1034 430
rect 1066 398 1080 430
rect 1118 424 1144 460
rect 1016 384 1080 398
rect 1016 270 1042 384
rect 1220 348 1246 460
rect 1182 334 1246 348
rect 1118 270 1144 306
rect 1182 302 1196 334
rect 1228 302 1246 334
rect 1182 288 1246 302
rect 1220 270 1246 288
rect 608 166 634 202
rect 710 166 736 202
rect 98 82 124 118
rect 200 70 226 142
rect 302 106 328 142
rect 404 106 430 142
rect 506 106 532 142
rect 642 112 702 126
rect 642 80 656 112
rect 688 80 702 112
rect 812 106 838 142
rect 914 106 940 142
rect 1016 106 1042 142
rect 642 70 702 80
rect 1118 70 1144 142
rect 1220 82 1246 118
rect 200 44 1144 70
<< polycont >>
rect 278 398 310 430
rect 116 302 148 334
rect 503 398 535 430
rect 422 302 454 334
rect 584 302 616 334
rect 809 398 841 430
rect 890 302 922 334
rect 1034 398 1066 430
rect 1196 302 1228 334
rect 656 80 688 112
<< metal1 >>
rect 0 772 1344 800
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
rect 1312 740 1344 772
rect 0 712 1344 740
rect 40 642 80 652
rect 40 610 44 642
rect 76 610 80 642
rect 40 574 80 610
rect 40 542 44 574
rect 76 542 80 574
rect 40 506 80 542
rect 40 474 44 506
rect 76 474 80 506
rect 40 232 80 474
rect 146 574 178 712
rect 146 506 178 542
rect 146 464 178 474
rect 268 430 310 580
rect 268 398 278 430
rect 268 388 310 398
rect 350 574 382 584
rect 350 506 382 542
rect 544 506 596 712
rect 544 474 554 506
rect 586 474 596 506
rect 656 506 688 516
rect 748 506 800 712
rect 748 474 758 506
rect 790 474 800 506
rect 962 574 994 584
rect 962 506 994 542
rect 116 334 148 344
rect 350 334 382 474
rect 656 430 688 474
rect 493 398 503 430
rect 535 398 809 430
rect 841 398 851 430
rect 148 302 382 334
rect 116 292 148 302
rect 350 256 382 302
rect 40 200 44 232
rect 76 200 80 232
rect 40 164 80 200
rect 40 132 44 164
rect 76 132 80 164
rect 40 122 80 132
rect 136 224 146 256
rect 178 224 188 256
rect 136 188 188 224
rect 136 156 146 188
rect 178 156 188 188
rect 136 44 188 156
rect 350 188 382 224
rect 422 334 464 360
rect 454 302 464 334
rect 422 160 464 302
rect 500 334 616 344
rect 500 302 584 334
rect 500 292 616 302
rect 544 224 554 256
rect 586 224 596 256
rect 350 146 382 156
rect 544 44 596 224
rect 656 248 688 398
rect 880 334 922 360
rect 880 302 890 334
rect 656 112 688 216
rect 748 224 758 256
rect 790 224 800 256
rect 646 80 656 112
rect 688 80 698 112
rect 748 44 800 224
rect 880 160 922 302
rect 962 334 994 474
rect 1034 430 1076 580
rect 1166 574 1198 712
rect 1166 506 1198 542
rect 1166 464 1198 474
rect 1264 642 1304 652
rect 1264 610 1268 642
rect 1300 610 1304 642
rect 1264 574 1304 610
rect 1264 542 1268 574
rect 1300 542 1304 574
rect 1264 506 1304 542
rect 1264 474 1268 506
rect 1300 474 1304 506
rect 1066 398 1076 430
rect 1034 388 1076 398
rect 1196 334 1228 344
rect 962 302 1196 334
rect 962 256 994 302
rect 1196 292 1228 302
rect 962 188 994 224
rect 962 146 994 156
rect 1156 224 1166 256
rect 1198 224 1208 256
rect 1156 188 1208 224
rect 1156 156 1166 188
rect 1198 156 1208 188
rect 1156 44 1208 156
rect 1264 232 1304 474
rect 1264 200 1268 232
rect 1300 200 1304 232
rect 1264 164 1304 200
rect 1264 132 1268 164
rect 1300 132 1304 164
rect 1264 122 1304 132
rect 0 16 1344 44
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
rect 1312 -16 1344 16
rect 0 -44 1344 -16
<< labels >>
rlabel metal1 350 160 382 240 0 Y1
rlabel metal1 962 160 994 240 0 Y2
rlabel metal1 656 140 688 200 0 Sb
rlabel metal1 40 160 80 620 0 X
port 1 nsew signal output
rlabel metal1 1264 160 1304 620 0 CO
port 2 nsew signal output
rlabel metal1 268 400 310 570 0 D0
port 3 nsew signal input
rlabel metal1 422 170 464 350 0 D1
port 4 nsew signal input
rlabel metal1 1034 400 1076 570 0 C0
port 5 nsew signal input
rlabel metal1 880 170 922 350 0 C1
port 6 nsew signal input
rlabel metal1 500 292 616 344 0 S
port 7 nsew signal input
rlabel metal1 0 712 1344 800 0 VDD
port 8 nsew power bidirectional
rlabel metal1 0 -44 1344 44 0 VSS
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1344 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 1358 720 -14 -36 1358 36
<< end >>
