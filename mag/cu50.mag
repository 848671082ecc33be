magic
tech ihp-sg13g2
timestamp 1797975543
<< checkpaint >>
rect -970 -970 6150 6200
<< metal5 >>
rect 30 30 5150 5200
<< mimcapcontact >>
rect 90 140 5090 5140
<< properties >>
string FIXED_BBOX 0 0 5180 5240
<< end >>
