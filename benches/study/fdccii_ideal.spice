* ----------------------------------------------------------------------------
* fdccii_ideal.spice  Ideal FDCCII stand-in without Zn, study only
* ----------------------------------------------------------------------------
* A pole frequency of 0 leaves its path flat.

.subckt fdccii_ideal Y1 Y2 Y3 Y4 XP XN ZP VDD VSS
+ rxp=1 rxn=1 fa=0 fbp=0 fbn=0 rzp=1e9

* Xp path
Bxp  sxp VSS V = V(Y1,VSS) - V(Y2,VSS) + V(Y3,VSS)
Gbp  VSS pxp sxp VSS 1
Rbp  pxp VSS 1
Cbp  pxp VSS {fbp > 0 ? 1 / (6.283185307179586 * fbp) : 0}
Exp  oxp VSS pxp VSS 1
Rxp  oxp ixp {rxp}
Vxp  ixp XP 0

* Xn path
Bxn  sxn VSS V = -V(Y1,VSS) + V(Y2,VSS) + V(Y4,VSS)
Gbn  VSS pxn sxn VSS 1
Rbn  pxn VSS 1
Cbn  pxn VSS {fbn > 0 ? 1 / (6.283185307179586 * fbn) : 0}
Exn  oxn VSS pxn VSS 1
Rxn  oxn ixn {rxn}
Vxn  ixn XN 0

* Zp copy
* The XP current is carried as 10 kV/A, so that microamperes stay well
* above vntol on the pole node.
Hza  sza VSS Vxp 1e4
Gza  VSS pza sza VSS 1
Rza  pza VSS 1
Cza  pza VSS {fa > 0 ? 1 / (6.283185307179586 * fa) : 0}
Gzp  VSS ZP pza VSS 1e-4

* Zp output resistance, returned to mid-supply
Rzh  VDD ZP {2 * rzp}
Rzl  ZP  VSS {2 * rzp}
.ends
