.subckt clkbuf in out vdd vss
* TAPER, ABOUT 3.5 A STAGE
Np1 s1 in vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ small load on out
Nn1 s1 in vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Np2 s2 s1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*0.162e-6} pdej={4*0.162e-6}
Nn2 s2 s1 vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Np3 s3 s2 vdd vdd pmos_lvt l=20n nfin=13 asej={13*1.458e-15} adej={13*1.458e-15} psej={13*0.162e-6} pdej={13*0.162e-6}
Nn3 s3 s2 vss vss nmos_lvt l=20n nfin=11 asej={11*1.458e-15} adej={11*1.458e-15} psej={11*0.162e-6} pdej={11*0.162e-6}
Np4 out s3 vdd vdd pmos_lvt l=20n nfin=46 asej={46*1.458e-15} adej={46*1.458e-15} psej={46*0.162e-6} pdej={46*0.162e-6} $ drives the 20 fF spine
Nn4 out s3 vss vss nmos_lvt l=20n nfin=38 asej={38*1.458e-15} adej={38*1.458e-15} psej={38*0.162e-6} pdej={38*0.162e-6}

* WIRE LOADS
Cw_in in vss {wload}
Cw_s1 s1 vss {wload}
Cw_s2 s2 vss {wload}
Cw_s3 s3 vss {wload}
Cw_out out vss {wload}
.ends clkbuf
