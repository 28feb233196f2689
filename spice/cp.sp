.subckt cp up upb dn dnb icp3 icp2 icp1 icp0 hold vctrl dump iu vmid vdd vss

* UNIT DIODE AND CODE ARRAY
Nunit iu iu vss vss nmos_rvt l=40n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6} $ one unit, 4 fins
Nfixed array iu vss vss nmos_rvt l=40n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6} $ 4 units
Nleg0 leg0 iu vss vss nmos_rvt l=40n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nleg1 leg1 iu vss vss nmos_rvt l=40n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nleg2 leg2 iu vss vss nmos_rvt l=40n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nleg3 leg3 iu vss vss nmos_rvt l=40n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*0.162e-6} pdej={32*0.162e-6}
Nselect0 array icp0 leg0 vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nselect1 array icp1 leg1 vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nselect2 array icp2 leg2 vss nmos_lvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nselect3 array icp3 leg3 vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
* Rarray sets the array drains near the Vds of Nunit.
Rarray pcascode array {0.6k*rscale}

* PMOS REFERENCE, UP SOURCE AND COPY
* rvt mains under lvt cascodes give the reference cascode about 0.15 V of Vds, close to
* the output cascode at mid window. Rpref sets the Vds of the mains near 0.1 V.
Npref pref_mid pgate vdd vdd pmos_rvt l=40n nfin=240 asej={240*1.458e-15} adej={240*1.458e-15} psej={240*0.162e-6} pdej={240*0.162e-6} $ weak inversion, sharp knee
Npref_cascode pgate pcascode pref_mid vdd pmos_lvt l=40n nfin=240 asej={240*1.458e-15} adej={240*1.458e-15} psej={240*0.162e-6} pdej={240*0.162e-6}
Rpref pgate pcascode {0.8k*rscale}
Nup up_mid pgate vdd vdd pmos_rvt l=40n nfin=240 asej={240*1.458e-15} adej={240*1.458e-15} psej={240*0.162e-6} pdej={240*0.162e-6}
Nup_cascode up_out pcascode up_mid vdd pmos_lvt l=40n nfin=240 asej={240*1.458e-15} adej={240*1.458e-15} psej={240*0.162e-6} pdej={240*0.162e-6}
Ncopy copy_mid pgate vdd vdd pmos_rvt l=40n nfin=240 asej={240*1.458e-15} adej={240*1.458e-15} psej={240*0.162e-6} pdej={240*0.162e-6}
Ncopy_cascode ncascode pcascode copy_mid vdd pmos_lvt l=40n nfin=240 asej={240*1.458e-15} adej={240*1.458e-15} psej={240*0.162e-6} pdej={240*0.162e-6}

* NMOS REFERENCE AND DN SOURCE
Rnref ncascode ngate {0.8k*rscale}
Nnref_cascode ngate ncascode nref_mid vss nmos_lvt l=40n nfin=120 asej={120*1.458e-15} adej={120*1.458e-15} psej={120*0.162e-6} pdej={120*0.162e-6}
Nnref nref_mid ngate vss vss nmos_rvt l=40n nfin=120 asej={120*1.458e-15} adej={120*1.458e-15} psej={120*0.162e-6} pdej={120*0.162e-6}
Ndn dn_mid ngate vss vss nmos_rvt l=40n nfin=120 asej={120*1.458e-15} adej={120*1.458e-15} psej={120*0.162e-6} pdej={120*0.162e-6}
Ndn_cascode dn_out ncascode dn_mid vss nmos_lvt l=40n nfin=120 asej={120*1.458e-15} adej={120*1.458e-15} psej={120*0.162e-6} pdej={120*0.162e-6}

* STEERING
Nsteer_up pump upb up_out vdd pmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6} $ 0.3 fF gate
Nsteer_up_dump dump up up_out vdd pmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsteer_dn pump dn dn_out vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nsteer_dn_dump dump dnb dn_out vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}

* HOLD
* The pass gate is wide because it sits in the headroom of both sources at the window edges.
Npass_n pump holdb vctrl vss nmos_slvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Npass_p pump hold vctrl vdd pmos_slvt l=20n nfin=64 asej={64*1.458e-15} adej={64*1.458e-15} psej={64*0.162e-6} pdej={64*0.162e-6}
Nhold_dump pump hold dump vss nmos_slvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*0.162e-6} pdej={16*0.162e-6}
Nhold_mid vctrl hold vmid vss nmos_lvt l=20n nfin=24 asej={24*1.458e-15} adej={24*1.458e-15} psej={24*0.162e-6} pdej={24*0.162e-6}
Nhold_inv_n holdb hold vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nhold_inv_p holdb hold vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}

* WIRE LOADS
Cw_up up vss {wload}
Cw_upb upb vss {wload}
Cw_dn dn vss {wload}
Cw_dnb dnb vss {wload}
Cw_icp3 icp3 vss {wload}
Cw_icp2 icp2 vss {wload}
Cw_icp1 icp1 vss {wload}
Cw_icp0 icp0 vss {wload}
Cw_hold hold vss {wload}
Cw_vctrl vctrl vss {wload}
Cw_dump dump vss {wload}
Cw_iu iu vss {wload}
Cw_vmid vmid vss {wload}
Cw_array array vss {wload}
Cw_leg0 leg0 vss {wload}
Cw_leg1 leg1 vss {wload}
Cw_leg2 leg2 vss {wload}
Cw_leg3 leg3 vss {wload}
Cw_pcascode pcascode vss {wload}
Cw_pgate pgate vss {wload}
Cw_pref_mid pref_mid vss {wload}
Cw_up_mid up_mid vss {wload}
Cw_up_out up_out vss {wload}
Cw_copy_mid copy_mid vss {wload}
Cw_ncascode ncascode vss {wload}
Cw_ngate ngate vss {wload}
Cw_nref_mid nref_mid vss {wload}
Cw_dn_mid dn_mid vss {wload}
Cw_dn_out dn_out vss {wload}
Cw_pump pump vss {wload}
Cw_holdb holdb vss {wload}

.ends cp
