* ----------------------------------------------------------------------------
* divider_linear.spice  Filter I with a linear resistor and a gate divider
* ----------------------------------------------------------------------------
* R_M conducts 0.1 mS per volt of VC and ignores RG. RG takes 4/7 of v(ZP)
* through 4 pF and 3 pF, so k = 2 v(RG) / v(ZP) = 8/7.

.subckt apf_inv VDD VSS REF IBIAS VIN VC VOUT
Xcc   VIN REF REF ZP XP XN ZP VDD VSS fdccii_ideal
Brm   XP XN I = V(XP,XN) * 1e-4 * V(VC,VSS)
Cz    ZP VSS 5p
Cup   ZP RG 4p
Clow  RG VSS 3p
Rdc   VC RG 1g
Vxn   XN VOUT 0
Rbias IBIAS VSS 100k
.ends
