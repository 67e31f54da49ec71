* cmim_unit  One cap_cmim unit
.subckt cmim_unit PLUS MINUS
XC1 PLUS MINUS cap_cmim w=9.08u l=9.08u
.ends
