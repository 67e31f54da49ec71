* no_lib.sp  good.sp without its corner library line

.include one_finger.spice
.temp 27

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
