* bamspreadclock model bench: ring tuning, divider delay, bias start and charge kicks
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f

* corner.sp holds the corner header and cells.sp the block netlists. model_ring_steps.sp holds
* the pd, band and vctrl steps, the kick current into xvco.n1, the transient and what it writes.
.include corner.sp
.include cells.sp
.include model_ring_steps.sp

Vdd vdd 0 {vdd}

* BIAS WITH ITS PUMP AND AMPLIFIER LOADS
* The pump is idle at icp 11, both sources steered to dump, and the amplifier holds dump at vctrl.
Xbias pd iu iamp vbias vmid vdd 0 bias
Xpump 0 vdd 0 vdd vdd 0 vdd vdd 0 vctrl dump iu vmid vdd 0 cp
Xamp vctrl dump dump iamp vdd 0 cp_amp

* RING, BUFFER, SPINE AND DIVIDER
Xvco vctrl band3 band2 band1 band0 vbias hold out vdd 0 vco
Xbuffer out spine vdd 0 clkbuf
Cspine spine 0 {20f*cscale}
Xdiv out 0 0 0 0 fb vdd 0 div

* The divider's dynamic nodes need a shunt to give the operating point a solution.
.options method=trap rshunt=1e10
.end
