* couplings  Hand-written extracted netlist for test_coupling.sh
.subckt couplings DA DB GA GB S VSS
X0 DA GA S VSS sg13_hv_nmos ad=0.684p pd=3.98u as=0.684p ps=3.98u w=3.6u l=0.72u pre_layout=0
X1 DB GB S VSS sg13_hv_nmos ad=0.684p pd=3.98u as=0.684p ps=3.98u w=3.6u l=0.72u pre_layout=0
Cw0 DA GB 1.099e-15
Cw1 DB GA 1.000e-15
Cw2 GA S 1.101e-15
Cw3 S GB 1.000e-15
Cw4 DA S 2.0e-15
Cw5 d1__u0a1 VSS 0.4e-15
Cw6 VSS d1__u0b1 0.6e-15
Cw7 g__u0a1 VSS 1.0e-15
Cw8 DA VSS 0
.ends couplings
