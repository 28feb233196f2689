* bamspreadclock core on transistors, ten reference cycles from lock, integer mode
.param vdd=0.7 rscale=1.0 cscale=1.0 wload=0.15f
.param band3=0 band2=0 band1=0 band0=0
.param icp3=1 icp2=1 icp1=1 icp0=0
.param nsel2=1 nsel1=0 nsel0=0
.param vctrl_start=0.35
.param ref_delay=1u period=4n edge=20p source_ohms=200
.param stop=44n max_step=2p probe=0

* corner header, cells with pll_core, and the run's codes, start and stop, written next to
* this deck by benches/cycles.py
.include corner.sp
.include cells.sp
.include cycles_setup.sp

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
Vref ref_source 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {period/2-edge} {period})
Rref ref_source ref {source_ohms*rscale}
Cw_ref_source ref_source 0 {wload}

* CORE
* pd, hold and mod are held low: the ring runs, the loop is closed and the ratio is fixed. The
* DAC code is 0 and the sense clocks are still, as in integer mode with cancellation off.
Xcore ref 0 0 band3 band2 band1 band0 icp3 icp2 icp1 icp0 0 vdd 0 vdd 0 0 0 0 0 nsel2 nsel1 nsel0 0
+ 0 0 0 0 0 0 0 0 0 sense_sign fb clk_out vdd 0 pll_core
.ic v(xcore.vctrl)={vctrl_start} v(xcore.vzero)={vctrl_start} v(xcore.xvco.n1)=0
* pd would stop the bias block and start its 20 kHz filter from zero, so the core runs with pd
* low and the divider's held nodes start by .ic. The prescaler starts as pd leaves it and the
* counter in s2 with fb high, so that the first fb edge comes most of a division after the start.
* With the ring held by its .ic every other node of the divider and the detector is driven.
.ic v(xcore.xdiv.q1)={vdd} v(xcore.xdiv.q2)={vdd} v(xcore.xdiv.a_n)={vdd} v(xcore.xdiv.b)=0 v(xcore.xdiv.t)={vdd}
.ic v(xcore.xpfd.up_latch)={vdd} v(xcore.xpfd.dn_latch)={vdd}
* The operating point of the fourfold ring's bank can go singular on the way to the solution.
* Starting Newton from the detector's reset state, where every input state starts, avoids it.
.nodeset v(xcore.up)=0 v(xcore.dn)=0 v(xcore.upb)={vdd} v(xcore.dnb)={vdd}
.save v(ref) v(fb) v(xcore.ring) v(xcore.xpfd.up_buffer) v(xcore.xpfd.dn_buffer) i(vdd)
* every capacitor of the filter, whose currents sum to the pump's net charge
.save @c.xcore.xlpf.c1[i] @c.xcore.xlpf.c2[i] @c.xcore.xlpf.cw_vctrl[i] @c.xcore.xlpf.cw_zero[i]
* supply of each block
.save i(v.xcore.vsupply_pfd) i(v.xcore.vsupply_cp) i(v.xcore.vsupply_amp) i(v.xcore.vsupply_bias)
.save i(v.xcore.vsupply_vco) i(v.xcore.vsupply_div) i(v.xcore.vsupply_buf)
.save i(v.xcore.vsupply_dac) i(v.xcore.vsupply_sense) i(v.xcore.vsupply_cal)

* At ff_cold and ff_cold_rhigh (-40 C) Newton finds no operating point of the core
* without a shunt on every node, even with the divider and the detector held, so every node
* keeps 10 GOhm, which moves the ring by less than 0.1 %.
* reltol 2e-3 took 20 % less CPU than the default at tt, with the same counts, signs and power
.options method=trap rshunt=1e10 reltol=2e-3
.tran 1p {stop} 0 {max_step}
* A probe stops at the first rising edge of fb, which starts high.
.csparam probe={probe} threshold={vdd/2}
.control
set filetype=binary
if probe > 0
  stop when v(fb) < $&threshold
  run
  delete all
  stop when v(fb) > $&threshold
  resume
else
  run
end
write cycles.raw
.endc
.end
