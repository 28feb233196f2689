* bamspreadclock model bench: noise of the ring at bias points of its cycle, and of the pump, bias and filter
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f

* corner.sp holds the corner header and cells.sp the block netlists. model_noise_nodeset.sp
* holds the bias block's node voltages that start every operating point, and
* model_noise_points.sp the channels' codes and control voltages and the ring's node levels at
* each bias point.
.include corner.sp
.include cells.sp

Vdd vdd 0 {vdd}
Vpd pd 0 0
Vhold hold 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* LOOP BLOCKS
Xbias pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 iu iamp ical vbias vmid vdd 0 bias
Xpump up upb dn dnb icp3 icp2 icp1 icp0 0 vctrl dump iu vdd 0 cp
Xamp vctrl dump dump iamp vdd 0 cp_amp
Xlpf vctrl vzero 0 lpf
Xvco vctrl band3 band2 band1 band0 vbias hold out vdd 0 vco
* The clock buffer is left out. With the ring's nodes held, nothing past n3 reaches n1, and at
* bias points where n3 sits at the trip point the buffer chain had no operating point that
* source stepping could find at ff_cold.

* HELD NODES
* The control voltage and the three ring nodes are held at a bias point. A zero-volt source
* in series with each holding source reads the short-circuit current into the node, and a
* current-controlled voltage source turns it into an output for the noise analysis.
Vctrl ctrl_force 0 {vdd/2}
Vctrl_sense vctrl ctrl_force 0
Vf1 f1 0 {vdd/2}
Vs1 xvco.n1 f1 0
Vf2 f2 0 {vdd/2}
Vs2 xvco.n2 f2 0
Vf3 f3 0 {vdd/2}
Vs3 xvco.n3 f3 0
Hring ring_current 0 Vs1 1
Hctrl ctrl_current 0 Vctrl_sense 1

* SMALL-SIGNAL TESTS
* Test currents into the ring's shared bias nodes give the sign of their effect at n1.
Ibias_test 0 xvco.vbias_filtered dc 0 ac 0
Iground_test 0 xvco.vbot dc 0 ac 0
Itune_test 0 xvco.tune_n dc 0 ac 0
Vnoise_input noise_input 0 dc 0 ac 1
Rnoise_input noise_input 0 1 noisy=0

* Direct iteration never converges here, because the band capacitors' internal nodes are
* singular at the first junction guess, so it is skipped. Source stepping failed at some of the
* operating points at ff_cold, and dynamic gmin stepping converged at all of them at tt and
* ff_cold; a gmin factor of 2 took half the time of the default 10.
.options noopiter gminfactor=2

* CODES
* The control block sets the band, pump and trim codes of each channel.
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 0
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 {vdd}
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {vdd}
Vtrim6 trim6 0 0

.include model_noise_nodeset.sp

* The supply goes to the control block as supply, because a vector named vdd would be the node's
* voltage in a plot.
.csparam supply={vdd}

.control
* channel_count, point_count, kicked (the channel whose control voltage is tested too, or -1),
* channels (band, icp, vctrl and trim of each channel), levels (n1, n2 and n3 of each bias
* point, channel by channel) and skip_gmin. The values go in threes and fours because ngspice
* cannot index a vector of one.
.include model_noise_points.sp
if skip_gmin = 1
  option gminsteps=0
end

* Every analysis ends with destroy all, so that the loop's own vectors stay in the constants
* plot. The pump stays idle at icp 11 while the ring is held.
let ring_icp = 11

* RING AT EACH BIAS POINT OF EACH CHANNEL
let channel = 0
while channel < channel_count
  let band = channels[4 * channel]
  let trim = channels[4 * channel + 3]
  alter vtrim0 dc = supply * (floor(trim) % 2)
  alter vtrim1 dc = supply * (floor(trim / 2) % 2)
  alter vtrim2 dc = supply * (floor(trim / 4) % 2)
  alter vtrim3 dc = supply * (floor(trim / 8) % 2)
  alter vtrim4 dc = supply * (floor(trim / 16) % 2)
  alter vtrim5 dc = supply * (floor(trim / 32) % 2)
  alter vtrim6 dc = supply * (floor(trim / 64) % 2)
  alter vband0 dc = supply * (floor(band) % 2)
  alter vband1 dc = supply * (floor(band / 2) % 2)
  alter vband2 dc = supply * (floor(band / 4) % 2)
  alter vband3 dc = supply * (floor(band / 8) % 2)
  alter vicp0 dc = supply * (floor(ring_icp) % 2)
  alter vicp1 dc = supply * (floor(ring_icp / 2) % 2)
  alter vicp2 dc = supply * (floor(ring_icp / 4) % 2)
  alter vicp3 dc = supply * (floor(ring_icp / 8) % 2)
  alter vctrl dc = channels[4 * channel + 2]
  let point = 0
  while point < point_count
    let at = 3 * (channel * point_count + point)
    alter vf1 dc = levels[at]
    alter vf2 dc = levels[at + 1]
    alter vf3 dc = levels[at + 2]
    noise v(ring_current) vnoise_input dec 3 10000 1e+09 1
    setplot previous
    write ring_{$&channel}_{$&point}.raw all
    setplot const
    destroy all

    * Each shared node's test gives the current at n1 and the voltage of every shared node.
    alter ibias_test acmag = 1
    ac dec 3 10000 1e+09
    wrdata ac_bias_{$&channel}_{$&point}.txt i(vs1) v(xvco.vbias_filtered) v(xvco.vbot) v(xvco.tune_n)
    alter ibias_test acmag = 0
    destroy all
    alter iground_test acmag = 1
    ac dec 3 10000 1e+09
    wrdata ac_ground_{$&channel}_{$&point}.txt i(vs1) v(xvco.vbias_filtered) v(xvco.vbot) v(xvco.tune_n)
    alter iground_test acmag = 0
    destroy all
    alter itune_test acmag = 1
    ac dec 3 10000 1e+09
    wrdata ac_tune_{$&channel}_{$&point}.txt i(vs1) v(xvco.vbias_filtered) v(xvco.vbot) v(xvco.tune_n)
    alter itune_test acmag = 0
    destroy all
    if channel = kicked
      alter vctrl acmag = 1
      ac dec 3 10000 1e+09
      wrdata ac_ctrl_{$&channel}_{$&point}.txt i(vs1) v(xvco.vbias_filtered) v(xvco.vbot) v(xvco.tune_n)
      alter vctrl acmag = 0
      destroy all
    end
    let point = point + 1
  end

  * Noise at each shared node
  noise v(xvco.vbias_filtered) vnoise_input dec 3 10000 1e+09 1
  setplot previous
  write node_bias_{$&channel}.raw all
  setplot const
  destroy all
  noise v(xvco.vbot) vnoise_input dec 3 10000 1e+09 1
  setplot previous
  write node_ground_{$&channel}.raw all
  setplot const
  destroy all
  noise v(xvco.tune_n) vnoise_input dec 3 10000 1e+09 1
  setplot previous
  write node_tune_{$&channel}.raw all
  setplot const
  destroy all
  let channel = channel + 1
end

* RING BIAS FILTER
* Its own node's impedance, with the ring held at mid-supply.
alter vf1 dc = supply / 2
alter vf2 dc = supply / 2
alter vf3 dc = supply / 2
alter ibias_test acmag = 1
ac dec 3 10000 1e+09
wrdata ac_bias_node.txt v(xvco.vbias_filtered)
alter ibias_test acmag = 0
destroy all

* PUMP, BIAS AND FILTER AT EACH CHANNEL, PUMP ON AND OFF
let channel = 0
while channel < channel_count
  let band = channels[4 * channel]
  let icp = channels[4 * channel + 1]
  let trim = channels[4 * channel + 3]
  alter vtrim0 dc = supply * (floor(trim) % 2)
  alter vtrim1 dc = supply * (floor(trim / 2) % 2)
  alter vtrim2 dc = supply * (floor(trim / 4) % 2)
  alter vtrim3 dc = supply * (floor(trim / 8) % 2)
  alter vtrim4 dc = supply * (floor(trim / 16) % 2)
  alter vtrim5 dc = supply * (floor(trim / 32) % 2)
  alter vtrim6 dc = supply * (floor(trim / 64) % 2)
  alter vband0 dc = supply * (floor(band) % 2)
  alter vband1 dc = supply * (floor(band / 2) % 2)
  alter vband2 dc = supply * (floor(band / 4) % 2)
  alter vband3 dc = supply * (floor(band / 8) % 2)
  alter vicp0 dc = supply * (floor(icp) % 2)
  alter vicp1 dc = supply * (floor(icp / 2) % 2)
  alter vicp2 dc = supply * (floor(icp / 4) % 2)
  alter vicp3 dc = supply * (floor(icp / 8) % 2)
  alter vctrl dc = channels[4 * channel + 2]
  alter vup dc = supply
  alter vupb dc = 0
  alter vdn dc = supply
  alter vdnb dc = 0
  noise v(ctrl_current) vnoise_input dec 3 10000 1e+09 1
  setplot previous
  write pump_{$&channel}_on.raw all
  setplot const
  destroy all
  alter vup dc = 0
  alter vupb dc = supply
  alter vdn dc = 0
  alter vdnb dc = supply
  noise v(ctrl_current) vnoise_input dec 3 10000 1e+09 1
  setplot previous
  write pump_{$&channel}_off.raw all
  setplot const
  destroy all
  let channel = channel + 1
end
.endc
.end
