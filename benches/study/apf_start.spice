* ----------------------------------------------------------------------------
* apf_start.spice  Start values of the filter schematics' conveyor
* ----------------------------------------------------------------------------

* The cell's XN is the bench node VOUT. SPICE takes no .nodeset inside a
* .subckt, so the values are named after the bench instance Xdut.
.nodeset v(xdut.xcc.GP)=2.75 v(xdut.xcc.LP)=2.76 v(xdut.xcc.VPL)=2.3 v(xdut.xcc.VPX)=2.4 v(xdut.xcc.HP)=2.05 v(xdut.xcc.VCP)=1.85 v(xdut.xcc.NS)=1.28 v(xdut.xcc.GQ)=2.8 v(xdut.xcc.LQ)=2.32 v(xdut.xcc.PB)=2.1
.nodeset v(xdut.xcc.TPA)=0.6 v(xdut.xcc.TPB)=0.6 v(xdut.xcc.TNA)=0.6 v(xdut.xcc.TNB)=0.6
.nodeset v(xdut.XP)=1.65 v(VOUT)=1.65 v(xdut.ZP)=1.65
.option klu
