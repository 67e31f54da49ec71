* ypair_steer.sp  Y pair transconductance against differential input
* Run with: make study-ypair_steer (ypair schematic, tt, -25 C, 40 uA tail)
.lib cornerMOShv.lib mos_tt
.include ../../netlist/structures/ypair.spice
.temp -25

* Pair, tail and drains held at one voltage
Xdut DA DB GA GB S 0 ypair
VDA  DA 0 2.5
VDB  DB 0 2.5
ITAIL S 0 40u

* Inputs about mid-rail
VCM CM  0 1.65
EA  GA  CM VID 0 0.5
EB  GB  CM VID 0 -0.5
VID VID 0 0

.control
set num_threads=1
dc VID -0.15 0.15 0.002
let current = i(VDB) - i(VDA)
let gm = deriv(current)
let ratio = gm / gm[75]
let low = ratio[25]
let high = ratio[125]
let zero = gm[75] * 1e6
let source = v(S)[75]
echo "gm_zero_us = $&zero"
echo "source_v = $&source"
echo "gm_ratio_minus_100mv = $&low"
echo "gm_ratio_plus_100mv = $&high"
.endc
.end
