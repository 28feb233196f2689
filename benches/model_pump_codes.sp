* bamspreadclock model bench: pump current at each code of the loop, for the nominal netlist or a mismatch seed
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f

* corner.sp holds the corner header and cells.sp the block netlists, the nominal ones or a
* mismatch seed's. model_pump_codes_list.sp holds the codes.
.include corner.sp
.include cells.sp

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhold hold 0 0

* The control voltage is held at mid-supply by Vctrl; Vsense reads the pump's current into it
* and Viu the bias block's unit current.
Xbias pd 0 vdd 0 vdd 0 0 0 bias_iu iamp ical vbias vmid vdd 0 bias
Viu bias_iu iu 0
Xpump up upb dn dnb icp3 icp2 icp1 icp0 hold pump_out dump iu vdd 0 cp
Vsense pump_out vctrl 0
Xamp vctrl dump dump iamp vdd 0 cp_amp
Xlpf vctrl vzero 0 lpf
Vctrl vctrl 0 {vdd/2}
Cw_pump_out pump_out 0 {wload}
Cw_bias_iu bias_iu 0 {wload}

* CODES
* Each code and direction is a point of one dc sweep, which starts every point from the one
* before. A full operating point at every code took three times as long.
Vcode code 0 10
Vdirection direction 0 0
Bicp0 icp0 0 V = {vdd} * (floor((v(code) + 0.25)) - 2 * floor((v(code) + 0.25) / 2))
Bicp1 icp1 0 V = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
Bicp2 icp2 0 V = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
Bicp3 icp3 0 V = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
Bup up 0 V = {vdd} * (1 - v(direction))
Bupb upb 0 V = {vdd} * v(direction)
Bdn dn 0 V = {vdd} * v(direction)
Bdnb dnb 0 V = {vdd} * (1 - v(direction))

* Direct iteration fails from the first junction guess and the sweep's points fall back to gmin
* stepping, so it is skipped, and gmin steps by a factor of 2 took 0.40 to 0.66 of the default's
* Newton iterations over the 21 netlists of each corner, with every current within 1e-5.
.options noopiter gminfactor=2

.control
* code_count and codes
.include model_pump_codes_list.sp
set numdgt=12

* UP AND DN CURRENT AT EACH CODE
* The sweep runs up and then dn at every code from the lowest to the highest; one line a code
* and direction for the driver.
let first_code = vecmin(codes)
let last_code = vecmax(codes)
dc vdirection 0 1 1 vcode $&first_code $&last_code 1
let index = 0
while index < code_count
  let icp = codes[index]
  let at = 2 * (icp - first_code)
  let up_current = i(vsense)[at]
  let unit_current = i(viu)[at]
  echo "pump code $&icp up $&up_current unit $&unit_current"
  let dn_current = i(vsense)[at + 1]
  let unit_current = i(viu)[at + 1]
  echo "pump code $&icp dn $&dn_current unit $&unit_current"
  let index = index + 1
end
.endc
.end
