magic
tech ihp-sg13g2
timestamp 0
<< psubdiff >>
rect 0 0 1030 30
use rc_nowhere  u1
timestamp 0
transform 1 0 0 0 1 0
box 0 0 100 100
<< end >>
