.subckt cp_amp inp inn out iamp vdd vss

* BIAS
* The sink's 24 iamp comes through a stage of 3 iamp, so that no copy is more than 8 times
* its reference. Every device runs at about 0.16 uA a fin at tt.
Nbias iamp iamp vss vss nmos_lvt l=40n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6} $ iamp, 3.5 mV of sigma
Ntail tail iamp vss vss nmos_lvt l=40n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6} $ 1:1
Nstage stage iamp vss vss nmos_lvt l=40n nfin=96 asej={96*1.458e-15} adej={96*1.458e-15} psej={96*0.162e-6} pdej={96*0.162e-6} $ 3:1
Nstage_diode stage stage vdd vdd pmos_lvt l=40n nfin=96 asej={96*1.458e-15} adej={96*1.458e-15} psej={96*0.162e-6} pdej={96*0.162e-6} $ 3 iamp
Nsink_feed sink_gate stage vdd vdd pmos_lvt l=40n nfin=96 asej={96*1.458e-15} adej={96*1.458e-15} psej={96*0.162e-6} pdej={96*0.162e-6} $ 1:1
Nsink_ref sink_gate sink_gate vss vss nmos_lvt l=40n nfin=96 asej={96*1.458e-15} adej={96*1.458e-15} psej={96*0.162e-6} pdej={96*0.162e-6} $ 3 iamp

* INPUT STAGE
* An offset of dump against vctrl moves the charge of the sources' drain nodes into vctrl on every
* pulse, about 1 ps of static error a millivolt, so the pair and its load are sized for offset
* (5.2 mV of sigma in all). The slvt pair at 42 nA a fin keeps the tail out of the rail at
* inp = 0.2 V.
Ninp first inp tail vss nmos_slvt l=40n nfin=60 asej={60*1.458e-15} adej={60*1.458e-15} psej={60*0.162e-6} pdej={60*0.162e-6} $ 2.6 mV of sigma
Ninn mirror inn tail vss nmos_slvt l=40n nfin=60 asej={60*1.458e-15} adej={60*1.458e-15} psej={60*0.162e-6} pdej={60*0.162e-6}
Nload_diode mirror mirror vdd vdd pmos_lvt l=40n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={48*0.162e-6} pdej={48*0.162e-6} $ 2.9 mV of sigma, 1:1
Nload first mirror vdd vdd pmos_lvt l=40n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={48*0.162e-6} pdej={48*0.162e-6}

* OUTPUT STAGE
* The sink runs 24 times iamp, above the largest pump current that dump must take (t = 1.8 at
* N = 18 is 32.4 Iu, against 32 Iu in 16 iamp).
Nsource out first vdd vdd pmos_lvt l=40n nfin=2304 asej={2304*1.458e-15} adej={2304*1.458e-15} psej={2304*0.162e-6} pdej={2304*0.162e-6} $ density of the loads
Nsink out sink_gate vss vss nmos_lvt l=40n nfin=768 asej={768*1.458e-15} adej={768*1.458e-15} psej={768*0.162e-6} pdej={768*0.162e-6} $ 8:1, 24 iamp
Rzero first zero {1k*rscale}
Cmiller zero out {0.12p*cscale}
Cdump out vss {0.5p*cscale} $ holds dump through a pump pulse

* WIRE LOADS
Cw_inp inp vss {wload}
Cw_inn inn vss {wload}
Cw_out out vss {wload}
Cw_iamp iamp vss {wload}
Cw_tail tail vss {wload}
Cw_stage stage vss {wload}
Cw_sink_gate sink_gate vss {wload}
Cw_first first vss {wload}
Cw_mirror mirror vss {wload}
Cw_zero zero vss {wload}

.ends cp_amp
