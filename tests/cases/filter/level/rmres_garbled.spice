* ----------------------------------------------------------------------------
* rmres_garbled.spice  rmres stand-in cut inside its subcircuit
* ----------------------------------------------------------------------------
.subckt rmres A B ZP RG VC REF IB VDD VSS
Brm A B I = V(A,B) / (5000 * (1 + 0.2 *
