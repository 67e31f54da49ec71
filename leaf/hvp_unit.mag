magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -62 -162 202 422
<< hvpdiff >>
rect 0 0 140 360
<< hvnsubdiff >>
rect 0 -100 140 -60
<< poly >>
rect 34 -18 106 405
<< hvpmos >>
rect 34 0 106 360
<< hvpdiffc >>
rect 7 7 23 353
rect 117 7 133 353
<< hvnsubdiffcont >>
rect 62 -88 78 -72
<< polycont >>
rect 62 380 78 396
<< metal1 >>
rect 2 2 28 760
rect 112 2 138 760
rect 57 375 83 760
rect 0 -95 140 -65
<< labels >>
rlabel metal1 2 2 28 760 0 S
port 1 nsew
rlabel metal1 57 375 83 760 0 G
port 2 nsew
rlabel metal1 112 2 138 760 0 D
port 3 nsew
rlabel metal1 0 -95 140 -65 0 B
port 4 nsew
<< end >>
