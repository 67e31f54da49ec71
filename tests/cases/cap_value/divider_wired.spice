* divider_wired.spice  4 over 3 units with wiring at G, as Magic extracts it
.subckt capdiv ZP G VSS
XC1 ZP G cap_cmim w=9.08u l=9.08u
XC2 ZP G cap_cmim w=9.08u l=9.08u
XC3 ZP G cap_cmim w=9.08u l=9.08u
XC4 ZP G cap_cmim w=9.08u l=9.08u
XC5 G VSS cap_cmim w=9.08u l=9.08u
XC6 G VSS cap_cmim w=9.08u l=9.08u
XC7 G VSS cap_cmim w=9.08u l=9.08u
Cw0 G VSS 100f
Cw1 G ZP 5e-14
Cw2 G substrate 30f
Rsubstrate substrate 0 1m
.ends capdiv
