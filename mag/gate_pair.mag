magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798018386
<< nwell >>
rect 0 1400 6000 2800
<< hvnmos >>
rect 225 320 315 520
rect 775 320 865 720
rect 955 320 1045 720
rect 1135 320 1225 520
rect 1315 320 1405 720
rect 1795 320 1885 720
rect 1975 320 2065 720
rect 2335 320 2425 720
rect 3475 320 3565 720
rect 3655 320 3745 720
rect 3835 320 3925 520
rect 4015 320 4105 720
rect 4495 320 4585 720
rect 4675 320 4765 720
rect 5035 320 5125 720
<< hvpmos >>
rect 225 2080 315 2480
rect 775 2080 865 2480
rect 955 2080 1045 2480
rect 1135 2280 1225 2480
rect 1315 2080 1405 2480
rect 1795 1680 1885 2480
rect 1975 1680 2065 2480
rect 2335 1680 2425 2480
rect 3475 2080 3565 2480
rect 3655 2080 3745 2480
rect 3835 2280 3925 2480
rect 4015 2080 4105 2480
rect 4495 1680 4585 2480
rect 4675 1680 4765 2480
rect 5035 1680 5125 2480
<< hvndiff >>
rect 700 706 775 720
rect 150 506 225 520
rect 150 334 164 506
rect 196 334 225 506
rect 150 320 225 334
rect 315 506 390 520
rect 315 334 344 506
rect 376 334 390 506
rect 315 320 390 334
rect 700 334 714 706
rect 746 334 775 706
rect 700 320 775 334
rect 865 320 955 720
rect 1045 706 1120 720
rect 1045 334 1074 706
rect 1106 520 1120 706
rect 1240 706 1315 720
rect 1240 520 1254 706
rect 1106 334 1135 520
rect 1045 320 1135 334
rect 1225 334 1254 520
rect 1286 334 1315 706
rect 1225 320 1315 334
rect 1405 706 1480 720
rect 1405 334 1434 706
rect 1466 334 1480 706
rect 1405 320 1480 334
rect 1720 706 1795 720
rect 1720 334 1734 706
rect 1766 334 1795 706
rect 1720 320 1795 334
rect 1885 706 1975 720
rect 1885 334 1914 706
rect 1946 334 1975 706
rect 1885 320 1975 334
rect 2065 706 2140 720
rect 2065 334 2094 706
rect 2126 334 2140 706
rect 2065 320 2140 334
rect 2260 706 2335 720
rect 2260 334 2274 706
rect 2306 334 2335 706
rect 2260 320 2335 334
rect 2425 706 2500 720
rect 2425 334 2454 706
rect 2486 334 2500 706
rect 2425 320 2500 334
rect 3400 706 3475 720
rect 3400 334 3414 706
rect 3446 334 3475 706
rect 3400 320 3475 334
rect 3565 320 3655 720
rect 3745 706 3820 720
rect 3745 334 3774 706
rect 3806 520 3820 706
rect 3940 706 4015 720
rect 3940 520 3954 706
rect 3806 334 3835 520
rect 3745 320 3835 334
rect 3925 334 3954 520
rect 3986 334 4015 706
rect 3925 320 4015 334
rect 4105 706 4180 720
rect 4105 334 4134 706
rect 4166 334 4180 706
rect 4105 320 4180 334
rect 4420 706 4495 720
rect 4420 334 4434 706
rect 4466 334 4495 706
rect 4420 320 4495 334
rect 4585 706 4675 720
rect 4585 334 4614 706
rect 4646 334 4675 706
rect 4585 320 4675 334
rect 4765 706 4840 720
rect 4765 334 4794 706
rect 4826 334 4840 706
rect 4765 320 4840 334
rect 4960 706 5035 720
rect 4960 334 4974 706
rect 5006 334 5035 706
rect 4960 320 5035 334
rect 5125 706 5200 720
rect 5125 334 5154 706
rect 5186 334 5200 706
rect 5125 320 5200 334
<< hvpdiff >>
rect 150 2466 225 2480
rect 150 2094 164 2466
rect 196 2094 225 2466
rect 150 2080 225 2094
rect 315 2466 390 2480
rect 315 2094 344 2466
rect 376 2094 390 2466
rect 315 2080 390 2094
rect 700 2466 775 2480
rect 700 2094 714 2466
rect 746 2094 775 2466
rect 700 2080 775 2094
rect 865 2466 955 2480
rect 865 2094 894 2466
rect 926 2094 955 2466
rect 865 2080 955 2094
rect 1045 2466 1135 2480
rect 1045 2094 1074 2466
rect 1106 2280 1135 2466
rect 1225 2280 1315 2480
rect 1106 2094 1120 2280
rect 1045 2080 1120 2094
rect 1255 2080 1315 2280
rect 1405 2466 1480 2480
rect 1405 2094 1434 2466
rect 1466 2094 1480 2466
rect 1405 2080 1480 2094
rect 1720 2466 1795 2480
rect 1720 1694 1734 2466
rect 1766 1694 1795 2466
rect 1720 1680 1795 1694
rect 1885 2466 1975 2480
rect 1885 1694 1914 2466
rect 1946 1694 1975 2466
rect 1885 1680 1975 1694
rect 2065 2466 2140 2480
rect 2065 1694 2094 2466
rect 2126 1694 2140 2466
rect 2065 1680 2140 1694
rect 2260 2466 2335 2480
rect 2260 1694 2274 2466
rect 2306 1694 2335 2466
rect 2260 1680 2335 1694
rect 2425 2466 2500 2480
rect 2425 1694 2454 2466
rect 2486 1694 2500 2466
rect 3400 2466 3475 2480
rect 3400 2094 3414 2466
rect 3446 2094 3475 2466
rect 3400 2080 3475 2094
rect 3565 2466 3655 2480
rect 3565 2094 3594 2466
rect 3626 2094 3655 2466
rect 3565 2080 3655 2094
rect 3745 2466 3835 2480
rect 3745 2094 3774 2466
rect 3806 2280 3835 2466
rect 3925 2280 4015 2480
rect 3806 2094 3820 2280
rect 3745 2080 3820 2094
rect 2425 1680 2500 1694
rect 3955 2080 4015 2280
rect 4105 2466 4180 2480
rect 4105 2094 4134 2466
rect 4166 2094 4180 2466
rect 4105 2080 4180 2094
rect 4420 2466 4495 2480
rect 4420 1694 4434 2466
rect 4466 1694 4495 2466
rect 4420 1680 4495 1694
rect 4585 2466 4675 2480
rect 4585 1694 4614 2466
rect 4646 1694 4675 2466
rect 4585 1680 4675 1694
rect 4765 2466 4840 2480
rect 4765 1694 4794 2466
rect 4826 1694 4840 2466
rect 4765 1680 4840 1694
rect 4960 2466 5035 2480
rect 4960 1694 4974 2466
rect 5006 1694 5035 2466
rect 4960 1680 5035 1694
rect 5125 2466 5200 2480
rect 5125 1694 5154 2466
rect 5186 1694 5200 2466
rect 5125 1680 5200 1694
<< hvndiffc >>
rect 164 334 196 506
rect 344 334 376 506
rect 714 334 746 706
rect 1074 334 1106 706
rect 1254 334 1286 706
rect 1434 334 1466 706
rect 1734 334 1766 706
rect 1914 334 1946 706
rect 2094 334 2126 706
rect 2274 334 2306 706
rect 2454 334 2486 706
rect 3414 334 3446 706
rect 3774 334 3806 706
rect 3954 334 3986 706
rect 4134 334 4166 706
rect 4434 334 4466 706
rect 4614 334 4646 706
rect 4794 334 4826 706
rect 4974 334 5006 706
rect 5154 334 5186 706
<< hvpdiffc >>
rect 164 2094 196 2466
rect 344 2094 376 2466
rect 714 2094 746 2466
rect 894 2094 926 2466
rect 1074 2094 1106 2466
rect 1434 2094 1466 2466
rect 1734 1694 1766 2466
rect 1914 1694 1946 2466
rect 2094 1694 2126 2466
rect 2274 1694 2306 2466
rect 2454 1694 2486 2466
rect 3414 2094 3446 2466
rect 3594 2094 3626 2466
rect 3774 2094 3806 2466
rect 4134 2094 4166 2466
rect 4434 1694 4466 2466
rect 4614 1694 4646 2466
rect 4794 1694 4826 2466
rect 4974 1694 5006 2466
rect 5154 1694 5186 2466
<< hvpsubdiff >>
rect 60 116 5940 130
rect 60 84 74 116
rect 5926 84 5940 116
rect 60 70 5940 84
<< hvnsubdiff >>
rect 124 2656 5876 2670
rect 124 2624 138 2656
rect 5862 2624 5876 2656
rect 124 2610 5876 2624
<< hvpsubdiffcont >>
rect 74 84 5926 116
<< hvnsubdiffcont >>
rect 138 2624 5862 2656
<< poly >>
rect 225 2480 315 2516
rect 775 2480 865 2516
rect 955 2480 1045 2516
rect 1135 2480 1225 2516
rect 1315 2480 1405 2516
rect 1795 2480 1885 2516
rect 1975 2480 2065 2516
rect 2335 2480 2425 2516
rect 3475 2480 3565 2516
rect 3655 2480 3745 2516
rect 3835 2480 3925 2516
rect 4015 2480 4105 2516
rect 4495 2480 4585 2516
rect 4675 2480 4765 2516
rect 5035 2480 5125 2516
rect 225 1466 315 2080
rect 225 1434 254 1466
rect 286 1434 315 1466
rect 225 520 315 1434
rect 775 1466 865 2080
rect 775 1434 804 1466
rect 836 1434 865 1466
rect 775 720 865 1434
rect 955 1466 1045 2080
rect 955 1434 984 1466
rect 1016 1434 1045 1466
rect 955 720 1045 1434
rect 1135 1466 1225 2280
rect 1135 1434 1164 1466
rect 1196 1434 1225 1466
rect 1135 520 1225 1434
rect 1315 1466 1405 2080
rect 1795 1630 1885 1680
rect 1975 1630 2065 1680
rect 1570 1616 2065 1630
rect 1570 1584 1584 1616
rect 1616 1584 2065 1616
rect 1570 1570 2065 1584
rect 1315 1434 1344 1466
rect 1376 1434 1405 1466
rect 1315 720 1405 1434
rect 1795 720 1885 1570
rect 1975 720 2065 1570
rect 2335 1396 2425 1680
rect 2335 1364 2364 1396
rect 2396 1364 2425 1396
rect 2335 720 2425 1364
rect 3475 1466 3565 2080
rect 3475 1434 3504 1466
rect 3536 1434 3565 1466
rect 3475 720 3565 1434
rect 3655 1466 3745 2080
rect 3655 1434 3684 1466
rect 3716 1434 3745 1466
rect 3655 720 3745 1434
rect 3835 1466 3925 2280
rect 3835 1434 3864 1466
rect 3896 1434 3925 1466
rect 3835 520 3925 1434
rect 4015 1466 4105 2080
rect 4495 1630 4585 1680
rect 4675 1630 4765 1680
rect 4270 1616 4765 1630
rect 4270 1584 4284 1616
rect 4316 1584 4765 1616
rect 4270 1570 4765 1584
rect 4015 1434 4044 1466
rect 4076 1434 4105 1466
rect 4015 720 4105 1434
rect 4495 720 4585 1570
rect 4675 720 4765 1570
rect 5035 1396 5125 1680
rect 5035 1364 5064 1396
rect 5096 1364 5125 1396
rect 5035 720 5125 1364
rect 225 284 315 320
rect 775 284 865 320
rect 955 284 1045 320
rect 1135 284 1225 320
rect 1315 284 1405 320
rect 1795 284 1885 320
rect 1975 284 2065 320
rect 2335 284 2425 320
rect 3475 284 3565 320
rect 3655 284 3745 320
rect 3835 284 3925 320
rect 4015 284 4105 320
rect 4495 284 4585 320
rect 4675 284 4765 320
rect 5035 284 5125 320
<< polycont >>
rect 254 1434 286 1466
rect 804 1434 836 1466
rect 984 1434 1016 1466
rect 1164 1434 1196 1466
rect 1584 1584 1616 1616
rect 1344 1434 1376 1466
rect 2364 1364 2396 1396
rect 3504 1434 3536 1466
rect 3684 1434 3716 1466
rect 3864 1434 3896 1466
rect 4284 1584 4316 1616
rect 4044 1434 4076 1466
rect 5064 1364 5096 1396
<< metal1 >>
rect 0 2656 6000 2800
rect 0 2624 138 2656
rect 5862 2624 6000 2656
rect 0 2600 6000 2624
rect 158 2466 202 2600
rect 158 2094 164 2466
rect 196 2094 202 2466
rect 158 2084 202 2094
rect 338 2466 382 2476
rect 338 2094 344 2466
rect 376 2094 382 2466
rect 248 1466 292 1476
rect 248 1434 254 1466
rect 286 1434 292 1466
rect 248 1180 292 1434
rect 248 1140 250 1180
rect 290 1140 292 1180
rect 248 1128 292 1140
rect 338 1320 382 2094
rect 708 2466 752 2600
rect 708 2094 714 2466
rect 746 2094 752 2466
rect 708 2084 752 2094
rect 888 2466 932 2476
rect 888 2094 894 2466
rect 926 2094 932 2466
rect 888 1930 932 2094
rect 1068 2466 1112 2600
rect 1068 2094 1074 2466
rect 1106 2094 1112 2466
rect 1068 2084 1112 2094
rect 1428 2466 1472 2476
rect 1428 2094 1434 2466
rect 1466 2094 1472 2466
rect 1428 1930 1472 2094
rect 1728 2466 1772 2476
rect 338 1280 340 1320
rect 380 1280 382 1320
rect 158 506 202 516
rect 158 334 164 506
rect 196 334 202 506
rect 158 200 202 334
rect 338 506 382 1280
rect 338 334 344 506
rect 376 334 382 506
rect 338 324 382 334
rect 708 1880 1622 1930
rect 708 706 752 1880
rect 1578 1616 1622 1880
rect 1578 1584 1584 1616
rect 1616 1584 1622 1616
rect 1578 1574 1622 1584
rect 1728 1694 1734 2466
rect 1766 1694 1772 2466
rect 1728 1476 1772 1694
rect 1908 2466 1952 2600
rect 1908 1694 1914 2466
rect 1946 1694 1952 2466
rect 1908 1684 1952 1694
rect 2088 2466 2132 2476
rect 2088 1694 2094 2466
rect 2126 1694 2132 2466
rect 798 1466 842 1476
rect 798 1434 804 1466
rect 836 1434 842 1466
rect 798 1320 842 1434
rect 798 1280 800 1320
rect 840 1280 842 1320
rect 798 1268 842 1280
rect 978 1466 1022 1476
rect 978 1434 984 1466
rect 1016 1434 1022 1466
rect 978 900 1022 1434
rect 1158 1466 1202 1476
rect 1158 1434 1164 1466
rect 1196 1434 1202 1466
rect 1158 1040 1202 1434
rect 1338 1466 1772 1476
rect 1338 1434 1344 1466
rect 1376 1434 1772 1466
rect 1338 1424 1772 1434
rect 1158 1000 1160 1040
rect 1200 1000 1202 1040
rect 1158 988 1202 1000
rect 1728 1320 1772 1424
rect 1728 1280 1730 1320
rect 1770 1280 1772 1320
rect 978 860 980 900
rect 1020 860 1022 900
rect 978 848 1022 860
rect 708 334 714 706
rect 746 334 752 706
rect 708 324 752 334
rect 1068 770 1472 830
rect 1068 706 1112 770
rect 1068 334 1074 706
rect 1106 334 1112 706
rect 1068 324 1112 334
rect 1248 706 1292 716
rect 1248 334 1254 706
rect 1286 334 1292 706
rect 1248 200 1292 334
rect 1428 706 1472 770
rect 1428 334 1434 706
rect 1466 334 1472 706
rect 1428 324 1472 334
rect 1728 706 1772 1280
rect 2088 1500 2132 1694
rect 2268 2466 2312 2600
rect 2268 1694 2274 2466
rect 2306 1694 2312 2466
rect 2268 1684 2312 1694
rect 2448 2466 2492 2476
rect 2448 1694 2454 2466
rect 2486 1694 2492 2466
rect 3408 2466 3452 2600
rect 3408 2094 3414 2466
rect 3446 2094 3452 2466
rect 3408 2084 3452 2094
rect 3588 2466 3632 2476
rect 3588 2094 3594 2466
rect 3626 2094 3632 2466
rect 3588 1930 3632 2094
rect 3768 2466 3812 2600
rect 3768 2094 3774 2466
rect 3806 2094 3812 2466
rect 3768 2084 3812 2094
rect 4128 2466 4172 2476
rect 4128 2094 4134 2466
rect 4166 2094 4172 2466
rect 4128 1930 4172 2094
rect 4428 2466 4472 2476
rect 2088 1460 2090 1500
rect 2130 1460 2132 1500
rect 1728 334 1734 706
rect 1766 334 1772 706
rect 1728 324 1772 334
rect 1908 706 1952 716
rect 1908 334 1914 706
rect 1946 334 1952 706
rect 1908 200 1952 334
rect 2088 706 2132 1460
rect 2448 1500 2492 1694
rect 2448 1460 2450 1500
rect 2490 1460 2492 1500
rect 2358 1396 2402 1406
rect 2358 1364 2364 1396
rect 2396 1364 2402 1396
rect 2358 1320 2402 1364
rect 2358 1280 2360 1320
rect 2400 1280 2402 1320
rect 2358 1268 2402 1280
rect 2088 334 2094 706
rect 2126 334 2132 706
rect 2088 324 2132 334
rect 2268 706 2312 716
rect 2268 334 2274 706
rect 2306 334 2312 706
rect 2268 200 2312 334
rect 2448 706 2492 1460
rect 2448 334 2454 706
rect 2486 334 2492 706
rect 2448 324 2492 334
rect 3408 1880 4322 1930
rect 3408 706 3452 1880
rect 4278 1616 4322 1880
rect 4278 1584 4284 1616
rect 4316 1584 4322 1616
rect 4278 1574 4322 1584
rect 4428 1694 4434 2466
rect 4466 1694 4472 2466
rect 4428 1476 4472 1694
rect 4608 2466 4652 2600
rect 4608 1694 4614 2466
rect 4646 1694 4652 2466
rect 4608 1684 4652 1694
rect 4788 2466 4832 2476
rect 4788 1694 4794 2466
rect 4826 1694 4832 2466
rect 3498 1466 3542 1476
rect 3498 1434 3504 1466
rect 3536 1434 3542 1466
rect 3498 1180 3542 1434
rect 3498 1140 3500 1180
rect 3540 1140 3542 1180
rect 3498 1128 3542 1140
rect 3678 1466 3722 1476
rect 3678 1434 3684 1466
rect 3716 1434 3722 1466
rect 3678 900 3722 1434
rect 3858 1466 3902 1476
rect 3858 1434 3864 1466
rect 3896 1434 3902 1466
rect 3858 1040 3902 1434
rect 4038 1466 4472 1476
rect 4038 1434 4044 1466
rect 4076 1434 4472 1466
rect 4038 1424 4472 1434
rect 3858 1000 3860 1040
rect 3900 1000 3902 1040
rect 3858 988 3902 1000
rect 4428 1320 4472 1424
rect 4428 1280 4430 1320
rect 4470 1280 4472 1320
rect 3678 860 3680 900
rect 3720 860 3722 900
rect 3678 848 3722 860
rect 3408 334 3414 706
rect 3446 334 3452 706
rect 3408 324 3452 334
rect 3768 770 4172 830
rect 3768 706 3812 770
rect 3768 334 3774 706
rect 3806 334 3812 706
rect 3768 324 3812 334
rect 3948 706 3992 716
rect 3948 334 3954 706
rect 3986 334 3992 706
rect 3948 200 3992 334
rect 4128 706 4172 770
rect 4128 334 4134 706
rect 4166 334 4172 706
rect 4128 324 4172 334
rect 4428 706 4472 1280
rect 4788 1500 4832 1694
rect 4968 2466 5012 2600
rect 4968 1694 4974 2466
rect 5006 1694 5012 2466
rect 4968 1684 5012 1694
rect 5148 2466 5192 2476
rect 5148 1694 5154 2466
rect 5186 1694 5192 2466
rect 4788 1460 4790 1500
rect 4830 1460 4832 1500
rect 4428 334 4434 706
rect 4466 334 4472 706
rect 4428 324 4472 334
rect 4608 706 4652 716
rect 4608 334 4614 706
rect 4646 334 4652 706
rect 4608 200 4652 334
rect 4788 706 4832 1460
rect 5148 1500 5192 1694
rect 5148 1460 5150 1500
rect 5190 1460 5192 1500
rect 5058 1396 5102 1406
rect 5058 1364 5064 1396
rect 5096 1364 5102 1396
rect 5058 1320 5102 1364
rect 5058 1280 5060 1320
rect 5100 1280 5102 1320
rect 5058 1268 5102 1280
rect 4788 334 4794 706
rect 4826 334 4832 706
rect 4788 324 4832 334
rect 4968 706 5012 716
rect 4968 334 4974 706
rect 5006 334 5012 706
rect 4968 200 5012 334
rect 5148 706 5192 1460
rect 5148 334 5154 706
rect 5186 334 5192 706
rect 5148 324 5192 334
rect 0 116 6000 200
rect 0 84 74 116
rect 5926 84 6000 116
rect 0 0 6000 84
<< via1 >>
rect 250 1140 290 1180
rect 340 1280 380 1320
rect 800 1280 840 1320
rect 1160 1000 1200 1040
rect 1730 1280 1770 1320
rect 980 860 1020 900
rect 2090 1460 2130 1500
rect 2450 1460 2490 1500
rect 2360 1280 2400 1320
rect 3500 1140 3540 1180
rect 3860 1000 3900 1040
rect 4430 1280 4470 1320
rect 3680 860 3720 900
rect 4790 1460 4830 1500
rect 5150 1460 5190 1500
rect 5060 1280 5100 1320
<< metal2 >>
rect 2050 1500 2170 1540
rect 2050 1460 2090 1500
rect 2130 1460 2170 1500
rect 2050 1420 2170 1460
rect 2410 1500 2530 1540
rect 2410 1460 2450 1500
rect 2490 1460 2530 1500
rect 2410 1420 2530 1460
rect 4750 1500 4870 1540
rect 4750 1460 4790 1500
rect 4830 1460 4870 1500
rect 4750 1420 4870 1460
rect 5110 1500 5230 1540
rect 5110 1460 5150 1500
rect 5190 1460 5230 1500
rect 5110 1420 5230 1460
rect 330 1320 850 1330
rect 330 1280 340 1320
rect 380 1280 800 1320
rect 840 1280 850 1320
rect 330 1270 850 1280
rect 1720 1320 2410 1330
rect 1720 1280 1730 1320
rect 1770 1280 2360 1320
rect 2400 1280 2410 1320
rect 1720 1270 2410 1280
rect 4420 1320 5110 1330
rect 4420 1280 4430 1320
rect 4470 1280 5060 1320
rect 5100 1280 5110 1320
rect 4420 1270 5110 1280
rect 210 1190 330 1220
rect 210 1180 3550 1190
rect 210 1140 250 1180
rect 290 1140 3500 1180
rect 3540 1140 3550 1180
rect 210 1130 3550 1140
rect 210 1100 330 1130
rect 870 1050 990 1080
rect 870 1040 3910 1050
rect 870 1000 1160 1040
rect 1200 1000 3860 1040
rect 3900 1000 3910 1040
rect 870 990 3910 1000
rect 870 960 990 990
rect 540 910 660 940
rect 540 900 3730 910
rect 540 860 980 900
rect 1020 860 3680 900
rect 3720 860 3730 900
rect 540 850 3730 860
rect 540 820 660 850
<< labels >>
rlabel metal2 210 1100 330 1220 0 Q
port 1 nsew signal input
rlabel metal2 540 820 660 940 0 RUN
port 2 nsew signal input
rlabel metal2 870 960 990 1080 0 BN
port 3 nsew signal input
rlabel metal2 2050 1420 2170 1540 0 GN0
port 4 nsew signal output
rlabel metal2 2410 1420 2530 1540 0 GP0
port 5 nsew signal output
rlabel metal2 4750 1420 4870 1540 0 GN1
port 6 nsew signal output
rlabel metal2 5110 1420 5230 1540 0 GP1
port 7 nsew signal output
rlabel metal1 0 2600 6000 2800 0 VIN
port 8 nsew power bidirectional
rlabel metal1 0 0 6000 200 0 VSS
port 9 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 6000 2800
<< end >>
