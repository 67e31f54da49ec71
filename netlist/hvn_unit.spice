* hvn_unit  One sg13_hv_nmos unit finger with its substrate tie
.subckt hvn_unit S G D B
XM1 D G S B sg13_hv_nmos w=3.6u l=0.72u ng=1
.ends
