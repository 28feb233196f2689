.subckt pfd ref fb pd up upb dn dnb vdd vss

* UP FLOP
* While pd is high the enable device cuts the precharge path and the power-down device holds
* the precharge node low, so the flop sits in its reset state at either input level and the
* operating point needs no shunt. Both stay off the buffer-to-reset loop that sets the width.
* The lvt precharge device leaks less than the slvt clear device, so an input held high with pd
* low also leaves the precharge node low.
Nup_enable up_precharge_supply pd vdd vdd pmos_lvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={12*0.162e-6} pdej={12*0.162e-6} $ twice the precharge fins, so the stack slows the precharge little
Nup_precharge up_precharge_stack ref up_precharge_supply vdd pmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}
Nup_block up_precharge reset up_precharge_stack vdd pmos_slvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}
Nup_clear up_precharge reset vss vss nmos_slvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}
Nup_power_down up_precharge pd vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ one lvt fin, little load and leakage on the reset loop
* evaluate on ref
Nup_restore up_latch up_precharge vdd vdd pmos_slvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}
Nup_clock up_latch ref up_stack vss nmos_slvt l=20n nfin=9 asej={9*1.458e-15} adej={9*1.458e-15} psej={9*0.162e-6} pdej={9*0.162e-6}
Nup_evaluate up_stack up_precharge vss vss nmos_slvt l=20n nfin=9 asej={9*1.458e-15} adej={9*1.458e-15} psej={9*0.162e-6} pdej={9*0.162e-6}
* The keeper holds up_latch high while ref is low and gives the operating point its reset
* state. It is weak (l=40n) to let the clocked stack override it at once.
Nup_keeper up_latch up_buffer vdd vdd pmos_slvt l=40n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nup_buffer_p up_buffer up_latch vdd vdd pmos_slvt l=20n nfin=9 asej={9*1.458e-15} adej={9*1.458e-15} psej={9*0.162e-6} pdej={9*0.162e-6}
Nup_buffer_n up_buffer up_latch vss vss nmos_slvt l=20n nfin=9 asej={9*1.458e-15} adej={9*1.458e-15} psej={9*0.162e-6} pdej={9*0.162e-6}

* UP OUTPUTS
* The pass gate matches the delay of the upb inverter, which makes the pump's pair cross together.
Nup_pass_p up vss up_buffer vdd pmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nup_pass_n up vdd up_buffer vss nmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nupb_p upb up_buffer vdd vdd pmos_slvt l=20n nfin=9 asej={9*1.458e-15} adej={9*1.458e-15} psej={9*0.162e-6} pdej={9*0.162e-6}
Nupb_n upb up_buffer vss vss nmos_slvt l=20n nfin=9 asej={9*1.458e-15} adej={9*1.458e-15} psej={9*0.162e-6} pdej={9*0.162e-6}

* DN FLOP
* precharge
Ndn_enable dn_precharge_supply pd vdd vdd pmos_lvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={12*0.162e-6} pdej={12*0.162e-6} $ twice the precharge fins, so the stack slows the precharge little
Ndn_precharge dn_precharge_stack fb dn_precharge_supply vdd pmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}
Ndn_block dn_precharge reset dn_precharge_stack vdd pmos_slvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}
Ndn_clear dn_precharge reset vss vss nmos_slvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}
Ndn_power_down dn_precharge pd vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*0.162e-6} pdej={1*0.162e-6} $ one lvt fin, little load and leakage on the reset loop
* evaluate on fb
Ndn_restore dn_latch dn_precharge vdd vdd pmos_slvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}
Ndn_clock dn_latch fb dn_stack vss nmos_slvt l=20n nfin=9 asej={9*1.458e-15} adej={9*1.458e-15} psej={9*0.162e-6} pdej={9*0.162e-6}
Ndn_evaluate dn_stack dn_precharge vss vss nmos_slvt l=20n nfin=9 asej={9*1.458e-15} adej={9*1.458e-15} psej={9*0.162e-6} pdej={9*0.162e-6}
* hold and buffer
Ndn_keeper dn_latch dn_buffer vdd vdd pmos_slvt l=40n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Ndn_buffer_p dn_buffer dn_latch vdd vdd pmos_slvt l=20n nfin=9 asej={9*1.458e-15} adej={9*1.458e-15} psej={9*0.162e-6} pdej={9*0.162e-6}
Ndn_buffer_n dn_buffer dn_latch vss vss nmos_slvt l=20n nfin=9 asej={9*1.458e-15} adej={9*1.458e-15} psej={9*0.162e-6} pdej={9*0.162e-6}

* DN OUTPUTS
Ndn_pass_p dn vss dn_buffer vdd pmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Ndn_pass_n dn vdd dn_buffer vss nmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Ndnb_p dnb dn_buffer vdd vdd pmos_slvt l=20n nfin=9 asej={9*1.458e-15} adej={9*1.458e-15} psej={9*0.162e-6} pdej={9*0.162e-6}
Ndnb_n dnb dn_buffer vss vss nmos_slvt l=20n nfin=9 asej={9*1.458e-15} adej={9*1.458e-15} psej={9*0.162e-6} pdej={9*0.162e-6}

* RESET
* The loop from a buffer through this gate and back to the buffer sets the reset width
* (39.5 ps at tt), and resizing any device on it moves the width at every corner. Every
* device is three times its first size, so that the wire loads add 7 % to the width at
* ss_hot where they added 17 %, and the reset inverter has two fins for the delay that
* holds ff_cold at 30 ps. The devices other than the precharge pair are slvt because their
* delay spreads least from ss_hot to ff_cold (1.82 against 1.88 for lvt), which leaves
* the width inside 30 to 60 ps at both corners and at both wire loads.
Nreset_nand_p1 reset_bar up_buffer vdd vdd pmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nreset_nand_p2 reset_bar dn_buffer vdd vdd pmos_slvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nreset_nand_n1 reset_bar up_buffer reset_stack vss nmos_slvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}
Nreset_nand_n2 reset_stack dn_buffer vss vss nmos_slvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*0.162e-6} pdej={6*0.162e-6}
Nreset_p reset reset_bar vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}
Nreset_n reset reset_bar vss vss nmos_slvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*0.162e-6} pdej={2*0.162e-6}

* WIRE LOADS
Cw_ref ref vss {wload}
Cw_fb fb vss {wload}
Cw_pd pd vss {wload}
Cw_up up vss {wload}
Cw_upb upb vss {wload}
Cw_dn dn vss {wload}
Cw_dnb dnb vss {wload}
Cw_up_precharge_supply up_precharge_supply vss {wload}
Cw_up_precharge_stack up_precharge_stack vss {wload}
Cw_up_precharge up_precharge vss {wload}
Cw_up_latch up_latch vss {wload}
Cw_up_stack up_stack vss {wload}
Cw_up_buffer up_buffer vss {wload}
Cw_dn_precharge_supply dn_precharge_supply vss {wload}
Cw_dn_precharge_stack dn_precharge_stack vss {wload}
Cw_dn_precharge dn_precharge vss {wload}
Cw_dn_latch dn_latch vss {wload}
Cw_dn_stack dn_stack vss {wload}
Cw_dn_buffer dn_buffer vss {wload}
Cw_reset_bar reset_bar vss {wload}
Cw_reset_stack reset_stack vss {wload}
Cw_reset reset vss {wload}
.ends pfd
