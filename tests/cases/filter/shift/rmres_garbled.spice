* ----------------------------------------------------------------------------
* rmres_garbled.spice  rmres stand-in cut inside its subcircuit
* ----------------------------------------------------------------------------
.subckt rmres A B ZP RG VC REF IB VDD VSS
Bgate RG VSS V = V(VC) - 0.0155 + 0.0031 *