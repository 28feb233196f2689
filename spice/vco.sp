.subckt vco vctrl band3 band2 band1 band0 vbias hold out vdd vss
* BIAS FILTER
* The ring's edges kick vbias_filtered through the feet's gates. Cfilter is four times the first
* ring's, as the feet are, so the kick and the slow drift it leaves after hold stay as small.
Rfilter vbias vbias_filtered {500k*rscale} $ 20 kHz with Cfilter
Cfilter vbias_filtered vss {16p*cscale}
Nhold vbias hold vbias_filtered vss nmos_slvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6} $ shorts Rfilter in hold, sized with Cfilter

* PMOS MIRROR
Nmirror_n pmirror vbias_filtered vss vss nmos_lvt l=40n nfin=24 asej={24*1.458e-15} adej={24*1.458e-15} psej={24*0.162e-6} pdej={24*0.162e-6} $ twelve times the bias diode
Nmirror_p pmirror pmirror vdd vdd pmos_lvt l=40n nfin=24 asej={24*1.458e-15} adej={24*1.458e-15} psej={24*0.162e-6} pdej={24*0.162e-6}
* The mirror is common to all three stages, so its noise is filtered near 1 MHz. The large Cpgate
* keeps Rpgate's own noise down at the same corner, so the heads settle as fast after hold.
Rpgate pmirror pgate {6.25k*rscale}
Nhold_p pmirror hold pgate vss nmos_slvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6} $ shorts Rpgate in hold, sized with Cpgate
Cpgate pgate vdd {25.6p*cscale}

* TUNING CURRENT
* vctrl sets about (vctrl - Vgs)/Rtune. Rtune is of the same kind as the bias reference's resistor,
* so the tuning current keeps its ratio to the fixed current when the resistors spread. Nvi is wide
* so that it stays in weak inversion, where its low Vgs keeps the gain up at vctrl = 0.2 V.
* The flicker of the tuning mirrors reaches all three feet at once and set the jitter, so the branch
* runs a large current through a low mirror gain (three, then five).
Nvi tune_p vctrl tune_x vss nmos_slvt l=40n nfin=1536 asej={1536*1.458e-15} adej={1536*1.458e-15} psej={1536*0.162e-6} pdej={1536*0.162e-6}
Rtune tune_x vss {5.25k*rscale}
Ntune_pd tune_p tune_p vdd vdd pmos_slvt l=40n nfin=128 asej={128*1.458e-15} adej={128*1.458e-15} psej={128*0.162e-6} pdej={128*0.162e-6}
Ntune_pm tune_n tune_p vdd vdd pmos_slvt l=40n nfin=384 asej={384*1.458e-15} adej={384*1.458e-15} psej={384*0.162e-6} pdej={384*0.162e-6} $ three times Ntune_pd
Ntune_nd tune_n tune_n vss vss nmos_lvt l=40n nfin=24 asej={24*1.458e-15} adej={24*1.458e-15} psej={24*0.162e-6} pdej={24*0.162e-6}

* RING
* The inverters are at minimum length because at 40n they cannot reach 4.5 GHz and stay starved.
* Heads and feet are copies of the bias reference, so the frequency follows the resistor spread
* and the band bank covers it. Every device and bleed is four times the size that range alone
* needs, which buys the integer-mode jitter with about 2 mW.
Np1 n2 n1 head1 vdd pmos_lvt l=20n nfin=732 asej={732*1.458e-15} adej={732*1.458e-15} psej={732*0.162e-6} pdej={732*0.162e-6}
Nn1 n2 n1 foot1 vss nmos_lvt l=20n nfin=612 asej={612*1.458e-15} adej={612*1.458e-15} psej={612*0.162e-6} pdej={612*0.162e-6}
Nhead1 head1 pgate vdd vdd pmos_lvt l=40n nfin=768 asej={768*1.458e-15} adej={768*1.458e-15} psej={768*0.162e-6} pdej={768*0.162e-6} $ 32 times the mirror
Nfixed1 foot1 vbias_filtered vss vss nmos_lvt l=40n nfin=384 asej={384*1.458e-15} adej={384*1.458e-15} psej={384*0.162e-6} pdej={384*0.162e-6} $ fixed branch, 192 times vbias
Ntune1 foot1 tune_n vss vss nmos_lvt l=40n nfin=120 asej={120*1.458e-15} adej={120*1.458e-15} psej={120*0.162e-6} pdej={120*0.162e-6} $ vctrl branch, five times Ntune_nd

Np2 n3 n2 head2 vdd pmos_lvt l=20n nfin=732 asej={732*1.458e-15} adej={732*1.458e-15} psej={732*0.162e-6} pdej={732*0.162e-6}
Nn2 n3 n2 foot2 vss nmos_lvt l=20n nfin=612 asej={612*1.458e-15} adej={612*1.458e-15} psej={612*0.162e-6} pdej={612*0.162e-6}
Nhead2 head2 pgate vdd vdd pmos_lvt l=40n nfin=768 asej={768*1.458e-15} adej={768*1.458e-15} psej={768*0.162e-6} pdej={768*0.162e-6}
Nfixed2 foot2 vbias_filtered vss vss nmos_lvt l=40n nfin=384 asej={384*1.458e-15} adej={384*1.458e-15} psej={384*0.162e-6} pdej={384*0.162e-6}
Ntune2 foot2 tune_n vss vss nmos_lvt l=40n nfin=120 asej={120*1.458e-15} adej={120*1.458e-15} psej={120*0.162e-6} pdej={120*0.162e-6}

Np3 n1 n3 head3 vdd pmos_lvt l=20n nfin=732 asej={732*1.458e-15} adej={732*1.458e-15} psej={732*0.162e-6} pdej={732*0.162e-6}
Nn3 n1 n3 foot3 vss nmos_lvt l=20n nfin=612 asej={612*1.458e-15} adej={612*1.458e-15} psej={612*0.162e-6} pdej={612*0.162e-6}
Nhead3 head3 pgate vdd vdd pmos_lvt l=40n nfin=768 asej={768*1.458e-15} adej={768*1.458e-15} psej={768*0.162e-6} pdej={768*0.162e-6}
Nfixed3 foot3 vbias_filtered vss vss nmos_lvt l=40n nfin=384 asej={384*1.458e-15} adej={384*1.458e-15} psej={384*0.162e-6} pdej={384*0.162e-6}
Ntune3 foot3 tune_n vss vss nmos_lvt l=40n nfin=120 asej={120*1.458e-15} adej={120*1.458e-15} psej={120*0.162e-6} pdej={120*0.162e-6}

* BAND CAPACITORS
* Each bit is a small switch in front of a MOS capacitor, which gives far more capacitance when
* on for its load when off than a switch's own channel. The bleed keeps the capacitor node defined
* in the operating point while the switch is off.
Nband1_0 n2 band0 cap1_0 vss nmos_lvt l=20n nfin=28 asej={28*1.458e-15} adej={28*1.458e-15} psej={28*0.162e-6} pdej={28*0.162e-6}
Ncap1_0 vss cap1_0 vss vss nmos_lvt l=40n nfin=112 asej={112*1.458e-15} adej={112*1.458e-15} psej={112*0.162e-6} pdej={112*0.162e-6}
Rbleed1_0 cap1_0 vss {600k*rscale}
Nband1_1 n2 band1 cap1_1 vss nmos_lvt l=20n nfin=56 asej={56*1.458e-15} adej={56*1.458e-15} psej={56*0.162e-6} pdej={56*0.162e-6}
Ncap1_1 vss cap1_1 vss vss nmos_lvt l=40n nfin=224 asej={224*1.458e-15} adej={224*1.458e-15} psej={224*0.162e-6} pdej={224*0.162e-6}
Rbleed1_1 cap1_1 vss {300k*rscale}
Nband1_2 n2 band2 cap1_2 vss nmos_lvt l=20n nfin=112 asej={112*1.458e-15} adej={112*1.458e-15} psej={112*0.162e-6} pdej={112*0.162e-6}
Ncap1_2 vss cap1_2 vss vss nmos_lvt l=40n nfin=448 asej={448*1.458e-15} adej={448*1.458e-15} psej={448*0.162e-6} pdej={448*0.162e-6}
Rbleed1_2 cap1_2 vss {150k*rscale}
Nband1_3 n2 band3 cap1_3 vss nmos_lvt l=20n nfin=224 asej={224*1.458e-15} adej={224*1.458e-15} psej={224*0.162e-6} pdej={224*0.162e-6}
Ncap1_3 vss cap1_3 vss vss nmos_lvt l=40n nfin=896 asej={896*1.458e-15} adej={896*1.458e-15} psej={896*0.162e-6} pdej={896*0.162e-6}
Rbleed1_3 cap1_3 vss {75k*rscale}
Nband2_0 n3 band0 cap2_0 vss nmos_lvt l=20n nfin=28 asej={28*1.458e-15} adej={28*1.458e-15} psej={28*0.162e-6} pdej={28*0.162e-6}
Ncap2_0 vss cap2_0 vss vss nmos_lvt l=40n nfin=112 asej={112*1.458e-15} adej={112*1.458e-15} psej={112*0.162e-6} pdej={112*0.162e-6}
Rbleed2_0 cap2_0 vss {600k*rscale}
Nband2_1 n3 band1 cap2_1 vss nmos_lvt l=20n nfin=56 asej={56*1.458e-15} adej={56*1.458e-15} psej={56*0.162e-6} pdej={56*0.162e-6}
Ncap2_1 vss cap2_1 vss vss nmos_lvt l=40n nfin=224 asej={224*1.458e-15} adej={224*1.458e-15} psej={224*0.162e-6} pdej={224*0.162e-6}
Rbleed2_1 cap2_1 vss {300k*rscale}
Nband2_2 n3 band2 cap2_2 vss nmos_lvt l=20n nfin=112 asej={112*1.458e-15} adej={112*1.458e-15} psej={112*0.162e-6} pdej={112*0.162e-6}
Ncap2_2 vss cap2_2 vss vss nmos_lvt l=40n nfin=448 asej={448*1.458e-15} adej={448*1.458e-15} psej={448*0.162e-6} pdej={448*0.162e-6}
Rbleed2_2 cap2_2 vss {150k*rscale}
Nband2_3 n3 band3 cap2_3 vss nmos_lvt l=20n nfin=224 asej={224*1.458e-15} adej={224*1.458e-15} psej={224*0.162e-6} pdej={224*0.162e-6}
Ncap2_3 vss cap2_3 vss vss nmos_lvt l=40n nfin=896 asej={896*1.458e-15} adej={896*1.458e-15} psej={896*0.162e-6} pdej={896*0.162e-6}
Rbleed2_3 cap2_3 vss {75k*rscale}
Nband3_0 n1 band0 cap3_0 vss nmos_lvt l=20n nfin=28 asej={28*1.458e-15} adej={28*1.458e-15} psej={28*0.162e-6} pdej={28*0.162e-6}
Ncap3_0 vss cap3_0 vss vss nmos_lvt l=40n nfin=112 asej={112*1.458e-15} adej={112*1.458e-15} psej={112*0.162e-6} pdej={112*0.162e-6}
Rbleed3_0 cap3_0 vss {600k*rscale}
Nband3_1 n1 band1 cap3_1 vss nmos_lvt l=20n nfin=56 asej={56*1.458e-15} adej={56*1.458e-15} psej={56*0.162e-6} pdej={56*0.162e-6}
Ncap3_1 vss cap3_1 vss vss nmos_lvt l=40n nfin=224 asej={224*1.458e-15} adej={224*1.458e-15} psej={224*0.162e-6} pdej={224*0.162e-6}
Rbleed3_1 cap3_1 vss {300k*rscale}
Nband3_2 n1 band2 cap3_2 vss nmos_lvt l=20n nfin=112 asej={112*1.458e-15} adej={112*1.458e-15} psej={112*0.162e-6} pdej={112*0.162e-6}
Ncap3_2 vss cap3_2 vss vss nmos_lvt l=40n nfin=448 asej={448*1.458e-15} adej={448*1.458e-15} psej={448*0.162e-6} pdej={448*0.162e-6}
Rbleed3_2 cap3_2 vss {150k*rscale}
Nband3_3 n1 band3 cap3_3 vss nmos_lvt l=20n nfin=224 asej={224*1.458e-15} adej={224*1.458e-15} psej={224*0.162e-6} pdej={224*0.162e-6}
Ncap3_3 vss cap3_3 vss vss nmos_lvt l=40n nfin=896 asej={896*1.458e-15} adej={896*1.458e-15} psej={896*0.162e-6} pdej={896*0.162e-6}
Rbleed3_3 cap3_3 vss {75k*rscale}

* OUTPUT
Ntap_p tap n3 vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6} $ light load on n3
Ntap_n tap n3 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nout_p out tap vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6} $ drives clkbuf and div
Nout_n out tap vss vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}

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
Cw_pmirror pmirror vss {wload}
Cw_pgate pgate vss {wload}
Cw_n1 n1 vss {wload}
Cw_n2 n2 vss {wload}
Cw_n3 n3 vss {wload}
Cw_head1 head1 vss {wload}
Cw_head2 head2 vss {wload}
Cw_head3 head3 vss {wload}
Cw_foot1 foot1 vss {wload}
Cw_foot2 foot2 vss {wload}
Cw_foot3 foot3 vss {wload}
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
Cw_tap tap vss {wload}
Cw_tune_p tune_p vss {wload}
Cw_tune_x tune_x vss {wload}
Cw_tune_n tune_n vss {wload}
.ends vco
