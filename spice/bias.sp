.subckt bias pd iu iamp vbias vmid vdd vss

* POWER DOWN
Npd_inv_n pdb pd vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Npd_inv_p pdb pd vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Noff_vbp vbp pdb vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Noff_sense sense pd vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}

* REFERENCE
* Iref = Vgs(Nsense)/Rref. Nsense runs at 2.5 uA a fin, where its Vgs is about
* 0.32 V at all three corners, so Iref*Rref holds within a few percent.
Nmirror vbp vbp vdd vdd pmos_lvt l=40n nfin=10 asej={10*1.458e-15} adej={10*1.458e-15} psej={10*0.162e-6} pdej={10*0.162e-6}
Nfeed sense vbp vdd vdd pmos_lvt l=40n nfin=10 asej={10*1.458e-15} adej={10*1.458e-15} psej={10*0.162e-6} pdej={10*0.162e-6}
Nfollow vbp sense ref vss nmos_slvt l=40n nfin=10 asej={10*1.458e-15} adej={10*1.458e-15} psej={10*0.162e-6} pdej={10*0.162e-6} $ low Vgs, headroom for Nfeed
Nsense sense ref vss vss nmos_lvt l=40n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Rref ref vss {65.8k*rscale}

* START-UP
* The sensing inverter runs from pdb and draws nothing while pd is high.
Nstart_up start ref pdb vdd pmos_rvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nstart_down start ref vss vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nstart_reset start pd vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nstart vbp start vss vss nmos_rvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}

* MIRROR OUTPUTS
Nunit iu vbp vdd vdd pmos_lvt l=40n nfin=5 asej={5*1.458e-15} adej={5*1.458e-15} psej={5*0.162e-6} pdej={5*0.162e-6} $ 2.5 uA
Namp iamp vbp vdd vdd pmos_lvt l=40n nfin=10 asej={10*1.458e-15} adej={10*1.458e-15} psej={10*0.162e-6} pdej={10*0.162e-6} $ 5 uA

* RING BIAS
* The ring's current is a copy of the reference, so that its fixed and tuning currents share one scale.
Nring_p vbias vbp vdd vdd pmos_lvt l=40n nfin=11 asej={11*1.458e-15} adej={11*1.458e-15} psej={11*0.162e-6} pdej={11*0.162e-6} $ 5.5 uA
Nring_n vbias vbias vss vss nmos_lvt l=40n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nring_off vbias pd vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}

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
Cw_mid_top mid_top vss {wload}

.ends bias
