* default of a run by hand: band 8 with vctrl forced to vmid for 10 ns
.param icp3=1 icp2=0 icp1=1 icp0=1 nsel2=0 nsel1=0 nsel0=1
Vforce xcore.vctrl 0 {vdd/2}
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 {vdd}
.param step=2p stop=10n
