* Hand-run default: band 8 at vmid in hold for 4 ns, no kicks.
Vpd pd 0 0
Vhold hold 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 {vdd}
Ikick 0 xvco.n1 0
.param tstop=4n tmax=4p
.csparam op_retry=0
