magic
tech ihp-sg13g2
timestamp 0
<< psubdiff >>
rect 0 0 1030 30
rect 0 0 30
<< end >>
