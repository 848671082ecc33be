magic
tech ihp-sg13g2
timestamp 1797926329
<< metal1 >>
rect 0 0 200 200
<< labels >>
rlabel metal1 0 0 two 200 0 A
port 1 nsew signal bidirectional
<< end >>
