magic
tech sky130A
magscale 1 2
timestamp 1797388640
<< checkpaint >>
rect -1260 -1260 3980 2866
<< nwell >>
rect 0 1010 2720 1606
<< nmos >>
rect 580 200 610 400
rect 1860 200 1890 330
<< pmoshvt >>
rect 950 1210 980 1294
rect 1320 1210 1520 1294
rect 2230 1210 2260 1410
<< ndiff >>
rect 460 384 580 400
rect 460 216 486 384
rect 520 216 580 384
rect 460 200 580 216
rect 610 384 730 400
rect 610 216 670 384
rect 704 216 730 384
rect 610 200 730 216
rect 1740 314 1860 330
rect 1740 216 1766 314
rect 1800 216 1860 314
rect 1740 200 1860 216
rect 1890 314 2010 330
rect 1890 216 1950 314
rect 1984 216 2010 314
rect 1890 200 2010 216
<< pdiff >>
rect 2110 1394 2230 1410
rect 830 1278 950 1294
rect 830 1226 856 1278
rect 890 1226 950 1278
rect 830 1210 950 1226
rect 980 1278 1100 1294
rect 980 1226 1040 1278
rect 1074 1226 1100 1278
rect 980 1210 1100 1226
rect 1200 1278 1320 1294
rect 1200 1226 1226 1278
rect 1260 1226 1320 1278
rect 1200 1210 1320 1226
rect 1520 1278 1640 1294
rect 1520 1226 1580 1278
rect 1614 1226 1640 1278
rect 1520 1210 1640 1226
rect 2110 1226 2136 1394
rect 2170 1226 2230 1394
rect 2110 1210 2230 1226
rect 2260 1394 2380 1410
rect 2260 1226 2320 1394
rect 2354 1226 2380 1394
rect 2260 1210 2380 1226
<< ndiffc >>
rect 486 216 520 384
rect 670 216 704 384
rect 1766 216 1800 314
rect 1950 216 1984 314
<< pdiffc >>
rect 856 1226 890 1278
rect 1040 1226 1074 1278
rect 1226 1226 1260 1278
rect 1580 1226 1614 1278
rect 2136 1226 2170 1394
rect 2320 1226 2354 1394
<< psubdiff >>
rect 40 277 160 320
rect 40 243 83 277
rect 117 243 160 277
rect 40 200 160 243
rect 2560 277 2680 320
rect 2560 243 2603 277
rect 2637 243 2680 277
rect 2560 200 2680 243
<< nsubdiff >>
rect 40 1287 160 1330
rect 40 1253 83 1287
rect 117 1253 160 1287
rect 40 1210 160 1253
rect 2560 1287 2680 1330
rect 2560 1253 2603 1287
rect 2637 1253 2680 1287
rect 2560 1210 2680 1253
<< psubdiffcont >>
rect 83 243 117 277
rect 2603 243 2637 277
<< nsubdiffcont >>
rect 83 1253 117 1287
rect 2603 1253 2637 1287
<< poly >>
rect 2230 1410 2260 1436
rect 950 1294 980 1320
rect 1320 1294 1520 1320
rect 950 1150 980 1210
rect 932 1140 998 1150
rect 932 1106 948 1140
rect 982 1106 998 1140
rect 1320 1140 1520 1210
rect 2230 1150 2260 1210
rect 1320 1130 1403 1140
rect 932 1096 998 1106
rect 1387 1106 1403 1130
rect 1437 1130 1520 1140
rect 2212 1140 2278 1150
rect 1437 1106 1453 1130
rect 1387 1096 1453 1106
rect 2212 1106 2228 1140
rect 2262 1106 2278 1140
rect 2212 1096 2278 1106
rect 562 504 628 514
rect 562 470 578 504
rect 612 470 628 504
rect 562 460 628 470
rect 580 400 610 460
rect 1842 434 1908 444
rect 1842 400 1858 434
rect 1892 400 1908 434
rect 1842 390 1908 400
rect 1860 330 1890 390
rect 580 174 610 200
rect 1860 174 1890 200
<< polycont >>
rect 948 1106 982 1140
rect 1403 1106 1437 1140
rect 2228 1106 2262 1140
rect 578 470 612 504
rect 1858 400 1892 434
<< locali >>
rect 2136 1394 2170 1410
rect 83 1287 117 1303
rect 83 1237 117 1253
rect 856 1278 890 1294
rect 856 1210 890 1226
rect 1040 1278 1074 1294
rect 1040 1210 1074 1226
rect 1226 1278 1260 1294
rect 1226 1210 1260 1226
rect 1580 1278 1614 1294
rect 1580 1210 1614 1226
rect 2136 1210 2170 1226
rect 2320 1394 2354 1410
rect 2603 1287 2637 1303
rect 2603 1237 2637 1253
rect 2320 1210 2354 1226
rect 948 1140 982 1156
rect 948 1090 982 1106
rect 1403 1140 1437 1156
rect 1403 1090 1437 1106
rect 2228 1140 2262 1156
rect 2228 1090 2262 1106
rect 578 504 612 520
rect 578 454 612 470
rect 1858 434 1892 450
rect 486 384 520 400
rect 83 277 117 293
rect 83 227 117 243
rect 486 200 520 216
rect 670 384 704 400
rect 1858 384 1892 400
rect 670 200 704 216
rect 1766 314 1800 330
rect 1766 200 1800 216
rect 1950 314 1984 330
rect 2603 277 2637 293
rect 2603 227 2637 243
rect 1950 200 1984 216
<< viali >>
rect 856 1226 890 1278
rect 1040 1226 1074 1278
rect 1226 1226 1260 1278
rect 1580 1226 1614 1278
rect 2136 1226 2170 1394
rect 2320 1226 2354 1394
rect 948 1106 982 1140
rect 1403 1106 1437 1140
rect 2228 1106 2262 1140
rect 578 470 612 504
rect 1858 400 1892 434
rect 486 216 520 384
rect 670 216 704 384
rect 1766 216 1800 314
rect 1950 216 1984 314
<< metal1 >>
rect 0 1510 2720 1606
rect 844 1278 902 1510
rect 844 1226 856 1278
rect 890 1226 902 1278
rect 844 1214 902 1226
rect 1028 1278 1086 1290
rect 1028 1226 1040 1278
rect 1074 1226 1086 1278
rect 936 1140 994 1152
rect 936 1106 948 1140
rect 982 1106 994 1140
rect 658 951 716 963
rect 658 899 661 951
rect 713 899 716 951
rect 250 831 330 845
rect 250 779 264 831
rect 316 779 330 831
rect 250 765 330 779
rect 90 711 170 725
rect 90 659 104 711
rect 156 659 170 711
rect 90 645 170 659
rect 566 711 624 723
rect 566 659 569 711
rect 621 659 624 711
rect 566 504 624 659
rect 566 470 578 504
rect 612 470 624 504
rect 566 458 624 470
rect 474 384 532 396
rect 474 216 486 384
rect 520 216 532 384
rect 474 96 532 216
rect 658 384 716 899
rect 936 711 994 1106
rect 1028 951 1086 1226
rect 1214 1278 1272 1510
rect 2124 1394 2182 1510
rect 1214 1226 1226 1278
rect 1260 1226 1272 1278
rect 1214 1214 1272 1226
rect 1568 1278 1626 1290
rect 1568 1226 1580 1278
rect 1614 1226 1626 1278
rect 1028 899 1031 951
rect 1083 899 1086 951
rect 1028 887 1086 899
rect 1391 1140 1449 1152
rect 1391 1106 1403 1140
rect 1437 1106 1449 1140
rect 1391 951 1449 1106
rect 1391 899 1394 951
rect 1446 899 1449 951
rect 1391 887 1449 899
rect 936 659 939 711
rect 991 659 994 711
rect 936 647 994 659
rect 1568 711 1626 1226
rect 2124 1226 2136 1394
rect 2170 1226 2182 1394
rect 2124 1214 2182 1226
rect 2308 1394 2366 1406
rect 2308 1226 2320 1394
rect 2354 1226 2366 1394
rect 2216 1140 2274 1152
rect 2216 1106 2228 1140
rect 2262 1106 2274 1140
rect 1568 659 1571 711
rect 1623 659 1626 711
rect 1568 647 1626 659
rect 1846 951 1904 963
rect 1846 899 1849 951
rect 1901 899 1904 951
rect 1846 434 1904 899
rect 2216 951 2274 1106
rect 2216 899 2219 951
rect 2271 899 2274 951
rect 2216 887 2274 899
rect 1846 400 1858 434
rect 1892 400 1904 434
rect 1846 388 1904 400
rect 1938 831 1996 843
rect 1938 779 1941 831
rect 1993 779 1996 831
rect 658 216 670 384
rect 704 216 716 384
rect 658 204 716 216
rect 1754 314 1812 326
rect 1754 216 1766 314
rect 1800 216 1812 314
rect 1754 96 1812 216
rect 1938 314 1996 779
rect 2308 831 2366 1226
rect 2308 779 2311 831
rect 2363 779 2366 831
rect 2308 767 2366 779
rect 1938 216 1950 314
rect 1984 216 1996 314
rect 1938 204 1996 216
rect 0 0 2720 96
<< via1 >>
rect 661 899 713 951
rect 264 779 316 831
rect 104 659 156 711
rect 569 659 621 711
rect 1031 899 1083 951
rect 1394 899 1446 951
rect 939 659 991 711
rect 1571 659 1623 711
rect 1849 899 1901 951
rect 2219 899 2271 951
rect 1941 779 1993 831
rect 2311 779 2363 831
<< metal2 >>
rect 649 951 2283 954
rect 649 899 661 951
rect 713 899 1031 951
rect 1083 899 1394 951
rect 1446 899 1849 951
rect 1901 899 2219 951
rect 2271 899 2283 951
rect 649 896 2283 899
rect 252 831 2375 834
rect 252 779 264 831
rect 316 779 1941 831
rect 1993 779 2311 831
rect 2363 779 2375 831
rect 252 776 2375 779
rect 92 711 1635 714
rect 92 659 104 711
rect 156 659 569 711
rect 621 659 939 711
rect 991 659 1571 711
rect 1623 659 1635 711
rect 92 656 1635 659
<< labels >>
rlabel metal1 90 645 170 725 0 A
port 1 nsew
rlabel metal1 20 20 100 76 0 VGND
port 2 nsew
rlabel locali 83 243 117 277 0 VNB
port 3 nsew
rlabel locali 83 1253 117 1287 0 VPB
port 4 nsew
rlabel metal1 20 1530 100 1586 0 VPWR
port 5 nsew
rlabel metal1 250 765 330 845 0 X
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 5440 3212
<< end >>
