magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797491366
<< nwell >>
rect -48 350 1104 834
<< nmos >>
rect 108 100 134 248
rect 210 100 236 228
rect 312 100 338 228
rect 516 142 542 270
rect 618 142 644 270
rect 720 142 746 270
rect 924 100 950 248
<< pmos >>
rect 108 412 134 636
rect 210 486 236 614
rect 312 486 338 614
rect 516 486 542 614
rect 618 446 644 614
rect 720 446 746 614
rect 924 412 950 636
<< ndiff >>
rect 40 214 108 248
rect 40 182 54 214
rect 86 182 108 214
rect 40 146 108 182
rect 40 114 54 146
rect 86 114 108 146
rect 40 100 108 114
rect 134 228 196 248
rect 448 256 516 270
rect 134 214 210 228
rect 134 182 156 214
rect 188 182 210 214
rect 134 146 210 182
rect 134 114 156 146
rect 188 114 210 146
rect 134 100 210 114
rect 236 100 312 228
rect 338 214 406 228
rect 338 182 360 214
rect 392 182 406 214
rect 338 146 406 182
rect 338 114 360 146
rect 392 114 406 146
rect 448 224 462 256
rect 494 224 516 256
rect 448 188 516 224
rect 448 156 462 188
rect 494 156 516 188
rect 448 142 516 156
rect 542 256 618 270
rect 542 224 564 256
rect 596 224 618 256
rect 542 188 618 224
rect 542 156 564 188
rect 596 156 618 188
rect 542 142 618 156
rect 644 188 720 270
rect 644 156 666 188
rect 698 156 720 188
rect 644 142 720 156
rect 746 256 814 270
rect 746 224 768 256
rect 800 224 814 256
rect 746 188 814 224
rect 746 156 768 188
rect 800 156 814 188
rect 746 142 814 156
rect 856 214 924 248
rect 856 182 870 214
rect 902 182 924 214
rect 856 146 924 182
rect 338 100 406 114
rect 856 114 870 146
rect 902 114 924 146
rect 856 100 924 114
rect 950 214 1018 248
rect 950 182 972 214
rect 1004 182 1018 214
rect 950 146 1018 182
rect 950 114 972 146
rect 1004 114 1018 146
rect 950 100 1018 114
<< pdiff >>
rect 40 600 108 636
rect 40 568 54 600
rect 86 568 108 600
rect 40 532 108 568
rect 40 500 54 532
rect 86 500 108 532
rect 40 464 108 500
rect 40 432 54 464
rect 86 432 108 464
rect 40 412 108 432
rect 134 614 196 636
rect 760 614 924 636
rect 134 600 210 614
rect 134 568 156 600
rect 188 568 210 600
rect 134 532 210 568
rect 134 500 156 532
rect 188 500 210 532
rect 134 486 210 500
rect 236 600 312 614
rect 236 568 258 600
rect 290 568 312 600
rect 236 532 312 568
rect 236 500 258 532
rect 290 500 312 532
rect 236 486 312 500
rect 338 600 516 614
rect 338 568 360 600
rect 392 568 516 600
rect 338 532 516 568
rect 338 500 360 532
rect 392 500 516 532
rect 338 486 516 500
rect 542 600 618 614
rect 542 568 564 600
rect 596 568 618 600
rect 542 532 618 568
rect 542 500 564 532
rect 596 500 618 532
rect 542 486 618 500
rect 134 412 196 486
rect 556 446 618 486
rect 644 446 720 614
rect 746 600 924 614
rect 746 568 768 600
rect 800 568 924 600
rect 746 532 924 568
rect 746 500 768 532
rect 800 500 924 532
rect 746 446 924 500
rect 760 412 924 446
rect 950 600 1018 636
rect 950 568 972 600
rect 1004 568 1018 600
rect 950 532 1018 568
rect 950 500 972 532
rect 1004 500 1018 532
rect 950 464 1018 500
rect 950 432 972 464
rect 1004 432 1018 464
rect 950 412 1018 432
<< ndiffc >>
rect 54 182 86 214
rect 54 114 86 146
rect 156 182 188 214
rect 156 114 188 146
rect 360 182 392 214
rect 360 114 392 146
rect 462 224 494 256
rect 462 156 494 188
rect 564 224 596 256
rect 564 156 596 188
rect 666 156 698 188
rect 768 224 800 256
rect 768 156 800 188
rect 870 182 902 214
rect 870 114 902 146
rect 972 182 1004 214
rect 972 114 1004 146
<< pdiffc >>
rect 54 568 86 600
rect 54 500 86 532
rect 54 432 86 464
rect 156 568 188 600
rect 156 500 188 532
rect 258 568 290 600
rect 258 500 290 532
rect 360 568 392 600
rect 360 500 392 532
rect 564 568 596 600
rect 564 500 596 532
rect 768 568 800 600
rect 768 500 800 532
rect 972 568 1004 600
rect 972 500 1004 532
rect 972 432 1004 464
<< psubdiff >>
rect 0 16 1056 30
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
rect 1024 -16 1056 16
rect 0 -30 1056 -16
<< nsubdiff >>
rect 0 772 1056 786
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
rect 1024 740 1056 772
rect 0 726 1056 740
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
<< poly >>
rect 210 686 746 712
rect 108 636 134 672
rect 210 614 236 686
rect 312 614 338 650
rect 516 614 542 650
rect 618 614 644 650
rect 720 614 746 686
rect 924 636 950 672
rect 108 366 134 412
rect 108 352 168 366
rect 108 320 122 352
rect 154 320 168 352
rect 108 306 168 320
rect 108 248 134 306
rect 210 228 236 486
rect 312 228 338 486
rect 374 352 434 366
rect 374 320 388 352
rect 420 349 434 352
rect 516 349 542 486
rect 618 366 644 446
rect 720 366 746 446
rect 924 366 950 412
rect 420 323 542 349
rect 420 320 434 323
rect 374 306 434 320
rect 516 270 542 323
rect 601 352 661 366
rect 601 320 615 352
rect 647 320 661 352
rect 601 306 661 320
rect 720 352 800 366
rect 720 320 754 352
rect 786 320 800 352
rect 720 306 800 320
rect 836 352 950 366
rect 836 320 850 352
rect 882 320 950 352
rect 836 306 950 320
rect 618 270 644 306
rect 720 270 746 306
rect 924 248 950 306
rect 516 106 542 142
rect 108 64 134 100
rect 210 64 236 100
rect 312 70 338 100
rect 618 70 644 142
rect 720 106 746 142
rect 312 44 644 70
rect 924 64 950 100
<< polycont >>
rect 122 320 154 352
rect 388 320 420 352
rect 615 320 647 352
rect 754 320 786 352
rect 850 320 882 352
<< metal1 >>
rect 0 772 1056 800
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
rect 1024 740 1056 772
rect 0 712 1056 740
rect 54 600 86 610
rect 54 540 86 568
rect 156 600 188 712
rect 54 532 117 540
rect 86 500 117 532
rect 54 464 117 500
rect 156 532 188 568
rect 156 490 188 500
rect 258 600 290 610
rect 258 532 290 568
rect 86 432 117 464
rect 54 398 117 432
rect 54 214 86 398
rect 258 362 290 500
rect 360 600 392 712
rect 360 532 392 568
rect 360 490 392 500
rect 564 600 596 610
rect 564 532 596 568
rect 564 430 596 500
rect 768 600 800 712
rect 768 532 800 568
rect 768 490 800 500
rect 939 600 1004 610
rect 939 568 972 600
rect 939 532 1004 568
rect 939 500 972 532
rect 939 464 1004 500
rect 939 432 972 464
rect 462 398 882 430
rect 122 352 420 362
rect 154 320 388 352
rect 122 310 420 320
rect 54 146 86 182
rect 54 104 86 114
rect 156 214 188 224
rect 156 146 188 182
rect 156 44 188 114
rect 360 214 392 310
rect 360 146 392 182
rect 462 256 494 398
rect 615 352 701 362
rect 647 320 701 352
rect 615 302 701 320
rect 739 352 802 362
rect 739 320 754 352
rect 786 320 802 352
rect 739 302 802 320
rect 850 352 882 398
rect 850 310 882 320
rect 462 188 494 224
rect 462 146 494 156
rect 564 256 800 266
rect 596 234 768 256
rect 564 188 596 224
rect 564 146 596 156
rect 666 188 698 198
rect 360 104 392 114
rect 666 44 698 156
rect 768 188 800 224
rect 768 146 800 156
rect 870 214 902 224
rect 870 146 902 182
rect 870 44 902 114
rect 939 214 1004 432
rect 939 182 972 214
rect 939 146 1004 182
rect 939 114 972 146
rect 939 104 1004 114
rect 0 16 1056 44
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
rect 1024 -16 1056 16
rect 0 -44 1056 -16
<< labels >>
rlabel metal1 939 302 1004 362 0 S
port 1 nsew signal output
rlabel metal1 54 420 117 520 0 CO
port 2 nsew signal output
rlabel metal1 615 302 701 362 0 A
port 3 nsew signal input
rlabel metal1 739 302 802 362 0 B
port 4 nsew signal input
rlabel metal1 0 712 1056 800 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 -44 1056 44 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1056 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 1070 720 -14 -36 1070 36
<< end >>
