* pair_a_included  pair_a with its dummies read from another file
.subckt pair DA DB GA GB S VSS
XM1 DA GA S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
XM2 DB GB S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
.include "pair_a_dummies.inc"
.ends
