* bamspreadclock pump current: vctrl swept with up or dn on, for every ratio and trim of the lists
.param vdd=0.7 rscale=1 cscale=1
* corner header and cells, written next to this deck by benches/pump_current.py
.include corner.sp
.include cells.sp

* SUPPLY AND CODES
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Vhold hold 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 0
* trim 40, t = 1
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 {vdd}
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {vdd}
Vtrim6 trim6 0 0
Vctrl vctrl 0 {vdd/2}

* BIAS, PUMP AND AMPLIFIER
* Vunit carries the eight unit currents that the bias delivers into the pump.
Vunit bias_iu iu 0
Xbias pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 bias_iu iamp ical vbias vmid vdd 0 bias
Xpump up upb dn dnb icp3 icp2 icp1 icp0 hold vctrl dump iu vdd 0 cp
Xamp vctrl dump dump iamp vdd 0 cp_amp

.control
* the ratios and trim codes to sweep, written next to this deck by benches/pump_current.py
.include pump_current_ratios.sp
let supply = @vsupply[dc]

* the window is 0.2 V to vdd - 0.2 V in 10 mV steps, its top reached
let top = supply - 0.2 + 0.005
let trim_index = 0
while trim_index < length(trims)
  * a list of one value is a scalar, which takes no index
  if length(trims) > 1
    let trim = trims[trim_index]
  else
    let trim = trims
  end

  * TRIM
  let code = trim
  let bit = code - 2 * floor(code / 2)
  alter vtrim0 dc = supply * bit
  let code = floor(code / 2)
  let bit = code - 2 * floor(code / 2)
  alter vtrim1 dc = supply * bit
  let code = floor(code / 2)
  let bit = code - 2 * floor(code / 2)
  alter vtrim2 dc = supply * bit
  let code = floor(code / 2)
  let bit = code - 2 * floor(code / 2)
  alter vtrim3 dc = supply * bit
  let code = floor(code / 2)
  let bit = code - 2 * floor(code / 2)
  alter vtrim4 dc = supply * bit
  let code = floor(code / 2)
  let bit = code - 2 * floor(code / 2)
  alter vtrim5 dc = supply * bit
  let code = floor(code / 2)
  let bit = code - 2 * floor(code / 2)
  alter vtrim6 dc = supply * bit

  let index = 0
  while index < length(ratios)
    let ratio = ratios[index]

    * CODE
    * icp is the ratio less four
    let code = ratio - 4
    let bit = code - 2 * floor(code / 2)
    alter vicp0 dc = supply * bit
    let code = floor(code / 2)
    let bit = code - 2 * floor(code / 2)
    alter vicp1 dc = supply * bit
    let code = floor(code / 2)
    let bit = code - 2 * floor(code / 2)
    alter vicp2 dc = supply * bit
    let code = floor(code / 2)
    let bit = code - 2 * floor(code / 2)
    alter vicp3 dc = supply * bit

    * UP
    alter vup dc = supply
    alter vupb dc = 0
    alter vdn dc = 0
    alter vdnb dc = supply
    dc vctrl 0.2 $&top 0.01
    wrdata pump_{$&trim}_{$&ratio}_up.txt vctrl#branch vunit#branch
    wrdata pump_{$&trim}_{$&ratio}_up_dump.txt v(dump)

    * DN
    alter vup dc = 0
    alter vupb dc = supply
    alter vdn dc = supply
    alter vdnb dc = 0
    dc vctrl 0.2 $&top 0.01
    wrdata pump_{$&trim}_{$&ratio}_dn.txt vctrl#branch vunit#branch
    wrdata pump_{$&trim}_{$&ratio}_dn_dump.txt v(dump)

    let index = index + 1
  end
  let trim_index = trim_index + 1
end

* SUPPLY
* N = 16 at trim 40 with vctrl at the corner's vdd/2 while the supply runs over the
* specification's 0.7 V +-5 %. The codes and switches stay at the corner's levels, which Iu does
* not see.
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = supply
alter vtrim4 dc = 0
alter vtrim5 dc = supply
alter vtrim6 dc = 0
alter vicp0 dc = 0
alter vicp1 dc = 0
alter vicp2 dc = supply
alter vicp3 dc = supply
alter vup dc = supply
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = supply
dc vsupply 0.665 0.7351 0.005
wrdata pump_supply_up.txt vctrl#branch vunit#branch
alter vup dc = 0
alter vupb dc = supply
alter vdn dc = supply
alter vdnb dc = 0
dc vsupply 0.665 0.7351 0.005
wrdata pump_supply_dn.txt vctrl#branch vunit#branch

* HEADROOM OF THE REFERENCE
* Last, since a vector made after an analysis lives in its plot. vsupply is back at the corner.
op
let follow_vds = v(xbias.vbp) - v(xbias.ref)
let feed_vds = v(xbias.feed_source) - v(xbias.sense)
print follow_vds feed_vds
alter vsupply dc = 0.665
op
let follow_low_vds = v(xbias.vbp) - v(xbias.ref)
let feed_low_vds = v(xbias.feed_source) - v(xbias.sense)
print follow_low_vds feed_low_vds
.endc
.end
