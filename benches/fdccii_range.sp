fdccii current range of the Xp and Xn ports
* ----------------------------------------------------------------------------
* fdccii_range.sp  Xp and Xn port current range of fdccii
* ----------------------------------------------------------------------------

* The operating point ends in gmin stepping at every corner, and the first
* Newton pass costs 5 to 7 times as long at -25 C for the same result. A
* 1 Tohm shunt on every node lets gmin stepping converge at ss_cold.
.option noopiter klu rshunt=1e12

* device under test
Xdut REF REF REF REF XP XN ZP IBIAS VSS VDD VSS fdccii

* supply, reference and bias
Vvss  VSS   0     0
Vvdd  VDD   0     {vdd}
Vref  REF   0     {vdd/2}
Ibias VDD   IBIAS 10u

* port currents read through 0 V sources, forced out of the ports
Vmxp  XP    XPS   0
Vmxn  XN    XNS   0
Ixp   XPS   REF   dc 0
Ixn   XNS   REF   dc 0

* port loads
Rxp   XPS   REF   4.7k
Rxn   XNS   REF   4.7k
Cxn   XNS   REF   0.5p
Vzp   ZP    REF   0

* The cold corners can hang in gmin stepping without these.
.nodeset v(xdut.gp)=2.75 v(xdut.lp)=2.76 v(xdut.vpl)=2.3 v(xdut.vpx)=2.4 v(xdut.hp)=2.05 v(xdut.vcp)=1.85 v(xdut.ns)=1.28 v(xdut.gq)=2.8 v(xdut.lq)=2.32
.nodeset v(xdut.pb)=2.1 v(xdut.tpa)=0.6 v(xdut.tpb)=0.6 v(xdut.tna)=0.6 v(xdut.tnb)=0.6
.nodeset v(xp)=1.65 v(xps)=1.65 v(xn)=1.65 v(xns)=1.65 v(zp)=1.65

* Each sweep walks out from zero current. A direction ends where the port
* voltage leaves 20 mV around its zero-current value, or for Xp where the
* change of the Zp current leaves 5 % of the change of the Xp current,
* interpolated in the port current between 0.5 uA steps. The sources go
* to 110 uA, so that the port current passes 100 uA although the load on
* the port takes up to 4.3 uA inside 20 mV. A direction that holds past
* 100 uA is printed as 100.
.control
set num_threads=1
set least = 1000

foreach port xp xn
  foreach way source sink
    let end = 110u
    strcmp differ $way source
    if $differ ne 0
      let end = -110u
    end
    let step = end / 110
    dc i{$port} 0 $&end $&step

    * margins, positive inside
    let current = i(vm{$port})
    let moved   = current - current[0]
    let inside  = 1 - abs(v({$port}) - v({$port})[0]) / 20m
    strcmp differ $port xp
    if $differ eq 0
      let copied = i(vzp) - i(vzp)[0]
      let copy   = 1 - abs(copied - moved) / (0.05 * abs(moved) + 1e-18)
      let inside = inside * (inside le copy) + copy * (inside gt copy)
    end

    * first step outside
    let count = length(current)
    let index = 1
    let hit   = -1
    while index lt count
      if inside[index] lt 0
        let hit = index
        break
      end
      let index = index + 1
    end

    if hit lt 0
      let limit = 100
    else
      let low   = hit - 1
      let limit = (abs(current[low]) + (abs(current[hit]) - abs(current[low])) * inside[low] / (inside[low] - inside[hit])) * 1e6
      if limit gt 100
        let limit = 100
      end
    end
    echo "{$port}_{$way}_ua = $&limit"
    if limit lt $least
      set least = $&limit
    end
  end
end

echo "x_current_ua = $least"
.endc

.end
