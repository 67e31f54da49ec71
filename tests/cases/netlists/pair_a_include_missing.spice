* pair_a_include_missing  pair_a including a file that is not there
.subckt pair DA DB GA GB S VSS
XM1 DA GA S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
XM2 DB GB S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
.include absent_dummies.inc
.ends
