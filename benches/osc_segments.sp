* default of a run by hand: band 8 with vctrl at vmid for 20 ns
Vctrl vctrl 0 {vdd/2}
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 {vdd}
.param step=2p stop=20n
