* ----------------------------------------------------------------------------
* rmres_ports.spice  rmres stand-in without the REF port
* ----------------------------------------------------------------------------
.subckt rmres A B ZP RG VC IB VDD VSS
Bgate RG VSS V = V(VC) - 0.0155 + 0.0031 * (time > 1u) + 0.08 * sin(2 * 3.141592653589793 * 6.3661977e6 * time)
Rload IB VSS 100k
.ends
