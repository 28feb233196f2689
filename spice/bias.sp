.subckt bias pd iu iamp vbias vmid vdd vss

* POWER DOWN
Npd_inv_n pdb pd vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Npd_inv_p pdb pd vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Noff_vbp vbp pdb vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Noff_sense sense pd vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}

* REFERENCE
* Iref = Vgs(Nsense)/Rref = 20 uA. Nsense runs at 2.5 uA a fin, where its Vgs is about 0.32 V at
* every corner, and its eight fins hold its threshold's share of Iref near 2 % at one sigma.
* The PMOS mirrors are 160n long, which puts them nearer strong inversion than at 40n, so a
* threshold offset moves their current less.
Nmirror vbp vbp vdd vdd pmos_lvt l=160n nfin=40 asej={40*1.458e-15} adej={40*1.458e-15} psej={40*0.162e-6} pdej={40*0.162e-6} $ reference of every PMOS copy, 0.5 uA a fin
Nfeed sense vbp vdd vdd pmos_lvt l=160n nfin=40 asej={40*1.458e-15} adej={40*1.458e-15} psej={40*0.162e-6} pdej={40*0.162e-6}
Nfollow vbp sense ref vss nmos_slvt l=40n nfin=40 asej={40*1.458e-15} adej={40*1.458e-15} psej={40*0.162e-6} pdej={40*0.162e-6} $ low Vgs, headroom for Nfeed
Nsense sense ref vss vss nmos_lvt l=40n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Rref ref vss {16.0k*rscale}

* START-UP
* The sensing inverter runs from pdb and draws nothing while pd is high.
Nstart_up start ref pdb vdd pmos_rvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nstart_down start ref vss vss nmos_slvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*0.162e-6} pdej={8*0.162e-6}
Nstart_reset start pd vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nstart vbp start vss vss nmos_rvt l=40n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}

* MIRROR OUTPUTS
Nunit iu vbp vdd vdd pmos_lvt l=160n nfin=5 asej={5*1.458e-15} adej={5*1.458e-15} psej={5*0.162e-6} pdej={5*0.162e-6} $ 2.5 uA, one eighth of the reference
Namp iamp vbp vdd vdd pmos_lvt l=160n nfin=10 asej={10*1.458e-15} adej={10*1.458e-15} psej={10*0.162e-6} pdej={10*0.162e-6} $ 5 uA

* RING BIAS
* The ring's diode is one eighth of the ring's fixed sink at the sink's density, and the PMOS
* copy that feeds it is eight times the reference.
Nring_p vbias vbp vdd vdd pmos_lvt l=160n nfin=320 asej={320*1.458e-15} adej={320*1.458e-15} psej={320*0.162e-6} pdej={320*0.162e-6} $ 160 uA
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
Cw_mid_top mid_top vss {wload}

.ends bias
