magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798035188
<< nwell >>
rect 0 1400 4600 2800
<< hvnmos >>
rect 200 220 1760 1220
rect 2192 1040 2282 1100
rect 2592 1040 2682 1100
rect 2992 1000 3082 1100
<< hvpmos >>
rect 552 2000 642 2200
rect 852 2000 942 2100
rect 1026 2000 1116 2100
rect 360 1760 4360 1820
rect 200 1540 4200 1600
<< hvndiff >>
rect 128 1206 200 1220
rect 128 234 142 1206
rect 174 234 200 1206
rect 128 220 200 234
rect 1760 1206 1832 1220
rect 1760 234 1786 1206
rect 1818 234 1832 1206
rect 2120 1086 2192 1100
rect 2120 1054 2134 1086
rect 2166 1054 2192 1086
rect 2120 1040 2192 1054
rect 2282 1086 2354 1100
rect 2282 1054 2308 1086
rect 2340 1054 2354 1086
rect 2282 1040 2354 1054
rect 2520 1086 2592 1100
rect 2520 1054 2534 1086
rect 2566 1054 2592 1086
rect 2520 1040 2592 1054
rect 2682 1086 2754 1100
rect 2682 1054 2708 1086
rect 2740 1054 2754 1086
rect 2682 1040 2754 1054
rect 2920 1086 2992 1100
rect 2920 1014 2934 1086
rect 2966 1014 2992 1086
rect 2920 1000 2992 1014
rect 3082 1086 3154 1100
rect 3082 1014 3108 1086
rect 3140 1014 3154 1086
rect 3082 1000 3154 1014
rect 1760 220 1832 234
<< hvpdiff >>
rect 480 2186 552 2200
rect 480 2014 494 2186
rect 526 2014 552 2186
rect 480 2000 552 2014
rect 642 2186 714 2200
rect 642 2014 668 2186
rect 700 2014 714 2186
rect 642 2000 714 2014
rect 780 2086 852 2100
rect 780 2014 794 2086
rect 826 2014 852 2086
rect 780 2000 852 2014
rect 942 2086 1026 2100
rect 942 2014 968 2086
rect 1000 2014 1026 2086
rect 942 2000 1026 2014
rect 1116 2086 1188 2100
rect 1116 2014 1142 2086
rect 1174 2014 1188 2086
rect 1116 2000 1188 2014
rect 288 1806 360 1820
rect 288 1774 302 1806
rect 334 1774 360 1806
rect 288 1760 360 1774
rect 4360 1806 4432 1820
rect 4360 1774 4386 1806
rect 4418 1774 4432 1806
rect 4360 1760 4432 1774
rect 128 1586 200 1600
rect 128 1554 142 1586
rect 174 1554 200 1586
rect 128 1540 200 1554
rect 4200 1586 4272 1600
rect 4200 1554 4226 1586
rect 4258 1554 4272 1586
rect 4200 1540 4272 1554
<< hvndiffc >>
rect 142 234 174 1206
rect 1786 234 1818 1206
rect 2134 1054 2166 1086
rect 2308 1054 2340 1086
rect 2534 1054 2566 1086
rect 2708 1054 2740 1086
rect 2934 1014 2966 1086
rect 3108 1014 3140 1086
<< hvpdiffc >>
rect 494 2014 526 2186
rect 668 2014 700 2186
rect 794 2014 826 2086
rect 968 2014 1000 2086
rect 1142 2014 1174 2086
rect 302 1774 334 1806
rect 4386 1774 4418 1806
rect 142 1554 174 1586
rect 4226 1554 4258 1586
<< hvpsubdiff >>
rect 60 116 4540 130
rect 60 84 74 116
rect 4526 84 4540 116
rect 60 70 4540 84
<< hvnsubdiff >>
rect 124 2656 4476 2670
rect 124 2624 138 2656
rect 4462 2624 4476 2656
rect 124 2610 4476 2624
<< hvpsubdiffcont >>
rect 74 84 4526 116
<< hvnsubdiffcont >>
rect 138 2624 4462 2656
<< poly >>
rect 552 2200 642 2236
rect 852 2194 1300 2220
rect 852 2162 1244 2194
rect 1276 2162 1300 2194
rect 852 2136 1300 2162
rect 852 2100 942 2136
rect 1026 2100 1116 2136
rect 552 1956 642 2000
rect 852 1964 942 2000
rect 1026 1964 1116 2000
rect 360 1918 452 1948
rect 360 1886 390 1918
rect 422 1886 452 1918
rect 552 1924 581 1956
rect 613 1924 642 1956
rect 552 1892 642 1924
rect 360 1856 452 1886
rect 360 1820 4360 1856
rect 360 1724 4360 1760
rect 200 1600 4200 1636
rect 200 1504 4200 1540
rect 1112 1474 1204 1504
rect 1112 1442 1142 1474
rect 1174 1442 1204 1474
rect 1112 1412 1204 1442
rect 200 1280 1760 1294
rect 200 1248 584 1280
rect 616 1248 1760 1280
rect 2992 1276 3082 1300
rect 200 1220 1760 1248
rect 2192 1216 2282 1256
rect 2192 1184 2221 1216
rect 2253 1184 2282 1216
rect 2192 1100 2282 1184
rect 2992 1244 3021 1276
rect 3053 1244 3082 1276
rect 2592 1100 2682 1136
rect 2992 1100 3082 1244
rect 2192 1004 2282 1040
rect 2592 966 2682 1040
rect 2592 934 2621 966
rect 2653 934 2682 966
rect 2992 964 3082 1000
rect 2592 900 2682 934
rect 200 184 1760 220
<< polycont >>
rect 1244 2162 1276 2194
rect 390 1886 422 1918
rect 581 1924 613 1956
rect 1142 1442 1174 1474
rect 584 1248 616 1280
rect 2221 1184 2253 1216
rect 3021 1244 3053 1276
rect 2621 934 2653 966
<< metal1 >>
rect 0 2656 4600 2800
rect 0 2624 138 2656
rect 4462 2624 4600 2656
rect 0 2600 4600 2624
rect 480 2420 540 2430
rect 480 2380 490 2420
rect 530 2380 540 2420
rect 480 2370 540 2380
rect 494 2186 526 2370
rect 494 2004 526 2014
rect 668 2186 700 2600
rect 668 2004 700 2014
rect 794 2086 826 2096
rect 794 1966 826 2014
rect 968 2086 1000 2600
rect 1230 2290 1290 2300
rect 1230 2250 1240 2290
rect 1280 2250 1290 2290
rect 1230 2240 1290 2250
rect 1234 2194 1286 2240
rect 1234 2162 1244 2194
rect 1276 2162 1286 2194
rect 1234 2152 1286 2162
rect 968 2004 1000 2014
rect 1142 2086 1174 2096
rect 571 1956 826 1966
rect 142 1918 432 1928
rect 142 1886 390 1918
rect 422 1886 432 1918
rect 571 1924 581 1956
rect 613 1924 826 1956
rect 571 1914 826 1924
rect 142 1876 432 1886
rect 142 1586 174 1876
rect 142 1206 174 1554
rect 302 1806 334 1816
rect 302 1362 334 1774
rect 794 1362 826 1914
rect 1142 1484 1174 2014
rect 4386 1806 4418 1816
rect 4386 1720 4418 1774
rect 4226 1670 4418 1720
rect 4226 1586 4258 1670
rect 4226 1544 4258 1554
rect 1132 1474 2740 1484
rect 1132 1442 1142 1474
rect 1174 1442 2740 1474
rect 1132 1432 2740 1442
rect 302 1310 2166 1362
rect 574 1280 626 1310
rect 574 1248 584 1280
rect 616 1248 626 1280
rect 574 1238 626 1248
rect 142 200 174 234
rect 1786 1206 1818 1216
rect 2134 1086 2166 1310
rect 2708 1286 2740 1432
rect 2708 1276 3063 1286
rect 2708 1244 3021 1276
rect 3053 1244 3063 1276
rect 2708 1234 3063 1244
rect 2207 1220 2267 1230
rect 2207 1180 2217 1220
rect 2257 1180 2267 1220
rect 2207 1170 2267 1180
rect 2134 1044 2166 1054
rect 2308 1086 2340 1096
rect 1786 200 1818 234
rect 2308 200 2340 1054
rect 2534 1086 2566 1096
rect 2534 200 2566 1054
rect 2708 1086 2740 1234
rect 3094 1170 3154 1180
rect 3094 1130 3104 1170
rect 3144 1130 3154 1170
rect 3094 1120 3154 1130
rect 2708 1044 2740 1054
rect 2934 1086 2966 1096
rect 2607 970 2667 980
rect 2607 930 2617 970
rect 2657 930 2667 970
rect 2607 920 2667 930
rect 2934 200 2966 1014
rect 3108 1086 3140 1120
rect 3108 1004 3140 1014
rect 0 116 4600 200
rect 0 84 74 116
rect 4526 84 4600 116
rect 0 0 4600 84
<< via1 >>
rect 490 2380 530 2420
rect 1240 2250 1280 2290
rect 2217 1216 2257 1220
rect 2217 1184 2221 1216
rect 2221 1184 2253 1216
rect 2253 1184 2257 1216
rect 2217 1180 2257 1184
rect 3104 1130 3144 1170
rect 2617 966 2657 970
rect 2617 934 2621 966
rect 2621 934 2653 966
rect 2653 934 2657 966
rect 2617 930 2657 934
<< metal2 >>
rect 480 2420 540 2430
rect 480 2380 490 2420
rect 530 2380 3144 2420
rect 480 2370 540 2380
rect 1230 2290 1290 2300
rect 1230 2250 1240 2290
rect 1280 2250 1290 2290
rect 1230 2240 1290 2250
rect 1240 1720 1280 2240
rect 3104 1760 3144 2380
rect 1200 1600 1320 1720
rect 3064 1640 3184 1760
rect 1240 970 1280 1600
rect 2207 1220 2267 1230
rect 3104 1220 3144 1640
rect 2207 1180 2217 1220
rect 2257 1180 3144 1220
rect 2207 1170 2267 1180
rect 3094 1170 3154 1180
rect 3094 1130 3104 1170
rect 3144 1130 3154 1170
rect 3094 1120 3154 1130
rect 2607 970 2667 980
rect 1240 930 2617 970
rect 2657 930 2667 970
rect 2607 920 2667 930
<< labels >>
rlabel metal2 1200 1600 1320 1720 0 START
port 1 nsew signal bidirectional
rlabel metal2 3064 1640 3184 1760 0 SETTLED
port 2 nsew signal bidirectional
rlabel metal1 0 2600 4600 2800 0 VIN
port 3 nsew power bidirectional
rlabel metal1 0 0 4600 200 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 4600 2800
<< end >>
