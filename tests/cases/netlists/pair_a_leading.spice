* pair_a_leading  A continuation line first
+ DA
.subckt pair DA DB GA GB S VSS
XM1 DA GA S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
XM2 DB GB S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
XM3 S S S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
XM4 S S S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
.ends
