magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798035086
<< nwell >>
rect 0 1400 4000 2800
<< hvnmos >>
rect 245 320 335 520
rect 425 320 515 520
rect 605 320 695 520
rect 785 320 875 520
rect 965 320 1055 520
rect 1325 320 1415 520
rect 1505 320 1595 520
rect 1685 320 1775 520
rect 2045 320 2135 520
rect 2225 320 2315 520
rect 2405 320 2495 520
rect 2585 320 2675 520
rect 2945 320 3035 520
rect 3125 320 3215 520
rect 3305 320 3395 520
rect 3485 320 3575 520
rect 3665 320 3755 520
<< hvpmos >>
rect 250 2080 330 2480
rect 430 2080 510 2480
rect 610 2080 690 2480
rect 790 2080 870 2480
rect 970 2080 1050 2480
rect 1330 2080 1410 2480
rect 1510 2080 1590 2480
rect 1690 2080 1770 2480
rect 2050 2080 2130 2480
rect 2230 2080 2310 2480
rect 2410 2080 2490 2480
rect 2590 2080 2670 2480
rect 2950 2080 3030 2480
rect 3130 2080 3210 2480
rect 3310 2080 3390 2480
rect 3490 2080 3570 2480
rect 3670 2080 3750 2480
<< hvndiff >>
rect 170 506 245 520
rect 170 334 184 506
rect 216 334 245 506
rect 170 320 245 334
rect 335 506 425 520
rect 335 334 364 506
rect 396 334 425 506
rect 335 320 425 334
rect 515 506 605 520
rect 515 334 544 506
rect 576 334 605 506
rect 515 320 605 334
rect 695 506 785 520
rect 695 334 724 506
rect 756 334 785 506
rect 695 320 785 334
rect 875 320 965 520
rect 1055 506 1130 520
rect 1055 334 1084 506
rect 1116 334 1130 506
rect 1055 320 1130 334
rect 1250 506 1325 520
rect 1250 334 1264 506
rect 1296 334 1325 506
rect 1250 320 1325 334
rect 1415 506 1505 520
rect 1415 334 1444 506
rect 1476 334 1505 506
rect 1415 320 1505 334
rect 1595 506 1685 520
rect 1595 334 1624 506
rect 1656 334 1685 506
rect 1595 320 1685 334
rect 1775 506 1850 520
rect 1775 334 1804 506
rect 1836 334 1850 506
rect 1775 320 1850 334
rect 1970 506 2045 520
rect 1970 334 1984 506
rect 2016 334 2045 506
rect 1970 320 2045 334
rect 2135 506 2225 520
rect 2135 334 2164 506
rect 2196 334 2225 506
rect 2135 320 2225 334
rect 2315 506 2405 520
rect 2315 334 2344 506
rect 2376 334 2405 506
rect 2315 320 2405 334
rect 2495 506 2585 520
rect 2495 334 2524 506
rect 2556 334 2585 506
rect 2495 320 2585 334
rect 2675 506 2750 520
rect 2675 334 2704 506
rect 2736 334 2750 506
rect 2675 320 2750 334
rect 2870 506 2945 520
rect 2870 334 2884 506
rect 2916 334 2945 506
rect 2870 320 2945 334
rect 3035 506 3125 520
rect 3035 334 3064 506
rect 3096 334 3125 506
rect 3035 320 3125 334
rect 3215 506 3305 520
rect 3215 334 3244 506
rect 3276 334 3305 506
rect 3215 320 3305 334
rect 3395 506 3485 520
rect 3395 334 3424 506
rect 3456 334 3485 506
rect 3395 320 3485 334
rect 3575 506 3665 520
rect 3575 334 3604 506
rect 3636 334 3665 506
rect 3575 320 3665 334
rect 3755 506 3830 520
rect 3755 334 3784 506
rect 3816 334 3830 506
rect 3755 320 3830 334
<< hvpdiff >>
rect 170 2466 250 2480
rect 170 2094 184 2466
rect 216 2094 250 2466
rect 170 2080 250 2094
rect 330 2080 430 2480
rect 510 2080 610 2480
rect 690 2466 790 2480
rect 690 2094 724 2466
rect 756 2094 790 2466
rect 690 2080 790 2094
rect 870 2466 970 2480
rect 870 2094 904 2466
rect 936 2094 970 2466
rect 870 2080 970 2094
rect 1050 2466 1130 2480
rect 1050 2094 1084 2466
rect 1116 2094 1130 2466
rect 1050 2080 1130 2094
rect 1250 2466 1330 2480
rect 1250 2094 1264 2466
rect 1296 2094 1330 2466
rect 1250 2080 1330 2094
rect 1410 2080 1510 2480
rect 1590 2466 1690 2480
rect 1590 2094 1624 2466
rect 1656 2094 1690 2466
rect 1590 2080 1690 2094
rect 1770 2466 1850 2480
rect 1770 2094 1804 2466
rect 1836 2094 1850 2466
rect 1770 2080 1850 2094
rect 1970 2466 2050 2480
rect 1970 2094 1984 2466
rect 2016 2094 2050 2466
rect 1970 2080 2050 2094
rect 2130 2466 2230 2480
rect 2130 2094 2164 2466
rect 2196 2094 2230 2466
rect 2130 2080 2230 2094
rect 2310 2466 2410 2480
rect 2310 2094 2344 2466
rect 2376 2094 2410 2466
rect 2310 2080 2410 2094
rect 2490 2080 2590 2480
rect 2670 2466 2750 2480
rect 2670 2094 2704 2466
rect 2736 2094 2750 2466
rect 2670 2080 2750 2094
rect 2870 2466 2950 2480
rect 2870 2094 2884 2466
rect 2916 2094 2950 2466
rect 2870 2080 2950 2094
rect 3030 2466 3130 2480
rect 3030 2094 3064 2466
rect 3096 2094 3130 2466
rect 3030 2080 3130 2094
rect 3210 2080 3310 2480
rect 3390 2080 3490 2480
rect 3570 2466 3670 2480
rect 3570 2094 3604 2466
rect 3636 2094 3670 2466
rect 3570 2080 3670 2094
rect 3750 2466 3830 2480
rect 3750 2094 3784 2466
rect 3816 2094 3830 2466
rect 3750 2080 3830 2094
<< hvndiffc >>
rect 184 334 216 506
rect 364 334 396 506
rect 544 334 576 506
rect 724 334 756 506
rect 1084 334 1116 506
rect 1264 334 1296 506
rect 1444 334 1476 506
rect 1624 334 1656 506
rect 1804 334 1836 506
rect 1984 334 2016 506
rect 2164 334 2196 506
rect 2344 334 2376 506
rect 2524 334 2556 506
rect 2704 334 2736 506
rect 2884 334 2916 506
rect 3064 334 3096 506
rect 3244 334 3276 506
rect 3424 334 3456 506
rect 3604 334 3636 506
rect 3784 334 3816 506
<< hvpdiffc >>
rect 184 2094 216 2466
rect 724 2094 756 2466
rect 904 2094 936 2466
rect 1084 2094 1116 2466
rect 1264 2094 1296 2466
rect 1624 2094 1656 2466
rect 1804 2094 1836 2466
rect 1984 2094 2016 2466
rect 2164 2094 2196 2466
rect 2344 2094 2376 2466
rect 2704 2094 2736 2466
rect 2884 2094 2916 2466
rect 3064 2094 3096 2466
rect 3604 2094 3636 2466
rect 3784 2094 3816 2466
<< hvpsubdiff >>
rect 60 116 3940 130
rect 60 84 74 116
rect 3926 84 3940 116
rect 60 70 3940 84
<< hvnsubdiff >>
rect 124 2656 3876 2670
rect 124 2624 138 2656
rect 3862 2624 3876 2656
rect 124 2610 3876 2624
<< hvpsubdiffcont >>
rect 74 84 3926 116
<< hvnsubdiffcont >>
rect 138 2624 3862 2656
<< poly >>
rect 250 2480 330 2516
rect 430 2480 510 2516
rect 610 2480 690 2516
rect 790 2480 870 2516
rect 970 2480 1050 2516
rect 1330 2480 1410 2516
rect 1510 2480 1590 2516
rect 1690 2480 1770 2516
rect 2050 2480 2130 2516
rect 2230 2480 2310 2516
rect 2410 2480 2490 2516
rect 2590 2480 2670 2516
rect 2950 2480 3030 2516
rect 3130 2480 3210 2516
rect 3310 2480 3390 2516
rect 3490 2480 3570 2516
rect 3670 2480 3750 2516
rect 250 716 330 2080
rect 250 684 274 716
rect 306 684 330 716
rect 250 556 330 684
rect 430 716 510 2080
rect 430 684 454 716
rect 486 684 510 716
rect 430 556 510 684
rect 610 716 690 2080
rect 610 684 634 716
rect 666 684 690 716
rect 610 556 690 684
rect 790 716 870 2080
rect 790 684 814 716
rect 846 684 870 716
rect 790 556 870 684
rect 970 716 1050 2080
rect 970 684 994 716
rect 1026 684 1050 716
rect 970 556 1050 684
rect 1330 716 1410 2080
rect 1330 684 1354 716
rect 1386 684 1410 716
rect 1330 556 1410 684
rect 1510 716 1590 2080
rect 1510 684 1534 716
rect 1566 684 1590 716
rect 1510 556 1590 684
rect 1690 716 1770 2080
rect 1690 684 1714 716
rect 1746 684 1770 716
rect 1690 556 1770 684
rect 2050 745 2130 2080
rect 2230 745 2310 2080
rect 2050 716 2310 745
rect 2050 684 2074 716
rect 2106 684 2310 716
rect 2050 655 2310 684
rect 2050 556 2130 655
rect 2230 556 2310 655
rect 2410 716 2490 2080
rect 2410 684 2434 716
rect 2466 684 2490 716
rect 2410 556 2490 684
rect 2590 716 2670 2080
rect 2590 684 2614 716
rect 2646 684 2670 716
rect 2590 556 2670 684
rect 2950 716 3030 2080
rect 2950 684 2974 716
rect 3006 684 3030 716
rect 2950 556 3030 684
rect 3130 716 3210 2080
rect 3130 684 3154 716
rect 3186 684 3210 716
rect 3130 556 3210 684
rect 3310 716 3390 2080
rect 3310 684 3334 716
rect 3366 684 3390 716
rect 3310 556 3390 684
rect 3490 716 3570 2080
rect 3490 684 3514 716
rect 3546 684 3570 716
rect 3490 556 3570 684
rect 3670 716 3750 2080
rect 3670 684 3694 716
rect 3726 684 3750 716
rect 3670 556 3750 684
rect 245 520 335 556
rect 425 520 515 556
rect 605 520 695 556
rect 785 520 875 556
rect 965 520 1055 556
rect 1325 520 1415 556
rect 1505 520 1595 556
rect 1685 520 1775 556
rect 2045 520 2135 556
rect 2225 520 2315 556
rect 2405 520 2495 556
rect 2585 520 2675 556
rect 2945 520 3035 556
rect 3125 520 3215 556
rect 3305 520 3395 556
rect 3485 520 3575 556
rect 3665 520 3755 556
rect 245 284 335 320
rect 425 284 515 320
rect 605 284 695 320
rect 785 284 875 320
rect 965 284 1055 320
rect 1325 284 1415 320
rect 1505 284 1595 320
rect 1685 284 1775 320
rect 2045 284 2135 320
rect 2225 284 2315 320
rect 2405 284 2495 320
rect 2585 284 2675 320
rect 2945 284 3035 320
rect 3125 284 3215 320
rect 3305 284 3395 320
rect 3485 284 3575 320
rect 3665 284 3755 320
<< polycont >>
rect 274 684 306 716
rect 454 684 486 716
rect 634 684 666 716
rect 814 684 846 716
rect 994 684 1026 716
rect 1354 684 1386 716
rect 1534 684 1566 716
rect 1714 684 1746 716
rect 2074 684 2106 716
rect 2434 684 2466 716
rect 2614 684 2646 716
rect 2974 684 3006 716
rect 3154 684 3186 716
rect 3334 684 3366 716
rect 3514 684 3546 716
rect 3694 684 3726 716
<< metal1 >>
rect 0 2656 4000 2800
rect 0 2624 138 2656
rect 3862 2624 4000 2656
rect 0 2600 4000 2624
rect 178 2466 222 2476
rect 178 2094 184 2466
rect 216 2094 222 2466
rect 178 860 222 2094
rect 718 2466 762 2600
rect 718 2094 724 2466
rect 756 2094 762 2466
rect 718 2084 762 2094
rect 898 2466 942 2476
rect 898 2094 904 2466
rect 936 2094 942 2466
rect 628 1280 672 1292
rect 628 1240 630 1280
rect 670 1240 672 1280
rect 448 1140 492 1152
rect 448 1100 450 1140
rect 490 1100 492 1140
rect 178 820 180 860
rect 220 820 222 860
rect 178 506 222 820
rect 268 1000 312 1012
rect 268 960 270 1000
rect 310 960 312 1000
rect 268 716 312 960
rect 268 684 274 716
rect 306 684 312 716
rect 268 674 312 684
rect 448 716 492 1100
rect 448 684 454 716
rect 486 684 492 716
rect 448 674 492 684
rect 538 860 582 872
rect 538 820 540 860
rect 580 820 582 860
rect 178 334 184 506
rect 216 334 222 506
rect 178 324 222 334
rect 358 506 402 516
rect 358 334 364 506
rect 396 334 402 506
rect 358 200 402 334
rect 538 506 582 820
rect 628 716 672 1240
rect 898 1280 942 2094
rect 1078 2466 1122 2600
rect 1078 2094 1084 2466
rect 1116 2094 1122 2466
rect 1078 2084 1122 2094
rect 1258 2466 1302 2476
rect 1258 2094 1264 2466
rect 1296 2094 1302 2466
rect 898 1240 900 1280
rect 940 1240 942 1280
rect 898 1228 942 1240
rect 1078 1280 1122 1292
rect 1078 1240 1080 1280
rect 1120 1240 1122 1280
rect 628 684 634 716
rect 666 684 672 716
rect 628 674 672 684
rect 808 1140 852 1152
rect 808 1100 810 1140
rect 850 1100 852 1140
rect 808 716 852 1100
rect 808 684 814 716
rect 846 684 852 716
rect 808 674 852 684
rect 988 860 1032 872
rect 988 820 990 860
rect 1030 820 1032 860
rect 988 716 1032 820
rect 988 684 994 716
rect 1026 684 1032 716
rect 988 674 1032 684
rect 538 334 544 506
rect 576 334 582 506
rect 538 324 582 334
rect 718 506 762 516
rect 718 334 724 506
rect 756 334 762 506
rect 718 200 762 334
rect 1078 506 1122 1240
rect 1258 1280 1302 2094
rect 1618 2466 1662 2600
rect 1618 2094 1624 2466
rect 1656 2094 1662 2466
rect 1618 2084 1662 2094
rect 1798 2466 1842 2476
rect 1798 2094 1804 2466
rect 1836 2094 1842 2466
rect 1258 1240 1260 1280
rect 1300 1240 1302 1280
rect 1258 1228 1302 1240
rect 1348 1420 1392 1432
rect 1348 1380 1350 1420
rect 1390 1380 1392 1420
rect 1348 716 1392 1380
rect 1348 684 1354 716
rect 1386 684 1392 716
rect 1348 674 1392 684
rect 1528 1420 1572 1432
rect 1528 1380 1530 1420
rect 1570 1380 1572 1420
rect 1528 716 1572 1380
rect 1798 1280 1842 2094
rect 1978 2466 2022 2600
rect 1978 2094 1984 2466
rect 2016 2094 2022 2466
rect 1978 2084 2022 2094
rect 2158 2466 2202 2476
rect 2158 2094 2164 2466
rect 2196 2094 2202 2466
rect 2158 1420 2202 2094
rect 2338 2466 2382 2600
rect 2338 2094 2344 2466
rect 2376 2094 2382 2466
rect 2338 2084 2382 2094
rect 2698 2466 2742 2476
rect 2698 2094 2704 2466
rect 2736 2094 2742 2466
rect 2158 1380 2160 1420
rect 2200 1380 2202 1420
rect 1798 1240 1800 1280
rect 1840 1240 1842 1280
rect 1528 684 1534 716
rect 1566 684 1572 716
rect 1528 674 1572 684
rect 1708 860 1752 872
rect 1708 820 1710 860
rect 1750 820 1752 860
rect 1708 716 1752 820
rect 1708 684 1714 716
rect 1746 684 1752 716
rect 1708 674 1752 684
rect 1078 334 1084 506
rect 1116 334 1122 506
rect 1078 324 1122 334
rect 1258 570 1662 630
rect 1258 506 1302 570
rect 1258 334 1264 506
rect 1296 334 1302 506
rect 1258 324 1302 334
rect 1438 506 1482 516
rect 1438 334 1444 506
rect 1476 334 1482 506
rect 1438 200 1482 334
rect 1618 506 1662 570
rect 1618 334 1624 506
rect 1656 334 1662 506
rect 1618 324 1662 334
rect 1798 506 1842 1240
rect 2068 1280 2112 1292
rect 2068 1240 2070 1280
rect 2110 1240 2112 1280
rect 2068 716 2112 1240
rect 2068 684 2074 716
rect 2106 684 2112 716
rect 2068 674 2112 684
rect 1798 334 1804 506
rect 1836 334 1842 506
rect 1798 324 1842 334
rect 1978 506 2022 516
rect 1978 334 1984 506
rect 2016 334 2022 506
rect 1978 200 2022 334
rect 2158 506 2202 1380
rect 2428 1420 2472 1432
rect 2428 1380 2430 1420
rect 2470 1380 2472 1420
rect 2428 716 2472 1380
rect 2608 1000 2652 1012
rect 2608 960 2610 1000
rect 2650 960 2652 1000
rect 2428 684 2434 716
rect 2466 684 2472 716
rect 2428 674 2472 684
rect 2518 860 2562 872
rect 2518 820 2520 860
rect 2560 820 2562 860
rect 2158 334 2164 506
rect 2196 334 2202 506
rect 2158 324 2202 334
rect 2338 506 2382 516
rect 2338 334 2344 506
rect 2376 334 2382 506
rect 2338 200 2382 334
rect 2518 506 2562 820
rect 2608 716 2652 960
rect 2698 860 2742 2094
rect 2698 820 2700 860
rect 2740 820 2742 860
rect 2698 808 2742 820
rect 2878 2466 2922 2476
rect 2878 2094 2884 2466
rect 2916 2094 2922 2466
rect 2878 860 2922 2094
rect 3058 2466 3102 2600
rect 3058 2094 3064 2466
rect 3096 2094 3102 2466
rect 3058 2084 3102 2094
rect 3598 2466 3642 2476
rect 3598 2094 3604 2466
rect 3636 2094 3642 2466
rect 2878 820 2880 860
rect 2920 820 2922 860
rect 2608 684 2614 716
rect 2646 684 2652 716
rect 2608 674 2652 684
rect 2518 334 2524 506
rect 2556 334 2562 506
rect 2518 324 2562 334
rect 2698 506 2742 516
rect 2698 334 2704 506
rect 2736 334 2742 506
rect 2698 200 2742 334
rect 2878 506 2922 820
rect 2968 1420 3012 1432
rect 2968 1380 2970 1420
rect 3010 1380 3012 1420
rect 2968 716 3012 1380
rect 3598 1420 3642 2094
rect 3778 2466 3822 2600
rect 3778 2094 3784 2466
rect 3816 2094 3822 2466
rect 3778 2084 3822 2094
rect 3598 1380 3600 1420
rect 3640 1380 3642 1420
rect 3598 1368 3642 1380
rect 3778 1420 3822 1432
rect 3778 1380 3780 1420
rect 3820 1380 3822 1420
rect 3688 1280 3732 1292
rect 3688 1240 3690 1280
rect 3730 1240 3732 1280
rect 3328 1140 3372 1152
rect 3328 1100 3330 1140
rect 3370 1100 3372 1140
rect 2968 684 2974 716
rect 3006 684 3012 716
rect 2968 674 3012 684
rect 3148 860 3192 872
rect 3148 820 3150 860
rect 3190 820 3192 860
rect 3148 716 3192 820
rect 3148 684 3154 716
rect 3186 684 3192 716
rect 3148 674 3192 684
rect 3328 716 3372 1100
rect 3328 684 3334 716
rect 3366 684 3372 716
rect 3328 674 3372 684
rect 3508 1000 3552 1012
rect 3508 960 3510 1000
rect 3550 960 3552 1000
rect 3508 716 3552 960
rect 3508 684 3514 716
rect 3546 684 3552 716
rect 3508 674 3552 684
rect 3688 716 3732 1240
rect 3688 684 3694 716
rect 3726 684 3732 716
rect 3688 674 3732 684
rect 3238 570 3642 630
rect 2878 334 2884 506
rect 2916 334 2922 506
rect 2878 324 2922 334
rect 3058 506 3102 516
rect 3058 334 3064 506
rect 3096 334 3102 506
rect 3058 200 3102 334
rect 3238 506 3282 570
rect 3238 334 3244 506
rect 3276 334 3282 506
rect 3238 324 3282 334
rect 3418 506 3462 516
rect 3418 334 3424 506
rect 3456 334 3462 506
rect 3418 200 3462 334
rect 3598 506 3642 570
rect 3598 334 3604 506
rect 3636 334 3642 506
rect 3598 324 3642 334
rect 3778 506 3822 1380
rect 3778 334 3784 506
rect 3816 334 3822 506
rect 3778 324 3822 334
rect 0 116 4000 200
rect 0 84 74 116
rect 3926 84 4000 116
rect 0 0 4000 84
<< via1 >>
rect 630 1240 670 1280
rect 450 1100 490 1140
rect 180 820 220 860
rect 270 960 310 1000
rect 540 820 580 860
rect 900 1240 940 1280
rect 1080 1240 1120 1280
rect 810 1100 850 1140
rect 990 820 1030 860
rect 1260 1240 1300 1280
rect 1350 1380 1390 1420
rect 1530 1380 1570 1420
rect 2160 1380 2200 1420
rect 1800 1240 1840 1280
rect 1710 820 1750 860
rect 2070 1240 2110 1280
rect 2430 1380 2470 1420
rect 2610 960 2650 1000
rect 2520 820 2560 860
rect 2700 820 2740 860
rect 2880 820 2920 860
rect 2970 1380 3010 1420
rect 3600 1380 3640 1420
rect 3780 1380 3820 1420
rect 3690 1240 3730 1280
rect 3330 1100 3370 1140
rect 3150 820 3190 860
rect 3510 960 3550 1000
<< metal2 >>
rect 1340 1420 1460 1460
rect 1690 1430 1810 1460
rect 2940 1430 3060 1460
rect 1340 1380 1350 1420
rect 1390 1380 1460 1420
rect 1340 1340 1460 1380
rect 1520 1420 2480 1430
rect 1520 1380 1530 1420
rect 1570 1380 2160 1420
rect 2200 1380 2430 1420
rect 2470 1380 2480 1420
rect 1520 1370 2480 1380
rect 2940 1420 3830 1430
rect 2940 1380 2970 1420
rect 3010 1380 3600 1420
rect 3640 1380 3780 1420
rect 3820 1380 3830 1420
rect 2940 1370 3830 1380
rect 1690 1340 1810 1370
rect 2940 1340 3060 1370
rect 640 1290 760 1320
rect 1020 1290 1140 1320
rect 620 1280 760 1290
rect 620 1240 630 1280
rect 670 1240 760 1280
rect 620 1230 760 1240
rect 890 1280 1140 1290
rect 890 1240 900 1280
rect 940 1240 1080 1280
rect 1120 1240 1140 1280
rect 890 1230 1140 1240
rect 1250 1280 3740 1290
rect 1250 1240 1260 1280
rect 1300 1240 1800 1280
rect 1840 1240 2070 1280
rect 2110 1240 3690 1280
rect 3730 1240 3740 1280
rect 1250 1230 3740 1240
rect 640 1200 760 1230
rect 1020 1200 1140 1230
rect 290 1150 410 1180
rect 2040 1150 2160 1180
rect 290 1140 500 1150
rect 290 1100 450 1140
rect 490 1100 500 1140
rect 290 1090 500 1100
rect 800 1140 3380 1150
rect 800 1100 810 1140
rect 850 1100 3330 1140
rect 3370 1100 3380 1140
rect 800 1090 3380 1100
rect 290 1060 410 1090
rect 2040 1060 2160 1090
rect 3390 1010 3510 1040
rect 260 1000 3560 1010
rect 260 960 270 1000
rect 310 960 2610 1000
rect 2650 960 3510 1000
rect 3550 960 3560 1000
rect 260 950 3560 960
rect 3390 920 3510 950
rect 2540 870 2660 900
rect 170 860 1760 870
rect 170 820 180 860
rect 220 820 540 860
rect 580 820 990 860
rect 1030 820 1710 860
rect 1750 820 1760 860
rect 170 810 1760 820
rect 2510 860 2750 870
rect 2510 820 2520 860
rect 2560 820 2700 860
rect 2740 820 2750 860
rect 2510 810 2750 820
rect 2870 860 3200 870
rect 2870 820 2880 860
rect 2920 820 3150 860
rect 3190 820 3200 860
rect 2870 810 3200 820
rect 2540 780 2660 810
<< labels >>
rlabel metal2 3390 920 3510 1040 0 RESET
port 1 nsew signal bidirectional
rlabel metal2 290 1060 410 1180 0 VDDL_LOW
port 2 nsew signal bidirectional
rlabel metal2 640 1200 760 1320 0 TRIP
port 3 nsew signal bidirectional
rlabel metal2 2040 1060 2160 1180 0 SETTLED
port 4 nsew signal bidirectional
rlabel metal2 1340 1340 1460 1460 0 DONE
port 5 nsew signal bidirectional
rlabel metal2 2540 780 2660 900 0 START
port 6 nsew signal bidirectional
rlabel metal2 1690 1340 1810 1460 0 RUN
port 7 nsew signal bidirectional
rlabel metal2 1020 1200 1140 1320 0 COUNT_CLEAR
port 8 nsew signal bidirectional
rlabel metal2 2940 1340 3060 1460 0 READY_RUN
port 9 nsew signal bidirectional
rlabel metal1 0 2600 4000 2800 0 VIN
port 10 nsew power bidirectional
rlabel metal1 0 0 4000 200 0 VSS
port 11 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 4000 2800
<< end >>
