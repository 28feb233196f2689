* default of a run by hand: one cycle with fb 30 ps behind ref, ring stopped, band 8 from 0.35 V
.param mode=2 hold=0 vctrl_start=0.35 icp3=1 icp2=1 icp1=0 icp0=0 nsel2=0 nsel1=1 nsel0=0
.param stop=5n max_step=2p
Vref ref_source 0 PWL(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0)
Vfb fb_source 0 PWL(0 0 1.03n 0 1.05n {vdd} 3.03n {vdd} 3.05n 0)
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 {vdd}
