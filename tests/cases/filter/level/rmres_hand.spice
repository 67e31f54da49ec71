* ----------------------------------------------------------------------------
* rmres_hand.spice  rmres stand-in, R_M quadratic in V(A) - REF
* ----------------------------------------------------------------------------
.subckt rmres A B ZP RG VC REF IB VDD VSS
Brm A B I = V(A,B) / (5000 * (1 + 0.2 * V(A,REF) + V(A,REF) * V(A,REF)))
Bgate RG VSS V = V(VC) - 0.0155 + 0.6 * V(A,REF) + 0.1 * V(ZP,REF)
Rload IB VSS 100k
.ends
