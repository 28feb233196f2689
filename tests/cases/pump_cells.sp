* cells for the mismatch netlist tests
.subckt pfd ref fb up dn vdd vss
Nup up ref vdd vdd pmos_slvt l=20n nfin=1 asej={1*1.458e-15}
Ndn dn fb vss vss nmos_slvt l=20n nfin=4 asej={4*1.458e-15}
Cw_up up vss {wload}
.ends pfd

.subckt cp up dn vctrl vdd vss
Nsource vctrl up vdd vdd pmos_rvt l=40n
+ nfin=16 asej={16*1.458e-15}
Rbleed vctrl vss 1meg
.ends cp

.subckt cp_amp inp out vdd vss
Nsink out inp vss vss nmos_lvt l=40n nfin=64
.ends cp_amp

.subckt vco vctrl out vdd vss
Ntune out vctrl vss vss nmos_slvt l=20n nfin=3
.ends vco

.subckt lpf vctrl vss
R1 vctrl zero {14.5k*rscale}
C1 zero vss {7.6p*cscale}
C2 vctrl vss {0.76p*cscale}
Cw_vctrl vctrl vss {wload}
.ends lpf
