magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797964368
<< nwell >>
rect -48 350 4176 834
<< nmos >>
rect 179 96 205 224
rect 371 96 397 224
rect 563 96 589 196
rect 755 96 781 196
rect 947 96 973 224
rect 1139 96 1165 224
rect 1523 96 1549 126
rect 1907 96 1933 156
rect 2099 96 2125 156
rect 2291 96 2317 156
rect 2483 96 2509 156
rect 2675 96 2701 224
rect 2867 96 2893 224
rect 3059 96 3085 156
rect 3251 96 3277 224
rect 3443 96 3469 156
rect 3827 96 3853 244
<< pmos >>
rect 563 412 589 512
rect 755 412 781 512
rect 947 412 973 496
rect 1139 412 1165 496
rect 1907 412 1933 496
rect 2291 412 2317 472
rect 2483 412 2509 472
rect 3059 412 3085 472
rect 3251 412 3277 540
rect 3443 412 3469 472
rect 3827 412 3853 636
<< ndiff >>
rect 66 210 179 224
rect 66 110 80 210
rect 112 110 179 210
rect 66 96 179 110
rect 205 210 371 224
rect 205 110 272 210
rect 304 110 371 210
rect 205 96 371 110
rect 397 210 510 224
rect 397 110 464 210
rect 496 196 510 210
rect 834 210 947 224
rect 834 196 848 210
rect 496 110 563 196
rect 397 96 563 110
rect 589 182 755 196
rect 589 110 656 182
rect 688 110 755 182
rect 589 96 755 110
rect 781 110 848 196
rect 880 110 947 210
rect 781 96 947 110
rect 973 210 1139 224
rect 973 110 1040 210
rect 1072 110 1139 210
rect 973 96 1139 110
rect 1165 210 1278 224
rect 1165 110 1232 210
rect 1264 110 1278 210
rect 1165 96 1278 110
rect 1410 142 1470 156
rect 1410 110 1424 142
rect 1456 126 1470 142
rect 2562 156 2675 224
rect 1602 142 1662 156
rect 1602 126 1616 142
rect 1456 110 1523 126
rect 1410 96 1523 110
rect 1549 110 1616 126
rect 1648 110 1662 142
rect 1549 96 1662 110
rect 1794 142 1907 156
rect 1794 110 1808 142
rect 1840 110 1907 142
rect 1794 96 1907 110
rect 1933 142 2099 156
rect 1933 110 2000 142
rect 2032 110 2099 142
rect 1933 96 2099 110
rect 2125 96 2291 156
rect 2317 142 2483 156
rect 2317 110 2384 142
rect 2416 110 2483 142
rect 2317 96 2483 110
rect 2509 142 2675 156
rect 2509 110 2576 142
rect 2608 110 2675 142
rect 2509 96 2675 110
rect 2701 96 2867 224
rect 2893 210 3006 224
rect 2893 110 2960 210
rect 2992 156 3006 210
rect 3138 210 3251 224
rect 3138 156 3152 210
rect 2992 110 3059 156
rect 2893 96 3059 110
rect 3085 110 3152 156
rect 3184 110 3251 210
rect 3085 96 3251 110
rect 3277 210 3390 224
rect 3277 110 3344 210
rect 3376 156 3390 210
rect 3714 230 3827 244
rect 3376 110 3443 156
rect 3277 96 3443 110
rect 3469 142 3582 156
rect 3469 110 3536 142
rect 3568 110 3582 142
rect 3469 96 3582 110
rect 3714 110 3728 230
rect 3760 110 3827 230
rect 3714 96 3827 110
rect 3853 230 3966 244
rect 3853 110 3920 230
rect 3952 110 3966 230
rect 3853 96 3966 110
<< pdiff >>
rect 3714 622 3827 636
rect 450 498 563 512
rect 450 426 464 498
rect 496 426 563 498
rect 450 412 563 426
rect 589 498 755 512
rect 589 426 656 498
rect 688 426 755 498
rect 589 412 755 426
rect 781 498 894 512
rect 781 426 848 498
rect 880 496 894 498
rect 3138 526 3251 540
rect 880 426 947 496
rect 781 412 947 426
rect 973 482 1139 496
rect 973 426 1040 482
rect 1072 426 1139 482
rect 973 412 1139 426
rect 1165 482 1278 496
rect 1165 426 1232 482
rect 1264 426 1278 482
rect 1165 412 1278 426
rect 1794 482 1907 496
rect 1794 426 1808 482
rect 1840 426 1907 482
rect 1794 412 1907 426
rect 1933 482 2046 496
rect 1933 426 2000 482
rect 2032 426 2046 482
rect 3138 472 3152 526
rect 1933 412 2046 426
rect 2178 458 2291 472
rect 2178 426 2192 458
rect 2224 426 2291 458
rect 2178 412 2291 426
rect 2317 458 2483 472
rect 2317 426 2384 458
rect 2416 426 2483 458
rect 2317 412 2483 426
rect 2509 458 2622 472
rect 2509 426 2576 458
rect 2608 426 2622 458
rect 2509 412 2622 426
rect 2946 458 3059 472
rect 2946 426 2960 458
rect 2992 426 3059 458
rect 2946 412 3059 426
rect 3085 426 3152 472
rect 3184 426 3251 526
rect 3085 412 3251 426
rect 3277 526 3390 540
rect 3277 426 3344 526
rect 3376 472 3390 526
rect 3376 426 3443 472
rect 3277 412 3443 426
rect 3469 458 3582 472
rect 3469 426 3536 458
rect 3568 426 3582 458
rect 3469 412 3582 426
rect 3714 426 3728 622
rect 3760 426 3827 622
rect 3714 412 3827 426
rect 3853 622 3966 636
rect 3853 426 3920 622
rect 3952 426 3966 622
rect 3853 412 3966 426
<< ndiffc >>
rect 80 110 112 210
rect 272 110 304 210
rect 464 110 496 210
rect 656 110 688 182
rect 848 110 880 210
rect 1040 110 1072 210
rect 1232 110 1264 210
rect 1424 110 1456 142
rect 1616 110 1648 142
rect 1808 110 1840 142
rect 2000 110 2032 142
rect 2384 110 2416 142
rect 2576 110 2608 142
rect 2960 110 2992 210
rect 3152 110 3184 210
rect 3344 110 3376 210
rect 3536 110 3568 142
rect 3728 110 3760 230
rect 3920 110 3952 230
<< pdiffc >>
rect 464 426 496 498
rect 656 426 688 498
rect 848 426 880 498
rect 1040 426 1072 482
rect 1232 426 1264 482
rect 1808 426 1840 482
rect 2000 426 2032 482
rect 2192 426 2224 458
rect 2384 426 2416 458
rect 2576 426 2608 458
rect 2960 426 2992 458
rect 3152 426 3184 526
rect 3344 426 3376 526
rect 3536 426 3568 458
rect 3728 426 3760 622
rect 3920 426 3952 622
<< psubdiff >>
rect 0 16 4128 30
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
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4128 16
rect 0 -30 4128 -16
<< nsubdiff >>
rect 0 772 4128 786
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
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3200 772
rect 3232 740 3296 772
rect 3328 740 3392 772
rect 3424 740 3488 772
rect 3520 740 3584 772
rect 3616 740 3680 772
rect 3712 740 3776 772
rect 3808 740 3872 772
rect 3904 740 3968 772
rect 4000 740 4064 772
rect 4096 740 4128 772
rect 0 726 4128 740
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
rect 2912 -16 2944 16
rect 3008 -16 3040 16
rect 3104 -16 3136 16
rect 3200 -16 3232 16
rect 3296 -16 3328 16
rect 3392 -16 3424 16
rect 3488 -16 3520 16
rect 3584 -16 3616 16
rect 3680 -16 3712 16
rect 3776 -16 3808 16
rect 3872 -16 3904 16
rect 3968 -16 4000 16
rect 4064 -16 4096 16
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
rect 2912 740 2944 772
rect 3008 740 3040 772
rect 3104 740 3136 772
rect 3200 740 3232 772
rect 3296 740 3328 772
rect 3392 740 3424 772
rect 3488 740 3520 772
rect 3584 740 3616 772
rect 3680 740 3712 772
rect 3776 740 3808 772
rect 3872 740 3904 772
rect 3968 740 4000 772
rect 4064 740 4096 772
<< poly >>
rect 3827 636 3853 672
rect 563 512 589 548
rect 755 512 781 548
rect 3251 540 3277 576
rect 947 496 973 532
rect 1139 496 1165 532
rect 1907 496 1933 532
rect 2291 472 2317 508
rect 2483 472 2509 508
rect 3059 472 3085 508
rect 3443 472 3469 508
rect 563 398 589 412
rect 755 398 781 412
rect 947 398 973 412
rect 1139 398 1165 412
rect 1907 398 1933 412
rect 2291 398 2317 412
rect 2483 398 2509 412
rect 3059 398 3085 412
rect 3251 398 3277 412
rect 3443 398 3469 412
rect 3827 398 3853 412
rect 162 384 222 398
rect 162 352 176 384
rect 208 352 222 384
rect 162 338 222 352
rect 354 384 414 398
rect 354 352 368 384
rect 400 352 414 384
rect 354 338 414 352
rect 546 384 606 398
rect 546 352 560 384
rect 592 352 606 384
rect 546 338 606 352
rect 738 384 798 398
rect 738 352 752 384
rect 784 352 798 384
rect 738 338 798 352
rect 930 384 990 398
rect 930 352 944 384
rect 976 352 990 384
rect 930 338 990 352
rect 1122 384 1182 398
rect 1122 352 1136 384
rect 1168 352 1182 384
rect 1122 338 1182 352
rect 1506 384 1566 398
rect 1506 352 1520 384
rect 1552 352 1566 384
rect 1506 338 1566 352
rect 1890 384 1950 398
rect 1890 352 1904 384
rect 1936 352 1950 384
rect 1890 338 1950 352
rect 2082 384 2142 398
rect 2082 352 2096 384
rect 2128 352 2142 384
rect 2082 338 2142 352
rect 2274 384 2334 398
rect 2274 352 2288 384
rect 2320 352 2334 384
rect 2274 338 2334 352
rect 2466 384 2526 398
rect 2466 352 2480 384
rect 2512 352 2526 384
rect 2466 338 2526 352
rect 2658 384 2718 398
rect 2658 352 2672 384
rect 2704 352 2718 384
rect 2658 338 2718 352
rect 2850 384 2910 398
rect 2850 352 2864 384
rect 2896 352 2910 384
rect 2850 338 2910 352
rect 3042 384 3102 398
rect 3042 352 3056 384
rect 3088 352 3102 384
rect 3042 338 3102 352
rect 3234 384 3294 398
rect 3234 352 3248 384
rect 3280 352 3294 384
rect 3234 338 3294 352
rect 3426 384 3486 398
rect 3426 352 3440 384
rect 3472 352 3486 384
rect 3426 338 3486 352
rect 3810 384 3870 398
rect 3810 352 3824 384
rect 3856 352 3870 384
rect 3810 338 3870 352
rect 179 224 205 338
rect 371 224 397 338
rect 563 196 589 338
rect 755 196 781 338
rect 930 284 990 298
rect 930 252 944 284
rect 976 252 990 284
rect 930 238 990 252
rect 947 224 973 238
rect 1139 224 1165 338
rect 1523 126 1549 338
rect 1907 156 1933 338
rect 2099 156 2125 338
rect 2274 284 2334 298
rect 2274 252 2288 284
rect 2320 252 2334 284
rect 2274 238 2334 252
rect 2466 284 2526 298
rect 2466 252 2480 284
rect 2512 252 2526 284
rect 2466 238 2526 252
rect 2291 156 2317 238
rect 2483 156 2509 238
rect 2675 224 2701 338
rect 2867 224 2893 338
rect 3059 156 3085 338
rect 3251 224 3277 338
rect 3443 156 3469 338
rect 3827 244 3853 338
rect 179 60 205 96
rect 371 60 397 96
rect 563 60 589 96
rect 755 60 781 96
rect 947 60 973 96
rect 1139 60 1165 96
rect 1523 60 1549 96
rect 1907 60 1933 96
rect 2099 60 2125 96
rect 2291 60 2317 96
rect 2483 60 2509 96
rect 2675 60 2701 96
rect 2867 60 2893 96
rect 3059 60 3085 96
rect 3251 60 3277 96
rect 3443 60 3469 96
rect 3827 60 3853 96
<< polycont >>
rect 176 352 208 384
rect 368 352 400 384
rect 560 352 592 384
rect 752 352 784 384
rect 944 352 976 384
rect 1136 352 1168 384
rect 1520 352 1552 384
rect 1904 352 1936 384
rect 2096 352 2128 384
rect 2288 352 2320 384
rect 2480 352 2512 384
rect 2672 352 2704 384
rect 2864 352 2896 384
rect 3056 352 3088 384
rect 3248 352 3280 384
rect 3440 352 3472 384
rect 3824 352 3856 384
rect 944 252 976 284
rect 2288 252 2320 284
rect 2480 252 2512 284
<< metal1 >>
rect 0 772 4128 800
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
rect 2848 740 2912 772
rect 2944 740 3008 772
rect 3040 740 3104 772
rect 3136 740 3200 772
rect 3232 740 3296 772
rect 3328 740 3392 772
rect 3424 740 3488 772
rect 3520 740 3584 772
rect 3616 740 3680 772
rect 3712 740 3776 772
rect 3808 740 3872 772
rect 3904 740 3968 772
rect 4000 740 4064 772
rect 4096 740 4128 772
rect 0 712 4128 740
rect 546 628 606 629
rect 546 588 556 628
rect 596 588 606 628
rect 546 587 606 588
rect 162 544 222 545
rect 162 504 172 544
rect 212 504 222 544
rect 162 503 222 504
rect 450 544 510 545
rect 450 504 460 544
rect 500 504 510 544
rect 450 503 510 504
rect 66 460 126 461
rect 66 420 76 460
rect 116 420 126 460
rect 66 419 126 420
rect 76 210 116 419
rect 172 384 212 503
rect 460 498 500 503
rect 460 426 464 498
rect 496 426 500 498
rect 460 416 500 426
rect 172 352 176 384
rect 208 352 212 384
rect 172 338 212 352
rect 364 384 404 398
rect 364 352 368 384
rect 400 352 404 384
rect 76 110 80 210
rect 112 110 116 210
rect 268 210 308 220
rect 268 125 272 210
rect 76 100 116 110
rect 258 124 272 125
rect 304 125 308 210
rect 364 209 404 352
rect 556 384 596 587
rect 652 498 692 712
rect 738 628 798 629
rect 738 588 748 628
rect 788 588 798 628
rect 738 587 798 588
rect 652 426 656 498
rect 688 426 692 498
rect 652 416 692 426
rect 556 352 560 384
rect 592 352 596 384
rect 556 338 596 352
rect 748 384 788 587
rect 930 544 990 545
rect 844 498 884 508
rect 930 504 940 544
rect 980 504 990 544
rect 930 503 990 504
rect 844 461 848 498
rect 834 460 848 461
rect 880 461 884 498
rect 880 460 894 461
rect 834 420 844 460
rect 884 420 894 460
rect 834 419 894 420
rect 844 416 884 419
rect 748 352 752 384
rect 784 352 788 384
rect 748 338 788 352
rect 940 384 980 503
rect 1036 482 1076 712
rect 1218 544 1278 545
rect 1218 504 1228 544
rect 1268 504 1278 544
rect 1218 503 1278 504
rect 1036 426 1040 482
rect 1072 426 1076 482
rect 1228 482 1268 503
rect 1036 416 1076 426
rect 1122 460 1182 461
rect 1122 420 1132 460
rect 1172 420 1182 460
rect 1122 419 1182 420
rect 1228 426 1232 482
rect 1264 426 1268 482
rect 940 352 944 384
rect 976 352 980 384
rect 940 338 980 352
rect 1132 384 1172 419
rect 1132 352 1136 384
rect 1168 352 1172 384
rect 1132 338 1172 352
rect 940 293 980 298
rect 930 292 990 293
rect 930 252 940 292
rect 980 252 990 292
rect 930 251 990 252
rect 460 210 500 220
rect 354 208 414 209
rect 354 168 364 208
rect 404 168 414 208
rect 354 167 414 168
rect 460 125 464 210
rect 304 124 318 125
rect 258 84 268 124
rect 308 84 318 124
rect 258 83 318 84
rect 450 124 464 125
rect 496 125 500 210
rect 844 210 884 220
rect 652 182 692 192
rect 496 124 510 125
rect 450 84 460 124
rect 500 84 510 124
rect 450 83 510 84
rect 652 110 656 182
rect 688 110 692 182
rect 844 125 848 210
rect 652 44 692 110
rect 834 124 848 125
rect 880 125 884 210
rect 940 208 980 251
rect 1036 210 1076 220
rect 1036 125 1040 210
rect 880 124 894 125
rect 834 84 844 124
rect 884 84 894 124
rect 834 83 894 84
rect 1026 124 1040 125
rect 1072 125 1076 210
rect 1228 210 1268 426
rect 1804 482 1844 492
rect 1804 426 1808 482
rect 1840 426 1844 482
rect 1516 384 1556 425
rect 1516 377 1520 384
rect 1506 376 1520 377
rect 1552 377 1556 384
rect 1552 376 1566 377
rect 1506 336 1516 376
rect 1556 336 1566 376
rect 1506 335 1566 336
rect 1072 124 1086 125
rect 1026 84 1036 124
rect 1076 84 1086 124
rect 1228 110 1232 210
rect 1264 110 1268 210
rect 1804 209 1844 426
rect 1996 482 2036 712
rect 2850 628 2910 629
rect 2850 588 2860 628
rect 2900 588 2910 628
rect 2850 587 2910 588
rect 2082 544 2142 545
rect 2082 504 2092 544
rect 2132 504 2142 544
rect 2082 503 2142 504
rect 2274 544 2334 545
rect 2274 504 2284 544
rect 2324 504 2334 544
rect 2274 503 2334 504
rect 1996 426 2000 482
rect 2032 426 2036 482
rect 1996 416 2036 426
rect 1900 384 1940 398
rect 1900 352 1904 384
rect 1936 352 1940 384
rect 1900 293 1940 352
rect 2092 384 2132 503
rect 2092 352 2096 384
rect 2128 352 2132 384
rect 2092 338 2132 352
rect 2188 458 2228 468
rect 2188 426 2192 458
rect 2224 426 2228 458
rect 1890 292 1950 293
rect 1890 252 1900 292
rect 1940 252 1950 292
rect 1890 251 1950 252
rect 2188 209 2228 426
rect 2284 384 2324 503
rect 2284 352 2288 384
rect 2320 352 2324 384
rect 2380 458 2420 468
rect 2380 426 2384 458
rect 2416 426 2420 458
rect 2380 377 2420 426
rect 2466 460 2526 461
rect 2466 420 2476 460
rect 2516 420 2526 460
rect 2466 419 2526 420
rect 2572 458 2612 468
rect 2572 426 2576 458
rect 2608 426 2612 458
rect 2476 384 2516 419
rect 2284 338 2324 352
rect 2370 376 2430 377
rect 2370 336 2380 376
rect 2420 336 2430 376
rect 2476 352 2480 384
rect 2512 352 2516 384
rect 2476 338 2516 352
rect 2370 335 2430 336
rect 2284 284 2324 298
rect 2284 252 2288 284
rect 2320 252 2324 284
rect 2284 209 2324 252
rect 1794 208 1854 209
rect 1420 142 1460 170
rect 1420 125 1424 142
rect 1228 100 1268 110
rect 1410 124 1424 125
rect 1456 125 1460 142
rect 1612 142 1652 170
rect 1794 168 1804 208
rect 1844 168 1854 208
rect 1794 167 1854 168
rect 2178 208 2238 209
rect 2178 168 2188 208
rect 2228 168 2238 208
rect 2178 167 2238 168
rect 2274 208 2334 209
rect 2274 168 2284 208
rect 2324 168 2334 208
rect 2274 167 2334 168
rect 1612 125 1616 142
rect 1456 124 1470 125
rect 1026 83 1086 84
rect 1410 84 1420 124
rect 1460 84 1470 124
rect 1410 83 1470 84
rect 1602 124 1616 125
rect 1648 125 1652 142
rect 1804 142 1844 167
rect 1648 124 1662 125
rect 1602 84 1612 124
rect 1652 84 1662 124
rect 1804 110 1808 142
rect 1840 110 1844 142
rect 1804 100 1844 110
rect 1996 142 2036 152
rect 1996 110 2000 142
rect 2032 110 2036 142
rect 1602 83 1662 84
rect 1420 80 1460 83
rect 1612 80 1652 83
rect 1996 44 2036 110
rect 2380 142 2420 335
rect 2476 293 2516 298
rect 2572 293 2612 426
rect 2668 384 2708 398
rect 2668 352 2672 384
rect 2704 352 2708 384
rect 2668 293 2708 352
rect 2860 384 2900 587
rect 2946 544 3006 545
rect 2946 504 2956 544
rect 2996 504 3006 544
rect 2946 503 3006 504
rect 3148 526 3188 536
rect 2956 458 2996 503
rect 2956 426 2960 458
rect 2992 426 2996 458
rect 2956 416 2996 426
rect 3148 426 3152 526
rect 3184 426 3188 526
rect 3340 526 3380 712
rect 2860 352 2864 384
rect 2896 352 2900 384
rect 3052 384 3092 398
rect 2860 338 2900 352
rect 2946 376 3006 377
rect 2946 336 2956 376
rect 2996 336 3006 376
rect 2946 335 3006 336
rect 3052 352 3056 384
rect 3088 352 3092 384
rect 3148 377 3188 426
rect 3234 460 3294 461
rect 3234 420 3244 460
rect 3284 420 3294 460
rect 3234 419 3294 420
rect 3340 426 3344 526
rect 3376 426 3380 526
rect 3724 622 3764 712
rect 3244 384 3284 419
rect 3340 416 3380 426
rect 3532 458 3572 468
rect 3532 426 3536 458
rect 3568 426 3572 458
rect 2466 292 2526 293
rect 2466 252 2476 292
rect 2516 252 2526 292
rect 2466 251 2526 252
rect 2562 292 2622 293
rect 2562 252 2572 292
rect 2612 252 2622 292
rect 2562 251 2622 252
rect 2658 292 2718 293
rect 2658 252 2668 292
rect 2708 252 2718 292
rect 2658 251 2718 252
rect 2476 208 2516 251
rect 2956 210 2996 335
rect 2380 110 2384 142
rect 2416 110 2420 142
rect 2572 142 2612 170
rect 2572 125 2576 142
rect 2380 100 2420 110
rect 2562 124 2576 125
rect 2608 125 2612 142
rect 2608 124 2622 125
rect 2562 84 2572 124
rect 2612 84 2622 124
rect 2956 110 2960 210
rect 2992 110 2996 210
rect 3052 209 3092 352
rect 3138 376 3198 377
rect 3138 336 3148 376
rect 3188 336 3198 376
rect 3244 352 3248 384
rect 3280 352 3284 384
rect 3436 384 3476 425
rect 3436 377 3440 384
rect 3244 338 3284 352
rect 3426 376 3440 377
rect 3472 377 3476 384
rect 3472 376 3486 377
rect 3138 335 3198 336
rect 3426 336 3436 376
rect 3476 336 3486 376
rect 3426 335 3486 336
rect 3148 210 3188 220
rect 3042 208 3102 209
rect 3042 168 3052 208
rect 3092 168 3102 208
rect 3042 167 3102 168
rect 3148 125 3152 210
rect 2956 100 2996 110
rect 3138 124 3152 125
rect 3184 125 3188 210
rect 3340 210 3380 220
rect 3184 124 3198 125
rect 2562 83 2622 84
rect 3138 84 3148 124
rect 3188 84 3198 124
rect 3138 83 3198 84
rect 3340 110 3344 210
rect 3376 110 3380 210
rect 3532 209 3572 426
rect 3724 426 3728 622
rect 3760 426 3764 622
rect 3724 416 3764 426
rect 3916 622 3956 632
rect 3916 426 3920 622
rect 3952 426 3956 622
rect 3820 384 3860 425
rect 3820 377 3824 384
rect 3810 376 3824 377
rect 3856 377 3860 384
rect 3856 376 3870 377
rect 3810 336 3820 376
rect 3860 336 3870 376
rect 3810 335 3870 336
rect 3724 230 3764 240
rect 3522 208 3582 209
rect 3522 168 3532 208
rect 3572 168 3582 208
rect 3522 167 3582 168
rect 2572 80 2612 83
rect 3340 44 3380 110
rect 3532 142 3572 167
rect 3532 110 3536 142
rect 3568 110 3572 142
rect 3532 100 3572 110
rect 3724 110 3728 230
rect 3760 110 3764 230
rect 3724 44 3764 110
rect 3916 230 3956 426
rect 3916 110 3920 230
rect 3952 110 3956 230
rect 3916 100 3956 110
rect 0 16 4128 44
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
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4128 16
rect 0 -44 4128 -16
<< via1 >>
rect 556 588 596 628
rect 172 504 212 544
rect 460 504 500 544
rect 76 420 116 460
rect 748 588 788 628
rect 940 504 980 544
rect 844 426 848 460
rect 848 426 880 460
rect 880 426 884 460
rect 844 420 884 426
rect 1228 504 1268 544
rect 1132 420 1172 460
rect 940 284 980 292
rect 940 252 944 284
rect 944 252 976 284
rect 976 252 980 284
rect 364 168 404 208
rect 268 110 272 124
rect 272 110 304 124
rect 304 110 308 124
rect 268 84 308 110
rect 460 110 464 124
rect 464 110 496 124
rect 496 110 500 124
rect 460 84 500 110
rect 844 110 848 124
rect 848 110 880 124
rect 880 110 884 124
rect 844 84 884 110
rect 1516 352 1520 376
rect 1520 352 1552 376
rect 1552 352 1556 376
rect 1516 336 1556 352
rect 1036 110 1040 124
rect 1040 110 1072 124
rect 1072 110 1076 124
rect 1036 84 1076 110
rect 2860 588 2900 628
rect 2092 504 2132 544
rect 2284 504 2324 544
rect 1900 252 1940 292
rect 2476 420 2516 460
rect 2380 336 2420 376
rect 1804 168 1844 208
rect 2188 168 2228 208
rect 2284 168 2324 208
rect 1420 110 1424 124
rect 1424 110 1456 124
rect 1456 110 1460 124
rect 1420 84 1460 110
rect 1612 110 1616 124
rect 1616 110 1648 124
rect 1648 110 1652 124
rect 1612 84 1652 110
rect 2956 504 2996 544
rect 2956 336 2996 376
rect 3244 420 3284 460
rect 2476 284 2516 292
rect 2476 252 2480 284
rect 2480 252 2512 284
rect 2512 252 2516 284
rect 2572 252 2612 292
rect 2668 252 2708 292
rect 2572 110 2576 124
rect 2576 110 2608 124
rect 2608 110 2612 124
rect 2572 84 2612 110
rect 3148 336 3188 376
rect 3436 352 3440 376
rect 3440 352 3472 376
rect 3472 352 3476 376
rect 3436 336 3476 352
rect 3052 168 3092 208
rect 3148 110 3152 124
rect 3152 110 3184 124
rect 3184 110 3188 124
rect 3148 84 3188 110
rect 3820 352 3824 376
rect 3824 352 3856 376
rect 3856 352 3860 376
rect 3820 336 3860 352
rect 3532 168 3572 208
<< metal2 >>
rect 546 588 556 628
rect 596 588 748 628
rect 788 588 2860 628
rect 2900 588 2910 628
rect 162 504 172 544
rect 212 504 460 544
rect 500 504 940 544
rect 980 504 1228 544
rect 1268 504 2092 544
rect 2132 504 2284 544
rect 2324 504 2956 544
rect 2996 504 3006 544
rect 66 420 76 460
rect 116 420 844 460
rect 884 420 1132 460
rect 1172 420 2476 460
rect 2516 420 3244 460
rect 3284 420 3294 460
rect 1506 336 1516 376
rect 1556 336 2380 376
rect 2420 336 2430 376
rect 2946 336 2956 376
rect 2996 336 3148 376
rect 3188 336 3436 376
rect 3476 336 3820 376
rect 3860 336 3870 376
rect 930 252 940 292
rect 980 252 1900 292
rect 1940 252 2476 292
rect 2516 252 2572 292
rect 2612 252 2668 292
rect 2708 252 2718 292
rect 354 168 364 208
rect 404 168 1804 208
rect 1844 168 2188 208
rect 2228 168 2284 208
rect 2324 168 2334 208
rect 3042 168 3052 208
rect 3092 168 3532 208
rect 3572 168 3582 208
rect 214 84 268 124
rect 308 84 362 124
rect 450 84 460 124
rect 500 84 844 124
rect 884 84 894 124
rect 1026 84 1036 124
rect 1076 84 1420 124
rect 1460 84 1470 124
rect 1558 84 1612 124
rect 1652 84 1706 124
rect 2562 84 2572 124
rect 2612 84 3148 124
rect 3188 84 3198 124
<< via2 >>
rect 268 84 308 124
rect 1612 84 1652 124
<< metal3 >>
rect 258 84 268 124
rect 308 84 1612 124
rect 1652 84 1662 124
<< labels >>
rlabel metal1 0 -44 4128 44 0 VSS
port 5 nsew ground bidirectional abutment
rlabel metal1 0 712 4128 800 0 VDD
port 4 nsew power bidirectional abutment
rlabel metal1 2572 316 2612 356 0 D
port 2 nsew signal input
rlabel metal1 556 400 596 440 0 CLK
port 1 nsew signal input
rlabel metal1 3916 232 3956 272 0 Q
port 3 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 4128 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
