magic
tech sky130A
magscale 1 2
timestamp 1797388640
<< checkpaint >>
rect -1260 -1260 5240 3276
<< nwell >>
rect 0 1420 3980 2016
<< nmos >>
rect 580 200 610 330
rect 950 200 980 330
rect 1320 200 1350 284
rect 2800 200 2830 330
<< pmoshvt >>
rect 1690 1620 1720 1820
rect 2060 1620 2090 1820
rect 2430 1620 2460 1704
rect 3170 1620 3200 1820
<< ndiff >>
rect 460 314 580 330
rect 460 216 486 314
rect 520 216 580 314
rect 460 200 580 216
rect 610 314 730 330
rect 610 216 670 314
rect 704 216 730 314
rect 610 200 730 216
rect 830 314 950 330
rect 830 216 856 314
rect 890 216 950 314
rect 830 200 950 216
rect 980 314 1100 330
rect 980 216 1040 314
rect 1074 216 1100 314
rect 2680 314 2800 330
rect 980 200 1100 216
rect 1200 268 1320 284
rect 1200 216 1226 268
rect 1260 216 1320 268
rect 1200 200 1320 216
rect 1350 268 1470 284
rect 1350 216 1410 268
rect 1444 216 1470 268
rect 1350 200 1470 216
rect 2680 216 2706 314
rect 2740 216 2800 314
rect 2680 200 2800 216
rect 2830 314 2950 330
rect 2830 216 2890 314
rect 2924 216 2950 314
rect 2830 200 2950 216
<< pdiff >>
rect 1570 1804 1690 1820
rect 1570 1636 1596 1804
rect 1630 1636 1690 1804
rect 1570 1620 1690 1636
rect 1720 1804 1840 1820
rect 1720 1636 1780 1804
rect 1814 1636 1840 1804
rect 1720 1620 1840 1636
rect 1940 1804 2060 1820
rect 1940 1636 1966 1804
rect 2000 1636 2060 1804
rect 1940 1620 2060 1636
rect 2090 1804 2210 1820
rect 2090 1636 2150 1804
rect 2184 1636 2210 1804
rect 3050 1804 3170 1820
rect 2090 1620 2210 1636
rect 2310 1688 2430 1704
rect 2310 1636 2336 1688
rect 2370 1636 2430 1688
rect 2310 1620 2430 1636
rect 2460 1688 2580 1704
rect 2460 1636 2520 1688
rect 2554 1636 2580 1688
rect 2460 1620 2580 1636
rect 3050 1636 3076 1804
rect 3110 1636 3170 1804
rect 3050 1620 3170 1636
rect 3200 1804 3320 1820
rect 3200 1636 3260 1804
rect 3294 1636 3320 1804
rect 3200 1620 3320 1636
<< ndiffc >>
rect 486 216 520 314
rect 670 216 704 314
rect 856 216 890 314
rect 1040 216 1074 314
rect 1226 216 1260 268
rect 1410 216 1444 268
rect 2706 216 2740 314
rect 2890 216 2924 314
<< pdiffc >>
rect 1596 1636 1630 1804
rect 1780 1636 1814 1804
rect 1966 1636 2000 1804
rect 2150 1636 2184 1804
rect 2336 1636 2370 1688
rect 2520 1636 2554 1688
rect 3076 1636 3110 1804
rect 3260 1636 3294 1804
<< psubdiff >>
rect 40 277 160 320
rect 40 243 83 277
rect 117 243 160 277
rect 40 200 160 243
rect 3820 277 3940 320
rect 3820 243 3863 277
rect 3897 243 3940 277
rect 3820 200 3940 243
<< nsubdiff >>
rect 40 1697 160 1740
rect 40 1663 83 1697
rect 117 1663 160 1697
rect 40 1620 160 1663
rect 3820 1697 3940 1740
rect 3820 1663 3863 1697
rect 3897 1663 3940 1697
rect 3820 1620 3940 1663
<< psubdiffcont >>
rect 83 243 117 277
rect 3863 243 3897 277
<< nsubdiffcont >>
rect 83 1663 117 1697
rect 3863 1663 3897 1697
<< poly >>
rect 1690 1820 1720 1846
rect 2060 1820 2090 1846
rect 3170 1820 3200 1846
rect 2430 1704 2460 1730
rect 1690 1560 1720 1620
rect 2060 1560 2090 1620
rect 2430 1560 2460 1620
rect 3170 1560 3200 1620
rect 1672 1550 1738 1560
rect 1672 1516 1688 1550
rect 1722 1516 1738 1550
rect 1672 1506 1738 1516
rect 2042 1550 2108 1560
rect 2042 1516 2058 1550
rect 2092 1516 2108 1550
rect 2042 1506 2108 1516
rect 2412 1550 2478 1560
rect 2412 1516 2428 1550
rect 2462 1516 2478 1550
rect 2412 1506 2478 1516
rect 3152 1550 3218 1560
rect 3152 1516 3168 1550
rect 3202 1516 3218 1550
rect 3152 1506 3218 1516
rect 562 434 628 444
rect 562 400 578 434
rect 612 400 628 434
rect 562 390 628 400
rect 932 434 998 444
rect 932 400 948 434
rect 982 400 998 434
rect 932 390 998 400
rect 2782 434 2848 444
rect 2782 400 2798 434
rect 2832 400 2848 434
rect 580 330 610 390
rect 950 330 980 390
rect 1302 388 1368 398
rect 2782 390 2848 400
rect 1302 354 1318 388
rect 1352 354 1368 388
rect 1302 344 1368 354
rect 1320 284 1350 344
rect 2800 330 2830 390
rect 580 174 610 200
rect 950 174 980 200
rect 1320 174 1350 200
rect 2800 174 2830 200
<< polycont >>
rect 1688 1516 1722 1550
rect 2058 1516 2092 1550
rect 2428 1516 2462 1550
rect 3168 1516 3202 1550
rect 578 400 612 434
rect 948 400 982 434
rect 2798 400 2832 434
rect 1318 354 1352 388
<< locali >>
rect 1596 1804 1630 1820
rect 83 1697 117 1713
rect 83 1647 117 1663
rect 1596 1620 1630 1636
rect 1780 1804 1814 1820
rect 1780 1620 1814 1636
rect 1966 1804 2000 1820
rect 1966 1620 2000 1636
rect 2150 1804 2184 1820
rect 3076 1804 3110 1820
rect 2150 1620 2184 1636
rect 2336 1688 2370 1704
rect 2336 1620 2370 1636
rect 2520 1688 2554 1704
rect 2520 1620 2554 1636
rect 3076 1620 3110 1636
rect 3260 1804 3294 1820
rect 3863 1697 3897 1713
rect 3863 1647 3897 1663
rect 3260 1620 3294 1636
rect 1688 1550 1722 1566
rect 1688 1500 1722 1516
rect 2058 1550 2092 1566
rect 2058 1500 2092 1516
rect 2428 1550 2462 1566
rect 2428 1500 2462 1516
rect 3168 1550 3202 1566
rect 3168 1500 3202 1516
rect 578 434 612 450
rect 578 384 612 400
rect 948 434 982 450
rect 2798 434 2832 450
rect 948 384 982 400
rect 1318 388 1352 404
rect 2798 384 2832 400
rect 1318 338 1352 354
rect 486 314 520 330
rect 83 277 117 293
rect 83 227 117 243
rect 486 200 520 216
rect 670 314 704 330
rect 670 200 704 216
rect 856 314 890 330
rect 856 200 890 216
rect 1040 314 1074 330
rect 2706 314 2740 330
rect 1040 200 1074 216
rect 1226 268 1260 284
rect 1226 200 1260 216
rect 1410 268 1444 284
rect 1410 200 1444 216
rect 2706 200 2740 216
rect 2890 314 2924 330
rect 3863 277 3897 293
rect 3863 227 3897 243
rect 2890 200 2924 216
<< viali >>
rect 1596 1636 1630 1804
rect 1780 1636 1814 1804
rect 1966 1636 2000 1804
rect 2150 1636 2184 1804
rect 2336 1636 2370 1688
rect 2520 1636 2554 1688
rect 3076 1636 3110 1804
rect 3260 1636 3294 1804
rect 1688 1516 1722 1550
rect 2058 1516 2092 1550
rect 2428 1516 2462 1550
rect 3168 1516 3202 1550
rect 578 400 612 434
rect 948 400 982 434
rect 1318 354 1352 388
rect 2798 400 2832 434
rect 486 216 520 314
rect 670 216 704 314
rect 856 216 890 314
rect 1040 216 1074 314
rect 1226 216 1260 268
rect 1410 216 1444 268
rect 2706 216 2740 314
rect 2890 216 2924 314
<< metal1 >>
rect 0 1920 3980 2016
rect 1584 1804 1642 1920
rect 1584 1636 1596 1804
rect 1630 1636 1642 1804
rect 1584 1624 1642 1636
rect 1768 1804 1826 1816
rect 1768 1636 1780 1804
rect 1814 1636 1826 1804
rect 1676 1550 1734 1562
rect 1676 1516 1688 1550
rect 1722 1516 1734 1550
rect 1398 1361 1456 1373
rect 1398 1309 1401 1361
rect 1453 1309 1456 1361
rect 658 1121 716 1133
rect 658 1069 661 1121
rect 713 1069 716 1121
rect 250 1001 330 1015
rect 250 949 264 1001
rect 316 949 330 1001
rect 250 935 330 949
rect 90 761 170 775
rect 90 709 104 761
rect 156 709 170 761
rect 90 695 170 709
rect 566 761 624 773
rect 566 709 569 761
rect 621 709 624 761
rect 566 434 624 709
rect 566 400 578 434
rect 612 400 624 434
rect 566 388 624 400
rect 474 314 532 326
rect 474 216 486 314
rect 520 216 532 314
rect 474 96 532 216
rect 658 314 716 1069
rect 658 216 670 314
rect 704 216 716 314
rect 658 204 716 216
rect 844 1121 902 1133
rect 844 1069 847 1121
rect 899 1069 902 1121
rect 844 314 902 1069
rect 1214 1121 1272 1133
rect 1214 1069 1217 1121
rect 1269 1069 1272 1121
rect 1028 881 1086 893
rect 1028 829 1031 881
rect 1083 829 1086 881
rect 936 761 994 773
rect 936 709 939 761
rect 991 709 994 761
rect 936 434 994 709
rect 936 400 948 434
rect 982 400 994 434
rect 936 388 994 400
rect 844 216 856 314
rect 890 216 902 314
rect 844 204 902 216
rect 1028 314 1086 829
rect 1028 216 1040 314
rect 1074 216 1086 314
rect 1028 204 1086 216
rect 1214 268 1272 1069
rect 1306 881 1364 893
rect 1306 829 1309 881
rect 1361 829 1364 881
rect 1306 388 1364 829
rect 1306 354 1318 388
rect 1352 354 1364 388
rect 1306 342 1364 354
rect 1214 216 1226 268
rect 1260 216 1272 268
rect 1214 204 1272 216
rect 1398 268 1456 1309
rect 1676 761 1734 1516
rect 1768 1241 1826 1636
rect 1768 1189 1771 1241
rect 1823 1189 1826 1241
rect 1768 1177 1826 1189
rect 1954 1804 2012 1816
rect 1954 1636 1966 1804
rect 2000 1636 2012 1804
rect 1954 1241 2012 1636
rect 2138 1804 2196 1816
rect 2138 1636 2150 1804
rect 2184 1636 2196 1804
rect 3064 1804 3122 1920
rect 1954 1189 1957 1241
rect 2009 1189 2012 1241
rect 1954 1177 2012 1189
rect 2046 1550 2104 1562
rect 2046 1516 2058 1550
rect 2092 1516 2104 1550
rect 1676 709 1679 761
rect 1731 709 1734 761
rect 1676 697 1734 709
rect 2046 761 2104 1516
rect 2138 881 2196 1636
rect 2324 1688 2382 1700
rect 2324 1636 2336 1688
rect 2370 1636 2382 1688
rect 2324 1241 2382 1636
rect 2508 1688 2566 1700
rect 2508 1636 2520 1688
rect 2554 1636 2566 1688
rect 2324 1189 2327 1241
rect 2379 1189 2382 1241
rect 2324 1177 2382 1189
rect 2416 1550 2474 1562
rect 2416 1516 2428 1550
rect 2462 1516 2474 1550
rect 2138 829 2141 881
rect 2193 829 2196 881
rect 2138 817 2196 829
rect 2416 881 2474 1516
rect 2416 829 2419 881
rect 2471 829 2474 881
rect 2416 817 2474 829
rect 2046 709 2049 761
rect 2101 709 2104 761
rect 2046 697 2104 709
rect 2508 641 2566 1636
rect 3064 1636 3076 1804
rect 3110 1636 3122 1804
rect 3064 1624 3122 1636
rect 3248 1804 3306 1816
rect 3248 1636 3260 1804
rect 3294 1636 3306 1804
rect 3156 1550 3214 1562
rect 3156 1516 3168 1550
rect 3202 1516 3214 1550
rect 2878 1001 2936 1013
rect 2878 949 2881 1001
rect 2933 949 2936 1001
rect 2508 589 2511 641
rect 2563 589 2566 641
rect 2508 577 2566 589
rect 2786 881 2844 893
rect 2786 829 2789 881
rect 2841 829 2844 881
rect 2786 434 2844 829
rect 2786 400 2798 434
rect 2832 400 2844 434
rect 2786 388 2844 400
rect 1398 216 1410 268
rect 1444 216 1456 268
rect 1398 204 1456 216
rect 2694 314 2752 326
rect 2694 216 2706 314
rect 2740 216 2752 314
rect 2694 96 2752 216
rect 2878 314 2936 949
rect 3156 881 3214 1516
rect 3248 1001 3306 1636
rect 3591 1361 3649 1920
rect 3591 1309 3594 1361
rect 3646 1309 3649 1361
rect 3591 1297 3649 1309
rect 3248 949 3251 1001
rect 3303 949 3306 1001
rect 3248 937 3306 949
rect 3156 829 3159 881
rect 3211 829 3214 881
rect 3156 817 3214 829
rect 2878 216 2890 314
rect 2924 216 2936 314
rect 2878 204 2936 216
rect 3431 641 3489 653
rect 3431 589 3434 641
rect 3486 589 3489 641
rect 3431 96 3489 589
rect 0 0 3980 96
<< via1 >>
rect 1401 1309 1453 1361
rect 661 1069 713 1121
rect 264 949 316 1001
rect 104 709 156 761
rect 569 709 621 761
rect 847 1069 899 1121
rect 1217 1069 1269 1121
rect 1031 829 1083 881
rect 939 709 991 761
rect 1309 829 1361 881
rect 1771 1189 1823 1241
rect 1957 1189 2009 1241
rect 1679 709 1731 761
rect 2327 1189 2379 1241
rect 2141 829 2193 881
rect 2419 829 2471 881
rect 2049 709 2101 761
rect 2881 949 2933 1001
rect 2511 589 2563 641
rect 2789 829 2841 881
rect 3594 1309 3646 1361
rect 3251 949 3303 1001
rect 3159 829 3211 881
rect 3434 589 3486 641
<< metal2 >>
rect 1389 1361 3658 1364
rect 1389 1309 1401 1361
rect 1453 1309 3594 1361
rect 3646 1309 3658 1361
rect 1389 1306 3658 1309
rect 1759 1241 2391 1244
rect 1759 1189 1771 1241
rect 1823 1189 1957 1241
rect 2009 1189 2327 1241
rect 2379 1189 2391 1241
rect 1759 1186 2391 1189
rect 649 1121 1281 1124
rect 649 1069 661 1121
rect 713 1069 847 1121
rect 899 1069 1217 1121
rect 1269 1069 1281 1121
rect 649 1066 1281 1069
rect 252 1001 3315 1004
rect 252 949 264 1001
rect 316 949 2881 1001
rect 2933 949 3251 1001
rect 3303 949 3315 1001
rect 252 946 3315 949
rect 1019 881 3223 884
rect 1019 829 1031 881
rect 1083 829 1309 881
rect 1361 829 2141 881
rect 2193 829 2419 881
rect 2471 829 2789 881
rect 2841 829 3159 881
rect 3211 829 3223 881
rect 1019 826 3223 829
rect 92 761 2113 764
rect 92 709 104 761
rect 156 709 569 761
rect 621 709 939 761
rect 991 709 1679 761
rect 1731 709 2049 761
rect 2101 709 2113 761
rect 92 706 2113 709
rect 2499 641 3498 644
rect 2499 589 2511 641
rect 2563 589 3434 641
rect 3486 589 3498 641
rect 2499 586 3498 589
<< labels >>
rlabel metal1 90 695 170 775 0 A
port 1 nsew
rlabel metal1 20 20 100 76 0 VGND
port 2 nsew
rlabel locali 83 243 117 277 0 VNB
port 3 nsew
rlabel locali 83 1663 117 1697 0 VPB
port 4 nsew
rlabel metal1 20 1940 100 1996 0 VPWR
port 5 nsew
rlabel metal1 250 935 330 1015 0 Y
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 7960 4032
<< end >>
