* ----------------------------------------------------------------------------
* known_cells.spice  Filter I cells with a known f0 error and gain
* ----------------------------------------------------------------------------
* Every cell has R_M of two sg13_hv_nmos fingers in parallel, gate held at VC,
* and C of 40 grounded cap_cmim units, so that the ac bench can read R and
* C from the devices.
*
* apf_inv_copy: Fcopy adds copy times the XP current to the conveyor's own
* copy into ZP, so f0 = (1 + copy) G / (2 pi C) while the devices give
* G / (2 pi C).
* apf_inv_pole: the swing at XN reaches VOUT through one pole at 20 MHz.
* apf_inv_lead: the swing at XN reaches VOUT through 1 kohm in parallel
* with 79.57747 pF over 1 kohm to VSS, a zero at 2 MHz and a pole at 4 MHz
* with a gain of 1/2 below them.

.param copy=0.1

.subckt apf_inv_copy VDD VSS REF IBIAS VIN VC VOUT
Xcc    VIN REF REF ZP XPC XN ZP VDD VSS fdccii_ideal
Vsense XPC XP 0
Fcopy  VSS ZP Vsense {copy}
Vxn    XN VOUT 0
Vrg    VC RG 0
Rbias  IBIAS VSS 100k
Xrm    XP XN RG VSS known_rm
Xcap   ZP VSS known_cap
.ends

.subckt apf_inv_pole VDD VSS REF IBIAS VIN VC VOUT
Xcc    VIN REF REF ZP XP XN ZP VDD VSS fdccii_ideal
Eswing swing VSS XN REF 1
Rp     swing pole 1k
Cp     pole VSS 7.957747e-12
Eout   VOUT REF pole VSS 1
Vrg    VC RG 0
Rbias  IBIAS VSS 100k
Xrm    XP XN RG VSS known_rm
Xcap   ZP VSS known_cap
.ends

.subckt apf_inv_lead VDD VSS REF IBIAS VIN VC VOUT
Xcc    VIN REF REF ZP XP XN ZP VDD VSS fdccii_ideal
Eswing swing VSS XN REF 1
Rs     swing lead 1k
Cs     swing lead 79.57747e-12
Rl     lead VSS 1k
Eout   VOUT REF lead VSS 1
Vrg    VC RG 0
Rbias  IBIAS VSS 100k
Xrm    XP XN RG VSS known_rm
Xcap   ZP VSS known_cap
.ends

.subckt known_rm A B G VSS
XM1 A G B VSS sg13_hv_nmos w=3.6u l=0.72u
XM2 A G B VSS sg13_hv_nmos w=3.6u l=0.72u
.ends

.subckt known_cap ZP VSS
XC1 ZP VSS cap_cmim w=9.08u l=9.08u
XC2 ZP VSS cap_cmim w=9.08u l=9.08u
XC3 ZP VSS cap_cmim w=9.08u l=9.08u
XC4 ZP VSS cap_cmim w=9.08u l=9.08u
XC5 ZP VSS cap_cmim w=9.08u l=9.08u
XC6 ZP VSS cap_cmim w=9.08u l=9.08u
XC7 ZP VSS cap_cmim w=9.08u l=9.08u
XC8 ZP VSS cap_cmim w=9.08u l=9.08u
XC9 ZP VSS cap_cmim w=9.08u l=9.08u
XC10 ZP VSS cap_cmim w=9.08u l=9.08u
XC11 ZP VSS cap_cmim w=9.08u l=9.08u
XC12 ZP VSS cap_cmim w=9.08u l=9.08u
XC13 ZP VSS cap_cmim w=9.08u l=9.08u
XC14 ZP VSS cap_cmim w=9.08u l=9.08u
XC15 ZP VSS cap_cmim w=9.08u l=9.08u
XC16 ZP VSS cap_cmim w=9.08u l=9.08u
XC17 ZP VSS cap_cmim w=9.08u l=9.08u
XC18 ZP VSS cap_cmim w=9.08u l=9.08u
XC19 ZP VSS cap_cmim w=9.08u l=9.08u
XC20 ZP VSS cap_cmim w=9.08u l=9.08u
XC21 ZP VSS cap_cmim w=9.08u l=9.08u
XC22 ZP VSS cap_cmim w=9.08u l=9.08u
XC23 ZP VSS cap_cmim w=9.08u l=9.08u
XC24 ZP VSS cap_cmim w=9.08u l=9.08u
XC25 ZP VSS cap_cmim w=9.08u l=9.08u
XC26 ZP VSS cap_cmim w=9.08u l=9.08u
XC27 ZP VSS cap_cmim w=9.08u l=9.08u
XC28 ZP VSS cap_cmim w=9.08u l=9.08u
XC29 ZP VSS cap_cmim w=9.08u l=9.08u
XC30 ZP VSS cap_cmim w=9.08u l=9.08u
XC31 ZP VSS cap_cmim w=9.08u l=9.08u
XC32 ZP VSS cap_cmim w=9.08u l=9.08u
XC33 ZP VSS cap_cmim w=9.08u l=9.08u
XC34 ZP VSS cap_cmim w=9.08u l=9.08u
XC35 ZP VSS cap_cmim w=9.08u l=9.08u
XC36 ZP VSS cap_cmim w=9.08u l=9.08u
XC37 ZP VSS cap_cmim w=9.08u l=9.08u
XC38 ZP VSS cap_cmim w=9.08u l=9.08u
XC39 ZP VSS cap_cmim w=9.08u l=9.08u
XC40 ZP VSS cap_cmim w=9.08u l=9.08u
.ends
