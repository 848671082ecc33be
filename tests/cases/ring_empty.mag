magic
tech ihp-sg13g2
timestamp 1797926329
<< end >>
