magic
tech ihp-sg13g2
timestamp 1797926329
<< checkpaint >>
rect -1062 -1062 1174 1562
<< nwell >>
rect -62 -62 174 562
<< hvpmos >>
rect 36 0 76 500
<< hvpdiff >>
rect 0 493 36 500
rect 0 7 9 493
rect 25 7 36 493
rect 0 0 36 7
rect 76 493 112 500
rect 76 7 87 493
rect 103 7 112 493
rect 76 0 112 7
<< hvpdiffc >>
rect 9 7 25 493
rect 87 7 103 493
<< poly >>
rect 36 538 76 545
rect 36 522 48 538
rect 64 522 76 538
rect 36 500 76 522
rect 36 -18 76 0
<< polycont >>
rect 48 522 64 538
<< metal1 >>
rect 0 538 112 543
rect 0 522 48 538
rect 64 522 112 538
rect 0 517 112 522
rect 0 493 30 498
rect 0 7 9 493
rect 25 7 30 493
rect 0 2 30 7
rect 82 493 112 498
rect 82 7 87 493
rect 103 7 112 493
rect 82 2 112 7
<< metal2 >>
rect 0 430 112 470
rect 0 330 112 370
rect 0 230 112 270
rect 0 130 112 170
rect 0 30 112 70
<< properties >>
string FIXED_BBOX 0 -40 112 545
<< end >>
