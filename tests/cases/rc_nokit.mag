magic
tech nokit
timestamp 0
<< psubdiff >>
rect 0 0 1030 30
<< end >>
