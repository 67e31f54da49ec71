* ----------------------------------------------------------------------------
* rmres_gate_offset.spice  1 Mohm gate path with 10 nA drawn from RG
* ----------------------------------------------------------------------------

.subckt rmres A B ZP RG VC IB VDD VSS
Rdc VC RG 1meg
Cg  RG VSS 1p
Ioff RG VSS 10n
Rib IB VSS 100k
.ends
