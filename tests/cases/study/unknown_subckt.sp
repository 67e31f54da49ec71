* unknown_subckt.sp  good.sp calling a cell that no file holds
.lib cornerMOShv.lib mos_tt
.include one_finger.spice
.temp 27

Xdut D G 0 0 nokit_finger
VD D 0 2.5
VG G 0 1.2

.control
set num_threads=1
op
let current = -i(VD) * 1e6
echo "drain_ua = $&current"
.endc
.end
