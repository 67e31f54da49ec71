* ----------------------------------------------------------------------------
* rmres_reversed.spice  rmres stand-in whose R_M conducts backwards
* ----------------------------------------------------------------------------
.subckt rmres A B ZP RG VC REF IB VDD VSS
Brm A B I = -V(A,B) / 5000
Bgate RG VSS V = V(VC) - 0.0155 + 0.8 * V(A,REF)
Rload IB VSS 100k
.ends
