smir4 current-ratio error, one operating point
* ----------------------------------------------------------------------------
* mirrormc_smir4.sp  Output current-ratio error of the smir4 mirror
* ----------------------------------------------------------------------------

* device under test
Xdut G D1 VDD VSS smir4

* supply and reference, 30 uA drawn out of the diode
Vvss VSS 0  0
Vvdd VDD 0  {vdd}
Vref G   GI 0
Iref GI  VSS 30u

* The output follows the diode voltage, so both stacks see the same Vsd and
* the error is mismatch alone.
Eout DO 0  G 0 1
Vd1  D1 DO 0

.control
set num_threads=1
op
let err1_pct = (i(vd1) / i(vref) - 1) * 100
print err1_pct
.endc

.end
