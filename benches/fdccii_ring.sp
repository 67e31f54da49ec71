fdccii filter I with R_M open, ring of XP after a small step
* ----------------------------------------------------------------------------
* fdccii_ring.sp  XP ring of fdccii with the filter resistor open
* ----------------------------------------------------------------------------

* The operating point ends in gmin stepping at every corner, and the first
* Newton pass costs 5 to 7 times as long at -25 C for the same result. A
* 1 Tohm shunt on every node lets gmin stepping converge at ss_cold.
.option noopiter klu rshunt=1e12

* device under test in the filter I connection
Xdut VIN REF REF ZP XP XN ZP IBIAS VSS VDD VSS fdccii

* supply, reference and bias
Vvss  VSS   0     0
Vvdd  VDD   0     {vdd}
Vref  REF   0     {vdd/2}
Ibias VDD   IBIAS 10u

* 10 mV step with a 1 ns edge
Vin   VIN   REF   pwl(0 0 50n 0 51n 10m)

* R_M as a tuning probe at low VC sees it, with the lead, C and the load
Rm    XP    XN    1meg
Clead XP    XN    0.625p
Cz    ZP    VSS   5p
Cxn   XN    VSS   0.5p

* The cold corners can hang in gmin stepping without these.
.nodeset v(xdut.gp)=2.75 v(xdut.lp)=2.76 v(xdut.vpl)=2.3 v(xdut.vpx)=2.4 v(xdut.hp)=2.05 v(xdut.vcp)=1.85 v(xdut.ns)=1.28 v(xdut.gq)=2.8 v(xdut.lq)=2.32
.nodeset v(xdut.pb)=2.15 v(xdut.nt)=0.75
.nodeset v(xp)=1.65 v(xn)=1.65 v(zp)=1.65

* The swing of XP over the last 150 ns, well after the step has
* settled in a stable loop. An oscillating loop swings rail to rail.
.control
set num_threads=1
tran 0.1n 400n 0 0.1n
meas tran xp_high max v(xp) from=250n to=400n
meas tran xp_low  min v(xp) from=250n to=400n
let ring_mv = (xp_high - xp_low) * 1000
print ring_mv
.endc

.end
