.subckt qdac code5 code4 code3 code2 code1 code0 sign strobe hold iu vctrl vdd vss

* REFERENCES
* Every leg copies the pump's unit diode on iu at its density, l=480n and 0.11 V of
* degeneration, so a unit is Iu/8 with about 3 % of sigma and the 32-unit leg about 0.5 %.
* The cascodes are slvt with their gates on the main devices' own gate voltage, which
* leaves each main device about 85 mV of Vds.
* Their gates are filtered so that the switched drains do not kick iu or pgate.
Rncascode iu ncascode {200k*rscale}
Cncascode ncascode vss {1p*cscale}
Ncopy copy_mid iu copy_source vss nmos_lvt l=480n nfin=512 asej={512*1.458e-15} adej={512*1.458e-15} psej={512*0.162e-6} pdej={512*0.162e-6} $ 32 units into the PMOS reference, 0.9 mV of sigma
Rcopy copy_source vss {11k*rscale}
Ncopy_cascode pgate ncascode copy_mid vss nmos_slvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6} $ as the legs' cascodes, so the copy sees their Vds
* The reference's cascode shares its gate, so the main device sits at the legs' Vsd.
Rpref vdd pref_source {11k*rscale}
Npref pref_mid pgate pref_source vdd pmos_lvt l=480n nfin=512 asej={512*1.458e-15} adej={512*1.458e-15} psej={512*0.162e-6} pdej={512*0.162e-6} $ at the source legs' density
Npref_cascode pgate pgate pref_mid vdd pmos_slvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Rpcascode pgate pcascode {200k*rscale}
Cpcascode pcascode vss {1p*cscale}

* FIRING
* A leg's switches turn three or four gates after each edge of strobe, and a code change
* 25 ps after the fall reaches them two gates after that, when the pulse has ended.
Nhold_inv_n holdb hold vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nhold_inv_p holdb hold vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsign_inv_n signb sign vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsign_inv_p signb sign vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nfire_sink_n1 fire_sink_b strobe fire_sink_x1 vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6} $ strobe nearest the output
Nfire_sink_n2 fire_sink_x1 holdb fire_sink_x2 vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nfire_sink_n3 fire_sink_x2 sign vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nfire_sink_p1 fire_sink_b strobe vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nfire_sink_p2 fire_sink_b holdb vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nfire_sink_p3 fire_sink_b sign vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nfire_sink_inv_n fire_sink fire_sink_b vss vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6} $ drives six NAND2 inputs
Nfire_sink_inv_p fire_sink fire_sink_b vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}
Nfire_source_n1 fire_source_b strobe fire_source_x1 vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nfire_source_n2 fire_source_x1 holdb fire_source_x2 vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nfire_source_n3 fire_source_x2 signb vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nfire_source_p1 fire_source_b strobe vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nfire_source_p2 fire_source_b holdb vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nfire_source_p3 fire_source_b signb vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nfire_source_inv_n fire_source fire_source_b vss vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}
Nfire_source_inv_p fire_source fire_source_b vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}

* SINK LEGS
* Both switches of a leg are rvt at one fin a unit, so the drain they share sits one Vgs
* below vdd either way and swings only where vctrl is below it.
Nsink0 sink0_mid iu sink0_source vss nmos_lvt l=480n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6} $ unit, Iu/8 at the pump diode's 20 nA a fin
Rsink0 sink0_source vss {352k*rscale}
Nsink0_cascode sink0_out ncascode sink0_mid vss nmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6} $ two fins a unit
Nsink0_on vctrl sink0_on sink0_out vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ one fin a unit
Nsink0_off vdd sink0_off sink0_out vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink0_nand_n1 sink0_off fire_sink sink0_nand_x vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink0_nand_n2 sink0_nand_x code0 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink0_nand_p1 sink0_off fire_sink vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink0_nand_p2 sink0_off code0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink0_inv_n sink0_on sink0_off vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink0_inv_p sink0_on sink0_off vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink1 sink1_mid iu sink1_source vss nmos_lvt l=480n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Rsink1 sink1_source vss {176k*rscale}
Nsink1_cascode sink1_out ncascode sink1_mid vss nmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink1_on vctrl sink1_on sink1_out vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink1_off vdd sink1_off sink1_out vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink1_nand_n1 sink1_off fire_sink sink1_nand_x vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink1_nand_n2 sink1_nand_x code1 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink1_nand_p1 sink1_off fire_sink vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink1_nand_p2 sink1_off code1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink1_inv_n sink1_on sink1_off vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink1_inv_p sink1_on sink1_off vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink2 sink2_mid iu sink2_source vss nmos_lvt l=480n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Rsink2 sink2_source vss {88k*rscale}
Nsink2_cascode sink2_out ncascode sink2_mid vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsink2_on vctrl sink2_on sink2_out vss nmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink2_off vdd sink2_off sink2_out vss nmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink2_nand_n1 sink2_off fire_sink sink2_nand_x vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink2_nand_n2 sink2_nand_x code2 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink2_nand_p1 sink2_off fire_sink vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink2_nand_p2 sink2_off code2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink2_inv_n sink2_on sink2_off vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink2_inv_p sink2_on sink2_off vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink3 sink3_mid iu sink3_source vss nmos_lvt l=480n nfin=128 asej={128*1.458e-15} adej={128*1.458e-15} psej={128*0.162e-6} pdej={128*0.162e-6}
Rsink3 sink3_source vss {44k*rscale}
Nsink3_cascode sink3_out ncascode sink3_mid vss nmos_slvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nsink3_on vctrl sink3_on sink3_out vss nmos_rvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsink3_off vdd sink3_off sink3_out vss nmos_rvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsink3_nand_n1 sink3_off fire_sink sink3_nand_x vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink3_nand_n2 sink3_nand_x code3 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink3_nand_p1 sink3_off fire_sink vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink3_nand_p2 sink3_off code3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink3_inv_n sink3_on sink3_off vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink3_inv_p sink3_on sink3_off vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsink4 sink4_mid iu sink4_source vss nmos_lvt l=480n nfin=256 asej={256*1.458e-15} adej={256*1.458e-15} psej={256*0.162e-6} pdej={256*0.162e-6}
Rsink4 sink4_source vss {22k*rscale}
Nsink4_cascode sink4_out ncascode sink4_mid vss nmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Nsink4_on vctrl sink4_on sink4_out vss nmos_rvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nsink4_off vdd sink4_off sink4_out vss nmos_rvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nsink4_nand_n1 sink4_off fire_sink sink4_nand_x vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink4_nand_n2 sink4_nand_x code4 vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink4_nand_p1 sink4_off fire_sink vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink4_nand_p2 sink4_off code4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink4_inv_n sink4_on sink4_off vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink4_inv_p sink4_on sink4_off vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsink5 sink5_mid iu sink5_source vss nmos_lvt l=480n nfin=512 asej={512*1.458e-15} adej={512*1.458e-15} psej={512*0.162e-6} pdej={512*0.162e-6} $ 32 units
Rsink5 sink5_source vss {11k*rscale}
Nsink5_cascode sink5_out ncascode sink5_mid vss nmos_slvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Nsink5_on vctrl sink5_on sink5_out vss nmos_rvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Nsink5_off vdd sink5_off sink5_out vss nmos_rvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Nsink5_nand_n1 sink5_off fire_sink sink5_nand_x vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsink5_nand_n2 sink5_nand_x code5 vss vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsink5_nand_p1 sink5_off fire_sink vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink5_nand_p2 sink5_off code5 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink5_inv_n sink5_on sink5_off vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsink5_inv_p sink5_on sink5_off vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}

* SOURCE LEGS
Rsource0 vdd source0_source {352k*rscale}
Nsource0 source0_mid pgate source0_source vdd pmos_lvt l=480n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6} $ unit, Iu/8 at the pump diode's 20 nA a fin
Nsource0_cascode source0_out pcascode source0_mid vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource0_on vctrl source0_on_b source0_out vdd pmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource0_off vss source0_off_b source0_out vdd pmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource0_nand_n1 source0_on_b fire_source source0_nand_x vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource0_nand_n2 source0_nand_x code0 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource0_nand_p1 source0_on_b fire_source vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource0_nand_p2 source0_on_b code0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource0_inv_n source0_off_b source0_on_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource0_inv_p source0_off_b source0_on_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rsource1 vdd source1_source {176k*rscale}
Nsource1 source1_mid pgate source1_source vdd pmos_lvt l=480n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Nsource1_cascode source1_out pcascode source1_mid vdd pmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsource1_on vctrl source1_on_b source1_out vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource1_off vss source1_off_b source1_out vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource1_nand_n1 source1_on_b fire_source source1_nand_x vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource1_nand_n2 source1_nand_x code1 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource1_nand_p1 source1_on_b fire_source vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource1_nand_p2 source1_on_b code1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource1_inv_n source1_off_b source1_on_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource1_inv_p source1_off_b source1_on_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rsource2 vdd source2_source {88k*rscale}
Nsource2 source2_mid pgate source2_source vdd pmos_lvt l=480n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Nsource2_cascode source2_out pcascode source2_mid vdd pmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsource2_on vctrl source2_on_b source2_out vdd pmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsource2_off vss source2_off_b source2_out vdd pmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsource2_nand_n1 source2_on_b fire_source source2_nand_x vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource2_nand_n2 source2_nand_x code2 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource2_nand_p1 source2_on_b fire_source vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource2_nand_p2 source2_on_b code2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource2_inv_n source2_off_b source2_on_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource2_inv_p source2_off_b source2_on_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rsource3 vdd source3_source {44k*rscale}
Nsource3 source3_mid pgate source3_source vdd pmos_lvt l=480n nfin=128 asej={128*1.458e-15} adej={128*1.458e-15} psej={128*0.162e-6} pdej={128*0.162e-6}
Nsource3_cascode source3_out pcascode source3_mid vdd pmos_slvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nsource3_on vctrl source3_on_b source3_out vdd pmos_rvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsource3_off vss source3_off_b source3_out vdd pmos_rvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsource3_nand_n1 source3_on_b fire_source source3_nand_x vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource3_nand_n2 source3_nand_x code3 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource3_nand_p1 source3_on_b fire_source vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource3_nand_p2 source3_on_b code3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource3_inv_n source3_off_b source3_on_b vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nsource3_inv_p source3_off_b source3_on_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Rsource4 vdd source4_source {22k*rscale}
Nsource4 source4_mid pgate source4_source vdd pmos_lvt l=480n nfin=256 asej={256*1.458e-15} adej={256*1.458e-15} psej={256*0.162e-6} pdej={256*0.162e-6}
Nsource4_cascode source4_out pcascode source4_mid vdd pmos_slvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Nsource4_on vctrl source4_on_b source4_out vdd pmos_rvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nsource4_off vss source4_off_b source4_out vdd pmos_rvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nsource4_nand_n1 source4_on_b fire_source source4_nand_x vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsource4_nand_n2 source4_nand_x code4 vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsource4_nand_p1 source4_on_b fire_source vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource4_nand_p2 source4_on_b code4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource4_inv_n source4_off_b source4_on_b vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nsource4_inv_p source4_off_b source4_on_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Rsource5 vdd source5_source {11k*rscale}
Nsource5 source5_mid pgate source5_source vdd pmos_lvt l=480n nfin=512 asej={512*1.458e-15} adej={512*1.458e-15} psej={512*0.162e-6} pdej={512*0.162e-6} $ 32 units
Nsource5_cascode source5_out pcascode source5_mid vdd pmos_slvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Nsource5_on vctrl source5_on_b source5_out vdd pmos_rvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Nsource5_off vss source5_off_b source5_out vdd pmos_rvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Nsource5_nand_n1 source5_on_b fire_source source5_nand_x vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsource5_nand_n2 source5_nand_x code5 vss vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsource5_nand_p1 source5_on_b fire_source vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsource5_nand_p2 source5_on_b code5 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsource5_inv_n source5_off_b source5_on_b vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nsource5_inv_p source5_off_b source5_on_b vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}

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
Cw_holdb holdb vss {wload}
Cw_signb signb vss {wload}
Cw_fire_sink_b fire_sink_b vss {wload}
Cw_fire_sink_x1 fire_sink_x1 vss {wload}
Cw_fire_sink_x2 fire_sink_x2 vss {wload}
Cw_fire_sink fire_sink vss {wload}
Cw_fire_source_b fire_source_b vss {wload}
Cw_fire_source_x1 fire_source_x1 vss {wload}
Cw_fire_source_x2 fire_source_x2 vss {wload}
Cw_fire_source fire_source vss {wload}
Cw_sink0_mid sink0_mid vss {wload}
Cw_sink0_source sink0_source vss {wload}
Cw_sink0_out sink0_out vss {wload}
Cw_sink0_on sink0_on vss {wload}
Cw_sink0_off sink0_off vss {wload}
Cw_sink0_nand_x sink0_nand_x vss {wload}
Cw_sink1_mid sink1_mid vss {wload}
Cw_sink1_source sink1_source vss {wload}
Cw_sink1_out sink1_out vss {wload}
Cw_sink1_on sink1_on vss {wload}
Cw_sink1_off sink1_off vss {wload}
Cw_sink1_nand_x sink1_nand_x vss {wload}
Cw_sink2_mid sink2_mid vss {wload}
Cw_sink2_source sink2_source vss {wload}
Cw_sink2_out sink2_out vss {wload}
Cw_sink2_on sink2_on vss {wload}
Cw_sink2_off sink2_off vss {wload}
Cw_sink2_nand_x sink2_nand_x vss {wload}
Cw_sink3_mid sink3_mid vss {wload}
Cw_sink3_source sink3_source vss {wload}
Cw_sink3_out sink3_out vss {wload}
Cw_sink3_on sink3_on vss {wload}
Cw_sink3_off sink3_off vss {wload}
Cw_sink3_nand_x sink3_nand_x vss {wload}
Cw_sink4_mid sink4_mid vss {wload}
Cw_sink4_source sink4_source vss {wload}
Cw_sink4_out sink4_out vss {wload}
Cw_sink4_on sink4_on vss {wload}
Cw_sink4_off sink4_off vss {wload}
Cw_sink4_nand_x sink4_nand_x vss {wload}
Cw_sink5_mid sink5_mid vss {wload}
Cw_sink5_source sink5_source vss {wload}
Cw_sink5_out sink5_out vss {wload}
Cw_sink5_on sink5_on vss {wload}
Cw_sink5_off sink5_off vss {wload}
Cw_sink5_nand_x sink5_nand_x vss {wload}
Cw_source0_source source0_source vss {wload}
Cw_source0_mid source0_mid vss {wload}
Cw_source0_out source0_out vss {wload}
Cw_source0_on_b source0_on_b vss {wload}
Cw_source0_off_b source0_off_b vss {wload}
Cw_source0_nand_x source0_nand_x vss {wload}
Cw_source1_source source1_source vss {wload}
Cw_source1_mid source1_mid vss {wload}
Cw_source1_out source1_out vss {wload}
Cw_source1_on_b source1_on_b vss {wload}
Cw_source1_off_b source1_off_b vss {wload}
Cw_source1_nand_x source1_nand_x vss {wload}
Cw_source2_source source2_source vss {wload}
Cw_source2_mid source2_mid vss {wload}
Cw_source2_out source2_out vss {wload}
Cw_source2_on_b source2_on_b vss {wload}
Cw_source2_off_b source2_off_b vss {wload}
Cw_source2_nand_x source2_nand_x vss {wload}
Cw_source3_source source3_source vss {wload}
Cw_source3_mid source3_mid vss {wload}
Cw_source3_out source3_out vss {wload}
Cw_source3_on_b source3_on_b vss {wload}
Cw_source3_off_b source3_off_b vss {wload}
Cw_source3_nand_x source3_nand_x vss {wload}
Cw_source4_source source4_source vss {wload}
Cw_source4_mid source4_mid vss {wload}
Cw_source4_out source4_out vss {wload}
Cw_source4_on_b source4_on_b vss {wload}
Cw_source4_off_b source4_off_b vss {wload}
Cw_source4_nand_x source4_nand_x vss {wload}
Cw_source5_source source5_source vss {wload}
Cw_source5_mid source5_mid vss {wload}
Cw_source5_out source5_out vss {wload}
Cw_source5_on_b source5_on_b vss {wload}
Cw_source5_off_b source5_off_b vss {wload}
Cw_source5_nand_x source5_nand_x vss {wload}

.ends qdac
