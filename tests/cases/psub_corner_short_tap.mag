magic
tech ihp-sg13g2
timestamp 1797926329
<< checkpaint >>
rect -1000 -1000 1040 1040
<< hvpsubdiff >>
rect 0 0 39 39
<< metal1 >>
rect 0 0 40 40
<< properties >>
string FIXED_BBOX 0 0 40 40
<< end >>
