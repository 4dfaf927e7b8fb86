magic
tech sky130A
magscale 1 2
timestamp 1797388640
<< checkpaint >>
rect -1260 -1260 5080 3606
<< nwell >>
rect 0 1550 3820 2346
<< nmos >>
rect 740 200 770 284
rect 1480 200 1510 284
rect 2960 200 2990 460
rect 3330 200 3360 460
<< pmoshvt >>
rect 1110 1750 1140 1878
rect 1850 1750 1880 1878
rect 2220 1750 2250 2150
rect 2590 1750 2620 2150
<< ndiff >>
rect 2840 444 2960 460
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
rect 2840 216 2866 444
rect 2900 216 2960 444
rect 2840 200 2960 216
rect 2990 444 3110 460
rect 2990 216 3050 444
rect 3084 216 3110 444
rect 2990 200 3110 216
rect 3210 444 3330 460
rect 3210 216 3236 444
rect 3270 216 3330 444
rect 3210 200 3330 216
rect 3360 444 3480 460
rect 3360 216 3420 444
rect 3454 216 3480 444
rect 3360 200 3480 216
<< pdiff >>
rect 2100 2134 2220 2150
rect 990 1862 1110 1878
rect 990 1766 1016 1862
rect 1050 1766 1110 1862
rect 990 1750 1110 1766
rect 1140 1862 1260 1878
rect 1140 1766 1200 1862
rect 1234 1766 1260 1862
rect 1140 1750 1260 1766
rect 1730 1862 1850 1878
rect 1730 1766 1756 1862
rect 1790 1766 1850 1862
rect 1730 1750 1850 1766
rect 1880 1862 2000 1878
rect 1880 1766 1940 1862
rect 1974 1766 2000 1862
rect 1880 1750 2000 1766
rect 2100 1766 2126 2134
rect 2160 1766 2220 2134
rect 2100 1750 2220 1766
rect 2250 2134 2370 2150
rect 2250 1766 2310 2134
rect 2344 1766 2370 2134
rect 2250 1750 2370 1766
rect 2470 2134 2590 2150
rect 2470 1766 2496 2134
rect 2530 1766 2590 2134
rect 2470 1750 2590 1766
rect 2620 2134 2740 2150
rect 2620 1766 2680 2134
rect 2714 1766 2740 2134
rect 2620 1750 2740 1766
<< ndiffc >>
rect 646 216 680 268
rect 830 216 864 268
rect 1386 216 1420 268
rect 1570 216 1604 268
rect 2866 216 2900 444
rect 3050 216 3084 444
rect 3236 216 3270 444
rect 3420 216 3454 444
<< pdiffc >>
rect 1016 1766 1050 1862
rect 1200 1766 1234 1862
rect 1756 1766 1790 1862
rect 1940 1766 1974 1862
rect 2126 1766 2160 2134
rect 2310 1766 2344 2134
rect 2496 1766 2530 2134
rect 2680 1766 2714 2134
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
rect 40 1827 160 1870
rect 40 1793 83 1827
rect 117 1793 160 1827
rect 40 1750 160 1793
rect 3660 1827 3780 1870
rect 3660 1793 3703 1827
rect 3737 1793 3780 1827
rect 3660 1750 3780 1793
<< psubdiffcont >>
rect 83 243 117 277
rect 3703 243 3737 277
<< nsubdiffcont >>
rect 83 1793 117 1827
rect 3703 1793 3737 1827
<< poly >>
rect 2220 2150 2250 2176
rect 2590 2150 2620 2176
rect 1110 1878 1140 1904
rect 1850 1878 1880 1904
rect 1110 1690 1140 1750
rect 1850 1690 1880 1750
rect 2220 1690 2250 1750
rect 2590 1690 2620 1750
rect 1092 1680 1158 1690
rect 1092 1646 1108 1680
rect 1142 1646 1158 1680
rect 1092 1636 1158 1646
rect 1832 1680 1898 1690
rect 1832 1646 1848 1680
rect 1882 1646 1898 1680
rect 1832 1636 1898 1646
rect 2202 1680 2268 1690
rect 2202 1646 2218 1680
rect 2252 1646 2268 1680
rect 2202 1636 2268 1646
rect 2572 1680 2638 1690
rect 2572 1646 2588 1680
rect 2622 1646 2638 1680
rect 2572 1636 2638 1646
rect 2942 564 3008 574
rect 2942 530 2958 564
rect 2992 530 3008 564
rect 2942 520 3008 530
rect 3312 564 3378 574
rect 3312 530 3328 564
rect 3362 530 3378 564
rect 3312 520 3378 530
rect 2960 460 2990 520
rect 3330 460 3360 520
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
rect 1108 1646 1142 1680
rect 1848 1646 1882 1680
rect 2218 1646 2252 1680
rect 2588 1646 2622 1680
rect 2958 530 2992 564
rect 3328 530 3362 564
rect 738 354 772 388
rect 1478 354 1512 388
<< locali >>
rect 2126 2134 2160 2150
rect 1016 1862 1050 1878
rect 83 1827 117 1843
rect 83 1777 117 1793
rect 1016 1750 1050 1766
rect 1200 1862 1234 1878
rect 1200 1750 1234 1766
rect 1756 1862 1790 1878
rect 1756 1750 1790 1766
rect 1940 1862 1974 1878
rect 1940 1750 1974 1766
rect 2126 1750 2160 1766
rect 2310 2134 2344 2150
rect 2310 1750 2344 1766
rect 2496 2134 2530 2150
rect 2496 1750 2530 1766
rect 2680 2134 2714 2150
rect 3703 1827 3737 1843
rect 3703 1777 3737 1793
rect 2680 1750 2714 1766
rect 1108 1680 1142 1696
rect 1108 1630 1142 1646
rect 1848 1680 1882 1696
rect 1848 1630 1882 1646
rect 2218 1680 2252 1696
rect 2218 1630 2252 1646
rect 2588 1680 2622 1696
rect 2588 1630 2622 1646
rect 2958 564 2992 580
rect 2958 514 2992 530
rect 3328 564 3362 580
rect 3328 514 3362 530
rect 2866 444 2900 460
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
rect 3050 444 3084 460
rect 3050 200 3084 216
rect 3236 444 3270 460
rect 3236 200 3270 216
rect 3420 444 3454 460
rect 3703 277 3737 293
rect 3703 227 3737 243
rect 3420 200 3454 216
<< viali >>
rect 1016 1766 1050 1862
rect 1200 1766 1234 1862
rect 1756 1766 1790 1862
rect 1940 1766 1974 1862
rect 2126 1766 2160 2134
rect 2310 1766 2344 2134
rect 2496 1766 2530 2134
rect 2680 1766 2714 2134
rect 1108 1646 1142 1680
rect 1848 1646 1882 1680
rect 2218 1646 2252 1680
rect 2588 1646 2622 1680
rect 2958 530 2992 564
rect 3328 530 3362 564
rect 738 354 772 388
rect 1478 354 1512 388
rect 646 216 680 268
rect 830 216 864 268
rect 1386 216 1420 268
rect 1570 216 1604 268
rect 2866 216 2900 444
rect 3050 216 3084 444
rect 3236 216 3270 444
rect 3420 216 3454 444
<< metal1 >>
rect 0 2250 3820 2346
rect 1004 1862 1062 2250
rect 1004 1766 1016 1862
rect 1050 1766 1062 1862
rect 1004 1754 1062 1766
rect 1188 1862 1246 1874
rect 1188 1766 1200 1862
rect 1234 1766 1246 1862
rect 1096 1680 1154 1692
rect 1096 1646 1108 1680
rect 1142 1646 1154 1680
rect 818 1131 876 1143
rect 818 1079 821 1131
rect 873 1079 876 1131
rect 410 1011 490 1025
rect 410 959 424 1011
rect 476 959 490 1011
rect 410 945 490 959
rect 250 891 330 905
rect 250 839 264 891
rect 316 839 330 891
rect 250 825 330 839
rect 90 771 170 785
rect 90 719 104 771
rect 156 719 170 771
rect 90 705 170 719
rect 726 771 784 783
rect 726 719 729 771
rect 781 719 784 771
rect 726 388 784 719
rect 726 354 738 388
rect 772 354 784 388
rect 726 342 784 354
rect 634 268 692 280
rect 634 216 646 268
rect 680 216 692 268
rect 634 96 692 216
rect 818 268 876 1079
rect 1096 771 1154 1646
rect 1188 1131 1246 1766
rect 1744 1862 1802 2250
rect 2114 2134 2172 2250
rect 1744 1766 1756 1862
rect 1790 1766 1802 1862
rect 1744 1754 1802 1766
rect 1928 1862 1986 1874
rect 1928 1766 1940 1862
rect 1974 1766 1986 1862
rect 1836 1680 1894 1692
rect 1836 1646 1848 1680
rect 1882 1646 1894 1680
rect 1188 1079 1191 1131
rect 1243 1079 1246 1131
rect 1188 1067 1246 1079
rect 1558 1491 1616 1503
rect 1558 1439 1561 1491
rect 1613 1439 1616 1491
rect 1096 719 1099 771
rect 1151 719 1154 771
rect 1096 707 1154 719
rect 1466 891 1524 903
rect 1466 839 1469 891
rect 1521 839 1524 891
rect 1466 388 1524 839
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
rect 1558 268 1616 1439
rect 1836 891 1894 1646
rect 1928 1491 1986 1766
rect 2114 1766 2126 2134
rect 2160 1766 2172 2134
rect 2114 1754 2172 1766
rect 2298 2134 2356 2146
rect 2298 1766 2310 2134
rect 2344 1766 2356 2134
rect 1928 1439 1931 1491
rect 1983 1439 1986 1491
rect 1928 1427 1986 1439
rect 2206 1680 2264 1692
rect 2206 1646 2218 1680
rect 2252 1646 2264 1680
rect 1836 839 1839 891
rect 1891 839 1894 891
rect 1836 827 1894 839
rect 2206 891 2264 1646
rect 2298 1371 2356 1766
rect 2298 1319 2301 1371
rect 2353 1319 2356 1371
rect 2298 1307 2356 1319
rect 2484 2134 2542 2146
rect 2484 1766 2496 2134
rect 2530 1766 2542 2134
rect 2484 1371 2542 1766
rect 2668 2134 2726 2146
rect 2668 1766 2680 2134
rect 2714 1766 2726 2134
rect 2484 1319 2487 1371
rect 2539 1319 2542 1371
rect 2484 1307 2542 1319
rect 2576 1680 2634 1692
rect 2576 1646 2588 1680
rect 2622 1646 2634 1680
rect 2576 1131 2634 1646
rect 2576 1079 2579 1131
rect 2631 1079 2634 1131
rect 2576 1067 2634 1079
rect 2668 1011 2726 1766
rect 2668 959 2671 1011
rect 2723 959 2726 1011
rect 2668 947 2726 959
rect 2946 1491 3004 1503
rect 2946 1439 2949 1491
rect 3001 1439 3004 1491
rect 2206 839 2209 891
rect 2261 839 2264 891
rect 2206 827 2264 839
rect 2946 564 3004 1439
rect 2946 530 2958 564
rect 2992 530 3004 564
rect 2946 518 3004 530
rect 3038 1251 3096 1263
rect 3038 1199 3041 1251
rect 3093 1199 3096 1251
rect 1558 216 1570 268
rect 1604 216 1616 268
rect 1558 204 1616 216
rect 2854 444 2912 456
rect 2854 216 2866 444
rect 2900 216 2912 444
rect 2854 96 2912 216
rect 3038 444 3096 1199
rect 3038 216 3050 444
rect 3084 216 3096 444
rect 3038 204 3096 216
rect 3224 1251 3282 1263
rect 3224 1199 3227 1251
rect 3279 1199 3282 1251
rect 3224 444 3282 1199
rect 3316 1131 3374 1143
rect 3316 1079 3319 1131
rect 3371 1079 3374 1131
rect 3316 564 3374 1079
rect 3316 530 3328 564
rect 3362 530 3374 564
rect 3316 518 3374 530
rect 3408 1011 3466 1023
rect 3408 959 3411 1011
rect 3463 959 3466 1011
rect 3224 216 3236 444
rect 3270 216 3282 444
rect 3224 204 3282 216
rect 3408 444 3466 959
rect 3408 216 3420 444
rect 3454 216 3466 444
rect 3408 204 3466 216
rect 0 0 3820 96
<< via1 >>
rect 821 1079 873 1131
rect 424 959 476 1011
rect 264 839 316 891
rect 104 719 156 771
rect 729 719 781 771
rect 1191 1079 1243 1131
rect 1561 1439 1613 1491
rect 1099 719 1151 771
rect 1469 839 1521 891
rect 1931 1439 1983 1491
rect 1839 839 1891 891
rect 2301 1319 2353 1371
rect 2487 1319 2539 1371
rect 2579 1079 2631 1131
rect 2671 959 2723 1011
rect 2949 1439 3001 1491
rect 2209 839 2261 891
rect 3041 1199 3093 1251
rect 3227 1199 3279 1251
rect 3319 1079 3371 1131
rect 3411 959 3463 1011
<< metal2 >>
rect 1549 1491 3013 1494
rect 1549 1439 1561 1491
rect 1613 1439 1931 1491
rect 1983 1439 2949 1491
rect 3001 1439 3013 1491
rect 1549 1436 3013 1439
rect 2289 1371 2551 1374
rect 2289 1319 2301 1371
rect 2353 1319 2487 1371
rect 2539 1319 2551 1371
rect 2289 1316 2551 1319
rect 3029 1251 3291 1254
rect 3029 1199 3041 1251
rect 3093 1199 3227 1251
rect 3279 1199 3291 1251
rect 3029 1196 3291 1199
rect 809 1131 3383 1134
rect 809 1079 821 1131
rect 873 1079 1191 1131
rect 1243 1079 2579 1131
rect 2631 1079 3319 1131
rect 3371 1079 3383 1131
rect 809 1076 3383 1079
rect 412 1011 3475 1014
rect 412 959 424 1011
rect 476 959 2671 1011
rect 2723 959 3411 1011
rect 3463 959 3475 1011
rect 412 956 3475 959
rect 252 891 2273 894
rect 252 839 264 891
rect 316 839 1469 891
rect 1521 839 1839 891
rect 1891 839 2209 891
rect 2261 839 2273 891
rect 252 836 2273 839
rect 92 771 1163 774
rect 92 719 104 771
rect 156 719 729 771
rect 781 719 1099 771
rect 1151 719 1163 771
rect 92 716 1163 719
<< labels >>
rlabel metal1 90 705 170 785 0 A
port 1 nsew
rlabel metal1 250 825 330 905 0 TE_B
port 2 nsew
rlabel metal1 20 20 100 76 0 VGND
port 3 nsew
rlabel locali 83 243 117 277 0 VNB
port 4 nsew
rlabel locali 83 1793 117 1827 0 VPB
port 5 nsew
rlabel metal1 20 2270 100 2326 0 VPWR
port 6 nsew
rlabel metal1 410 945 490 1025 0 Z
port 7 nsew
<< properties >>
string FIXED_BBOX 0 0 7640 4692
<< end >>
