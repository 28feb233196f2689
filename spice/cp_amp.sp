.subckt cp_amp inp inn out iamp vdd vss

* BIAS
Nbias iamp iamp vss vss nmos_lvt l=40n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Ntail tail iamp vss vss nmos_lvt l=40n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}

* INPUT STAGE
* slvt pair at 0.25 uA a fin keeps the tail out of the rail at inp = 0.2 V.
Ninp first inp tail vss nmos_slvt l=40n nfin=10 asej={10*1.458e-15} adej={10*1.458e-15} psej={10*0.162e-6} pdej={10*0.162e-6}
Ninn mirror inn tail vss nmos_slvt l=40n nfin=10 asej={10*1.458e-15} adej={10*1.458e-15} psej={10*0.162e-6} pdej={10*0.162e-6}
Nload_diode mirror mirror vdd vdd pmos_lvt l=40n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nload first mirror vdd vdd pmos_lvt l=40n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}

* OUTPUT STAGE
* The sink runs 16 times iamp, above the largest pump current that dump must take.
Nsource out first vdd vdd pmos_lvt l=40n nfin=128 asej={128*1.458e-15} adej={128*1.458e-15} psej={128*0.162e-6} pdej={128*0.162e-6} $ density of the loads
Nsink out iamp vss vss nmos_lvt l=40n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Rzero first zero {1k*rscale}
Cmiller zero out {0.12p*cscale}
Cdump out vss {0.5p*cscale} $ holds dump through a pump pulse

* WIRE LOADS
Cw_inp inp vss {wload}
Cw_inn inn vss {wload}
Cw_out out vss {wload}
Cw_iamp iamp vss {wload}
Cw_tail tail vss {wload}
Cw_first first vss {wload}
Cw_mirror mirror vss {wload}
Cw_zero zero vss {wload}

.ends cp_amp
