magic
tech ihp-sg13g2
timestamp 1797976506
<< checkpaint >>
rect -970 4090 6150 6190
rect -742 1150 5922 4090
rect -970 -950 6150 1150
<< hvnmos >>
rect 374 162 4806 5078
<< hvndiff >>
rect 338 5071 374 5078
rect 338 169 347 5071
rect 363 169 374 5071
rect 338 162 374 169
rect 4806 5071 4842 5078
rect 4806 169 4817 5071
rect 4833 169 4842 5071
rect 4806 162 4842 169
<< hvndiffc >>
rect 347 169 363 5071
rect 4817 169 4833 5071
<< hvpsubdiff >>
rect 258 5066 298 5078
rect 258 174 270 5066
rect 286 174 298 5066
rect 258 162 298 174
rect 4882 5066 4922 5078
rect 4882 174 4894 5066
rect 4910 174 4922 5066
rect 4882 162 4922 174
<< hvpsubdiffcont >>
rect 270 174 286 5066
rect 4894 174 4910 5066
<< poly >>
rect 374 5108 4806 5115
rect 374 5092 406 5108
rect 4774 5092 4806 5108
rect 374 5078 4806 5092
rect 374 142 4806 162
<< polycont >>
rect 406 5092 4774 5108
<< metal1 >>
rect 396 5184 4784 5190
rect 396 5114 406 5184
rect 4774 5114 4784 5184
rect 396 5108 4784 5114
rect 396 5092 406 5108
rect 4774 5092 4784 5108
rect 396 5087 4784 5092
rect 258 5071 368 5078
rect 258 5066 347 5071
rect 258 174 270 5066
rect 286 174 347 5066
rect 258 169 347 174
rect 363 169 368 5071
rect 258 117 368 169
rect 258 60 266 117
rect 360 60 368 117
rect 258 50 368 60
rect 4812 5071 4922 5078
rect 4812 169 4817 5071
rect 4833 5066 4922 5071
rect 4833 174 4894 5066
rect 4910 174 4922 5066
rect 4833 169 4922 174
rect 4812 117 4922 169
rect 4812 60 4820 117
rect 4914 60 4922 117
rect 4812 50 4922 60
<< via1 >>
rect 406 5114 4774 5184
rect 266 60 360 117
rect 4820 60 4914 117
<< metal2 >>
rect 30 5184 5150 5190
rect 30 5114 406 5184
rect 4774 5114 5150 5184
rect 30 5090 5150 5114
rect 30 117 5150 150
rect 30 60 266 117
rect 360 60 4820 117
rect 4914 60 5150 117
rect 30 50 5150 60
<< labels >>
rlabel metal2 30 5090 5150 5190 0 TOP
port 1 nsew signal bidirectional
rlabel metal2 30 50 5150 150 0 BOTTOM
port 2 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 5180 5240
<< end >>
