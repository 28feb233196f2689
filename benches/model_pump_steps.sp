* Hand-run default: icp 11 at vmid, fb 30 ps late for five cycles.
Vref ref_source 0 PULSE(0 {vdd} 4n 20p 20p 1.98n 4n 5)
Vfb fb_drive 0 PULSE({vdd} 0 4.03n 20p 20p 1.98n 4n 5)
Vicp0 icp0 0 {vdd}
Vicp1 icp1 0 {vdd}
Vicp2 icp2 0 0
Vicp3 icp3 0 {vdd}
.param vctrl_start={vdd/2} tstop=24n tmax=5p
