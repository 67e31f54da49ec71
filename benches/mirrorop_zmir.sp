zmir operating point and one-finger ratio sensitivities
* ----------------------------------------------------------------------------
* mirrorop_zmir.sp  Operating point and mismatch sensitivities of zmir
* ----------------------------------------------------------------------------

* device under test
Xdut G D1 D2 VDD VSS zmir

* same bias as mirrormc_zmir.sp, plus a shift of both outputs
Vvss   VSS 0  0
Vvdd   VDD 0  {vdd}
Vref   G   GI 0
Iref   GI  VSS 30u
Eout   DX  0  G 0 1
Vshift DO  DX 0
Vd1    D1  DO 0
Vd2    D2  DO 0

* Each weight nudges one finger both ways and takes the central difference
* of err1, in percent. xm1 is a diode finger and xm3 an output finger.
* Instance names are the schematic's, so run it with --schematic and
* --samples 0.
.control
set num_threads=1

* finger operating point
op
let id_ua   = @n.xdut.xm3.nsg13_hv_pmos[ids] * 1e6
let gm_us   = @n.xdut.xm3.nsg13_hv_pmos[gm] * 1e6
let gmid    = gm_us / id_ua
let idgm_mv = id_ua / gm_us * 1000
let vsg_v   = v(vdd) - v(g)
let err1_pct = (i(vd1) / i(vref) - 1) * 100
print id_ua gm_us gmid idgm_mv vsg_v err1_pct

* delvto +/- 1 mV, factuo +/- 1 %, l +/- 6 nm, w +/- 30 nm
foreach finger xm1 xm3
  alter @n.xdut.{$finger}.nsg13_hv_pmos[delvto] = 1m
  op
  let up = (i(vd1) / i(vref) - 1) * 100
  set up = $&up
  alter @n.xdut.{$finger}.nsg13_hv_pmos[delvto] = -1m
  op
  let weight = ($up - (i(vd1) / i(vref) - 1) * 100) / 2
  echo "delvto_{$finger}_pct_mv = $&weight"
  alter @n.xdut.{$finger}.nsg13_hv_pmos[delvto] = 0

  alter @n.xdut.{$finger}.nsg13_hv_pmos[factuo] = 1.01
  op
  let up = (i(vd1) / i(vref) - 1) * 100
  set up = $&up
  alter @n.xdut.{$finger}.nsg13_hv_pmos[factuo] = 0.99
  op
  let weight = ($up - (i(vd1) / i(vref) - 1) * 100) / 2
  echo "factuo_{$finger}_pct_pct = $&weight"
  alter @n.xdut.{$finger}.nsg13_hv_pmos[factuo] = 1

  alter @n.xdut.{$finger}.nsg13_hv_pmos[l] = 0.726u
  op
  let up = (i(vd1) / i(vref) - 1) * 100
  set up = $&up
  alter @n.xdut.{$finger}.nsg13_hv_pmos[l] = 0.714u
  op
  let weight = ($up - (i(vd1) / i(vref) - 1) * 100) / 12
  echo "l_{$finger}_pct_nm = $&weight"
  alter @n.xdut.{$finger}.nsg13_hv_pmos[l] = 0.72u

  alter @n.xdut.{$finger}.nsg13_hv_pmos[w] = 3.63u
  op
  let up = (i(vd1) / i(vref) - 1) * 100
  set up = $&up
  alter @n.xdut.{$finger}.nsg13_hv_pmos[w] = 3.57u
  op
  let weight = ($up - (i(vd1) / i(vref) - 1) * 100) / 60
  echo "w_{$finger}_pct_nm = $&weight"
  alter @n.xdut.{$finger}.nsg13_hv_pmos[w] = 3.6u
end

* systematic error with both outputs at vdd/2
op
let shift = v(vdd) / 2 - v(g)
alter vshift dc = $&shift
op
let err1_half_vdd_pct = (i(vd1) / i(vref) - 1) * 100
let out_v = v(d1)
print out_v err1_half_vdd_pct
.endc

.end
