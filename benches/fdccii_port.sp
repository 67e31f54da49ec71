fdccii impedance of the Xp and Xn ports at f0
* ----------------------------------------------------------------------------
* fdccii_port.sp  Xp and Xn port impedances of fdccii at 6.366 MHz
* ----------------------------------------------------------------------------

* The operating point ends in gmin stepping at every corner, and the first
* Newton pass costs 5 to 7 times as long at -25 C for the same result. A
* 1 Tohm shunt on every node lets gmin stepping converge at ss_cold.
.option noopiter klu rshunt=1e12

* device under test
Xdut REF REF REF REF XP XN ZP IBIAS VSS VDD VSS fdccii

* supply, reference and bias
Vvss  VSS   0     0
Vvdd  VDD   0     {vdd}
Vref  REF   0     {vdd/2}
Ibias VDD   IBIAS 10u

* port loads
Rxp   XP    REF   4.7k
Rxn   XN    REF   4.7k
Cxn   XN    REF   0.5p
Vzp   ZP    REF   0

* 1 A test currents into the ports, one at a time
Ixp   0     XP    dc 0 ac 1
Ixn   0     XN    dc 0 ac 0

* The lead that the filters carry across R_M, five cap_cmim units, driven
* alone so that its capacitance can be read at f0
Vlead LEAD  0     dc 0 ac 1
XC1   LEAD  0     cap_cmim w=9.08u l=9.08u
XC2   LEAD  0     cap_cmim w=9.08u l=9.08u
XC3   LEAD  0     cap_cmim w=9.08u l=9.08u
XC4   LEAD  0     cap_cmim w=9.08u l=9.08u
XC5   LEAD  0     cap_cmim w=9.08u l=9.08u

* The cold corners can hang in gmin stepping without these.
.nodeset v(xdut.gp)=2.75 v(xdut.lp)=2.76 v(xdut.vpl)=2.3 v(xdut.vpx)=2.4 v(xdut.hp)=2.05 v(xdut.vcp)=1.85 v(xdut.ns)=1.28 v(xdut.gq)=2.8 v(xdut.lq)=2.32
.nodeset v(xdut.pb)=2.1 v(xdut.tpa)=0.6 v(xdut.tpb)=0.6 v(xdut.tna)=0.6 v(xdut.tnb)=0.6
.nodeset v(xp)=1.65 v(xn)=1.65 v(zp)=1.65

* Z = 1/(1/v - 1/Rload - jwCload) takes the bench's own load off each
* port. The net inductance subtracts R^2 C of the lead, which the lead
* adds back as a capacitance across R_M in the filters.
.control
set num_threads=1

* Xp driven
ac lin 1 6.366meg 6.366meg
let omega     = 2 * pi * real(frequency)
let zxp       = 1 / (1 / v(xp) - 1 / 4.7k)
let rxp_ohm   = real(zxp)
let lxp_uh    = imag(zxp) / omega * 1e6
let c_lead_ff = imag(-i(vlead)) / omega * 1e15

* Xn driven
alter @ixp[acmag] = 0
alter @ixn[acmag] = 1
ac lin 1 6.366meg 6.366meg
let omega      = 2 * pi * real(frequency)
let zxn        = 1 / (1 / v(xn) - 1 / 4.7k - j(omega * 0.5p))
let rxn_ohm    = real(zxn)
let lxn_uh     = imag(zxn) / omega * 1e6
let rxp_ohm    = ac1.rxp_ohm
let lxp_uh     = ac1.lxp_uh
let c_lead_ff  = ac1.c_lead_ff
let rx_sum_ohm = rxp_ohm + rxn_ohm
let lx_sum_uh  = lxp_uh + lxn_uh
let lx_net_uh  = lx_sum_uh - 4.7k * 4.7k * c_lead_ff * 1e-15 * 1e6
print rxp_ohm lxp_uh rxn_ohm lxn_uh rx_sum_ohm lx_sum_uh c_lead_ff lx_net_uh
.endc

.end
