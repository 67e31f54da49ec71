* ----------------------------------------------------------------------------
* rest_cells.spice  Filter stand-ins with a planted 50 MHz ripple
* ----------------------------------------------------------------------------
* R_M conducts 0.1 mS per volt of VC and C is 5 pF, as in
* tunable_linear.spice, so f0 is reached at VC = 2 V. A sine of vout_pp and
* xp_pp peak to peak at ripple_freq is added to VOUT and to XP between
* ripple_on and ripple_off, with raised-cosine edges of ramp seconds. XP is
* an unloaded copy of the conveyor's port XQ, so the ripple stays out of the
* loop.

.param vout_pp=0 xp_pp=0 ripple_freq=50e6 ripple_on=0 ripple_off=1 ramp=40n

.func envelope(t) {t < ripple_on ? 0 : t < ripple_on + ramp ? 0.5 - 0.5 * cos(pi * (t - ripple_on) / ramp) :
+ t < ripple_off - ramp ? 1 : t < ripple_off ? 0.5 + 0.5 * cos(pi * (t - ripple_off + ramp) / ramp) : 0}
.func ripple(t, pp) {0.5 * pp * sin(2 * pi * ripple_freq * t) * envelope(t)}

.subckt apf_inv VDD VSS REF IBIAS VIN VC VOUT
Xcc   VIN REF REF ZP XQ XN ZP VDD VSS fdccii_ideal
Brm   XQ XN I = V(XQ,XN) * 1e-4 * V(VC,VSS)
Cz    ZP VSS 5p
Bxp   XP VSS V = V(XQ,VSS) + ripple(time, xp_pp)
Bout  VOUT VSS V = V(XN,VSS) + ripple(time, vout_pp)
Rbias IBIAS VSS 100k
.ends

.subckt apf_ninv VDD VSS REF IBIAS VIN VC VOUT
Xcc   REF VIN REF ZP XQ XN ZP VDD VSS fdccii_ideal
Brm   XQ XN I = V(XQ,XN) * 1e-4 * V(VC,VSS)
Cz    ZP VSS 5p
Bxp   XP VSS V = V(XQ,VSS) + ripple(time, xp_pp)
Bout  VOUT VSS V = V(XN,VSS) + ripple(time, vout_pp)
Rbias IBIAS VSS 100k
.ends

* No net XP
.subckt apf_inv_noxp VDD VSS REF IBIAS VIN VC VOUT
Xcc   VIN REF REF ZP XQ XN ZP VDD VSS fdccii_ideal
Brm   XQ XN I = V(XQ,XN) * 1e-4 * V(VC,VSS)
Cz    ZP VSS 5p
Bout  VOUT VSS V = V(XN,VSS)
Rbias IBIAS VSS 100k
.ends

* Node NF has a solution, 0 V, only while VIN stays within 50 mV above
* REF, so the tuning converges and the operating point of a held high
* input has none.
.subckt apf_inv_noop VDD VSS REF IBIAS VIN VC VOUT
Xcc   VIN REF REF ZP XP XN ZP VDD VSS fdccii_ideal
Brm   XP XN I = V(XP,XN) * 1e-4 * V(VC,VSS)
Cz    ZP VSS 5p
Bout  VOUT VSS V = V(XN,VSS)
Bnf   NF VSS I = (V(NF,VSS) - 1) * (V(NF,VSS) - 1) - 1 + (V(VIN,REF) > 0.05 ? 2 : 0)
Rbias IBIAS VSS 100k
.ends
