magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797553790
<< nwell >>
rect -48 350 2928 834
<< nmos >>
rect 89 146 115 286
rect 191 146 217 286
rect 302 146 328 286
rect 455 146 481 286
rect 665 146 691 246
rect 767 146 793 246
rect 971 100 997 248
rect 1073 100 1099 228
rect 1175 100 1201 228
rect 1379 142 1405 270
rect 1481 142 1507 270
rect 1583 142 1609 270
rect 1787 100 1813 248
rect 1991 146 2017 266
rect 2093 146 2119 266
rect 2297 146 2323 246
rect 2399 146 2425 286
rect 2501 146 2527 206
<< pmos >>
rect 89 436 115 660
rect 191 514 217 614
rect 455 549 481 579
rect 971 412 997 636
rect 1073 486 1099 614
rect 1175 486 1201 614
rect 1379 486 1405 614
rect 1481 446 1507 614
rect 1583 446 1609 614
rect 1787 412 1813 636
rect 1991 494 2017 614
rect 2093 494 2119 614
rect 2297 474 2323 614
rect 2399 474 2425 660
rect 2603 534 2629 594
rect 2711 549 2737 579
<< ndiff >>
rect 21 262 89 286
rect 21 230 35 262
rect 67 230 89 262
rect 21 194 89 230
rect 21 162 35 194
rect 67 162 89 194
rect 21 146 89 162
rect 115 262 191 286
rect 115 230 137 262
rect 169 230 191 262
rect 115 194 191 230
rect 115 162 137 194
rect 169 162 191 194
rect 115 146 191 162
rect 217 272 302 286
rect 217 240 239 272
rect 271 240 302 272
rect 217 146 302 240
rect 328 146 455 286
rect 481 262 555 286
rect 481 230 509 262
rect 541 230 555 262
rect 481 194 555 230
rect 481 162 509 194
rect 541 162 555 194
rect 481 146 555 162
rect 597 232 665 246
rect 597 200 611 232
rect 643 200 665 232
rect 597 146 665 200
rect 691 232 767 246
rect 691 200 713 232
rect 745 200 767 232
rect 691 146 767 200
rect 793 232 861 246
rect 793 200 815 232
rect 847 200 861 232
rect 793 146 861 200
rect 903 214 971 248
rect 903 182 917 214
rect 949 182 971 214
rect 903 146 971 182
rect 903 114 917 146
rect 949 114 971 146
rect 903 100 971 114
rect 997 228 1059 248
rect 1311 256 1379 270
rect 997 214 1073 228
rect 997 182 1019 214
rect 1051 182 1073 214
rect 997 146 1073 182
rect 997 114 1019 146
rect 1051 114 1073 146
rect 997 100 1073 114
rect 1099 100 1175 228
rect 1201 214 1269 228
rect 1201 182 1223 214
rect 1255 182 1269 214
rect 1201 146 1269 182
rect 1201 114 1223 146
rect 1255 114 1269 146
rect 1311 224 1325 256
rect 1357 224 1379 256
rect 1311 188 1379 224
rect 1311 156 1325 188
rect 1357 156 1379 188
rect 1311 142 1379 156
rect 1405 256 1481 270
rect 1405 224 1427 256
rect 1459 224 1481 256
rect 1405 188 1481 224
rect 1405 156 1427 188
rect 1459 156 1481 188
rect 1405 142 1481 156
rect 1507 188 1583 270
rect 1507 156 1529 188
rect 1561 156 1583 188
rect 1507 142 1583 156
rect 1609 256 1677 270
rect 1609 224 1631 256
rect 1663 224 1677 256
rect 1923 252 1991 266
rect 1609 188 1677 224
rect 1609 156 1631 188
rect 1663 156 1677 188
rect 1609 142 1677 156
rect 1719 214 1787 248
rect 1719 182 1733 214
rect 1765 182 1787 214
rect 1719 146 1787 182
rect 1201 100 1269 114
rect 1719 114 1733 146
rect 1765 114 1787 146
rect 1719 100 1787 114
rect 1813 214 1881 248
rect 1813 182 1835 214
rect 1867 182 1881 214
rect 1813 146 1881 182
rect 1923 220 1937 252
rect 1969 220 1991 252
rect 1923 146 1991 220
rect 2017 252 2093 266
rect 2017 220 2039 252
rect 2071 220 2093 252
rect 2017 146 2093 220
rect 2119 252 2187 266
rect 2119 220 2141 252
rect 2173 220 2187 252
rect 2337 246 2399 286
rect 2119 146 2187 220
rect 2229 232 2297 246
rect 2229 200 2243 232
rect 2275 200 2297 232
rect 2229 146 2297 200
rect 2323 194 2399 246
rect 2323 162 2345 194
rect 2377 162 2399 194
rect 2323 146 2399 162
rect 2425 206 2487 286
rect 2425 192 2501 206
rect 2425 160 2447 192
rect 2479 160 2501 192
rect 2425 146 2501 160
rect 2527 192 2601 206
rect 2527 160 2549 192
rect 2581 160 2601 192
rect 2527 146 2601 160
rect 1813 114 1835 146
rect 1867 114 1881 146
rect 1813 100 1881 114
<< pdiff >>
rect 21 580 89 660
rect 21 548 35 580
rect 67 548 89 580
rect 21 512 89 548
rect 21 480 35 512
rect 67 480 89 512
rect 21 436 89 480
rect 115 614 177 660
rect 115 580 191 614
rect 115 548 137 580
rect 169 548 191 580
rect 115 514 191 548
rect 217 580 285 614
rect 217 548 239 580
rect 271 548 285 580
rect 217 514 285 548
rect 381 580 441 594
rect 381 548 395 580
rect 427 579 441 580
rect 903 600 971 636
rect 495 580 555 594
rect 495 579 509 580
rect 427 549 455 579
rect 481 549 509 579
rect 427 548 441 549
rect 381 534 441 548
rect 115 436 177 514
rect 495 548 509 549
rect 541 548 555 580
rect 495 534 555 548
rect 903 568 917 600
rect 949 568 971 600
rect 903 532 971 568
rect 903 500 917 532
rect 949 500 971 532
rect 903 464 971 500
rect 903 432 917 464
rect 949 432 971 464
rect 903 412 971 432
rect 997 614 1059 636
rect 1623 614 1787 636
rect 997 600 1073 614
rect 997 568 1019 600
rect 1051 568 1073 600
rect 997 532 1073 568
rect 997 500 1019 532
rect 1051 500 1073 532
rect 997 486 1073 500
rect 1099 600 1175 614
rect 1099 568 1121 600
rect 1153 568 1175 600
rect 1099 532 1175 568
rect 1099 500 1121 532
rect 1153 500 1175 532
rect 1099 486 1175 500
rect 1201 600 1379 614
rect 1201 568 1223 600
rect 1255 568 1379 600
rect 1201 532 1379 568
rect 1201 500 1223 532
rect 1255 500 1379 532
rect 1201 486 1379 500
rect 1405 600 1481 614
rect 1405 568 1427 600
rect 1459 568 1481 600
rect 1405 532 1481 568
rect 1405 500 1427 532
rect 1459 500 1481 532
rect 1405 486 1481 500
rect 997 412 1059 486
rect 1419 446 1481 486
rect 1507 446 1583 614
rect 1609 600 1787 614
rect 1609 568 1631 600
rect 1663 568 1787 600
rect 1609 532 1787 568
rect 1609 500 1631 532
rect 1663 500 1787 532
rect 1609 446 1787 500
rect 1623 412 1787 446
rect 1813 600 1881 636
rect 2353 614 2399 660
rect 1813 568 1835 600
rect 1867 568 1881 600
rect 1813 532 1881 568
rect 1813 500 1835 532
rect 1867 500 1881 532
rect 1813 464 1881 500
rect 1923 540 1991 614
rect 1923 508 1937 540
rect 1969 508 1991 540
rect 1923 494 1991 508
rect 2017 540 2093 614
rect 2017 508 2039 540
rect 2071 508 2093 540
rect 2017 494 2093 508
rect 2119 540 2187 614
rect 2119 508 2141 540
rect 2173 508 2187 540
rect 2119 494 2187 508
rect 2229 580 2297 614
rect 2229 548 2243 580
rect 2275 548 2297 580
rect 1813 432 1835 464
rect 1867 432 1881 464
rect 2229 474 2297 548
rect 2323 580 2399 614
rect 2323 548 2345 580
rect 2377 548 2399 580
rect 2323 474 2399 548
rect 2425 588 2493 660
rect 2425 556 2447 588
rect 2479 556 2493 588
rect 2425 520 2493 556
rect 2535 580 2603 594
rect 2535 548 2549 580
rect 2581 548 2603 580
rect 2535 534 2603 548
rect 2629 580 2697 594
rect 2629 548 2651 580
rect 2683 579 2697 580
rect 2751 580 2811 594
rect 2751 579 2765 580
rect 2683 549 2711 579
rect 2737 549 2765 579
rect 2683 548 2697 549
rect 2629 534 2697 548
rect 2425 488 2447 520
rect 2479 488 2493 520
rect 2425 474 2493 488
rect 1813 412 1881 432
rect 2751 548 2765 549
rect 2797 548 2811 580
rect 2751 534 2811 548
<< ndiffc >>
rect 35 230 67 262
rect 35 162 67 194
rect 137 230 169 262
rect 137 162 169 194
rect 239 240 271 272
rect 509 230 541 262
rect 509 162 541 194
rect 611 200 643 232
rect 713 200 745 232
rect 815 200 847 232
rect 917 182 949 214
rect 917 114 949 146
rect 1019 182 1051 214
rect 1019 114 1051 146
rect 1223 182 1255 214
rect 1223 114 1255 146
rect 1325 224 1357 256
rect 1325 156 1357 188
rect 1427 224 1459 256
rect 1427 156 1459 188
rect 1529 156 1561 188
rect 1631 224 1663 256
rect 1631 156 1663 188
rect 1733 182 1765 214
rect 1733 114 1765 146
rect 1835 182 1867 214
rect 1937 220 1969 252
rect 2039 220 2071 252
rect 2141 220 2173 252
rect 2243 200 2275 232
rect 2345 162 2377 194
rect 2447 160 2479 192
rect 2549 160 2581 192
rect 1835 114 1867 146
<< pdiffc >>
rect 35 548 67 580
rect 35 480 67 512
rect 137 548 169 580
rect 239 548 271 580
rect 395 548 427 580
rect 509 548 541 580
rect 917 568 949 600
rect 917 500 949 532
rect 917 432 949 464
rect 1019 568 1051 600
rect 1019 500 1051 532
rect 1121 568 1153 600
rect 1121 500 1153 532
rect 1223 568 1255 600
rect 1223 500 1255 532
rect 1427 568 1459 600
rect 1427 500 1459 532
rect 1631 568 1663 600
rect 1631 500 1663 532
rect 1835 568 1867 600
rect 1835 500 1867 532
rect 1937 508 1969 540
rect 2039 508 2071 540
rect 2141 508 2173 540
rect 2243 548 2275 580
rect 1835 432 1867 464
rect 2345 548 2377 580
rect 2447 556 2479 588
rect 2549 548 2581 580
rect 2651 548 2683 580
rect 2447 488 2479 520
rect 2765 548 2797 580
<< psubdiff >>
rect 0 16 2880 30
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
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2880 16
rect 0 -30 2880 -16
<< nsubdiff >>
rect 0 772 2880 786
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
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2880 772
rect 0 726 2880 740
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
rect 1760 -16 1792 16
rect 1856 -16 1888 16
rect 1952 -16 1984 16
rect 2048 -16 2080 16
rect 2144 -16 2176 16
rect 2240 -16 2272 16
rect 2336 -16 2368 16
rect 2432 -16 2464 16
rect 2528 -16 2560 16
rect 2624 -16 2656 16
rect 2720 -16 2752 16
rect 2816 -16 2848 16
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
rect 1760 740 1792 772
rect 1856 740 1888 772
rect 1952 740 1984 772
rect 2048 740 2080 772
rect 2144 740 2176 772
rect 2240 740 2272 772
rect 2336 740 2368 772
rect 2432 740 2464 772
rect 2528 740 2560 772
rect 2624 740 2656 772
rect 2720 740 2752 772
rect 2816 740 2848 772
<< poly >>
rect 89 660 115 696
rect 191 686 583 712
rect 191 614 217 686
rect 523 674 583 686
rect 523 642 537 674
rect 569 642 583 674
rect 1073 686 1609 712
rect 523 628 583 642
rect 971 636 997 672
rect 455 579 481 615
rect 191 478 217 514
rect 89 422 115 436
rect 455 422 481 549
rect 89 408 149 422
rect 89 376 103 408
rect 135 376 149 408
rect 89 362 149 376
rect 438 408 498 422
rect 1073 614 1099 686
rect 1175 614 1201 650
rect 1379 614 1405 650
rect 1481 614 1507 650
rect 1583 614 1609 686
rect 1974 674 2034 688
rect 1787 636 1813 672
rect 1974 642 1988 674
rect 2020 642 2034 674
rect 438 376 452 408
rect 484 376 498 408
rect 438 362 498 376
rect 971 366 997 412
rect 89 286 115 362
rect 971 352 1031 366
rect 191 286 217 322
rect 302 286 328 322
rect 455 286 481 322
rect 971 320 985 352
rect 1017 320 1031 352
rect 971 306 1031 320
rect 665 246 691 282
rect 767 246 793 282
rect 971 248 997 306
rect 89 110 115 146
rect 191 132 217 146
rect 302 132 328 146
rect 191 118 266 132
rect 191 86 220 118
rect 252 86 266 118
rect 191 72 266 86
rect 302 118 368 132
rect 302 86 322 118
rect 354 86 368 118
rect 302 72 368 86
rect 455 70 481 146
rect 665 132 691 146
rect 767 132 793 146
rect 648 118 708 132
rect 648 86 662 118
rect 694 86 708 118
rect 648 70 708 86
rect 750 118 810 132
rect 750 86 764 118
rect 796 86 810 118
rect 1073 228 1099 486
rect 1175 228 1201 486
rect 1237 352 1297 366
rect 1237 320 1251 352
rect 1283 349 1297 352
rect 1379 349 1405 486
rect 1481 366 1507 446
rect 1583 366 1609 446
rect 1974 628 2034 642
rect 2093 686 2323 712
rect 1991 614 2017 628
rect 2093 614 2119 686
rect 2297 614 2323 686
rect 2399 686 2629 712
rect 2399 660 2425 686
rect 1991 458 2017 494
rect 2093 458 2119 494
rect 2603 594 2629 686
rect 2711 579 2737 615
rect 2297 460 2323 474
rect 2297 446 2362 460
rect 2297 414 2316 446
rect 2348 414 2362 446
rect 1787 366 1813 412
rect 1283 323 1405 349
rect 1283 320 1297 323
rect 1237 306 1297 320
rect 1379 270 1405 323
rect 1464 352 1524 366
rect 1464 320 1478 352
rect 1510 320 1524 352
rect 1464 306 1524 320
rect 1583 352 1663 366
rect 1583 320 1617 352
rect 1649 320 1663 352
rect 1583 306 1663 320
rect 1699 352 1813 366
rect 1699 320 1713 352
rect 1745 320 1813 352
rect 1699 306 1813 320
rect 1481 270 1507 306
rect 1583 270 1609 306
rect 1787 248 1813 306
rect 2297 400 2362 414
rect 1991 266 2017 302
rect 2093 266 2119 302
rect 1379 106 1405 142
rect 750 72 810 86
rect 455 44 708 70
rect 971 64 997 100
rect 1073 64 1099 100
rect 1175 70 1201 100
rect 1481 70 1507 142
rect 1583 106 1609 142
rect 2297 246 2323 400
rect 2399 286 2425 474
rect 2603 326 2629 534
rect 2711 438 2737 549
rect 2683 424 2743 438
rect 2683 392 2697 424
rect 2729 392 2743 424
rect 2683 378 2743 392
rect 2603 312 2668 326
rect 2603 280 2622 312
rect 2654 280 2668 312
rect 2603 266 2668 280
rect 2501 206 2527 242
rect 1991 132 2017 146
rect 2093 132 2119 146
rect 1942 118 2017 132
rect 1175 44 1507 70
rect 1787 64 1813 100
rect 1942 86 1956 118
rect 1988 86 2017 118
rect 1942 72 2017 86
rect 2076 118 2136 132
rect 2076 86 2090 118
rect 2122 86 2136 118
rect 2297 110 2323 146
rect 2076 72 2136 86
rect 2399 70 2425 146
rect 2501 70 2527 146
rect 2399 44 2527 70
<< polycont >>
rect 537 642 569 674
rect 103 376 135 408
rect 1988 642 2020 674
rect 452 376 484 408
rect 985 320 1017 352
rect 220 86 252 118
rect 322 86 354 118
rect 662 86 694 118
rect 764 86 796 118
rect 1251 320 1283 352
rect 2316 414 2348 446
rect 1478 320 1510 352
rect 1617 320 1649 352
rect 1713 320 1745 352
rect 2697 392 2729 424
rect 2622 280 2654 312
rect 1956 86 1988 118
rect 2090 86 2122 118
<< metal1 >>
rect 0 772 2880 800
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
rect 1696 740 1760 772
rect 1792 740 1856 772
rect 1888 740 1952 772
rect 1984 740 2048 772
rect 2080 740 2144 772
rect 2176 740 2240 772
rect 2272 740 2336 772
rect 2368 740 2432 772
rect 2464 740 2528 772
rect 2560 740 2624 772
rect 2656 740 2720 772
rect 2752 740 2816 772
rect 2848 740 2880 772
rect 0 712 2880 740
rect 19 580 101 590
rect 19 548 35 580
rect 67 548 101 580
rect 19 512 101 548
rect 137 580 169 712
rect 137 538 169 548
rect 239 580 271 590
rect 19 480 35 512
rect 67 480 101 512
rect 19 470 101 480
rect 35 272 67 470
rect 103 408 135 418
rect 239 408 271 548
rect 395 580 427 712
rect 527 668 537 674
rect 395 538 427 548
rect 509 642 537 668
rect 569 668 579 674
rect 569 642 745 668
rect 509 636 745 642
rect 509 580 541 636
rect 509 538 541 548
rect 135 376 452 408
rect 484 376 494 408
rect 103 366 135 376
rect 239 272 271 376
rect 606 290 648 299
rect 19 262 101 272
rect 19 230 35 262
rect 67 230 101 262
rect 19 194 101 230
rect 19 162 35 194
rect 67 162 101 194
rect 19 152 101 162
rect 137 262 169 272
rect 239 230 271 240
rect 509 262 541 272
rect 137 194 169 230
rect 137 44 169 162
rect 509 194 541 230
rect 606 250 607 290
rect 647 250 648 290
rect 606 232 648 250
rect 606 200 611 232
rect 643 200 648 232
rect 606 190 648 200
rect 713 232 745 636
rect 917 600 949 610
rect 917 540 949 568
rect 1019 600 1051 712
rect 917 532 980 540
rect 949 500 980 532
rect 917 464 980 500
rect 1019 532 1051 568
rect 1019 490 1051 500
rect 1121 600 1153 610
rect 1121 532 1153 568
rect 949 432 980 464
rect 917 398 980 432
rect 713 190 745 200
rect 810 372 852 381
rect 810 332 811 372
rect 851 332 852 372
rect 810 272 852 332
rect 917 272 949 398
rect 1121 362 1153 500
rect 1223 600 1255 712
rect 1223 532 1255 568
rect 1427 600 1459 610
rect 1427 565 1459 568
rect 1631 600 1663 712
rect 1978 642 1988 674
rect 2020 668 2030 674
rect 2020 642 2275 668
rect 1978 636 2275 642
rect 1414 564 1472 565
rect 1414 524 1423 564
rect 1463 524 1472 564
rect 1414 523 1427 524
rect 1223 490 1255 500
rect 1459 523 1472 524
rect 1631 532 1663 568
rect 1427 430 1459 500
rect 1631 490 1663 500
rect 1802 600 1867 610
rect 1802 568 1835 600
rect 1802 532 1867 568
rect 2243 580 2275 636
rect 2128 564 2186 565
rect 1802 500 1835 532
rect 1802 464 1867 500
rect 1802 432 1835 464
rect 1325 398 1745 430
rect 985 352 1283 362
rect 1017 320 1251 352
rect 985 310 1283 320
rect 810 240 949 272
rect 810 232 852 240
rect 810 200 815 232
rect 847 200 852 232
rect 810 190 852 200
rect 917 214 949 240
rect 207 126 265 148
rect 207 86 216 126
rect 256 86 265 126
rect 207 85 265 86
rect 309 126 367 148
rect 309 86 318 126
rect 358 86 367 126
rect 309 85 367 86
rect 509 44 541 162
rect 649 126 707 148
rect 649 86 658 126
rect 698 86 707 126
rect 649 85 707 86
rect 751 126 809 148
rect 751 86 760 126
rect 800 86 809 126
rect 917 146 949 182
rect 917 104 949 114
rect 1019 214 1051 224
rect 1019 146 1051 182
rect 751 85 809 86
rect 1019 44 1051 114
rect 1223 214 1255 310
rect 1223 146 1255 182
rect 1325 256 1357 398
rect 1478 352 1564 362
rect 1510 320 1564 352
rect 1478 302 1564 320
rect 1602 352 1665 362
rect 1602 320 1617 352
rect 1649 320 1665 352
rect 1602 302 1665 320
rect 1713 352 1745 398
rect 1713 310 1745 320
rect 1802 342 1867 432
rect 1937 540 1969 550
rect 1937 342 1969 508
rect 1802 310 1969 342
rect 2039 540 2071 550
rect 2128 524 2137 564
rect 2177 524 2186 564
rect 2128 523 2141 524
rect 2039 325 2071 508
rect 2173 523 2186 524
rect 1325 188 1357 224
rect 1325 127 1357 156
rect 1427 256 1663 266
rect 1459 234 1631 256
rect 1427 188 1459 224
rect 1427 146 1459 156
rect 1529 188 1561 198
rect 1223 104 1255 114
rect 1312 126 1370 127
rect 1312 86 1321 126
rect 1361 86 1370 126
rect 1312 85 1370 86
rect 1529 44 1561 156
rect 1631 188 1663 224
rect 1631 146 1663 156
rect 1733 214 1765 224
rect 1733 146 1765 182
rect 1733 44 1765 114
rect 1802 214 1867 310
rect 1802 208 1835 214
rect 1937 252 1969 310
rect 2034 316 2076 325
rect 2034 276 2035 316
rect 2075 276 2076 316
rect 2034 267 2076 276
rect 1937 210 1969 220
rect 2039 252 2071 267
rect 2039 210 2071 220
rect 2141 252 2173 508
rect 2141 210 2173 220
rect 2243 232 2275 548
rect 2345 580 2377 712
rect 2345 538 2377 548
rect 2447 588 2479 610
rect 2447 520 2479 556
rect 2311 460 2353 496
rect 2311 420 2312 460
rect 2352 420 2353 460
rect 2311 414 2316 420
rect 2348 414 2353 420
rect 2311 411 2353 414
rect 2316 404 2348 411
rect 1802 168 1815 208
rect 1855 168 1867 182
rect 1802 146 1867 168
rect 1802 114 1835 146
rect 1802 104 1867 114
rect 1943 126 2001 148
rect 1943 86 1952 126
rect 1992 86 2001 126
rect 2243 118 2275 200
rect 2080 86 2090 118
rect 2122 86 2275 118
rect 2345 194 2377 204
rect 1943 85 2001 86
rect 2345 44 2377 162
rect 2447 192 2479 488
rect 2447 150 2479 160
rect 2549 580 2581 590
rect 2549 424 2581 548
rect 2651 580 2683 712
rect 2651 538 2683 548
rect 2765 580 2797 590
rect 2697 424 2729 434
rect 2549 392 2697 424
rect 2549 192 2581 392
rect 2697 382 2729 392
rect 2765 325 2797 548
rect 2617 316 2659 325
rect 2617 276 2618 316
rect 2658 276 2659 316
rect 2617 238 2659 276
rect 2760 316 2802 325
rect 2760 276 2761 316
rect 2801 276 2802 316
rect 2760 267 2802 276
rect 2549 150 2581 160
rect 0 16 2880 44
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
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2624 16
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2880 16
rect 0 -44 2880 -16
<< via1 >>
rect 607 250 647 290
rect 811 332 851 372
rect 1423 532 1463 564
rect 1423 524 1427 532
rect 1427 524 1459 532
rect 1459 524 1463 532
rect 216 118 256 126
rect 216 86 220 118
rect 220 86 252 118
rect 252 86 256 118
rect 318 118 358 126
rect 318 86 322 118
rect 322 86 354 118
rect 354 86 358 118
rect 658 118 698 126
rect 658 86 662 118
rect 662 86 694 118
rect 694 86 698 118
rect 760 118 800 126
rect 760 86 764 118
rect 764 86 796 118
rect 796 86 800 118
rect 2137 540 2177 564
rect 2137 524 2141 540
rect 2141 524 2173 540
rect 2173 524 2177 540
rect 1321 86 1361 126
rect 2035 276 2075 316
rect 2312 446 2352 460
rect 2312 420 2316 446
rect 2316 420 2348 446
rect 2348 420 2352 446
rect 1815 182 1835 208
rect 1835 182 1855 208
rect 1815 168 1855 182
rect 1952 118 1992 126
rect 1952 86 1956 118
rect 1956 86 1988 118
rect 1988 86 1992 118
rect 2618 312 2658 316
rect 2618 280 2622 312
rect 2622 280 2654 312
rect 2654 280 2658 312
rect 2618 276 2658 280
rect 2761 276 2801 316
<< metal2 >>
rect 1414 524 1423 564
rect 1463 524 2137 564
rect 2177 524 2186 564
rect 983 420 2312 460
rect 2352 420 2361 460
rect 216 332 811 372
rect 851 332 860 372
rect 216 126 256 332
rect 983 290 1023 420
rect 318 250 607 290
rect 647 250 1023 290
rect 318 126 358 250
rect 658 168 1815 208
rect 1855 168 1864 208
rect 658 126 698 168
rect 1952 126 1992 420
rect 2035 316 2075 325
rect 2075 276 2618 316
rect 2658 276 2761 316
rect 2801 276 2810 316
rect 2035 267 2075 276
rect 207 86 216 126
rect 256 86 265 126
rect 309 86 318 126
rect 358 86 367 126
rect 649 86 658 126
rect 698 86 707 126
rect 751 86 760 126
rect 800 86 1321 126
rect 1361 86 1370 126
rect 1943 86 1952 126
rect 1992 86 2001 126
<< labels >>
rlabel metal1 239 320 271 352 0 COB
rlabel metal1 713 500 745 532 0 GC
rlabel metal1 815 200 847 232 0 G
rlabel metal1 1937 360 1969 392 0 P
rlabel metal1 2141 360 2173 392 0 PN
rlabel metal1 2039 360 2071 392 0 SN
rlabel metal1 2243 360 2275 392 0 CIN
rlabel metal1 2549 360 2581 392 0 GS
rlabel metal1 322 130 354 144 0 CI
rlabel metal1 1956 130 1988 144 0 CI
rlabel metal1 2316 464 2348 478 0 CI
rlabel metal1 2447 280 2479 400 0 S
port 1 nsew signal output
rlabel metal1 19 152 101 272 0 CO
port 2 nsew signal output
rlabel metal1 1478 302 1564 362 0 A
port 3 nsew signal input
rlabel metal1 1602 302 1665 362 0 B
port 4 nsew signal input
rlabel metal1 606 190 648 242 0 CI
port 5 nsew signal input
rlabel metal1 0 712 2880 800 0 VDD
port 6 nsew power bidirectional
rlabel metal1 0 -44 2880 44 0 VSS
port 7 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2880 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -14 352 2894 720 -14 -36 2894 36
<< end >>
