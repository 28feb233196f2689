* bamspreadclock pfd check: the detector with its pump's gate and wire loads
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f
* ideal 0: ref through its source resistance and fb from a divider-sized inverter
* ideal 1: both inputs straight from ideal sources
.param ideal=0 stop=12n max_step=2p
.param source_ohms=200 gate_load=0.3f
* corner header, cells, and the clock sources and stop time of this run, written next to this
* deck by benches/pfd_check.py
.include corner.sp
.include cells.sp
.include pfd_check_clocks.sp

Vdd vdd 0 {vdd}
* pd holds the detector in reset through the operating point, and it is released before the
* first edge at 1 ns.
Vpd pd 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
xpfd ref fb pd up upb dn dnb vdd 0 pfd

.if (ideal == 0)
* INPUT DRIVERS
Rref ref_source ref {source_ohms*rscale}
Nfb_driver_p fb fb_source vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nfb_driver_n fb fb_source 0 0 nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
.endif
.save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vdd) i(vref_source) i(vfb_source)

* PUMP GATE AND WIRE LOADS
Cgate_up up 0 {gate_load*cscale}
Cw_up up 0 {wload}
Cgate_upb upb 0 {gate_load*cscale}
Cw_upb upb 0 {wload}
Cgate_dn dn 0 {gate_load*cscale}
Cw_dn dn 0 {wload}
Cgate_dnb dnb 0 {gate_load*cscale}
Cw_dnb dnb 0 {wload}

.options method=trap
.tran 1p {stop} 0 {max_step}
.control
set filetype=binary
run
write pfd_check.raw
.endc
.end
