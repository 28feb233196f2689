* bamspreadclock model bench: charge a cycle against phase error through the detector, pump and amplifier
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f
.param vctrl_start=0.35 tstop=24n tmax=5p

* corner.sp holds the corner header and cells.sp the block netlists. model_pump_steps.sp holds
* the reference and fb edges, the pump code, the starting control voltage and the transient's
* stop time and largest step.
.include corner.sp
.include cells.sp
.include model_pump_steps.sp

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhold hold 0 0

* REFERENCE THROUGH ITS SOURCE RESISTANCE, FB FROM THE DIVIDER'S OUTPUT INVERTER SIZE
Rref ref_source ref 200
Nfb_p fb fb_drive vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nfb_n fb fb_drive 0 0 nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Cw_ref_source ref_source 0 {wload}
Cw_fb_drive fb_drive 0 {wload}

* DETECTOR, PUMP, AMPLIFIER, FILTER AND BIAS
* Vsense reads the pump's current into the filter and Viu the bias block's unit current.
Xbias pd 0 vdd 0 vdd 0 0 0 bias_iu iamp ical vbias vmid vdd 0 bias
Viu bias_iu iu 0
Xpfd ref fb 0 up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb icp3 icp2 icp1 icp0 hold pump_out dump iu vdd 0 cp
Vsense pump_out vctrl 0
Xamp vctrl dump dump iamp vdd 0 cp_amp
Xlpf vctrl vzero 0 lpf
Cw_pump_out pump_out 0 {wload}
Cw_bias_iu bias_iu 0 {wload}

.ic v(vctrl)={vctrl_start} v(vzero)={vctrl_start}
.tran 1p {tstop} 0 {tmax}

* The detector's dynamic nodes defeat gmin stepping, so the operating point goes straight to
* source stepping.
.options method=trap gminsteps=0

.control
set filetype=binary
save v(ref) v(fb) v(up) v(dn) i(vsense) i(viu) v(vctrl)
run
write model_pump.raw v(ref) v(fb) v(up) v(dn) i(vsense) i(viu) v(vctrl)

* FILTER ELEMENTS
* The driver sums these into R1, C1 and C2 and fails on an element of spice/lpf.sp that is not
* printed here.
print @r.xlpf.r1[resistance]
print @c.xlpf.c1[capacitance]
print @c.xlpf.c2[capacitance]
print @c.xlpf.cw_vctrl[capacitance]
print @c.xlpf.cw_zero[capacitance]
.endc
.end
