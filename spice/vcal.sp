.subckt vcal hold cal_low cal_high ical vmid vctrl vzero vdd vss

* CONTROL
Nhold_inv_n holdb hold vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nhold_inv_p holdb hold vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nlow_inv_n mid_on cal_low vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nlow_inv_p mid_on cal_low vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}

* UNIT
* ical reaches a copy of the pump's unit diode through a switch like the bias block's trim
* switches, so the bias copies of ical and iu sit at the same drain voltage and the level
* current follows the pump's unit. Released, the switch takes ical off and every copy stops.
Nical_switch unit holdb ical vdd pmos_lvt l=20n nfin=80 asej={80*1.458e-15} adej={80*1.458e-15} psej={80*0.162e-6} pdej={80*0.162e-6}
Nunit unit unit unit_source vss nmos_lvt l=480n nfin=1024 asej={1024*1.458e-15} adej={1024*1.458e-15} psej={1024*0.162e-6} pdej={1024*0.162e-6} $ 8 Iu
Runit unit_source vss {5.5k*rscale}
Nunit_off unit holdb vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}

* LEVEL CURRENTS
* The amplifier holds inn at vmid, so out sits at vmid + Rcal * (sink - source). A fixed source of
* Iu and two switched sinks of Iu give vmid - dV with both sinks off (cal_low), vmid with one
* and vmid + dV with both (cal_high). The difference of the two levels is 2 Iu Rcal from the
* two sinks alone, which copy the unit diode as the pump's fixed copy does, at l=480n and
* 0.11 V of degeneration.
Nsink_mid sink_mid unit sink_mid_source vss nmos_lvt l=480n nfin=128 asej={128*1.458e-15} adej={128*1.458e-15} psej={128*0.162e-6} pdej={128*0.162e-6} $ Iu
Rsink_mid sink_mid_source vss {44k*rscale}
Nsink_mid_switch inn mid_on sink_mid vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsink_high sink_high unit sink_high_source vss nmos_lvt l=480n nfin=128 asej={128*1.458e-15} adej={128*1.458e-15} psej={128*0.162e-6} pdej={128*0.162e-6}
Rsink_high sink_high_source vss {44k*rscale}
Nsink_high_switch inn cal_high sink_high vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nturn turn unit turn_source vss nmos_lvt l=480n nfin=128 asej={128*1.458e-15} adej={128*1.458e-15} psej={128*0.162e-6} pdej={128*0.162e-6}
Rturn turn_source vss {44k*rscale}
Rturn_p vdd turn_p_source {40k*rscale}
Nturn_p turn turn turn_p_source vdd pmos_lvt l=480n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6} $ 0.1 V of degeneration
Rfixed vdd fixed_source {40k*rscale}
Nfixed inn turn fixed_source vdd pmos_lvt l=480n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Nturn_off turn hold vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}

* AMPLIFIER BIAS
* The amplifier follows the pump's dump amplifier at the same densities, with its tail and sink
* from a diode at 0.16 uA a fin.
Nbias_feed bias_p unit bias_feed_source vss nmos_lvt l=480n nfin=512 asej={512*1.458e-15} adej={512*1.458e-15} psej={512*0.162e-6} pdej={512*0.162e-6} $ 4 Iu
Rbias_feed bias_feed_source vss {11k*rscale}
Nbias_p bias_p bias_p vdd vdd pmos_lvt l=40n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Nbias_p_copy bias_n bias_p vdd vdd pmos_lvt l=40n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Nbias_n bias_n bias_n vss vss nmos_lvt l=40n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Nbias_p_off bias_p hold vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nbias_n_off bias_n holdb vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}

* INPUT STAGE
Ntail tail bias_n vss vss nmos_lvt l=40n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6} $ 2 Iu
Ninp first vmid tail vss nmos_slvt l=40n nfin=60 asej={60*1.458e-15} adej={60*1.458e-15} psej={60*0.162e-6} pdej={60*0.162e-6}
Ninn mirror inn tail vss nmos_slvt l=40n nfin=60 asej={60*1.458e-15} adej={60*1.458e-15} psej={60*0.162e-6} pdej={60*0.162e-6}
Nload_diode mirror mirror vdd vdd pmos_lvt l=40n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={48*0.162e-6} pdej={48*0.162e-6}
Nload first mirror vdd vdd pmos_lvt l=40n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={48*0.162e-6} pdej={48*0.162e-6}
Nfirst_off first hold vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}

* OUTPUT STAGE
* The load is C1 + C2 of the filter, up to 38 pF. 32 Iu in the output stage puts its pole near
* 36 Mrad/s at ss_hot, and Cmiller sets the loop's crossover near 15 Mrad/s there.
Nout_source out first vdd vdd pmos_lvt l=40n nfin=1536 asej={1536*1.458e-15} adej={1536*1.458e-15} psej={1536*0.162e-6} pdej={1536*0.162e-6}
Nout_sink out bias_n vss vss nmos_lvt l=40n nfin=512 asej={512*1.458e-15} adej={512*1.458e-15} psej={512*0.162e-6} pdej={512*0.162e-6} $ 8:1, 32 Iu
Rzero first zero {1k*rscale}
Cmiller zero out {2.4p*cscale}
Rcal out inn {30k*rscale} $ dV = Iu * Rcal, 75 mV at tt

* OUTPUT SWITCHES
* Both filter nodes are driven, so no level settles through R1. Released, out is held at vmid,
* which keeps each switch's gates a quarter of the supply beyond both its terminals.
Nzero_n out hold vzero vss nmos_lvt l=20n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={48*0.162e-6} pdej={48*0.162e-6}
Nzero_p out holdb vzero vdd pmos_lvt l=20n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={48*0.162e-6} pdej={48*0.162e-6}
Nctrl_n out hold vctrl vss nmos_lvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={12*0.162e-6} pdej={12*0.162e-6}
Nctrl_p out holdb vctrl vdd pmos_lvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={12*0.162e-6} pdej={12*0.162e-6}
Nout_rest out holdb vmid vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6} $ against the output stage's leakage at 125 C

* WIRE LOADS
Cw_hold hold vss {wload}
Cw_cal_low cal_low vss {wload}
Cw_cal_high cal_high vss {wload}
Cw_ical ical vss {wload}
Cw_vmid vmid vss {wload}
Cw_vctrl vctrl vss {wload}
Cw_vzero vzero vss {wload}
Cw_holdb holdb vss {wload}
Cw_mid_on mid_on vss {wload}
Cw_unit unit vss {wload}
Cw_unit_source unit_source vss {wload}
Cw_sink_mid sink_mid vss {wload}
Cw_sink_mid_source sink_mid_source vss {wload}
Cw_sink_high sink_high vss {wload}
Cw_sink_high_source sink_high_source vss {wload}
Cw_turn turn vss {wload}
Cw_turn_source turn_source vss {wload}
Cw_turn_p_source turn_p_source vss {wload}
Cw_fixed_source fixed_source vss {wload}
Cw_inn inn vss {wload}
Cw_bias_p bias_p vss {wload}
Cw_bias_feed_source bias_feed_source vss {wload}
Cw_bias_n bias_n vss {wload}
Cw_tail tail vss {wload}
Cw_first first vss {wload}
Cw_mirror mirror vss {wload}
Cw_out out vss {wload}
Cw_zero zero vss {wload}

.ends vcal
