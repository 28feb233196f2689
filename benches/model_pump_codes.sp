* bamspreadclock model bench: pump current at each code of the loop, for the nominal netlist or a mismatch seed
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f

* corner.sp holds the corner header and cells.sp the block netlists, the nominal ones or a
* mismatch seed's. model_pump_codes_list.sp holds the codes.
.include corner.sp
.include cells.sp

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhold hold 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* The control voltage is held at mid-supply by Vctrl; Vsense reads the pump's current into it
* and Viu the bias block's unit current.
Xbias pd bias_iu iamp vbias vmid vdd 0 bias
Viu bias_iu iu 0
Xpump up upb dn dnb icp3 icp2 icp1 icp0 hold pump_out dump iu vmid vdd 0 cp
Vsense pump_out vctrl 0
Xamp vctrl dump dump iamp vdd 0 cp_amp
Xlpf vctrl 0 lpf
Vctrl vctrl 0 {vdd/2}
Cw_pump_out pump_out 0 {wload}
Cw_bias_iu bias_iu 0 {wload}

* CODES
* The control block sets each code in turn.
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 0

* Every op starts from nothing, and source stepping alone failed at one code of a seed at
* ff_cold, so the default gmin stepping goes first.

* The supply goes to the control block as supply, because a vector named vdd would be the node's
* voltage in a plot.
.csparam supply={vdd}

.control
* code_count and codes
.include model_pump_codes_list.sp
set numdgt=12

* UP AND DN CURRENT AT EACH CODE
* One line a code for the driver. Every analysis ends with destroy all, so that the loop's own
* vectors stay in the constants plot.
let index = 0
while index < code_count
  let icp = codes[index]
  alter vicp0 dc = supply * (floor(icp) % 2)
  alter vicp1 dc = supply * (floor(icp / 2) % 2)
  alter vicp2 dc = supply * (floor(icp / 4) % 2)
  alter vicp3 dc = supply * (floor(icp / 8) % 2)
  alter vup dc = supply
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = supply
  op
  let up_current = i(vsense)
  let unit_current = i(viu)
  echo "pump code $&icp up $&up_current unit $&unit_current"
  destroy all
  alter vup dc = 0
  alter vupb dc = supply
  alter vdn dc = supply
  alter vdnb dc = 0
  op
  let dn_current = i(vsense)
  let unit_current = i(viu)
  echo "pump code $&icp dn $&dn_current unit $&unit_current"
  destroy all
  let index = index + 1
end
.endc
.end
