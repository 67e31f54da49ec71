fdccii power-up in the filter-I connection
* ----------------------------------------------------------------------------
* fdccii_startup.sp  Supply ramp and settling of fdccii
* ----------------------------------------------------------------------------

* The operating point ends in gmin stepping at every corner, and the first
* Newton pass costs 5 to 7 times as long at -25 C for the same result. A
* 1 Tohm shunt on every node lets gmin stepping converge at ss_cold.
.option noopiter klu rshunt=1e12

* device under test
Xdut REF REF REF ZP XP XN ZP IBIAS VSS VDD VSS fdccii

* supply ramp, reference and bias
* The bias current ramps with the supply, so that the operating point at
* t = 0 is the unpowered circuit with every node at 0 V and no initial
* condition or nodeset is needed.
Vvss  VSS   0     0
Vvdd  VDD   0     pwl(0 0 1u {vdd})
Eref  REF   0     VDD 0 0.5
Ibias VDD   IBIAS pwl(0 0 1u 10u)

* filter-I connection, ideal R_M and C
Rm    XP    XN    4.7k
Cz    ZP    VSS   5p
Cxn   XN    0     0.5p

* Sparse 1.3 takes 4 to 9 times as long for this run at -25 C as at 27 C.
* KLU is faster but met a singular matrix inside the transistor model at
* some cold corners, so Sparse stays.

.control
set num_threads=1

* A 20 ns step limit ran into a timestep too small at about 0.3 us, as the
* bias branches turn on.
tran 1n 10u 0 5n

let error = v(xn) - v(ref)
meas tran error_avg_v   avg error   from=9u to=10u
* IBS is tied to VSS, so the 5 uA servo bias counts in the supply
meas tran vdd_current_a avg i(vvdd) from=9u to=10u
let startup_error_mv = error_avg_v * 1000
let startup_idd_ua   = -vdd_current_a * 1e6

* last time outside 10 mV, or the end of the run if it is still outside
let outside = abs(error) - 10m
let last    = length(outside) - 1
if outside[last] gt 0
  let startup_settle_us = 10
else
  meas tran settle_s when outside=0 cross=last
  let startup_settle_us = settle_s * 1e6
end
print startup_error_mv startup_idd_ua startup_settle_us
.endc

.end
