* bamspreadclock level source: the three hold levels at DC and the settling of each step between them
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f
.param entry=20n window=600n step=0.5n
* corner header and cells, written next to this deck by the bench that runs it
.include corner.sp
.include cells.sp

* SUPPLY AND CONTROLS
* The level source draws its supply through Vsupply_cal. hold rises from the released state at
* entry, cal_low follows one window later, cal_high takes over from it one window after that,
* and both fall one window later still, back to vmid.
Vdd vdd 0 {vdd}
Vsupply_cal vdd vdd_cal 0
Vpd pd 0 0
Vhold hold 0 dc 0 pwl(0 0 {entry} 0 {entry+20p} {vdd})
Vlow cal_low 0 dc 0 pwl(0 0 {entry+window} 0 {entry+window+20p} {vdd} {entry+2*window} {vdd} {entry+2*window+20p} 0)
Vhigh cal_high 0 dc 0 pwl(0 0 {entry+2*window} 0 {entry+2*window+20p} {vdd} {entry+3*window} {vdd} {entry+3*window+20p} 0)
* trim 40, t = 1
Vtrim6 trim6 0 0
Vtrim5 trim5 0 {vdd}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* BIAS AND ITS OTHER LOADS
Xbias pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 iu iamp ical vbias vmid vdd 0 bias
Nunit_load iu iu unit_load_source 0 nmos_lvt l=480n nfin=1024 asej={1024*1.458e-15} adej={1024*1.458e-15} psej={1024*0.162e-6} pdej={1024*0.162e-6} $ the pump's unit diode
Runit_load unit_load_source 0 {5.5k*rscale}
Namp_load iamp iamp 0 0 nmos_lvt l=40n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6} $ the amplifier's bias diode
Cw_unit_load_source unit_load_source 0 {wload}

* LEVEL SOURCE AND FILTER
* Vctrl_sense and Vzero_sense read what the level source drives into each filter node.
Xvcal hold cal_low cal_high ical vmid vctrl_out vzero_out vdd_cal 0 vcal
Vctrl_sense vctrl_out vctrl 0
Vzero_sense vzero_out vzero 0
Xlpf vctrl vzero 0 lpf
Cw_vctrl_out vctrl_out 0 {wload}
Cw_vzero_out vzero_out 0 {wload}

* LEAKAGE PROBE
* Open until the last sweep, which ties both filter nodes to Vforce to read what the released
* outputs leak into them over the control window.
Vforce force 0 {vdd/2}
Rforce_ctrl force vctrl 1e15
Rforce_zero force vzero 1e15
Cw_force force 0 {wload}

* Released at the start, the filter sits at the bottom of the control window.
.ic v(vctrl)=0.2 v(vzero)=0.2
* At tt a 2 ns step stopped the transient on "Timestep too small" as the amplifier powered up.
.options method=trap
.csparam entry={entry}
.csparam window={window}
.csparam step={step}

.control
set wr_singlescale
* Each analysis makes a plot of its own, so its results pass on as variables.
let supply = @vdd[dc]
set supply = $&supply
let tstop = entry + 4 * window
set tstop = $&tstop
set step = $&step
set entry = $&entry
set window = $&window

* LEVELS AT DC
alter vhold dc = $supply
op
set v_mid = $&v(vctrl)
set v_mid_vzero = $&v(vzero)
set i_hold = $&i(vsupply_cal)
set vmid_bias = $&v(vmid)
alter vlow dc = $supply
op
set v_low = $&v(vctrl)
set v_low_vzero = $&v(vzero)
alter vlow dc = 0
alter vhigh dc = $supply
op
set v_high = $&v(vctrl)
set v_high_vzero = $&v(vzero)

* LEVELS AT THE TRIM'S ENDS
* ical carries no trim, so the levels must not move with it. Trim 4 first, then trim 104.
alter vtrim5 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = $supply
op
set v_high_trim_low = $&v(vctrl)
alter vhigh dc = 0
alter vlow dc = $supply
op
set v_low_trim_low = $&v(vctrl)
alter vtrim6 dc = $supply
alter vtrim5 dc = $supply
alter vtrim3 dc = $supply
alter vtrim2 dc = 0
op
set v_low_trim_high = $&v(vctrl)
alter vlow dc = 0
alter vhigh dc = $supply
op
set v_high_trim_high = $&v(vctrl)

* SUPPLY RELEASED
alter vtrim6 dc = 0
alter vhigh dc = 0
alter vhold dc = 0
op
set i_released = $&i(vsupply_cal)

* STEPS
* The sources' DC values served the operating points above, and the transient follows their PWL.
tran $step $tstop 0 $step
wrdata vcal_steps.txt v(vctrl) v(vzero) v(hold) v(cal_low) v(cal_high)

* FIGURES
let v_low = $v_low
let v_mid = $v_mid
let v_high = $v_high
let delta_v = (v_high - v_low) / 2
let v_low_vzero = $v_low_vzero
let v_mid_vzero = $v_mid_vzero
let v_high_vzero = $v_high_vzero
let vmid_bias = $vmid_bias
let delta_v_trim_low = ($v_high_trim_low - $v_low_trim_low) / 2
let delta_v_trim_high = ($v_high_trim_high - $v_low_trim_high) / 2
let i_hold = $i_hold
let i_released = $i_released
print v_low v_mid v_high delta_v vmid_bias
print v_low_vzero v_mid_vzero v_high_vzero
print delta_v_trim_low delta_v_trim_high
print i_hold i_released

* LEAKAGE RELEASED
* The current that each released output draws out of its filter node, from 0.2 V to vdd - 0.2 V
alter rforce_ctrl = 1
alter rforce_zero = 1
let top = $supply - 0.2 + 0.001
set top = $&top
dc vforce 0.2 $top 0.025
let drawn_ctrl = -i(vctrl_sense)
let drawn_zero = -i(vzero_sense)
wrdata vcal_leakage.txt drawn_ctrl drawn_zero
let entry = $entry
let window = $window
print entry window
.endc
.end
