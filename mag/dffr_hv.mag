magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797979828
<< nwell >>
rect 0 1400 3000 2800
<< hvnmos >>
rect 200 320 290 520
rect 380 320 470 520
rect 670 320 760 520
rect 850 320 940 520
rect 1030 320 1120 520
rect 1210 320 1300 520
rect 1390 320 1480 520
rect 1690 320 1780 520
rect 1870 320 1960 520
rect 2050 320 2140 520
rect 2230 320 2320 520
rect 2410 320 2500 520
rect 2710 320 2800 520
<< hvpmos >>
rect 205 2080 285 2480
rect 385 2080 465 2480
rect 675 2080 755 2480
rect 855 2080 935 2480
rect 1035 2080 1115 2480
rect 1215 2080 1295 2480
rect 1395 2080 1475 2480
rect 1695 2080 1775 2480
rect 1875 2080 1955 2480
rect 2055 2080 2135 2480
rect 2235 2080 2315 2480
rect 2415 2080 2495 2480
rect 2715 2080 2795 2480
<< hvndiff >>
rect 125 506 200 520
rect 125 334 139 506
rect 171 334 200 506
rect 125 320 200 334
rect 290 506 380 520
rect 290 334 319 506
rect 351 334 380 506
rect 290 320 380 334
rect 470 506 545 520
rect 470 334 499 506
rect 531 334 545 506
rect 470 320 545 334
rect 595 506 670 520
rect 595 334 609 506
rect 641 334 670 506
rect 595 320 670 334
rect 760 506 850 520
rect 760 334 789 506
rect 821 334 850 506
rect 760 320 850 334
rect 940 320 1030 520
rect 1120 506 1210 520
rect 1120 334 1149 506
rect 1181 334 1210 506
rect 1120 320 1210 334
rect 1300 320 1390 520
rect 1480 506 1690 520
rect 1480 334 1629 506
rect 1661 334 1690 506
rect 1480 320 1690 334
rect 1780 506 1870 520
rect 1780 334 1809 506
rect 1841 334 1870 506
rect 1780 320 1870 334
rect 1960 320 2050 520
rect 2140 506 2230 520
rect 2140 334 2169 506
rect 2201 334 2230 506
rect 2140 320 2230 334
rect 2320 506 2410 520
rect 2320 334 2349 506
rect 2381 334 2410 506
rect 2320 320 2410 334
rect 2500 506 2710 520
rect 2500 334 2589 506
rect 2621 334 2710 506
rect 2500 320 2710 334
rect 2800 506 2875 520
rect 2800 334 2829 506
rect 2861 334 2875 506
rect 2800 320 2875 334
<< hvpdiff >>
rect 125 2466 205 2480
rect 125 2094 139 2466
rect 171 2094 205 2466
rect 125 2080 205 2094
rect 285 2466 385 2480
rect 285 2094 319 2466
rect 351 2094 385 2466
rect 285 2080 385 2094
rect 465 2466 545 2480
rect 465 2094 499 2466
rect 531 2094 545 2466
rect 465 2080 545 2094
rect 595 2466 675 2480
rect 595 2094 609 2466
rect 641 2094 675 2466
rect 595 2080 675 2094
rect 755 2466 855 2480
rect 755 2094 789 2466
rect 821 2094 855 2466
rect 755 2080 855 2094
rect 935 2080 1035 2480
rect 1115 2466 1215 2480
rect 1115 2094 1149 2466
rect 1181 2094 1215 2466
rect 1115 2080 1215 2094
rect 1295 2466 1395 2480
rect 1295 2094 1329 2466
rect 1361 2094 1395 2466
rect 1295 2080 1395 2094
rect 1475 2466 1555 2480
rect 1475 2094 1509 2466
rect 1541 2094 1555 2466
rect 1475 2080 1555 2094
rect 1615 2466 1695 2480
rect 1615 2094 1629 2466
rect 1661 2094 1695 2466
rect 1615 2080 1695 2094
rect 1775 2466 1875 2480
rect 1775 2094 1809 2466
rect 1841 2094 1875 2466
rect 1775 2080 1875 2094
rect 1955 2080 2055 2480
rect 2135 2466 2235 2480
rect 2135 2094 2169 2466
rect 2201 2094 2235 2466
rect 2135 2080 2235 2094
rect 2315 2080 2415 2480
rect 2495 2466 2575 2480
rect 2495 2094 2529 2466
rect 2561 2094 2575 2466
rect 2495 2080 2575 2094
rect 2635 2466 2715 2480
rect 2635 2094 2649 2466
rect 2681 2094 2715 2466
rect 2635 2080 2715 2094
rect 2795 2466 2875 2480
rect 2795 2094 2829 2466
rect 2861 2094 2875 2466
rect 2795 2080 2875 2094
<< hvndiffc >>
rect 139 334 171 506
rect 319 334 351 506
rect 499 334 531 506
rect 609 334 641 506
rect 789 334 821 506
rect 1149 334 1181 506
rect 1629 334 1661 506
rect 1809 334 1841 506
rect 2169 334 2201 506
rect 2349 334 2381 506
rect 2589 334 2621 506
rect 2829 334 2861 506
<< hvpdiffc >>
rect 139 2094 171 2466
rect 319 2094 351 2466
rect 499 2094 531 2466
rect 609 2094 641 2466
rect 789 2094 821 2466
rect 1149 2094 1181 2466
rect 1329 2094 1361 2466
rect 1509 2094 1541 2466
rect 1629 2094 1661 2466
rect 1809 2094 1841 2466
rect 2169 2094 2201 2466
rect 2529 2094 2561 2466
rect 2649 2094 2681 2466
rect 2829 2094 2861 2466
<< hvpsubdiff >>
rect 60 116 2940 130
rect 60 84 74 116
rect 2926 84 2940 116
rect 60 70 2940 84
<< hvnsubdiff >>
rect 124 2656 2876 2670
rect 124 2624 138 2656
rect 2862 2624 2876 2656
rect 124 2610 2876 2624
<< hvpsubdiffcont >>
rect 74 84 2926 116
<< hvnsubdiffcont >>
rect 138 2624 2862 2656
<< poly >>
rect 205 2480 285 2516
rect 385 2480 465 2516
rect 675 2480 755 2516
rect 855 2480 935 2516
rect 1035 2480 1115 2516
rect 1215 2480 1295 2516
rect 1395 2480 1475 2516
rect 1695 2480 1775 2516
rect 1875 2480 1955 2516
rect 2055 2480 2135 2516
rect 2235 2480 2315 2516
rect 2415 2480 2495 2516
rect 2715 2480 2795 2516
rect 205 816 285 2080
rect 205 784 229 816
rect 261 784 285 816
rect 205 556 285 784
rect 385 976 465 2080
rect 675 2036 755 2080
rect 675 2004 699 2036
rect 731 2004 755 2036
rect 675 1990 755 2004
rect 855 2036 935 2080
rect 855 2004 879 2036
rect 911 2004 935 2036
rect 855 1990 935 2004
rect 385 944 409 976
rect 441 944 465 976
rect 385 556 465 944
rect 1035 1136 1115 2080
rect 1035 1104 1059 1136
rect 1091 1104 1115 1136
rect 670 596 760 610
rect 670 564 699 596
rect 731 564 760 596
rect 200 520 290 556
rect 380 520 470 556
rect 670 520 760 564
rect 850 596 940 610
rect 850 564 879 596
rect 911 564 940 596
rect 850 520 940 564
rect 1035 556 1115 1104
rect 1215 976 1295 2080
rect 1215 944 1239 976
rect 1271 944 1295 976
rect 1215 556 1295 944
rect 1395 1296 1475 2080
rect 1695 2036 1775 2080
rect 1695 2004 1719 2036
rect 1751 2004 1775 2036
rect 1695 1990 1775 2004
rect 1875 2036 1955 2080
rect 1875 2004 1899 2036
rect 1931 2004 1955 2036
rect 1875 1990 1955 2004
rect 1395 1264 1419 1296
rect 1451 1264 1475 1296
rect 1395 556 1475 1264
rect 2055 1136 2135 2080
rect 2055 1104 2079 1136
rect 2111 1104 2135 1136
rect 1690 596 1780 610
rect 1690 564 1719 596
rect 1751 564 1780 596
rect 1030 520 1120 556
rect 1210 520 1300 556
rect 1390 520 1480 556
rect 1690 520 1780 564
rect 1870 596 1960 610
rect 1870 564 1899 596
rect 1931 564 1960 596
rect 1870 520 1960 564
rect 2055 556 2135 1104
rect 2235 976 2315 2080
rect 2235 944 2259 976
rect 2291 944 2315 976
rect 2235 556 2315 944
rect 2415 976 2495 2080
rect 2415 944 2439 976
rect 2471 944 2495 976
rect 2415 556 2495 944
rect 2715 976 2795 2080
rect 2715 944 2739 976
rect 2771 944 2795 976
rect 2715 556 2795 944
rect 2050 520 2140 556
rect 2230 520 2320 556
rect 2410 520 2500 556
rect 2710 520 2800 556
rect 200 284 290 320
rect 380 284 470 320
rect 670 284 760 320
rect 850 284 940 320
rect 1030 284 1120 320
rect 1210 284 1300 320
rect 1390 284 1480 320
rect 1690 284 1780 320
rect 1870 284 1960 320
rect 2050 284 2140 320
rect 2230 284 2320 320
rect 2410 284 2500 320
rect 2710 284 2800 320
<< polycont >>
rect 229 784 261 816
rect 699 2004 731 2036
rect 879 2004 911 2036
rect 409 944 441 976
rect 1059 1104 1091 1136
rect 699 564 731 596
rect 879 564 911 596
rect 1239 944 1271 976
rect 1719 2004 1751 2036
rect 1899 2004 1931 2036
rect 1419 1264 1451 1296
rect 2079 1104 2111 1136
rect 1719 564 1751 596
rect 1899 564 1931 596
rect 2259 944 2291 976
rect 2439 944 2471 976
rect 2739 944 2771 976
<< metal1 >>
rect 0 2656 3000 2800
rect 0 2624 138 2656
rect 2862 2624 3000 2656
rect 0 2600 3000 2624
rect 133 2466 177 2476
rect 133 2094 139 2466
rect 171 2094 177 2466
rect 133 1700 177 2094
rect 313 2466 357 2600
rect 313 2094 319 2466
rect 351 2094 357 2466
rect 313 2084 357 2094
rect 493 2466 537 2476
rect 493 2094 499 2466
rect 531 2094 537 2466
rect 133 1660 135 1700
rect 175 1660 177 1700
rect 133 740 177 1660
rect 493 1540 537 2094
rect 493 1500 495 1540
rect 535 1500 537 1540
rect 403 1060 447 1069
rect 403 1020 405 1060
rect 445 1020 447 1060
rect 403 976 447 1020
rect 403 944 409 976
rect 441 944 447 976
rect 403 934 447 944
rect 223 900 267 909
rect 223 860 225 900
rect 265 860 267 900
rect 223 816 267 860
rect 223 784 229 816
rect 261 784 267 816
rect 223 774 267 784
rect 493 900 537 1500
rect 493 860 495 900
rect 535 860 537 900
rect 133 700 135 740
rect 175 700 177 740
rect 133 506 177 700
rect 133 334 139 506
rect 171 334 177 506
rect 133 324 177 334
rect 313 506 357 516
rect 313 334 319 506
rect 351 334 357 506
rect 313 200 357 334
rect 493 506 537 860
rect 493 334 499 506
rect 531 334 537 506
rect 493 324 537 334
rect 603 2466 647 2476
rect 603 2094 609 2466
rect 641 2094 647 2466
rect 603 1060 647 2094
rect 783 2466 827 2476
rect 783 2094 789 2466
rect 821 2094 827 2466
rect 693 2036 737 2046
rect 693 2004 699 2036
rect 731 2004 737 2036
rect 693 1700 737 2004
rect 693 1660 695 1700
rect 735 1660 737 1700
rect 693 1651 737 1660
rect 603 1020 605 1060
rect 645 1020 647 1060
rect 603 506 647 1020
rect 783 1060 827 2094
rect 1143 2466 1187 2600
rect 1143 2094 1149 2466
rect 1181 2094 1187 2466
rect 1143 2084 1187 2094
rect 1323 2466 1367 2476
rect 1323 2094 1329 2466
rect 1361 2094 1367 2466
rect 873 2036 917 2046
rect 873 2004 879 2036
rect 911 2004 917 2036
rect 873 1540 917 2004
rect 873 1500 875 1540
rect 915 1500 917 1540
rect 873 1491 917 1500
rect 1053 1220 1097 1229
rect 1053 1180 1055 1220
rect 1095 1180 1097 1220
rect 1053 1136 1097 1180
rect 1323 1220 1367 2094
rect 1503 2466 1547 2600
rect 1503 2094 1509 2466
rect 1541 2094 1547 2466
rect 1503 2084 1547 2094
rect 1623 2466 1667 2476
rect 1623 2094 1629 2466
rect 1661 2094 1667 2466
rect 1413 1380 1457 1389
rect 1413 1340 1415 1380
rect 1455 1340 1457 1380
rect 1413 1296 1457 1340
rect 1413 1264 1419 1296
rect 1451 1264 1457 1296
rect 1413 1254 1457 1264
rect 1323 1180 1325 1220
rect 1365 1180 1367 1220
rect 1323 1171 1367 1180
rect 1623 1220 1667 2094
rect 1803 2466 1847 2476
rect 1803 2094 1809 2466
rect 1841 2094 1847 2466
rect 1713 2036 1757 2046
rect 1713 2004 1719 2036
rect 1751 2004 1757 2036
rect 1713 1540 1757 2004
rect 1713 1500 1715 1540
rect 1755 1500 1757 1540
rect 1713 1491 1757 1500
rect 1623 1180 1625 1220
rect 1665 1180 1667 1220
rect 1053 1104 1059 1136
rect 1091 1104 1097 1136
rect 1053 1094 1097 1104
rect 783 1020 785 1060
rect 825 1020 827 1060
rect 693 900 737 909
rect 693 860 695 900
rect 735 860 737 900
rect 693 596 737 860
rect 693 564 699 596
rect 731 564 737 596
rect 693 554 737 564
rect 603 334 609 506
rect 641 334 647 506
rect 603 324 647 334
rect 783 506 827 1020
rect 1233 1060 1277 1069
rect 1233 1020 1235 1060
rect 1275 1020 1277 1060
rect 1233 976 1277 1020
rect 1233 944 1239 976
rect 1271 944 1277 976
rect 1233 934 1277 944
rect 873 740 917 749
rect 873 700 875 740
rect 915 700 917 740
rect 873 596 917 700
rect 873 564 879 596
rect 911 564 917 596
rect 873 554 917 564
rect 783 334 789 506
rect 821 334 827 506
rect 783 324 827 334
rect 1143 506 1187 516
rect 1143 334 1149 506
rect 1181 334 1187 506
rect 1143 200 1187 334
rect 1623 506 1667 1180
rect 1803 1060 1847 2094
rect 2163 2466 2207 2600
rect 2163 2094 2169 2466
rect 2201 2094 2207 2466
rect 2163 2084 2207 2094
rect 2523 2466 2567 2476
rect 2523 2094 2529 2466
rect 2561 2094 2567 2466
rect 1893 2036 1937 2046
rect 1893 2004 1899 2036
rect 1931 2004 1937 2036
rect 1893 1700 1937 2004
rect 1893 1660 1895 1700
rect 1935 1660 1937 1700
rect 1893 1651 1937 1660
rect 2073 1220 2117 1229
rect 2073 1180 2075 1220
rect 2115 1180 2117 1220
rect 2073 1136 2117 1180
rect 2073 1104 2079 1136
rect 2111 1104 2117 1136
rect 2073 1094 2117 1104
rect 2343 1220 2387 1229
rect 2343 1180 2345 1220
rect 2385 1180 2387 1220
rect 1803 1020 1805 1060
rect 1845 1020 1847 1060
rect 1713 740 1757 749
rect 1713 700 1715 740
rect 1755 700 1757 740
rect 1713 596 1757 700
rect 1713 564 1719 596
rect 1751 564 1757 596
rect 1713 554 1757 564
rect 1623 334 1629 506
rect 1661 334 1667 506
rect 1623 324 1667 334
rect 1803 506 1847 1020
rect 2253 1060 2297 1069
rect 2253 1020 2255 1060
rect 2295 1020 2297 1060
rect 2253 976 2297 1020
rect 2253 944 2259 976
rect 2291 944 2297 976
rect 2253 934 2297 944
rect 1893 900 1937 909
rect 1893 860 1895 900
rect 1935 860 1937 900
rect 1893 596 1937 860
rect 1893 564 1899 596
rect 1931 564 1937 596
rect 1893 554 1937 564
rect 1803 334 1809 506
rect 1841 334 1847 506
rect 1803 324 1847 334
rect 2163 506 2207 516
rect 2163 334 2169 506
rect 2201 334 2207 506
rect 2163 200 2207 334
rect 2343 506 2387 1180
rect 2523 1220 2567 2094
rect 2643 2466 2687 2600
rect 2643 2094 2649 2466
rect 2681 2094 2687 2466
rect 2643 2084 2687 2094
rect 2823 2466 2867 2476
rect 2823 2094 2829 2466
rect 2861 2094 2867 2466
rect 2523 1180 2525 1220
rect 2565 1180 2567 1220
rect 2523 1171 2567 1180
rect 2823 1380 2867 2094
rect 2823 1340 2825 1380
rect 2865 1340 2867 1380
rect 2433 1060 2477 1069
rect 2433 1020 2435 1060
rect 2475 1020 2477 1060
rect 2433 976 2477 1020
rect 2433 944 2439 976
rect 2471 944 2477 976
rect 2433 934 2477 944
rect 2733 1060 2777 1069
rect 2733 1020 2735 1060
rect 2775 1020 2777 1060
rect 2733 976 2777 1020
rect 2733 944 2739 976
rect 2771 944 2777 976
rect 2733 934 2777 944
rect 2343 334 2349 506
rect 2381 334 2387 506
rect 2343 324 2387 334
rect 2583 506 2627 516
rect 2583 334 2589 506
rect 2621 334 2627 506
rect 2583 200 2627 334
rect 2823 506 2867 1340
rect 2823 334 2829 506
rect 2861 334 2867 506
rect 2823 324 2867 334
rect 0 116 3000 200
rect 0 84 74 116
rect 2926 84 3000 116
rect 0 0 3000 84
<< via1 >>
rect 135 1660 175 1700
rect 495 1500 535 1540
rect 405 1020 445 1060
rect 225 860 265 900
rect 495 860 535 900
rect 135 700 175 740
rect 695 1660 735 1700
rect 605 1020 645 1060
rect 875 1500 915 1540
rect 1055 1180 1095 1220
rect 1415 1340 1455 1380
rect 1325 1180 1365 1220
rect 1715 1500 1755 1540
rect 1625 1180 1665 1220
rect 785 1020 825 1060
rect 695 860 735 900
rect 1235 1020 1275 1060
rect 875 700 915 740
rect 1895 1660 1935 1700
rect 2075 1180 2115 1220
rect 2345 1180 2385 1220
rect 1805 1020 1845 1060
rect 1715 700 1755 740
rect 2255 1020 2295 1060
rect 1895 860 1935 900
rect 2525 1180 2565 1220
rect 2825 1340 2865 1380
rect 2435 1020 2475 1060
rect 2735 1020 2775 1060
<< metal2 >>
rect 125 1700 1945 1710
rect 125 1660 135 1700
rect 175 1660 695 1700
rect 735 1660 1895 1700
rect 1935 1660 1945 1700
rect 125 1650 1945 1660
rect 485 1540 1765 1550
rect 485 1500 495 1540
rect 535 1500 875 1540
rect 915 1500 1715 1540
rect 1755 1500 1765 1540
rect 485 1490 1765 1500
rect 1405 1380 2875 1390
rect 1405 1340 1415 1380
rect 1455 1340 2825 1380
rect 2865 1340 2875 1380
rect 1405 1330 2875 1340
rect 2305 1230 2425 1260
rect 1045 1220 1675 1230
rect 1045 1180 1055 1220
rect 1095 1180 1325 1220
rect 1365 1180 1625 1220
rect 1665 1180 1675 1220
rect 1045 1170 1675 1180
rect 2065 1220 2575 1230
rect 2065 1180 2075 1220
rect 2115 1180 2345 1220
rect 2385 1180 2525 1220
rect 2565 1180 2575 1220
rect 2065 1170 2575 1180
rect 2305 1140 2425 1170
rect 365 1060 485 1100
rect 365 1020 405 1060
rect 445 1020 485 1060
rect 365 980 485 1020
rect 565 1060 685 1100
rect 2545 1070 2665 1100
rect 565 1020 605 1060
rect 645 1020 685 1060
rect 565 980 685 1020
rect 775 1060 1285 1070
rect 775 1020 785 1060
rect 825 1020 1235 1060
rect 1275 1020 1285 1060
rect 775 1010 1285 1020
rect 1795 1060 2305 1070
rect 1795 1020 1805 1060
rect 1845 1020 2255 1060
rect 2295 1020 2305 1060
rect 1795 1010 2305 1020
rect 2425 1060 2785 1070
rect 2425 1020 2435 1060
rect 2475 1020 2735 1060
rect 2775 1020 2785 1060
rect 2425 1010 2785 1020
rect 2545 980 2665 1010
rect 215 900 1945 910
rect 215 860 225 900
rect 265 860 495 900
rect 535 860 695 900
rect 735 860 1895 900
rect 1935 860 1945 900
rect 215 850 1945 860
rect 125 740 1765 750
rect 125 700 135 740
rect 175 700 875 740
rect 915 700 1715 740
rect 1755 700 1765 740
rect 125 690 1765 700
<< labels >>
rlabel metal2 565 980 685 1100 0 D
port 1 nsew signal input
rlabel metal2 365 980 485 1100 0 CLK
port 2 nsew signal input
rlabel metal2 2545 980 2665 1100 0 CLR
port 3 nsew signal input
rlabel metal2 2305 1140 2425 1260 0 Q
port 4 nsew signal output
rlabel metal1 0 2600 3000 2800 0 VIN
port 5 nsew power bidirectional
rlabel metal1 0 0 3000 200 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 3000 2800
<< end >>
