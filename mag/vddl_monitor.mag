magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798035051
<< nwell >>
rect 0 1400 2700 2800
<< hvnmos >>
rect 1472 680 1562 880
rect 2372 680 2462 780
rect 192 280 992 340
<< hvpmos >>
rect 212 2380 2212 2440
rect 212 2100 2212 2160
rect 1472 1600 2072 1660
rect 2372 1600 2462 1800
<< hvndiff >>
rect 1400 866 1472 880
rect 1400 694 1414 866
rect 1446 694 1472 866
rect 1400 680 1472 694
rect 1562 866 1634 880
rect 1562 694 1588 866
rect 1620 694 1634 866
rect 1562 680 1634 694
rect 2300 766 2372 780
rect 2300 694 2314 766
rect 2346 694 2372 766
rect 2300 680 2372 694
rect 2462 766 2534 780
rect 2462 694 2488 766
rect 2520 694 2534 766
rect 2462 680 2534 694
rect 120 326 192 340
rect 120 294 134 326
rect 166 294 192 326
rect 120 280 192 294
rect 992 326 1064 340
rect 992 294 1018 326
rect 1050 294 1064 326
rect 992 280 1064 294
<< hvpdiff >>
rect 140 2426 212 2440
rect 140 2394 154 2426
rect 186 2394 212 2426
rect 140 2380 212 2394
rect 2212 2426 2284 2440
rect 2212 2394 2238 2426
rect 2270 2394 2284 2426
rect 2212 2380 2284 2394
rect 140 2146 212 2160
rect 140 2114 154 2146
rect 186 2114 212 2146
rect 140 2100 212 2114
rect 2212 2146 2284 2160
rect 2212 2114 2238 2146
rect 2270 2114 2284 2146
rect 2212 2100 2284 2114
rect 2300 1786 2372 1800
rect 1400 1646 1472 1660
rect 1400 1614 1414 1646
rect 1446 1614 1472 1646
rect 1400 1600 1472 1614
rect 2072 1646 2144 1660
rect 2072 1614 2098 1646
rect 2130 1614 2144 1646
rect 2072 1600 2144 1614
rect 2300 1614 2314 1786
rect 2346 1614 2372 1786
rect 2300 1600 2372 1614
rect 2462 1786 2534 1800
rect 2462 1614 2488 1786
rect 2520 1614 2534 1786
rect 2462 1600 2534 1614
<< hvndiffc >>
rect 1414 694 1446 866
rect 1588 694 1620 866
rect 2314 694 2346 766
rect 2488 694 2520 766
rect 134 294 166 326
rect 1018 294 1050 326
<< hvpdiffc >>
rect 154 2394 186 2426
rect 2238 2394 2270 2426
rect 154 2114 186 2146
rect 2238 2114 2270 2146
rect 1414 1614 1446 1646
rect 2098 1614 2130 1646
rect 2314 1614 2346 1786
rect 2488 1614 2520 1786
<< hvpsubdiff >>
rect 60 116 2640 130
rect 60 84 74 116
rect 2626 84 2640 116
rect 60 70 2640 84
<< hvnsubdiff >>
rect 124 2656 2576 2670
rect 124 2624 138 2656
rect 2562 2624 2576 2656
rect 124 2610 2576 2624
<< hvpsubdiffcont >>
rect 74 84 2626 116
<< hvnsubdiffcont >>
rect 138 2624 2562 2656
<< poly >>
rect 212 2440 2212 2476
rect 212 2344 2212 2380
rect 2070 2286 2130 2344
rect 2070 2254 2084 2286
rect 2116 2254 2130 2286
rect 2070 2240 2130 2254
rect 212 2160 2212 2196
rect 212 2064 2212 2100
rect 570 1996 630 2064
rect 570 1964 584 1996
rect 616 1964 630 1996
rect 570 1950 630 1964
rect 2372 1800 2462 1836
rect 1472 1660 2072 1696
rect 1472 1564 2072 1600
rect 1472 1336 1562 1564
rect 1472 1304 1501 1336
rect 1533 1304 1562 1336
rect 1472 880 1562 1304
rect 2372 1216 2462 1600
rect 2372 1184 2401 1216
rect 2433 1184 2462 1216
rect 2372 780 2462 1184
rect 1472 644 1562 680
rect 2372 644 2462 680
rect 570 476 630 490
rect 570 444 584 476
rect 616 444 630 476
rect 570 376 630 444
rect 192 340 992 376
rect 192 244 992 280
<< polycont >>
rect 2084 2254 2116 2286
rect 584 1964 616 1996
rect 1501 1304 1533 1336
rect 2401 1184 2433 1216
rect 584 444 616 476
<< metal1 >>
rect 0 2656 2700 2800
rect 0 2624 138 2656
rect 2562 2624 2700 2656
rect 0 2600 2700 2624
rect 154 2426 186 2600
rect 154 2384 186 2394
rect 134 2146 186 2156
rect 134 2114 154 2146
rect 134 2104 186 2114
rect 134 1336 166 2104
rect 570 2000 630 2010
rect 570 1960 580 2000
rect 620 1960 630 2000
rect 570 1950 630 1960
rect 1414 1646 1446 2600
rect 2238 2426 2270 2436
rect 2238 2286 2270 2394
rect 2074 2254 2084 2286
rect 2116 2254 2270 2286
rect 2238 2146 2270 2254
rect 2238 2104 2270 2114
rect 2314 1786 2346 2600
rect 1414 1604 1446 1614
rect 2098 1646 2130 1656
rect 2098 1476 2130 1614
rect 2314 1604 2346 1614
rect 2488 1786 2520 1796
rect 1588 1444 2130 1476
rect 134 1304 1501 1336
rect 1533 1304 1543 1336
rect 134 326 166 1304
rect 1588 1216 1620 1444
rect 2488 1430 2520 1614
rect 2474 1420 2534 1430
rect 2474 1380 2484 1420
rect 2524 1380 2534 1420
rect 2474 1370 2534 1380
rect 1588 1184 2401 1216
rect 2433 1184 2443 1216
rect 570 1020 630 1030
rect 570 980 580 1020
rect 620 980 630 1020
rect 570 970 630 980
rect 1414 866 1446 876
rect 570 480 630 490
rect 570 440 580 480
rect 620 440 630 480
rect 570 430 630 440
rect 134 284 166 294
rect 1018 326 1050 336
rect 1018 200 1050 294
rect 1414 200 1446 694
rect 1588 866 1620 1184
rect 1588 684 1620 694
rect 2314 766 2346 776
rect 2314 200 2346 694
rect 2488 766 2520 1370
rect 2488 684 2520 694
rect 0 116 2700 200
rect 0 84 74 116
rect 2626 84 2700 116
rect 0 0 2700 84
<< via1 >>
rect 580 1996 620 2000
rect 580 1964 584 1996
rect 584 1964 616 1996
rect 616 1964 620 1996
rect 580 1960 620 1964
rect 2484 1380 2524 1420
rect 580 980 620 1020
rect 580 476 620 480
rect 580 444 584 476
rect 584 444 616 476
rect 616 444 620 476
rect 580 440 620 444
<< metal2 >>
rect 580 2000 620 2010
rect 580 1060 620 1960
rect 2444 1420 2564 1460
rect 2444 1380 2484 1420
rect 2524 1380 2564 1420
rect 2444 1340 2564 1380
rect 540 1020 660 1060
rect 540 980 580 1020
rect 620 980 660 1020
rect 540 940 660 980
rect 580 480 620 940
rect 580 430 620 440
<< labels >>
rlabel metal2 540 940 660 1060 0 VDDL
port 1 nsew signal bidirectional
rlabel metal2 2444 1340 2564 1460 0 VDDL_LOW
port 2 nsew signal bidirectional
rlabel metal1 0 2600 2700 2800 0 VIN
port 3 nsew power bidirectional
rlabel metal1 0 0 2700 200 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2700 2800
<< end >>
