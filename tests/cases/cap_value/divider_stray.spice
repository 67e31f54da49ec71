* divider_stray.spice  A unit from G to a net that is not a port
.subckt capdiv ZP G VSS
XC1 ZP G cap_cmim w=9.08u l=9.08u
XC2 G VSS cap_cmim w=9.08u l=9.08u
XC3 G N1 cap_cmim w=9.08u l=9.08u
.ends capdiv
