magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798019052
<< nwell >>
rect 0 1400 6200 2800
<< hvnmos >>
rect 252 680 342 1080
rect 536 680 626 880
rect 820 680 910 880
rect 1104 680 1194 880
rect 1388 680 1478 1080
rect 2070 902 2870 992
rect 1672 680 1762 880
rect 2070 752 2870 842
rect 3234 680 3324 1080
rect 3518 680 3608 880
rect 4402 220 6002 1220
<< hvpmos >>
rect 252 1600 342 2400
rect 536 1600 626 2000
rect 820 1600 910 2000
rect 1104 1600 1194 2000
rect 1388 1600 1478 2400
rect 1672 1600 1762 2000
rect 1956 1600 2046 2400
rect 2950 1600 3040 2400
rect 3234 1600 3324 2400
rect 3518 1600 3608 2000
<< hvndiff >>
rect 180 1066 252 1080
rect 180 694 194 1066
rect 226 694 252 1066
rect 180 680 252 694
rect 342 1066 414 1080
rect 342 694 368 1066
rect 400 694 414 1066
rect 1316 1066 1388 1080
rect 342 680 414 694
rect 464 866 536 880
rect 464 694 478 866
rect 510 694 536 866
rect 464 680 536 694
rect 626 866 698 880
rect 626 694 652 866
rect 684 694 698 866
rect 626 680 698 694
rect 748 866 820 880
rect 748 694 762 866
rect 794 694 820 866
rect 748 680 820 694
rect 910 866 982 880
rect 910 694 936 866
rect 968 694 982 866
rect 910 680 982 694
rect 1032 866 1104 880
rect 1032 694 1046 866
rect 1078 694 1104 866
rect 1032 680 1104 694
rect 1194 866 1266 880
rect 1194 694 1220 866
rect 1252 694 1266 866
rect 1194 680 1266 694
rect 1316 694 1330 1066
rect 1362 694 1388 1066
rect 1316 680 1388 694
rect 1478 1066 1550 1080
rect 1478 694 1504 1066
rect 1536 694 1550 1066
rect 2070 1050 2870 1064
rect 2070 1018 2084 1050
rect 2856 1018 2870 1050
rect 2070 992 2870 1018
rect 1478 680 1550 694
rect 1600 866 1672 880
rect 1600 694 1614 866
rect 1646 694 1672 866
rect 1600 680 1672 694
rect 1762 866 1834 880
rect 1762 694 1788 866
rect 1820 694 1834 866
rect 2070 842 2870 902
rect 3162 1066 3234 1080
rect 1762 680 1834 694
rect 2070 726 2870 752
rect 2070 694 2084 726
rect 2856 694 2870 726
rect 2070 680 2870 694
rect 3162 694 3176 1066
rect 3208 694 3234 1066
rect 3162 680 3234 694
rect 3324 1066 3396 1080
rect 3324 694 3350 1066
rect 3382 694 3396 1066
rect 4330 1160 4402 1220
rect 3324 680 3396 694
rect 3446 866 3518 880
rect 3446 694 3460 866
rect 3492 694 3518 866
rect 3446 680 3518 694
rect 3608 866 3680 880
rect 3608 694 3634 866
rect 3666 694 3680 866
rect 3608 680 3680 694
rect 4330 234 4344 1160
rect 4376 234 4402 1160
rect 4330 220 4402 234
rect 6002 1160 6140 1220
rect 6002 234 6028 1160
rect 6060 234 6140 1160
rect 6002 220 6140 234
<< hvpdiff >>
rect 180 2386 252 2400
rect 180 1614 194 2386
rect 226 1614 252 2386
rect 180 1600 252 1614
rect 342 2386 414 2400
rect 342 1614 368 2386
rect 400 1614 414 2386
rect 1316 2386 1388 2400
rect 342 1600 414 1614
rect 464 1986 536 2000
rect 464 1614 478 1986
rect 510 1614 536 1986
rect 464 1600 536 1614
rect 626 1986 698 2000
rect 626 1614 652 1986
rect 684 1614 698 1986
rect 626 1600 698 1614
rect 748 1986 820 2000
rect 748 1614 762 1986
rect 794 1614 820 1986
rect 748 1600 820 1614
rect 910 1986 982 2000
rect 910 1614 936 1986
rect 968 1614 982 1986
rect 910 1600 982 1614
rect 1032 1986 1104 2000
rect 1032 1614 1046 1986
rect 1078 1614 1104 1986
rect 1032 1600 1104 1614
rect 1194 1986 1266 2000
rect 1194 1614 1220 1986
rect 1252 1614 1266 1986
rect 1194 1600 1266 1614
rect 1316 1614 1330 2386
rect 1362 1614 1388 2386
rect 1316 1600 1388 1614
rect 1478 2386 1550 2400
rect 1478 1614 1504 2386
rect 1536 1614 1550 2386
rect 1884 2386 1956 2400
rect 1478 1600 1550 1614
rect 1600 1986 1672 2000
rect 1600 1614 1614 1986
rect 1646 1614 1672 1986
rect 1600 1600 1672 1614
rect 1762 1986 1834 2000
rect 1762 1614 1788 1986
rect 1820 1614 1834 1986
rect 1762 1600 1834 1614
rect 1884 1614 1898 2386
rect 1930 1614 1956 2386
rect 1884 1600 1956 1614
rect 2046 2386 2118 2400
rect 2046 1614 2072 2386
rect 2104 1614 2118 2386
rect 2046 1600 2118 1614
rect 2878 2386 2950 2400
rect 2878 1614 2892 2386
rect 2924 1614 2950 2386
rect 2878 1600 2950 1614
rect 3040 2386 3112 2400
rect 3040 1614 3066 2386
rect 3098 1614 3112 2386
rect 3040 1600 3112 1614
rect 3162 2386 3234 2400
rect 3162 1614 3176 2386
rect 3208 1614 3234 2386
rect 3162 1600 3234 1614
rect 3324 2386 3396 2400
rect 3324 1614 3350 2386
rect 3382 1614 3396 2386
rect 3324 1600 3396 1614
rect 3446 1986 3518 2000
rect 3446 1614 3460 1986
rect 3492 1614 3518 1986
rect 3446 1600 3518 1614
rect 3608 1986 3680 2000
rect 3608 1614 3634 1986
rect 3666 1614 3680 1986
rect 3608 1600 3680 1614
<< hvndiffc >>
rect 194 694 226 1066
rect 368 694 400 1066
rect 478 694 510 866
rect 652 694 684 866
rect 762 694 794 866
rect 936 694 968 866
rect 1046 694 1078 866
rect 1220 694 1252 866
rect 1330 694 1362 1066
rect 1504 694 1536 1066
rect 2084 1018 2856 1050
rect 1614 694 1646 866
rect 1788 694 1820 866
rect 2084 694 2856 726
rect 3176 694 3208 1066
rect 3350 694 3382 1066
rect 3460 694 3492 866
rect 3634 694 3666 866
rect 4344 234 4376 1160
rect 6028 234 6060 1160
<< hvpdiffc >>
rect 194 1614 226 2386
rect 368 1614 400 2386
rect 478 1614 510 1986
rect 652 1614 684 1986
rect 762 1614 794 1986
rect 936 1614 968 1986
rect 1046 1614 1078 1986
rect 1220 1614 1252 1986
rect 1330 1614 1362 2386
rect 1504 1614 1536 2386
rect 1614 1614 1646 1986
rect 1788 1614 1820 1986
rect 1898 1614 1930 2386
rect 2072 1614 2104 2386
rect 2892 1614 2924 2386
rect 3066 1614 3098 2386
rect 3176 1614 3208 2386
rect 3350 1614 3382 2386
rect 3460 1614 3492 1986
rect 3634 1614 3666 1986
<< hvpsubdiff >>
rect 60 116 6140 130
rect 60 84 74 116
rect 6126 84 6140 116
rect 60 70 6140 84
<< hvnsubdiff >>
rect 124 2656 6076 2670
rect 124 2624 138 2656
rect 6062 2624 6076 2656
rect 124 2610 6076 2624
<< hvpsubdiffcont >>
rect 74 84 6126 116
<< hvnsubdiffcont >>
rect 138 2624 6062 2656
<< poly >>
rect 252 2400 342 2436
rect 1388 2400 1478 2436
rect 1956 2400 2046 2436
rect 2950 2400 3040 2436
rect 3234 2400 3324 2436
rect 536 2000 626 2036
rect 820 2000 910 2036
rect 1104 2000 1194 2036
rect 1672 2000 1762 2036
rect 3518 2000 3608 2036
rect 252 1216 342 1600
rect 252 1184 281 1216
rect 313 1184 342 1216
rect 252 1080 342 1184
rect 536 1216 626 1600
rect 536 1184 565 1216
rect 597 1184 626 1216
rect 536 880 626 1184
rect 820 1216 910 1600
rect 820 1184 849 1216
rect 881 1184 910 1216
rect 820 880 910 1184
rect 1104 1336 1194 1600
rect 1104 1304 1133 1336
rect 1165 1304 1194 1336
rect 1104 880 1194 1304
rect 1388 1216 1478 1600
rect 1388 1184 1417 1216
rect 1449 1184 1478 1216
rect 1388 1080 1478 1184
rect 1672 1216 1762 1600
rect 1672 1184 1701 1216
rect 1733 1184 1762 1216
rect 1672 880 1762 1184
rect 1956 1216 2046 1600
rect 1956 1184 1985 1216
rect 2017 1184 2046 1216
rect 1956 992 2046 1184
rect 2950 1216 3040 1600
rect 2950 1184 2979 1216
rect 3011 1184 3040 1216
rect 1956 902 2070 992
rect 2870 902 2906 992
rect 2950 842 3040 1184
rect 3234 1216 3324 1600
rect 3234 1184 3263 1216
rect 3295 1184 3324 1216
rect 3234 1080 3324 1184
rect 3518 1336 3608 1600
rect 3518 1304 3547 1336
rect 3579 1304 3608 1336
rect 2034 752 2070 842
rect 2870 752 3040 842
rect 3518 880 3608 1304
rect 4402 1280 6002 1294
rect 4402 1248 4450 1280
rect 4482 1248 6002 1280
rect 4402 1220 6002 1248
rect 252 644 342 680
rect 536 644 626 680
rect 820 644 910 680
rect 1104 644 1194 680
rect 1388 644 1478 680
rect 1672 644 1762 680
rect 3234 644 3324 680
rect 3518 644 3608 680
rect 70 532 156 546
rect 70 460 84 532
rect 116 460 156 532
rect 70 446 156 460
rect 4156 532 4242 546
rect 4156 460 4196 532
rect 4228 460 4242 532
rect 4156 446 4242 460
rect 70 336 156 350
rect 70 264 84 336
rect 116 264 156 336
rect 70 250 156 264
rect 4156 336 4242 350
rect 4156 264 4196 336
rect 4228 264 4242 336
rect 4156 250 4242 264
rect 4402 184 6002 220
<< polycont >>
rect 281 1184 313 1216
rect 565 1184 597 1216
rect 849 1184 881 1216
rect 1133 1304 1165 1336
rect 1417 1184 1449 1216
rect 1701 1184 1733 1216
rect 1985 1184 2017 1216
rect 2979 1184 3011 1216
rect 3263 1184 3295 1216
rect 3547 1304 3579 1336
rect 4450 1248 4482 1280
rect 84 460 116 532
rect 4196 460 4228 532
rect 84 264 116 336
rect 4196 264 4228 336
<< ppolyres >>
rect 156 446 4156 546
rect 156 250 4156 350
<< metal1 >>
rect 0 2656 6200 2800
rect 0 2624 138 2656
rect 6062 2624 6200 2656
rect 0 2600 6200 2624
rect 194 2386 226 2396
rect 194 1350 226 1614
rect 368 2386 400 2600
rect 368 1604 400 1614
rect 478 1986 510 1996
rect 180 1340 240 1350
rect 180 1300 190 1340
rect 230 1300 240 1340
rect 180 1290 240 1300
rect 194 1066 226 1290
rect 478 1216 510 1614
rect 652 1986 684 2600
rect 652 1604 684 1614
rect 762 1986 794 1996
rect 762 1216 794 1614
rect 936 1986 968 2600
rect 936 1604 968 1614
rect 1046 1986 1078 1996
rect 1046 1216 1078 1614
rect 1220 1986 1252 2600
rect 1220 1604 1252 1614
rect 1330 2386 1362 2600
rect 1330 1604 1362 1614
rect 1504 2386 1536 2396
rect 1119 1340 1179 1350
rect 1119 1300 1129 1340
rect 1169 1300 1179 1340
rect 1119 1290 1179 1300
rect 1504 1216 1536 1614
rect 1614 1986 1646 2600
rect 1898 2386 1930 2600
rect 1788 1986 1820 1996
rect 1774 1820 1788 1830
rect 1820 1820 1834 1830
rect 1774 1780 1784 1820
rect 1824 1780 1834 1820
rect 1774 1770 1788 1780
rect 1614 1604 1646 1614
rect 1820 1770 1834 1780
rect 1788 1604 1820 1614
rect 1898 1604 1930 1614
rect 2072 2386 2104 2396
rect 2072 1516 2104 1614
rect 2892 2386 2924 2396
rect 2892 1516 2924 1614
rect 3066 2386 3098 2600
rect 3066 1604 3098 1614
rect 3176 2386 3208 2396
rect 2072 1484 2924 1516
rect 2454 1350 2486 1484
rect 2440 1340 2500 1350
rect 2440 1300 2450 1340
rect 2490 1300 2500 1340
rect 2440 1290 2500 1300
rect 271 1184 281 1216
rect 313 1184 510 1216
rect 555 1184 565 1216
rect 597 1184 794 1216
rect 839 1184 849 1216
rect 881 1184 1417 1216
rect 1449 1184 1459 1216
rect 1504 1184 1701 1216
rect 1733 1184 1985 1216
rect 2017 1184 2027 1216
rect 194 684 226 694
rect 368 1066 400 1076
rect 74 532 126 538
rect 74 460 84 532
rect 116 460 126 532
rect 74 336 126 460
rect 74 264 84 336
rect 116 264 126 336
rect 74 258 126 264
rect 368 200 400 694
rect 478 866 510 1184
rect 478 684 510 694
rect 652 866 684 876
rect 652 200 684 694
rect 762 866 794 1184
rect 762 684 794 694
rect 936 866 968 876
rect 936 200 968 694
rect 1046 866 1078 1184
rect 1330 1066 1362 1076
rect 1046 684 1078 694
rect 1220 866 1252 876
rect 1220 200 1252 694
rect 1330 200 1362 694
rect 1504 1066 1536 1184
rect 2454 1050 2486 1290
rect 3176 1216 3208 1614
rect 3350 2386 3382 2600
rect 3350 1604 3382 1614
rect 3460 1986 3492 1996
rect 3460 1216 3492 1614
rect 3634 1986 3666 2600
rect 3634 1604 3666 1614
rect 3537 1304 3547 1336
rect 3579 1304 4492 1336
rect 2969 1184 2979 1216
rect 3011 1184 3208 1216
rect 3253 1184 3263 1216
rect 3295 1184 3492 1216
rect 3176 1066 3208 1184
rect 2074 1018 2084 1050
rect 2856 1018 2866 1050
rect 1504 684 1536 694
rect 1614 866 1646 876
rect 1788 866 1820 876
rect 1774 800 1788 810
rect 1820 800 1834 810
rect 1774 760 1784 800
rect 1824 760 1834 800
rect 1774 750 1788 760
rect 1614 200 1646 694
rect 1820 750 1834 760
rect 2074 694 2084 726
rect 2856 694 2866 726
rect 1788 684 1820 694
rect 2184 200 2216 694
rect 3176 684 3208 694
rect 3350 1066 3382 1076
rect 3350 200 3382 694
rect 3460 866 3492 1184
rect 3460 684 3492 694
rect 3634 866 3666 876
rect 3634 200 3666 694
rect 4186 532 4238 1304
rect 4440 1280 4492 1304
rect 4440 1248 4450 1280
rect 4482 1248 4492 1280
rect 4186 460 4196 532
rect 4228 460 4238 532
rect 4186 454 4238 460
rect 4344 1160 4376 1170
rect 4186 336 4238 342
rect 4186 320 4196 336
rect 4228 320 4238 336
rect 4186 280 4192 320
rect 4232 280 4238 320
rect 4186 264 4196 280
rect 4228 264 4238 280
rect 4186 258 4238 264
rect 4344 200 4376 234
rect 6028 1160 6060 1170
rect 6028 200 6060 234
rect 0 116 6200 200
rect 0 84 74 116
rect 6126 84 6200 116
rect 0 0 6200 84
<< via1 >>
rect 190 1300 230 1340
rect 1129 1336 1169 1340
rect 1129 1304 1133 1336
rect 1133 1304 1165 1336
rect 1165 1304 1169 1336
rect 1129 1300 1169 1304
rect 1784 1780 1788 1820
rect 1788 1780 1820 1820
rect 1820 1780 1824 1820
rect 2450 1300 2490 1340
rect 1784 760 1788 800
rect 1788 760 1820 800
rect 1820 760 1824 800
rect 4192 280 4196 320
rect 4196 280 4228 320
rect 4228 280 4232 320
<< metal2 >>
rect 1784 1820 1824 1830
rect 150 1340 270 1380
rect 150 1300 190 1340
rect 230 1300 270 1340
rect 150 1260 270 1300
rect 1089 1340 1209 1380
rect 1089 1300 1129 1340
rect 1169 1300 1209 1340
rect 1089 1260 1209 1300
rect 1784 800 1824 1780
rect 2410 1340 2530 1380
rect 2410 1300 2450 1340
rect 2490 1300 2530 1340
rect 2410 1260 2530 1300
rect 1784 320 1824 760
rect 1784 280 4192 320
rect 4232 280 4242 320
<< labels >>
rlabel metal2 1089 1260 1209 1380 0 STEP
port 1 nsew signal bidirectional
rlabel metal2 150 1260 270 1380 0 CLK
port 2 nsew signal bidirectional
rlabel metal2 2410 1260 2530 1380 0 BN
port 3 nsew signal bidirectional
rlabel metal1 0 2600 6200 2800 0 VIN
port 4 nsew power bidirectional
rlabel metal1 0 0 6200 200 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 6200 2800
string MASKHINTS_EXTBLOCK 34 214 4278 582
<< end >>
