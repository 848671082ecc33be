magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798035167
<< nwell >>
rect 0 1400 1300 2800
rect 100 270 1130 950
<< hvnmos >>
rect 475 1075 565 1275
rect 655 1075 745 1275
rect 835 1075 925 1275
<< hvpmos >>
rect 480 400 560 800
rect 660 400 740 800
rect 840 400 920 800
<< hvndiff >>
rect 400 1261 475 1275
rect 400 1089 414 1261
rect 446 1089 475 1261
rect 400 1075 475 1089
rect 565 1261 655 1275
rect 565 1089 594 1261
rect 626 1089 655 1261
rect 565 1075 655 1089
rect 745 1261 835 1275
rect 745 1089 774 1261
rect 806 1089 835 1261
rect 745 1075 835 1089
rect 925 1261 1000 1275
rect 925 1089 954 1261
rect 986 1089 1000 1261
rect 925 1075 1000 1089
<< hvpdiff >>
rect 400 786 480 800
rect 400 414 414 786
rect 446 414 480 786
rect 400 400 480 414
rect 560 786 660 800
rect 560 414 594 786
rect 626 414 660 786
rect 560 400 660 414
rect 740 786 840 800
rect 740 414 774 786
rect 806 414 840 786
rect 740 400 840 414
rect 920 786 1000 800
rect 920 414 954 786
rect 986 414 1000 786
rect 920 400 1000 414
<< hvndiffc >>
rect 414 1089 446 1261
rect 594 1089 626 1261
rect 774 1089 806 1261
rect 954 1089 986 1261
<< hvpdiffc >>
rect 414 414 446 786
rect 594 414 626 786
rect 774 414 806 786
rect 954 414 986 786
<< hvpsubdiff >>
rect 60 116 1240 130
rect 60 84 74 116
rect 1226 84 1240 116
rect 60 70 1240 84
<< hvnsubdiff >>
rect 124 2656 1176 2670
rect 124 2624 138 2656
rect 1162 2624 1176 2656
rect 124 2610 1176 2624
rect 230 786 300 800
rect 230 414 244 786
rect 286 414 300 786
rect 230 400 300 414
<< hvpsubdiffcont >>
rect 74 84 1226 116
<< hvnsubdiffcont >>
rect 138 2624 1162 2656
rect 244 414 286 786
<< poly >>
rect 475 1275 565 1311
rect 655 1275 745 1311
rect 835 1275 925 1311
rect 475 1039 565 1075
rect 655 1039 745 1075
rect 835 1039 925 1075
rect 480 953 560 1039
rect 480 921 504 953
rect 536 921 560 953
rect 480 800 560 921
rect 660 970 740 1039
rect 840 970 920 1039
rect 660 953 920 970
rect 660 921 684 953
rect 716 921 920 953
rect 660 905 920 921
rect 660 800 740 905
rect 840 800 920 905
rect 480 364 560 400
rect 660 364 740 400
rect 840 364 920 400
<< polycont >>
rect 504 921 536 953
rect 684 921 716 953
<< metal1 >>
rect 0 2656 1300 2800
rect 0 2624 138 2656
rect 1162 2624 1300 2656
rect 0 2600 1300 2624
rect 588 1315 1180 1375
rect 408 1261 452 1271
rect 408 1089 414 1261
rect 446 1089 452 1261
rect 408 890 452 1089
rect 588 1261 632 1315
rect 588 1089 594 1261
rect 626 1089 632 1261
rect 588 1079 632 1089
rect 768 1261 812 1271
rect 768 1089 774 1261
rect 806 1089 812 1261
rect 498 1030 542 1042
rect 498 990 500 1030
rect 540 990 542 1030
rect 498 953 542 990
rect 768 1030 812 1089
rect 948 1261 992 1315
rect 948 1089 954 1261
rect 986 1089 992 1261
rect 948 1079 992 1089
rect 768 990 770 1030
rect 810 990 812 1030
rect 498 921 504 953
rect 536 921 542 953
rect 498 911 542 921
rect 678 953 722 963
rect 678 921 684 953
rect 716 921 722 953
rect 408 850 410 890
rect 450 850 452 890
rect 234 786 296 796
rect 234 414 244 786
rect 286 414 296 786
rect 234 404 296 414
rect 408 786 452 850
rect 678 890 722 921
rect 678 850 680 890
rect 720 850 722 890
rect 678 838 722 850
rect 408 414 414 786
rect 446 414 452 786
rect 408 404 452 414
rect 588 786 632 796
rect 588 630 594 786
rect 626 630 632 786
rect 588 590 590 630
rect 630 590 632 630
rect 588 414 594 590
rect 626 414 632 590
rect 588 404 632 414
rect 768 786 812 990
rect 768 414 774 786
rect 806 414 812 786
rect 768 404 812 414
rect 948 786 992 796
rect 948 630 954 786
rect 986 630 992 786
rect 948 590 950 630
rect 990 590 992 630
rect 948 414 954 590
rect 986 414 992 590
rect 948 404 992 414
rect 1130 200 1180 1315
rect 0 116 1300 200
rect 0 84 74 116
rect 1226 84 1300 116
rect 0 0 1300 84
<< via1 >>
rect 500 990 540 1030
rect 770 990 810 1030
rect 410 850 450 890
rect 245 590 285 630
rect 680 850 720 890
rect 590 590 594 630
rect 594 590 626 630
rect 626 590 630 630
rect 950 590 954 630
rect 954 590 986 630
rect 986 590 990 630
<< metal2 >>
rect 190 1040 310 1070
rect 940 1040 1060 1070
rect 190 1030 550 1040
rect 190 990 500 1030
rect 540 990 550 1030
rect 190 980 550 990
rect 760 1030 1060 1040
rect 760 990 770 1030
rect 810 990 1060 1030
rect 760 980 1060 990
rect 190 950 310 980
rect 940 950 1060 980
rect 400 890 730 900
rect 400 850 410 890
rect 450 850 680 890
rect 720 850 730 890
rect 400 840 730 850
rect 0 630 1300 670
rect 0 590 245 630
rect 285 590 590 630
rect 630 590 950 630
rect 990 590 1300 630
rect 0 550 1300 590
<< labels >>
rlabel metal2 190 950 310 1070 0 READY_RUN
port 1 nsew signal bidirectional
rlabel metal2 940 950 1060 1070 0 READY
port 2 nsew signal bidirectional
rlabel metal2 0 550 1300 670 0 VDDL
port 3 nsew power bidirectional
rlabel metal1 0 2600 1300 2800 0 VIN
port 4 nsew power bidirectional
rlabel metal1 0 0 1300 200 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1300 2800
<< end >>
