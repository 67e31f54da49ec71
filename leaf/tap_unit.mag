magic
tech ihp-sg13g2
timestamp 0
<< hvpsubdiff >>
rect 0 0 34 60
<< hvpsubdiffcont >>
rect 9 22 25 38
<< metal1 >>
rect 0 15 34 45
<< labels >>
rlabel metal1 0 15 34 45 0 VSS
port 1 nsew
<< end >>
