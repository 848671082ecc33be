magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797926329
<< checkpaint >>
rect -1928 3086 2162 3090
rect -2000 -2000 2234 3086
rect -1928 -2036 2162 -2000
<< hvnmos >>
rect 72 0 162 1000
<< hvndiff >>
rect 0 986 72 1000
rect 0 14 18 986
rect 50 14 72 986
rect 0 0 72 14
rect 162 986 234 1000
rect 162 14 184 986
rect 216 14 234 986
rect 162 0 234 14
<< hvndiffc >>
rect 18 14 50 986
rect 184 14 216 986
<< poly >>
rect 72 1076 162 1090
rect 72 1044 101 1076
rect 133 1044 162 1076
rect 72 1000 162 1044
rect 72 -36 162 0
<< polycont >>
rect 101 1044 133 1076
<< metal1 >>
rect 0 1076 234 1086
rect 0 1044 101 1076
rect 133 1044 234 1076
rect 0 1034 234 1044
rect 0 986 60 996
rect 0 14 18 986
rect 50 14 60 986
rect 0 4 60 14
rect 174 986 234 996
rect 174 14 184 986
rect 216 14 234 986
rect 174 4 234 14
<< metal2 >>
rect 0 860 234 940
rect 0 660 234 740
rect 0 460 234 540
rect 0 260 234 340
rect 0 60 234 140
<< properties >>
string FIXED_BBOX 0 -80 234 1090
<< end >>
