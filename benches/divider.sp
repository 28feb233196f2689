* bamspreadclock divider: every ratio with mod toggling, from a buffered source of real edges
.param vdd=0.7 rscale=1 cscale=1 step=4p stop=10n
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* phase of the stepped-frequency source, nsel and mod sequence and stop time, written by benches/divider.py
.include divider_sources.sp

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* SOURCE
* ideal pulse from the phase, 10 to 90 % in 4.4 % of a period, through 1 kohm and two inverters
Bpulse pulse 0 V={vdd/2}*(1+tanh(8*sin(v(phase))))
Rsource pulse drive 1k
Nfirst_p edge drive vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nfirst_n edge drive vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsecond_p in edge vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsecond_n in edge vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}

* DIVIDER
Xdiv in nsel2 nsel1 nsel0 mod out vdd vss div
Cout out vss 2f

.options method=trap
.tran {step} {stop} 0 {step} uic
.control
run
write divider.raw v(in) v(out) v(mod) v(nsel0) v(nsel1) v(nsel2)
.endc
.end
