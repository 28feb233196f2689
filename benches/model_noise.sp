* bamspreadclock model bench: noise of the ring at bias points of its cycle, and of the pump, bias and filter
.param vdd=0.7 rscale=1 cscale=1 wload=0.15f

* corner.sp holds the corner header and cells.sp the block netlists. model_noise_points.sp
* holds the codes, the bias points and the noise and small-signal runs at each of them.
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
Xbias pd iu iamp vbias vmid vdd 0 bias
Xpump up upb dn dnb icp3 icp2 icp1 icp0 0 vctrl dump iu vmid vdd 0 cp
Xamp vctrl dump dump iamp vdd 0 cp_amp
Xlpf vctrl 0 lpf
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
Igate_test 0 xvco.pgate dc 0 ac 0
Itune_test 0 xvco.tune_n dc 0 ac 0
Vnoise_input noise_input 0 dc 0 ac 1
Rnoise_input noise_input 0 1 noisy=0

.options gminsteps=0
.include model_noise_points.sp
.end
