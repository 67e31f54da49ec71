* unit_triode.sp  Triode conductance of one hvn_unit finger
.lib cornerMOShv.lib mos_tt
.temp 27

* Finger with its source at REF and the drain 10 mV above
XM1 D G S 0 sg13_hv_nmos w=3.6u l=0.72u ng=1
VS  S 0 1.65
VD  D S 0.01
VG  G 0 0

.control
set num_threads=1
dc VG 0 3.3 0.01
let g = -i(VD) / 0.01
wrdata unit_triode.out g

* Gate capacitance in strong triode
alter VG dc = 3.2
op
let cgg = @n.xm1.nsg13_hv_nmos[cgg]
echo "cgg = $&cgg"
.endc
.end
