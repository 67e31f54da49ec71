fdccii voltage gains from Y1 to Xp and from Y4 to Xn over frequency
* ----------------------------------------------------------------------------
* fdccii_beta.sp  Voltage followers beta_p and beta_n of fdccii
* ----------------------------------------------------------------------------

* The operating point ends in gmin stepping at every corner, and the first
* Newton pass costs 5 to 7 times as long at -25 C for the same result. A
* 1 Tohm shunt on every node lets gmin stepping converge at ss_cold.
.option noopiter klu rshunt=1e12

* device under test
Xdut Y1 REF REF Y4 XP XN ZP IBIAS VSS VDD VSS fdccii

* supply, reference and bias
Vvss  VSS   0     0
Vvdd  VDD   0     {vdd}
Vref  REF   0     {vdd/2}
Ibias VDD   IBIAS 10u

* inputs, one driven at a time
Vy1   Y1    REF   dc 0 ac 1
Vy4   Y4    REF   dc 0 ac 0

* port loads
Rxp   XP    REF   4.7k
Rxn   XN    REF   4.7k
Cxn   XN    REF   0.5p
Vzp   ZP    REF   0

* The cold corners can hang in gmin stepping without these.
.nodeset v(xdut.gp)=2.75 v(xdut.lp)=2.76 v(xdut.vpl)=2.3 v(xdut.vpx)=2.4 v(xdut.hp)=2.05 v(xdut.vcp)=1.85 v(xdut.ns)=1.28 v(xdut.gq)=2.8 v(xdut.lq)=2.32
.nodeset v(xdut.pb)=2.1 v(xdut.tpa)=0.6 v(xdut.tpb)=0.6 v(xdut.tna)=0.6 v(xdut.tnb)=0.6
.nodeset v(y1)=1.65 v(y4)=1.65 v(xp)=1.65 v(xn)=1.65 v(zp)=1.65

* Each pole is the first frequency where |beta| is 3 dB under its 1 MHz
* value or its phase lags 45 deg, interpolated in log f. A follower that
* reaches neither bound by 5 GHz voids the run.
.control
set num_threads=1

* beta_p, Y1 driven
ac dec 100 1meg 5g
let betap_gain  = db(v(xp))
let betap_phase = cph(v(xp)) * 180 / pi

* beta_n, Y4 driven
alter @vy1[acmag] = 0
alter @vy4[acmag] = 1
ac dec 100 1meg 5g
let betan_gain  = db(v(xn))
let betan_phase = cph(v(xn)) * 180 / pi
let betap_gain  = ac1.betap_gain
let betap_phase = ac1.betap_phase

let logf = log10(real(frequency))
let count = length(logf)

foreach side p n
  let gain_off = beta{$side}_gain - beta{$side}_gain[0] + 3
  let lag_off  = beta{$side}_phase + 45

  * first point past either bound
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
    echo "Error: beta_{$side} stays within 3 dB and 45 deg up to 5 GHz, the sweep's end"
  else
    let low  = hit - 1
    let pole = logf[hit]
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
    let beta{$side}_pole_mhz = exp(pole * ln(10)) / 1e6
    let beta{$side}_peak_db  = vecmax(beta{$side}_gain)
  end
end

print betap_pole_mhz betap_peak_db betan_pole_mhz betan_peak_db
.endc

.end
