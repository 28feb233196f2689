* bamspreadclock model bench: ring tuning, divider delay, bias start and charge kicks
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f
.param tstop=4n tmax=4p start_n3=0

* corner.sp holds the corner header and cells.sp the block netlists. model_ring_steps.sp holds
* the pd, hold, band and vctrl sources, the kick current into xvco.n1, the transient's stop
* time and largest step, op_retry and skip_gmin.
.include corner.sp
.include cells.sp
.include model_ring_steps.sp

Vdd vdd 0 {vdd}

* BIAS WITH ITS PUMP AND AMPLIFIER LOADS
* The pump is idle at icp 11, both sources steered to dump, and the amplifier holds dump at vctrl.
Xbias pd 0 vdd 0 vdd 0 0 0 iu iamp ical vbias vmid vdd 0 bias
Xpump 0 vdd 0 vdd vdd 0 vdd vdd 0 vctrl dump iu vdd 0 cp
Xamp vctrl dump dump iamp vdd 0 cp_amp

* RING, BUFFER, SPINE AND DIVIDER
Xvco vctrl band3 band2 band1 band0 vbias hold out vdd 0 vco
Xbuffer out spine vdd 0 clkbuf
Cspine spine 0 {20f*cscale}
Xdiv out 0 0 0 0 0 fb vdd 0 div

* One node held low in the operating point starts the ring. With n1 held, seed 8 at tt with R
* and C 20 % low found no operating point by any stepping, and with n3 held it did.
.if (start_n3 == 1)
.ic v(xvco.n3)=0
.else
.ic v(xvco.n1)=0
.endif
.tran 1p {tstop} 0 {tmax}

* Newton finds no operating point of the ring and the bias block without a shunt on every node
* at -40 C, and with the divider's pd devices a 1 GOhm shunt failed the slowest band's operating
* point at ss_hot and ss_hot_rlow, so every node keeps 10 GOhm, as in the osc deck.
.options method=trap rshunt=1e10

.control
* op_retry asks for a gmin factor of 2, for an operating point that the default missed, and
* skip_gmin goes from the first iteration straight to source stepping.
if op_retry = 1
  option gminfactor=2
end
if skip_gmin = 1
  option gminsteps=0
end
set filetype=binary
save v(out) v(xvco.n1) v(xvco.n2) v(xvco.n3) v(fb)
run
write model_ring.raw v(out) v(xvco.n1) v(xvco.n2) v(xvco.n3) v(fb)
.endc
.end
