* pair_a_continued  pair_a with continuation lines, inline comments and spaced sizes
.subckt pair DA DB
+ GA GB S VSS
XM1 DA GA S VSS sg13_hv_nmos w = 3.6u l=0.72u ng=1 $ device A
XM2 DB GB S VSS sg13_hv_nmos
+ w=3.6u l=0.72u ng=1 ; device B
XM3 S S S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
XM4 S S S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
.ends
