fdccii current gain from Xp to Zp over frequency
* ----------------------------------------------------------------------------
* fdccii_alpha.sp  Current gain alpha of the fdccii Zp copy
* ----------------------------------------------------------------------------

* The operating point ends in gmin stepping at every corner, and the first
* Newton pass costs 5 to 7 times as long at -25 C for the same result. A
* 1 Tohm shunt on every node lets gmin stepping converge at ss_cold.
.option noopiter klu rshunt=1e12

* device under test
Xdut Y1 REF REF REF XP XN ZP IBIAS VSS VDD VSS fdccii

* supply, reference and bias
Vvss  VSS   0     0
Vvdd  VDD   0     {vdd}
Vref  REF   0     {vdd/2}
Ibias VDD   IBIAS 10u

* input
Vy1   Y1    REF   dc 0 ac 1

* port loads, currents out of Xp and Zp read through 0 V sources
Vxp   XP    XPL   0
Rxp   XPL   REF   4.7k
Vzp   ZP    REF   0
Rxn   XN    REF   4.7k
Cxn   XN    REF   0.5p

* The cold corners can hang in gmin stepping without these.
.nodeset v(xdut.gp)=2.75 v(xdut.lp)=2.76 v(xdut.vpl)=2.3 v(xdut.vpx)=2.4 v(xdut.hp)=2.05 v(xdut.vcp)=1.85 v(xdut.ns)=1.28 v(xdut.gq)=2.8 v(xdut.lq)=2.32
.nodeset v(xdut.pb)=2.1 v(xdut.tpa)=0.6 v(xdut.tpb)=0.6 v(xdut.tna)=0.6 v(xdut.tnb)=0.6
.nodeset v(y1)=1.65 v(xp)=1.65 v(xpl)=1.65 v(xn)=1.65 v(zp)=1.65

* The pole is the first frequency where |alpha| is 3 dB under its 1 MHz
* value or its phase lags 45 deg, interpolated in log f. Where neither
* happens up to 5 GHz the pole is printed as 5000 MHz, the sweep's end.
.control
set num_threads=1
ac dec 100 1meg 5g
let alpha    = i(vzp) / i(vxp)
let gain     = db(alpha)
let phase    = cph(alpha) * 180 / pi
let logf     = log10(real(frequency))
let gain_off = gain - gain[0] + 3
let lag_off  = phase + 45

* first point past either bound
let count = length(logf)
let index = 1
let hit   = -1
while index lt count
  if (gain_off[index] lt 0) or (lag_off[index] lt 0)
    let hit = index
    break
  end
  let index = index + 1
end

if hit lt 0
  let alpha_pole_mhz = 5000
else
  let low   = hit - 1
  let pole  = logf[hit]
  if gain_off[hit] lt 0
    let cross = logf[low] + (logf[hit] - logf[low]) * gain_off[low] / (gain_off[low] - gain_off[hit])
    let pole  = cross
  end
  if lag_off[hit] lt 0
    let cross = logf[low] + (logf[hit] - logf[low]) * lag_off[low] / (lag_off[low] - lag_off[hit])
    if cross lt pole
      let pole = cross
    end
  end
  let alpha_pole_mhz = exp(pole * ln(10)) / 1e6
end

let alpha_peak_db = vecmax(gain)
meas ac alpha_gain_db   find gain  at=6.366meg
meas ac alpha_phase_deg find phase at=6.366meg
print alpha_pole_mhz alpha_peak_db
.endc

.end
