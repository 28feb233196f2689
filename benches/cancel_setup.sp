* default of a run by hand: band 10 from 0.35 V at N = 15, the reference from 1 ns, 12 ns
.param band3=1 band2=0 band1=1 band0=0 icp3=1 icp2=0 icp1=1 icp0=1 nsel2=0 nsel1=0 nsel0=1
.param vctrl_start=0.35 ref_delay=1n
.param stop=12n max_step=5p
