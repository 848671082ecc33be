magic
tech ihp-sg13g2
timestamp 1797926329
<< checkpaint >>
rect -1062 -1062 1102 1102
<< nwell >>
rect -62 -62 102 102
<< metal1 >>
rect 0 0 40 40
<< properties >>
string FIXED_BBOX 0 0 40 40
<< end >>
