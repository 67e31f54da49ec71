* fdccii_op.sp  Operating point of the fdccii schematic
* Run with: make schematics study-fdccii_op (xschem netlist of fdccii, tt, 27 C, 10 uA bias)
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/fdccii.spice

* Conveyor with every Y input at mid-rail, the servo bias IBS into ground
Xd   REF REF REF REF XP XN ZP IBIAS 0 VDD 0 fdccii
VDD  VDD 0 3.3
VREF REF 0 1.65
IB   VDD IBIAS 10u

* X loads and the Z output held at mid-rail
RXP  XP REF 4.7k
RXN  XN REF 4.7k
VZP  ZP REF 0

* Follower loops started near their operating point
.nodeset v(xd.GP)=2.75 v(xd.LP)=2.76 v(xd.VPL)=2.3 v(xd.VPX)=2.4 v(xd.HP)=2.05 v(xd.VCP)=1.85 v(xd.NS)=1.28 v(xd.GQ)=2.8 v(xd.LQ)=2.32

.control
set num_threads=1
op
let supply_ua = -i(VDD) * 1e6
let zp_ua = i(VZP) * 1e6
let xp_v = v(XP)
let xn_v = v(XN)
echo "supply_ua = $&supply_ua"
echo "xp_v = $&xp_v"
echo "xn_v = $&xn_v"
echo "zp_ua = $&zp_ua"
.endc
.end
