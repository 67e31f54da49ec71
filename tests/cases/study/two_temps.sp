* two_temps.sp  good.sp with a second .temp line
.lib cornerMOShv.lib mos_tt
.include one_finger.spice
.temp 27
.temp 50

Xdut D G 0 0 one_finger
VD D 0 2.5
VG G 0 1.2

.control
set num_threads=1
op
let current = -i(VD) * 1e6
echo "drain_ua = $&current"
.endc
.end
