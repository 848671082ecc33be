magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798035359
<< nwell >>
rect 0 1400 4600 2800
<< hvnmos >>
rect 332 980 732 1260
rect 992 980 1082 1080
rect 1312 980 1712 1040
rect 200 780 4200 840
rect 200 560 4200 620
rect 400 380 4400 440
<< hvpmos >>
rect 200 1840 290 1940
rect 672 1840 762 1940
rect 1172 1840 1262 1940
rect 200 1540 4200 1600
<< hvndiff >>
rect 260 1246 332 1260
rect 260 994 274 1246
rect 306 994 332 1246
rect 260 980 332 994
rect 732 1246 804 1260
rect 732 994 758 1246
rect 790 994 804 1246
rect 732 980 804 994
rect 920 1066 992 1080
rect 920 994 934 1066
rect 966 994 992 1066
rect 920 980 992 994
rect 1082 1066 1154 1080
rect 1082 994 1108 1066
rect 1140 994 1154 1066
rect 1082 980 1154 994
rect 1240 1026 1312 1040
rect 1240 994 1254 1026
rect 1286 994 1312 1026
rect 1240 980 1312 994
rect 1712 1026 1784 1040
rect 1712 994 1738 1026
rect 1770 994 1784 1026
rect 1712 980 1784 994
rect 128 826 200 840
rect 128 794 142 826
rect 174 794 200 826
rect 128 780 200 794
rect 4200 826 4272 840
rect 4200 794 4226 826
rect 4258 794 4272 826
rect 4200 780 4272 794
rect 128 606 200 620
rect 128 574 142 606
rect 174 574 200 606
rect 128 560 200 574
rect 4200 606 4272 620
rect 4200 574 4226 606
rect 4258 574 4272 606
rect 4200 560 4272 574
rect 328 426 400 440
rect 328 394 342 426
rect 374 394 400 426
rect 328 380 400 394
rect 4400 426 4472 440
rect 4400 394 4426 426
rect 4458 394 4472 426
rect 4400 380 4472 394
<< hvpdiff >>
rect 128 1926 200 1940
rect 128 1854 142 1926
rect 174 1854 200 1926
rect 128 1840 200 1854
rect 290 1926 362 1940
rect 290 1854 316 1926
rect 348 1854 362 1926
rect 290 1840 362 1854
rect 600 1926 672 1940
rect 600 1854 614 1926
rect 646 1854 672 1926
rect 600 1840 672 1854
rect 762 1926 834 1940
rect 762 1854 788 1926
rect 820 1854 834 1926
rect 762 1840 834 1854
rect 1100 1926 1172 1940
rect 1100 1854 1114 1926
rect 1146 1854 1172 1926
rect 1100 1840 1172 1854
rect 1262 1926 1334 1940
rect 1262 1854 1288 1926
rect 1320 1854 1334 1926
rect 1262 1840 1334 1854
rect 128 1586 200 1600
rect 128 1554 142 1586
rect 174 1554 200 1586
rect 128 1540 200 1554
rect 4200 1586 4272 1600
rect 4200 1554 4226 1586
rect 4258 1554 4272 1586
rect 4200 1540 4272 1554
<< hvndiffc >>
rect 274 994 306 1246
rect 758 994 790 1246
rect 934 994 966 1066
rect 1108 994 1140 1066
rect 1254 994 1286 1026
rect 1738 994 1770 1026
rect 142 794 174 826
rect 4226 794 4258 826
rect 142 574 174 606
rect 4226 574 4258 606
rect 342 394 374 426
rect 4426 394 4458 426
<< hvpdiffc >>
rect 142 1854 174 1926
rect 316 1854 348 1926
rect 614 1854 646 1926
rect 788 1854 820 1926
rect 1114 1854 1146 1926
rect 1288 1854 1320 1926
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
rect 200 2176 290 2210
rect 200 2144 229 2176
rect 261 2144 290 2176
rect 200 1940 290 2144
rect 672 2066 762 2100
rect 672 2034 701 2066
rect 733 2034 762 2066
rect 672 1940 762 2034
rect 1172 1940 1262 1976
rect 200 1804 290 1840
rect 672 1804 762 1840
rect 1172 1746 1262 1840
rect 1172 1714 1201 1746
rect 1233 1714 1262 1746
rect 1172 1680 1262 1714
rect 4060 1698 4152 1728
rect 4060 1666 4090 1698
rect 4122 1666 4152 1698
rect 4060 1636 4152 1666
rect 200 1600 4200 1636
rect 200 1504 4200 1540
rect 332 1348 732 1380
rect 332 1316 516 1348
rect 548 1316 732 1348
rect 332 1260 732 1316
rect 992 1348 1082 1380
rect 992 1316 1021 1348
rect 1053 1316 1082 1348
rect 992 1080 1082 1316
rect 1466 1166 1558 1196
rect 1466 1134 1496 1166
rect 1528 1134 1558 1166
rect 1466 1076 1558 1134
rect 1312 1040 1712 1076
rect 332 944 732 980
rect 992 944 1082 980
rect 1312 944 1712 980
rect 200 840 4200 876
rect 200 716 4200 780
rect 200 684 284 716
rect 316 684 4200 716
rect 200 620 4200 684
rect 200 524 4200 560
rect 400 440 4400 476
rect 400 344 4400 380
rect 4308 314 4400 344
rect 4308 282 4338 314
rect 4370 282 4400 314
rect 4308 252 4400 282
<< polycont >>
rect 229 2144 261 2176
rect 701 2034 733 2066
rect 1201 1714 1233 1746
rect 4090 1666 4122 1698
rect 516 1316 548 1348
rect 1021 1316 1053 1348
rect 1496 1134 1528 1166
rect 284 684 316 716
rect 4338 282 4370 314
<< metal1 >>
rect 0 2656 4600 2800
rect 0 2624 138 2656
rect 4462 2624 4600 2656
rect 0 2600 4600 2624
rect 215 2180 275 2190
rect 215 2140 225 2180
rect 265 2140 275 2180
rect 215 2130 275 2140
rect 142 1926 174 1936
rect 142 1586 174 1854
rect 316 1926 348 2600
rect 687 2066 747 2076
rect 687 2034 701 2066
rect 733 2034 747 2066
rect 687 2010 747 2034
rect 687 1970 697 2010
rect 737 1970 747 2010
rect 687 1960 747 1970
rect 316 1844 348 1854
rect 614 1926 646 1936
rect 142 1544 174 1554
rect 614 1756 646 1854
rect 788 1926 820 2600
rect 788 1844 820 1854
rect 1114 1926 1146 2600
rect 1114 1844 1146 1854
rect 1288 1926 1320 1936
rect 1320 1910 1410 1920
rect 1320 1870 1360 1910
rect 1400 1870 1410 1910
rect 1320 1860 1410 1870
rect 1288 1844 1320 1854
rect 614 1746 1243 1756
rect 614 1714 1201 1746
rect 1233 1714 1243 1746
rect 614 1704 1243 1714
rect 4370 1708 4430 1712
rect 614 1358 646 1704
rect 4080 1702 4430 1708
rect 4080 1698 4380 1702
rect 4080 1666 4090 1698
rect 4122 1666 4380 1698
rect 4080 1662 4380 1666
rect 4420 1662 4430 1702
rect 4080 1656 4430 1662
rect 4226 1586 4258 1656
rect 4370 1652 4430 1656
rect 4226 1544 4258 1554
rect 142 1348 1770 1358
rect 142 1316 516 1348
rect 548 1316 1021 1348
rect 1053 1316 1770 1348
rect 142 1306 1770 1316
rect 142 826 174 1306
rect 274 1246 306 1256
rect 274 944 306 994
rect 758 1246 790 1256
rect 1350 1176 1410 1180
rect 1108 1170 1538 1176
rect 1108 1130 1360 1170
rect 1400 1166 1538 1170
rect 1400 1134 1496 1166
rect 1528 1134 1538 1166
rect 1400 1130 1538 1134
rect 1108 1124 1538 1130
rect 758 944 790 994
rect 934 1066 966 1076
rect 934 944 966 994
rect 1108 1066 1140 1124
rect 1350 1120 1410 1124
rect 1108 984 1140 994
rect 1254 1026 1286 1036
rect 1254 944 1286 994
rect 1738 1026 1770 1306
rect 1738 984 1770 994
rect 260 934 1286 944
rect 260 894 270 934
rect 310 894 1286 934
rect 260 884 1286 894
rect 142 784 174 794
rect 4226 826 4258 836
rect 142 716 326 726
rect 142 684 284 716
rect 316 684 326 716
rect 142 674 326 684
rect 142 606 174 674
rect 142 516 174 574
rect 4226 606 4258 794
rect 142 484 374 516
rect 342 426 374 484
rect 342 384 374 394
rect 4226 200 4258 574
rect 4426 426 4458 436
rect 4426 328 4458 394
rect 4370 324 4458 328
rect 4328 318 4458 324
rect 4328 314 4380 318
rect 4328 282 4338 314
rect 4370 282 4380 314
rect 4328 278 4380 282
rect 4420 278 4458 318
rect 4328 272 4458 278
rect 4370 268 4430 272
rect 0 120 4600 200
rect 0 116 270 120
rect 310 116 4600 120
rect 0 84 74 116
rect 4526 84 4600 116
rect 0 80 270 84
rect 310 80 4600 84
rect 0 0 4600 80
<< via1 >>
rect 225 2176 265 2180
rect 225 2144 229 2176
rect 229 2144 261 2176
rect 261 2144 265 2176
rect 225 2140 265 2144
rect 697 1970 737 2010
rect 1360 1870 1400 1910
rect 4380 1662 4420 1702
rect 1360 1130 1400 1170
rect 270 894 310 934
rect 4380 278 4420 318
rect 270 116 310 120
rect 270 84 310 116
rect 270 80 310 84
<< metal2 >>
rect 215 2180 275 2190
rect 215 2140 225 2180
rect 265 2140 1400 2180
rect 215 2130 275 2140
rect 657 2010 777 2050
rect 657 1970 697 2010
rect 737 1970 777 2010
rect 657 1930 777 1970
rect 1360 1920 1400 2140
rect 1350 1910 1410 1920
rect 1350 1870 1360 1910
rect 1400 1870 1410 1910
rect 1350 1860 1410 1870
rect 1360 1460 1400 1860
rect 4370 1702 4430 1712
rect 4370 1662 4380 1702
rect 4420 1662 4430 1702
rect 4370 1652 4430 1662
rect 1320 1340 1440 1460
rect 1360 1180 1400 1340
rect 1350 1170 1410 1180
rect 1350 1130 1360 1170
rect 1400 1130 1410 1170
rect 1350 1120 1410 1130
rect 260 934 320 944
rect 260 894 270 934
rect 310 894 320 934
rect 260 884 320 894
rect 270 130 310 884
rect 4380 328 4420 1652
rect 4370 318 4430 328
rect 4370 278 4380 318
rect 4420 278 4430 318
rect 4370 268 4430 278
rect 260 120 320 130
rect 260 80 270 120
rect 310 80 320 120
rect 260 70 320 80
<< labels >>
rlabel metal2 657 1930 777 2050 0 BN
port 1 nsew signal bidirectional
rlabel metal2 1320 1340 1440 1460 0 TRIP
port 2 nsew signal bidirectional
rlabel metal1 0 2600 4600 2800 0 VIN
port 3 nsew power bidirectional
rlabel metal1 0 0 270 200 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 4600 2800
<< end >>
