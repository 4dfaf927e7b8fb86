magic
tech sky130A
magscale 1 2
timestamp 1797388640
<< checkpaint >>
rect -1260 -1260 5080 4266
<< nwell >>
rect 0 1810 3820 3006
<< nmos >>
rect 740 200 770 284
rect 1480 200 1510 284
rect 2960 200 2990 720
rect 3330 200 3360 720
<< pmoshvt >>
rect 1110 2010 1140 2138
rect 1850 2010 1880 2138
rect 2220 2010 2250 2810
rect 2590 2010 2620 2810
<< ndiff >>
rect 2840 704 2960 720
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
rect 2840 216 2866 704
rect 2900 216 2960 704
rect 2840 200 2960 216
rect 2990 704 3110 720
rect 2990 216 3050 704
rect 3084 216 3110 704
rect 2990 200 3110 216
rect 3210 704 3330 720
rect 3210 216 3236 704
rect 3270 216 3330 704
rect 3210 200 3330 216
rect 3360 704 3480 720
rect 3360 216 3420 704
rect 3454 216 3480 704
rect 3360 200 3480 216
<< pdiff >>
rect 2100 2794 2220 2810
rect 990 2122 1110 2138
rect 990 2026 1016 2122
rect 1050 2026 1110 2122
rect 990 2010 1110 2026
rect 1140 2122 1260 2138
rect 1140 2026 1200 2122
rect 1234 2026 1260 2122
rect 1140 2010 1260 2026
rect 1730 2122 1850 2138
rect 1730 2026 1756 2122
rect 1790 2026 1850 2122
rect 1730 2010 1850 2026
rect 1880 2122 2000 2138
rect 1880 2026 1940 2122
rect 1974 2026 2000 2122
rect 1880 2010 2000 2026
rect 2100 2026 2126 2794
rect 2160 2026 2220 2794
rect 2100 2010 2220 2026
rect 2250 2794 2370 2810
rect 2250 2026 2310 2794
rect 2344 2026 2370 2794
rect 2250 2010 2370 2026
rect 2470 2794 2590 2810
rect 2470 2026 2496 2794
rect 2530 2026 2590 2794
rect 2470 2010 2590 2026
rect 2620 2794 2740 2810
rect 2620 2026 2680 2794
rect 2714 2026 2740 2794
rect 2620 2010 2740 2026
<< ndiffc >>
rect 646 216 680 268
rect 830 216 864 268
rect 1386 216 1420 268
rect 1570 216 1604 268
rect 2866 216 2900 704
rect 3050 216 3084 704
rect 3236 216 3270 704
rect 3420 216 3454 704
<< pdiffc >>
rect 1016 2026 1050 2122
rect 1200 2026 1234 2122
rect 1756 2026 1790 2122
rect 1940 2026 1974 2122
rect 2126 2026 2160 2794
rect 2310 2026 2344 2794
rect 2496 2026 2530 2794
rect 2680 2026 2714 2794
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
rect 40 2087 160 2130
rect 40 2053 83 2087
rect 117 2053 160 2087
rect 40 2010 160 2053
rect 3660 2087 3780 2130
rect 3660 2053 3703 2087
rect 3737 2053 3780 2087
rect 3660 2010 3780 2053
<< psubdiffcont >>
rect 83 243 117 277
rect 3703 243 3737 277
<< nsubdiffcont >>
rect 83 2053 117 2087
rect 3703 2053 3737 2087
<< poly >>
rect 2220 2810 2250 2836
rect 2590 2810 2620 2836
rect 1110 2138 1140 2164
rect 1850 2138 1880 2164
rect 1110 1950 1140 2010
rect 1850 1950 1880 2010
rect 2220 1950 2250 2010
rect 2590 1950 2620 2010
rect 1092 1940 1158 1950
rect 1092 1906 1108 1940
rect 1142 1906 1158 1940
rect 1092 1896 1158 1906
rect 1832 1940 1898 1950
rect 1832 1906 1848 1940
rect 1882 1906 1898 1940
rect 1832 1896 1898 1906
rect 2202 1940 2268 1950
rect 2202 1906 2218 1940
rect 2252 1906 2268 1940
rect 2202 1896 2268 1906
rect 2572 1940 2638 1950
rect 2572 1906 2588 1940
rect 2622 1906 2638 1940
rect 2572 1896 2638 1906
rect 2942 824 3008 834
rect 2942 790 2958 824
rect 2992 790 3008 824
rect 2942 780 3008 790
rect 3312 824 3378 834
rect 3312 790 3328 824
rect 3362 790 3378 824
rect 3312 780 3378 790
rect 2960 720 2990 780
rect 3330 720 3360 780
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
rect 1108 1906 1142 1940
rect 1848 1906 1882 1940
rect 2218 1906 2252 1940
rect 2588 1906 2622 1940
rect 2958 790 2992 824
rect 3328 790 3362 824
rect 738 354 772 388
rect 1478 354 1512 388
<< locali >>
rect 2126 2794 2160 2810
rect 1016 2122 1050 2138
rect 83 2087 117 2103
rect 83 2037 117 2053
rect 1016 2010 1050 2026
rect 1200 2122 1234 2138
rect 1200 2010 1234 2026
rect 1756 2122 1790 2138
rect 1756 2010 1790 2026
rect 1940 2122 1974 2138
rect 1940 2010 1974 2026
rect 2126 2010 2160 2026
rect 2310 2794 2344 2810
rect 2310 2010 2344 2026
rect 2496 2794 2530 2810
rect 2496 2010 2530 2026
rect 2680 2794 2714 2810
rect 3703 2087 3737 2103
rect 3703 2037 3737 2053
rect 2680 2010 2714 2026
rect 1108 1940 1142 1956
rect 1108 1890 1142 1906
rect 1848 1940 1882 1956
rect 1848 1890 1882 1906
rect 2218 1940 2252 1956
rect 2218 1890 2252 1906
rect 2588 1940 2622 1956
rect 2588 1890 2622 1906
rect 2958 824 2992 840
rect 2958 774 2992 790
rect 3328 824 3362 840
rect 3328 774 3362 790
rect 2866 704 2900 720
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
rect 3050 704 3084 720
rect 3050 200 3084 216
rect 3236 704 3270 720
rect 3236 200 3270 216
rect 3420 704 3454 720
rect 3703 277 3737 293
rect 3703 227 3737 243
rect 3420 200 3454 216
<< viali >>
rect 1016 2026 1050 2122
rect 1200 2026 1234 2122
rect 1756 2026 1790 2122
rect 1940 2026 1974 2122
rect 2126 2026 2160 2794
rect 2310 2026 2344 2794
rect 2496 2026 2530 2794
rect 2680 2026 2714 2794
rect 1108 1906 1142 1940
rect 1848 1906 1882 1940
rect 2218 1906 2252 1940
rect 2588 1906 2622 1940
rect 2958 790 2992 824
rect 3328 790 3362 824
rect 738 354 772 388
rect 1478 354 1512 388
rect 646 216 680 268
rect 830 216 864 268
rect 1386 216 1420 268
rect 1570 216 1604 268
rect 2866 216 2900 704
rect 3050 216 3084 704
rect 3236 216 3270 704
rect 3420 216 3454 704
<< metal1 >>
rect 0 2910 3820 3006
rect 1004 2122 1062 2910
rect 1004 2026 1016 2122
rect 1050 2026 1062 2122
rect 1004 2014 1062 2026
rect 1188 2122 1246 2134
rect 1188 2026 1200 2122
rect 1234 2026 1246 2122
rect 1096 1940 1154 1952
rect 1096 1906 1108 1940
rect 1142 1906 1154 1940
rect 818 1391 876 1403
rect 818 1339 821 1391
rect 873 1339 876 1391
rect 410 1271 490 1285
rect 410 1219 424 1271
rect 476 1219 490 1271
rect 410 1205 490 1219
rect 250 1151 330 1165
rect 250 1099 264 1151
rect 316 1099 330 1151
rect 250 1085 330 1099
rect 90 1031 170 1045
rect 90 979 104 1031
rect 156 979 170 1031
rect 90 965 170 979
rect 726 1031 784 1043
rect 726 979 729 1031
rect 781 979 784 1031
rect 726 388 784 979
rect 726 354 738 388
rect 772 354 784 388
rect 726 342 784 354
rect 634 268 692 280
rect 634 216 646 268
rect 680 216 692 268
rect 634 96 692 216
rect 818 268 876 1339
rect 1096 1031 1154 1906
rect 1188 1391 1246 2026
rect 1744 2122 1802 2910
rect 2114 2794 2172 2910
rect 1744 2026 1756 2122
rect 1790 2026 1802 2122
rect 1744 2014 1802 2026
rect 1928 2122 1986 2134
rect 1928 2026 1940 2122
rect 1974 2026 1986 2122
rect 1836 1940 1894 1952
rect 1836 1906 1848 1940
rect 1882 1906 1894 1940
rect 1188 1339 1191 1391
rect 1243 1339 1246 1391
rect 1188 1327 1246 1339
rect 1558 1751 1616 1763
rect 1558 1699 1561 1751
rect 1613 1699 1616 1751
rect 1096 979 1099 1031
rect 1151 979 1154 1031
rect 1096 967 1154 979
rect 1466 1151 1524 1163
rect 1466 1099 1469 1151
rect 1521 1099 1524 1151
rect 1466 388 1524 1099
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
rect 1558 268 1616 1699
rect 1836 1151 1894 1906
rect 1928 1751 1986 2026
rect 2114 2026 2126 2794
rect 2160 2026 2172 2794
rect 2114 2014 2172 2026
rect 2298 2794 2356 2806
rect 2298 2026 2310 2794
rect 2344 2026 2356 2794
rect 1928 1699 1931 1751
rect 1983 1699 1986 1751
rect 1928 1687 1986 1699
rect 2206 1940 2264 1952
rect 2206 1906 2218 1940
rect 2252 1906 2264 1940
rect 1836 1099 1839 1151
rect 1891 1099 1894 1151
rect 1836 1087 1894 1099
rect 2206 1151 2264 1906
rect 2298 1631 2356 2026
rect 2298 1579 2301 1631
rect 2353 1579 2356 1631
rect 2298 1567 2356 1579
rect 2484 2794 2542 2806
rect 2484 2026 2496 2794
rect 2530 2026 2542 2794
rect 2484 1631 2542 2026
rect 2668 2794 2726 2806
rect 2668 2026 2680 2794
rect 2714 2026 2726 2794
rect 2484 1579 2487 1631
rect 2539 1579 2542 1631
rect 2484 1567 2542 1579
rect 2576 1940 2634 1952
rect 2576 1906 2588 1940
rect 2622 1906 2634 1940
rect 2576 1391 2634 1906
rect 2576 1339 2579 1391
rect 2631 1339 2634 1391
rect 2576 1327 2634 1339
rect 2668 1271 2726 2026
rect 2668 1219 2671 1271
rect 2723 1219 2726 1271
rect 2668 1207 2726 1219
rect 2946 1751 3004 1763
rect 2946 1699 2949 1751
rect 3001 1699 3004 1751
rect 2206 1099 2209 1151
rect 2261 1099 2264 1151
rect 2206 1087 2264 1099
rect 2946 824 3004 1699
rect 2946 790 2958 824
rect 2992 790 3004 824
rect 2946 778 3004 790
rect 3038 1511 3096 1523
rect 3038 1459 3041 1511
rect 3093 1459 3096 1511
rect 1558 216 1570 268
rect 1604 216 1616 268
rect 1558 204 1616 216
rect 2854 704 2912 716
rect 2854 216 2866 704
rect 2900 216 2912 704
rect 2854 96 2912 216
rect 3038 704 3096 1459
rect 3038 216 3050 704
rect 3084 216 3096 704
rect 3038 204 3096 216
rect 3224 1511 3282 1523
rect 3224 1459 3227 1511
rect 3279 1459 3282 1511
rect 3224 704 3282 1459
rect 3316 1391 3374 1403
rect 3316 1339 3319 1391
rect 3371 1339 3374 1391
rect 3316 824 3374 1339
rect 3316 790 3328 824
rect 3362 790 3374 824
rect 3316 778 3374 790
rect 3408 1271 3466 1283
rect 3408 1219 3411 1271
rect 3463 1219 3466 1271
rect 3224 216 3236 704
rect 3270 216 3282 704
rect 3224 204 3282 216
rect 3408 704 3466 1219
rect 3408 216 3420 704
rect 3454 216 3466 704
rect 3408 204 3466 216
rect 0 0 3820 96
<< via1 >>
rect 821 1339 873 1391
rect 424 1219 476 1271
rect 264 1099 316 1151
rect 104 979 156 1031
rect 729 979 781 1031
rect 1191 1339 1243 1391
rect 1561 1699 1613 1751
rect 1099 979 1151 1031
rect 1469 1099 1521 1151
rect 1931 1699 1983 1751
rect 1839 1099 1891 1151
rect 2301 1579 2353 1631
rect 2487 1579 2539 1631
rect 2579 1339 2631 1391
rect 2671 1219 2723 1271
rect 2949 1699 3001 1751
rect 2209 1099 2261 1151
rect 3041 1459 3093 1511
rect 3227 1459 3279 1511
rect 3319 1339 3371 1391
rect 3411 1219 3463 1271
<< metal2 >>
rect 1549 1751 3013 1754
rect 1549 1699 1561 1751
rect 1613 1699 1931 1751
rect 1983 1699 2949 1751
rect 3001 1699 3013 1751
rect 1549 1696 3013 1699
rect 2289 1631 2551 1634
rect 2289 1579 2301 1631
rect 2353 1579 2487 1631
rect 2539 1579 2551 1631
rect 2289 1576 2551 1579
rect 3029 1511 3291 1514
rect 3029 1459 3041 1511
rect 3093 1459 3227 1511
rect 3279 1459 3291 1511
rect 3029 1456 3291 1459
rect 809 1391 3383 1394
rect 809 1339 821 1391
rect 873 1339 1191 1391
rect 1243 1339 2579 1391
rect 2631 1339 3319 1391
rect 3371 1339 3383 1391
rect 809 1336 3383 1339
rect 412 1271 3475 1274
rect 412 1219 424 1271
rect 476 1219 2671 1271
rect 2723 1219 3411 1271
rect 3463 1219 3475 1271
rect 412 1216 3475 1219
rect 252 1151 2273 1154
rect 252 1099 264 1151
rect 316 1099 1469 1151
rect 1521 1099 1839 1151
rect 1891 1099 2209 1151
rect 2261 1099 2273 1151
rect 252 1096 2273 1099
rect 92 1031 1163 1034
rect 92 979 104 1031
rect 156 979 729 1031
rect 781 979 1099 1031
rect 1151 979 1163 1031
rect 92 976 1163 979
<< labels >>
rlabel metal1 90 965 170 1045 0 A
port 1 nsew
rlabel metal1 250 1085 330 1165 0 TE_B
port 2 nsew
rlabel metal1 20 20 100 76 0 VGND
port 3 nsew
rlabel locali 83 243 117 277 0 VNB
port 4 nsew
rlabel locali 83 2053 117 2087 0 VPB
port 5 nsew
rlabel metal1 20 2930 100 2986 0 VPWR
port 6 nsew
rlabel metal1 410 1205 490 1285 0 Z
port 7 nsew
<< properties >>
string FIXED_BBOX 0 0 7640 6012
<< end >>
