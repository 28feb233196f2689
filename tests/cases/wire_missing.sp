.subckt inner a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1
Nn y a vss vss nmos_lvt l=20n nfin=1
Cw_a a vss {wload}
.ends inner
.subckt outer in out vdd vss
Xfirst in mid vdd vss inner
Xsecond mid out vdd vss inner
Xkit vss vdd out spare BUFx2_ASAP7_75t_R
Rload out tail 1k
Cw_in in vss {wload}
.ends outer
