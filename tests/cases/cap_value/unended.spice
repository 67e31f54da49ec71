* unended.spice  cap5p whose subcircuit never ends
.subckt cap5p TOP VSS
XC1 TOP VSS cap_cmim w=9.08u l=9.08u
