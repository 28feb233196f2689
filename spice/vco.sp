.subckt vco vctrl band3 band2 band1 band0 vbias hold out vdd vss
* BIAS FILTER
* The ring's edges kick vbias_filtered through the gate of the fixed sink, and the filter lets
* the kick relax only slowly after hold, so Cfilter is large against that gate.
Rfilter vbias vbias_filtered {500k*rscale} $ 20 kHz with Cfilter
Cfilter vbias_filtered vss {16p*cscale}
Nhold vbias hold vbias_filtered vss nmos_slvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6} $ shorts Rfilter in hold, sized with Cfilter

* TUNING CURRENT
* vctrl sets about (vctrl - Vgs)/Rtune. Rtune is of the same kind as the bias reference's resistor,
* so the tuning current keeps its ratio to the fixed current when the resistors spread. Nvi is wide
* so that it stays in weak inversion, where its low Vgs keeps the gain up at vctrl = 0.2 V.
* The flicker of the tuning mirrors reaches the whole ring at once, so the branch runs a large
* current through a low mirror gain.
Nvi tune_p vctrl tune_x vss nmos_slvt l=40n nfin=1536 asej={1536*1.458e-15} adej={1536*1.458e-15} psej={1536*0.162e-6} pdej={1536*0.162e-6}
Rtune tune_x vss {5.25k*rscale}
Ntune_pd tune_p tune_p vdd vdd pmos_slvt l=40n nfin=128 asej={128*1.458e-15} adej={128*1.458e-15} psej={128*0.162e-6} pdej={128*0.162e-6}
Ntune_pm tune_n tune_p vdd vdd pmos_slvt l=40n nfin=384 asej={384*1.458e-15} adej={384*1.458e-15} psej={384*0.162e-6} pdej={384*0.162e-6} $ three times Ntune_pd
Ntune_nd tune_n tune_n vss vss nmos_lvt l=40n nfin=24 asej={24*1.458e-15} adej={24*1.458e-15} psej={24*0.162e-6} pdej={24*0.162e-6}

* RING CURRENT
* The three stages share one virtual ground, vbot, fed by the two sinks. The ring draws what
* they sink, so its frequency follows their current at every corner and it starts from any
* state, because each inverter switches between vdd and a stiff vbot with its full gain.
Nfixed vbot vbias_filtered fixed_source vss nmos_lvt l=40n nfin=464 asej={464*1.458e-15} adej={464*1.458e-15} psej={464*0.162e-6} pdej={464*0.162e-6} $ eight times the bias diode
Rfixed fixed_source vss {39*rscale} $ the diode's source resistor over eight
Ntune vbot tune_n vss vss nmos_lvt l=40n nfin=150 asej={150*1.458e-15} adej={150*1.458e-15} psej={150*0.162e-6} pdej={150*0.162e-6} $ 6.25 times Ntune_nd
* The decap's channel sits on vbot with its gate at vdd, inverted over vbot's whole range. It
* holds vbot within 10 mV through each edge and puts vbot's pole near 200 MHz.
Ndecap vbot vdd vbot vss nmos_lvt l=200n nfin=8000 asej={8000*1.458e-15} adej={8000*1.458e-15} psej={8000*0.162e-6} pdej={8000*0.162e-6}

* RING
* The inverters are at minimum length and four times the size that range alone needs, which
* buys the integer-mode jitter.
Np1 n2 n1 vdd vdd pmos_lvt l=20n nfin=732 asej={732*1.458e-15} adej={732*1.458e-15} psej={732*0.162e-6} pdej={732*0.162e-6}
Nn1 n2 n1 vbot vss nmos_lvt l=20n nfin=612 asej={612*1.458e-15} adej={612*1.458e-15} psej={612*0.162e-6} pdej={612*0.162e-6}
Np2 n3 n2 vdd vdd pmos_lvt l=20n nfin=732 asej={732*1.458e-15} adej={732*1.458e-15} psej={732*0.162e-6} pdej={732*0.162e-6}
Nn2 n3 n2 vbot vss nmos_lvt l=20n nfin=612 asej={612*1.458e-15} adej={612*1.458e-15} psej={612*0.162e-6} pdej={612*0.162e-6}
Np3 n1 n3 vdd vdd pmos_lvt l=20n nfin=732 asej={732*1.458e-15} adej={732*1.458e-15} psej={732*0.162e-6} pdej={732*0.162e-6}
Nn3 n1 n3 vbot vss nmos_lvt l=20n nfin=612 asej={612*1.458e-15} adej={612*1.458e-15} psej={612*0.162e-6} pdej={612*0.162e-6}

* FIXED LOAD
* slvt gate capacitors are inverted over the ring's whole swing (vbot to vdd) at every corner, so
* their capacitance holds within a few percent of Cox. The load sets band 0.
Nload1 vss n1 vss vss nmos_slvt l=40n nfin=650 asej={650*1.458e-15} adej={650*1.458e-15} psej={650*0.162e-6} pdej={650*0.162e-6}
Nload2 vss n2 vss vss nmos_slvt l=40n nfin=650 asej={650*1.458e-15} adej={650*1.458e-15} psej={650*0.162e-6} pdej={650*0.162e-6}
Nload3 vss n3 vss vss nmos_slvt l=40n nfin=650 asej={650*1.458e-15} adej={650*1.458e-15} psej={650*0.162e-6} pdej={650*0.162e-6}

* BAND CAPACITORS
* Each bit is a PMOS switch in front of a capacitor of the load's kind. The ring's nodes never go
* below vbot, and a PMOS switch passes that upper part of the swing, where an NMOS one would turn
* off. The bleed keeps the capacitor node defined while the switch is off.
Ninvn0 bandb0 band0 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ninvp0 bandb0 band0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ninvn1 bandb1 band1 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ninvp1 bandb1 band1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ninvn2 bandb2 band2 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ninvp2 bandb2 band2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ninvn3 bandb3 band3 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ninvp3 bandb3 band3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nband1_0 n2 bandb0 cap1_0 vdd pmos_slvt l=20n nfin=58 asej={58*1.458e-15} adej={58*1.458e-15} psej={58*0.162e-6} pdej={58*0.162e-6}
Ncap1_0 vss cap1_0 vss vss nmos_slvt l=40n nfin=232 asej={232*1.458e-15} adej={232*1.458e-15} psej={232*0.162e-6} pdej={232*0.162e-6}
Rbleed1_0 cap1_0 vss {600k*rscale}
Nband1_1 n2 bandb1 cap1_1 vdd pmos_slvt l=20n nfin=116 asej={116*1.458e-15} adej={116*1.458e-15} psej={116*0.162e-6} pdej={116*0.162e-6}
Ncap1_1 vss cap1_1 vss vss nmos_slvt l=40n nfin=464 asej={464*1.458e-15} adej={464*1.458e-15} psej={464*0.162e-6} pdej={464*0.162e-6}
Rbleed1_1 cap1_1 vss {300k*rscale}
Nband1_2 n2 bandb2 cap1_2 vdd pmos_slvt l=20n nfin=232 asej={232*1.458e-15} adej={232*1.458e-15} psej={232*0.162e-6} pdej={232*0.162e-6}
Ncap1_2 vss cap1_2 vss vss nmos_slvt l=40n nfin=928 asej={928*1.458e-15} adej={928*1.458e-15} psej={928*0.162e-6} pdej={928*0.162e-6}
Rbleed1_2 cap1_2 vss {150k*rscale}
Nband1_3 n2 bandb3 cap1_3 vdd pmos_slvt l=20n nfin=464 asej={464*1.458e-15} adej={464*1.458e-15} psej={464*0.162e-6} pdej={464*0.162e-6}
Ncap1_3 vss cap1_3 vss vss nmos_slvt l=40n nfin=1856 asej={1856*1.458e-15} adej={1856*1.458e-15} psej={1856*0.162e-6} pdej={1856*0.162e-6}
Rbleed1_3 cap1_3 vss {75k*rscale}
Nband2_0 n3 bandb0 cap2_0 vdd pmos_slvt l=20n nfin=58 asej={58*1.458e-15} adej={58*1.458e-15} psej={58*0.162e-6} pdej={58*0.162e-6}
Ncap2_0 vss cap2_0 vss vss nmos_slvt l=40n nfin=232 asej={232*1.458e-15} adej={232*1.458e-15} psej={232*0.162e-6} pdej={232*0.162e-6}
Rbleed2_0 cap2_0 vss {600k*rscale}
Nband2_1 n3 bandb1 cap2_1 vdd pmos_slvt l=20n nfin=116 asej={116*1.458e-15} adej={116*1.458e-15} psej={116*0.162e-6} pdej={116*0.162e-6}
Ncap2_1 vss cap2_1 vss vss nmos_slvt l=40n nfin=464 asej={464*1.458e-15} adej={464*1.458e-15} psej={464*0.162e-6} pdej={464*0.162e-6}
Rbleed2_1 cap2_1 vss {300k*rscale}
Nband2_2 n3 bandb2 cap2_2 vdd pmos_slvt l=20n nfin=232 asej={232*1.458e-15} adej={232*1.458e-15} psej={232*0.162e-6} pdej={232*0.162e-6}
Ncap2_2 vss cap2_2 vss vss nmos_slvt l=40n nfin=928 asej={928*1.458e-15} adej={928*1.458e-15} psej={928*0.162e-6} pdej={928*0.162e-6}
Rbleed2_2 cap2_2 vss {150k*rscale}
Nband2_3 n3 bandb3 cap2_3 vdd pmos_slvt l=20n nfin=464 asej={464*1.458e-15} adej={464*1.458e-15} psej={464*0.162e-6} pdej={464*0.162e-6}
Ncap2_3 vss cap2_3 vss vss nmos_slvt l=40n nfin=1856 asej={1856*1.458e-15} adej={1856*1.458e-15} psej={1856*0.162e-6} pdej={1856*0.162e-6}
Rbleed2_3 cap2_3 vss {75k*rscale}
Nband3_0 n1 bandb0 cap3_0 vdd pmos_slvt l=20n nfin=58 asej={58*1.458e-15} adej={58*1.458e-15} psej={58*0.162e-6} pdej={58*0.162e-6}
Ncap3_0 vss cap3_0 vss vss nmos_slvt l=40n nfin=232 asej={232*1.458e-15} adej={232*1.458e-15} psej={232*0.162e-6} pdej={232*0.162e-6}
Rbleed3_0 cap3_0 vss {600k*rscale}
Nband3_1 n1 bandb1 cap3_1 vdd pmos_slvt l=20n nfin=116 asej={116*1.458e-15} adej={116*1.458e-15} psej={116*0.162e-6} pdej={116*0.162e-6}
Ncap3_1 vss cap3_1 vss vss nmos_slvt l=40n nfin=464 asej={464*1.458e-15} adej={464*1.458e-15} psej={464*0.162e-6} pdej={464*0.162e-6}
Rbleed3_1 cap3_1 vss {300k*rscale}
Nband3_2 n1 bandb2 cap3_2 vdd pmos_slvt l=20n nfin=232 asej={232*1.458e-15} adej={232*1.458e-15} psej={232*0.162e-6} pdej={232*0.162e-6}
Ncap3_2 vss cap3_2 vss vss nmos_slvt l=40n nfin=928 asej={928*1.458e-15} adej={928*1.458e-15} psej={928*0.162e-6} pdej={928*0.162e-6}
Rbleed3_2 cap3_2 vss {150k*rscale}
Nband3_3 n1 bandb3 cap3_3 vdd pmos_slvt l=20n nfin=464 asej={464*1.458e-15} adej={464*1.458e-15} psej={464*0.162e-6} pdej={464*0.162e-6}
Ncap3_3 vss cap3_3 vss vss nmos_slvt l=40n nfin=1856 asej={1856*1.458e-15} adej={1856*1.458e-15} psej={1856*0.162e-6} pdej={1856*0.162e-6}
Rbleed3_3 cap3_3 vss {75k*rscale}

* OUTPUT
* The tap senses n3 as a stage of the ring does, with an NMOS on vbot and a PMOS on vdd, so that
* their currents balance near the middle of the swing from vbot to vdd at every corner. One
* mirror turns each current onto tap, so tap swings from vss to vdd and each of its edges passes
* one mirror, which keeps the ring's duty cycle. Nsense_n returns its current to vbot and so takes
* a little of the sinks' current from the ring.
Nsense_n up_mirror n3 vbot vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ light load on n3
Nsense_p down_mirror n3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
* slvt diodes leave Nsense_n some drain voltage where vdd - vbot is only 0.29 V (ff, 125 C)
Nup_diode up_mirror up_mirror vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nup tap up_mirror vdd vdd pmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6} $ twice the sensed current
Ndown_diode down_mirror down_mirror vss vss nmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ndown tap down_mirror vss vss nmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
* One fin each keeps out's edge near 12 ps. With two (10 ps), five osc runs at ff_cold_rhigh
* stopped on an 11 ps step with the timestep too small, and one fin ran them through.
Nbuffer_p drive tap vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nbuffer_n drive tap vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nout_p out drive vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6} $ drives clkbuf and div
Nout_n out drive vss vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}

* WIRE LOADS
Cw_vctrl vctrl vss {wload}
Cw_band3 band3 vss {wload}
Cw_band2 band2 vss {wload}
Cw_band1 band1 vss {wload}
Cw_band0 band0 vss {wload}
Cw_vbias vbias vss {wload}
Cw_hold hold vss {wload}
Cw_out out vss {wload}
Cw_vbias_filtered vbias_filtered vss {wload}
Cw_vbot vbot vss {wload}
Cw_n1 n1 vss {wload}
Cw_n2 n2 vss {wload}
Cw_n3 n3 vss {wload}
Cw_tap tap vss {wload}
Cw_up_mirror up_mirror vss {wload}
Cw_down_mirror down_mirror vss {wload}
Cw_drive drive vss {wload}
Cw_tune_p tune_p vss {wload}
Cw_tune_x tune_x vss {wload}
Cw_tune_n tune_n vss {wload}
Cw_fixed_source fixed_source vss {wload}
Cw_bandb0 bandb0 vss {wload}
Cw_bandb1 bandb1 vss {wload}
Cw_bandb2 bandb2 vss {wload}
Cw_bandb3 bandb3 vss {wload}
Cw_cap1_0 cap1_0 vss {wload}
Cw_cap1_1 cap1_1 vss {wload}
Cw_cap1_2 cap1_2 vss {wload}
Cw_cap1_3 cap1_3 vss {wload}
Cw_cap2_0 cap2_0 vss {wload}
Cw_cap2_1 cap2_1 vss {wload}
Cw_cap2_2 cap2_2 vss {wload}
Cw_cap2_3 cap2_3 vss {wload}
Cw_cap3_0 cap3_0 vss {wload}
Cw_cap3_1 cap3_1 vss {wload}
Cw_cap3_2 cap3_2 vss {wload}
Cw_cap3_3 cap3_3 vss {wload}
.ends vco
