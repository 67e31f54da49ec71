* fdccii_port_gain.sp  XP port impedance of fdccii from the follower gain
* Run with: make schematics study-fdccii_port_gain (xschem netlist of fdccii, tt, 27 C)
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../../build/xschem/fdccii.spice
VDD VDD 0 3.3
VREF REF 0 1.65
IB VDD IBIAS 10u
* Z from the follower gain g1 into RP = 4.7 kohm and g2 into 47 kohm at
* 6.366 MHz, with r = g2/g1:
* Z = R1 R2 (1 - r) / (r R1 - R2), against the current injection of fdccii_port
VY1 Y1 REF dc 0 ac 1
XD Y1 REF REF REF XP XN ZP IBIAS 0 VDD 0 fdccii
RP XP REF 4.7k
RN XN REF 4.7k
CN XN REF 0.5p
VZP ZP REF 0
.nodeset v(xd.gp)=2.75 v(xd.lp)=2.76 v(xd.vpl)=2.3 v(xd.vpx)=2.4 v(xd.hp)=2.05 v(xd.vcp)=1.85 v(xd.ns)=1.28 v(xd.gq)=2.8 v(xd.lq)=2.32
.nodeset v(xd.pb)=2.1 v(xd.tpa)=0.6 v(xd.tpb)=0.6 v(xd.tna)=0.6 v(xd.tnb)=0.6
.nodeset v(xp)=1.65 v(xn)=1.65 v(zp)=1.65
.option noopiter klu rshunt=1e12
.control
set num_threads=1
op
ac lin 1 6.366e6 6.366e6
let g1 = v(XP)
alter RP = 47k
op
ac lin 1 6.366e6 6.366e6
let ratio = v(XP)/ac1.g1
let z = 4700*47000*(1 - ratio)/(ratio*4700 - 47000)
let r = real(z)
let l = imag(z)/(2*pi*6.366e6)*1e6
echo "rxp_gain_ohm = $&r"
echo "lxp_gain_uh = $&l"
.endc
.end
