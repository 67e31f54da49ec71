* ----------------------------------------------------------------------------
* rmres_gate_linear.spice  Gate DC path of 1 Mohm and 1 pF, no devices
* ----------------------------------------------------------------------------

.subckt rmres A B ZP RG VC VSS
Rdc VC RG 1meg
Cg  RG VSS 1p
.ends
