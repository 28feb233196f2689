* bamspreadclock detector, pump and filter with the ring, integer mode
.param vdd=0.7 rscale=1.0 cscale=1.0 wload=0.15f
* mode 0: ring with its bias and loads, vctrl, band and hold from the stimulus
* mode 1: detector and pump into the filter, ring running with its loads
* mode 2: detector and pump into the filter, ring stopped as the load on vctrl
.param mode=1
.param icp3=1 icp2=1 icp1=0 icp0=0
* trim 40, t = 1
.param trim6=0 trim5=1 trim4=0 trim3=1 trim2=0 trim1=0 trim0=0
.param nsel2=0 nsel1=1 nsel0=0
.param hold=0
.param vctrl_start=0.35
.param source_ohms=200
.param period=4n edge=20p sense_start=3.025n
.param stop=20n max_step=2p xmu=0.5

* corner header, cells and stimulus, written next to this deck by benches/pump.py
.include corner.sp
.include cells.sp
.include pump_stimulus.sp

* SUPPLY AND CODES
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhold hold 0 {hold*vdd}
Vicp3 icp3 0 {icp3*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp0 icp0 0 {icp0*vdd}
Vtrim6 trim6 0 {trim6*vdd}
Vtrim5 trim5 0 {trim5*vdd}
Vtrim4 trim4 0 {trim4*vdd}
Vtrim3 trim3 0 {trim3*vdd}
Vtrim2 trim2 0 {trim2*vdd}
Vtrim1 trim1 0 {trim1*vdd}
Vtrim0 trim0 0 {trim0*vdd}

* BIAS
Xbias pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 iu iamp ical vbias vmid vdd 0 bias
* The detector and the divider are held in reset through the operating point and released long
* before the first edge, while the bias block runs from the start.
Vreset_pd reset_pd 0 pwl(0 {vdd} 10p {vdd} 30p 0)

.if (mode == 0)
* BIAS LOADS
* iu and iamp each see the first device of the block that they bias, as in the loop.
Nunit_load iu iu unit_load_source 0 nmos_lvt l=480n nfin=1024 asej={1024*1.458e-15} adej={1024*1.458e-15} psej={1024*0.162e-6} pdej={1024*0.162e-6}
Runit_load unit_load_source 0 {5.5k*rscale}
Namp_load iamp iamp 0 0 nmos_lvt l=40n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}

* RING, BUFFER AND DIVIDER
Xvco vctrl band3 band2 band1 band0 vbias hold ring vdd 0 vco
Xbuffer ring clk_out vdd 0 clkbuf
Cspine clk_out 0 {20f*cscale}
Vnsel2 nsel2 0 {nsel2*vdd}
Vnsel1 nsel1 0 {nsel1*vdd}
Vnsel0 nsel0 0 {nsel0*vdd}
Xdiv ring nsel2 nsel1 nsel0 0 reset_pd divided vdd 0 div
Cw_divided divided 0 {wload}
.ic v(xvco.n1)=0
.save v(ring)
.else

* DETECTOR
Rref ref_source ref {source_ohms*rscale}
Rfb fb_source fb {source_ohms*rscale}
Cw_ref_source ref_source 0 {wload}
Cw_fb_source fb_source 0 {wload}
Xpfd ref fb reset_pd up upb dn dnb vdd 0 pfd

* PUMP AND FILTER
* Vsense carries the pump's whole output current into the filter node.
Xcp up upb dn dnb icp3 icp2 icp1 icp0 hold pump dump iu vdd 0 cp
Vsense pump vctrl 0
Xamp vctrl dump dump iamp vdd 0 cp_amp
Xlpf vctrl vzero 0 lpf
.ic v(vctrl)={vctrl_start} v(vzero)={vctrl_start}

.if (mode == 1)
* RING, BUFFER AND DIVIDER
Xvco vctrl band3 band2 band1 band0 vbias hold ring vdd 0 vco
Xbuffer ring clk_out vdd 0 clkbuf
Cspine clk_out 0 {20f*cscale}
Vnsel2 nsel2 0 {nsel2*vdd}
Vnsel1 nsel1 0 {nsel1*vdd}
Vnsel0 nsel0 0 {nsel0*vdd}
Xdiv ring nsel2 nsel1 nsel0 0 reset_pd divided vdd 0 div
Cw_divided divided 0 {wload}
.ic v(xvco.n1)=0

* CANCELLATION DAC AND SENSE
* The DAC runs as in integer mode, at code 0 with its strobe on the reference, and the sense
* clocks toggle a flop delay after every falling edge of ref, so that the spur runs see both.
Xqdac 0 0 0 0 0 0 0 ref hold iu vctrl vdd 0 qdac
* sample is high from the start, so that the comparator starts zeroed; started in hold, its
* first zeroing put 8 fC into vctrl in the cancel deck.
Xqsense vctrl sense_sample sense_compare sense_sign vdd 0 qsense
Vcompare compare_source 0 pulse(0 {vdd} {sense_start} {edge} {edge} {period-edge} {2*period})
Vsample sample_source compare_source pwl(0 {vdd} {sense_start} {vdd} {sense_start+edge} 0)
Rcompare compare_source sense_compare {source_ohms*rscale}
Rsample sample_source sense_sample {source_ohms*rscale}
Cw_compare_source compare_source 0 {wload}
Cw_sample_source sample_source 0 {wload}
.save v(ring) v(ref) v(fb) v(up) v(dn) v(vctrl) i(vsense) v(sense_sample)
.else
* The ring's bias input is tied low, so the ring stands still and only its tuning
* devices load vctrl. The bias block's own vbias output is then unloaded.
Xvco vctrl band3 band2 band1 band0 0 hold ring vdd 0 vco
Cw_vbias vbias 0 {wload}
.save v(ref) v(fb) v(up) v(dn) v(vctrl) i(vsense)
.endif
.endif

* At ff_cold and ff_cold_rhigh (-40 C) Newton finds no operating point of the ring, the pump and the bias block
* without a shunt on every node, even with the divider and the detector held, so every node
* keeps 10 GOhm, which moves the ring by less than 0.1 %.
.options method=trap rshunt=1e10
.options xmu={xmu}
.tran 1p {stop} 0 {max_step}
.control
set filetype=binary
run
write pump.raw
.endc
.end
