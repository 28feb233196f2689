* default of a run by hand: band 6 from 0.376 V at N = 18, the reference from 1 ns, 10 ns
.param band3=0 band2=1 band1=1 band0=0 icp3=1 icp2=1 icp1=1 icp0=0 nsel2=1 nsel1=0 nsel0=0
.param vctrl_start=0.376 ref_delay=1n
.param stop=10n max_step=4p
