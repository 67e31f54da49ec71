fdccii loop-pair gm under +/-100 mV steering, read from the phase lag at f0
* ----------------------------------------------------------------------------
* fdccii_ygm.sp  Y pair gm compression of fdccii in closed loop
* ----------------------------------------------------------------------------

* The operating point ends in gmin stepping at every corner, and the first
* Newton pass costs 5 to 7 times as long at -25 C for the same result. A
* 1 Tohm shunt on every node lets gmin stepping converge at ss_cold.
.option noopiter klu rshunt=1e12

* device under test
Xdut Y1 Y2 Y3 Y4 XP XN ZP IBIAS VSS VDD VSS fdccii

* supply, reference and bias
Vvss  VSS   0     0
Vvdd  VDD   0     {vdd}
Vref  REF   0     {vdd/2}
Ibias VDD   IBIAS 10u

* inputs, stepped by alter
Vy1   Y1    REF   dc 0
Vy2   Y2    REF   dc 0
Vy3   Y3    REF   dc 0 ac 1
Vy4   Y4    REF   dc 0 ac 0

* port loads
Rxp   XP    REF   4.7k
Rxn   XN    REF   4.7k
Cxn   XN    REF   0.5p
Vzp   ZP    REF   0

* The cold corners can hang in gmin stepping without these.
.nodeset v(xdut.gp)=2.75 v(xdut.lp)=2.76 v(xdut.vpl)=2.3 v(xdut.vpx)=2.4 v(xdut.hp)=2.05 v(xdut.vcp)=1.85 v(xdut.ns)=1.28 v(xdut.gq)=2.8 v(xdut.lq)=2.32
.nodeset v(xdut.pb)=2.1 v(xdut.tpa)=0.6 v(xdut.tpb)=0.6 v(xdut.tna)=0.6 v(xdut.tnb)=0.6
.nodeset v(y1)=1.65 v(y2)=1.65 v(y3)=1.65 v(y4)=1.65 v(xp)=1.65 v(xn)=1.65 v(zp)=1.65

* Xp path: Y1 = REF + vd/2, Y2 = REF - vd/2, Y3 = REF - vd, so Xp stays
* at REF while its loop pair (Y3, Xp) is steered by -vd. Xn path: Y2 and
* Y1 swap, Y4 = REF - vd. Where the loop gain falls as w_u/(jw), the lag
* of the follower at f0 is inversely proportional to the loop pair's gm,
* so the lag at vd = 0 over the lag at vd is the gm ratio.
.control
set num_threads=1
set least = 1000

foreach path xp xn
  strcmp onxn $path xn
  foreach sense zero plus minus
    let vd = 0
    strcmp differ $sense plus
    if $differ eq 0
      let vd = 100m
    end
    strcmp differ $sense minus
    if $differ eq 0
      let vd = -100m
    end

    * steering and drive
    let plus_half  = vd / 2
    let minus_half = -vd / 2
    let minus_full = -vd
    if $onxn eq 0
      alter @vy1[dc] = $&minus_half
      alter @vy2[dc] = $&plus_half
      alter @vy3[dc] = 0
      alter @vy4[dc] = $&minus_full
      alter @vy3[acmag] = 0
      alter @vy4[acmag] = 1
    else
      alter @vy1[dc] = $&plus_half
      alter @vy2[dc] = $&minus_half
      alter @vy3[dc] = $&minus_full
      alter @vy4[dc] = 0
      alter @vy3[acmag] = 1
      alter @vy4[acmag] = 0
    end
    ac lin 1 6.366meg 6.366meg
    let lag = -ph(v({$path})) * 180 / pi

    strcmp differ $sense zero
    if $differ eq 0
      set lag_zero = $&lag
      echo "ygm_{$path}_lag_deg = $&lag"
    else
      let ratio = $lag_zero / lag
      echo "ygm_{$path}_{$sense} = $&ratio"
      if ratio lt $least
        set least = $&ratio
      end
    end
  end
end

echo "ygm_ratio = $least"
.endc

.end
