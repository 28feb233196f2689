* bamspreadclock loop: the transistor core closed in spread mode, mod from the RTL through d_cosim
.param vdd=0.7 rscale=1 cscale=1 step=2p stop=600n
.param band3=1 band2=0 band1=1 band0=0 icp3=1 icp2=0 icp1=1 icp0=1 nsel2=0 nsel1=0 nsel0=1
.param ref_delay=1n vctrl_start=0.35
* corner header and cells with pll_core and the kit buffer, written next to this deck by
* benches/loop.py, and the codes, start state and stop time of this run
.include corner.sp
.include cells.sp
.include loop_run.sp
* the RTL modulator clocked by fb and driving mod, copied next to this deck by benches/loop.py
.include modulator.sp

* SUPPLY AND CODES
Vdd vdd 0 {vdd}
Vband3 band3 0 {band3*vdd}
Vband2 band2 0 {band2*vdd}
Vband1 band1 0 {band1*vdd}
Vband0 band0 0 {band0*vdd}
Vicp3 icp3 0 {icp3*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp0 icp0 0 {icp0*vdd}
Vnsel2 nsel2 0 {nsel2*vdd}
Vnsel1 nsel1 0 {nsel1*vdd}
Vnsel0 nsel0 0 {nsel0*vdd}

* REFERENCE
Vref refsource 0 pulse(0 {vdd} {ref_delay} 20p 20p 1.98n 4n)
Rref refsource ref 200

* CORE
xcore ref 0 0 band3 band2 band1 band0 icp3 icp2 icp1 icp0 nsel2 nsel1 nsel0 mod fb clk_out vdd 0 pll_core
.ic v(xcore.vctrl)={vctrl_start} v(xcore.xlpf.zero)={vctrl_start} v(xcore.xvco.n1)=0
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
.options method=trap abstol=1e-10 rshunt=1e10
.tran 1p {stop} 0 {step}
.control
set filetype=binary
save v(ref) v(fb) v(xcore.up) v(xcore.dn) v(xcore.vctrl) v(mod)
run
write core.raw v(ref) v(fb) v(xcore.up) v(xcore.dn) v(xcore.vctrl) v(mod)
.endc
.end
