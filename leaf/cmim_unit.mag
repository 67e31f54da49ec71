magic
tech ihp-sg13g2
timestamp 0
<< metal5 >>
rect -60 -60 968 968
<< mimcapcontact >>
rect 0 0 908 908
<< labels >>
rlabel metal6 0 0 908 908 0 PLUS
port 1 nsew
rlabel metal5 -60 -60 0 968 0 MINUS
port 2 nsew
<< end >>
