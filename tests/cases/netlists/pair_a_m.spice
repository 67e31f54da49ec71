* pair_a_m  Both dummies as one card with m=2
.subckt pair DA DB GA GB S VSS
XM1 DA GA S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
XM2 DB GB S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
XM3 S S S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1 m=2
.ends
