* garbled.spice  cap5p with a unit line cut short
.subckt cap5p TOP VSS
XC1 TOP VSS cap_cmim w=9.08u l=9.08u
XC2 TOP VSS cap_cmim w=9.08u l=
C1 TOP
.ends cap5p
