ypair operating point and one-finger offset sensitivities
* ----------------------------------------------------------------------------
* pairop.sp  Operating point and mismatch sensitivities of ypair
* ----------------------------------------------------------------------------

* device under test
Xdut DA DB GA GB S VSS ypair

* same bias as pairmc.sp
Vvss   VSS 0   0
Vdrain VD  0   {vdd}
Itail  S   VSS 40u
Vmeasa VD DA 0
Vmeasb VD DB 0
Vcm    CM  0   {vdd/2}
Vid    VID 0   0
Ega    GA  CM VID 0  0.5
Egb    GB  CM VID 0 -0.5

* Each figure nudges one A-side finger both ways and takes the central
* difference of the swept offset. Instance names are the schematic's, so
* run it with --schematic and --samples 0.
.control
set num_threads=1

* finger operating point
op
let id_ua   = @n.xdut.xm1.nsg13_hv_nmos[ids] * 1e6
let gm_us   = @n.xdut.xm1.nsg13_hv_nmos[gm] * 1e6
let idgm_mv = id_ua / gm_us * 1000
let vs_v    = v(s)
print id_ua gm_us idgm_mv vs_v

* delvto, +/- 1 mV
alter @n.xdut.xm1.nsg13_hv_nmos[delvto] = 1m
dc Vid -50m 50m 0.2m
meas dc vos_up when i(vmeasa)=i(vmeasb)
set vos_up = $&vos_up
alter @n.xdut.xm1.nsg13_hv_nmos[delvto] = -1m
dc Vid -50m 50m 0.2m
meas dc vos_down when i(vmeasa)=i(vmeasb)
alter @n.xdut.xm1.nsg13_hv_nmos[delvto] = 0
let dvos_dvt = ($vos_up - vos_down) / 2e-3
print dvos_dvt

* factuo, +/- 1 %
alter @n.xdut.xm1.nsg13_hv_nmos[factuo] = 1.01
dc Vid -50m 50m 0.2m
meas dc vos_up when i(vmeasa)=i(vmeasb)
set vos_up = $&vos_up
alter @n.xdut.xm1.nsg13_hv_nmos[factuo] = 0.99
dc Vid -50m 50m 0.2m
meas dc vos_down when i(vmeasa)=i(vmeasb)
alter @n.xdut.xm1.nsg13_hv_nmos[factuo] = 1
let dvos_dfactuo_mv = ($vos_up - vos_down) / 0.02 * 1000
print dvos_dfactuo_mv

* l, +/- 6 nm
alter @n.xdut.xm1.nsg13_hv_nmos[l] = 0.726u
dc Vid -50m 50m 0.2m
meas dc vos_up when i(vmeasa)=i(vmeasb)
set vos_up = $&vos_up
alter @n.xdut.xm1.nsg13_hv_nmos[l] = 0.714u
dc Vid -50m 50m 0.2m
meas dc vos_down when i(vmeasa)=i(vmeasb)
alter @n.xdut.xm1.nsg13_hv_nmos[l] = 0.72u
let dvos_dl_mv_nm = ($vos_up - vos_down) / 12 * 1000
print dvos_dl_mv_nm

* w, +/- 30 nm
alter @n.xdut.xm1.nsg13_hv_nmos[w] = 3.63u
dc Vid -50m 50m 0.2m
meas dc vos_up when i(vmeasa)=i(vmeasb)
set vos_up = $&vos_up
alter @n.xdut.xm1.nsg13_hv_nmos[w] = 3.57u
dc Vid -50m 50m 0.2m
meas dc vos_down when i(vmeasa)=i(vmeasb)
alter @n.xdut.xm1.nsg13_hv_nmos[w] = 3.6u
let dvos_dw_mv_nm = ($vos_up - vos_down) / 60 * 1000
print dvos_dw_mv_nm
.endc

.end
