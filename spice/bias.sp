.subckt bias pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 iu iamp ical vbias vmid vdd vss

* POWER DOWN
Npd_inv_n pdb pd vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Npd_inv_p pdb pd vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6} $ also feeds Rbleed
Noff_vbp vbp pdb vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Noff_sense sense pd vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}

* REFERENCE
* Iref = Vgs(Nsense)/Rref less what Rbleed takes, 20 uA at tt. slvt and 1.25 uA a fin put
* Vgs(Nsense) near 0.23 V, about 0.1 V below an lvt device at 2.5 uA a fin, which the follower
* and Nfeed need at ss_hot_rlow.
* The PMOS mirrors are slvt at 160n with about 80 mV across their source resistors, which
* divides the effect of their threshold offsets by about two.
Rmirror vdd mirror_source {4k*rscale}
Nmirror vbp vbp mirror_source vdd pmos_slvt l=160n nfin=80 asej={80*1.458e-15} adej={80*1.458e-15} psej={80*0.162e-6} pdej={80*0.162e-6} $ reference of every PMOS copy, 0.25 uA a fin
Rfeed vdd feed_source {4k*rscale}
Nfeed sense vbp feed_source vdd pmos_slvt l=160n nfin=80 asej={80*1.458e-15} adej={80*1.458e-15} psej={80*0.162e-6} pdej={80*0.162e-6}
Nfollow vbp sense ref vss nmos_slvt l=40n nfin=120 asej={120*1.458e-15} adej={120*1.458e-15} psej={120*0.162e-6} pdej={120*0.162e-6} $ low Vgs, headroom for Nfeed
Nsense sense ref vss vss nmos_slvt l=40n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6} $ 16 fins hold its share of Iref near 3 % at one sigma
Rref ref vss {10.82k*rscale}
* Rbleed takes a current that grows with vdd out of the follower, which cancels the rise of
* the PMOS copies with their drain voltage (Iu within 1 % from 0.665 to 0.735 V).
Rbleed pdb ref {500k*rscale}

* START-UP
* The sensing inverter runs from pdb and draws nothing while pd is high.
Nstart_up start ref pdb vdd pmos_rvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nstart_down start ref vss vss nmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6} $ holds start low down to ref near 0.19 V
Nstart_reset start pd vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nstart vbp start vss vss nmos_rvt l=40n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}

* PUMP UNIT AND TRIM
* iu carries (40 + trim)/80 of 8 Iu from a base of 40 fins and legs of 1 to 64 fins, each at
* the reference's density. Every drain switch has as many fins as its copy, and the base's is
* always on, so that base and legs see the same drop. A leg that is off runs into vss, which
* reverse-biases its switch: a floating drain left each off switch at Vgs = 0, and at 125 C
* the off legs leaked 2 to 4 % of iu into it.
Runit vdd unit_source {8k*rscale}
Nunit unit_drain vbp unit_source vdd pmos_slvt l=160n nfin=40 asej={40*1.458e-15} adej={40*1.458e-15} psej={40*0.162e-6} pdej={40*0.162e-6} $ half of 8 Iu, divided by eight in the pump
Nunit_switch iu vss unit_drain vdd pmos_lvt l=20n nfin=40 asej={40*1.458e-15} adej={40*1.458e-15} psej={40*0.162e-6} pdej={40*0.162e-6}
Rtrim0 vdd trim0_source {320k*rscale}
Ntrim0 trim0_drain vbp trim0_source vdd pmos_slvt l=160n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ntrim0_switch iu trim0_b trim0_drain vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ntrim0_dump trim0_drain trim0_b vss vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rtrim1 vdd trim1_source {160k*rscale}
Ntrim1 trim1_drain vbp trim1_source vdd pmos_slvt l=160n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ntrim1_switch iu trim1_b trim1_drain vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ntrim1_dump trim1_drain trim1_b vss vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rtrim2 vdd trim2_source {80k*rscale}
Ntrim2 trim2_drain vbp trim2_source vdd pmos_slvt l=160n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Ntrim2_switch iu trim2_b trim2_drain vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Ntrim2_dump trim2_drain trim2_b vss vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rtrim3 vdd trim3_source {40k*rscale}
Ntrim3 trim3_drain vbp trim3_source vdd pmos_slvt l=160n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Ntrim3_switch iu trim3_b trim3_drain vdd pmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Ntrim3_dump trim3_drain trim3_b vss vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rtrim4 vdd trim4_source {20k*rscale}
Ntrim4 trim4_drain vbp trim4_source vdd pmos_slvt l=160n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Ntrim4_switch iu trim4_b trim4_drain vdd pmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Ntrim4_dump trim4_drain trim4_b vss vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rtrim5 vdd trim5_source {10k*rscale}
Ntrim5 trim5_drain vbp trim5_source vdd pmos_slvt l=160n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Ntrim5_switch iu trim5_b trim5_drain vdd pmos_lvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Ntrim5_dump trim5_drain trim5_b vss vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rtrim6 vdd trim6_source {5k*rscale}
Ntrim6 trim6_drain vbp trim6_source vdd pmos_slvt l=160n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Ntrim6_switch iu trim6_b trim6_drain vdd pmos_lvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Ntrim6_dump trim6_drain trim6_b vss vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}

* TRIM INVERTERS
Ntrim0_inv_n trim0_b trim0 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ntrim0_inv_p trim0_b trim0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ntrim1_inv_n trim1_b trim1 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ntrim1_inv_p trim1_b trim1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ntrim2_inv_n trim2_b trim2 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ntrim2_inv_p trim2_b trim2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ntrim3_inv_n trim3_b trim3 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ntrim3_inv_p trim3_b trim3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ntrim4_inv_n trim4_b trim4 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ntrim4_inv_p trim4_b trim4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ntrim5_inv_n trim5_b trim5 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ntrim5_inv_p trim5_b trim5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ntrim6_inv_n trim6_b trim6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ntrim6_inv_p trim6_b trim6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}

* CALIBRATION CURRENT
* ical is 8 Iu at every trim, so that the calibration level does not follow the trim.
Rcal vdd cal_source {4k*rscale}
Ncal ical vbp cal_source vdd pmos_slvt l=160n nfin=80 asej={80*1.458e-15} adej={80*1.458e-15} psej={80*0.162e-6} pdej={80*0.162e-6} $ 1:1 with the reference

* AMPLIFIER BIAS
Ramp vdd amp_source {16k*rscale}
Namp iamp vbp amp_source vdd pmos_slvt l=160n nfin=20 asej={20*1.458e-15} adej={20*1.458e-15} psej={20*0.162e-6} pdej={20*0.162e-6} $ 5 uA

* RING BIAS
* The ring's diode is one eighth of the ring's fixed sink at the sink's density. The PMOS copy
* that feeds it is 7.7 times the reference, since eight times put the ring's top at ss_hot_rlow
* (8.017 GHz) past what the divider counts with 20 % to spare.
Rring_p vdd ring_p_source {519*rscale}
Nring_p vbias vbp ring_p_source vdd pmos_slvt l=160n nfin=616 asej={616*1.458e-15} adej={616*1.458e-15} psej={616*0.162e-6} pdej={616*0.162e-6} $ 154 uA
Nring_n vbias vbias ring_source vss nmos_lvt l=40n nfin=58 asej={58*1.458e-15} adej={58*1.458e-15} psej={58*0.162e-6} pdej={58*0.162e-6}
* 50 mV across the diode's and the sink's source resistors divides the effect of their
* threshold offsets by about three.
Rring_n ring_source vss {312*rscale} $ eight times the ring's Rfixed
Nring_off vbias pd vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}

* MID SUPPLY
Nmid_switch mid_top pd vdd vdd pmos_lvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Rmid_top mid_top vmid {4.89k*rscale} $ 5k less the switch
Rmid_bottom vmid vss {5k*rscale}

* WIRE LOADS
Cw_pd pd vss {wload}
Cw_iu iu vss {wload}
Cw_iamp iamp vss {wload}
Cw_vbias vbias vss {wload}
Cw_vmid vmid vss {wload}
Cw_pdb pdb vss {wload}
Cw_vbp vbp vss {wload}
Cw_sense sense vss {wload}
Cw_ref ref vss {wload}
Cw_start start vss {wload}
Cw_ring_source ring_source vss {wload}
Cw_mirror_source mirror_source vss {wload}
Cw_feed_source feed_source vss {wload}
Cw_unit_source unit_source vss {wload}
Cw_amp_source amp_source vss {wload}
Cw_ring_p_source ring_p_source vss {wload}
Cw_mid_top mid_top vss {wload}
Cw_ical ical vss {wload}
Cw_unit_drain unit_drain vss {wload}
Cw_cal_source cal_source vss {wload}
Cw_trim0 trim0 vss {wload}
Cw_trim0_b trim0_b vss {wload}
Cw_trim0_source trim0_source vss {wload}
Cw_trim0_drain trim0_drain vss {wload}
Cw_trim1 trim1 vss {wload}
Cw_trim1_b trim1_b vss {wload}
Cw_trim1_source trim1_source vss {wload}
Cw_trim1_drain trim1_drain vss {wload}
Cw_trim2 trim2 vss {wload}
Cw_trim2_b trim2_b vss {wload}
Cw_trim2_source trim2_source vss {wload}
Cw_trim2_drain trim2_drain vss {wload}
Cw_trim3 trim3 vss {wload}
Cw_trim3_b trim3_b vss {wload}
Cw_trim3_source trim3_source vss {wload}
Cw_trim3_drain trim3_drain vss {wload}
Cw_trim4 trim4 vss {wload}
Cw_trim4_b trim4_b vss {wload}
Cw_trim4_source trim4_source vss {wload}
Cw_trim4_drain trim4_drain vss {wload}
Cw_trim5 trim5 vss {wload}
Cw_trim5_b trim5_b vss {wload}
Cw_trim5_source trim5_source vss {wload}
Cw_trim5_drain trim5_drain vss {wload}
Cw_trim6 trim6 vss {wload}
Cw_trim6_b trim6_b vss {wload}
Cw_trim6_source trim6_source vss {wload}
Cw_trim6_drain trim6_drain vss {wload}

.ends bias
