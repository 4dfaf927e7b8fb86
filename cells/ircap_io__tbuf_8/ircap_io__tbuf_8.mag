magic
tech sky130A
magscale 1 2
timestamp 1797388640
<< checkpaint >>
rect -1260 -1260 5080 5586
<< nwell >>
rect 0 2330 3820 4326
<< nmos >>
rect 740 200 770 284
rect 1480 200 1510 284
rect 2960 200 2990 1240
rect 3330 200 3360 1240
<< pmoshvt >>
rect 1110 2530 1140 2658
rect 1850 2530 1880 2658
rect 2220 2530 2250 4130
rect 2590 2530 2620 4130
<< ndiff >>
rect 2840 1224 2960 1240
rect 620 268 740 284
rect 620 216 646 268
rect 680 216 740 268
rect 620 200 740 216
rect 770 268 890 284
rect 770 216 830 268
rect 864 216 890 268
rect 770 200 890 216
rect 1360 268 1480 284
rect 1360 216 1386 268
rect 1420 216 1480 268
rect 1360 200 1480 216
rect 1510 268 1630 284
rect 1510 216 1570 268
rect 1604 216 1630 268
rect 1510 200 1630 216
rect 2840 216 2866 1224
rect 2900 216 2960 1224
rect 2840 200 2960 216
rect 2990 1224 3110 1240
rect 2990 216 3050 1224
rect 3084 216 3110 1224
rect 2990 200 3110 216
rect 3210 1224 3330 1240
rect 3210 216 3236 1224
rect 3270 216 3330 1224
rect 3210 200 3330 216
rect 3360 1224 3480 1240
rect 3360 216 3420 1224
rect 3454 216 3480 1224
rect 3360 200 3480 216
<< pdiff >>
rect 2100 4114 2220 4130
rect 990 2642 1110 2658
rect 990 2546 1016 2642
rect 1050 2546 1110 2642
rect 990 2530 1110 2546
rect 1140 2642 1260 2658
rect 1140 2546 1200 2642
rect 1234 2546 1260 2642
rect 1140 2530 1260 2546
rect 1730 2642 1850 2658
rect 1730 2546 1756 2642
rect 1790 2546 1850 2642
rect 1730 2530 1850 2546
rect 1880 2642 2000 2658
rect 1880 2546 1940 2642
rect 1974 2546 2000 2642
rect 1880 2530 2000 2546
rect 2100 2546 2126 4114
rect 2160 2546 2220 4114
rect 2100 2530 2220 2546
rect 2250 4114 2370 4130
rect 2250 2546 2310 4114
rect 2344 2546 2370 4114
rect 2250 2530 2370 2546
rect 2470 4114 2590 4130
rect 2470 2546 2496 4114
rect 2530 2546 2590 4114
rect 2470 2530 2590 2546
rect 2620 4114 2740 4130
rect 2620 2546 2680 4114
rect 2714 2546 2740 4114
rect 2620 2530 2740 2546
<< ndiffc >>
rect 646 216 680 268
rect 830 216 864 268
rect 1386 216 1420 268
rect 1570 216 1604 268
rect 2866 216 2900 1224
rect 3050 216 3084 1224
rect 3236 216 3270 1224
rect 3420 216 3454 1224
<< pdiffc >>
rect 1016 2546 1050 2642
rect 1200 2546 1234 2642
rect 1756 2546 1790 2642
rect 1940 2546 1974 2642
rect 2126 2546 2160 4114
rect 2310 2546 2344 4114
rect 2496 2546 2530 4114
rect 2680 2546 2714 4114
<< psubdiff >>
rect 40 277 160 320
rect 40 243 83 277
rect 117 243 160 277
rect 40 200 160 243
rect 3660 277 3780 320
rect 3660 243 3703 277
rect 3737 243 3780 277
rect 3660 200 3780 243
<< nsubdiff >>
rect 40 2607 160 2650
rect 40 2573 83 2607
rect 117 2573 160 2607
rect 40 2530 160 2573
rect 3660 2607 3780 2650
rect 3660 2573 3703 2607
rect 3737 2573 3780 2607
rect 3660 2530 3780 2573
<< psubdiffcont >>
rect 83 243 117 277
rect 3703 243 3737 277
<< nsubdiffcont >>
rect 83 2573 117 2607
rect 3703 2573 3737 2607
<< poly >>
rect 2220 4130 2250 4156
rect 2590 4130 2620 4156
rect 1110 2658 1140 2684
rect 1850 2658 1880 2684
rect 1110 2470 1140 2530
rect 1850 2470 1880 2530
rect 2220 2470 2250 2530
rect 2590 2470 2620 2530
rect 1092 2460 1158 2470
rect 1092 2426 1108 2460
rect 1142 2426 1158 2460
rect 1092 2416 1158 2426
rect 1832 2460 1898 2470
rect 1832 2426 1848 2460
rect 1882 2426 1898 2460
rect 1832 2416 1898 2426
rect 2202 2460 2268 2470
rect 2202 2426 2218 2460
rect 2252 2426 2268 2460
rect 2202 2416 2268 2426
rect 2572 2460 2638 2470
rect 2572 2426 2588 2460
rect 2622 2426 2638 2460
rect 2572 2416 2638 2426
rect 2942 1344 3008 1354
rect 2942 1310 2958 1344
rect 2992 1310 3008 1344
rect 2942 1300 3008 1310
rect 3312 1344 3378 1354
rect 3312 1310 3328 1344
rect 3362 1310 3378 1344
rect 3312 1300 3378 1310
rect 2960 1240 2990 1300
rect 3330 1240 3360 1300
rect 722 388 788 398
rect 722 354 738 388
rect 772 354 788 388
rect 722 344 788 354
rect 1462 388 1528 398
rect 1462 354 1478 388
rect 1512 354 1528 388
rect 1462 344 1528 354
rect 740 284 770 344
rect 1480 284 1510 344
rect 740 174 770 200
rect 1480 174 1510 200
rect 2960 174 2990 200
rect 3330 174 3360 200
<< polycont >>
rect 1108 2426 1142 2460
rect 1848 2426 1882 2460
rect 2218 2426 2252 2460
rect 2588 2426 2622 2460
rect 2958 1310 2992 1344
rect 3328 1310 3362 1344
rect 738 354 772 388
rect 1478 354 1512 388
<< locali >>
rect 2126 4114 2160 4130
rect 1016 2642 1050 2658
rect 83 2607 117 2623
rect 83 2557 117 2573
rect 1016 2530 1050 2546
rect 1200 2642 1234 2658
rect 1200 2530 1234 2546
rect 1756 2642 1790 2658
rect 1756 2530 1790 2546
rect 1940 2642 1974 2658
rect 1940 2530 1974 2546
rect 2126 2530 2160 2546
rect 2310 4114 2344 4130
rect 2310 2530 2344 2546
rect 2496 4114 2530 4130
rect 2496 2530 2530 2546
rect 2680 4114 2714 4130
rect 3703 2607 3737 2623
rect 3703 2557 3737 2573
rect 2680 2530 2714 2546
rect 1108 2460 1142 2476
rect 1108 2410 1142 2426
rect 1848 2460 1882 2476
rect 1848 2410 1882 2426
rect 2218 2460 2252 2476
rect 2218 2410 2252 2426
rect 2588 2460 2622 2476
rect 2588 2410 2622 2426
rect 2958 1344 2992 1360
rect 2958 1294 2992 1310
rect 3328 1344 3362 1360
rect 3328 1294 3362 1310
rect 2866 1224 2900 1240
rect 738 388 772 404
rect 738 338 772 354
rect 1478 388 1512 404
rect 1478 338 1512 354
rect 83 277 117 293
rect 83 227 117 243
rect 646 268 680 284
rect 646 200 680 216
rect 830 268 864 284
rect 830 200 864 216
rect 1386 268 1420 284
rect 1386 200 1420 216
rect 1570 268 1604 284
rect 1570 200 1604 216
rect 2866 200 2900 216
rect 3050 1224 3084 1240
rect 3050 200 3084 216
rect 3236 1224 3270 1240
rect 3236 200 3270 216
rect 3420 1224 3454 1240
rect 3703 277 3737 293
rect 3703 227 3737 243
rect 3420 200 3454 216
<< viali >>
rect 1016 2546 1050 2642
rect 1200 2546 1234 2642
rect 1756 2546 1790 2642
rect 1940 2546 1974 2642
rect 2126 2546 2160 4114
rect 2310 2546 2344 4114
rect 2496 2546 2530 4114
rect 2680 2546 2714 4114
rect 1108 2426 1142 2460
rect 1848 2426 1882 2460
rect 2218 2426 2252 2460
rect 2588 2426 2622 2460
rect 2958 1310 2992 1344
rect 3328 1310 3362 1344
rect 738 354 772 388
rect 1478 354 1512 388
rect 646 216 680 268
rect 830 216 864 268
rect 1386 216 1420 268
rect 1570 216 1604 268
rect 2866 216 2900 1224
rect 3050 216 3084 1224
rect 3236 216 3270 1224
rect 3420 216 3454 1224
<< metal1 >>
rect 0 4230 3820 4326
rect 1004 2642 1062 4230
rect 1004 2546 1016 2642
rect 1050 2546 1062 2642
rect 1004 2534 1062 2546
rect 1188 2642 1246 2654
rect 1188 2546 1200 2642
rect 1234 2546 1246 2642
rect 1096 2460 1154 2472
rect 1096 2426 1108 2460
rect 1142 2426 1154 2460
rect 818 1911 876 1923
rect 818 1859 821 1911
rect 873 1859 876 1911
rect 410 1791 490 1805
rect 410 1739 424 1791
rect 476 1739 490 1791
rect 410 1725 490 1739
rect 250 1671 330 1685
rect 250 1619 264 1671
rect 316 1619 330 1671
rect 250 1605 330 1619
rect 90 1551 170 1565
rect 90 1499 104 1551
rect 156 1499 170 1551
rect 90 1485 170 1499
rect 726 1551 784 1563
rect 726 1499 729 1551
rect 781 1499 784 1551
rect 726 388 784 1499
rect 726 354 738 388
rect 772 354 784 388
rect 726 342 784 354
rect 634 268 692 280
rect 634 216 646 268
rect 680 216 692 268
rect 634 96 692 216
rect 818 268 876 1859
rect 1096 1551 1154 2426
rect 1188 1911 1246 2546
rect 1744 2642 1802 4230
rect 2114 4114 2172 4230
rect 1744 2546 1756 2642
rect 1790 2546 1802 2642
rect 1744 2534 1802 2546
rect 1928 2642 1986 2654
rect 1928 2546 1940 2642
rect 1974 2546 1986 2642
rect 1836 2460 1894 2472
rect 1836 2426 1848 2460
rect 1882 2426 1894 2460
rect 1188 1859 1191 1911
rect 1243 1859 1246 1911
rect 1188 1847 1246 1859
rect 1558 2271 1616 2283
rect 1558 2219 1561 2271
rect 1613 2219 1616 2271
rect 1096 1499 1099 1551
rect 1151 1499 1154 1551
rect 1096 1487 1154 1499
rect 1466 1671 1524 1683
rect 1466 1619 1469 1671
rect 1521 1619 1524 1671
rect 1466 388 1524 1619
rect 1466 354 1478 388
rect 1512 354 1524 388
rect 1466 342 1524 354
rect 818 216 830 268
rect 864 216 876 268
rect 818 204 876 216
rect 1374 268 1432 280
rect 1374 216 1386 268
rect 1420 216 1432 268
rect 1374 96 1432 216
rect 1558 268 1616 2219
rect 1836 1671 1894 2426
rect 1928 2271 1986 2546
rect 2114 2546 2126 4114
rect 2160 2546 2172 4114
rect 2114 2534 2172 2546
rect 2298 4114 2356 4126
rect 2298 2546 2310 4114
rect 2344 2546 2356 4114
rect 1928 2219 1931 2271
rect 1983 2219 1986 2271
rect 1928 2207 1986 2219
rect 2206 2460 2264 2472
rect 2206 2426 2218 2460
rect 2252 2426 2264 2460
rect 1836 1619 1839 1671
rect 1891 1619 1894 1671
rect 1836 1607 1894 1619
rect 2206 1671 2264 2426
rect 2298 2151 2356 2546
rect 2298 2099 2301 2151
rect 2353 2099 2356 2151
rect 2298 2087 2356 2099
rect 2484 4114 2542 4126
rect 2484 2546 2496 4114
rect 2530 2546 2542 4114
rect 2484 2151 2542 2546
rect 2668 4114 2726 4126
rect 2668 2546 2680 4114
rect 2714 2546 2726 4114
rect 2484 2099 2487 2151
rect 2539 2099 2542 2151
rect 2484 2087 2542 2099
rect 2576 2460 2634 2472
rect 2576 2426 2588 2460
rect 2622 2426 2634 2460
rect 2576 1911 2634 2426
rect 2576 1859 2579 1911
rect 2631 1859 2634 1911
rect 2576 1847 2634 1859
rect 2668 1791 2726 2546
rect 2668 1739 2671 1791
rect 2723 1739 2726 1791
rect 2668 1727 2726 1739
rect 2946 2271 3004 2283
rect 2946 2219 2949 2271
rect 3001 2219 3004 2271
rect 2206 1619 2209 1671
rect 2261 1619 2264 1671
rect 2206 1607 2264 1619
rect 2946 1344 3004 2219
rect 2946 1310 2958 1344
rect 2992 1310 3004 1344
rect 2946 1298 3004 1310
rect 3038 2031 3096 2043
rect 3038 1979 3041 2031
rect 3093 1979 3096 2031
rect 1558 216 1570 268
rect 1604 216 1616 268
rect 1558 204 1616 216
rect 2854 1224 2912 1236
rect 2854 216 2866 1224
rect 2900 216 2912 1224
rect 2854 96 2912 216
rect 3038 1224 3096 1979
rect 3038 216 3050 1224
rect 3084 216 3096 1224
rect 3038 204 3096 216
rect 3224 2031 3282 2043
rect 3224 1979 3227 2031
rect 3279 1979 3282 2031
rect 3224 1224 3282 1979
rect 3316 1911 3374 1923
rect 3316 1859 3319 1911
rect 3371 1859 3374 1911
rect 3316 1344 3374 1859
rect 3316 1310 3328 1344
rect 3362 1310 3374 1344
rect 3316 1298 3374 1310
rect 3408 1791 3466 1803
rect 3408 1739 3411 1791
rect 3463 1739 3466 1791
rect 3224 216 3236 1224
rect 3270 216 3282 1224
rect 3224 204 3282 216
rect 3408 1224 3466 1739
rect 3408 216 3420 1224
rect 3454 216 3466 1224
rect 3408 204 3466 216
rect 0 0 3820 96
<< via1 >>
rect 821 1859 873 1911
rect 424 1739 476 1791
rect 264 1619 316 1671
rect 104 1499 156 1551
rect 729 1499 781 1551
rect 1191 1859 1243 1911
rect 1561 2219 1613 2271
rect 1099 1499 1151 1551
rect 1469 1619 1521 1671
rect 1931 2219 1983 2271
rect 1839 1619 1891 1671
rect 2301 2099 2353 2151
rect 2487 2099 2539 2151
rect 2579 1859 2631 1911
rect 2671 1739 2723 1791
rect 2949 2219 3001 2271
rect 2209 1619 2261 1671
rect 3041 1979 3093 2031
rect 3227 1979 3279 2031
rect 3319 1859 3371 1911
rect 3411 1739 3463 1791
<< metal2 >>
rect 1549 2271 3013 2274
rect 1549 2219 1561 2271
rect 1613 2219 1931 2271
rect 1983 2219 2949 2271
rect 3001 2219 3013 2271
rect 1549 2216 3013 2219
rect 2289 2151 2551 2154
rect 2289 2099 2301 2151
rect 2353 2099 2487 2151
rect 2539 2099 2551 2151
rect 2289 2096 2551 2099
rect 3029 2031 3291 2034
rect 3029 1979 3041 2031
rect 3093 1979 3227 2031
rect 3279 1979 3291 2031
rect 3029 1976 3291 1979
rect 809 1911 3383 1914
rect 809 1859 821 1911
rect 873 1859 1191 1911
rect 1243 1859 2579 1911
rect 2631 1859 3319 1911
rect 3371 1859 3383 1911
rect 809 1856 3383 1859
rect 412 1791 3475 1794
rect 412 1739 424 1791
rect 476 1739 2671 1791
rect 2723 1739 3411 1791
rect 3463 1739 3475 1791
rect 412 1736 3475 1739
rect 252 1671 2273 1674
rect 252 1619 264 1671
rect 316 1619 1469 1671
rect 1521 1619 1839 1671
rect 1891 1619 2209 1671
rect 2261 1619 2273 1671
rect 252 1616 2273 1619
rect 92 1551 1163 1554
rect 92 1499 104 1551
rect 156 1499 729 1551
rect 781 1499 1099 1551
rect 1151 1499 1163 1551
rect 92 1496 1163 1499
<< labels >>
rlabel metal1 90 1485 170 1565 0 A
port 1 nsew
rlabel metal1 250 1605 330 1685 0 TE_B
port 2 nsew
rlabel metal1 20 20 100 76 0 VGND
port 3 nsew
rlabel locali 83 243 117 277 0 VNB
port 4 nsew
rlabel locali 83 2573 117 2607 0 VPB
port 5 nsew
rlabel metal1 20 4250 100 4306 0 VPWR
port 6 nsew
rlabel metal1 410 1725 490 1805 0 Z
port 7 nsew
<< properties >>
string FIXED_BBOX 0 0 7640 8652
<< end >>
