* default of a run by hand: band 10 and trim 40 from 0.35 V, the reference from 1 ns, 12 ns
.param band3=1 band2=0 band1=1 band0=0 icp3=1 icp2=0 icp1=1 icp0=1 nsel2=0 nsel1=0 nsel0=1
.param trim6=0 trim5=1 trim4=0 trim3=1 trim2=0 trim1=0 trim0=0
.param ref_delay=1n vctrl_start=0.35 step=4p stop=12n
