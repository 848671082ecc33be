magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797926329
<< metal1 >>
rect 0 0 401 400
<< metal2 >>
rect 600 0 800 400
<< metal3 >>
rect 0 600 800 801
<< labels >>
rlabel metal1 0 0 401 400 0 P
port 1 nsew power output
flabel metal2 s 600 0 800 400 0 FreeSans 80 0 0 0 P
port 1 nsew power output
rlabel metal3 100 600 700 801 0 Q
port 2 nsew
rlabel metal3 0 600 100 700 0 note
<< end >>
