fdccii output resistance of Zp in the filter-I connection
* ----------------------------------------------------------------------------
* fdccii_rzp.sp  Zp output resistance of fdccii at 100 kHz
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

* Zp held at REF and driven by the test voltage
Vzp   ZP    REF   dc 0 ac 1

* R_M and the output load of filter I
Rm    XP    XN    4.7k
Cxn   XN    REF   0.5p

* Y4 follows Zp with gain 0 for the conveyor's own Zp resistance, then 1
* for the filter loop. With Y4 tied, Zp also carries the R_M current that
* the loop copies, about 1/(4.7 kohm), so that run is printed apart.
Ey4   Y4    REF   ZP REF 0

* The cold corners can hang in gmin stepping without these.
.nodeset v(xdut.gp)=2.75 v(xdut.lp)=2.76 v(xdut.vpl)=2.3 v(xdut.vpx)=2.4 v(xdut.hp)=2.05 v(xdut.vcp)=1.85 v(xdut.ns)=1.28 v(xdut.gq)=2.8 v(xdut.lq)=2.32
.nodeset v(xdut.pb)=2.1 v(xdut.tpa)=0.6 v(xdut.tpb)=0.6 v(xdut.tna)=0.6 v(xdut.tnb)=0.6
.nodeset v(y4)=1.65 v(xp)=1.65 v(xn)=1.65 v(zp)=1.65

.control
set num_threads=1

* Y4 at REF
ac lin 1 100k 100k
let rzp_kohm = 1 / real(-i(vzp)) / 1000

* Y4 tied to Zp
alter @ey4[gain] = 1
ac lin 1 100k 100k
let rzp_loop_kohm = 1 / real(-i(vzp)) / 1000
let rzp_kohm      = ac1.rzp_kohm
print rzp_kohm rzp_loop_kohm
.endc

.end
