* ----------------------------------------------------------------------------
* rmres_middle.spice  rmres stand-in, R_M peaks 8 % at +50 mV
* ----------------------------------------------------------------------------
.subckt rmres A B ZP RG VC REF IB VDD VSS
Blevel L VSS V = (V(A) + V(B)) / 2 - V(REF)
Brm A B I = V(A,B) / (5000 * (1 + 0.1 * V(L,VSS) + 40 * V(L,VSS) * V(L,VSS) - 4000 * V(L,VSS) * V(L,VSS) * V(L,VSS) * V(L,VSS)))
Bgate RG VSS V = V(VC) - 0.0155 + 0.8 * V(A,REF)
Rload IB VSS 100k
.ends
