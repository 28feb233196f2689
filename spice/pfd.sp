.subckt pfd ref fb up upb dn dnb vdd vss

* UP FLOP
Nup_charge up_charge_mid ref vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nup_block up_charge reset up_charge_mid vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nup_clear up_charge reset vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nup_restore up_latch up_charge vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nup_clock up_latch ref up_eval vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nup_eval up_eval up_charge vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nup_keep up_latch up_buffer vdd vdd pmos_lvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nup_buffer_p up_buffer up_latch vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nup_buffer_n up_buffer up_latch vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}

* UP OUTPUTS
Nup_pass_p up vss up_buffer vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nup_pass_n up vdd up_buffer vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nupb_p upb up_buffer vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nupb_n upb up_buffer vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}

* DN FLOP
Ndn_charge dn_charge_mid fb vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ndn_block dn_charge reset dn_charge_mid vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ndn_clear dn_charge reset vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ndn_restore dn_latch dn_charge vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ndn_clock dn_latch fb dn_eval vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Ndn_eval dn_eval dn_charge vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Ndn_keep dn_latch dn_buffer vdd vdd pmos_lvt l=40n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Ndn_buffer_p dn_buffer dn_latch vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ndn_buffer_n dn_buffer dn_latch vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}

* DN OUTPUTS
Ndn_pass_p dn vss dn_buffer vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ndn_pass_n dn vdd dn_buffer vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ndnb_p dnb dn_buffer vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Ndnb_n dnb dn_buffer vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}

* RESET
Nreset_and_p1 reset_bar up_buffer vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nreset_and_p2 reset_bar dn_buffer vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nreset_and_n1 reset_bar up_buffer reset_stack vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nreset_and_n2 reset_stack dn_buffer vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nreset_delay1_p reset_delay1 reset_bar vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nreset_delay1_n reset_delay1 reset_bar vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nreset_delay2_p reset_delay2 reset_delay1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nreset_delay2_n reset_delay2 reset_delay1 vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6}
Nreset_p reset reset_delay2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nreset_n reset reset_delay2 vss vss nmos_lvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}

* WIRE LOADS
Cw_ref ref vss {wload}
Cw_fb fb vss {wload}
Cw_up up vss {wload}
Cw_upb upb vss {wload}
Cw_dn dn vss {wload}
Cw_dnb dnb vss {wload}
Cw_up_charge_mid up_charge_mid vss {wload}
Cw_up_charge up_charge vss {wload}
Cw_up_latch up_latch vss {wload}
Cw_up_eval up_eval vss {wload}
Cw_up_buffer up_buffer vss {wload}
Cw_dn_charge_mid dn_charge_mid vss {wload}
Cw_dn_charge dn_charge vss {wload}
Cw_dn_latch dn_latch vss {wload}
Cw_dn_eval dn_eval vss {wload}
Cw_dn_buffer dn_buffer vss {wload}
Cw_reset_bar reset_bar vss {wload}
Cw_reset_stack reset_stack vss {wload}
Cw_reset_delay1 reset_delay1 vss {wload}
Cw_reset_delay2 reset_delay2 vss {wload}
Cw_reset reset vss {wload}
.ends pfd
