ypair input offset, fine DC sweep
* ----------------------------------------------------------------------------
* pairmc.sp  Input-referred offset of the ypair matched pair
* ----------------------------------------------------------------------------

* device under test
Xdut DA DB GA GB S VSS ypair

* supply and tail
Vvss   VSS 0   0
Vdrain VD  0   {vdd}
Itail  S   VSS 40u

* both drains at vdd, currents read through 0 V sources
Vmeasa VD DA 0
Vmeasb VD DB 0

* gates at vdd/2 plus and minus half of Vid = V(GA) - V(GB)
Vcm CM  0  {vdd/2}
Vid VID 0  0
Ega GA  CM VID 0  0.5
Egb GB  CM VID 0 -0.5

* offset_mv > 0 when GA must sit above GB for equal drain currents. The
* sweep spans about 30 sigma, and the crossing is interpolated between
* 0.2 mV steps to well under 1 uV. No crossing voids the run.
.control
set num_threads=1
dc Vid -50m 50m 0.2m
meas dc vos when i(vmeasa)=i(vmeasb)
let offset_mv = vos * 1000
print offset_mv
.endc

.end
