* ----------------------------------------------------------------------------
* rmres_no_op.spice  rmres stand-in without an operating point above +75 mV
* ----------------------------------------------------------------------------
.subckt rmres A B ZP RG VC REF IB VDD VSS
Brm A B I = V(A,B) / 5000
Bnf NF VSS I = (V(NF,VSS) - 1) * (V(NF,VSS) - 1) - 1 + (V(A,REF) > 0.075 ? 2 : 0)
Bgate RG VSS V = V(VC) - 0.0155 + 0.8 * V(A,REF)
Rload IB VSS 100k
.ends
