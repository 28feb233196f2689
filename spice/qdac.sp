.subckt qdac code5 code4 code3 code2 code1 code0 sign strobe hold iu vctrl vdd vss

* REFERENCES
* Every leg copies the pump's unit diode on iu at its density, l=480n and 0.11 V of
* degeneration, so a unit is Iu/8 with about 3 % of sigma and the 32-unit leg about 0.6 %.
* The cascodes are slvt at two fins a unit with their gates on the main devices' own gate
* voltage, which leaves each main device about 85 mV of Vds. Their gates are filtered so that
* the switched drains do not kick iu or pgate.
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

* FIRING
* strobe turns a source leg's switch through one gate and a sink leg's through two, so each
* pulse has ended when the code changes, 25 ps after strobe falls at the earliest. The side
* signals and the code inverters are static during a pulse.
Nsign_inv_n signb sign vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsign_inv_p signb sign vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_sink_p1 side_sink_x hold vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_sink_p2 side_sink signb side_sink_x vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_sink_n1 side_sink hold vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_sink_n2 side_sink signb vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_source_p1 side_source_x hold vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_source_p2 side_source sign side_source_x vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_source_n1 side_source hold vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nside_source_n2 side_source sign vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nfire_sink_n1 fire_sink_b strobe fire_sink_x1 vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6} $ drives six NOR2 inputs, strobe's PMOS widest for the fall
Nfire_sink_n2 fire_sink_x1 side_sink vss vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}
Nfire_sink_p1 fire_sink_b strobe vdd vdd pmos_lvt l=20n nfin=10 asej={10*1.458e-15} adej={10*1.458e-15} psej={10*0.162e-6} pdej={10*0.162e-6}
Nfire_sink_p2 fire_sink_b side_sink vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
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
* The switch to vdd is rvt at eight units a fin, so while it carries the leg their shared drain
* sits one Vgs below vdd, near vmid. The lvt switch to vctrl drops about 10 mV, so the drain
* hardly moves when the leg fires near vmid, and a leg whose bit is low toggles nothing.
Nsink0 sink0_mid iu sink0_source vss nmos_lvt l=480n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6} $ one unit, Iu/8 at the pump diode's 20 nA a fin
Rsink0 sink0_source vss {352k*rscale} $ 0.11 V, as the pump's legs
Nsink0_cascode sink0_out ncascode sink0_mid vss nmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ two fins a unit
Nsink0_on vctrl sink0_on sink0_out vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ one fin, the least
Nsink0_off vdd sink0_off sink0_out vss nmos_rvt l=220n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ one fin lengthened to the Vgs of eight units a fin at 20n
Nsink0_gate_p1 sink0_gate_x fire_sink_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink0_gate_p2 sink0_on code0_b sink0_gate_x vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink0_gate_n1 sink0_on fire_sink_b vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6} $ fire's NMOS widest, it ends the pulse
Nsink0_gate_n2 sink0_on code0_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink0_inv_n sink0_off sink0_on vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink0_inv_p sink0_off sink0_on vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink1 sink1_mid iu sink1_source vss nmos_lvt l=480n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6} $ 2 units
Rsink1 sink1_source vss {176k*rscale}
Nsink1_cascode sink1_out ncascode sink1_mid vss nmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink1_on vctrl sink1_on sink1_out vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ two units a fin, about 10 mV
Nsink1_off vdd sink1_off sink1_out vss nmos_rvt l=104n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink1_gate_p1 sink1_gate_x fire_sink_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink1_gate_p2 sink1_on code1_b sink1_gate_x vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink1_gate_n1 sink1_on fire_sink_b vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsink1_gate_n2 sink1_on code1_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink1_inv_n sink1_off sink1_on vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink1_inv_p sink1_off sink1_on vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink2 sink2_mid iu sink2_source vss nmos_lvt l=480n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6} $ 4 units
Rsink2 sink2_source vss {88k*rscale}
Nsink2_cascode sink2_out ncascode sink2_mid vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsink2_on vctrl sink2_on sink2_out vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink2_off vdd sink2_off sink2_out vss nmos_rvt l=48n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink2_gate_p1 sink2_gate_x fire_sink_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink2_gate_p2 sink2_on code2_b sink2_gate_x vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink2_gate_n1 sink2_on fire_sink_b vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsink2_gate_n2 sink2_on code2_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink2_inv_n sink2_off sink2_on vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink2_inv_p sink2_off sink2_on vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink3 sink3_mid iu sink3_source vss nmos_lvt l=480n nfin=128 asej={128*1.458e-15} adej={128*1.458e-15} psej={128*0.162e-6} pdej={128*0.162e-6} $ 8 units
Rsink3 sink3_source vss {44k*rscale}
Nsink3_cascode sink3_out ncascode sink3_mid vss nmos_slvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nsink3_on vctrl sink3_on sink3_out vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink3_off vdd sink3_off sink3_out vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ eight units a fin
Nsink3_gate_p1 sink3_gate_x fire_sink_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink3_gate_p2 sink3_on code3_b sink3_gate_x vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink3_gate_n1 sink3_on fire_sink_b vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsink3_gate_n2 sink3_on code3_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink3_inv_n sink3_off sink3_on vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink3_inv_p sink3_off sink3_on vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink4 sink4_mid iu sink4_source vss nmos_lvt l=480n nfin=256 asej={256*1.458e-15} adej={256*1.458e-15} psej={256*0.162e-6} pdej={256*0.162e-6} $ 16 units
Rsink4 sink4_source vss {22k*rscale}
Nsink4_cascode sink4_out ncascode sink4_mid vss nmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Nsink4_on vctrl sink4_on sink4_out vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsink4_off vdd sink4_off sink4_out vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink4_gate_p1 sink4_gate_x fire_sink_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink4_gate_p2 sink4_on code4_b sink4_gate_x vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink4_gate_n1 sink4_on fire_sink_b vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsink4_gate_n2 sink4_on code4_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink4_inv_n sink4_off sink4_on vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink4_inv_p sink4_off sink4_on vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink5 sink5_mid iu sink5_source vss nmos_lvt l=480n nfin=512 asej={512*1.458e-15} adej={512*1.458e-15} psej={512*0.162e-6} pdej={512*0.162e-6} $ 32 units
Rsink5 sink5_source vss {11k*rscale}
Nsink5_cascode sink5_out ncascode sink5_mid vss nmos_slvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Nsink5_on vctrl sink5_on sink5_out vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nsink5_off vdd sink5_off sink5_out vss nmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink5_gate_p1 sink5_gate_x fire_sink_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink5_gate_p2 sink5_on code5_b sink5_gate_x vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink5_gate_n1 sink5_on fire_sink_b vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsink5_gate_n2 sink5_on code5_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink5_inv_n sink5_off sink5_on vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink5_inv_p sink5_off sink5_on vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}

* SOURCE LEGS
* The PMOS switches mirror the sink legs' sizes, so a source leg's drain sits one Vsg above vss.
Rsource0 vdd source0_source {352k*rscale}
Nsource0 source0_mid pgate source0_source vdd pmos_lvt l=480n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6} $ one unit at the reference's density
Nsource0_cascode source0_out pcascode source0_mid vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource0_on vctrl source0_on_b source0_out vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource0_off vss source0_off_b source0_out vdd pmos_rvt l=220n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource0_gate_n1 source0_on_b strobe source0_gate_x1 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ strobe nearest the output, its PMOS widest for the end, one-fin NMOS to start the pulse as late as a sink leg
Nsource0_gate_n2 source0_gate_x1 side_source source0_gate_x2 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource0_gate_n3 source0_gate_x2 code0 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource0_gate_p1 source0_on_b strobe vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsource0_gate_p2 source0_on_b side_source vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource0_gate_p3 source0_on_b code0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource0_inv_n source0_off_b source0_on_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource0_inv_p source0_off_b source0_on_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rsource1 vdd source1_source {176k*rscale}
Nsource1 source1_mid pgate source1_source vdd pmos_lvt l=480n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6} $ 2 units
Nsource1_cascode source1_out pcascode source1_mid vdd pmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsource1_on vctrl source1_on_b source1_out vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource1_off vss source1_off_b source1_out vdd pmos_rvt l=104n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource1_gate_n1 source1_on_b strobe source1_gate_x1 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource1_gate_n2 source1_gate_x1 side_source source1_gate_x2 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource1_gate_n3 source1_gate_x2 code1 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource1_gate_p1 source1_on_b strobe vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsource1_gate_p2 source1_on_b side_source vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource1_gate_p3 source1_on_b code1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource1_inv_n source1_off_b source1_on_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource1_inv_p source1_off_b source1_on_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rsource2 vdd source2_source {88k*rscale}
Nsource2 source2_mid pgate source2_source vdd pmos_lvt l=480n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6} $ 4 units
Nsource2_cascode source2_out pcascode source2_mid vdd pmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsource2_on vctrl source2_on_b source2_out vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource2_off vss source2_off_b source2_out vdd pmos_rvt l=48n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource2_gate_n1 source2_on_b strobe source2_gate_x1 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource2_gate_n2 source2_gate_x1 side_source source2_gate_x2 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource2_gate_n3 source2_gate_x2 code2 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource2_gate_p1 source2_on_b strobe vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsource2_gate_p2 source2_on_b side_source vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource2_gate_p3 source2_on_b code2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource2_inv_n source2_off_b source2_on_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource2_inv_p source2_off_b source2_on_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rsource3 vdd source3_source {44k*rscale}
Nsource3 source3_mid pgate source3_source vdd pmos_lvt l=480n nfin=128 asej={128*1.458e-15} adej={128*1.458e-15} psej={128*0.162e-6} pdej={128*0.162e-6} $ 8 units
Nsource3_cascode source3_out pcascode source3_mid vdd pmos_slvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nsource3_on vctrl source3_on_b source3_out vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsource3_off vss source3_off_b source3_out vdd pmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource3_gate_n1 source3_on_b strobe source3_gate_x1 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource3_gate_n2 source3_gate_x1 side_source source3_gate_x2 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource3_gate_n3 source3_gate_x2 code3 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource3_gate_p1 source3_on_b strobe vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsource3_gate_p2 source3_on_b side_source vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource3_gate_p3 source3_on_b code3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource3_inv_n source3_off_b source3_on_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource3_inv_p source3_off_b source3_on_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rsource4 vdd source4_source {22k*rscale}
Nsource4 source4_mid pgate source4_source vdd pmos_lvt l=480n nfin=256 asej={256*1.458e-15} adej={256*1.458e-15} psej={256*0.162e-6} pdej={256*0.162e-6} $ 16 units
Nsource4_cascode source4_out pcascode source4_mid vdd pmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Nsource4_on vctrl source4_on_b source4_out vdd pmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsource4_off vss source4_off_b source4_out vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource4_gate_n1 source4_on_b strobe source4_gate_x1 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource4_gate_n2 source4_gate_x1 side_source source4_gate_x2 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource4_gate_n3 source4_gate_x2 code4 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource4_gate_p1 source4_on_b strobe vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsource4_gate_p2 source4_on_b side_source vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource4_gate_p3 source4_on_b code4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource4_inv_n source4_off_b source4_on_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource4_inv_p source4_off_b source4_on_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rsource5 vdd source5_source {11k*rscale}
Nsource5 source5_mid pgate source5_source vdd pmos_lvt l=480n nfin=512 asej={512*1.458e-15} adej={512*1.458e-15} psej={512*0.162e-6} pdej={512*0.162e-6} $ 32 units
Nsource5_cascode source5_out pcascode source5_mid vdd pmos_slvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Nsource5_on vctrl source5_on_b source5_out vdd pmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nsource5_off vss source5_off_b source5_out vdd pmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsource5_gate_n1 source5_on_b strobe source5_gate_x1 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource5_gate_n2 source5_gate_x1 side_source source5_gate_x2 vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource5_gate_n3 source5_gate_x2 code5 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource5_gate_p1 source5_on_b strobe vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsource5_gate_p2 source5_on_b side_source vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource5_gate_p3 source5_on_b code5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource5_inv_n source5_off_b source5_on_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource5_inv_p source5_off_b source5_on_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}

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
Cw_side_sink_x side_sink_x vss {wload}
Cw_side_source_x side_source_x vss {wload}
Cw_signb signb vss {wload}
Cw_side_sink side_sink vss {wload}
Cw_side_source side_source vss {wload}
Cw_fire_sink_x1 fire_sink_x1 vss {wload}
Cw_fire_sink_b fire_sink_b vss {wload}
Cw_code0_b code0_b vss {wload}
Cw_code1_b code1_b vss {wload}
Cw_code2_b code2_b vss {wload}
Cw_code3_b code3_b vss {wload}
Cw_code4_b code4_b vss {wload}
Cw_code5_b code5_b vss {wload}
Cw_sink0_gate_x sink0_gate_x vss {wload}
Cw_sink0_mid sink0_mid vss {wload}
Cw_sink0_source sink0_source vss {wload}
Cw_sink0_out sink0_out vss {wload}
Cw_sink0_on sink0_on vss {wload}
Cw_sink0_off sink0_off vss {wload}
Cw_sink1_gate_x sink1_gate_x vss {wload}
Cw_sink1_mid sink1_mid vss {wload}
Cw_sink1_source sink1_source vss {wload}
Cw_sink1_out sink1_out vss {wload}
Cw_sink1_on sink1_on vss {wload}
Cw_sink1_off sink1_off vss {wload}
Cw_sink2_gate_x sink2_gate_x vss {wload}
Cw_sink2_mid sink2_mid vss {wload}
Cw_sink2_source sink2_source vss {wload}
Cw_sink2_out sink2_out vss {wload}
Cw_sink2_on sink2_on vss {wload}
Cw_sink2_off sink2_off vss {wload}
Cw_sink3_gate_x sink3_gate_x vss {wload}
Cw_sink3_mid sink3_mid vss {wload}
Cw_sink3_source sink3_source vss {wload}
Cw_sink3_out sink3_out vss {wload}
Cw_sink3_on sink3_on vss {wload}
Cw_sink3_off sink3_off vss {wload}
Cw_sink4_gate_x sink4_gate_x vss {wload}
Cw_sink4_mid sink4_mid vss {wload}
Cw_sink4_source sink4_source vss {wload}
Cw_sink4_out sink4_out vss {wload}
Cw_sink4_on sink4_on vss {wload}
Cw_sink4_off sink4_off vss {wload}
Cw_sink5_gate_x sink5_gate_x vss {wload}
Cw_sink5_mid sink5_mid vss {wload}
Cw_sink5_source sink5_source vss {wload}
Cw_sink5_out sink5_out vss {wload}
Cw_sink5_on sink5_on vss {wload}
Cw_sink5_off sink5_off vss {wload}
Cw_source0_gate_x1 source0_gate_x1 vss {wload}
Cw_source0_gate_x2 source0_gate_x2 vss {wload}
Cw_source0_source source0_source vss {wload}
Cw_source0_mid source0_mid vss {wload}
Cw_source0_out source0_out vss {wload}
Cw_source0_on_b source0_on_b vss {wload}
Cw_source0_off_b source0_off_b vss {wload}
Cw_source1_gate_x1 source1_gate_x1 vss {wload}
Cw_source1_gate_x2 source1_gate_x2 vss {wload}
Cw_source1_source source1_source vss {wload}
Cw_source1_mid source1_mid vss {wload}
Cw_source1_out source1_out vss {wload}
Cw_source1_on_b source1_on_b vss {wload}
Cw_source1_off_b source1_off_b vss {wload}
Cw_source2_gate_x1 source2_gate_x1 vss {wload}
Cw_source2_gate_x2 source2_gate_x2 vss {wload}
Cw_source2_source source2_source vss {wload}
Cw_source2_mid source2_mid vss {wload}
Cw_source2_out source2_out vss {wload}
Cw_source2_on_b source2_on_b vss {wload}
Cw_source2_off_b source2_off_b vss {wload}
Cw_source3_gate_x1 source3_gate_x1 vss {wload}
Cw_source3_gate_x2 source3_gate_x2 vss {wload}
Cw_source3_source source3_source vss {wload}
Cw_source3_mid source3_mid vss {wload}
Cw_source3_out source3_out vss {wload}
Cw_source3_on_b source3_on_b vss {wload}
Cw_source3_off_b source3_off_b vss {wload}
Cw_source4_gate_x1 source4_gate_x1 vss {wload}
Cw_source4_gate_x2 source4_gate_x2 vss {wload}
Cw_source4_source source4_source vss {wload}
Cw_source4_mid source4_mid vss {wload}
Cw_source4_out source4_out vss {wload}
Cw_source4_on_b source4_on_b vss {wload}
Cw_source4_off_b source4_off_b vss {wload}
Cw_source5_gate_x1 source5_gate_x1 vss {wload}
Cw_source5_gate_x2 source5_gate_x2 vss {wload}
Cw_source5_source source5_source vss {wload}
Cw_source5_mid source5_mid vss {wload}
Cw_source5_out source5_out vss {wload}
Cw_source5_on_b source5_on_b vss {wload}
Cw_source5_off_b source5_off_b vss {wload}

.ends qdac
