magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797980218
<< checkpaint >>
rect -2000 -2000 2600 4800
<< nwell >>
rect 0 1400 600 2800
<< hvnmos >>
rect 212 300 302 500
<< hvpmos >>
rect 212 1530 302 1930
<< hvndiff >>
rect 140 486 212 500
rect 140 314 154 486
rect 186 314 212 486
rect 140 300 212 314
rect 302 486 374 500
rect 302 314 328 486
rect 360 314 374 486
rect 302 300 374 314
<< hvpdiff >>
rect 140 1916 212 1930
rect 140 1544 154 1916
rect 186 1544 212 1916
rect 140 1530 212 1544
rect 302 1916 374 1930
rect 302 1544 328 1916
rect 360 1544 374 1916
rect 302 1530 374 1544
<< hvndiffc >>
rect 154 314 186 486
rect 328 314 360 486
<< hvpdiffc >>
rect 154 1544 186 1916
rect 328 1544 360 1916
<< hvpsubdiff >>
rect 60 126 540 140
rect 60 74 74 126
rect 526 74 540 126
rect 60 60 540 74
<< hvnsubdiff >>
rect 130 2656 470 2670
rect 130 2610 144 2656
rect 456 2610 470 2656
rect 130 2570 470 2610
<< hvpsubdiffcont >>
rect 74 74 526 126
<< hvnsubdiffcont >>
rect 144 2610 456 2656
<< poly >>
rect 212 1930 302 1966
rect 212 856 302 1530
rect 212 824 241 856
rect 273 824 302 856
rect 212 500 302 824
rect 212 264 302 300
<< polycont >>
rect 241 824 273 856
<< metal1 >>
rect 0 2656 600 2800
rect 0 2610 144 2656
rect 456 2610 600 2656
rect 0 2600 600 2610
rect 144 1916 196 2600
rect 144 1544 154 1916
rect 186 1544 196 1916
rect 144 1534 196 1544
rect 318 1916 370 1926
rect 318 1544 328 1916
rect 360 1544 370 1916
rect 318 1160 370 1544
rect 318 1120 324 1160
rect 364 1120 370 1160
rect 110 856 277 866
rect 110 824 241 856
rect 273 824 277 856
rect 110 780 277 824
rect 110 740 130 780
rect 170 740 277 780
rect 110 710 277 740
rect 144 486 196 500
rect 144 314 154 486
rect 186 314 196 486
rect 144 200 196 314
rect 318 486 370 1120
rect 318 314 328 486
rect 360 314 370 486
rect 318 304 370 314
rect 0 126 600 200
rect 0 74 74 126
rect 526 74 600 126
rect 0 0 600 74
<< via1 >>
rect 324 1120 364 1160
rect 130 740 170 780
<< metal2 >>
rect 284 1160 404 1200
rect 284 1120 324 1160
rect 364 1120 404 1160
rect 284 1080 404 1120
rect 90 780 210 820
rect 90 740 130 780
rect 170 740 210 780
rect 90 700 210 740
<< labels >>
rlabel metal2 90 700 210 820 0 A
port 1 nsew signal bidirectional
rlabel metal2 284 1080 404 1200 0 Y
port 2 nsew signal bidirectional
rlabel metal1 0 2600 600 2800 0 VIN
port 3 nsew power bidirectional
rlabel metal1 0 0 600 200 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 600 2800
<< end >>
