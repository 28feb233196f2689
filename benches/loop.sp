* bamspreadclock loop: the transistor core closed in spread mode, mod from the RTL through d_cosim
.param vdd=0.7 rscale=1 cscale=1 step=2p stop=600n
.param band3=1 band2=0 band1=1 band0=0 icp3=1 icp2=0 icp1=1 icp0=1 nsel2=0 nsel1=0 nsel0=1
.param trim6=0 trim5=1 trim4=0 trim3=1 trim2=0 trim1=0 trim0=0
.param ref_delay=1n vctrl_start=0.35
* no preclocking of the cancel logic, whose reset spans the first fb edges
.param pre_start=1 pre_spacing=1n pre_count=1 pre_end=1p
.csparam paused=0
* corner header and cells with pll_core and the kit buffer, written next to this deck by
* benches/loop.py, and the codes, start state and stop time of this run
.include corner.sp
.include cells.sp
.include loop_run.sp
* the RTL modulator and cancel logic clocked by ref and fb, driving mod and the DAC code,
* copied next to this deck by benches/loop.py
.include cancel_logic.sp

* SUPPLY AND CODES
* Each code bit is tied to the rail it names through 1 Ohm, as in the settling deck, whose
* 7 ps run a code bit from a source of its own stopped on "Timestep too small" at that
* source's branch.
Vdd vdd 0 {vdd}
Rband3_high band3 vdd {band3 > 0.5 ? 1 : 1e12}
Rband3_low band3 0 {band3 > 0.5 ? 1e12 : 1}
Rband2_high band2 vdd {band2 > 0.5 ? 1 : 1e12}
Rband2_low band2 0 {band2 > 0.5 ? 1e12 : 1}
Rband1_high band1 vdd {band1 > 0.5 ? 1 : 1e12}
Rband1_low band1 0 {band1 > 0.5 ? 1e12 : 1}
Rband0_high band0 vdd {band0 > 0.5 ? 1 : 1e12}
Rband0_low band0 0 {band0 > 0.5 ? 1e12 : 1}
Ricp3_high icp3 vdd {icp3 > 0.5 ? 1 : 1e12}
Ricp3_low icp3 0 {icp3 > 0.5 ? 1e12 : 1}
Ricp2_high icp2 vdd {icp2 > 0.5 ? 1 : 1e12}
Ricp2_low icp2 0 {icp2 > 0.5 ? 1e12 : 1}
Ricp1_high icp1 vdd {icp1 > 0.5 ? 1 : 1e12}
Ricp1_low icp1 0 {icp1 > 0.5 ? 1e12 : 1}
Ricp0_high icp0 vdd {icp0 > 0.5 ? 1 : 1e12}
Ricp0_low icp0 0 {icp0 > 0.5 ? 1e12 : 1}
Rnsel2_high nsel2 vdd {nsel2 > 0.5 ? 1 : 1e12}
Rnsel2_low nsel2 0 {nsel2 > 0.5 ? 1e12 : 1}
Rnsel1_high nsel1 vdd {nsel1 > 0.5 ? 1 : 1e12}
Rnsel1_low nsel1 0 {nsel1 > 0.5 ? 1e12 : 1}
Rnsel0_high nsel0 vdd {nsel0 > 0.5 ? 1 : 1e12}
Rnsel0_low nsel0 0 {nsel0 > 0.5 ? 1e12 : 1}
Rtrim6_high trim6 vdd {trim6 > 0.5 ? 1 : 1e12}
Rtrim6_low trim6 0 {trim6 > 0.5 ? 1e12 : 1}
Rtrim5_high trim5 vdd {trim5 > 0.5 ? 1 : 1e12}
Rtrim5_low trim5 0 {trim5 > 0.5 ? 1e12 : 1}
Rtrim4_high trim4 vdd {trim4 > 0.5 ? 1 : 1e12}
Rtrim4_low trim4 0 {trim4 > 0.5 ? 1e12 : 1}
Rtrim3_high trim3 vdd {trim3 > 0.5 ? 1 : 1e12}
Rtrim3_low trim3 0 {trim3 > 0.5 ? 1e12 : 1}
Rtrim2_high trim2 vdd {trim2 > 0.5 ? 1 : 1e12}
Rtrim2_low trim2 0 {trim2 > 0.5 ? 1e12 : 1}
Rtrim1_high trim1 vdd {trim1 > 0.5 ? 1 : 1e12}
Rtrim1_low trim1 0 {trim1 > 0.5 ? 1e12 : 1}
Rtrim0_high trim0 vdd {trim0 > 0.5 ? 1 : 1e12}
Rtrim0_low trim0 0 {trim0 > 0.5 ? 1e12 : 1}

* REFERENCE
Vref refsource 0 pulse(0 {vdd} {ref_delay} 20p 20p 1.98n 4n)
Rref refsource ref 200

* CORE
* The DAC takes its code from the cancel logic at its preset gain, and the sense clocks are
* still, since the frozen gain reads no decision.
xcore ref 0 0 band3 band2 band1 band0 icp3 icp2 icp1 icp0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 0 0 nsel2 nsel1 nsel0 mod dac5 dac4 dac3 dac2 dac1 dac0 dac_sign 0 0 sense_sign fb clk_out vdd 0 pll_core
.ic v(xcore.vctrl)={vctrl_start} v(xcore.vzero)={vctrl_start} v(xcore.xvco.n1)=0
* pd would stop the bias block and start its 20 kHz filter from zero, so the core runs with pd
* low and the divider's held nodes start by .ic. The prescaler starts as pd leaves it and the
* counter in s2 with fb high, so that the first fb edge comes most of a division after the start.
* With the ring held by its .ic every other node of the divider and the detector is driven.
.ic v(xcore.xdiv.q1)={vdd} v(xcore.xdiv.q2)={vdd} v(xcore.xdiv.a_n)={vdd} v(xcore.xdiv.b)=0 v(xcore.xdiv.t)={vdd}
.ic v(xcore.xpfd.up_latch)={vdd} v(xcore.xpfd.dn_latch)={vdd}
* Newton starts from the detector's reset state, where every input state starts; without it
* the operating point of the threefold detector failed at tt with doubled wires.
.nodeset v(xcore.up)=0 v(xcore.dn)=0 v(xcore.upb)={vdd} v(xcore.dnb)={vdd}

* abstol suits the kit cell's milliohm straps.
* At ff_cold and ff_cold_rhigh (-40 C) Newton finds no operating point of the core
* without a shunt on every node, even with the divider and the detector held, so every node
* keeps 10 GOhm, which moves the ring by less than 0.1 %.
* reltol 2e-3 took 21 % less CPU than the default over 60 ns at tt, with e_k within 0.6 ps rms
* and the same settling at tt, ss_hot and ff_cold.
.options method=trap abstol=1e-10 rshunt=1e10 reltol=2e-3
.tran 1p {stop} 0 {step}
* With paused set the bench runs the transient itself from ngspice's pipe mode, pausing to
* read its settling.
.control
set filetype=binary
save v(ref) v(fb) v(xcore.up) v(xcore.dn) v(xcore.vctrl) v(mod) v(dac_sign) v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0)
if paused = 0
  run
  write core.raw v(ref) v(fb) v(xcore.up) v(xcore.dn) v(xcore.vctrl) v(mod) v(dac_sign) v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0)
end
.endc
.end
