* bamspreadclock pfd reset: the divider and the detector leave pd from wrong states
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f
.param release=1.5n ref_delay=2.5n ref_period=4n in_period={4n/15} edge=20p
.param source_ohms=200 gate_load=0.3f stop=22n max_step=4p
* corner header and cells, written next to this deck by benches/pfd_check.py
.include corner.sp
.include cells.sp

* SUPPLY AND POWER DOWN
Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)

* REFERENCE
Vref_source ref_source 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {ref_period/2-edge} {ref_period})
Rref ref_source ref {source_ohms*rscale}

* DIVIDER INPUT
* 3.75 GHz through 1 kohm and two inverters, running through pd as a ring that has not stopped
Vin_source in_source 0 pulse(0 {vdd} 0.1n {edge} {edge} {in_period/2-edge} {in_period})
Rin in_source in_drive 1k
Nfirst_p in_edge in_drive vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nfirst_n in_edge in_drive 0 0 nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsecond_p in in_edge vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsecond_n in in_edge 0 0 nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}

* DIVIDER AND DETECTOR
* divide by 15, fb straight into the detector as in pll_core
Xdiv in 0 0 vdd 0 pd fb vdd 0 div
Xpfd ref fb pd up upb dn dnb vdd 0 pfd
Cgate_up up 0 {gate_load*cscale}
Cgate_upb upb 0 {gate_load*cscale}
Cgate_dn dn 0 {gate_load*cscale}
Cgate_dnb dnb 0 {gate_load*cscale}

* WRONG STATES
* The run starts without an operating point from the counter's unused state (a, b, t) = 110
* and both detector outputs high, every other node at 0 V, and pd must clear them.
.ic v(xdiv.a_n)=0 v(xdiv.b)={vdd} v(xdiv.b_n)=0 v(xdiv.t)=0 v(xdiv.t_n)={vdd}
.ic v(xpfd.up_latch)=0 v(xpfd.up_buffer)={vdd} v(up)={vdd} v(upb)=0
.ic v(xpfd.dn_latch)=0 v(xpfd.dn_buffer)={vdd} v(dn)={vdd} v(dnb)=0

.options method=trap
.tran 1p {stop} 0 {max_step} uic
.control
set filetype=binary
save v(in) v(ref) v(fb) v(up) v(dn) v(pd)
run
write pfd_reset.raw
.endc
.end
