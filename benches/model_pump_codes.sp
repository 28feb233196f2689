* bamspreadclock model bench: pump current at each code and trim, the trim's legs and the calibration current, for the nominal netlist or a mismatch seed
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f

* corner.sp holds the corner header and cells.sp the block netlists, the nominal ones or a
* mismatch seed's. model_pump_codes_list.sp holds the codes and what to run.
.include corner.sp
.include cells.sp

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhold hold 0 0

* The control voltage is held at mid-supply by Vctrl; Vsense reads the pump's current into it
* and Viu the bias block's unit current.
Xbias pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 bias_iu iamp ical vbias vmid vdd 0 bias
Viu bias_iu iu 0
Xpump up upb dn dnb icp3 icp2 icp1 icp0 hold pump_out dump iu vdd 0 cp
Vsense pump_out vctrl 0
Xamp vctrl dump dump iamp vdd 0 cp_amp
Xlpf vctrl vzero 0 lpf
Vctrl vctrl 0 {vdd/2}
Cw_pump_out pump_out 0 {wload}
Cw_bias_iu bias_iu 0 {wload}

* CALIBRATION CURRENT
* ical runs through Vical into the level source's input in hold, its switch and its copy of the
* pump's unit diode, as in spice/vcal.sp.
Vical ical ical_in 0
Nical_switch ical_load 0 ical_in vdd pmos_lvt l=20n nfin=80 asej={80*1.458e-15} adej={80*1.458e-15} psej={80*0.162e-6} pdej={80*0.162e-6}
Nical_load ical_load ical_load ical_load_source 0 nmos_lvt l=480n nfin=1024 asej={1024*1.458e-15} adej={1024*1.458e-15} psej={1024*0.162e-6} pdej={1024*0.162e-6}
Rical_load ical_load_source 0 {5.5k*rscale}
Cw_ical_in ical_in 0 {wload}
Cw_ical_load ical_load 0 {wload}
Cw_ical_load_source ical_load_source 0 {wload}

* CODES
* code is twice the pump code plus the direction (0 up, 1 dn) and trim the trim code. Each
* setting is a point of a dc sweep, which starts every point from the one before. A new trim
* flips the bias block's trim inverters, from which direct iteration never converged here, so
* each costs a gmin stepping of about 0.25 s, and the trim's legs are read through meters in
* one setting rather than one trim at a time.
Vcode code 0 22
Vtrim trim 0 40
Bicp0 icp0 0 V = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
Bicp1 icp1 0 V = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
Bicp2 icp2 0 V = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
Bicp3 icp3 0 V = {vdd} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
Bup up 0 V = {vdd} * (1 - floor(v(code) + 0.25) + 2 * floor((v(code) + 0.25) / 2))
Bupb upb 0 V = {vdd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
Bdn dn 0 V = {vdd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
Bdnb dnb 0 V = {vdd} * (1 - floor(v(code) + 0.25) + 2 * floor((v(code) + 0.25) / 2))
Btrim0 trim0 0 V = {vdd} * (floor(v(trim) + 0.25) - 2 * floor((v(trim) + 0.25) / 2))
Btrim1 trim1 0 V = {vdd} * (floor((v(trim) + 0.25) / 2) - 2 * floor((v(trim) + 0.25) / 4))
Btrim2 trim2 0 V = {vdd} * (floor((v(trim) + 0.25) / 4) - 2 * floor((v(trim) + 0.25) / 8))
Btrim3 trim3 0 V = {vdd} * (floor((v(trim) + 0.25) / 8) - 2 * floor((v(trim) + 0.25) / 16))
Btrim4 trim4 0 V = {vdd} * (floor((v(trim) + 0.25) / 16) - 2 * floor((v(trim) + 0.25) / 32))
Btrim5 trim5 0 V = {vdd} * (floor((v(trim) + 0.25) / 32) - 2 * floor((v(trim) + 0.25) / 64))
Btrim6 trim6 0 V = {vdd} * (floor((v(trim) + 0.25) / 64) - 2 * floor((v(trim) + 0.25) / 128))

* Direct iteration fails from the first junction guess and the sweep's points fall back to gmin
* stepping, so it is skipped, and gmin steps by a factor of 2 took 0.40 to 0.66 of the default's
* Newton iterations over the 21 netlists of each corner, with every current within 1e-5.
.options noopiter gminfactor=2

.control
* first_code and last_code (icp), whole (1 to run every pump code at trim 40, the trim's legs and
* ical), table_code (the pump code of the table), table_count and table_trims (the trims of the
* table, ending with a copy of the last, because ngspice cannot index a vector of one), and
* op_retry
.include model_pump_codes_list.sp
set numdgt=12
* op_retry takes gmin steps by the default factor of 10, for a netlist whose sweep missed an
* operating point with a factor of 2.
if op_retry > 0
  option gminfactor=10
end
let first = 2 * first_code
let last = 2 * last_code + 1

* UP AND DN CURRENT AT EACH PUMP CODE, TRIM 40
* Every sweep ends with destroy all, so that the loop's own vectors stay in the constants plot.
if whole > 0
  dc vcode $&first $&last 1
  let current = i(vical)[0]
  echo "ical $&current"
  let at = 0
  while at < last - first + 1
    let icp = floor((first + at) / 2)
    let current = i(vsense)[at]
    let unit_current = i(viu)[at]
    echo "pump code $&icp trim 40 up $&current unit $&unit_current"
    let current = i(vsense)[at + 1]
    let unit_current = i(viu)[at + 1]
    echo "pump code $&icp trim 40 dn $&current unit $&unit_current"
    let at = at + 2
  end
  setplot const
  destroy all
end

* TABLE OVER TRIMS
* Pump code table_code at each trim of table_trims, one sweep of its two directions a trim. The
* trim's own name is a node's, whose vector a dc plot holds.
let table_first = 2 * table_code
let table_last = 2 * table_code + 1
let row = 0
while row < table_count
  let code_now = table_trims[row]
  alter vtrim dc = code_now
  dc vcode $&table_first $&table_last 1
  let current = i(vsense)[0]
  let unit_current = i(viu)[0]
  echo "table trim $&code_now up $&current unit $&unit_current"
  let current = i(vsense)[1]
  let unit_current = i(viu)[1]
  echo "table trim $&code_now dn $&current unit $&unit_current"
  setplot const
  destroy all
  let row = row + 1
end

* TRIM LEGS
* Every leg on, each read through its meter in the bias block (cells.sp), pump code first_code
* up. Code 127 is reached from code 40, where an operating point of its own found no solution
* for seed 12 at tt.
if whole > 0
  alter vcode dc = first
  dc vtrim 40 127 87
  let current = i(v.xbias.vmeter_unit)[1]
  echo "leg unit $&current"
  let current = i(v.xbias.vmeter_trim0)[1]
  echo "leg trim0 $&current"
  let current = i(v.xbias.vmeter_trim1)[1]
  echo "leg trim1 $&current"
  let current = i(v.xbias.vmeter_trim2)[1]
  echo "leg trim2 $&current"
  let current = i(v.xbias.vmeter_trim3)[1]
  echo "leg trim3 $&current"
  let current = i(v.xbias.vmeter_trim4)[1]
  echo "leg trim4 $&current"
  let current = i(v.xbias.vmeter_trim5)[1]
  echo "leg trim5 $&current"
  let current = i(v.xbias.vmeter_trim6)[1]
  echo "leg trim6 $&current"
end
.endc
.end
