* cmim_unit.sp  Capacitance of one cmim_unit (9.08 um square) at 1 MHz
* Run with: make study-cmim_unit (cap_typ)
.lib cornerCAP.lib cap_typ
V1 P 0 dc 0 ac 1
X1 P 0 cap_cmim w=9.08u l=9.08u

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit = mag(i(V1)) / (2 * 3.14159265 * 1e6)
let unit_ff = unit * 1e15
echo "unit_ff = $&unit_ff"
.endc
.end
