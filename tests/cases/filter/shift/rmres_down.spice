* ----------------------------------------------------------------------------
* rmres_down.spice  rmres stand-in whose gate mean falls 3.1 mV
* ----------------------------------------------------------------------------
.subckt rmres A B ZP RG VC REF IB VDD VSS
Bgate RG VSS V = V(VC) - 0.0155 - 0.0031 * (time > 1u) + 0.08 * sin(2 * 3.141592653589793 * 6.3661977e6 * time)
Rload IB VSS 100k
.ends
