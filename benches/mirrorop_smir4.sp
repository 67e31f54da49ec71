smir4 operating point and one-instance ratio sensitivities
* ----------------------------------------------------------------------------
* mirrorop_smir4.sp  Operating point and mismatch sensitivities of smir4
* ----------------------------------------------------------------------------

* device under test
Xdut G D1 VDD VSS smir4

* same bias as mirrormc_smir4.sp, plus a shift of the output
Vvss   VSS 0  0
Vvdd   VDD 0  {vdd}
Vref   G   GI 0
Iref   GI  VSS 30u
Eout   DX  0  G 0 1
Vshift DO  DX 0
Vd1    D1  DO 0

* Each weight nudges one instance both ways and takes the central difference
* of err1, in percent. xm9 to xm12 are one output half from VDD to D1, and
* xm1 to xm4 one diode half from VDD to G. Instance names are the
* schematic's, so run it with --schematic and --samples 0.
.control
set num_threads=1

* stack operating point
op
let vsg_v    = v(vdd) - v(g)
let v1_v     = v(vdd) - v(xdut.d1__u0a1)
let v2_v     = v(vdd) - v(xdut.d1__u0a2)
let v3_v     = v(vdd) - v(xdut.d1__u0a3)
let err1_pct = (i(vd1) / i(vref) - 1) * 100
print vsg_v v1_v v2_v v3_v err1_pct
foreach instance xm9 xm10 xm11 xm12
  let gmid = @n.xdut.{$instance}.nsg13_hv_pmos[gm] / @n.xdut.{$instance}.nsg13_hv_pmos[ids]
  echo "gmid_{$instance} = $&gmid"
end

* gm/Id of the whole stack, from Vsg of the diode against Iref +/- 1 %
alter iref dc = 30.3u
op
let up = v(g)
set up = $&up
alter iref dc = 29.7u
op
let gmid_stack = 0.02 / (v(g) - $up)
print gmid_stack
alter iref dc = 30u

* delvto +/- 1 mV, factuo +/- 1 %, l +/- 6 nm, w +/- 30 nm
foreach instance xm9 xm10 xm11 xm12 xm1 xm2 xm3 xm4
  alter @n.xdut.{$instance}.nsg13_hv_pmos[delvto] = 1m
  op
  let up = (i(vd1) / i(vref) - 1) * 100
  set up = $&up
  alter @n.xdut.{$instance}.nsg13_hv_pmos[delvto] = -1m
  op
  let weight = ($up - (i(vd1) / i(vref) - 1) * 100) / 2
  echo "delvto_{$instance}_pct_mv = $&weight"
  alter @n.xdut.{$instance}.nsg13_hv_pmos[delvto] = 0

  alter @n.xdut.{$instance}.nsg13_hv_pmos[factuo] = 1.01
  op
  let up = (i(vd1) / i(vref) - 1) * 100
  set up = $&up
  alter @n.xdut.{$instance}.nsg13_hv_pmos[factuo] = 0.99
  op
  let weight = ($up - (i(vd1) / i(vref) - 1) * 100) / 2
  echo "factuo_{$instance}_pct_pct = $&weight"
  alter @n.xdut.{$instance}.nsg13_hv_pmos[factuo] = 1

  alter @n.xdut.{$instance}.nsg13_hv_pmos[l] = 0.726u
  op
  let up = (i(vd1) / i(vref) - 1) * 100
  set up = $&up
  alter @n.xdut.{$instance}.nsg13_hv_pmos[l] = 0.714u
  op
  let weight = ($up - (i(vd1) / i(vref) - 1) * 100) / 12
  echo "l_{$instance}_pct_nm = $&weight"
  alter @n.xdut.{$instance}.nsg13_hv_pmos[l] = 0.72u

  alter @n.xdut.{$instance}.nsg13_hv_pmos[w] = 3.63u
  op
  let up = (i(vd1) / i(vref) - 1) * 100
  set up = $&up
  alter @n.xdut.{$instance}.nsg13_hv_pmos[w] = 3.57u
  op
  let weight = ($up - (i(vd1) / i(vref) - 1) * 100) / 60
  echo "w_{$instance}_pct_nm = $&weight"
  alter @n.xdut.{$instance}.nsg13_hv_pmos[w] = 3.6u
end

* systematic error with the output at vdd/2
op
let shift = v(vdd) / 2 - v(g)
alter vshift dc = $&shift
op
let err1_half_vdd_pct = (i(vd1) / i(vref) - 1) * 100
let out_v = v(d1)
print out_v err1_half_vdd_pct
.endc

.end
