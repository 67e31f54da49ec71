* ----------------------------------------------------------------------------
* rmres_low_up.spice  rmres stand-in, R_M rises most at -100 mV
* ----------------------------------------------------------------------------
.subckt rmres A B ZP RG VC REF IB VDD VSS
Blevel L VSS V = (V(A) + V(B)) / 2 - V(REF)
Brm A B I = V(A,B) / (5000 * (1 - 0.3 * V(L,VSS) + V(L,VSS) * V(L,VSS)))
Bgate RG VSS V = V(VC) - 0.0155 + 0.8 * V(A,REF)
Rload IB VSS 100k
.ends
