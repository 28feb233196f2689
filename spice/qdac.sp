.subckt qdac code5 code4 code3 code2 code1 code0 sign strobe hold iu vctrl vdd vss

* REFERENCES
* Every leg copies the pump's unit diode on iu at its density, l=480n and 0.11 V of
* degeneration, so a unit is Iu/8 with about 3 % of sigma and the 32-unit leg about 0.6 %.
* The cascodes are slvt at two fins a unit with their gates on the main devices' own gate
* voltage, which leaves each main device about 85 mV of Vds and keeps the main devices' drain
* capacitance off the switched nodes. Their gates are filtered so that the switched drains do
* not kick iu or pgate.
Rncascode iu ncascode {200k*rscale}
Cncascode ncascode vss {1p*cscale} $ holds the gates within 0.1 mV through a pulse
Ncopy copy_mid iu copy_source vss nmos_lvt l=480n nfin=1024 asej={1024*1.458e-15} adej={1024*1.458e-15} psej={1024*0.162e-6} pdej={1024*0.162e-6} $ 64 units into the PMOS reference, 0.6 mV of sigma, as the pump's diode
Rcopy copy_source vss {5.5k*rscale}
Ncopy_cascode pgate ncascode copy_mid vss nmos_slvt l=20n nfin=128 asej={128*1.458e-15} adej={128*1.458e-15} psej={128*0.162e-6} pdej={128*0.162e-6} $ as a leg's cascode, so the copy sees the legs' Vds
* The reference's cascode shares its gate, so its main device sits at the source legs' Vsd.
Rpref vdd pref_source {5.5k*rscale}
Npref pref_mid pgate pref_source vdd pmos_lvt l=480n nfin=1024 asej={1024*1.458e-15} adej={1024*1.458e-15} psej={1024*0.162e-6} pdej={1024*0.162e-6} $ at the source legs' density
Npref_cascode pgate pgate pref_mid vdd pmos_slvt l=20n nfin=128 asej={128*1.458e-15} adej={128*1.458e-15} psej={128*0.162e-6} pdej={128*0.162e-6} $ as a source leg's cascode
Rpcascode pgate pcascode {200k*rscale}
Cpcascode pcascode vss {1p*cscale}

* DUMP
* A leg that does not fire runs into dump, which a two-stage amplifier holds at vctrl, so every
* leg's drain sits within about 15 mV of vctrl whether it fires or not, so no drain moves
* much charge into vctrl when it fires. Between pulses the source legs' 63 units run into dump
* and the sink legs' 63 out of it, so the amplifier carries their mismatch; through a pulse it
* carries the fired units, up to 20 uA, which Cdump holds to about 15 mV over the pulse.
Ndump_tail dump_tail iu dump_tail_source vss nmos_lvt l=480n nfin=256 asej={256*1.458e-15} adej={256*1.458e-15} psej={256*0.162e-6} pdej={256*0.162e-6} $ 2 Iu, 5 uA, as the pump amplifier's tail
Rdump_tail dump_tail_source vss {22k*rscale} $ 0.11 V
Ndump_inp dump_first vctrl dump_tail vss nmos_slvt l=40n nfin=60 asej={60*1.458e-15} adej={60*1.458e-15} psej={60*0.162e-6} pdej={60*0.162e-6} $ the pump amplifier's pair, 2.6 mV of sigma
Ndump_inn dump_mirror dump dump_tail vss nmos_slvt l=40n nfin=60 asej={60*1.458e-15} adej={60*1.458e-15} psej={60*0.162e-6} pdej={60*0.162e-6}
Ndump_load_diode dump_mirror dump_mirror vdd vdd pmos_lvt l=40n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={48*0.162e-6} pdej={48*0.162e-6}
Ndump_load dump_first dump_mirror vdd vdd pmos_lvt l=40n nfin=48 asej={48*1.458e-15} adej={48*1.458e-15} psej={48*0.162e-6} pdej={48*0.162e-6}
Ndump_source dump dump_first vdd vdd pmos_lvt l=40n nfin=512 asej={512*1.458e-15} adej={512*1.458e-15} psej={512*0.162e-6} pdej={512*0.162e-6} $ 25 uA standing, at the pump amplifier's density
Ndump_sink dump iu dump_sink_source vss nmos_lvt l=480n nfin=1280 asej={1280*1.458e-15} adej={1280*1.458e-15} psej={1280*0.162e-6} pdej={1280*0.162e-6} $ 10 Iu, 25 uA, above the 20 uA of a full pulse
Rdump_sink dump_sink_source vss {4.4k*rscale} $ 0.11 V
Rdump_zero dump_first dump_zero {2.7k*rscale} $ about twice 1/gm of the output stage
Cdump_miller dump_zero dump {0.3p*cscale}
Cdump dump vss {2p*cscale} $ 20 uA for 2 ns moves it 20 mV at most before the amplifier acts

* FIRING
* One firing line a half serves its six legs, and a code switch in each leg, static through a
* pulse, picks whether the firing reaches that leg's current. Every leg of a half so sees the
* same pulse, and a code that changes between pulses only turns switches whose leg runs to
* dump. strobe reaches the sink legs' on switches through two gates and the source legs'
* through one. Each pulse has ended when the code changes, 25 ps after strobe falls at the
* earliest. Neither half fires while hold is high or the code is 0, so code 0 toggles no
* switch.
Nsign_inv_n signb sign vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsign_inv_p signb sign vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero_p5 zero_x5 code5 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nzero_p4 zero_x4 code4 zero_x5 vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nzero_p3 zero_x3 code3 zero_x4 vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nzero_p2 zero_x2 code2 zero_x3 vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nzero_p1 zero_x1 code1 zero_x2 vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nzero_p0 zero code0 zero_x1 vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ six in series, settled long before the next pulse
Nzero_n5 zero code5 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero_n4 zero code4 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero_n3 zero code3 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero_n2 zero code2 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero_n1 zero code1 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nzero_n0 zero code0 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_sink_p1 side_sink_x hold vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_sink_p2 side_sink_y zero side_sink_x vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_sink_p3 side_sink signb side_sink_y vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_sink_n1 side_sink hold vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_sink_n2 side_sink zero vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_sink_n3 side_sink signb vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_source_p1 side_source_x hold vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_source_p2 side_source_y zero side_source_x vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_source_p3 side_source sign side_source_y vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_source_n1 side_source hold vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_source_n2 side_source zero vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_source_n3 side_source sign vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nfire_sink_n1 fire_sink_b strobe fire_sink_x1 vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6} $ drives the off switches and the line's inverter
Nfire_sink_n2 fire_sink_x1 side_sink vss vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}
Nfire_sink_p1 fire_sink_b strobe vdd vdd pmos_lvt l=20n nfin=10 asej={10*1.458e-15} adej={10*1.458e-15} psej={10*0.162e-6} pdej={10*0.162e-6} $ strobe's PMOS widest for the fall
Nfire_sink_p2 fire_sink_b side_sink vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nfire_sink_inv_n fire_sink fire_sink_b vss vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6} $ ends the pulse on the 17 fins of the sink legs' on switches
Nfire_sink_inv_p fire_sink fire_sink_b vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nfire_source_n1 fire_source_b strobe fire_source_x1 vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6} $ starts the pulse on the source legs' 17 fins of on switches as late as the sink line
Nfire_source_n2 fire_source_x1 side_source vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nfire_source_p1 fire_source_b strobe vdd vdd pmos_lvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={12*0.162e-6} pdej={12*0.162e-6} $ strobe's PMOS widest, it ends the pulse
Nfire_source_p2 fire_source_b side_source vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nfire_source_inv_n fire_source fire_source_b vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ turns the source legs' off switches
Nfire_source_inv_p fire_source fire_source_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ncode0_inv_n code0_b code0 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ncode0_inv_p code0_b code0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ncode1_inv_n code1_b code1 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ncode1_inv_p code1_b code1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ncode2_inv_n code2_b code2 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ncode2_inv_p code2_b code2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ncode3_inv_n code3_b code3 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ncode3_inv_p code3_b code3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ncode4_inv_n code4_b code4 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ncode4_inv_p code4_b code4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ncode5_inv_n code5_b code5 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ncode5_inv_p code5_b code5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}

* SINK LEGS
* The code and idle switches are lvt at two units a fin and drop about 10 mV; the on and off
* switches, which turn on every pulse of their half, are lvt at four units a fin, with half the
* charge on each edge, and drop about 20 mV. A leg whose bit is low runs to dump through its
* idle switch; one whose bit is high runs to dump through its off switch between pulses and into
* vctrl through its code and on switches during one.
Nsink0 sink0_mid iu sink0_source vss nmos_lvt l=480n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6} $ one unit, Iu/8 at the pump diode's 20 nA a fin
Rsink0 sink0_source vss {352k*rscale} $ 0.11 V, as the pump's legs
Nsink0_cascode sink0_out ncascode sink0_mid vss nmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ two fins a unit
Nsink0_code sink0_x code0 sink0_out vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ one fin, the least
Nsink0_on vctrl fire_sink sink0_x vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink0_off dump fire_sink_b sink0_x vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink0_idle dump code0_b sink0_out vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink1 sink1_mid iu sink1_source vss nmos_lvt l=480n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6} $ 2 units
Rsink1 sink1_source vss {176k*rscale}
Nsink1_cascode sink1_out ncascode sink1_mid vss nmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink1_code sink1_x code1 sink1_out vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink1_on vctrl fire_sink sink1_x vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink1_off dump fire_sink_b sink1_x vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink1_idle dump code1_b sink1_out vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink2 sink2_mid iu sink2_source vss nmos_lvt l=480n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6} $ 4 units
Rsink2 sink2_source vss {88k*rscale}
Nsink2_cascode sink2_out ncascode sink2_mid vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsink2_code sink2_x code2 sink2_out vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink2_on vctrl fire_sink sink2_x vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink2_off dump fire_sink_b sink2_x vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink2_idle dump code2_b sink2_out vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink3 sink3_mid iu sink3_source vss nmos_lvt l=480n nfin=128 asej={128*1.458e-15} adej={128*1.458e-15} psej={128*0.162e-6} pdej={128*0.162e-6} $ 8 units
Rsink3 sink3_source vss {44k*rscale}
Nsink3_cascode sink3_out ncascode sink3_mid vss nmos_slvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nsink3_code sink3_x code3 sink3_out vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink3_on vctrl fire_sink sink3_x vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink3_off dump fire_sink_b sink3_x vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink3_idle dump code3_b sink3_out vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink4 sink4_mid iu sink4_source vss nmos_lvt l=480n nfin=256 asej={256*1.458e-15} adej={256*1.458e-15} psej={256*0.162e-6} pdej={256*0.162e-6} $ 16 units
Rsink4 sink4_source vss {22k*rscale}
Nsink4_cascode sink4_out ncascode sink4_mid vss nmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Nsink4_code sink4_x code4 sink4_out vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsink4_on vctrl fire_sink sink4_x vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink4_off dump fire_sink_b sink4_x vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink4_idle dump code4_b sink4_out vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsink5 sink5_mid iu sink5_source vss nmos_lvt l=480n nfin=512 asej={512*1.458e-15} adej={512*1.458e-15} psej={512*0.162e-6} pdej={512*0.162e-6} $ 32 units
Rsink5 sink5_source vss {11k*rscale}
Nsink5_cascode sink5_out ncascode sink5_mid vss nmos_slvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Nsink5_code sink5_x code5 sink5_out vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nsink5_on vctrl fire_sink sink5_x vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsink5_off dump fire_sink_b sink5_x vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsink5_idle dump code5_b sink5_out vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}

* SOURCE LEGS
* The PMOS switches mirror the sink legs' sizes.
Rsource0 vdd source0_source {352k*rscale}
Nsource0 source0_mid pgate source0_source vdd pmos_lvt l=480n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6} $ one unit at the reference's density
Nsource0_cascode source0_out pcascode source0_mid vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource0_code source0_x code0_b source0_out vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource0_on vctrl fire_source_b source0_x vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource0_off dump fire_source source0_x vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource0_idle dump code0 source0_out vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rsource1 vdd source1_source {176k*rscale}
Nsource1 source1_mid pgate source1_source vdd pmos_lvt l=480n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6} $ 2 units
Nsource1_cascode source1_out pcascode source1_mid vdd pmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsource1_code source1_x code1_b source1_out vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource1_on vctrl fire_source_b source1_x vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource1_off dump fire_source source1_x vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource1_idle dump code1 source1_out vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rsource2 vdd source2_source {88k*rscale}
Nsource2 source2_mid pgate source2_source vdd pmos_lvt l=480n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6} $ 4 units
Nsource2_cascode source2_out pcascode source2_mid vdd pmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsource2_code source2_x code2_b source2_out vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource2_on vctrl fire_source_b source2_x vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource2_off dump fire_source source2_x vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource2_idle dump code2 source2_out vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Rsource3 vdd source3_source {44k*rscale}
Nsource3 source3_mid pgate source3_source vdd pmos_lvt l=480n nfin=128 asej={128*1.458e-15} adej={128*1.458e-15} psej={128*0.162e-6} pdej={128*0.162e-6} $ 8 units
Nsource3_cascode source3_out pcascode source3_mid vdd pmos_slvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nsource3_code source3_x code3_b source3_out vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsource3_on vctrl fire_source_b source3_x vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource3_off dump fire_source source3_x vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource3_idle dump code3 source3_out vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Rsource4 vdd source4_source {22k*rscale}
Nsource4 source4_mid pgate source4_source vdd pmos_lvt l=480n nfin=256 asej={256*1.458e-15} adej={256*1.458e-15} psej={256*0.162e-6} pdej={256*0.162e-6} $ 16 units
Nsource4_cascode source4_out pcascode source4_mid vdd pmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Nsource4_code source4_x code4_b source4_out vdd pmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsource4_on vctrl fire_source_b source4_x vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsource4_off dump fire_source source4_x vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsource4_idle dump code4 source4_out vdd pmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Rsource5 vdd source5_source {11k*rscale}
Nsource5 source5_mid pgate source5_source vdd pmos_lvt l=480n nfin=512 asej={512*1.458e-15} adej={512*1.458e-15} psej={512*0.162e-6} pdej={512*0.162e-6} $ 32 units
Nsource5_cascode source5_out pcascode source5_mid vdd pmos_slvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Nsource5_code source5_x code5_b source5_out vdd pmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nsource5_on vctrl fire_source_b source5_x vdd pmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsource5_off dump fire_source source5_x vdd pmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsource5_idle dump code5 source5_out vdd pmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}

* WIRE LOADS
Cw_code5 code5 vss {wload}
Cw_code4 code4 vss {wload}
Cw_code3 code3 vss {wload}
Cw_code2 code2 vss {wload}
Cw_code1 code1 vss {wload}
Cw_code0 code0 vss {wload}
Cw_sign sign vss {wload}
Cw_strobe strobe vss {wload}
Cw_hold hold vss {wload}
Cw_iu iu vss {wload}
Cw_vctrl vctrl vss {wload}
Cw_ncascode ncascode vss {wload}
Cw_copy_mid copy_mid vss {wload}
Cw_copy_source copy_source vss {wload}
Cw_pgate pgate vss {wload}
Cw_pref_source pref_source vss {wload}
Cw_pref_mid pref_mid vss {wload}
Cw_pcascode pcascode vss {wload}
Cw_dump dump vss {wload}
Cw_dump_tail dump_tail vss {wload}
Cw_dump_tail_source dump_tail_source vss {wload}
Cw_dump_first dump_first vss {wload}
Cw_dump_mirror dump_mirror vss {wload}
Cw_dump_sink_source dump_sink_source vss {wload}
Cw_dump_zero dump_zero vss {wload}
Cw_side_sink_x side_sink_x vss {wload}
Cw_side_source_x side_source_x vss {wload}
Cw_side_sink_y side_sink_y vss {wload}
Cw_side_source_y side_source_y vss {wload}
Cw_zero zero vss {wload}
Cw_zero_x1 zero_x1 vss {wload}
Cw_zero_x2 zero_x2 vss {wload}
Cw_zero_x3 zero_x3 vss {wload}
Cw_zero_x4 zero_x4 vss {wload}
Cw_zero_x5 zero_x5 vss {wload}
Cw_signb signb vss {wload}
Cw_side_sink side_sink vss {wload}
Cw_side_source side_source vss {wload}
Cw_fire_sink_x1 fire_sink_x1 vss {wload}
Cw_fire_sink_b fire_sink_b vss {wload}
Cw_fire_sink fire_sink vss {wload}
Cw_fire_source_x1 fire_source_x1 vss {wload}
Cw_fire_source_b fire_source_b vss {wload}
Cw_fire_source fire_source vss {wload}
Cw_code0_b code0_b vss {wload}
Cw_code1_b code1_b vss {wload}
Cw_code2_b code2_b vss {wload}
Cw_code3_b code3_b vss {wload}
Cw_code4_b code4_b vss {wload}
Cw_code5_b code5_b vss {wload}
Cw_sink0_mid sink0_mid vss {wload}
Cw_sink0_source sink0_source vss {wload}
Cw_sink0_out sink0_out vss {wload}
Cw_sink0_x sink0_x vss {wload}
Cw_sink1_mid sink1_mid vss {wload}
Cw_sink1_source sink1_source vss {wload}
Cw_sink1_out sink1_out vss {wload}
Cw_sink1_x sink1_x vss {wload}
Cw_sink2_mid sink2_mid vss {wload}
Cw_sink2_source sink2_source vss {wload}
Cw_sink2_out sink2_out vss {wload}
Cw_sink2_x sink2_x vss {wload}
Cw_sink3_mid sink3_mid vss {wload}
Cw_sink3_source sink3_source vss {wload}
Cw_sink3_out sink3_out vss {wload}
Cw_sink3_x sink3_x vss {wload}
Cw_sink4_mid sink4_mid vss {wload}
Cw_sink4_source sink4_source vss {wload}
Cw_sink4_out sink4_out vss {wload}
Cw_sink4_x sink4_x vss {wload}
Cw_sink5_mid sink5_mid vss {wload}
Cw_sink5_source sink5_source vss {wload}
Cw_sink5_out sink5_out vss {wload}
Cw_sink5_x sink5_x vss {wload}
Cw_source0_source source0_source vss {wload}
Cw_source0_mid source0_mid vss {wload}
Cw_source0_out source0_out vss {wload}
Cw_source0_x source0_x vss {wload}
Cw_source1_source source1_source vss {wload}
Cw_source1_mid source1_mid vss {wload}
Cw_source1_out source1_out vss {wload}
Cw_source1_x source1_x vss {wload}
Cw_source2_source source2_source vss {wload}
Cw_source2_mid source2_mid vss {wload}
Cw_source2_out source2_out vss {wload}
Cw_source2_x source2_x vss {wload}
Cw_source3_source source3_source vss {wload}
Cw_source3_mid source3_mid vss {wload}
Cw_source3_out source3_out vss {wload}
Cw_source3_x source3_x vss {wload}
Cw_source4_source source4_source vss {wload}
Cw_source4_mid source4_mid vss {wload}
Cw_source4_out source4_out vss {wload}
Cw_source4_x source4_x vss {wload}
Cw_source5_source source5_source vss {wload}
Cw_source5_mid source5_mid vss {wload}
Cw_source5_out source5_out vss {wload}
Cw_source5_x source5_x vss {wload}

.ends qdac
