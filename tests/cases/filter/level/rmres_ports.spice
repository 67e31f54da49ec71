* ----------------------------------------------------------------------------
* rmres_ports.spice  rmres stand-in without the REF port
* ----------------------------------------------------------------------------
.subckt rmres A B ZP RG VC IB VDD VSS
Brm A B I = V(A,B) / 5000
Bgate RG VSS V = V(VC) - 0.0155
Rload IB VSS 100k
.ends
