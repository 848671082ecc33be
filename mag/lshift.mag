magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797980218
<< checkpaint >>
rect -2000 -2000 5000 4800
<< nwell >>
rect 0 1400 3000 2800
rect 200 290 1010 950
<< hvnmos >>
rect 2532 1070 2622 1270
rect 2698 1070 2788 1270
rect 1212 360 1302 560
rect 1492 360 1582 960
rect 1658 360 1748 960
rect 1824 360 1914 960
rect 1990 360 2080 960
<< hvpmos >>
rect 1274 1530 1574 1630
rect 1998 1530 2298 1630
rect 2532 1530 2622 1830
rect 2698 1530 2788 1830
rect 572 420 652 820
rect 728 420 808 820
<< hvndiff >>
rect 2460 1256 2532 1270
rect 2460 1084 2474 1256
rect 2506 1084 2532 1256
rect 2460 1070 2532 1084
rect 2622 1256 2698 1270
rect 2622 1084 2644 1256
rect 2676 1084 2698 1256
rect 2622 1070 2698 1084
rect 2788 1256 2860 1270
rect 2788 1084 2814 1256
rect 2846 1084 2860 1256
rect 2788 1070 2860 1084
rect 1420 946 1492 960
rect 1140 546 1212 560
rect 1140 374 1154 546
rect 1186 374 1212 546
rect 1140 360 1212 374
rect 1302 546 1374 560
rect 1302 374 1328 546
rect 1360 374 1374 546
rect 1302 360 1374 374
rect 1420 374 1434 946
rect 1466 374 1492 946
rect 1420 360 1492 374
rect 1582 946 1658 960
rect 1582 374 1604 946
rect 1636 374 1658 946
rect 1582 360 1658 374
rect 1748 946 1824 960
rect 1748 374 1770 946
rect 1802 374 1824 946
rect 1748 360 1824 374
rect 1914 946 1990 960
rect 1914 374 1936 946
rect 1968 374 1990 946
rect 1914 360 1990 374
rect 2080 946 2152 960
rect 2080 374 2106 946
rect 2138 374 2152 946
rect 2080 360 2152 374
<< hvpdiff >>
rect 2460 1816 2532 1830
rect 1202 1616 1274 1630
rect 1202 1544 1216 1616
rect 1248 1544 1274 1616
rect 1202 1530 1274 1544
rect 1574 1616 1650 1630
rect 1574 1544 1604 1616
rect 1636 1544 1650 1616
rect 1574 1530 1650 1544
rect 1922 1616 1998 1630
rect 1922 1544 1936 1616
rect 1968 1544 1998 1616
rect 1922 1530 1998 1544
rect 2298 1616 2370 1630
rect 2298 1544 2324 1616
rect 2356 1544 2370 1616
rect 2298 1530 2370 1544
rect 2460 1544 2474 1816
rect 2506 1544 2532 1816
rect 2460 1530 2532 1544
rect 2622 1816 2698 1830
rect 2622 1544 2644 1816
rect 2676 1544 2698 1816
rect 2622 1530 2698 1544
rect 2788 1816 2860 1830
rect 2788 1544 2814 1816
rect 2846 1544 2860 1816
rect 2788 1530 2860 1544
rect 500 806 572 820
rect 500 434 514 806
rect 546 434 572 806
rect 500 420 572 434
rect 652 806 728 820
rect 652 434 674 806
rect 706 434 728 806
rect 652 420 728 434
rect 808 806 880 820
rect 808 434 834 806
rect 866 434 880 806
rect 808 420 880 434
<< hvndiffc >>
rect 2474 1084 2506 1256
rect 2644 1084 2676 1256
rect 2814 1084 2846 1256
rect 1154 374 1186 546
rect 1328 374 1360 546
rect 1434 374 1466 946
rect 1604 374 1636 946
rect 1770 374 1802 946
rect 1936 374 1968 946
rect 2106 374 2138 946
<< hvpdiffc >>
rect 1216 1544 1248 1616
rect 1604 1544 1636 1616
rect 1936 1544 1968 1616
rect 2324 1544 2356 1616
rect 2474 1544 2506 1816
rect 2644 1544 2676 1816
rect 2814 1544 2846 1816
rect 514 434 546 806
rect 674 434 706 806
rect 834 434 866 806
<< hvpsubdiff >>
rect 60 126 2940 140
rect 60 74 74 126
rect 2926 74 2940 126
rect 60 60 2940 74
<< hvnsubdiff >>
rect 130 2656 2870 2670
rect 130 2610 144 2656
rect 2856 2610 2870 2656
rect 130 2570 2870 2610
rect 330 806 400 820
rect 330 434 344 806
rect 386 434 400 806
rect 330 420 400 434
<< hvpsubdiffcont >>
rect 74 74 2926 126
<< hvnsubdiffcont >>
rect 144 2610 2856 2656
rect 344 434 386 806
<< poly >>
rect 2532 1830 2622 1866
rect 2698 1830 2788 1866
rect 1274 1630 1574 1666
rect 1998 1630 2298 1666
rect 1274 1472 1574 1530
rect 1274 1440 1464 1472
rect 1496 1440 1574 1472
rect 1274 1420 1574 1440
rect 1998 1356 2298 1530
rect 1998 1324 2076 1356
rect 2108 1324 2298 1356
rect 1998 1310 2298 1324
rect 2532 1472 2622 1530
rect 2532 1440 2562 1472
rect 2594 1440 2622 1472
rect 2532 1270 2622 1440
rect 2698 1352 2788 1530
rect 2698 1320 2726 1352
rect 2758 1320 2788 1352
rect 2698 1270 2788 1320
rect 2532 1034 2622 1070
rect 2698 1034 2788 1070
rect 1492 960 1582 996
rect 1658 960 1748 996
rect 1824 960 1914 996
rect 1990 960 2080 996
rect 572 820 652 856
rect 728 820 808 856
rect 1212 560 1302 596
rect 572 300 652 420
rect 728 300 808 420
rect 572 286 808 300
rect 572 254 674 286
rect 706 254 808 286
rect 572 240 808 254
rect 1212 286 1302 360
rect 1212 254 1226 286
rect 1258 254 1302 286
rect 1212 240 1302 254
rect 1492 300 1582 360
rect 1658 300 1748 360
rect 1492 286 1748 300
rect 1492 254 1604 286
rect 1636 254 1748 286
rect 1492 240 1748 254
rect 1824 300 1914 360
rect 1990 300 2080 360
rect 1824 286 2080 300
rect 1824 254 1936 286
rect 1968 254 2080 286
rect 1824 240 2080 254
<< polycont >>
rect 1464 1440 1496 1472
rect 2076 1324 2108 1356
rect 2562 1440 2594 1472
rect 2726 1320 2758 1352
rect 674 254 706 286
rect 1226 254 1258 286
rect 1604 254 1636 286
rect 1936 254 1968 286
<< metal1 >>
rect 0 2656 3000 2800
rect 0 2610 144 2656
rect 2856 2610 3000 2656
rect 0 2600 3000 2610
rect 1206 1616 1258 2600
rect 1206 1544 1216 1616
rect 1248 1544 1258 1616
rect 1206 1534 1258 1544
rect 1594 1616 1646 1630
rect 1594 1544 1604 1616
rect 1636 1544 1646 1616
rect 1394 1472 1558 1490
rect 1394 1470 1464 1472
rect 1394 1430 1404 1470
rect 1444 1440 1464 1470
rect 1496 1440 1558 1472
rect 1444 1430 1558 1440
rect 1394 1420 1558 1430
rect 1594 1362 1646 1544
rect 1594 1322 1600 1362
rect 1640 1322 1646 1362
rect 1424 946 1476 960
rect 334 806 396 816
rect 334 434 344 806
rect 386 434 396 806
rect 334 424 396 434
rect 504 806 556 816
rect 504 630 514 806
rect 546 630 556 806
rect 504 590 510 630
rect 550 590 556 630
rect 504 434 514 590
rect 546 434 556 590
rect 504 424 556 434
rect 664 806 716 816
rect 664 462 674 806
rect 706 462 716 806
rect 664 422 670 462
rect 710 422 716 462
rect 824 806 876 816
rect 824 630 834 806
rect 866 630 876 806
rect 824 590 830 630
rect 870 590 876 630
rect 824 434 834 590
rect 866 434 876 590
rect 824 424 876 434
rect 1144 546 1196 556
rect 1144 462 1154 546
rect 1186 462 1196 546
rect 664 410 716 422
rect 1144 422 1150 462
rect 1190 422 1196 462
rect 1144 374 1154 422
rect 1186 374 1196 422
rect 1144 364 1196 374
rect 1318 546 1370 560
rect 1318 374 1328 546
rect 1360 374 1370 546
rect 650 290 730 296
rect 650 250 670 290
rect 710 250 730 290
rect 650 244 730 250
rect 1204 290 1280 296
rect 1204 250 1222 290
rect 1262 250 1280 290
rect 1204 244 1280 250
rect 1318 200 1370 374
rect 1424 374 1434 946
rect 1466 374 1476 946
rect 1424 200 1476 374
rect 1594 946 1646 1322
rect 1926 1616 1978 1630
rect 1926 1544 1936 1616
rect 1968 1544 1978 1616
rect 1926 1470 1978 1544
rect 2314 1616 2366 2600
rect 2314 1544 2324 1616
rect 2356 1544 2366 1616
rect 2314 1534 2366 1544
rect 2464 2020 2516 2060
rect 2464 1980 2470 2020
rect 2510 1980 2516 2020
rect 2464 1816 2516 1980
rect 2464 1544 2474 1816
rect 2506 1544 2516 1816
rect 1926 1430 1932 1470
rect 1972 1430 1978 1470
rect 1594 374 1604 946
rect 1636 374 1646 946
rect 1594 364 1646 374
rect 1760 946 1812 960
rect 1760 374 1770 946
rect 1802 374 1812 946
rect 1580 290 1660 296
rect 1580 250 1600 290
rect 1640 250 1660 290
rect 1580 244 1660 250
rect 1760 200 1812 374
rect 1926 946 1978 1430
rect 2014 1362 2188 1384
rect 2014 1356 2142 1362
rect 2014 1324 2076 1356
rect 2108 1324 2142 1356
rect 2014 1322 2142 1324
rect 2182 1322 2188 1362
rect 2014 1300 2188 1322
rect 2464 1256 2516 1544
rect 2634 1816 2686 2600
rect 2634 1544 2644 1816
rect 2676 1544 2686 1816
rect 2634 1534 2686 1544
rect 2804 2020 2856 2060
rect 2804 1980 2810 2020
rect 2850 1980 2856 2020
rect 2804 1816 2856 1980
rect 2804 1544 2814 1816
rect 2846 1544 2856 1816
rect 2552 1472 2630 1492
rect 2552 1440 2562 1472
rect 2594 1440 2630 1472
rect 2552 1362 2630 1440
rect 2552 1322 2570 1362
rect 2610 1322 2630 1362
rect 2552 1308 2630 1322
rect 2686 1470 2768 1492
rect 2686 1430 2708 1470
rect 2748 1430 2768 1470
rect 2686 1352 2768 1430
rect 2686 1320 2726 1352
rect 2758 1320 2768 1352
rect 2686 1308 2768 1320
rect 2464 1084 2474 1256
rect 2506 1084 2516 1256
rect 2464 1074 2516 1084
rect 2634 1256 2686 1270
rect 2634 1084 2644 1256
rect 2676 1084 2686 1256
rect 1926 374 1936 946
rect 1968 374 1978 946
rect 1926 364 1978 374
rect 2096 946 2148 960
rect 2096 374 2106 946
rect 2138 374 2148 946
rect 1912 290 1992 296
rect 1912 250 1932 290
rect 1972 250 1992 290
rect 1912 244 1992 250
rect 2096 200 2148 374
rect 2634 200 2686 1084
rect 2804 1256 2856 1544
rect 2804 1084 2814 1256
rect 2846 1084 2856 1256
rect 2804 1074 2856 1084
rect 0 126 3000 200
rect 0 74 74 126
rect 2926 74 3000 126
rect 0 0 3000 74
<< via1 >>
rect 1404 1430 1444 1470
rect 1600 1322 1640 1362
rect 345 590 385 630
rect 510 590 514 630
rect 514 590 546 630
rect 546 590 550 630
rect 670 434 674 462
rect 674 434 706 462
rect 706 434 710 462
rect 670 422 710 434
rect 830 590 834 630
rect 834 590 866 630
rect 866 590 870 630
rect 1150 422 1154 462
rect 1154 422 1186 462
rect 1186 422 1190 462
rect 670 286 710 290
rect 670 254 674 286
rect 674 254 706 286
rect 706 254 710 286
rect 670 250 710 254
rect 1222 286 1262 290
rect 1222 254 1226 286
rect 1226 254 1258 286
rect 1258 254 1262 286
rect 1222 250 1262 254
rect 2470 1980 2510 2020
rect 1932 1430 1972 1470
rect 1600 286 1640 290
rect 1600 254 1604 286
rect 1604 254 1636 286
rect 1636 254 1640 286
rect 1600 250 1640 254
rect 2142 1322 2182 1362
rect 2810 1980 2850 2020
rect 2570 1322 2610 1362
rect 2708 1430 2748 1470
rect 1932 286 1972 290
rect 1932 254 1936 286
rect 1936 254 1968 286
rect 1968 254 1972 286
rect 1932 250 1972 254
<< metal2 >>
rect 2430 2020 2550 2060
rect 2430 1980 2470 2020
rect 2510 1980 2550 2020
rect 2430 1940 2550 1980
rect 2770 2020 2890 2060
rect 2770 1980 2810 2020
rect 2850 1980 2890 2020
rect 2770 1940 2890 1980
rect 1394 1470 2758 1480
rect 1394 1430 1404 1470
rect 1444 1430 1932 1470
rect 1972 1430 2708 1470
rect 2748 1430 2758 1470
rect 1394 1420 2758 1430
rect 1590 1362 2630 1372
rect 1590 1322 1600 1362
rect 1640 1322 2142 1362
rect 2182 1322 2570 1362
rect 2610 1322 2630 1362
rect 1590 1312 2630 1322
rect 0 630 3000 670
rect 0 590 345 630
rect 385 590 510 630
rect 550 590 830 630
rect 870 590 3000 630
rect 0 550 3000 590
rect 660 462 1992 472
rect 660 422 670 462
rect 710 422 1150 462
rect 1190 422 1992 462
rect 660 412 1992 422
rect 50 300 170 330
rect 50 290 1660 300
rect 50 250 670 290
rect 710 250 1222 290
rect 1262 250 1600 290
rect 1640 250 1660 290
rect 50 240 1660 250
rect 1922 290 1982 412
rect 1922 250 1932 290
rect 1972 250 1982 290
rect 1922 240 1982 250
rect 50 210 170 240
<< labels >>
rlabel metal2 50 210 170 330 0 IN
port 1 nsew signal bidirectional
rlabel metal2 2430 1940 2550 2060 0 OUT
port 2 nsew signal bidirectional
rlabel metal2 2770 1940 2890 2060 0 OUTB
port 3 nsew signal bidirectional
rlabel metal2 0 550 3000 670 0 VDDL
port 4 nsew power bidirectional
rlabel metal1 0 2600 3000 2800 0 VIN
port 5 nsew power bidirectional
rlabel metal1 0 0 3000 200 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 3000 2800
<< end >>
