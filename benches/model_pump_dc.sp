* bamspreadclock model bench: pump current against control voltage, unit current and bias nodes
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f
.param window_edge=0.2 sweep_step=0.025

* corner.sp holds the corner header and cells.sp the block netlists. model_pump_dc_code.sp
* holds the pump code, the control window's edge and the sweep step.
.include corner.sp
.include cells.sp

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhold hold 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* The control voltage is held by Vctrl; Vsense reads the pump's current into it and Viu the
* bias block's unit current.
Xbias pd 0 vdd 0 vdd 0 0 0 bias_iu iamp ical vbias vmid vdd 0 bias
Viu bias_iu iu 0
Xpump up upb dn dnb icp3 icp2 icp1 icp0 hold pump_out dump iu vdd 0 cp
Vsense pump_out vctrl 0
Xamp vctrl dump dump iamp vdd 0 cp_amp
Xlpf vctrl vzero 0 lpf
Vctrl vctrl 0 {vdd/2}
Cw_pump_out pump_out 0 {wload}
Cw_bias_iu bias_iu 0 {wload}

.options gminsteps=0
.include model_pump_dc_code.sp

* The supply goes to the control block as supply, because a vector named vdd would be the node's
* voltage in a plot.
.csparam supply={vdd}
.csparam window_edge={window_edge}
.csparam sweep_step={sweep_step}

.control
set wr_singlescale

* SWEEP LIMITS
* Each sweep stops a little past its last point, so that rounding keeps that point.
let sweep_top = supply - window_edge + sweep_step / 2

* UNIT CURRENT AND BIAS NODES
op
print i(viu) v(vmid)
print all

* UP AND DN CURRENTS ACROSS THE CONTROL WINDOW
alter vup dc = supply
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = supply
dc vctrl $&window_edge $&sweep_top $&sweep_step
wrdata pump_dc_up.txt i(vsense) i(viu)
alter vup dc = 0
alter vupb dc = supply
alter vdn dc = supply
alter vdnb dc = 0
dc vctrl $&window_edge $&sweep_top $&sweep_step
wrdata pump_dc_dn.txt i(vsense) i(viu)

.endc
.end
