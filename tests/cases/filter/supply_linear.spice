* ----------------------------------------------------------------------------
* supply_linear.spice  Filter I with a known load on VDD
* ----------------------------------------------------------------------------
* The tunable_linear.spice cell with rdd from VDD to VSS. At 3.3 V the
* supply carries 3.3 V / rdd, the 10 uA of IBIAS and 0.8 nA through the
* conveyor's Zp resistor.

.param rdd=33k

.subckt apf_inv VDD VSS REF IBIAS VIN VC VOUT
Xcc   VIN REF REF ZP XP XN ZP VDD VSS fdccii_ideal
Brm   XP XN I = V(XP,XN) * 1e-4 * V(VC,VSS)
Cz    ZP VSS 5p
Bout  VOUT VSS V = V(XN,VSS)
Vrg   VC RG 0
Rbias IBIAS VSS 100k
Rdd   VDD VSS {rdd}
.ends
