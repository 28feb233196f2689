* bamspreadclock model bench: the level source's three hold levels at DC, with the bias block and the filter
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f

* corner.sp holds the corner header and cells.sp the block netlists.
.include corner.sp
.include cells.sp

* SUPPLY AND CONTROLS
* The circuit is that of benches/vcal.sp, hold high, trim 40.
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhold hold 0 {vdd}
Vlow cal_low 0 0
Vhigh cal_high 0 0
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
Xvcal hold cal_low cal_high ical vmid vctrl vzero vdd 0 vcal
Xlpf vctrl vzero 0 lpf

.options noopiter gminfactor=2
.csparam supply={vdd}

.control
op
let level = v(vctrl)
echo "level mid $&level"
alter vlow dc = $&supply
op
let level = v(vctrl)
echo "level low $&level"
alter vlow dc = 0
alter vhigh dc = $&supply
op
let level = v(vctrl)
echo "level high $&level"
.endc
.end
