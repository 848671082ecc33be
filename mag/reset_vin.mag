magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798035050
<< nwell >>
rect 0 1400 2400 2800
<< hvnmos >>
rect 192 480 282 1080
rect 632 680 722 880
rect 916 680 1006 880
rect 1200 680 1290 880
rect 192 280 2192 340
<< hvpmos >>
rect 202 1600 402 1700
rect 632 1600 722 1800
rect 916 1600 1006 1800
rect 1200 1600 1290 2000
<< hvndiff >>
rect 120 1066 192 1080
rect 120 494 134 1066
rect 166 494 192 1066
rect 120 480 192 494
rect 282 1066 354 1080
rect 282 494 308 1066
rect 340 494 354 1066
rect 560 866 632 880
rect 560 694 574 866
rect 606 694 632 866
rect 560 680 632 694
rect 722 866 794 880
rect 722 694 748 866
rect 780 694 794 866
rect 722 680 794 694
rect 844 866 916 880
rect 844 694 858 866
rect 890 694 916 866
rect 844 680 916 694
rect 1006 866 1078 880
rect 1006 694 1032 866
rect 1064 694 1078 866
rect 1006 680 1078 694
rect 1128 866 1200 880
rect 1128 694 1142 866
rect 1174 694 1200 866
rect 1128 680 1200 694
rect 1290 866 1362 880
rect 1290 694 1316 866
rect 1348 694 1362 866
rect 1290 680 1362 694
rect 282 480 354 494
rect 120 326 192 340
rect 120 294 134 326
rect 166 294 192 326
rect 120 280 192 294
rect 2192 326 2264 340
rect 2192 294 2218 326
rect 2250 294 2264 326
rect 2192 280 2264 294
<< hvpdiff >>
rect 1128 1986 1200 2000
rect 560 1786 632 1800
rect 130 1686 202 1700
rect 130 1614 144 1686
rect 176 1614 202 1686
rect 130 1600 202 1614
rect 402 1686 474 1700
rect 402 1614 428 1686
rect 460 1614 474 1686
rect 402 1600 474 1614
rect 560 1614 574 1786
rect 606 1614 632 1786
rect 560 1600 632 1614
rect 722 1786 794 1800
rect 722 1614 748 1786
rect 780 1614 794 1786
rect 722 1600 794 1614
rect 844 1786 916 1800
rect 844 1614 858 1786
rect 890 1614 916 1786
rect 844 1600 916 1614
rect 1006 1786 1078 1800
rect 1006 1614 1032 1786
rect 1064 1614 1078 1786
rect 1006 1600 1078 1614
rect 1128 1614 1142 1986
rect 1174 1614 1200 1986
rect 1128 1600 1200 1614
rect 1290 1986 1362 2000
rect 1290 1614 1316 1986
rect 1348 1614 1362 1986
rect 1290 1600 1362 1614
<< hvndiffc >>
rect 134 494 166 1066
rect 308 494 340 1066
rect 574 694 606 866
rect 748 694 780 866
rect 858 694 890 866
rect 1032 694 1064 866
rect 1142 694 1174 866
rect 1316 694 1348 866
rect 134 294 166 326
rect 2218 294 2250 326
<< hvpdiffc >>
rect 144 1614 176 1686
rect 428 1614 460 1686
rect 574 1614 606 1786
rect 748 1614 780 1786
rect 858 1614 890 1786
rect 1032 1614 1064 1786
rect 1142 1614 1174 1986
rect 1316 1614 1348 1986
<< hvpsubdiff >>
rect 60 116 2340 130
rect 60 84 74 116
rect 2326 84 2340 116
rect 60 70 2340 84
<< hvnsubdiff >>
rect 124 2656 2276 2670
rect 124 2624 138 2656
rect 2262 2624 2276 2656
rect 124 2610 2276 2624
<< hvpsubdiffcont >>
rect 74 84 2326 116
<< hvnsubdiffcont >>
rect 138 2624 2262 2656
<< poly >>
rect 1200 2000 1290 2036
rect 632 1800 722 1836
rect 916 1800 1006 1836
rect 202 1700 402 1736
rect 202 1564 402 1600
rect 272 1496 332 1564
rect 272 1464 286 1496
rect 318 1464 332 1496
rect 272 1450 332 1464
rect 632 1336 722 1600
rect 632 1304 661 1336
rect 693 1304 722 1336
rect 207 1206 267 1220
rect 207 1174 221 1206
rect 253 1174 267 1206
rect 207 1116 267 1174
rect 192 1080 282 1116
rect 632 880 722 1304
rect 916 1216 1006 1600
rect 916 1184 945 1216
rect 977 1184 1006 1216
rect 916 880 1006 1184
rect 1200 1216 1290 1600
rect 1200 1184 1229 1216
rect 1261 1184 1290 1216
rect 1200 880 1290 1184
rect 632 644 722 680
rect 916 644 1006 680
rect 1200 644 1290 680
rect 192 444 282 480
rect 1302 476 1362 490
rect 1302 444 1316 476
rect 1348 444 1362 476
rect 1302 376 1362 444
rect 192 340 2192 376
rect 192 244 2192 280
<< polycont >>
rect 286 1464 318 1496
rect 661 1304 693 1336
rect 221 1174 253 1206
rect 945 1184 977 1216
rect 1229 1184 1261 1216
rect 1316 444 1348 476
<< metal1 >>
rect 0 2656 2400 2800
rect 0 2624 138 2656
rect 2262 2624 2400 2656
rect 0 2600 2400 2624
rect 134 1686 176 1696
rect 134 1614 144 1686
rect 134 1604 176 1614
rect 428 1686 460 2600
rect 428 1604 460 1614
rect 574 1786 606 2600
rect 574 1604 606 1614
rect 748 1786 780 1796
rect 134 1496 166 1604
rect 134 1464 286 1496
rect 318 1464 328 1496
rect 134 1336 166 1464
rect 134 1304 661 1336
rect 693 1304 703 1336
rect 134 1066 166 1304
rect 748 1216 780 1614
rect 858 1786 890 2600
rect 1142 1986 1174 2600
rect 858 1604 890 1614
rect 1032 1786 1064 1796
rect 1032 1216 1064 1614
rect 1142 1604 1174 1614
rect 1316 1986 1348 1996
rect 1316 1430 1348 1614
rect 1302 1420 1362 1430
rect 1302 1380 1312 1420
rect 1352 1380 1362 1420
rect 1302 1370 1362 1380
rect 211 1174 221 1206
rect 253 1174 340 1206
rect 134 326 166 494
rect 134 284 166 294
rect 308 1066 340 1174
rect 748 1184 945 1216
rect 977 1184 987 1216
rect 1032 1184 1229 1216
rect 1261 1184 1271 1216
rect 308 200 340 494
rect 574 866 606 876
rect 574 200 606 694
rect 748 866 780 1184
rect 748 684 780 694
rect 858 866 890 876
rect 858 200 890 694
rect 1032 866 1064 1184
rect 1032 684 1064 694
rect 1142 866 1174 876
rect 1142 200 1174 694
rect 1316 866 1348 1370
rect 1316 476 1348 694
rect 1306 444 1316 476
rect 1348 444 1358 476
rect 1316 440 1348 444
rect 2218 326 2250 336
rect 2218 200 2250 294
rect 0 116 2400 200
rect 0 84 74 116
rect 2326 84 2400 116
rect 0 0 2400 84
<< via1 >>
rect 1312 1380 1352 1420
<< metal2 >>
rect 1272 1420 1392 1460
rect 1272 1380 1312 1420
rect 1352 1380 1392 1420
rect 1272 1340 1392 1380
<< labels >>
rlabel metal2 1272 1340 1392 1460 0 RESET
port 1 nsew signal bidirectional
rlabel metal1 0 2600 2400 2800 0 VIN
port 2 nsew power bidirectional
rlabel metal1 0 0 2400 200 0 VSS
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2400 2800
<< end >>
