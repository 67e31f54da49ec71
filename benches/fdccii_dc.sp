fdccii supply current and offsets in the filter-I DC connection
* ----------------------------------------------------------------------------
* fdccii_dc.sp  Supply current and offsets of fdccii
* ----------------------------------------------------------------------------

* The operating point ends in gmin stepping at every corner, and the first
* Newton pass costs 5 to 7 times as long at -25 C for the same result. A
* 1 Tohm shunt on every node lets gmin stepping converge at ss_cold.
.option noopiter klu rshunt=1e12

* device under test
Xdut REF REF REF ZP XP XN ZP IBIAS VSS VDD VSS fdccii

* supply, reference and bias
Vvss  VSS   0     0
Vvdd  VDD   0     {vdd}
Vref  REF   0     {vdd/2}
Ibias VDD   IBIAS 10u

* filter-I connection, ideal R_M and C
Rm    XP    XN    4.7k
Cz    ZP    VSS   5p
Cxn   XN    REF   0.5p

* The cold corners can hang in gmin stepping without these.
.nodeset v(xdut.gp)=2.75 v(xdut.lp)=2.76 v(xdut.vpl)=2.3 v(xdut.vpx)=2.4 v(xdut.hp)=2.05 v(xdut.vcp)=1.85 v(xdut.ns)=1.28 v(xdut.gq)=2.8 v(xdut.lq)=2.32
.nodeset v(xdut.pb)=2.1 v(xdut.tpa)=0.6 v(xdut.tpb)=0.6 v(xdut.tna)=0.6 v(xdut.tnb)=0.6
.nodeset v(xp)=1.65 v(xn)=1.65 v(zp)=1.65

* The Zp loop holds the Zp current at zero, so Xn - Xp is the copy error
* of Zp times R_M. The VDD source also feeds IBIAS, and the 5 uA servo
* bias out of IBS flows to VSS, so it counts in the supply as in the filter.
.control
set num_threads=1
op
let idd_ua         = -i(vvdd) * 1e6
let offset_mv      = (v(xn) - v(ref)) * 1000
let xp_offset_mv   = (v(xp) - v(ref)) * 1000
let copy_offset_mv = (v(xn) - v(xp)) * 1000
print idd_ua offset_mv xp_offset_mv copy_offset_mv
.endc

.end
