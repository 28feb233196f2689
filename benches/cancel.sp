* bamspreadclock cancel: the transistor core in spread mode with the cancellation DAC, ten reference cycles from lock
.param vdd=0.7 rscale=1.0 cscale=1.0 wload=0.15f
.param band3=0 band2=0 band1=0 band0=0
.param icp3=1 icp2=0 icp1=1 icp0=1
.param nsel2=0 nsel1=0 nsel0=1
.param vctrl_start=0.35
.param ref_delay=1u period=4n edge=20p source_ohms=200
* the logic's preclocking, which must end before the first rising edge of ref or fb and after
* fb's first fall
.param pre_start=50p pre_spacing=50p pre_count=16 pre_end={pre_start+(pre_count+0.5)*pre_spacing}
.param sense_delay=25p
.param stop=44n max_step=5p probe=0

* corner header, cells with pll_core and the kit buffer, and the run's codes, start and stop,
* written next to this deck by benches/cancel.py
.include corner.sp
.include cells.sp
.include cancel_setup.sp
* the RTL modulator and cancel logic clocked by ref and fb, driving mod and the DAC code, copied
* next to this deck by benches/cancel.py
.include cancel_logic.sp

* SUPPLY AND CODES
* Each code bit is tied to the rail it names through 1 Ohm, as in the loop deck.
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

* REFERENCE
Vref ref_source 0 pulse(0 {vdd} {ref_delay} {edge} {edge} {period/2-edge} {period})
Rref ref_source ref {source_ohms*rscale}
Cw_ref_source ref_source 0 {wload}

* SENSE CLOCKS
* sample and compare share one waveform, as the two flops of the logic give it: each toggles a
* flop delay after every falling edge of ref, high for one cycle and low (hold) for the next.
* sample is high from the start, so that the comparator starts zeroed, and the first hold spans
* the pulses of cycle 1. Started in hold instead, its first zeroing put 8 fC into vctrl.
Vcompare compare_source 0 pulse(0 {vdd} {ref_delay+3*period/2+sense_delay} {edge} {edge} {period-edge} {2*period})
Vsample sample_source compare_source pwl(0 {vdd} {ref_delay+period/2+sense_delay} {vdd} {ref_delay+period/2+sense_delay+edge} 0)
Rcompare compare_source sense_compare {source_ohms*rscale}
Rsample sample_source sense_sample {source_ohms*rscale}
Cw_compare_source compare_source 0 {wload}
Cw_sample_source sample_source 0 {wload}

* CORE
* pd and hold are held low: the ring runs and the loop is closed.
xcore ref 0 0 band3 band2 band1 band0 icp3 icp2 icp1 icp0 0 vdd 0 vdd 0 0 0 0 0 nsel2 nsel1 nsel0 mod
+ dac5 dac4 dac3 dac2 dac1 dac0 dac_sign sense_sample sense_compare sense_sign fb clk_out vdd 0
+ pll_core
.ic v(xcore.vctrl)={vctrl_start} v(xcore.vzero)={vctrl_start} v(xcore.xvco.n1)=0
* pd would stop the bias block and start its 20 kHz filter from zero, so the core runs with pd
* low and the divider's held nodes start by .ic. The prescaler starts as pd leaves it and the
* counter in s2 with fb high, so that the first fb edge comes most of a division after the start.
* With the ring held by its .ic every other node of the divider and the detector is driven.
.ic v(xcore.xdiv.q1)={vdd} v(xcore.xdiv.q2)={vdd} v(xcore.xdiv.a_n)={vdd} v(xcore.xdiv.b)=0 v(xcore.xdiv.t)={vdd}
.ic v(xcore.xpfd.up_latch)={vdd} v(xcore.xpfd.dn_latch)={vdd}
.nodeset v(xcore.up)=0 v(xcore.dn)=0 v(xcore.upb)={vdd} v(xcore.dnb)={vdd}
.save v(ref) v(fb) v(mod) v(xcore.ring) v(xcore.xpfd.up_buffer) v(xcore.xpfd.dn_buffer)
.save v(xcore.vctrl) i(v.xcore.vdac_out) i(vdd)
.save v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(dac_sign)
.save v(sense_sample) v(sense_compare) v(sense_sign)
* every capacitor of the filter, whose currents sum to the net charge into it
.save @c.xcore.xlpf.c1[i] @c.xcore.xlpf.c2[i] @c.xcore.xlpf.cw_vctrl[i] @c.xcore.xlpf.cw_zero[i]
.save i(v.xcore.vsupply_dac) i(v.xcore.vsupply_sense)

* abstol suits the kit cell's milliohm straps.
* At ff_cold and ff_cold_rhigh (-40 C) Newton finds no operating point of the core
* without a shunt on every node, even with the divider and the detector held, so every node
* keeps 10 GOhm, which moves the ring by less than 0.1 %.
* reltol 2e-3 took 10 % less CPU here, as it took 21 % off the loop deck with e_k within 0.6 ps
* rms, about 0.02 fC of a cycle's charge.
.options method=trap abstol=1e-10 rshunt=1e10 reltol=2e-3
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
write cancel.raw
.endc
.end
