* pair_a_reordered  The same devices in another order and with other names
.subckt pair DA DB GA GB S VSS
XM7 S S S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
XM8 DB GB S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
XM9 S S S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
XM10 DA GA S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
.ends
