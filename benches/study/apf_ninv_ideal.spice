* ----------------------------------------------------------------------------
* apf_ninv_ideal.spice  Study cell of filter II, written by gen_apf_ideal.tcl
* ----------------------------------------------------------------------------
* R_M of 3 fingers in series and 2 in parallel, C of 40 units

.subckt apf_ninv VDD VSS REF IBIAS VIN VC VOUT
Xcc REF VIN REF ZP XP XN ZP VDD VSS fdccii_ideal rxp=1 rxn=1 fa=0 fbp=0 fbn=0 rzp=1e9
Vxn XN VOUT 0
Vrg VC RG 0
Rbias IBIAS VSS 100k
Xrm XP XN RG VSS apf_ninv_rm
Xcap ZP RG VSS apf_ninv_cap
.ends
.subckt apf_ninv_rm A B G VSS
XM1 A G n1_1 VSS sg13_hv_nmos w=3.6u l=0.72u
XM2 n1_1 G n1_2 VSS sg13_hv_nmos w=3.6u l=0.72u
XM3 n1_2 G B VSS sg13_hv_nmos w=3.6u l=0.72u
XM4 A G n2_1 VSS sg13_hv_nmos w=3.6u l=0.72u
XM5 n2_1 G n2_2 VSS sg13_hv_nmos w=3.6u l=0.72u
XM6 n2_2 G B VSS sg13_hv_nmos w=3.6u l=0.72u
.ends
.subckt apf_ninv_cap ZP RG VSS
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
