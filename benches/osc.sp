* bamspreadclock osc: ring fed by the bias block, loaded by the clock buffer and the divider, read at the spine
.param vdd=0.7 rscale=1 cscale=1 step=2p stop=20n vbot_start=0.33
* corner header, cells, and Vctrl, Vband0 to Vband3, the stop time of the segments and vbot's
* level at the start, written next to this deck by benches/osc.py
.csparam capture=0
.include corner.sp
.include cells.sp
.include osc_segments.sp

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
* hold shorts the bias filters, as in the band search, so that they settle before the first window
Vhold hold 0 {vdd}

* BIAS AND ITS OTHER LOADS
Xbias pd vss vdd vss vdd vss vss vss iu iamp ical vbias vmid vdd vss bias
Nunit_load iu iu unit_load_source vss nmos_lvt l=480n nfin=1024 asej={1024*1.458e-15} adej={1024*1.458e-15} psej={1024*0.162e-6} pdej={1024*0.162e-6} $ the pump's unit diode
Runit_load unit_load_source vss {5.5k*rscale}
Namp_load iamp iamp vss vss nmos_lvt l=40n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6} $ the amplifier's bias diode

* RING, BUFFER AND DIVIDER
Xvco vctrl band3 band2 band1 band0 vbias hold out vdd vss vco
Xbuffer out spine vdd vss clkbuf
Cspine spine vss {20f*cscale}
* divide by 15, mod held low
* The divider is held in reset through the operating point and released at once, while the
* bias block runs from the start as before.
Vdivider_pd divider_pd 0 pwl(0 {vdd} 10p {vdd} 30p 0)
Xdiv out vss vss vdd vss divider_pd divided vdd vss div

* One node held low in the operating point starts the ring. vbot is held at its running level
* there, because a ring that charges it from 0 V at the start kicks the bias filter through the
* fixed sink's gate, and the filter takes tens of ns to relax.
.ic v(xvco.n1)=0 v(xvco.vbot)={vbot_start}
* At ff_cold and ff_cold_rhigh (-40 C) Newton finds no operating point of the ring and the bias block
* without a shunt on every node, even with the divider and the detector held, so every node
* keeps 10 GOhm, which moves the ring by less than 0.1 %.
.options method=trap rshunt=1e10
.tran {step} {stop} 0 {step}
.control
* A run whose operating point is the starting guess of later runs saves every node.
if $&capture
  save all
else
  save v(spine) v(xvco.n3) i(vdd)
end
run
write osc.raw
.endc
.end
