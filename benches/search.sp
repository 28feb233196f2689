* bamspreadclock search: the transistor core with vctrl forced and the band stepped by segment
.param vdd=0.7 rscale=1 cscale=1 step=2p stop=20n
.param icp3=1 icp2=0 icp1=1 icp0=1 nsel2=0 nsel1=0 nsel0=1
* corner header, cells with pll_core, and Vforce on vctrl, Vband0 to Vband3, the codes and the
* stop time, written next to this deck by benches/loop.py
.include corner.sp
.include cells.sp
.include search_segments.sp

* SUPPLY AND CODES
Vdd vdd 0 {vdd}
Vicp3 icp3 0 {icp3*vdd}
Vicp2 icp2 0 {icp2*vdd}
Vicp1 icp1 0 {icp1*vdd}
Vicp0 icp0 0 {icp0*vdd}
Vnsel2 nsel2 0 {nsel2*vdd}
Vnsel1 nsel1 0 {nsel1*vdd}
Vnsel0 nsel0 0 {nsel0*vdd}
* hold, as in the band search, shorts the ring's bias filter so that it settles at once
Vhold hold 0 {vdd}

* CORE, REFERENCE IDLE
Rref ref 0 200
xcore ref 0 hold band3 band2 band1 band0 icp3 icp2 icp1 icp0 nsel2 nsel1 nsel0 0 fb clk_out vdd 0 pll_core
.ic v(xcore.xvco.n1)=0
* pd would stop the bias block and start its 20 kHz filter from zero, so the core runs with pd
* low and the divider's held nodes start by .ic. The prescaler starts as pd leaves it and the
* counter in s2 with fb high, so that the first fb edge comes most of a division after the start.
* With the ring held by its .ic every other node of the divider and the detector is driven.
.ic v(xcore.xdiv.q1)={vdd} v(xcore.xdiv.q2)={vdd} v(xcore.xdiv.a_n)={vdd} v(xcore.xdiv.b)=0 v(xcore.xdiv.t)={vdd}
.ic v(xcore.xpfd.up_latch)={vdd} v(xcore.xpfd.dn_latch)={vdd}
* Newton starts from the detector's reset state, where every input state starts; without it
* the operating point of the threefold detector failed at tt with doubled wires.
.nodeset v(xcore.up)=0 v(xcore.dn)=0 v(xcore.upb)={vdd} v(xcore.dnb)={vdd}

* At ff_cold and ff_cold_rhigh (-40 C) Newton finds no operating point of the core
* without a shunt on every node, even with the divider and the detector held, so every node
* keeps 10 GOhm, which moves the ring by less than 0.1 %.
.options method=trap abstol=1e-10 rshunt=1e10
.tran {step} {stop} 0 {step}
.control
set filetype=binary
save v(xcore.ring)
run
write search.raw v(xcore.ring)
.endc
.end
