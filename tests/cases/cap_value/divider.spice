* divider.spice  Two units in series, ZP to G to VSS
.subckt capdiv ZP G VSS
XC1 ZP G cap_cmim w=9.08u l=9.08u
XC2 G VSS cap_cmim w=9.08u l=9.08u
.ends capdiv
