* hvp_unit  One sg13_hv_pmos unit finger with its well tie
.subckt hvp_unit S G D B
XM1 D G S B sg13_hv_pmos w=3.6u l=0.72u ng=1
.ends
