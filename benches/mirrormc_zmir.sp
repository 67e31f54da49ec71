zmir current-ratio error, one operating point
* ----------------------------------------------------------------------------
* mirrormc_zmir.sp  Output current-ratio error of the zmir mirror
* ----------------------------------------------------------------------------

* device under test
Xdut G D1 D2 VDD VSS zmir

* supply and reference, 30 uA drawn out of the diode
Vvss VSS 0  0
Vvdd VDD 0  {vdd}
Vref G   GI 0
Iref GI  VSS 30u

* Both outputs follow the diode voltage, so every finger sees the same Vsd
* and the error is mismatch alone. At vdd/2 the output conductance adds a
* systematic error that depends on where the user holds the drain.
Eout DO 0  G 0 1
Vd1  D1 DO 0
Vd2  D2 DO 0

.control
set num_threads=1
op
let err1_pct = (i(vd1) / i(vref) - 1) * 100
let err2_pct = (i(vd2) / i(vref) - 1) * 100
print err1_pct err2_pct
.endc

.end
