* bamspreadclock model bench: pump current against control voltage, unit current, hold switch and filter values
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f

* corner.sp holds the corner header and cells.sp the block netlists. model_pump_dc_steps.sp
* holds the code, the sweeps and what they write.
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
Xbias pd bias_iu iamp vbias vmid vdd 0 bias
Viu bias_iu iu 0
Xpump up upb dn dnb icp3 icp2 icp1 icp0 hold pump_out dump iu vmid vdd 0 cp
Vsense pump_out vctrl 0
Xamp vctrl dump dump iamp vdd 0 cp_amp
Xlpf vctrl 0 lpf
Vctrl vctrl 0 {vdd/2}
Cw_pump_out pump_out 0 {wload}
Cw_bias_iu bias_iu 0 {wload}

.options gminsteps=0
.include model_pump_dc_steps.sp
.end
