* default of a run by hand: one cycle with fb 30 ps behind ref, from the drivers
.param ideal=0 stop=8n max_step=2p
Vref_source ref_source 0 PWL(0 0 4n 0 4.02n {vdd} 6n {vdd} 6.02n 0 8n 0)
Vfb_source fb_source 0 PWL(0 {vdd} 4.03n {vdd} 4.05n 0 6.03n 0 6.05n {vdd} 8n {vdd})
