* pair_a_dummies.inc  Dummy cards of pair_a_included.spice
XM3 S S S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
XM4 S S S VSS sg13_hv_nmos w=3.6u l=0.72u ng=1
