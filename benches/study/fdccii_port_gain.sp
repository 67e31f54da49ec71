* fdccii_port_gain.sp  XP port impedance of fdccii from the follower gain
* Run with: make schematics study-fdccii_port_gain (xschem netlist of fdccii, tt, 27 C)
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/fdccii.spice
VDD VDD 0 3.3
VREF REF 0 1.65
IB VDD IBIAS 10u
* Z = R_L (1/beta - 1) at 6.366 MHz, against the current injection of fdccii_port
VY1 Y1 REF dc 0 ac 1
XD Y1 REF REF REF XP XN ZP IBIAS 0 VDD 0 fdccii
RP XP REF 4.7k
RN XN REF 4.7k
CN XN REF 0.5p
VZP ZP REF 0
.nodeset v(xd.GP)=2.04 v(xd.GN)=0.95 v(xd.LP)=2.05 v(xd.GQ)=2.8 v(xd.LQ)=2.32 v(xd.PB)=2.15 v(xd.NB)=0.9 v(xd.NT)=0.75
.option noopiter
.control
set num_threads=1
op
ac lin 1 6.366e6 6.366e6
let z = 4700*(1/v(XP) - 1)
let r = real(z)
let l = imag(z)/(2*pi*6.366e6)*1e6
echo "rxp_gain_ohm = $&r"
echo "lxp_gain_uh = $&l"
.endc
.end
