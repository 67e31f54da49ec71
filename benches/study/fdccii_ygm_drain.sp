* fdccii_ygm_drain.sp  Loop pair gm ratio of fdccii from its drain currents
* Run with: make schematics study-fdccii_ygm_drain (xschem netlist of fdccii, tt, 27 C)
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../../build/xschem/fdccii.spice
VDD VDD 0 3.3
VREF REF 0 1.65
IB VDD IBIAS 10u
* Pair B sees -vd with XP held at REF, and every string carries one current
VD VD 0 0
E1 Y1 REF VD 0 0.5
E2 Y2 REF VD 0 -0.5
E3 Y3 REF VD 0 -1
XD Y1 Y2 Y3 REF XP XN ZP IBIAS 0 VDD 0 fdccii
RP XP REF 4.7k
RN XN REF 4.7k
CN XN REF 0.5p
VZP ZP REF 0
.nodeset v(xd.GP)=2.75 v(xd.LP)=2.76 v(xd.VPL)=2.3 v(xd.VPX)=2.4 v(xd.HP)=2.05 v(xd.VCP)=1.85 v(xd.NS)=1.28 v(xd.GQ)=2.8 v(xd.LQ)=2.32 v(xd.PB)=2.15 v(xd.NT)=0.75
.option noopiter klu rshunt=1e12
.save all @n.xd.xmypb_a_1_3.nsg13_hv_nmos[ids] @n.xd.xmypb_b_1_3.nsg13_hv_nmos[ids]
.control
set num_threads=1
dc VD -0.12 0.12 0.005
let ia = 8*@n.xd.xmypb_a_1_3.nsg13_hv_nmos[ids]
let ib = 8*@n.xd.xmypb_b_1_3.nsg13_hv_nmos[ids]
let gmb = deriv(ia - ib)
let r = gmb/gmb[24]
let rp = r[44]
let rm = r[4]
let g0 = abs(gmb[24])*1e6
echo "gm0_us = $&g0"
echo "ratio_plus = $&rp"
echo "ratio_minus = $&rm"
.endc
.end
