* bamspreadclock settle: detector, pump, amplifier, filter and bias on transistors around a behavioural ring and divider
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f step=7p stop=600n
.param icp3=1 icp2=0 icp1=1 icp0=1 ratio=15
.param ref_delay=1n vctrl_start=0.35 phase_start=0.75
.param ring_hz=3.875e9 ring_v=0.35 ring_gain=4e9 ring_curve=0 ring_gap=0 ring_tau=1
.csparam paused=0
* corner header and cells, written next to this deck by benches/loop.py, then the codes, start
* state, ring fit and stop time of this run
.include corner.sp
.include cells.sp
.include settle_run.sp

* SUPPLY AND CODES
* Each code bit is tied to vdd or vss through 1 Ohm. From a source of its own, the branch of
* Vicp3 stopped the 7 ps run at tt on "Timestep too small", as those of hold and pd did below.
Vdd vdd 0 {vdd}
Ricp3_high icp3 vdd {icp3 > 0.5 ? 1 : 1e12}
Ricp3_low icp3 0 {icp3 > 0.5 ? 1e12 : 1}
Ricp2_high icp2 vdd {icp2 > 0.5 ? 1 : 1e12}
Ricp2_low icp2 0 {icp2 > 0.5 ? 1e12 : 1}
Ricp1_high icp1 vdd {icp1 > 0.5 ? 1 : 1e12}
Ricp1_low icp1 0 {icp1 > 0.5 ? 1e12 : 1}
Ricp0_high icp0 vdd {icp0 > 0.5 ? 1 : 1e12}
Ricp0_low icp0 0 {icp0 > 0.5 ? 1e12 : 1}

* REFERENCE
Vref refsource 0 pulse(0 {vdd} {ref_delay} 20p 20p 1.98n 4n)
Rref refsource ref 200

* DETECTOR, PUMP, AMPLIFIER, FILTER AND BIAS
* As connected in pll_core, with the names the loop bench reads.
xcore ref fb icp3 icp2 icp1 icp0 vdd 0 settle_core
.subckt settle_core ref fb icp3 icp2 icp1 icp0 vdd vss
xpfd ref fb vss up upb dn dnb vdd vss pfd
* pd and hold are tied to vss. Each through a 0 V source stopped the 5 ps run on "Timestep
* too small" at that source's branch (hold at ff_cold, pd at ss_hot).
xcp up upb dn dnb icp3 icp2 icp1 icp0 vss vctrl dump iu vdd vss cp
xamp vctrl dump dump iamp vdd vss cp_amp
xlpf vctrl vzero vss lpf
xbias vss vss vdd vss vdd vss vss vss iu iamp ical vbias vmid vdd vss bias
xvcal vss vss vss ical vmid vctrl vzero vdd vss vcal
.ends settle_core

* BEHAVIOURAL RING AND DIVIDER
* The divided phase is t*ring_hz/ratio plus v(excess), in divisions. The ring runs at the
* quadratic fit about ring_v, drifting by ring_gap with ring_tau as its bias filter settles,
* and each division takes ratio cycles, one more when the mod latched at its first edge was
* high, as the transistor divider counts a mod set after edge k from edge k + 1 on.
Bexcess 0 excess I = 1e-12*((ring_hz + ring_gain*(v(xcore.vctrl) - ring_v)
+ + ring_curve*(v(xcore.vctrl) - ring_v)^2)*(1 - ring_gap*exp(-time/ring_tau))/(ratio + v(mod_held))
+ - ring_hz/ratio)
Cexcess excess 0 1e-12
* The tanh drives the inverter's gate itself. Through 1 kOhm into 1 fF the run stopped on
* "Timestep too small" at 10 ps at tt and ff_cold, and at 5 ps at ff_cold.
Bdivider divider_out 0 V = {vdd/2}*(1 - tanh(40*sin(2*pi*(time*ring_hz/ratio + v(excess)))))
Nfb_p fb divider_out vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6} $ the divider's output inverter
Nfb_n fb divider_out 0 0 nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*0.162e-6} pdej={3*0.162e-6}
Cw_fb fb 0 {2f*cscale}

* MODULATOR CO-SIMULATION
* fb clocks the RTL modulator in Icarus, as in benches/modulator.sp, whose clock bridge has no
* undefined band and whose bridges all carry their delays. Its bit drives mod from the bridge:
* the kit buffer of the transistor loop's mod path has no divider input to drive here, and it
* cost 10 % of the run's CPU.
Acosim_clock [fb] [cosim_clock] cosim_clock_bridge
.model cosim_clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
Acosim_logic [cosim_clock] [cosim_mod] cosim_logic
.model cosim_logic d_cosim simulation="ivlng" sim_args=["dsm_cosim.vvp"] delay=2e-11
Acosim_drive [cosim_mod] [mod] cosim_drive_bridge
.model cosim_drive_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-11 t_fall=1e-11

* mod latched at each fb rising edge
Amod_in [mod] [mod_level] mod_in_bridge
.model mod_in_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1e-12 fall_delay=1e-12
Amod_latch mod_level cosim_clock null null mod_latched mod_latched_n mod_latch
.model mod_latch d_dff clk_delay=1e-11 set_delay=1e-11 reset_delay=1e-11 ic=0 rise_delay=1e-11 fall_delay=1e-11
Amod_held [mod_latched] [mod_held] mod_held_bridge
.model mod_held_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=2e-11 t_fall=2e-11

* The detector starts in reset, with fb low. As a nodeset alone, its DC state came out with up
* or dn set at ff_cold.
.ic v(xcore.vctrl)={vctrl_start} v(xcore.vzero)={vctrl_start} v(excess)={phase_start}
+ v(xcore.up)=0 v(xcore.dn)=0 v(xcore.upb)={vdd} v(xcore.dnb)={vdd}
.options method=trap abstol=1e-10 rshunt=1e9
.tran 1p {stop} 0 {step}
* With paused set the bench runs the transient itself from ngspice's pipe mode, pausing to
* read its settling.
.control
set filetype=binary
save v(ref) v(fb) v(xcore.up) v(xcore.dn) v(xcore.vctrl) v(mod)
if paused = 0
  run
  write core.raw v(ref) v(fb) v(xcore.up) v(xcore.dn) v(xcore.vctrl) v(mod)
end
.endc
.end
