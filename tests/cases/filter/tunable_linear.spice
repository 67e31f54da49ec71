* ----------------------------------------------------------------------------
* tunable_linear.spice  Filter cells with a linear VC-tuned resistor
* ----------------------------------------------------------------------------
* R_M conducts 0.1 mS per volt of VC and C is an ideal 5 pF, so f0 is
* reached at VC = 2 V. The output stage adds c2 x^2 + c3 x^3 to
* x = V(XN) - V(REF) and shift to VOUT, and inject pushes a DC current
* into ZP.

.param c2=0 c3=0 inject=0 shift=0

.subckt apf_inv VDD VSS REF IBIAS VIN VC VOUT
Xcc   VIN REF REF ZP XP XN ZP VDD VSS fdccii_ideal
Brm   XP XN I = V(XP,XN) * 1e-4 * V(VC,VSS)
Cz    ZP VSS 5p
Iinj  VSS ZP {inject}
Bout  VOUT VSS V = V(REF,VSS) + {shift} + V(XN,REF) + {c2} * V(XN,REF) * V(XN,REF) + {c3} * V(XN,REF) * V(XN,REF) * V(XN,REF)
Vrg   VC RG 0
Rbias IBIAS VSS 100k
.ends

.subckt apf_ninv VDD VSS REF IBIAS VIN VC VOUT
Xcc   REF VIN REF ZP XP XN ZP VDD VSS fdccii_ideal
Brm   XP XN I = V(XP,XN) * 1e-4 * V(VC,VSS)
Cz    ZP VSS 5p
Iinj  VSS ZP {inject}
Bout  VOUT VSS V = V(REF,VSS) + {shift} + V(XN,REF) + {c2} * V(XN,REF) * V(XN,REF) + {c3} * V(XN,REF) * V(XN,REF) * V(XN,REF)
Vrg   VC RG 0
Rbias IBIAS VSS 100k
.ends
