* one_finger.spice  One hv_nmos unit finger, a study-driver test cell
.subckt one_finger D G S B
XM1 D G S B sg13_hv_nmos w=3.6u l=0.72u ng=1
.ends
