magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798004616
<< nwell >>
rect -48 350 2928 834
<< nmos >>
rect 90 96 116 224
rect 198 96 224 126
rect 306 96 332 224
rect 561 96 587 224
rect 663 96 689 196
rect 765 96 791 196
rect 867 96 893 224
rect 1326 96 1352 156
rect 1581 96 1607 156
rect 1683 96 1709 156
rect 1836 96 1862 156
rect 1938 96 1964 224
rect 2091 96 2117 224
rect 2193 96 2219 156
rect 2346 96 2372 224
rect 2448 96 2474 156
rect 2652 96 2678 244
<< pmos >>
rect 198 562 224 646
rect 306 562 332 646
rect 663 546 689 646
rect 765 546 791 646
rect 1326 562 1352 646
rect 1581 586 1607 646
rect 1683 586 1709 646
rect 2091 518 2117 646
rect 2193 586 2219 646
rect 2448 586 2474 646
rect 2652 422 2678 646
<< ndiff >>
rect 44 156 90 224
rect 22 142 90 156
rect 22 110 36 142
rect 68 110 90 142
rect 22 96 90 110
rect 116 156 162 224
rect 116 142 184 156
rect 116 110 138 142
rect 170 126 184 142
rect 260 156 306 224
rect 238 142 306 156
rect 238 126 252 142
rect 170 110 198 126
rect 116 96 198 110
rect 224 110 252 126
rect 284 110 306 142
rect 224 96 306 110
rect 332 156 378 224
rect 515 156 561 224
rect 332 142 400 156
rect 332 110 354 142
rect 386 110 400 142
rect 332 96 400 110
rect 493 142 561 156
rect 493 110 507 142
rect 539 110 561 142
rect 493 96 561 110
rect 587 196 633 224
rect 821 196 867 224
rect 587 142 663 196
rect 587 110 609 142
rect 641 110 663 142
rect 587 96 663 110
rect 689 142 765 196
rect 689 110 711 142
rect 743 110 765 142
rect 689 96 765 110
rect 791 142 867 196
rect 791 110 813 142
rect 845 110 867 142
rect 791 96 867 110
rect 893 156 939 224
rect 1892 156 1938 224
rect 893 142 961 156
rect 893 110 915 142
rect 947 110 961 142
rect 893 96 961 110
rect 1207 142 1326 156
rect 1207 110 1221 142
rect 1253 110 1326 142
rect 1207 96 1326 110
rect 1352 142 1581 156
rect 1352 110 1425 142
rect 1457 110 1581 142
rect 1352 96 1581 110
rect 1607 96 1683 156
rect 1709 142 1836 156
rect 1709 110 1731 142
rect 1763 110 1836 142
rect 1709 96 1836 110
rect 1862 142 1938 156
rect 1862 110 1884 142
rect 1916 110 1938 142
rect 1862 96 1938 110
rect 1964 96 2091 224
rect 2117 156 2163 224
rect 2257 156 2346 224
rect 2117 142 2193 156
rect 2117 110 2139 142
rect 2171 110 2193 142
rect 2117 96 2193 110
rect 2219 142 2346 156
rect 2219 110 2241 142
rect 2273 110 2346 142
rect 2219 96 2346 110
rect 2372 156 2418 224
rect 2606 156 2652 244
rect 2372 142 2448 156
rect 2372 110 2394 142
rect 2426 110 2448 142
rect 2372 96 2448 110
rect 2474 142 2542 156
rect 2474 110 2496 142
rect 2528 110 2542 142
rect 2474 96 2542 110
rect 2584 142 2652 156
rect 2584 110 2598 142
rect 2630 110 2652 142
rect 2584 96 2652 110
rect 2678 156 2724 244
rect 2678 142 2746 156
rect 2678 110 2700 142
rect 2732 110 2746 142
rect 2678 96 2746 110
<< pdiff >>
rect 124 632 198 646
rect 124 600 138 632
rect 170 600 198 632
rect 124 586 198 600
rect 152 562 198 586
rect 224 632 306 646
rect 224 600 252 632
rect 284 600 306 632
rect 224 562 306 600
rect 332 632 400 646
rect 332 600 354 632
rect 386 600 400 632
rect 332 586 400 600
rect 595 632 663 646
rect 595 600 609 632
rect 641 600 663 632
rect 595 586 663 600
rect 332 562 378 586
rect 617 546 663 586
rect 689 632 765 646
rect 689 600 711 632
rect 743 600 765 632
rect 689 546 765 600
rect 791 632 859 646
rect 791 600 813 632
rect 845 600 859 632
rect 791 586 859 600
rect 1207 632 1326 646
rect 1207 600 1221 632
rect 1253 600 1326 632
rect 1207 586 1326 600
rect 791 546 837 586
rect 1237 562 1326 586
rect 1352 632 1581 646
rect 1352 600 1425 632
rect 1457 600 1581 632
rect 1352 586 1581 600
rect 1607 632 1683 646
rect 1607 600 1629 632
rect 1661 600 1683 632
rect 1607 586 1683 600
rect 1709 632 1777 646
rect 1709 600 1731 632
rect 1763 600 1777 632
rect 1709 586 1777 600
rect 1972 632 2091 646
rect 1972 600 1986 632
rect 2018 600 2091 632
rect 1972 586 2091 600
rect 1352 562 1441 586
rect 2002 518 2091 586
rect 2117 632 2193 646
rect 2117 600 2139 632
rect 2171 600 2193 632
rect 2117 586 2193 600
rect 2219 632 2287 646
rect 2219 600 2241 632
rect 2273 600 2287 632
rect 2219 586 2287 600
rect 2380 632 2448 646
rect 2380 600 2394 632
rect 2426 600 2448 632
rect 2380 586 2448 600
rect 2474 632 2542 646
rect 2474 600 2496 632
rect 2528 600 2542 632
rect 2474 586 2542 600
rect 2584 632 2652 646
rect 2584 600 2598 632
rect 2630 600 2652 632
rect 2584 586 2652 600
rect 2117 518 2163 586
rect 2606 422 2652 586
rect 2678 632 2746 646
rect 2678 600 2700 632
rect 2732 600 2746 632
rect 2678 586 2746 600
rect 2678 422 2724 586
<< ndiffc >>
rect 36 110 68 142
rect 138 110 170 142
rect 252 110 284 142
rect 354 110 386 142
rect 507 110 539 142
rect 609 110 641 142
rect 711 110 743 142
rect 813 110 845 142
rect 915 110 947 142
rect 1221 110 1253 142
rect 1425 110 1457 142
rect 1731 110 1763 142
rect 1884 110 1916 142
rect 2139 110 2171 142
rect 2241 110 2273 142
rect 2394 110 2426 142
rect 2496 110 2528 142
rect 2598 110 2630 142
rect 2700 110 2732 142
<< pdiffc >>
rect 138 600 170 632
rect 252 600 284 632
rect 354 600 386 632
rect 609 600 641 632
rect 711 600 743 632
rect 813 600 845 632
rect 1221 600 1253 632
rect 1425 600 1457 632
rect 1629 600 1661 632
rect 1731 600 1763 632
rect 1986 600 2018 632
rect 2139 600 2171 632
rect 2241 600 2273 632
rect 2394 600 2426 632
rect 2496 600 2528 632
rect 2598 600 2630 632
rect 2700 600 2732 632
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
rect 198 646 224 682
rect 306 646 332 682
rect 663 646 689 682
rect 765 646 791 682
rect 1326 646 1352 682
rect 1581 646 1607 682
rect 1683 646 1709 682
rect 2091 646 2117 682
rect 2193 646 2219 682
rect 2448 646 2474 682
rect 2652 646 2678 682
rect 198 512 224 562
rect 90 486 224 512
rect 306 489 332 562
rect 544 492 604 506
rect 544 489 558 492
rect 90 438 116 486
rect 306 463 558 489
rect 73 424 133 438
rect 73 392 87 424
rect 119 392 133 424
rect 73 378 133 392
rect 181 424 241 438
rect 181 392 195 424
rect 227 392 241 424
rect 181 378 241 392
rect 90 224 116 378
rect 198 126 224 378
rect 306 365 332 463
rect 544 460 558 463
rect 590 460 604 492
rect 544 446 604 460
rect 289 351 349 365
rect 289 319 303 351
rect 335 319 349 351
rect 289 305 349 319
rect 544 351 604 365
rect 544 319 558 351
rect 590 319 604 351
rect 544 305 604 319
rect 663 326 689 546
rect 765 388 791 546
rect 850 492 910 506
rect 850 460 864 492
rect 896 489 910 492
rect 1207 492 1267 506
rect 1207 489 1221 492
rect 896 463 1221 489
rect 896 460 910 463
rect 850 446 910 460
rect 1207 460 1221 463
rect 1253 460 1267 492
rect 1207 446 1267 460
rect 765 362 893 388
rect 765 326 791 362
rect 306 224 332 305
rect 561 224 587 305
rect 663 300 791 326
rect 867 348 893 362
rect 1207 351 1267 365
rect 1207 348 1221 351
rect 867 322 1221 348
rect 1207 319 1221 322
rect 1253 319 1267 351
rect 1207 305 1267 319
rect 663 264 689 300
rect 765 264 791 300
rect 1326 275 1352 562
rect 1462 492 1522 506
rect 1462 460 1476 492
rect 1508 489 1522 492
rect 1581 489 1607 586
rect 1683 557 1709 586
rect 1819 560 1879 574
rect 1819 557 1833 560
rect 1683 531 1833 557
rect 1819 528 1833 531
rect 1865 557 1879 560
rect 1865 531 1964 557
rect 1865 528 1879 531
rect 1819 514 1879 528
rect 1508 463 1607 489
rect 1508 460 1522 463
rect 1462 446 1522 460
rect 1411 278 1471 292
rect 1411 275 1425 278
rect 1326 264 1425 275
rect 663 238 791 264
rect 663 196 689 238
rect 765 196 791 238
rect 867 249 1425 264
rect 867 238 1352 249
rect 867 224 893 238
rect 1326 156 1352 238
rect 1411 246 1425 249
rect 1457 246 1471 278
rect 1411 232 1471 246
rect 1581 156 1607 463
rect 1938 450 1964 531
rect 2091 450 2117 518
rect 1938 424 2117 450
rect 2193 489 2219 586
rect 2448 506 2474 586
rect 2278 492 2338 506
rect 2278 489 2292 492
rect 2193 463 2292 489
rect 1938 365 1964 424
rect 1666 351 1726 365
rect 1666 319 1680 351
rect 1712 319 1726 351
rect 1666 305 1726 319
rect 1819 351 1879 365
rect 1819 319 1833 351
rect 1865 319 1879 351
rect 1819 305 1879 319
rect 1921 351 1981 365
rect 1921 319 1935 351
rect 1967 319 1981 351
rect 1921 305 1981 319
rect 2074 351 2134 365
rect 2074 319 2088 351
rect 2120 319 2134 351
rect 2074 305 2134 319
rect 1683 156 1709 305
rect 1836 264 1862 305
rect 1836 238 1964 264
rect 1836 156 1862 238
rect 1938 224 1964 238
rect 2091 224 2117 305
rect 2193 156 2219 463
rect 2278 460 2292 463
rect 2324 460 2338 492
rect 2278 446 2338 460
rect 2431 492 2491 506
rect 2431 460 2445 492
rect 2477 460 2491 492
rect 2431 446 2491 460
rect 2329 351 2389 365
rect 2329 319 2343 351
rect 2375 319 2389 351
rect 2329 305 2389 319
rect 2448 348 2474 446
rect 2652 348 2678 422
rect 2448 322 2678 348
rect 2346 224 2372 305
rect 2448 156 2474 322
rect 2652 244 2678 322
rect 90 60 116 96
rect 198 60 224 96
rect 306 60 332 96
rect 561 60 587 96
rect 663 60 689 96
rect 765 60 791 96
rect 867 60 893 96
rect 1326 60 1352 96
rect 1581 60 1607 96
rect 1683 60 1709 96
rect 1836 60 1862 96
rect 1938 60 1964 96
rect 2091 60 2117 96
rect 2193 60 2219 96
rect 2346 60 2372 96
rect 2448 60 2474 96
rect 2652 60 2678 96
<< polycont >>
rect 87 392 119 424
rect 195 392 227 424
rect 558 460 590 492
rect 303 319 335 351
rect 558 319 590 351
rect 864 460 896 492
rect 1221 460 1253 492
rect 1221 319 1253 351
rect 1476 460 1508 492
rect 1833 528 1865 560
rect 1425 246 1457 278
rect 1680 319 1712 351
rect 1833 319 1865 351
rect 1935 319 1967 351
rect 2088 319 2120 351
rect 2292 460 2324 492
rect 2445 460 2477 492
rect 2343 319 2375 351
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
rect 20 656 84 662
rect 20 616 32 656
rect 72 632 84 656
rect 252 632 284 712
rect 338 656 402 662
rect 72 616 138 632
rect 20 610 138 616
rect 36 600 138 610
rect 170 600 180 632
rect 242 600 252 632
rect 284 600 294 632
rect 338 616 350 656
rect 390 616 402 656
rect 338 610 354 616
rect 344 600 354 610
rect 386 610 402 616
rect 440 656 504 662
rect 440 616 452 656
rect 492 632 504 656
rect 711 632 743 712
rect 1221 632 1253 712
rect 1307 656 1371 662
rect 492 616 609 632
rect 440 610 609 616
rect 386 600 396 610
rect 456 600 609 610
rect 641 600 651 632
rect 701 600 711 632
rect 743 600 753 632
rect 803 600 813 632
rect 845 600 1151 632
rect 1211 600 1221 632
rect 1253 600 1263 632
rect 1307 616 1319 656
rect 1359 632 1371 656
rect 1409 656 1473 662
rect 1409 632 1421 656
rect 1359 616 1421 632
rect 1461 616 1473 656
rect 1307 610 1425 616
rect 1323 600 1425 610
rect 1457 610 1473 616
rect 1511 656 1575 662
rect 1511 616 1523 656
rect 1563 632 1575 656
rect 1817 656 1881 662
rect 1817 632 1829 656
rect 1563 616 1629 632
rect 1511 610 1629 616
rect 1457 600 1467 610
rect 1527 600 1629 610
rect 1661 600 1671 632
rect 1721 600 1731 632
rect 1763 616 1829 632
rect 1869 616 1881 656
rect 1986 632 2018 712
rect 2123 656 2187 662
rect 1763 610 1881 616
rect 1763 600 1865 610
rect 1976 600 1986 632
rect 2018 600 2028 632
rect 2123 616 2135 656
rect 2175 616 2187 656
rect 2123 610 2139 616
rect 2129 600 2139 610
rect 2171 610 2187 616
rect 2225 656 2289 662
rect 2225 616 2237 656
rect 2277 616 2289 656
rect 2394 632 2426 712
rect 2598 632 2630 712
rect 2225 610 2241 616
rect 2171 600 2181 610
rect 2231 600 2241 610
rect 2273 610 2289 616
rect 2273 600 2283 610
rect 2384 600 2394 632
rect 2426 600 2436 632
rect 2486 600 2496 632
rect 2528 600 2538 632
rect 2588 600 2598 632
rect 2630 600 2640 632
rect 2690 600 2700 632
rect 2732 600 2783 632
rect 354 560 386 600
rect 813 560 845 600
rect 36 528 845 560
rect 1119 560 1151 600
rect 2139 560 2171 600
rect 2496 560 2528 600
rect 1119 528 1833 560
rect 1865 528 1875 560
rect 1935 528 2069 560
rect 2139 528 2426 560
rect 2496 528 2630 560
rect 36 424 68 528
rect 1935 492 1967 528
rect 354 424 437 492
rect 548 460 558 492
rect 590 460 864 492
rect 896 460 906 492
rect 1068 424 1151 492
rect 1211 460 1221 492
rect 1253 460 1476 492
rect 1508 460 1967 492
rect 2037 492 2069 528
rect 2394 492 2426 528
rect 2037 460 2171 492
rect 2282 460 2292 492
rect 2324 460 2334 492
rect 2394 460 2445 492
rect 2477 460 2487 492
rect 2139 424 2171 460
rect 2292 424 2324 460
rect 2598 424 2630 528
rect 36 392 87 424
rect 119 392 129 424
rect 185 392 195 424
rect 227 392 1151 424
rect 23 355 81 356
rect 23 315 32 355
rect 72 351 81 355
rect 443 355 501 356
rect 443 351 452 355
rect 72 319 303 351
rect 335 319 452 351
rect 72 315 81 319
rect 23 314 81 315
rect 443 315 452 319
rect 492 315 501 355
rect 548 319 558 351
rect 590 319 1049 351
rect 443 314 501 315
rect 36 142 68 314
rect 138 246 947 278
rect 138 142 170 246
rect 252 178 539 210
rect 252 142 284 178
rect 507 142 539 178
rect 609 178 845 210
rect 609 142 641 178
rect 813 142 845 178
rect 915 142 947 246
rect 1017 210 1049 319
rect 1119 278 1151 392
rect 1221 392 2069 424
rect 2139 392 2222 424
rect 2292 392 2630 424
rect 1221 351 1253 392
rect 2037 356 2069 392
rect 2190 356 2222 392
rect 1412 355 1470 356
rect 1211 319 1221 351
rect 1253 319 1263 351
rect 1412 315 1421 355
rect 1461 351 1470 355
rect 1820 355 1878 356
rect 1820 351 1829 355
rect 1461 319 1680 351
rect 1712 319 1722 351
rect 1461 315 1470 319
rect 1412 314 1470 315
rect 1782 315 1829 351
rect 1869 315 1878 355
rect 2037 351 2133 356
rect 1925 319 1935 351
rect 1967 319 1977 351
rect 2037 319 2088 351
rect 2120 319 2133 351
rect 2190 355 2286 356
rect 2190 319 2237 355
rect 1782 314 1878 315
rect 1782 278 1814 314
rect 1119 246 1202 278
rect 1415 246 1425 278
rect 1457 246 1814 278
rect 1935 278 1967 319
rect 2075 314 2133 319
rect 2228 315 2237 319
rect 2277 315 2286 355
rect 2333 319 2343 351
rect 2375 319 2426 351
rect 2228 314 2286 315
rect 2343 278 2426 319
rect 1935 246 2426 278
rect 1170 210 1202 246
rect 2547 210 2579 392
rect 2751 262 2783 600
rect 1017 178 1100 210
rect 1170 178 1763 210
rect 1068 142 1100 178
rect 26 110 36 142
rect 68 110 78 142
rect 128 110 138 142
rect 170 110 180 142
rect 242 110 252 142
rect 284 110 294 142
rect 344 132 354 142
rect 338 126 354 132
rect 386 132 396 142
rect 386 126 402 132
rect 338 86 350 126
rect 390 86 402 126
rect 497 110 507 142
rect 539 110 549 142
rect 599 110 609 142
rect 641 110 651 142
rect 701 110 711 142
rect 743 110 753 142
rect 803 110 813 142
rect 845 110 855 142
rect 905 110 915 142
rect 947 110 957 142
rect 1068 110 1221 142
rect 1253 132 1355 142
rect 1253 126 1371 132
rect 1253 110 1319 126
rect 338 80 402 86
rect 711 44 743 110
rect 1307 86 1319 110
rect 1359 86 1371 126
rect 1415 110 1425 142
rect 1457 110 1467 142
rect 1527 132 1559 178
rect 1731 142 1763 178
rect 1884 178 2273 210
rect 1884 142 1916 178
rect 2241 142 2273 178
rect 2496 178 2579 210
rect 2496 142 2528 178
rect 2738 142 2796 262
rect 1511 126 1575 132
rect 1307 80 1371 86
rect 1425 44 1457 110
rect 1511 86 1523 126
rect 1563 86 1575 126
rect 1721 110 1731 142
rect 1763 110 1773 142
rect 1874 110 1884 142
rect 1916 110 1926 142
rect 2129 132 2139 142
rect 2123 126 2139 132
rect 2171 132 2181 142
rect 2171 126 2187 132
rect 1511 80 1575 86
rect 2123 86 2135 126
rect 2175 86 2187 126
rect 2231 110 2241 142
rect 2273 110 2283 142
rect 2384 110 2394 142
rect 2426 110 2436 142
rect 2486 110 2496 142
rect 2528 110 2538 142
rect 2588 110 2598 142
rect 2630 110 2640 142
rect 2690 110 2700 142
rect 2732 126 2796 142
rect 2732 110 2783 126
rect 2123 80 2187 86
rect 2394 44 2426 110
rect 2598 44 2630 110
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
rect 32 616 72 656
rect 350 632 390 656
rect 350 616 354 632
rect 354 616 386 632
rect 386 616 390 632
rect 452 616 492 656
rect 1319 616 1359 656
rect 1421 632 1461 656
rect 1421 616 1425 632
rect 1425 616 1457 632
rect 1457 616 1461 632
rect 1523 616 1563 656
rect 1829 616 1869 656
rect 2135 632 2175 656
rect 2135 616 2139 632
rect 2139 616 2171 632
rect 2171 616 2175 632
rect 2237 632 2277 656
rect 2237 616 2241 632
rect 2241 616 2273 632
rect 2273 616 2277 632
rect 32 315 72 355
rect 452 315 492 355
rect 1421 315 1461 355
rect 1829 351 1869 355
rect 1829 319 1833 351
rect 1833 319 1865 351
rect 1865 319 1869 351
rect 1829 315 1869 319
rect 2237 315 2277 355
rect 350 110 354 126
rect 354 110 386 126
rect 386 110 390 126
rect 350 86 390 110
rect 1319 86 1359 126
rect 1523 86 1563 126
rect 2135 110 2139 126
rect 2139 110 2171 126
rect 2171 110 2175 126
rect 2135 86 2175 110
<< metal2 >>
rect 32 656 72 665
rect 32 355 72 616
rect 32 306 72 315
rect 350 656 390 665
rect 350 126 390 616
rect 452 656 492 665
rect 452 355 492 616
rect 452 306 492 315
rect 1319 656 1359 665
rect 350 77 390 86
rect 1319 126 1359 616
rect 1421 656 1461 665
rect 1421 355 1461 616
rect 1421 306 1461 315
rect 1523 656 1563 665
rect 1319 77 1359 86
rect 1523 126 1563 616
rect 1829 656 1869 665
rect 1829 355 1869 616
rect 1829 306 1869 315
rect 2135 656 2175 665
rect 1523 77 1563 86
rect 2135 126 2175 616
rect 2237 656 2277 665
rect 2237 355 2277 616
rect 2237 306 2277 315
rect 2135 77 2175 86
<< labels >>
rlabel metal1 0 -44 2880 44 0 VSS
port 5 nsew ground bidirectional abutment
rlabel metal1 0 712 2880 800 0 VDD
port 4 nsew power bidirectional abutment
rlabel metal1 2075 314 2133 356 0 CLK
port 1 nsew signal input
rlabel metal1 1820 314 1829 356 0 D
port 2 nsew signal input
rlabel metal1 2738 173 2796 215 0 Q
port 3 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2880 756
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
<< end >>
