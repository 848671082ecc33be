magic
tech ihp-sg13g2
timestamp 1797926329
<< checkpaint >>
rect -1000 -1000 1100 1040
<< hvpsubdiff >>
rect 0 28 100 40
rect 0 12 9 28
rect 91 12 100 28
rect 0 0 100 12
<< hvpsubdiffcont >>
rect 9 12 91 28
<< metal1 >>
rect 0 28 100 40
rect 0 12 9 28
rect 91 12 100 28
rect 0 0 100 12
<< properties >>
string FIXED_BBOX 0 0 100 40
<< end >>
