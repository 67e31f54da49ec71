* divider_value.spice  A wiring capacitor given by a parameter
.subckt capdiv ZP G VSS
XC1 ZP G cap_cmim w=9.08u l=9.08u
XC2 G VSS cap_cmim w=9.08u l=9.08u
Cw0 G VSS {cwire}
.ends capdiv
