* bamspreadclock divider: the ring at its fastest, band 0 and vctrl at vdd, fed by the bias block
.param vdd=0.7 rscale=1 cscale=1
* corner header and cells, written next to this deck by benches/divider.py
.include corner.sp
.include cells.sp

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vhold hold 0 {vdd}

* BIAS AND ITS OTHER LOADS
Xbias pd vss vdd vss vdd vss vss vss iu iamp ical vbias vmid vdd vss bias
Nunit_load iu iu unit_load_source vss nmos_lvt l=480n nfin=1024 asej={1024*1.458e-15} adej={1024*1.458e-15} psej={1024*0.162e-6} pdej={1024*0.162e-6} $ the pump's unit diode
Runit_load unit_load_source vss {5.5k*rscale}
Namp_load iamp iamp vss vss nmos_lvt l=40n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6} $ the amplifier's bias diode

* RING, BUFFER AND DIVIDER
Xvco vdd vss vss vss vss vbias hold ring vdd vss vco
Xbuffer ring spine vdd vss clkbuf
Cspine spine vss {20f*cscale}
* The divider is held in reset through the operating point and released at once.
Vdivider_pd divider_pd 0 pwl(0 {vdd} 10p {vdd} 30p 0)
Xdiv ring vss vss vss vss divider_pd divided vdd vss div
Cdivided divided vss 2f

* One ring node held low in the operating point starts the oscillation.
.ic v(xvco.n1)=0
* At ff_cold_rhigh (-40 C) Newton finds no operating point of the ring and the bias block
* without a shunt on every node, even with the divider held, so every node keeps 10 GOhm, which
* moves the ring by less than 0.1 %.
.options method=trap rshunt=1e10
.tran 2p 2.4n 0 2p
.control
run
write ring.raw v(ring)
.endc
.end
