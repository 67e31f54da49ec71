fdccii small step on Y4 and overshoot of Xn
* ----------------------------------------------------------------------------
* fdccii_pm.sp  Xn step overshoot and phase margin of fdccii
* ----------------------------------------------------------------------------

* The operating point ends in gmin stepping at every corner, and the first
* Newton pass costs 5 to 7 times as long at -25 C for the same result. A
* 1 Tohm shunt on every node lets gmin stepping converge at ss_cold.
.option noopiter klu rshunt=1e12

* device under test
Xdut REF REF REF Y4 XP XN ZP IBIAS VSS VDD VSS fdccii

* supply, reference and bias
Vvss  VSS   0     0
Vvdd  VDD   0     {vdd}
Vref  REF   0     {vdd/2}
Ibias VDD   IBIAS 10u

* 10 mV step with a 1 ns edge
Vy4   Y4    REF   pwl(0 0 20n 0 21n 10m)

* port loads
Rxp   XP    REF   4.7k
Rxn   XN    REF   4.7k
Cxn   XN    REF   0.5p
Vzp   ZP    REF   0

* The cold corners can hang in gmin stepping without these.
.nodeset v(xdut.gp)=2.75 v(xdut.lp)=2.76 v(xdut.vpl)=2.3 v(xdut.vpx)=2.4 v(xdut.hp)=2.05 v(xdut.vcp)=1.85 v(xdut.ns)=1.28 v(xdut.gq)=2.8 v(xdut.lq)=2.32
.nodeset v(xdut.pb)=2.1 v(xdut.tpa)=0.6 v(xdut.tpb)=0.6 v(xdut.tna)=0.6 v(xdut.tnb)=0.6
.nodeset v(y4)=1.65 v(xp)=1.65 v(xn)=1.65 v(zp)=1.65

* Sparse 1.3 takes 4 to 9 times as long for this run at -25 C as at 27 C.
* KLU is faster but met a singular matrix inside the transistor model at
* some cold corners, so Sparse stays.

* The phase margin follows from the overshoot by the two-pole closed-loop
* model. A response without overshoot is taken as 0.01 %, which reads as
* about 75 deg, so that figure is a floor rather than a measurement.
.control
set num_threads=1
tran 0.2n 200n 0 0.2n

meas tran xn_start_v avg v(xn) from=10n  to=20n
meas tran xn_final_v avg v(xn) from=180n to=200n
meas tran xn_peak_v  max v(xn) from=20n  to=200n

let overshoot        = (xn_peak_v - xn_final_v) / (xn_final_v - xn_start_v)
let xn_overshoot_pct = overshoot * 100
let floored          = overshoot * (overshoot ge 1e-4) + 1e-4 * (overshoot lt 1e-4)
let decrement        = ln(floored)
let zeta             = -decrement / sqrt(pi * pi + decrement * decrement)
let xn_pm_deg        = atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta * zeta)) * 180 / pi
let xn_step_mv       = (xn_final_v - xn_start_v) * 1000
print xn_overshoot_pct xn_pm_deg xn_step_mv
.endc

.end
