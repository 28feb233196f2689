* bamspreadclock divider: every ratio with mod toggling, from a buffered source of real edges
.param vdd=0.7 rscale=1 cscale=1 step=4p stop=10n
.param state_delay=20p gate_delay=1p bridge_edge=20p mod_delay=0.5n release=0.2n
* corner header, cells, and the phase of the stepped-frequency source and the stop time,
* written next to this deck by benches/divider.py
.include corner.sp
.include cells.sp
.include divider_sources.sp

* SEQUENCE
* Ten one-hot states clocked by out step right after every rising edge: nsel 0 to 4, each held
* for two divisions, with mod toggling every division. mod follows out's edge by mod_delay,
* the state flop and the bridge's ramp included.
Aclock [out] [clock] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={gate_delay} fall_delay={gate_delay})
Astate0 state9 clock NULL NULL state0 NULL state_first
Astate1 state0 clock NULL NULL state1 NULL state_next
Astate2 state1 clock NULL NULL state2 NULL state_next
Astate3 state2 clock NULL NULL state3 NULL state_next
Astate4 state3 clock NULL NULL state4 NULL state_next
Astate5 state4 clock NULL NULL state5 NULL state_next
Astate6 state5 clock NULL NULL state6 NULL state_next
Astate7 state6 clock NULL NULL state7 NULL state_next
Astate8 state7 clock NULL NULL state8 NULL state_next
Astate9 state8 clock NULL NULL state9 NULL state_next
.model state_first d_dff(clk_delay={state_delay} set_delay={gate_delay} reset_delay={gate_delay} ic=1 rise_delay={gate_delay} fall_delay={gate_delay})
.model state_next d_dff(clk_delay={state_delay} set_delay={gate_delay} reset_delay={gate_delay} ic=0 rise_delay={gate_delay} fall_delay={gate_delay})
Amod [state1 state3 state5 state7 state9] mod_early gate_or
Ansel0 [state2 state3 state6 state7] nsel0_digital gate_or
Ansel1 [state4 state5 state6 state7] nsel1_digital gate_or
Ansel2 [state8 state9] nsel2_digital gate_or
.model gate_or d_or(rise_delay={gate_delay} fall_delay={gate_delay})
Amod_delay mod_early mod_digital mod_delay
.model mod_delay d_buffer(rise_delay={mod_delay-state_delay-bridge_edge} fall_delay={mod_delay-state_delay-bridge_edge})
Aout [mod_digital nsel0_digital nsel1_digital nsel2_digital] [mod nsel0 nsel1 nsel2] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise={bridge_edge} t_fall={bridge_edge} input_load=1e-15)

* SUPPLY AND POWER DOWN
Vdd vdd 0 {vdd}
Vss vss 0 0
* The run starts without an operating point, which at ff_cold_rhigh Newton does not find
* without a shunt. pd sets the divider's state from the first time point and falls within the
* cycles that are not counted.
Vpd pd 0 pwl(0 {vdd} {release} {vdd} {release+bridge_edge} 0)

* SOURCE
* ideal pulse from the phase, 10 to 90 % in 4.4 % of a period, through 1 kohm and two inverters
Bpulse pulse 0 V={vdd/2}*(1-tanh(8*cos(v(phase))))
Rsource pulse drive 1k
Nfirst_p edge drive vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nfirst_n edge drive vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsecond_p in edge vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Nsecond_n in edge vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}

* DIVIDER
Xdiv in nsel2 nsel1 nsel0 mod pd out vdd vss div
Cout out vss 2f

.options method=trap
.tran {step} {stop} 0 {step} uic
.control
run
write divider.raw v(in) v(out) v(mod) v(nsel0) v(nsel1) v(nsel2)
.endc
.end
