# Design notes

These notes keep what we measured while sizing the blocks, and every design failure we met with its cause and fix. Figures name the run that made them and come from the schematic unless marked otherwise.

## Modulator and co-simulation

The modulator is a single-bit second-order loop with two accumulators, both fed back by the output bit. Its output is y = 1 when the second accumulator is not negative, so the input appears one cycle late and the quantization error is shaped by (1 - z^-1)^2. The accumulators are 23 and 29 bits signed in units of 2^-20, that is ±4 and ±256, and they saturate instead of wrapping.

- The plan sized the second accumulator at about ±128. On the 4,000-cycle ramp from fraction 0 to 0.2 it reaches -132.3 (bit-true Python model in `tests/test_dsm2.py`), so we doubled it to ±256. That holds ramps up to about 14,700 cycles.
- Icarus reports `constant selects in always_*` as unsupported. We moved those selects into continuous assignments.
- A part-select of a signed value is unsigned, which would have zero-extended the first accumulator into the second. Explicit signed casts fix it, and the bit-true comparison catches it.
- An adc_bridge with in_low below in_high gives the digital side an unknown state between them, and Icarus counts 0 to x and x to 1 as two rising edges. With thresholds at 0.3 and 0.7 of vdd, 22 of 59 bits were wrong. Every bridge into d_cosim has in_low equal to in_high, and `tests/test_cosim.py` compares the co-simulated bits with plain Icarus.
- Only one Icarus d_cosim instance can live in one ngspice process ("This VVP simulation has already run and can not be reused"), and an Icarus instance beside a Verilator one crashed ngspice 45 in the loop deck. The loop therefore has exactly one d_cosim instance.
- `rtl/dsm_cosim.sv` takes CANCEL and GAIN. With CANCEL = 0, the default, its ports are one bit each, clock (fb) and outputs (mod), and it behaves as before. With CANCEL = 1 it holds the cancel logic frozen at GAIN/256 and running from the end of its reset, with clock[1:0] = {ref, fb} and outputs[7:0] = {mod, dac_sign, dac_code[5:0]}, the DAC bits low in reset. Its compile then needs `rtl/qcancel.sv` and `-Pdsm_cosim.CANCEL=1 -Pdsm_cosim.GAIN=G`. `benches/model_dsm.sv` takes the same two parameters and then prints dac_sign and dac_code as a third and fourth column, where line n holds the code that fires in the reference cycle of fb edge n. `tests/logic/test_qcancel.py` checks that the two give the same codes with the reference 0.3 ns ahead of fb and 0.4 ns behind it, and that without CANCEL model_dsm prints its two columns unchanged.

## Kit cell on the mod path

The mod bit reaches the divider through the kit's BUFx2 with its extracted parasitics.

- The kit's `.sp` netlist gives W as well as nfin, which the BSIM-CMG card rejects. signoff rewrites the kit cells for its own runs, and `cosim.kit_cell()` does the same for hand runs.
- At a 2 ps step the cell's 10 µΩ straps turn rounding into currents above the default abstol, so every time point took about 21 Newton iterations and the cell alone cost 5.9 s of CPU per 4 ns cycle. The loop deck runs with `abstol=1e-10`, which brings it to 0.54 s a cycle. That is still far below the pump's charge per cycle.
- Driving the kit buffer through a resistor made the operating point fail with the default solver. The loop drives it from the dac_bridge.

## Ring, bias and band bank

The ring is a current-controlled ring oscillator. Its three inverters switch between vdd and a shared virtual ground, vbot, which two NMOS sinks pull from and a large MOS capacitor holds steady. The ring draws what the sinks take, so its frequency follows their current. One sink carries a fixed current mirrored from the bias block's Vgs/R reference, the other the tuning current that vctrl sets through a degenerated V-to-I and two mirrors. Every node of the ring carries a fixed slvt gate capacitor, and each band bit adds a binary-weighted capacitor of the same kind behind a PMOS switch. Every figure below comes from the schematic with 1x wire loads and names its run. Runs called scratch were made by hand on the osc deck (`benches/osc.sp`, with a corner header from `benches/corners/` and the cells written by a script) and are not committed.

### Design

- **Virtual ground.** vbot sits between 0.21 V (ss_hot_rlow, top of the window) and 0.38 V (ff_cold_rhigh, bottom) and moves by less than 10 mV through an edge. Its capacitor is an 8,000-fin NMOS at 200n with the channel on vbot and the gate at vdd, so that it is inverted over vbot's whole range. Its pole with the ring's conductance lies near 200 MHz, far above the loop's crossover.
- **Sinks.** Nfixed (464 fins) is eight times the bias block's 58-fin ring diode, and Ntune (150 fins) 6.25 times the tuning mirror's 24-fin diode. Both sinks stay in saturation down to vbot = 0.21 V. The diode and Nfixed each have a source resistor with about 50 mV across it (312 and 39 ohm, of the filter's kind), which divides the effect of their threshold offsets by about three. The tuning sinks have none, because 50 mV there cost 2.2 % of reach above vmid at ss_hot_rlow and failed the span floor.
- **Tuning current.** vctrl drives a 1536-fin slvt device degenerated by Rtune = 5.25 kohm, mirrored through Ntune_pd (128 fins), Ntune_pm (384) and Ntune_nd (24) into Ntune. Rtune and the reference's resistor are of one kind, so the tuning current keeps its share of the fixed one when the resistors spread. Only a gate hangs on vctrl.
- **Load and bank.** slvt gate capacitors are inverted over the whole swing (vbot to vdd) at every corner, which keeps their capacitance near Cox. Each node carries a fixed load of three 650-fin devices, which sets band 0, and bit k adds 232·2^k fins behind a 58·2^k-fin slvt PMOS switch. A PMOS switch passes the upper part of the swing, where an NMOS one turns off, and the ring's nodes never go below vbot. Four small inverters in the block give the switches their active-low gates. A 600 kohm/k bleed keeps each capacitor node defined while its switch is off.
- **Output.** A tap senses n3 against vbot and vdd, as a stage of the ring does, and turns the two currents into a full-swing edge for the buffer and the divider (Output stage below).
- **Bias.** The reference runs at 20 µA (Iref = Vgs(Nsense)/Rref with a 16-fin slvt Nsense, Rref = 10.82 kohm and a 500 kohm bleed into ref), and every PMOS copy is within 8:1 of the 80-fin reference: the pump's unit copy (80 fins, 8 · Iu = 20.0 µA at tt), the amplifier's 20 fins and the ring's 616 fins (154 µA) into the 58-fin diode. The PMOS mirrors are slvt at 160n, each with a source resistor that drops about 80 mV. The slvt devices give back the headroom that the resistors take, so the follower of the Vgs/R loop stays in saturation (see the pump and bias section).
- **Loop filter.** The ring tunes over about twice the first ring's span, so the filter was scaled for it: R1 from 6.3 to 3.65 kohm, C1 28.6 pF and C2 2.86 pF, the zero where it was.

### Output stage

The ring's nodes swing from vbot to vdd, and over the sixteen extremes vbot sits anywhere from 0.21 V (ss, 0.665 V, 125 °C, R low, top of the window) to 0.443 V (ff, 0.735 V, 125 °C, R and C high, bottom of the window), so the swing at n3 can be as small as 0.29 V. The output stage therefore reads n3 against the rails the swing actually has. A 2-fin lvt NMOS with its source on vbot and a 2-fin lvt PMOS with its source on vdd sense n3 as an inverter of the ring would, so that their currents balance near the middle of the swing at every corner. A 2:4 slvt PMOS mirror turns the NMOS current onto tap as a pull-up, and a 2:4 slvt NMOS mirror turns the PMOS current onto tap as a pull-down. Tap then swings from vss to vdd, and each of its edges passes exactly one mirror, so the stage keeps the ring's own duty cycle. A 1-fin inverter and the 8/6-fin output inverter follow, so out is in phase with n3 and drives the divider and clkbuf with a full-swing edge of about 12 ps (10 to 90 % at tt).

| Device | Kind | Fins | Job |
|---|---|---|---|
| Nsense_n | nmos_lvt, source on vbot | 2 | senses n3 against vbot |
| Nsense_p | pmos_lvt, source on vdd | 2 | senses n3 against vdd |
| Nup_diode, Nup | pmos_slvt | 2, 4 | Nsense_n's current onto tap, pulling it up |
| Ndown_diode, Ndown | nmos_slvt | 2, 4 | Nsense_p's current onto tap, pulling it down |
| Nbuffer_p, Nbuffer_n | lvt | 1, 1 | buffers tap |
| Nout_p, Nout_n | lvt | 8, 6 | drive clkbuf and div, as before |

- The mirrors are slvt so that their diodes leave Nsense_n some drain voltage where vdd − vbot is smallest. At ff, 0.665 V, 125 °C, R and C high, up_mirror came within 0.078 V of vbot at its lowest (scratch).
- n3 carries 4 fins of gate against the 5 of the former tap. Nsense_n returns its current to vbot, so it takes a little of the sinks' current from the ring. Against a0b3b4e the osc bench's nominal table moved by −0.07 to −0.18 % over all bands, both ends of the window and the five corners, and the power of ring, bias, buffer and divider by −0.5 to +0.8 % (`signoff sim signoff/bamspreadclock.toml osc --corner CORNER` on 1e1f45f and on a0b3b4e, schematic).
- The stage has 10 devices where the former tap had 4, so the mismatch seeds draw on 77 devices of bias and vco in place of 71. The draws are made in netlist order and the new devices come before the bias block's, so every seed draws anew and the worst seeds moved (seed 8 now gives range_low and seed 15 or 16 range_high at the five corners).

We confirmed the cause of the review's finding on a scratch deck of ring, bias, buffer and divider (the osc deck with every node saved, 3 ps step, 2 ns windows) at ff, 0.735 V, 125 °C, R and C high, bands 8, 6, 4, 2 and 0 at vctrl 0.2 V. vbot sat at 0.443 to 0.444 V and n3 swung from 0.442 to 0.734 V in every band, with a duty cycle of 50.6 to 50.8 % at the middle of its swing, so the ring ran. The former tap (1-fin rvt NMOS on vss against a 4-fin lvt PMOS) crosses vdd/2 at an input of 0.463 V at that corner in a DC sweep, against 0.418 V at tt, so only the bottom 20 mV of the swing lay below its threshold and its PMOS had only vdd − vbot = 0.29 V of drive there. The tap's output then reached at most 0.417, 0.401, 0.384, 0.362 and 0.339 V in bands 8 to 0, and the spine toggled in band 8 only (band 6: 0.499 to 0.742 V). At tt the same skewed threshold gave the spine 61.0 % in band 0 at 0.5 V and 63.8 % in band 15 at 0.2 V on the same deck.

Duty cycle at the spine with the output stage, a scratch figure: the band whose frequency at vmid lies nearest each target, at the control voltage that puts it on the target, with the spine's high time read at vdd/2 and averaged over the cycles of a 4 ns window (the osc deck with the corner's cells, 2 ps step, schematic, on 1e1f45f).

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| 3.5 GHz: band, vctrl (V) | 7, 0.368 | 6, 0.313 | 7, 0.347 | 13, 0.346 | 3, 0.388 |
| duty cycle at 3.5 GHz (%) | 51.48 | 51.37 | 51.21 | 52.49 | 51.17 |
| 4.5 GHz: band, vctrl (V) | 3, 0.360 | 2, 0.316 | 4, 0.380 | 7, 0.320 | 0, 0.351 |
| duty cycle at 4.5 GHz (%) | 51.71 | 51.76 | 51.49 | 53.04 | 51.58 |

The largest distance from 50 % is 3.04 % (ss_hot_rlow, 4.5 GHz). The ring itself runs 48.5 to 50.9 % at the middle of its swing (scratch, bands 0 to 15), and clkbuf adds about 1 % more at these frequencies, because its first stage (1/1 fins) rises more slowly than it falls.

The osc bench prints no duty figure yet. duty_error_pct and pushing_pct come later, and the duty_error row holds these between 45 and 55 %.

#### Osc bench at the spine

The osc bench now reads every window at the spine (clk_out with its 20 fF, clkbuf driven by out, as in pll_core). In each window the spine must come within 10 % of vdd of both rails, and no gap between its rising edges, or between the window's ends and its first and last edges, may exceed 1.5 periods. A band whose buffer is dead, toggles short of a rail or stops inside its window therefore gives no frequency, and the run fails after its second attempt (`osc.clock_frequency`, with known-answer cases in tests/test_osc.py, among them the spine of band 6 at 0.2 V above at 0.499 to 0.742 V). The window is timed on n3 once the spine is found to give as many rising edges, give or take one at the window's ends. At the 11 ps step of the slow rings the 20 ps edges of out and the spine move by up to 3 ps from period to period. Against a 2 ps run, the spine read a window of band 13 at 0.2 V at ff_cold 0.10 % fast with 0.37 % of drift, and n3, whose edges take about a third of a period, 0.03 % slow with no drift (scratch, on the table run of 656a36c). On seed 15 of band 15 at 0.2 V at tt, a 5 ps step read the spine within 0.01 % of a 2 ps run but took 80 % more CPU than the 11 ps step (scratch).

Figures from `signoff sim signoff/bamspreadclock.toml osc --corner CORNER --out build/runs/osc.CORNER` on 1e1f45f and `divider --corner tt` on the same commit, each pinned with taskset to core 0 or 1, schematic. Each corner ran beside the same bench on a0b3b4e (the former tap), one on core 0 and one on core 1, with other runs on the machine (load average 3 to 8 on 8 cores), so CPU moves by 10 to 20 % from run to run.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| range_low (GHz, at most 3.5) | 2.058 | 2.156 | 2.011 | 2.934 | 1.409 |
| range_high (GHz, at least 4.5) | 6.244 | 5.642 | 7.183 | 7.342 | 5.127 |
| band_overlap (%, at least 20) | 269.2 | 226.3 | 270.9 | 183.3 | 290.3 |
| the three rows on a0b3b4e | 2.088, 6.206, 270.6 | 2.175, 5.635, 226.5 | 2.052, 7.119, 270.7 | 2.966, 7.356, 182.7 | 1.425, 5.064, 291.2 |
| osc CPU (s) | 111.3 | 112.2 | 173.0 | 135.6 | 142.7 |
| osc CPU on a0b3b4e, beside it (s) | 118.8 | 120.1 | 142.2 | 119.9 | 128.1 |
| runs made again, and on a0b3b4e | 0, 0 | 0, 0 | 4, 0 | 0, 0 | 3, 3 |

- The worst seeds are seed 8 for range_low and seed 15 or 16 for range_high, and most of the change in those rows comes from the seeds' new draws. The nominal ends fell by 0.07 to 0.18 %.
- Over the five corners the bench took 675 s against 629 s beside it, 7 % more, and ff_cold 22 % more, where four seeds started again from another guess. cachegrind counted 5.7 % more instructions on the run of seed 1 at band 15 and 0.2 V at tt (8.55 against 8.09 billion, on 656a36c, whose stage differs only in its buffer), and 17 % more on the first run of a corner, whose operating point took 1,234 Newton iterations against 679.
- divider_margin at tt is at least 100 % (no miscount up to 14.425 GHz), with the ring's fastest point at 7.212 GHz against 7.220 GHz on a0b3b4e, and 4 s and 45 s of CPU for the ring and the sweep.

### Why the ring changed

The first ring was starved lightly: each stage had its own PMOS head on a filtered gate and its own foot, a fixed NMOS plus a vctrl NMOS, and the heads and feet acted more as resistors than as current sources. Its currents, like Iu, came from the Vgs/R reference, so they moved 1.5 times with the resistors, and the corners ss_hot_rlow and ff_cold_rhigh set the resistors against the process.

- **Range at ss_hot_rlow.** The osc bench gave band 15 at 0.2 V at 3.885 GHz against range_low's 3.5 GHz (`signoff sim signoff/bamspreadclock.toml osc --corner ss_hot_rlow` on d36320b), and band 0 reached only 4.1 % above vmid against the 5.1 % span floor.
- **No start at ff_cold_rhigh.** The osc bench stopped there with "period drifts by 1.53 %". In scratch runs the ring stopped for good after the step from band 8 at the top of the window to band 0 at 0.2 V, and a 0.4 fC kick from that stopped state died away. Started from its balanced point with the same kick, the ring did not start at band 0 (0.2 V and vmid) or band 8 (vmid) at ff_cold_rhigh, while it did at every other corner. An AC run of the opened ring at its balanced point (band 0, 0.2 V) showed why: the loop gain crosses the positive real axis beyond +1 twice, at 2.5 GHz (gain 32) and again at 5.4 GHz (gain 5.6) in the other direction, so it makes no net encirclement and the balanced point is stable. The second crossing comes from the feet, whose node capacitance carries the NMOS's current at the ring's frequency and adds phase lead. A silicon ring would sit at that point after power-up.
- **What was tried on that ring.** Each was a scratch run of bands 0, 8 and 15 at three control voltages. The start was checked at ff_cold_rhigh in one of three ways: the step that stopped the first ring, a kicked start from the balanced point, or the opened-ring check at bands 0, 8 and 15, three control voltages and all five corners (45 points).

| Change | Start at ff_cold_rhigh (check) | Result |
|---|---|---|
| heads twice as strong (1,536 fins) | yes, slowly at band 8 (kicked start); 2 of 45 points stable, band 8 at vmid and top (opened ring) | span at ss_hot 2 to 6 %, band 8 not monotonic in vctrl |
| heads 1.25 and 1.5 times | no (step) | frequencies up 10 to 18 %, spans down |
| heads tuned by vctrl too, twice as strong as the feet | no at band 0 (kicked start) | span 10 to 14 % at ss_hot against 30 to 44 % at ff_cold_rhigh |
| the same, four times as strong | yes (kicked start) | span 8.5 to 11.4 % at ss_hot |
| inverters at half size | yes, 0 of 45 stable (opened ring) | spans 6 to 9 % at ss_hot and ss_hot_rlow |
| fixed and tuning feet at half size | yes, 0 of 45 stable (opened ring) | no transient run; at 0.75 times with heads twice as strong, spans of 5 to 8 % at ss_hot |
| bank capacitors with the channel on the node and the gate at vdd | no (step) | band 15 at ss_hot and ff_cold_rhigh within 11 % of each other (26 % before) |

In that ring both the span and the start depend on how strong the heads and feet are against the inverters, and the resistor spread moves that ratio by 1.5 times. At ss_hot_rlow the ring was too lightly starved to tune, and at ff_cold_rhigh too heavily starved to start. No size served both corners, so the starving was changed instead. With the NMOS sources on one node held by a large capacitor, each inverter switches between two stiff rails with its full gain, so the ring starts from any state, and its frequency follows the sinks' current. The first versions of this ring (scratch) ran from 12 to 16 GHz at ss_hot_rlow, because the sinks took far more than the ring needed, and their NMOS-switched bank barely acted, because its capacitors sit high in the swing where an NMOS switch turns off. Smaller sinks, a fixed load, PMOS switches and slvt capacitors brought band 15 at 0.2 V to 2.2 GHz at ss_hot and 2.8 GHz at ss_hot_rlow.

### Range and overlap

osc bench, `signoff sim signoff/bamspreadclock.toml osc --corner CORNER --out build/runs/osc.CORNER` on the ring and bias of 9186cf5 (tt and ff_cold with the bias loads of 965e366), one transient of 174.6 ns at a 3 ps step for the 32 segments, then one of 8.4 ns for each of the 20 seeds. fmin_ghz and fmax_ghz are the worst of the nominal netlist and the seeds.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| band 15 at 0.2 V, nominal (GHz) | 1.975 | 2.142 | 1.891 | 2.817 | 1.323 |
| range_low, worst seed (GHz, at most 3.5) | 2.249 | 2.338 | 2.253 | 2.960 | 1.613 |
| band 0 at vdd - 0.2 V, nominal (GHz) | 6.684 | 6.089 | 7.667 | 7.591 | 5.594 |
| range_high, worst seed (GHz, at least 4.5) | 6.199 | 5.763 | 6.987 | 7.329 | 4.988 |
| band_overlap, least (% of step, at least 20) | 260.2 | 208.2 | 267.2 | 182.2 | 282.9 |
| span of band 0, 8 and 15 (%) | 38.0, 39.9, 40.1 | 26.4, 28.1, 28.3 | 48.1, 50.4, 50.6 | 22.2, 24.4, 24.6 | 52.6, 54.2, 54.3 |
| power of ring, bias, buffer and divider, band 0 at the top (mW) | 2.356 | 1.879 | 3.162 | 2.562 | 2.158 |
| CPU, nominal and seeds (s) | 352, 372 | 285, 406 | 367, 394 | 293, 428 | 301, 346 |

The aims of range_low at 3.4 GHz and range_high at 4.6 GHz hold at every corner and under every seed, with 12.9 % to spare at ss_hot_rlow and 8.4 % at ff_cold_rhigh. Seed 3 gives every corner's fastest band 15 and seed 2 its slowest band 0. X, the ratio of ff_cold to ss_hot at one band and control voltage, is 0.88 at band 15 and 0.2 V and 1.26 at band 0 and the top of the window. Over all five corners the fastest and slowest of band 15 at 0.2 V are 2.13 apart (ss_hot_rlow against ff_cold_rhigh), and of band 0 at the top 1.37 apart. The bank covers that because each band spans 22 % or more.

At ff_cold and ff_cold_rhigh the tuning current at 0.2 V is small: the tuning device's Vgs at -40 °C is about 70 mV higher than at 125 °C for the same weakly inverted current, so the bottom of each band sits low there and its span reaches 50 %. That sets the ring's highest gain (see Kvco below).

#### Osc and divider benches after the CPU cuts

Up to 36999bc the osc bench laid out each transient as follows (the start of the ring and the table runs changed after it, see the next part). It lays out each transient from the periods it expects of its segments, so that every ring gets 50 steps a cycle and a window of five periods. The first two runs of a corner measure band 15 at both ends of the window and band 0 at the top on the nominal netlist. They save every node, and a seed's run at the same point starts from that operating point as a `.nodeset`. The table then runs as four transients (bands 14 to 12, 11 to 8, 7 to 4 and 3 to 0), each going down its bands at 0.2 V and back up them at vdd − 0.2 V, so that vctrl steps once, and up. Each seed runs its two points as two short transients, each laid out from the nominal ring at that point.

| Setting | Value | Reason |
|---|---|---|
| step | 40 steps a cycle of the fastest expected ring, at most 11 ps | 40 against 50 moved no range figure by more than 0.02 % at tt, ss_hot_rlow and ff_cold_rhigh; a 15 ps step stopped seed 1 at ff_cold_rhigh on every start |
| window | five expected periods, with 10 % room in the table and 20 % for the seeds | the seeds put band 15 at 0.2 V 11 % below to 19 % above the nominal at ff_cold |
| start | three expected periods, and at least 1.2 ns (1.5 ns at 0.2 V) | band 3 at ss_hot drifted 0.28 % across a window 1.2 ns after the start |
| settling after a band step | 0.6 ns at 0.2 V, 0.7 ns at vdd − 0.2 V | windows 2 ns later read within 0.04 % at ff_cold; 0.4 ns at the top failed the drift check on two table runs at ff_cold_rhigh, where band 2 was still 1.4 % slow two periods after its step |
| settling after the step of vctrl up | 1.2 ns | band 0 at ss_hot drifted 0.33 % across a window 1.0 ns after it |

- A run is made again, and the bench prints why, when a ring is too slow for its window or has not settled (windows and settling 1.5 times longer), or when its fastest ring got fewer than 32 steps a cycle (at its own step). It is also made again at half the step when it stops on its step from every start. A second failure fails the bench.
- A run that fails in its operating point or stops on its step starts again from the nominal operating point, then from no guess, then from the ring's held state. A seed that no start gets through fails the bench.
- The last CI run failed at ff_cold on seed 17, whose operating point failed at every stage ("trouble with node xbias.pdb"). The same deck converges with the 10 GΩ shunt that the osc deck had before a94469b, and with 1 GΩ when started from the nominal operating point (91 Newton iterations).
- A step study at ss_hot_rlow, band 0 at the top, read −0.06 % at 3 ps, −0.24 % at 5 ps and −0.50 % at 7 ps against 2 ps.

The divider bench runs each segment of its sweep as its own transient at 20 steps of its input period, from the lowest frequency up, and stops at the first segment that miscounts. A segment counts 186 input cycles after 20 of settling. 20 steps a period gave the same margin as 25 at all five corners. The ring deck runs 2.4 ns at a 2 ps step.

Figures from `signoff sim signoff/bamspreadclock.toml osc|divider --corner CORNER` on 22f499f for osc and 19fb9d5 for the divider, schematic, with a load average of 3 to 8 on 8 cores. Every range figure is within 0.13 % of the slow bench's, and the overlap at ff_cold moved by 1.1 % because band 0 at 0.2 V was the old bench's first window, where its ring was still settling.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| range_low (GHz, at most 3.5) | 2.248 | 2.335 | 2.252 | 2.958 | 1.613 |
| range_high (GHz, at least 4.5) | 6.202 | 5.768 | 6.994 | 7.336 | 4.990 |
| band_overlap (%, at least 20) | 261.2 | 208.7 | 269.9 | 182.8 | 284.1 |
| osc CPU (s) | 258 | 252 | 324 | 282 | 315 |
| divider_margin (%, at least 20) | 80 | 40 | at least 100 | 20 | at least 100 |
| divider CPU (s) | 113 | 79 | 99 | 55 | 118 |

#### Osc bench: start of the ring

The osc bench now starts every transient with vbot held near its running level in the operating point (`.ic v(xvco.vbot)={vbot_start}` in `benches/osc.sp`, the level written by `benches/osc.py`). Started from its operating point, where vbot sits near 0 V, the ring charges vbot by 0.25 to 0.4 V in its first nanosecond. Through the fixed sink's gate that edge kicks the 16 pF bias filter, which then relaxes over tens of ns, so every reading of the earlier bench ran fast and drifted too slowly for the drift check to see. In 16 ns scratch runs of the CI decks of 36999bc at ff_cold, seed 3 at band 15 and 0.2 V read 2.2518 GHz in its bench window and 2.2491 GHz 12.5 ns in, while the same seed with vbot held read 2.2475 to 2.2479 GHz in every window. Seed 2 at band 0 and vdd − 0.2 V read 7.0006 GHz, and 6.9870 GHz 7 ns in, against 6.9845 to 6.9827 GHz held. At tt the same runs gave 0.10 % and 0.07 % fast.

- The first run measures band 0 at the top of the window with vbot held at 0.31 V. Band 15's two ends then run in one transient laid out from band 0's period, with the ratios of their periods to it over the five corners (2.69 to 4.22 at the bottom, 2.16 to 2.74 at the top) and 5 % room, held at 1.115 times the level measured at the top.
- The table runs each end of the window as its own transient (four groups of bands, eight runs), each at the step of its own fastest ring and held at the level measured at that end. A seed is held at the nominal level at its point, from which the seeds' own levels lay up to 14 mV at ff_cold.
- A window opens 2.5 periods after the start, and no sooner than 0.8 ns at the top and 1.4 ns at the bottom of the window. The settling at the bottom, where the tuning current is least, takes time rather than periods.
- A run that starts from the saved operating point of another band gets that band's bits and capacitor nodes set in its starting guess. Without them every table run went through dynamic gmin stepping (0.7 to 1.8 thousand Newton iterations, 1.6 to 3.4 s a run at tt and ff_cold), with them it converges in 5 to 11 iterations.

Figures from `signoff sim signoff/bamspreadclock.toml osc --corner CORNER --out build/runs/osc.final2.CORNER` on c63d69c, schematic, against the CI run of 36999bc. The machine ran other benches at a load of 6 to 9 on 8 cores, so the CPU moves by about 15 % from run to run, and the simulated time points are given as well.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| range_low (GHz, at most 3.5), CI run | 2.248 | 2.335 | 2.252 | 2.957 | 1.613 |
| range_low, vbot held | 2.245 | 2.334 | 2.248 | 2.954 | 1.610 |
| range_high (GHz, at least 4.5), CI run | 6.201 | 5.766 | 6.994 | 7.333 | 4.987 |
| range_high, vbot held | 6.196 | 5.762 | 6.985 | 7.330 | 4.985 |
| band_overlap (%, at least 20), CI run | 261.7 | 208.5 | 268.7 | 183.1 | 284.6 |
| band_overlap, vbot held | 262.8 | 210.0 | 269.5 | 183.8 | 285.2 |
| osc CPU (s), CI run | 256 | 227 | 337 | 246 | 294 |
| osc CPU (s), vbot held | 192 | 178 | 248 | 241 | 235 |
| time points (thousands), CI run, last attempts | 35.7 | 34.1 | 38.5 | 36.7 | 38.5 |
| time points (thousands), vbot held | 30.0 | 29.0 | 31.2 | 31.3 | 33.0 |
| runs made again, CI run | 0 | 1 | 3 | 0 | 0 |
| runs made again, vbot held | 0 | 0 | 0 | 0 | 1 |

Every range figure moved down, by 0.04 to 0.19 % for range_low and 0.04 to 0.13 % for range_high, because the kick is gone. The worst seeds are unchanged (seed 3 for range_low, seed 2 for range_high, at every corner), and so is the worst pair (bands 0 and 1). At ff_cold_rhigh seed 2 at the bottom still stops on its 11 ps step 0.32 ns after the start from every guess (trouble with node xbias.pdb) and is run again at 9.4 ps.

- **Start kick of the bias filter.** A ring started with vbot near 0 V kicked the 16 pF bias filter, so the osc bench read up to 0.2 % fast at ff_cold and two seeds there stopped on their 11 ps step within 1.9 ns (CI run of 36999bc). Holding vbot at its running level in the operating point fixed both. The other decks that start the ring from its operating point (the model's ring deck, the search, cycles and loop decks, and `benches/divider_ring.sp`) have not been changed. The model's drift deck from the CI run of 18b737f, run by hand for 60 ns in place of 22 ns, read 3.8755 to 3.8764 GHz at tt and 3.8753 to 3.8757 GHz at ff_cold in 4 ns windows from 2 ns on, with no trend, so the kick does not show in the model's ring with hold low at those corners. The search, cycles, loop and divider-ring decks were not measured for it, and this stays open.
- **Start at the bottom of the window in periods.** A window 2.5 periods after the start (0.89 ns) failed the drift check on two seeds at ss_hot_rlow, whose periods 1.26 and 1.62 ns after the start still ran 0.24 and 0.15 % fast. The bottom now waits at least 1.4 ns.
- **gminsteps=0.** It made source stepping fail on four of the ten nominal runs at ff_cold, where dynamic gmin stepping had converged, so it is not used. Band-consistent starting guesses removed the gmin stepping instead.

The divider bench is unchanged. Its sweep runs each segment at 20 steps an input period, and its margin at ss_hot_rlow rests on a segment at 9.52 GHz that counts right while 9.62 GHz misses, so no cut of its segments or of the ring deck that sets their frequencies was made without a run at all five corners.

#### Sixteen extremes

The five signoff corners do not hold the worst of every row, so we ran the osc bench outside signoff at the sixteen extremes of process (ss, ff), supply (0.665, 0.735 V), temperature (−40, 125 °C) and R and C together (rscale = cscale = 0.8 or 1.2). `benches/osc_extremes.py` builds each corner as a hand corner from a written header and calls the osc bench's own measurement (`osc.bench`), so range_low and range_high are the worst of the nominal netlist and its 20 seeds and band_overlap is the least pair of the nominal table, exactly as signoff judges them. Four of the sixteen are signoff corners (ss_hot, ss_hot_rlow, ff_cold and ff_cold_rhigh), and on 1e1f45f they read the figures of `signoff sim` at those corners on the same commit to the last digit, so the written headers stand in for the committed ones.

Figures from `taskset -c 0,1 make osc-extremes JOBS=2` on 1e1f45f, schematic with 1x wire loads, two corners at a time on cores 0 and 1 beside other runs. Every window of these runs was read at the spine, as the bench now does (Output stage). A corner is named by process, vdd, temperature and the R and C scale. "from" names the seed that gave the worst end, and "bands" the pair of least overlap.

| Corner | range_low (GHz) | from | range_high (GHz) | from | band_overlap (%) | bands | CPU (s) | holds |
|---|---|---|---|---|---|---|---|---|
| ss_0.665V_-40C_rc0.8 | 2.510 | seed 17 | 6.874 | seed 16 | 269.7 | 0, 1 | 106 | yes |
| ss_0.665V_-40C_rc1.2 | 1.789 | seed 8 | 4.990 | seed 16 | 286.2 | 0, 1 | 101 | yes |
| ss_0.665V_+125C_rc0.8 (ss_hot_rlow) | 2.934 | seed 8 | 7.342 | seed 15 | 183.3 | 0, 1 | 104 | yes |
| ss_0.665V_+125C_rc1.2 (ss_hot) | 2.156 | seed 8 | 5.642 | seed 15 | 226.3 | 0, 1 | 108 | yes |
| ss_0.735V_-40C_rc0.8 | 2.535 | seed 8 | 7.508 | seed 15 | 327.1 | 0, 1 | 105 | yes |
| ss_0.735V_-40C_rc1.2 | 1.783 | seed 8 | 5.445 | seed 16 | 355.9 | 0, 1 | 102 | yes |
| ss_0.735V_+125C_rc0.8 | 2.956 | seed 8 | 7.956 | seed 15 | 253.0 | 0, 1 | 101 | yes |
| ss_0.735V_+125C_rc1.2 | 2.157 | seed 8 | 6.098 | seed 15 | 296.1 | 0, 1 | 91 | yes |
| ff_0.665V_-40C_rc0.8 | 2.039 | seed 8 | 6.611 | seed 16 | 215.9 | 0, 1 | 107 | yes |
| ff_0.665V_-40C_rc1.2 | 1.424 | seed 8 | 4.687 | seed 16 | 230.5 | 0, 1 | 108 | yes |
| ff_0.665V_+125C_rc0.8 | 2.510 | seed 8 | 7.569 | seed 15 | 172.8 | 0, 1 | 88 | yes |
| ff_0.665V_+125C_rc1.2 | 1.827 | seed 8 | 5.671 | seed 15 | 190.0 | 0, 1 | 86 | yes |
| ff_0.735V_-40C_rc0.8 (ff_cold) | 2.011 | seed 8 | 7.183 | seed 16 | 270.9 | 0, 1 | 120 | yes |
| ff_0.735V_-40C_rc1.2 (ff_cold_rhigh) | 1.409 | seed 8 | 5.127 | seed 16 | 290.3 | 0, 1 | 116 | yes |
| ff_0.735V_+125C_rc0.8 | 2.485 | seed 8 | 8.140 | seed 15 | 227.9 | 0, 1 | 86 | yes |
| ff_0.735V_+125C_rc1.2 | 1.812 | seed 8 | 6.124 | seed 15 | 245.4 | 0, 1 | 85 | yes |

| Row | Limit | Worst of the sixteen | Corner |
|---|---|---|---|
| range_low | at most 3.5 GHz | 2.956 | ss_0.735V_+125C_rc0.8 |
| range_high | at least 4.5 GHz | 4.687 | ff_0.665V_-40C_rc1.2 |
| band_overlap | at least 20 % | 172.8 | ff_0.665V_+125C_rc0.8 |

- The three rows hold at all sixteen, and every band gives a full-swing clock at the spine at both ends of the control window at every corner, nominal and under every seed the bench runs. The swing at n3 is smallest at the bottom of the window, where vbot is highest, and vbot at vmid lay between its values at the two ends in the scratch runs at tt and at ff, 125 °C, R and C high (0.443, 0.421 and 0.402 V at 0.735 V), so the two ends bound the window.
- ff_0.735V_+125C_rc1.2, which gave no figures on af757f4 with the former tap, reads 1.812 GHz, 6.124 GHz and 245.4 %.
- range_low has 15.5 % to spare at ss_0.735V_+125C_rc0.8 and range_high 4.2 % at ff_0.665V_-40C_rc1.2. The seeds draw anew with the output stage's devices, and seed 8 now gives the worst range_low at fifteen corners and seed 15 or 16 the worst range_high at all sixteen. Bands 0 and 1 are still the pair of least overlap everywhere.
- Seven runs started again from another guess, four at ff_0.735V_-40C_rc0.8 and three at ff_0.735V_-40C_rc1.2, and none needed half the step.
- CPU was 85 to 120 s a corner and 1,614 s in all.

### Mismatch

The osc bench draws a delvtrand on each of the devices of bias and vco (71 up to a0b3b4e, 77 with the output stage) with sigma = 20 mV/sqrt(nfin) from NumPy's default generator seeded 1 to 20, in netlist order, and reads band 15 at 0.2 V and band 0 at the top of the window under each seed. The spread of the seeds against the nominal netlist, from the osc runs above:

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| band 15 at 0.2 V, least and most (%) | -8.9, +13.9 | -6.9, +9.2 | -10.7, +19.2 | -5.0, +5.1 | -12.5, +21.9 |
| band 15 at 0.2 V, sigma (%) | 5.5 | 3.8 | 7.3 | 2.5 | 8.4 |
| band 0 at the top, least and most (%) | -7.3, +7.5 | -5.4, +5.4 | -8.9, +9.5 | -3.5, +2.9 | -10.8, +10.8 |
| band 0 at the top, sigma (%) | 3.7 | 2.6 | 4.7 | 1.6 | 5.6 |

The spread is largest at the bottom of the window and at the cold corners, where the tuning current is small and the ring is most sensitive to the fixed one. By hand estimate from gm/Id of each mirror, most of it came from the PMOS mirror of the bias block (40 fins against 320, about 5 %), then the 8-fin Nsense (about 2 %) and the degenerated diode against its sink (about 1.7 %). The table above is from that bias. The present bias has an 80-fin reference with source resistors on the PMOS side and a 16-fin slvt Nsense, and its osc runs are in the pump and bias section.

| Mirror | Reference | Copy | Ratio | Density |
|---|---|---|---|---|
| bias PMOS, slvt 160n, about 80 mV of source resistor | Nmirror, 80 fins | Nring_p 616, Nunit 80, Namp 20, Nfeed 80 | 8:1 at most | 0.25 µA a fin |
| ring's fixed current, 40n | Nring_n, 58 fins with 312 ohm | Nfixed, 464 fins with 39 ohm | 8:1 | about 2.8 µA a fin at tt |
| tuning PMOS, slvt 40n | Ntune_pd, 128 fins | Ntune_pm, 384 fins | 3:1 | one current a fin |
| tuning NMOS, 40n | Ntune_nd, 24 fins | Ntune, 150 fins | 6.25:1 | one current a fin |

The model bench draws the same sigma on the 116 devices of bias, cp, cp_amp and vco with seeds 1 to 20, and reads the pump current N·Iu at every code (a DC sweep) and the ring's gain at the locked point under each seed. At ss_hot (`signoff sim signoff/bamspreadclock.toml model --corner ss_hot` on 8b479ed, band 5 at 0.3207 V) the pump current at icp = 12 spread from 0.845 to 1.165 of the nominal (sigma 9.2 %), the ring's gain from 0.959 to 1.039 (sigma 2.4 %), its frequency from 0.952 to 1.034 (sigma 2.7 %) and the loop gain from 0.876 to 1.148 (sigma 8.2 %). Every code of a seed moves alike, within 1 %, so the pump current's spread comes from Iu and the pump's unit mirror rather than from its code switches. Phase margin and bandwidth_min are judged at the seed of least loop gain and bandwidth_max at the most (seed 17 and seed 3 at ss_hot), beside the nominal. With the 80-fin unit copy of the present bias the pump current's sigma is 3.8 to 5.2 % at the five corners (see Mismatch in the loop's gain).

### Frequency and Kvco by band and corner

`make tuning` (benches/tuning.py) sweeps every band at five control voltages from 0.2 V to vdd − 0.2 V at each corner on the ring of 9186cf5, with hold high, and `benches/span_floor.py` reads the table. Span is the band's frequency range over the window as a share of its centre, and Kvco in GHz/V at vmid comes from a quadratic through the window ends and vmid. `doc/plots/tuning.png` shows the curves.

| Band | tt span, Kvco | ss_hot span, Kvco | ff_cold span, Kvco | ss_hot_rlow span, Kvco | ff_cold_rhigh span, Kvco |
|---|---|---|---|---|---|
| 0 | 38.0 %, 6.13 | 26.4 %, 4.79 | 48.0 %, 7.42 | 22.2 %, 5.20 | 52.6 %, 5.75 |
| 1 | 38.6 %, 5.68 | 26.8 %, 4.51 | 48.9 %, 6.77 | 22.8 %, 4.96 | 53.1 %, 5.20 |
| 2 | 39.0 %, 5.28 | 27.2 %, 4.25 | 49.3 %, 6.19 | 23.2 %, 4.71 | 53.4 %, 4.73 |
| 3 | 39.3 %, 4.92 | 27.4 %, 4.00 | 49.6 %, 5.70 | 23.5 %, 4.48 | 53.6 %, 4.34 |
| 4 | 39.5 %, 4.60 | 27.6 %, 3.78 | 49.9 %, 5.28 | 23.8 %, 4.26 | 53.9 %, 4.01 |
| 5 | 39.6 %, 4.32 | 27.8 %, 3.58 | 50.1 %, 4.91 | 24.0 %, 4.04 | 54.0 %, 3.72 |
| 6 | 39.7 %, 4.07 | 27.9 %, 3.40 | 50.2 %, 4.58 | 24.2 %, 3.85 | 54.1 %, 3.47 |
| 7 | 39.8 %, 3.84 | 28.0 %, 3.23 | 50.3 %, 4.30 | 24.3 %, 3.66 | 54.1 %, 3.24 |
| 8 | 39.9 %, 3.64 | 28.1 %, 3.08 | 50.4 %, 4.05 | 24.4 %, 3.50 | 54.2 %, 3.05 |
| 9 | 40.0 %, 3.45 | 28.1 %, 2.93 | 50.4 %, 3.82 | 24.4 %, 3.34 | 54.2 %, 2.88 |
| 10 | 40.0 %, 3.29 | 28.2 %, 2.80 | 50.5 %, 3.62 | 24.5 %, 3.20 | 54.3 %, 2.73 |
| 11 | 40.1 %, 3.13 | 28.2 %, 2.68 | 50.5 %, 3.43 | 24.5 %, 3.06 | 54.3 %, 2.59 |
| 12 | 40.1 %, 3.00 | 28.3 %, 2.58 | 50.6 %, 3.27 | 24.6 %, 2.94 | 54.3 %, 2.46 |
| 13 | 40.1 %, 2.87 | 28.3 %, 2.47 | 50.6 %, 3.12 | 24.6 %, 2.82 | 54.3 %, 2.35 |
| 14 | 40.1 %, 2.75 | 28.3 %, 2.38 | 50.6 %, 2.98 | 24.6 %, 2.72 | 54.3 %, 2.24 |
| 15 | 40.1 %, 2.64 | 28.3 %, 2.29 | 50.6 %, 2.85 | 24.6 %, 2.62 | 54.3 %, 2.15 |

X, the ratio of ff_cold to ss_hot at one band and control voltage, is 0.88 at band 15 and 0.2 V and 1.26 at band 0 and the top of the window. Over all five corners band 15 at 0.2 V runs from 1.323 GHz (ff_cold_rhigh) to 2.817 GHz (ss_hot_rlow), a ratio of 2.13, and band 0 at the top from 5.592 to 7.664 GHz (ff_cold_rhigh against ff_cold), 1.37. Every band spans 22 % or more, so the bank covers that spread, and each band's span holds within 1.5 points of its corner's from band 0 to band 15. Kvco at vmid falls with the band from 6.13 to 2.64 GHz/V at tt and ranges from 2.15 (band 15, ff_cold_rhigh) to 7.42 GHz/V (band 0, ff_cold) over the corners. The model bench's loop points at ss_hot sit on bands 3 to 7, where Kvco lies between 3.2 and 4.0 GHz/V.

### Span floor of the mode switches

The search aims at the middle of a pair and picks the band whose centre at vmid is nearest. With the target midway between two centres, the band must reach half its step plus half the pair on each side of its centre, inside the control window. The widest pair for its frequency is NINT 14 with FRAC 0.9 (3.5 and 3.725 GHz, 6.2 %). We therefore require a reach of step/2 + 3.1 % on both sides of every band's centre, with the step taken as the larger of its two neighbouring ones. `benches/span_floor.py` reads the margins from the tuning runs above.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| least margin below the centre (band) | +8.67 % (0) | +5.25 % (0) | +11.13 % (0) | +4.28 % (0) | +12.34 % (0) |
| least margin above the centre (band) | +7.46 % (0) | +3.70 % (0) | +9.90 % (0) | +1.78 % (0) | +11.25 % (0) |

The floor is met on every band at every corner with at least 1.78 % to spare, least at ss_hot_rlow above band 0's centre, where the tuning branch nears the top of its headroom.

### Design failures

- **Ring on a shared virtual ground, first versions.** With sinks far larger than the ring needed, the first versions ran from 12 to 16 GHz at ss_hot_rlow, and an NMOS-switched bank barely acted, because its capacitors sit high in the swing where an NMOS switch turns off (scratch). Smaller sinks, a fixed load, PMOS switches and slvt capacitors fixed both.
- **Degenerated tuning sink.** A 50 mV source resistor on Ntune_nd and Ntune, as on the fixed path, cut band 0's reach above vmid at ss_hot_rlow by 2.2 % and failed the span floor (scratch). The tuning sinks have none, and their offset is covered by the mismatch seeds.
- **Symmetric start.** Starting the osc deck with every ring node at the same voltage broke Newton's iteration at the first time point. The decks keep `.ic v(n1)=0`, which starts the ring at once.
- **Shunt of 10 GΩ.** With the MOS capacitors of the new bank, a mismatch seed's operating point failed at rshunt = 1e10 while the detector and divider had no reset, and every deck that holds the ring ran at 1e9. With pd resetting both blocks the decks that hold the ring and bias run at 1e10 again, which the osc bench met at tt, ss_hot_rlow and ff_cold_rhigh with all 20 seeds (every frequency within 0.035 % of 1e9 at tt). Without any shunt Newton found no operating point at −40 °C (ff_cold, ff_cold_rhigh) in the ring, divider-ring, search, cycles and osc decks, singular at the band capacitors' internal nodes, with the divider and detector held. gmin and source stepping, `noopiter`, `gminfactor=2`, `itl1=1000`, `gmin=1e-10`, `gshunt=1e-12` and shunts of 1e11 and 1e12 were tried on the ring deck, and none converged.
- **Tuning dead zone at the cold corners.** At ff_cold_rhigh the tuning device's Vgs at −40 °C is about 70 mV higher than at 125 °C for the same weakly inverted current, so the tuning current at 0.2 V is small and the bottom of each band sits low. Band 3 at 0.2 V ran near 2.71 GHz there and needed a 2.4 ns window, so bands 0 to 3 get one.
- **First rings.** The ring's earlier forms met these failures, which still shape the design: ideal capacitors on the ring nodes followed cscale and raised X from 1.11 to 1.33, so the bank is device capacitance only; a MOS capacitor with drain tied to source, or a switch in front of a floating ideal capacitor, broke the operating point, so each capacitor node has a bleed; an lvt tuning device had almost no gain at 0.2 V, so it is slvt; the starting ring pushes charge onto its bias nodes and drifted 0.3 % in 80 ns at ff, so the ring benches run with hold high, which shorts the filters; the osc and divider benches first fed the ring from an ideal 10 µA, and both now hold the bias block; the ring sized for range alone gave 8.24 ps of integer-mode jitter at tt, mostly from the tuning mirrors' flicker, so the ring and its mirrors are sized for noise.
- **Output tap with a fixed threshold.** A 1-fin rvt NMOS on vss against a 4-fin lvt PMOS put the tap's threshold at 0.42 to 0.46 V, which lies inside the swing only while vbot stays below it. At ff, 0.735 V, 125 °C, R and C high, vbot reached 0.443 V and bands 0 to 7 gave no clock at the spine at 0.2 V, and at tt the skew gave the spine 61 to 64 % duty. The tap now senses n3 against vbot and vdd, which track the swing (Output stage).
- **Cross-coupled shifter.** Two copies of a ring stage on vbot, in series from n3, gave a pair of complementary edges, which drove a cross-coupled shifter with PMOS inputs. It reached both rails at every corner tried, but the edge that passes through the latch's other side trails the direct one, and the complement trails by one inverter. The two delays scale differently with vdd − vbot, and the spine read 51.2 to 57.3 % at 3 to 4.8 GHz over the five corners, worst at ss_hot_rlow (scratch). The sensed currents through one mirror each replaced it.
- **Shifter into one mirror.** The same copies into a PMOS pair with a single NMOS mirror had no contention, but the mirror's diode switches off slowly, so one edge trailed by about 20 ps and the spine read 55 to 63 % at tt and at ff, 0.735 V, 125 °C, R and C high (scratch). The present stage passes each edge through one mirror.
- **Comparator against the middle of the swing.** A symmetric OTA comparing n3 with a divider from vdd to vbot gave the spine 34 to 49 % at ff, 0.735 V, 125 °C, R and C high and 38 to 46 % at tt, because its pull-down passes one mirror more than its pull-up and its output swung slowly (scratch). It was dropped.
- **AC coupling.** A coupled, self-biased inverter was set aside without a run. Its capacitor charges in the operating point with n3 held at vbot, so every deck that starts the ring would see the spine's edges move while the coupling settles over several ns, as a drift of the read frequency.
- **Tap without a buffer.** With tap driving the 8/6-fin output inverter directly, the spine read up to 57.3 % at 4.3 GHz at ss_hot (scratch), so a small inverter sits between them.
- **Two-fin buffer.** A 2-fin inverter after tap gave out a 10 ps edge, and five runs of the osc bench at ff_cold_rhigh stopped on an 11 ps step with the timestep too small, at nodes of the bias block, vbot and the tuning mirror, and the bench ran them again at half the step. With one fin, out's edge is about 12 ps and the same five decks ran through at 11 ps (scratch). The stage still restarts more seeds from another guess at −40 °C than the former tap did, 5 against 0 of 40 runs of band 15 at 0.2 V at ff_cold and ff_cold_rhigh in a scratch count, at 2 to 4 s of CPU each. Bleed resistors of 1 MΩ on the mirror nodes and a 5/4-fin output inverter each left four restarts or halvings in the same count, and standing currents of about 1 µA through the mirrors failed a seed at ff_cold from every guess, so none was kept.
- **Spine read at an 11 ps step.** Reading the drift check on the spine failed seed 15 of band 15 at 0.2 V at tt with 0.28 % of drift in a settled ring, and reading it on out failed the table run of bands 14 to 12 at ff_cold with 0.34 %, because both have edges of 10 to 20 ps. The bench times each window on n3 (Osc bench at the spine).
- **pd did not stop the ring.** The pin tables said that pd stops the ring and that CTRL.enable = 0 powers the loop down. pd pulls vbias low, which turns off the ring's fixed sink, but the tuning path (Nvi on vctrl, Rtune and the tuning mirrors from vdd) has no gate, and nothing holds vctrl low while pd is high, so the ring keeps running on vctrl and clk_out keeps toggling. The divider is held in reset with its output low, so clk_fb is still and the logic's fb domain stays in reset as it should. A scratch run of the ring with its bias block, buffer and divider on the TT cards at 0.7 V and 27 °C, pd and hold high and vctrl held at vdd/2, showed the ring and the buffer running with vbias and vmid near 0 V and the divider's output low. No deck of the project raises pd with the ring's tuning path biased. pd is checked on the detector's and the divider's resets and on the bias block's current, and every deck that holds the ring keeps pd low. The specification sets no power-down figure, so no circuit was changed, and the pin tables and CTRL.enable now say what pd does.

## Divider

The divider is a TSPC 2/3 prescaler under a counter of seven prescaler cycles, with a swallow of nsel + mod extra input periods, so N = 14 + nsel and one more with mod. It has 97 devices, all slvt but the output inverter. mod is sampled at the start of the last prescaler cycle, 43 ps before out rises at tt (33 ps at ff_cold, 57 ps at ss_hot, at a 4.5 GHz input), and a value set after rising edge k stretches the division that starts at edge k + 1. The divider bench counts every ratio from 14 to 19 with mod toggling, from a buffered source of real edges.

- pd holds q1 and q2 high, which stops the counter's clock, and sets the counter to s6 with out low, so every node has a DC path while pd is high. In the prescaler a 2-fin PMOS in series cuts each precharge and a 1-fin NMOS clears the precharge node, and a 1-fin NMOS on each of a_n, b and t puts the counter in s6. Nothing is added on q1, q2 or the evaluate stacks. The divider deck starts without an operating point and no shunt, and pd sets the state from the first time point.
- The first reset put a PMOS pull-up on q1 and q2 and the clears into the evaluate stacks. The divider bench read 60 % at tt and 0 % at ss_hot_rlow. The prescaler's reset moved into the precharge path, which gave 80 % and 20 % back.
- The reset cost the lvt divider speed. Scratch segments at ss_hot_rlow count right up to 9.82 GHz on the divider without reset and up to 9.52 GHz (missing from 9.62 GHz) with it, so the top frequency is 2 to 4 % lower, and the bench still reads 20 % there. Without the three counter reset devices it counted right at 9.72 GHz. Removing one of them alone, or moving the counter's reset onto its precharge nodes, did not help.
- The pll_core decks keep pd low, because pd also stops the bias block and its 20 kHz filter would then start from zero. They start the divider's held nodes by `.ic` from the state pd gives them, with the counter in s2 so that the first fb edge comes about 2 ns after the start. From s6 it came at 0.25 ns, and the cycles bench stopped because its first window lay outside the record.
- `benches/pfd_check.py CORNER --runs reset` starts the divider in its unused state 110 and the detector with both outputs high (uic, the 3.75 GHz input running), holds pd high to 1.5 ns at divide by 15, and counts wrong divisions and reference cycles after pd falls. At all five corners up, dn and fb stay low while pd is high and no division or reference cycle is wrong after it (25 to 31 s of CPU a corner).
- The counter flop's output dipped by up to 0.3 V when it stayed high across a clock edge, so the toggle flop is clocked from the complementary output.
- With the data NMOS next to the output of a flop's last stage, charge sharing pulled a held-high output to 0.45 V as the clock fell. The clocked NMOS now sits next to the output.
- The retime latch loaded the node that clocks the toggle flop, so out moved by 1.26 ps when the sampled mod was 1. The latch has its own inverter, and the mod devices sit next to the swallow gate's output. On the slvt divider of e8e0cf2 at a 4.5 GHz input, out follows its input edge by 102.0 ps at tt, 136.9 ps at ss_hot and 78.0 ps at ff_cold, and the delay differs by at most 0.05 ps between a sampled mod of 0 and 1 (scratch segments at 50 steps an input period, 32 s of CPU each).
- A swallow decided at the end of the last prescaler cycle stretched the next division, so every change of nsel miscounted once. Every swallow state now lies in the first six cycles.
- The nsel0 decode needed a late-settling node and miscounted at 8.4 GHz at tt. It moved to the second cycle.
- The divider bench first set a breakpoint at every edge of a PWL pulse train and took 209 s. It now drives a tanh of a piecewise-linear phase, and each division's ratio comes from the interpolated input phase, because counting edges is ambiguous where out lands within picoseconds of an input edge.
- mod must be steady from 150 ps to 25 ps before out's rising edge (measured setup and hold of 20 ps at tt and 30 ps at ss_hot around the sampling edge, on the lvt divider). The slvt divider samples 15 to 40 ps nearer out (43 against 68 ps at tt), so its window lies about that much later, and it was not measured again. The co-simulated modulator changes mod about 47 ps after out rises, 80 ps or more after the sampling edge at ff_cold, where the lvt divider left about 97 ps. The loop bench, which co-simulates mod, was not rerun on the slvt divider.

### Speed at doubled wire loads

With doubled wire loads the lvt divider miscounted 9 of 11 divisions at the ring's own fastest frequency at ss_hot_rlow (7.930 GHz, `signoff sim signoff/bamspreadclock.toml divider --corner ss_hot_rlow -D wire=2x` on 552fa5c), and at 1x it read 20 %, the sweep's first step. The lost counts were lost swallows, since only ratios 14 to 17 came out. q2_latch is charged through a three-high stack of single-fin PMOS, and its NOT q1 input was the counter's clock, which also drives the counter's 40n clock gates. In a scratch run with the prescaler already slvt but those two unchanged, q2_latch reached only 0.19 to 0.41 V at 9.52 GHz within the half period in which it must charge, so q2 missed the third input period of a divide-by-3 cycle.

The divider is now faster in four ways:
- Every device but the output inverter is slvt.
- q2_latch takes NOT q1 from a 1-fin inverter of its own, and the counter's clock (prescaled) comes from a 2-fin inverter beside it.
- The latch stacks have two fins (q1) and three fins (q2), where the other prescaler devices keep one, so the input presents 11 fins where it presented 8.
- The t flop and the b_n and t_n inverters are 20n, where the a and b flops keep 40n against flicker. From s3 to s4 all three counter bits change and t falls after b rises, so the swallow gate sees s1 and s2 for a moment. At 40n that glitch reached q2's sampling window under a mismatch draw (below).

The device count rose from 95 to 97, and every port, the pd reset and its states, the retime and the internal node names that the benches start by `.ic` stayed as they were. The new node is q1_n.

### Results

divider bench, `signoff sim signoff/bamspreadclock.toml divider --corner CORNER --out build/runs/div.CORNER` at 1x and the same with `-D wire=2x --out build/runs/div2x.CORNER`, on e8e0cf2. The sweep steps the input from the ring's fastest frequency upward by 20 % of it to twice it, then by 5 % between the last step counted right and the first that was not. A margin of 100 % is the top of the sweep, so it is a lower bound. CPU is the bench's own ledger (ring run and sweep) and then the whole `signoff sim` from `/usr/bin/time`, with two benches running at once on the shared machine (load average 5 to 8 on 8 cores with other runs).

| Wire load | Corner | Ring fastest (GHz) | Highest correct (GHz) | First miscount (GHz) | divider_margin (%, at least 20) | Segments run | CPU, ring + sweep (s) | CPU, whole run (s) |
|---|---|---|---|---|---|---|---|---|
| 1x | tt | 7.290 | 14.581 | none up to 14.581 | at least 100 | 6 | 6 + 100 | 108 |
| 1x | ss_hot | 6.519 | 13.037 | none up to 13.037 | at least 100 | 6 | 7 + 94 | 103 |
| 1x | ff_cold | 8.411 | 16.822 | none up to 16.822 | at least 100 | 6 | 6 + 84 | 92 |
| 1x | ss_hot_rlow | 7.934 | 14.280 | 14.677 | 80 | 7 | 5 + 96 | 104 |
| 1x | ff_cold_rhigh | 6.215 | 12.430 | none up to 12.430 | at least 100 | 6 | 7 + 98 | 106 |
| 2x | tt | 7.287 | 14.575 | none up to 14.575 | at least 100 | 6 | 7 + 104 | 112 |
| 2x | ss_hot | 6.516 | 11.728 | 12.054 | 80 | 7 | 7 + 109 | 119 |
| 2x | ff_cold | 8.408 | 16.815 | none up to 16.815 | at least 100 | 6 | 7 + 100 | 109 |
| 2x | ss_hot_rlow | 7.930 | 11.498 | 11.895 | 45 | 6 | 6 + 84 | 92 |
| 2x | ff_cold_rhigh | 6.212 | 12.425 | none up to 12.425 | at least 100 | 6 | 8 + 104 | 114 |

Before the change (lvt divider, the same bench with 20 % steps only) the margins were 80, 40, at least 100, 20 and at least 100 % at 1x (tt, ss_hot, ff_cold, ss_hot_rlow, ff_cold_rhigh) and 40, 0, 60, a miscount at the ring's own frequency and 100 % at 2x (`make signoff-2x ONLY=spec` on 68701ab). ss_hot_rlow is still the worst corner at both loads, because its resistors run the ring 22 % faster than at ss_hot while the divider keeps its ss speed. At 2x it now holds 45 % there, 25 points over the limit. The sweep runs 6 or 7 segments a corner, where it ran 2 to 6, so the bench takes 1.5 to 1.9 CPU-minutes a corner against 0.8 to 1.8.

Under mismatch the divider holds the limit with a step to spare at its worst point. Each of its 97 devices got a delvtrand drawn with sigma = 20 mV/sqrt(nfin) from NumPy's default generator seeded 1 to 10, in netlist order, and one segment of the divider bench's deck ran at ss_hot_rlow with 2x wire loads (scratch, 8 to 16 s of CPU a segment). Every seed counted right at 9.52 and 10.32 GHz, 1.2 and 1.3 times the ring's fastest frequency at 1x. The bench itself runs only the nominal netlist.

The ring is barely loaded by the larger divider input, because the ring's output inverter drives it. The osc bench at 1x after the change (`signoff sim signoff/bamspreadclock.toml osc --corner CORNER --out build/runs/osc.CORNER` on e8e0cf2), against the CI run of 18b737f in parentheses:

| Corner | range_low (GHz, at most 3.5) | range_high (GHz, at least 4.5) | band_overlap (%, at least 20) | CPU (s) |
|---|---|---|---|---|
OSC| 1x | tt | 7.290 | 14.581 | none up to 14.581 | at least 100 | 6 | 6 + 100 | 108 |
| 1x | ss_hot | 6.519 | 13.037 | none up to 13.037 | at least 100 | 6 | 7 + 94 | 103 |
| 1x | ff_cold | 8.411 | 16.822 | none up to 16.822 | at least 100 | 6 | 6 + 84 | 92 |
| 1x | ss_hot_rlow | 7.934 | 14.280 | 14.677 | 80 | 7 | 5 + 96 | 104 |
| 1x | ff_cold_rhigh | 6.215 | 12.430 | none up to 12.430 | at least 100 | 6 | 7 + 98 | 106 |
| 2x | tt | 7.287 | 14.575 | none up to 14.575 | at least 100 | 6 | 7 + 104 | 112 |
| 2x | ss_hot | 6.516 | 11.728 | 12.054 | 80 | 7 | 7 + 109 | 119 |
| 2x | ff_cold | 8.408 | 16.815 | none up to 16.815 | at least 100 | 6 | 7 + 100 | 109 |
| 2x | ss_hot_rlow | 7.930 | 11.498 | 11.895 | 45 | 6 | 6 + 84 | 92 |
| 2x | ff_cold_rhigh | 6.212 | 12.425 | none up to 12.425 | at least 100 | 6 | 8 + 104 | 114 |

- `benches/pfd_check.py CORNER --runs reset --wire WIRE --folder build/runs/pfd_resetWIRE.CORNER` on e8e0cf2 passed at all five corners at 1x and at 2x: up, dn and fb stay low while pd is high, and no division by 15 or reference cycle is wrong after pd falls (19.0 to 25.4 s of CPU a corner at 1x and 19.9 to 24.2 s at 2x).
- The cycles bench (`signoff sim signoff/bamspreadclock.toml cycles --corner CORNER --out build/runs/cycles.CORNER` on e8e0cf2), which starts the divider from `.ic` on q1, q2, a_n, b and t, gave 0 count errors and 0 sign errors in both runs at tt, ff_cold and ss_hot_rlow. power_mw at tt is 2.144 against 2.141 in the CI run of 18b737f, and the divider takes 0.0097 mW of it against 0.0076 mW. At ff_cold and ss_hot_rlow the core took 2.835 and 2.457 mW against 2.833 and 2.455 mW (211, 188 and 173 s of CPU).
- The model bench with doubled wire loads at ss_hot_rlow (`signoff sim signoff/bamspreadclock.toml model --corner ss_hot_rlow -D wire=2x --out build/runs/model2x.ss_hot_rlow` on e8e0cf2, model), where the lvt divider's delay spread by 177.86 ps and stopped it, met every model row: 2.393 ps of integer jitter, 6.309 ps in spread mode, 47.88° of phase margin, bandwidth 5.467 to 10.09 MHz, cold start 10.37 µs, no mode-switch slip and a 0.5002 % spread (366 s of CPU). Jitter is an estimate from simulated sensitivities and device noise. The run exits 1 only because jitter_spread_cancelled, a row of the cancellation work on the pending list, is not measured yet.
- `make divider-wires` runs the divider bench at 1x, 2x and 3x wire loads at every corner, and `doc/divider_wires.md` holds its table. We made it from the runs above for 1x and 2x and from `signoff sim signoff/bamspreadclock.toml divider --corner CORNER -D wire=3x --out build/runs/div3x.CORNER` on e8e0cf2 for 3x, each copied into `build/runs/divider.WIRE` as the Makefile lays it out, so the generator read every corner's own log. At 3x the margin is 20 % at ss_hot_rlow, with no step to spare (9.511 GHz counted, 9.908 GHz missed), 50 % at ss_hot, 85 % at tt and at least 100 % at ff_cold and ff_cold_rhigh, in 61 to 117 s of CPU a corner for the whole run.
- `doc/wire_loads.md` and the datasheet's table at 2x still hold the lvt divider's `make signoff-2x ONLY=spec` run of 68701ab. The whole sign-off at 2x was not rerun on the slvt divider, so of its rows at 2x only the divider's and the model's at ss_hot_rlow are known for it.

### Design failures at doubled wire loads

Each of these is a scratch run of the divider bench's own deck and measurement at ss_hot_rlow with 2x wire loads, one segment at a time at multiples of the 1x ring's fastest frequency (7.936 GHz), 8 to 18 s of CPU a segment.

- **NOT q1 of its own, lvt.** A 1-fin lvt inverter for q2_latch alone, with the counter's clock on its own inverter, still miscounted 6 of 11 divisions at 7.94 GHz, so the split alone did not help.
- **slvt prescaler alone.** With every prescaler device slvt and the shared inverter, the divider counted right at 7.94 GHz and miscounted 10 of 11 divisions at 9.52 GHz (20 %).
- **Two-fin latch stacks on the shared inverter.** 2 of 10 divisions were wrong at 9.52 GHz.
- **Own NOT q1 and two-fin stacks, lvt counter.** Right at 9.52 GHz, but 2 of 10 wrong at 9.92 GHz (25 %) and 6 of 10 at 11.11 GHz, with too many counts. extra, which is high only in s0, rose twice in one division, so the counter's 40n lvt flops, clocked at up to half the input, had left their sequence. The counter, swallow gate and retime went slvt, which left 1 of 10 wrong at 11.11 GHz. There q2_latch reached 0.40 V with swallow_n falling late, so one swallow was weak.
- **Counter slvt without the swallow gate.** With only the counter made slvt, 8 of 11 divisions were wrong at 11.11 GHz, more than with it lvt. We did not trace why, and the swallow gate and retime went slvt with the counter.
- **Three-fin q2 latch stack.** This cleared the weak swallow. That divider (5c6f65b) read 75 % at 1x and 45 % at 2x at ss_hot_rlow in the bench and at least 50 % elsewhere at 2x.
- **Swallow glitch under mismatch.** On 5c6f65b, seed 10 of the mismatch draws above miscounted 2 of 10 divisions at 9.52 GHz at ss_hot_rlow with 2x wires, one count too many at nsel 3, while the other nine seeds counted right (all ten counted right at ff_cold with 1x wires at 8.41 GHz). swallow_n fell to 0.28 V early in s4, where no swallow is due, while the counter was still leaving s3 (t falls last, after b rises). Two-fin swallow gate devices made it worse (the nominal netlist missed 2 of 10 at 11.11 GHz, four seeds missed at 9.52 GHz), since they load the counter's outputs. The whole counter at 20n cleared seeds 1, 3, 5 and 10 and counted right to 11.90 GHz. The t flop with b_n and t_n at 20n alone cleared every seed at 9.52 and 10.32 GHz and counted right to 11.11 GHz, and we took it, because it leaves the a and b flops at 40n.
- **Divider deck at 4.5 GHz.** A scratch run of the divider deck at a 4.5 GHz input and 20 steps an input period (11.1 ps) stopped at ff_cold with "Timestep too small", on the lvt divider as on the slvt one. The bench never runs below the ring's fastest frequency (8 ps or less a step). The timing figures above at 4.5 GHz come from 50 steps an input period.

### Sweep step

- The sweep was cut to 12 steps an input period, at most 8 ps, which read the same margins on the divider without reset. With the pd-reset divider it read 0 % at ss_hot_rlow and 60 % at tt in the CI run of cae24e0, where 20 steps read 20 % and 80 % (`signoff sim signoff/bamspreadclock.toml divider --corner CORNER --out build/runs/r.div.CORNER` on 36999bc). Near its limit the divider's count depends on the step, so the sweep keeps 20 steps an input period.

## Detector

The detector has a dynamic flop on each side, with its data tied high, and a NAND of the two buffered outputs that resets both. The reset width comes from that loop alone, so there is no separate delay chain. It has 32 devices, mostly slvt at minimum length, each at three times its first size except the reset inverter, at two. Measured with `benches/pfd_check.py CORNER --runs transfer --wire WIRE` (ref through 200 Ω with 20 ps edges, fb from an inverter, 0.3 fF on each output), schematic:

| | tt 1x | ss_hot 1x | ff_cold 1x | tt 2x | ss_hot 2x | ff_cold 2x |
|---|---|---|---|---|---|---|
| reset width (ps) | 39.5 | 53.5 | 30.3 | 42.4 | 57.8 | 32.1 |
| ref to up, fb to dn (ps) | 19.3, 18.5 | 24.3, 24.6 | 16.1, 14.6 | 20.7, 20.0 | 26.1, 26.8 | 17.1, 15.7 |
| net on-time at zero error (ps) | -0.95 | 0.25 | -1.51 | -0.69 | 0.62 | -1.38 |
| slope near zero | 1.003 | 1.003 | 1.002 | 1.003 | 1.004 | 1.003 |

- With ref low the latch had no DC path, and the operating point came out NaN. A weak keeper PMOS on the latch fixed it.
- The reset loop through the dynamic nodes defeated gmin stepping, and the detector's own bench ran with `gminsteps=0`. pd now cuts each precharge stack with a 12-fin lvt PMOS in series and holds the precharge node low with a 1-fin lvt NMOS, both off the buffer-to-reset loop, and the detector's deck needs neither a shunt nor `gminsteps=0`. The reset width moved from 39.52, 53.53, 30.29, 53.41 and 30.40 ps to 39.83, 53.90, 30.52, 53.79 and 30.63 ps at tt, ss_hot, ff_cold, ss_hot_rlow and ff_cold_rhigh (`benches/pfd_check.py CORNER --runs transfer`, schematic, 1x wires).
- The first cut had a 66.5 ps reset width at tt, because a 2-fin buffer drove the pass gate, the complement inverter and the NAND, and three inverters followed the NAND. A 3-fin buffer, a 1-fin pass gate and a single inverter after the NAND gave 42 ps.
- All-lvt devices spread 1.88 over corners and put ss_hot at 62 ps. slvt spreads 1.82 and gives 31.8 to 57.8 ps.
- With fb high at DC the two slvt leakages balanced on the dn precharge node, the operating point had dn set, and the first ref edge paired with the next fb edge. An lvt precharge device let the node leak low, so every input state started in reset. pd now sets that state by its own devices.
- With doubled wire loads the reset width of that detector was 67.7 ps at ss_hot, 17 % over its 1x width, against 31.8 ps at ff_cold with 1x wires. A corner spread of 1.82 and a wire share of 17 % need a ratio of 2.13 where 30 to 60 ps allows 2.0. Every device at three times its size cut the wire share to 7 % (50.2 and 54.1 ps at ss_hot, 28.4 and 30.0 ps at ff_cold), and a 2-fin reset inverter in place of a 3-fin one brought ff_cold back over 30 ps. Each of ref and fb now loads 15 fins where it loaded 5. The tables of the pump, cycles, loop and model sections below come from runs made before this change; the figures of the present design are those of README.md, `doc/datasheet.md` and `doc/wire_loads.md`. On the pump bench at tt the static error moved from 18.27 to 18.1 ps and the spur from -99.8 to -96.8 dBc (scratch runs before the change landed).

## Pump, amplifier and bias

The pump steers permanently-on cascoded sources of (icp + 4) · Iu between vctrl and dump, and the dump amplifier (a two-stage Miller amplifier on its own iamp, twice Iu) holds dump at vctrl. The bias delivers 8 · Iu through an 80-fin PMOS copy of its Vgs/R reference, the pump's unit diode divides it by eight, so Iu = 2.50 µA at tt, and the same reference is mirrored into the ring's bias diode (see the ring above).

### Mirrors

Every reference device runs at the current density of its copies, and no stage of the pump has more than 4.5 times the fins of its reference (8 times in the amplifier's sink). The bias delivers 8 · Iu into a unit diode of 1,024 fins on 5.5 kΩ (an eighth of the fixed copy's 44 kΩ), at the array's density, and the code array copies it down to Iu in quarter units (four fixed and icp switched), so the array carries N · Iu/4. A PMOS quarter reference takes the array current, and two feeds bring it up to N · Iu at 4:1, one straight into the NMOS output reference and one through an NMOS turn into the PMOS output reference. The two output references are 1:1 with the up and dn sources.

| Stage | Reference | Copies | Current | Source resistor drop |
|---|---|---|---|---|
| unit | Nunit, nmos_lvt l=480n, 1,024 fins | Nfixed 128, legs 32, 64, 128 and 256 | 8 · Iu to N · Iu/4 | 0.11 V |
| quarter | Nquarter, pmos_lvt l=480n, 128 fins | Nfeed_dn 512, Nturn 128 | N · Iu/4 to N · Iu and N · Iu/4 | 0.1 V at N = 16 |
| turn | Nturn_n, nmos_slvt l=480n, 128 fins | Nfeed_up 512 | N · Iu/4 to N · Iu | 0.1 V at N = 16 |
| PMOS output | Npref, pmos_rvt l=40n, 240 fins, lvt cascode | Nup 240 | N · Iu | none |
| NMOS output | Nnref, nmos_rvt l=40n, 240 fins, lvt cascode | Ndn 240 | N · Iu | none |
| amplifier bias | Nbias, nmos_lvt l=40n, 32 fins | Ntail 32, Nstage 96 | iamp to iamp and 3 iamp | none |
| amplifier stage | Nstage_diode, pmos_lvt l=40n, 96 fins | Nsink_feed 96 | 3 iamp | none |
| amplifier sink | Nsink_ref, nmos_lvt l=40n, 96 fins | Nsink 768 | 3 iamp to 24 iamp | none |

- Only the output sources need the compliance of the window. Source, cascode and switch must fit in 0.2 V at the window's edge, so the output pairs run in weak inversion without degeneration. Every mirror ahead of them has an ideal source resistor of about 0.11 V, which turns a threshold offset ΔVt into a current error of about ΔVt/(V_R + n·Ut) instead of ΔVt/(n·Ut), about a quarter.
- The degenerated stages run at l=480n. A diode and its copies sit at drain voltages up to 0.1 V apart, which at l=40n put 0.7 to 1.4 % of error into each stage and +8.7 % into the up current at ss_hot_rlow (scratch runs of `benches/pump_current.py` on candidate netlists). At 480n the whole chain stays within the window figures below.
- Beside the two sources the pump draws 2.5 · N · Iu (the quarter reference, the turn and the two feeds) where the old pump drew 2 · N · Iu, about 22 µA more at tt with N = 18.

The amplifier's first stage is sized for offset, because dump less vctrl moves the charge of the sources' drain nodes into vctrl on every pulse. Scratch runs of the pump deck in mode 2 at tt, with an earlier amplifier of 40 and 32 fins, moved the zero-charge offset by 1.02 ps for each millivolt of threshold on Ninp (0.5 ps on the old pump, whose switches had 8 fins and whose NMOS cascodes 120). The pair has 60 slvt fins a side and the load mirror 48 lvt fins a side, with Nsource at the loads' density (1536 fins). Threshold steps of one sigma on each device of the amplifier (scratch DC runs at tt, N = 16 at vmid) moved dump by 2.58 mV for each input device, 2.62 and 2.69 mV for the loads and below 0.1 mV for every other device, 5.2 mV of sigma in all. The old amplifier (a 10-fin pair and 4-fin loads) gave 13.1 mV in the same runs. A 20 mV step at the input and a 40 µA load step at dump showed no overshoot at tt, ss_hot_rlow and ff_cold.

### Reference and unit copy

The reference is a Vgs/R loop. Nmirror, the PMOS diode at vbp, carries Iref through Nfollow into Rref, and Nfeed copies it into Nsense, whose gate is the top of Rref, so Iref = Vgs(Nsense)/Rref. Nfollow and Nsense's Vgs sit under vbp, and at ss_hot_rlow (0.665 V, with Iref about 30 % above tt) the earlier lvt Nsense at 2.5 µA a fin and the lvt mirror left Nfollow 25.6 mV and Nfeed 0.110 V, so Iu followed the supply. The reference now runs as follows.

- **Nsense.** slvt, 16 fins at 1.25 µA a fin, so its Vgs is about 0.23 V at tt against 0.32 V for 8 lvt fins, with 5 mV of sigma. Rref is 10.82 kΩ (16.0 kΩ before), which keeps Iu at 2.500 µA at tt.
- **PMOS mirrors.** slvt at 160n with an 80-fin reference at 0.25 µA a fin, and a source resistor of 4 kΩ · 80/nfin on every device (about 80 mV). The lower Vgs of slvt pays for the resistors' drop, and the resistors divide the effect of a threshold offset by about two.
- **Nfollow.** 120 fins (40 before), which lowers its Vgs and so the sense node, and gives Nfeed more Vds.
- **Rbleed.** The copies still gain current with their drain voltage, and Nfeed's gain moves Nsense's current and Iref with it. Rbleed (500 kΩ from pdb into ref) takes a current out of the follower that grows with vdd, and cancels most of it. pdb's inverter is 4 fins to feed it.
- **Start-up.** Nstart_down is 32 fins (8 before), so that start stays low with ref near 0.19 V.

Headroom from the pump-current runs of the next section (`python3 benches/pump_current.py --corner CORNER --seeds`, schematic, the bias loaded by the real pump and amplifier). Vds of each device, its source resistor not included. The rows marked before come from scratch DC runs of the bias of dcf45c3 with its 128-fin pump load.

| Vds (mV) | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| Nfollow, nominal | 168.3 | 222.2 | 155.6 | 146.4 | 195.4 |
| Nfeed, nominal | 236.4 | 279.9 | 230.0 | 218.6 | 263.4 |
| Nfollow, Nsense 3 sigma slow (15 mV) | 139.3 | 189.2 | 128.4 | 113.8 | 168.7 |
| Nfeed, Nsense 3 sigma slow | 208.8 | 249.0 | 203.9 | 188.2 | 237.5 |
| Nfollow and Nfeed at 0.665 V, nominal | 133.1, 200.9 | 222.2, 279.9 | 85.1, 158.7 | 146.4, 218.6 | 124.7, 192.2 |
| Nfollow and Nfeed at 0.665 V, 3 sigma slow | 104.2, 173.2 | 189.2, 249.0 | 58.2, 131.8 | 113.8, 188.2 | 98.1, 166.3 |
| before: Nfollow and Nfeed, nominal | 57.2, 181.6 | 77.7, 194.8 | 62.7, 194.9 | 25.6, 110.4 | 102.8, 229.7 |

Iu over the supply, from the same runs, at N = 16 with vctrl at the corner's vdd/2:

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| Iu at 0.665, 0.700 and 0.735 V (µA) | 2.498, 2.500, 2.500 | 1.871, 1.872, 1.871 | 3.292, 3.294, 3.293 | 3.200, 3.213, 3.221 | 2.046, 2.045, 2.043 |
| span of Iu against Iu at 0.70 V (at most 2 %) | 0.09 % | 0.04 % | 0.07 % | 0.63 % | 0.12 % |
| span of Iu, Nsense 3 sigma slow | 0.24 % | 0.16 % | 0.20 % | 0.99 % | 0.06 % |
| span of the pump current, UP and DN | 1.90, 1.19 % | 1.87, 1.11 % | 1.86, 1.14 % | 2.90, 1.97 % | 1.50, 0.87 % |
| before (scratch, bias of dcf45c3): span of Iu | 2.92 % | 2.41 % | 5.41 % | 7.53 % | 1.79 % |

The pump current itself still spans up to 2.90 % over the supply (UP at ss_hot_rlow), which comes from the pump's own mirrors, not from Iu. At ff_cold with the supply at 0.665 V and Nsense 3 sigma slow, Nfollow keeps 58 mV, and Iu still holds within 0.20 % there.

The new Nsense moves Iref over the corners otherwise than the old one. At 1.25 µA a fin slvt loses more Vgs at 125 °C than 8 lvt fins at 2.5 µA, so Iu falls 7 % further at ss_hot. Iu over its value at tt, with Iu · rscale (Iu · R1 against tt) in parentheses:

| | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|
| before (scratch, corner vdd) | 0.801 (0.961) | 1.278 (1.022) | 1.238 (0.991) | 0.808 (0.969) |
| now | 0.748 (0.898) | 1.317 (1.054) | 1.280 (1.024) | 0.817 (0.981) |

8 and 12 slvt fins, which track the old reference within 1 to 4 %, left Nfollow 43.6 and 105.2 mV at ss_hot_rlow nominal and 20.4 and 69.8 mV with Nsense 3 sigma slow (scratch), so Nsense has 16 fins.

The ring's fixed current follows Iref. With the follower no longer short of headroom, Iref at ss_hot_rlow rose 3.4 % against the old reference, and the ring's top there (band 0, vctrl at vdd) from 7.930 to 8.017 GHz. The divider then miscounted one division of ten at 9.621 GHz, 1.2 times that top, so divider_margin read 0 % at ss_hot_rlow (`signoff sim signoff/bamspreadclock.toml divider --corner ss_hot_rlow` on 0f1c472). Its margin there already rested on a segment at 9.52 GHz that counts right while 9.62 GHz misses. The ring's PMOS copy is now 616 fins (7.7 times the reference, 154 µA at tt), which puts the top at 7.944 GHz, and the 9.533 GHz segment counts right. The ring's current at tt is 3.75 % below what it was.

The pump's unit current leaves the bias through Nunit, an 80-fin copy at 1:1 with the reference (2.2 mV of sigma against 8.9 mV for the 5-fin copy before), as 8 · Iu (20.0 µA at tt). The pump's unit diode is 1,024 fins on 5.5 kΩ at l=480n, eight times the fixed copy at the same density and 0.11 V of degeneration, so the array's gate voltage and every leg are as before. The array at N = 14 to 18 carries 448 to 576 fins against the diode's 1,024. Leg0 and leg1 are 32 and 16 times smaller than the diode, but a copy smaller than its reference keeps its own offset as before, and the 8:1 rule guards against the opposite case, a small reference scaled into a large copy.

One-sigma threshold steps device by device (scratch DC runs at tt, bias with the pump's unit diode as load) move Iu by 2.89 % from Nsense, 2.10 % from Nmirror, 1.71 % from Nunit and 0.42 % from Nfeed, 3.98 % in all. Nsense's share is larger than its 5 mV over 0.23 V, because Iref's own rise lifts Nsense's Vgs again through Nfeed. With 40-fin mirrors and 50 mV source resistors the same steps gave 5.29 %, and without resistors a 40-fin pair would give 7 to 10 % at gm/Id of 16 to 22 /V.

With pd high the slvt copies leak, and iu carries 0.30 µA at 125 °C and 0.35 nA at -40 °C (scratch transient). After pd falls, Iu reaches its final value within 10 ns at all five corners (same runs).

#### Benches on this reference

Every run below is `signoff sim signoff/bamspreadclock.toml BENCH --corner CORNER --out build/runs/BENCH.CORNER` on 92c2d27 or b05e3cf, which differ in a comment, schematic with 1x wire loads, two at a time while other runs shared the machine (load average 6 to 9 on 8 cores). CPU is the bench's own ledger, and /usr/bin/time of the command where the ledger has no total. The rows marked before come from the CI run of 18b737f (README).

| osc | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| range_low (GHz, at most 3.5) | 2.088 | 2.175 | 2.052 | 2.966 | 1.425 |
| range_low before | 2.245 | 2.334 | 2.248 | 2.954 | 1.61 |
| range_high (GHz, at least 4.5) | 6.207 | 5.634 | 7.119 | 7.355 | 5.063 |
| range_high before | 6.196 | 5.762 | 6.985 | 7.33 | 4.985 |
| band_overlap (%, at least 20) | 269.7 | 226.3 | 270.7 | 183.2 | 291.0 |
| band_overlap before | 262.8 | 210.0 | 269.5 | 183.8 | 285.2 |
| sigma of the seeds, band 15 at 0.2 V and band 0 at the top (%) | 3.7, 2.9 | 3.2, 2.3 | 4.1, 3.4 | 2.6, 1.6 | 4.6, 4.2 |
| the same, earlier table of the ring's mismatch | 5.5, 3.7 | 3.8, 2.6 | 7.3, 4.7 | 2.5, 1.6 | 8.4, 5.6 |
| CPU (s) | 163 | 176 | 222 | 168 | 241 |

The seeds' spread of the ring fell by about a third at the cold corners, because the ring's PMOS copy now has a source resistor. At ff_cold seed 11 at the bottom and at ff_cold_rhigh the table run of bands 11 to 8 at the bottom found no operating point at the 11 ps step and ran again at half of it, as the bench provides.

| divider | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| ring's top (GHz) | 7.220 | 6.359 | 8.401 | 7.944 | 6.170 |
| divider_margin (%, at least 20) | 80 | 40 | at least 100 | 20 | at least 100 |
| CPU (s, /usr/bin/time) | 103 | 67 | 83 | 44 | 102 |

| pump and cycles | tt | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|
| reference_spur (dBc, at most -30), worst seed | -90.11 (seed 2) | -87.51 (seed 2) | -102.9 (seed 11) |
| reference_spur before | -90.98 | -88.24 | -93.93 |
| spur at the nominal netlist (dBc) | -100.8 | -94.23 | -106.4 |
| static_phase_error (ps, stretch limit 30), worst seed | 17.10 | 17.37 | 16.68 |
| static_phase_error before | 17.17 | 17.68 | 16.18 |
| mean and 3 sigma of the seeds (ps) | -7.30, 18.66 | -9.50, 15.13 | -3.91, 23.70 |
| pump CPU (s) | 150 | 165 | 160 |
| count, correction (at most 0) | 0, 0 | 0, 0 | 0, 0 |
| power_mw (at most 12 at tt) | 2.159 | 2.482 | 1.871 |
| power_mw before | 2.141 | | |
| bias block's share (mW) | 0.206 | 0.241 | 0.184 |
| cycles e0 (ps) | -6.40 | -8.08 | -4.10 |
| cycles CPU (s) | 214 | 180 | 167 |

The bias draws 0.21 mW at tt, where it drew 0.19 mW, since Iu leaves it as 8 · Iu.

The loop bench (the settling run on the transistor detector, pump, amplifier, filter and bias around the fitted ring and divider) ran at its three corners on b05e3cf with the same setup.

| loop | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock (ns, at most 1000), slips | 148.5, 0 | 164.5, 0 | 128.5, 0 |
| model_agreement (%, at most 20) | 2.476 | 2.851 | 2.974 |
| model_agreement before | 2.501 | 2.889 | 3.238 |
| CPU (s, /usr/bin/time) | 185 | 181 | 151 |

No bench took more CPU than in the CI run of 18b737f (README: osc 3.0 to 4.0 CPU-minutes a corner, divider 0.8 to 1.8, pump 2.7 to 3.4, cycles 3.9 to 4.2, model 8.7 to 11.5, loop 6.4 to 6.5). The model runs are in the model section (337 to 455 s).

### Pump current

`benches/pump_current.py --corner CORNER` sweeps vctrl from 0.2 V to vdd - 0.2 V in DC for N = 14 to 18 in both directions, with the bias block feeding the pump and the amplifier. It compares the current into vctrl with N times Iu, an eighth of the current that the bias delivers into iu, and it reads dump less vctrl while the amplifier sources or sinks the whole pump current (the script fails above 5 % or 20 mV). It then sweeps the supply over the specification's 0.665 to 0.735 V at N = 16 with vctrl at the corner's vdd/2, and fails when Iu spans more than 2 % of its value at 0.70 V. Last it reads the Vds of Nfollow and Nfeed at the corner's vdd and at 0.665 V, on the nominal netlist and with Nsense 3 sigma slow, and fails below 80 and 150 mV at the corner's vdd. With `--seeds` it also runs the 20 mismatch seeds on every device of bias, cp and cp_amp, and gives the pump current at vmid of each seed against the nominal netlist, both as its ratio to N · Iu and as a current. Figures from the schematic, `python3 benches/pump_current.py --corner CORNER --seeds` on b05e3cf (89, 62, 85, 74 and 129 CPU-seconds by /usr/bin/time; the same runs on 0f1c472, before the ring copy went to 616 fins, printed the same to the last digit):

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| Iu (µA) | 2.500 | 1.871 | 3.293 | 3.200 | 2.043 |
| pump current error over the window, every N and direction | -1.20 to +1.15 % | +0.02 to +4.88 % | -1.44 to +0.32 % | -4.19 to +2.12 % | -0.47 to +1.23 % |
| worst case | N 18 up | N 14 up | N 18 up | N 18 up | N 14 up |
| DN less UP at vmid | -0.66 to +0.10 % | -1.99 to -1.02 % | -0.33 to +0.33 % | -1.06 to +0.11 % | -0.68 to -0.06 % |
| worst dump less vctrl (mV) | -0.62 | +1.61 | -0.47 | -1.41 | -0.46 |

The worst error at ss_hot rose from +4.10 to +4.88 % against the 5 % of the script, because Iu there fell by 7 % with the new reference (below).

Under the 20 seeds (sigma 20 mV/sqrt(nfin) on every device of bias, cp and cp_amp), the pump current at vmid for N = 16 spreads as follows. The bias block's devices now draw first, so the pump's devices draw other values than in the earlier table of this section, which had only cp and cp_amp.

| 1 sigma of the seeds | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| UP current against N · Iu | 4.85 % | 3.61 % | 6.17 % | 3.15 % | 6.80 % |
| DN current against N · Iu | 6.05 % | 4.65 % | 7.46 % | 4.30 % | 7.96 % |
| DN less UP | 6.18 % | 4.70 % | 7.63 % | 4.33 % | 8.16 % |
| worst seed, UP and DN against N · Iu | +14.18 % (20), +11.34 % (14) | +9.90 % (20), +8.56 % (13) | +18.53 % (20), +14.44 % (14) | +8.59 % (20), +7.78 % (13) | +20.56 % (20), +15.46 % (14) |
| Iu | 3.15 % | 3.30 % | 3.13 % | 2.79 % | 3.40 % |
| pump current, mean of UP and DN | 5.95 % | 5.18 % | 6.84 % | 4.52 % | 7.39 % |
| pump current, least and most | -8.98, +10.20 % | -8.88, +8.95 % | -9.70, +11.29 % | -7.58, +7.78 % | -10.37, +12.30 % |

- The spread is largest at the cold corners, where weak inversion has the highest gm/Id, and smallest at the hot ones.
- One-sigma threshold steps device by device (scratch DC runs at tt) put 3.5 % on the UP current from Npref and 3.6 % from Nup, 4.1 % and 4.2 % on the DN current from Nnref and Ndn, and 0.3 to 1.2 % from each degenerated device, 5.6 % (UP) and 6.2 % (DN) in all. The old pump gave 25 % and 26 %, of which 23.5 % came from its 4-fin unit diode. The output pairs now set the spread, and halving it would need four times their fins, with the drain capacitance that comes with them.
- A larger iu from the bias block would not help much, since the unit stage gives about 1.2 % of the spread. The pump's own mirrors, not Iu, now set most of the pump current's spread, so its sigma stays above the 4 % we aimed at for the loop gain (next section).

### Design failures

- A single-device source rose 9 to 10 % in current from 0.2 to 0.5 V at every length from 40n to 320n, so the sources are cascoded.
- With lvt steering switches of 5 fins and a 10-fin pass gate the UP current fell 15 % at the top of the window. slvt switches of 8 fins, a 64-fin pass gate and low-density sources fixed it.
- Low-density lvt mains left the reference cascode about 0.1 V of headroom at ss_hot, and the mirrors ran 1.2 to 1.8 % high. rvt mains under lvt cascodes fixed it.
- The array drains of the old pump sat 0.12 V above its unit diode at ss_hot (+4 to 5 %). An rvt unit diode and array with 0.6 kΩ in the reference leg fixed it then. The degenerated chain at l=480n has replaced both.
- With the amplifier's sink at 12 times its bias the output stage starved when sinking 38 µA at the bottom of the window. The sink is 16 times, and the output PMOS grew to 128 fins (1536 fins now, at the density of the larger loads).
- **A 4-fin unit diode set the 64-fin array.** Threshold steps of one sigma put 23.5 % on the pump current from the unit diode alone, and no mirror of the pump had ever been run under mismatch. The unit is now 128 fins with the degenerated chain above.
- **UP current 11.6 % low at ss_hot_rlow.** With Iu 62 % above ss_hot, N = 18 gives 59 µA at 125 °C, and at the top of the window the 8-fin steering switch dropped 84 mV of the 0.2 V, which left the cascode 35 mV. The switches are now 24 fins (about 30 mV at the top). With 16 and 12 fins the worst error read -6.0 and -7.9 %. The wider switches and the 240-fin NMOS cascodes doubled the static error that an amplifier offset gives (above); 12-fin switches with 120-fin cascodes gave 0.63 ps a millivolt.
- **Static error of -59 ps at one seed.** The first pump bench run on the new mirrors at tt gave a worst seed of -58.99 ps. That seed held dump 47 mV above vctrl (scratch DC run), because its 4-fin amplifier loads drew 2.9 and -1.7 sigma. Loads of 32 fins with a 40-fin pair still read -30.63 ps at tt and -36.73 ps at ss_hot, and a 120-fin pair with 96-fin loads (3.8 mV of sigma) read -20.48 ps and -24.56 ps.
- **Operating point of the core with the large amplifier.** With the 120-fin pair and 96-fin loads, and again with 80 and 64 fins, the cycles bench stopped at tt in its band search: dynamic and true gmin stepping, source stepping and the transient operating point of the search deck all failed, with a singular matrix at the internal nodes of the bank's MOS capacitors and NaN at ref. The old amplifier converged on the same deck, and so did the new pump with the old amplifier. The outcome moved with small changes of the amplifier (Nsource of 1024 or 128 fins converged, 512 and 2048 did not, and 4-fin bias and tail devices converged), so it is a fragile Newton path rather than a property of one size, and every one of these cases converged at the other four corners. The pair of 60 fins with 48-fin loads converged in the coarse and band-6 search decks at all five corners and through the whole cycles bench at tt and ss_hot (no count or sign error, 2.421 and 1.989 mW), and it tracks vctrl better than an 80-fin pair with a 1024-fin Nsource (-1.4 against -3.7 mV at ss_hot_rlow). A 120-fin pair with 96-fin loads and 16-fin bias devices converged in the band-6 search at every corner but not in the coarse search at tt. The smaller amplifier costs static error (below).
- The 8-fin power-down switch in the vmid divider dropped 15 mV. A 64-fin switch fixed it.
- A 10-fin hold switch took 320 ns to pull vctrl to within 1 mV of vmid at ss_hot. 24 fins take 210 ns. With the loop filter the settling is set by R1 · C1 (about 110 ns at tt and 160 ns at ss_hot).
- Trap integration alternates source branch currents between time points, so currents are measured in DC or as integrated charge.
- **Reference out of headroom at ss_hot_rlow.** 0.32 V of lvt Nsense and 0.31 V of PMOS Vsg left the follower 25.6 mV of 0.665 V, Nfeed 0.110 V, and Iu spanned 7.5 % over the supply there (5.4 % at ff_cold, whose follower runs short at 0.665 V). A 16-fin slvt Nsense with Rref rescaled fixed it (see the reference above).
- **A 5-fin PMOS copy set the loop gain's spread.** Its 8.9 mV of sigma gave most of the 9.2 % sigma of the pump current at ss_hot. Iu now leaves the bias as 8 · Iu through an 80-fin copy, and the pump's 1,024-fin unit diode divides it by eight.
- **Cascode on the unit copy.** A PMOS cascode whose gate came from a diode replica left the copy about 0.1 V of Vds, which cut Iu by 14 % at ss_hot and still let it span 3.7 % over the supply at ss_hot_rlow (scratch). The copy has no cascode, and Rbleed cancels its rise.
- **Iu still rose with the supply.** With the headroom restored, Iu spanned 1.85 % at ss_hot_rlow (scratch), from the copies' and Nfeed's drain voltages. Rbleed brought it to 0.63 %.
- **Ring's top past the divider at ss_hot_rlow.** The restored headroom raised Iref there by 3.4 % and the ring's top to 8.017 GHz, where the divider's 20 % segment miscounts. The ring's PMOS copy went from 640 fins, eight times the new reference, to 616 (see the reference above).
- **Start-up with Nsense fast.** At ff_cold_rhigh with Nsense 3 sigma fast, ref sits near 0.19 V, the 8-fin Nstart_down let start rise to 0.32 V, and Nstart put 1.5 µA into vbp (scratch DC run). With 32 fins start stays at 13 mV there and at 44 mV with 6 sigma.

## Cancellation DAC

The DAC (`spice/qdac.sp`, 133 devices) has six binary sink legs and six binary source legs in sign-magnitude. Every leg is always on. A leg whose bit is high runs into vctrl while its half fires and into the DAC's own dump node otherwise; a leg whose bit is low always runs into dump. A two-stage amplifier holds dump at vctrl, so that every leg's drain sits within about 15 mV of vctrl whatever it does.

- **Legs.** A sink leg copies the pump's unit diode on iu at its density, 16 fins at l=480n for each unit of Iu/8, with 352 kΩ over its units of degeneration (0.11 V, as the pump's legs). The source legs copy a PMOS reference at the same density, which a 1,024-fin NMOS copy of the unit diode feeds. Each main device has an slvt cascode at two fins a unit whose gate is the main's own gate voltage through 200 kΩ and 1 pF, which leaves the main about 85 mV of Vds and keeps the main's drain capacitance off the switched nodes. The copy and the reference are cascoded as the legs.
- **Switches.** Below its cascode each leg has a code switch, static through a pulse, to a node x, and an idle switch to dump gated by the inverted bit. From x an on switch goes to vctrl and an off switch to dump. Each half has one firing line for its six on switches and one for its six off switches, so every leg of a half sees the same pulse. The code and idle switches are lvt at two units a fin, the on and off switches lvt at four units a fin, which halves their charge against two units a fin.
- **Firing.** fire_sink_b is a NAND2 of strobe and the sink side (sign high, hold low, code not 0), fire_sink its inverter, for the sink legs' NMOS on switches and, through fire_sink_b, their off switches. fire_source_b is a NAND2 of strobe and the source side, for the source legs' PMOS on switches, and fire_source its inverter for their off switches. So strobe reaches the sink legs' on switches through two gates and the source legs' through one, and the two halves' pulses differ in width by about 1 ps. A NOR6 of the code bits gives zero, so code 0 fires neither half and toggles no switch, and hold high fires nothing.
- **Dump.** The amplifier is the pump amplifier's topology: an slvt pair of 60 fins on a 5 µA tail mirrored from iu (2 Iu), a PMOS mirror load, a PMOS output of 512 fins against a 25 µA sink mirrored from iu (10 Iu), and 0.3 pF with 2.7 kΩ of Miller compensation, with 2 pF on dump. Between pulses the source legs' 63 units run into dump and the sink legs' 63 out of it, so the amplifier carries their mismatch; through a pulse it carries the fired units, up to 20 µA. Over the qdac bench's eight codes dump stays within −15 and +15 mV of vctrl, and within 6 mV of it when the next pulse starts (tt, nominal netlist of the run below).

| Part | Devices | Size | Reason |
|---|---|---|---|
| main device | nmos_lvt, pmos_lvt, l=480n | 16 fins a unit (16 to 512) | the pump diode's 20 nA a fin, Iu/8 a unit |
| degeneration | ideal resistor | 352 kΩ over the leg's units | 0.11 V, as the pump's legs |
| cascode | nmos_slvt, pmos_slvt, l=20n | 2 fins a unit | about 85 mV of Vds on the main, gate on the main's gate voltage |
| code and idle switches | nmos_lvt, pmos_lvt, l=20n | 1 fin for two units, at least 1 | about 10 mV in triode, static through a pulse |
| on and off switches | nmos_lvt, pmos_lvt, l=20n | 1 fin for four units, at least 1 | about 20 mV, half the charge of two units a fin on every edge |
| NMOS copy | nmos_lvt, l=480n, 5.5 kΩ, 128-fin cascode | 1,024 fins | 64 units into the PMOS reference, 0.6 mV of sigma |
| PMOS reference | pmos_lvt, l=480n, 5.5 kΩ, 128-fin cascode on the same gate | 1,024 fins | the source legs' density and Vsd |
| sink firing | NAND2, strobe's PMOS 10 fins and NMOS 6; inverter 8 and 8 fins | | ends the pulse on the sink legs' on switches |
| source firing | NAND2, strobe's PMOS 12 fins and NMOS 4; inverter 2 and 2 fins | | starts the pulse as late as the sink line |
| zero detector | NOR6, six PMOS of 2 fins in series | | settled long before the next pulse, since the code changes after a fall of strobe |
| dump amplifier | slvt pair 60 fins at l=40n, load 48 fins, output 512 fins, tail and sink on iu at l=480n | 5 µA and 25 µA | holds dump within 15 mV of vctrl through a pulse of 20 µA |

A pulse ends 10 to 16 ps after strobe's fall, before the code can change 25 ps after it. The DAC drew 69.2 µA at tt in the cycles bench at code 0 (CI run of 91bf962): 63 units of Iu/8 through the two halves in series, 64 units in the reference chain and 30 µA in the amplifier. The first design drew 59 µA, with each half's legs in their own path to a rail.

### Bench

`benches/qdac.py` (command bench `qdac`) runs the DAC with the bias block, the pump and the pump's amplifier, with vctrl held at vdd/2 by a source and the pump idle at N = 16. It inserts a 0 V meter between each leg's main device and its cascode and one between vctrl and each leg's on switch, in the netlist text it writes, and runs one deck a netlist. Each half's pulse is read on its firing line (fire_sink, fire_source_b), in the cycle of that half's full code.
- The transient's first point is the DC operating point with strobe low, where every leg's meter gives its current. The deck puts 10 GΩ on every node (rshunt), as the core's decks do: the zero detector's series stack has no DC path while the code is not 0, and at ff_cold and ff_cold_rhigh the operating point failed without it.
- The transient fires eight codes, +63, -1, -63, +1, +62, -62, -0 and +0, each for one reference cycle of 4 ns, with the code changing 25 ps after each fall of strobe. The nominal netlist's run adds a ninth cycle that asks for +63 with the DAC's hold high, and reads its charge. Each leg's fired charge comes from its own meter in the cycle of its sign's full code. Since a half's on switches share one line, a leg whose bit is low still sees its on switch turn whenever its half fires: its idle charge comes from code 1 of its sign (bits 1 to 5) or from code 62 (bit 0), and a leg of the other half gives its idle charge in code 1. Code 0 fires nothing, and each leg's charge then comes from the two zeros. A leg's charge is its DC current times T_ref/2 plus its switching charge, the part of the transient's charge that the DC current does not give.
- The charge of each of the 128 words (-63 to -1, -0, +0, 1 to 63) is the sum of its legs' charges, fired or idle by its bits, and code 0 the sum of the quiet charges. INL is the worst deviation from the least-squares straight line over all words, in LSB of that line's slope, and each half's gain is the slope of its own line over Iu·T_ref/16 with the netlist's own Iu. The bench also prints how far a leg's charge in a partial code (1 or 62) lies from its charge in the full code, which bounds the error of building the words by superposition; the legs of one half share the dump amplifier, whose excursion grows with the fired current.
- The 20 seeds draw delvtrand with sigma = 20 mV/sqrt(nfin) on every device of qdac, bias and cp, seeds 1 to 20, in netlist order, and start from the nominal netlist's operating point. Two more runs of the nominal netlist hold vctrl at 0.2 V and at vdd - 0.2 V.
- The OSDI devices give no truncation error, so the step is 200 ps except on a 5 ps grid of flat points from 10 ps before to 60 ps after each firing edge of strobe. Without the grid the transient stopped with "Timestep too small" 44 ps after the -63 cycle began, even at a 10 ps largest step. On an earlier netlist a 2 ps grid with a 50 ps step moved the nominal INL by 0.003 LSB and the leg charges by 0.01 % at tt against this setting, at three times the CPU (scratch).
- The bench stops after the nominal netlist when its INL already exceeds the specification's limit, since the worst of the seeds can only be higher, and prints that INL as a lower bound.
- `transfer(folder, header, netlist, vdd, seeds)` gives the model bench the nominal netlist's and each seed's leg charges, and `code_charges()` and `linearity()` turn them into the transfer and its INL.

### Results

`signoff sim signoff/bamspreadclock.toml qdac --corner CORNER --out build/runs/p1_CORNER` on ffcb605, schematic with 1x wire loads, the four corners other than tt side by side on an otherwise idle machine and tt beside a CI run. CPU is the bench's own ledger.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| dac_inl, worst of nominal and 20 seeds (LSB, at most 1) | 0.621 (seed 20) | 0.595 (seed 20) | 0.658 (seed 20) | 0.595 (seed 20) | 0.649 (seed 20) |
| INL of the nominal netlist (LSB) | 0.213 | 0.264 | 0.219 | 0.246 | 0.190 |
| q_lsb, the line's slope (fC) | 0.6135 | 0.4582 | 0.8105 | 0.7776 | 0.5033 |
| gain of the negative and positive halves | 0.9864, 0.9753 | 0.9829, 0.9724 | 0.9907, 0.98 | 0.9781, 0.9647 | 0.9896, 0.9799 |
| code -0 and +0, nothing fires (fC) | -0.0033, -0.0031 | -0.0031, -0.0029 | -0.0035, -0.0032 | -0.0032, -0.0030 | -0.0035, -0.0032 |
| legs with their bit low while their half fires, sink and source halves (fC) | +0.0429, +0.0791 | +0.0115, +0.0959 | +0.0986, +0.0207 | +0.0448, +0.0811 | +0.0605, +0.0846 |
| superposition: a leg's charge in a partial code against the full code, at most (fC) | 0.1121 | 0.0501 | 0.0236 | 0.2200 | 0.0814 |
| charge of code +63 with hold high (fC) | -0.0036 | -0.0034 | -0.0041 | -0.0033 | -0.0041 |
| pulse width, source and sink halves (ps) | 1993.1, 1994.0 | 1990.9, 1992.0 | 1994.4, 1995.2 | 1990.9, 1992.0 | 1994.4, 1995.2 |
| latest pulse end after strobe's fall, over all netlists (ps) | 12.6 | 15.6 | 10.3 | 15.5 | 10.4 |
| CPU (s) | 74.2 | 71.7 | 73.5 | 72.0 | 72.6 |

- The worst seed is seed 20 at every corner, where the halves' gains differ by 2.3 to 2.5 % (1.1 to 1.4 % on the nominal netlist). The unselected legs' charge, 0.01 to 0.10 fC a half, is the on switches' own charge with x held at dump at one edge and floating at the other; it rides on every nonzero code of a half and so puts a step of up to 0.21 LSB (ss_hot) between code 0 and ±1, which the INL includes.
- The superposition error, 0.02 to 0.22 fC (0.03 to 0.28 LSB, the largest at ss_hot_rlow), is as large as the nominal INL and is not in dac_inl, which is built by superposition. The worst INL stays 0.34 LSB or more below the limit.
- Against the first design (below), dac_inl went from 0.569 to 0.690 LSB to 0.595 to 0.658 LSB and the nominal INL from 0.089 to 0.176 to 0.190 to 0.264 LSB, while the INL at the window's edges fell from 2.42 to 5.53 LSB to 0.15 to 1.80 LSB.
- The planted fault `tests/faults/qdac_leg.patch` (the 16-unit sink leg built as 8 units) read inl_lsb = 5.439 LSB at tt on the nominal netlist, where the bench stops (scratch copy of 7156285 with the patch applied, four-code bench).

### Control window

The row is judged with vctrl at vdd/2. With dump held at vctrl the legs' drains stay at vctrl's level at the window's edges too, and the halves keep 88 to 99 % of their charge there. The figures are from the same runs, nominal netlist.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| INL at vctrl = 0.2 V (LSB) | 0.21 | 0.38 | 0.15 | 0.85 | 0.19 |
| gain of the sink half at 0.2 V | 0.971 | 0.960 | 0.983 | 0.924 | 0.987 |
| INL at vctrl = vdd - 0.2 V (LSB) | 0.70 | 1.01 | 0.41 | 1.80 | 0.44 |
| gain of the source half at vdd - 0.2 V | 0.952 | 0.932 | 0.967 | 0.878 | 0.972 |

Against the first design below (3.27 to 5.53 LSB at the edges, a half losing 10 to 24 % of its charge), most of the loss there was the drain's swing between its rail level and vctrl, not the legs' headroom. What remains at 0.2 V on the sink half and at vdd − 0.2 V on the source half is the cascode and main device leaving saturation.

### First design

The first DAC (162 devices, from b635364 to 77a94f0, the CI run of 7dab0d8) steered each leg by its own pair of switches on one drain, to vctrl or to a rail: the switch to the rail was rvt at eight units a fin, so the drain sat one Vgs from its rail near vmid while idle. A source leg's switches were driven by a NAND3 of strobe, the source side and its bit, a sink leg's by a NOR2 of its inverted bit and a NAND2 of strobe and the sink side, each with an inverter for the rail switch. It met dac_inl at 0.569 to 0.690 LSB at vdd/2 (qdac bench on 86d0cc3), but its INL at the window's edges was 2.42 to 5.53 LSB, and its per-leg gates made it 162 of the core's 489 devices, which every bench that holds the core paid for in device load time. Its design failures are kept below.

### Design failures

- **Series code switches with rail dumps.** Shared firing lines with a code switch in series in each leg and the off switch on the leg's drain, dumping to the rails as the first design, left the node between a leg's code switch and its on switch at the dump level after the bit turned off, and the next firing of that half put that charge into vctrl: code ±0 read +0.121 and −0.109 fC after a full code, and dac_inl 0.86 LSB at tt (the charge depends on the earlier codes, a memory the transfer does not hold; scratch, 110 devices).
- **Off switch at x with rail dumps.** With the off switch moved to that node, every leg's on switch swung it between the rail level and vctrl on every pulse, and code +0 read 2.25 LSB off the line at tt (scratch). The dump is now held at vctrl by the DAC's own amplifier.
- **No cascodes.** With dump at vctrl the cascodes seemed spare, and without them (103 devices) the edges read 0.2 to 1.0 LSB; but the main devices' drain capacitance (about 15 fF on the 32-unit leg) then sat on the switched node, and the amplifier's offset made the halves' gains differ by up to 4.7 % under mismatch: dac_inl 0.63 to 0.98 LSB over the corners, and 1.04 at ss_hot with a larger amplifier pair, whose systematic offset moved the halves 3.6 % apart on the nominal netlist (scratch). The cascodes are back, and the halves differ by at most about 2 % under mismatch.
- **Floating x at both edges.** Driving each off switch from its on switch's own gate line with the other device type (NMOS on, PMOS off) let x float through both edges, and code ±0 read −0.51 and +0.55 fC (scratch). x floating at one edge and held at the other, as now, gave the smallest difference between the halves' charges at code 0 of the four orders tried; held at both edges (a source path of three gates, 115 devices) gave +0.135 and −0.122 fC and ended the source pulse 27 ps after strobe fell, after the code may change.
- **Shared lines at code 0.** Without the zero detector, both halves' on switches toggled every cycle at code 0, and the pump bench's reference spur at tt read −70.18 dBc (ripple 34 µV) against −88.02 dBc with the detector (ripple 2.0 µV).
- **Operating point at −40 C.** The zero detector's six-PMOS stack floats while the code is not 0, and the qdac deck without rshunt found no operating point at ff_cold and ff_cold_rhigh.
- **First design.** Complementary switches on one gate: the shared drain swung between vdd and vctrl, and +63 gave 28.4 fC of 39.4 at tt; both switches of a leg were made of one type. Rail switches at one fin a unit: the drains sat 60 to 80 mV from vmid and the halves differed by 1.5 %; they were made rvt at eight units a fin. rvt switches to vctrl: near saturation at vmid and the halves 4 % apart at ss_hot_rlow; made lvt. Small legs' rail switches at one fin: 0.28 LSB at code +7; lengthened. Pulse end after the code change (39 ps after strobe's fall) with four gates to the sink legs: cut to one and two gates. Unequal widths of the halves (0.8 % at tt): the source NAND3 given 1-fin NMOS. A 2 ps grid after every edge: 21 s a run, cut to about 3 s a seed. All scratch runs.

### Not done

- The bench was not run at doubled wire loads.
- The DAC is judged alone, with vctrl held by a source. The loop, the pump's spur and the residual with the DAC in the core are the core's benches.
- The amplifier's noise on dump reaches vctrl only through the legs' output resistance and was not estimated.

## Operating point of the whole core

- The operating point of pll_core failed at tt: Newton, gmin stepping, source stepping and the transient operating point all gave up on the detector's precharge stack (`Timestep too small; initial timepoint`). The dynamic nodes of the detector and the divider have no DC path, so the matrix is singular there. A transient operating point with a 2 ps step converged, but it ends after 1 ns, long before the 20 kHz vbias filter settles, and the ring then stayed stopped. The core decks run with `rshunt=1e10`, a 10 GΩ shunt on every node (35 pA at mid-rail, far below any current that matters here). With a 1 GΩ shunt the ring ran 2.4 % slower over the first 4 ns, and 100 GΩ did not converge. pd now resets the detector and the divider, so those blocks have a single state, but the decks that hold the ring and the bias block still find no operating point at −40 °C without a shunt (see the ring's design failures), so they keep 10 GΩ and say so beside the option. The detector's deck and the divider deck run without one.

## Detector, pump and ten-cycle benches

This section covers the pump bench (`benches/pump.py` with the deck `benches/pump.sp`), the cycles bench (`benches/cycles.py` with `benches/cycles.sp`) and the planted up and dn swap. They describe the redesigned ring and bias (the vctrl branch is a degenerated device mirrored into the feet, the bank is MOS capacitors, the whole ring four times the size that range alone needs) with the filter R1 = 6.3 kΩ, C1 = 16.6 pF and C2 = 1.66 pF. Every figure below is from the schematic with 1x wire loads, from `signoff sim signoff/bamspreadclock.toml BENCH --corner CORNER --out build/runs/BENCH.CORNER` runs. The results tables are from the fourfold ring; the failures and the CPU comparisons further down were met on the ring before its fourfold size, which the text names as the first present ring. No doubled-wire run was made. The pump bench's results come from the present pump and amplifier (see the pump section above), while the cycles bench's and the failures' figures come from the pump and amplifier before them. Runs called scratch were made by hand with a header from `ngspice.hand_header` and the cells from `spice/`, and are not committed.

### Pump bench

On the current-controlled ring, after the CPU cuts, the bench runs these steps at each corner:

- Bands 0, 7 and 15 at vmid in one transient give an estimate of the band for 4 GHz. The windows are 1.2, 1.8 and 2.4 ns with a drift limit of 2 %. The period at vmid is a straight line in the band number within about 1 % (0.2148 ns plus 0.0251 ns a band at ff_cold_rhigh), so the band number is interpolated against the period.
- A second transient measures the estimate's tuning points (0.2 V, vmid and vdd − 0.2 V) and its neighbours at vmid, ordered so that vctrl never steps down. The band nearest 4 GHz at vmid wins. A further run is made only where a neighbour is nearer.
- The locked vctrl and Kvco come from the parabola through the three tuning points, and there is no gain run. At ff_cold_rhigh this gave 5.244 GHz/V where the old gain run gave 5.279 GHz/V.
- An operating point of the nominal deck in mode 2 with up and dn low is found first. Source stepping alone is tried, then the previous starts, then vctrl ± 1, ± 2 and ± 4 mV. That operating point then starts every later pump run of the corner as a .nodeset of all its nodes, leaving out the ring's nodes in mode 1. Source stepping and the previous starts remain as fallbacks.
- The zero-charge offset, the spur and the 20 seeds run as before.

Both clocks of a pump run carry flat PWL points on one shared grid. The grid has a point every 3 ps from 15 ps ahead of the earlier edge of a pair to 80 ps past the later one and its ramp. A cycle that is not read gets a point every 12 ps instead. The step elsewhere is 100 ps, and a run whose step fails between the edges is repeated at 20 ps. With the ring running, the step is 5 ps and the grid 1.5 ps, and the first cycle, outside the spur window, takes the 12 ps grid. ngspice restarts at a tenth of the gap to the next breakpoint after every breakpoint, so separate grids for ref and fb would double the steps, and the grid must cover the ramps: a shared grid that left out the 26 ps around the ref edge put seed 1 at ff_cold_rhigh 1.3 ps off.

Step checks at ff_cold_rhigh (scratch runs on that corner's netlist, band 1):

| Stimulus | Seed 1 zero (ps), CPU (s) | Nominal zero (ps) | Nominal spur (dBc) |
|---|---|---|---|
| plain 1 ps step | −11.581, 81 | −3.169 | −98.19 |
| shared 1.5 ps grid | −11.584, 11.0 | −3.177 | −98.45 |
| shared 3 ps grid (bench) | −11.470, 9.4 | −3.09 | −99.13 |
| old bench | −11.669, 18.9 | −3.961 | −100.97 |

#### Start state of the detector

With pd low the detector's flops hold either state at DC. The old bench's gmin and source stepping left dn high at the operating point of seeds 4, 8 and 10 at ff_cold_rhigh, and up high for seed 17. Their first cycle therefore began with a pulse several nanoseconds long. Seed 17's spur run integrated +35.3 fC in that cycle and read −71.87 dBc. Started in reset, seed 17 moves from −31.93 to −28.37 ps and seed 4 from −10.23 to −15.64 ps. ff_cold was not checked seed by seed, and its spur moved from −72.1 to −90.55 dBc in the same way.

#### Damped trap while the ring stands still

With the ring standing still, trap rang from point to point on the pump's nodes and took five Newton iterations a step. The zero search, the seeds and the spur runs take trap with xmu = 0.4 (`.options xmu` from a parameter that `benches/pump.py` sets, 0.5 and plain trap by default), which halves the iterations (seed 1 at tt: 5,432 to 2,869, 8.6 to 4.7 s) and moved the read cycles' charges by at most 0.003 fC. The spur runs' running ring then runs 0.3 % fast, and spur_dbc read 0.3 dB above plain trap at tt and 2.8 dB at ff_cold_rhigh. The spur measurement is sensitive to the held offset, since a few tenths of a picosecond move its ripple by up to 40 %. On the osc and cycles benches, where the ring runs, the damping saved nothing and moved the frequency by +0.22 %, so they keep plain trap. The seeds' span is 20 ps, so no seed at tt needs a second run. The pump bench took 187 s at tt against 322 s before (`--out build/runs/final2.pump.tt` on c418ba9, a shared machine).

With the pd devices in the detector, the mismatch draws that follow them in netlist order moved, so the seeds are other seeds: the worst static error is now seed 2 (−17.17 ps at tt in the CI run), where it was seed 17. This is no gain of the design, and the 3σ figure beside it is the better guide.

#### Results on the current-controlled ring

Schematic, 1x wire loads, `signoff sim signoff/bamspreadclock.toml pump|cycles --corner CORNER --out build/runs/final.pump|final.cycles.CORNER` at 333e1aa, one at a time with a load average of 7 to 8 on 8 cores. CPU is the user and system time of the command.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| spur_dbc, seed 17 (limit −30) | −90.83 | −91.55 | −90.55 | −87.86 | −95.51 |
| spur_nominal_dbc | −97.90 | −99.25 | −93.73 | −94.57 | −96.38 |
| static_error_ps (stretch limit 30) | 25.49 | 30.87, missed | 19.67 | 22.15 | 28.37 |
| mean, 3σ of the seeds (ps) | −7.72, 21.60 | −10.37, 23.33 | −5.22, 19.49 | −10.19, 14.37 | −4.61, 30.39 |
| pump CPU (s) | 367 | 288 | 326 | 311 | 292 |
| cycles power_mw (limit 12 at tt) | 2.143 | 1.814 | 2.835 | 2.459 | 1.853 |
| count_errors, sign_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| cycles e0 (ps) | −6.04 | −8.59 | −4.81 | −8.13 | −3.45 |
| cycles CPU (s) | 335 | 315 | 312 | 284 | 317 |

static_error_ps, a stretch row, misses 30 ps only at ss_hot (30.87 ps). Before these cuts the pump bench took 742 s at ff_cold_rhigh and the cycles bench 584 s at tt. The band search fell from 188 to 50 s, the seeds from 411 to 142 s and each spur run from 54 to 30 s. The probe and the two ten-cycle core runs of the cycles bench at 4 ps (194 to 254 s) were not changed. The cycles bench's start now comes from the pump bench's own search on the pump deck in mode 0, for 4.5 GHz at N = 18, with hold high, which took 39 to 59 s where `loop.find_start` took 246 s.

#### Earlier design

The rest of this section describes the pump and cycles benches on the first ring.

The deck holds the bias block, the detector, the pump with its dump amplifier, the loop filter and the ring, and a `mode` parameter selects what runs:

| mode | Circuit | Used for |
|---|---|---|
| 0 | bias with diode loads on iu and iamp (the pump's unit diode and the amplifier's bias diode), ring, clkbuf with its 20 fF spine, divider; vctrl and band stepped by PWL, hold set by the stimulus | band search, tuning curve, gain, the cycles bench's start |
| 1 | bias, detector, pump into the filter, ring running with clkbuf, spine and divider as its loads | ripple and spur |
| 2 | as mode 1, with the ring's vbias input tied low, so the ring stands still and only its tuning device loads vctrl | zero-charge offset and mismatch seeds |

Ref and fb come from PWL sources with 20 ps edges through 200 Ω (scaled by rscale). The pump's output reaches the filter node through a 0 V source, and the net charge of a cycle is the integral of its current from a quarter period before the ref edge to three quarters after it. The phase offset is fb less ref at the detector's pins.

The bench runs these steps at each corner:

- Bands 0, 3, 6, 9, 12 and 15 at vmid in one transient give an estimate of the band for 4 GHz, by interpolating the band number against the logarithm of frequency (`loop.estimated_band`).
- A second transient measures the estimate's two neighbours at vmid and five tuning points of the estimate from 0.2 V to vdd - 0.2 V, vmid among them. The band nearest 4 GHz at vmid wins. A further run of the same kind is made only when a neighbour is nearer, which happened at ss_hot (estimate 4, band 5).
- The locked vctrl comes from the tuning curve by interpolation, and a gain run at the locked vctrl ± 25 mV gives Kvco in Hz/V.
- The zero-charge offset comes from three offsets of -20, 0 and +20 ps, two cycles each, in mode 2 with the filter started at the locked vctrl (N = 16, icp = 12).
- The spur run holds that offset for two reference cycles in mode 1. The ripple amplitude A1 at 250 MHz is fitted by least squares with a constant, a linear drift and harmonics 1 to 24, and spur_dbc = 20 log10(Kvco A1 / (2 f_ref)).
- Each of 20 seeds (1 to 20) gives every device of pfd, cp, cp_amp and bias a delvtrand drawn with sigma = 20 mV / sqrt(nfin) (95 devices, NumPy's default generator, netlist order). Its zero-charge offset comes from the nominal offset ± 15 ps, two cycles at each offset in one run, and only the second cycle of each is read. A seed whose zero falls outside that pair is rerun around the extrapolated zero. static_error_ps is the largest magnitude over the seeds, and the bench prints the mean and 3 sigma (sample standard deviation) of the seeds beside it, as static_error_mean_ps and static_error_3sigma_ps.
- The spur run is repeated with the worst seed's netlist at that seed's own zero-charge offset, with the nominal Kvco. spur_dbc is the higher of the two (spur_nominal_dbc and spur_seed_dbc).
- A run of the detector and pump whose operating point fails (gmin stepping, source stepping and the transient operating point all give up) is repeated with a `.nodeset` as the starting guess, first the detector's reset state with dump at the start vctrl, then dump alone. The first try has none, as every run before. The bench lists the runs that needed it. A failed source stepping alone is no longer taken as a failed run, since the transient operating point that follows it may succeed; when that fails too, the run still fails.
- A cycle that is not read gets flat PWL points every 12 ps up to 120 ps past its edges instead of every 6 ps up to 320 ps. On the nominal offset search at tt (scratch runs) this moved the charges by at most 0.0002 fC and the zero by 0.003 ps, and the six cycles took 11.7 s of CPU against 16.8 s. Without any points there, a 20 ps step did not converge on the first reset pulse of one seed.

The ring segments follow the osc bench. Every ring run starts its first window 3 ns after the kick, with hold high so that the bias filters are shorted. Each later window follows 1.2 ns of settling after a band step or a step of vctrl up and 2.6 ns after a step of vctrl down. Band and tuning windows are 1.2 ns long at a 3 ps step, which keeps 50 steps a cycle up to 6.7 GHz (band 0 at ff_cold). Gain windows are 2.4 ns long at a 2 ps step. A window still fails when its period drifts by more than 0.5 % between its two halves.

#### Results

From the schematic with 1x wire loads, `signoff sim signoff/bamspreadclock.toml pump --corner CORNER --out build/runs/pump.CORNER`, on the mirrors and the 60-fin amplifier of the section above, two corners at once with a load average of about 9 on 8 cores. Every corner reaches 4 GHz inside the control window, ss_hot_rlow on its slowest band. The tt, ss_hot and ss_hot_rlow runs were made before the bench repeated a run from another start or allowed a failed source stepping. None of their runs failed, so the present bench takes the same path there. At ff_cold seed 9 and at ff_cold_rhigh seed 19 were repeated from the second start.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| band picked for 4 GHz | 9 | 5 | 12 | 15 | 3 |
| locked vctrl (V) | 0.3601 | 0.3365 | 0.3481 | 0.2548 | 0.3891 |
| Kvco (GHz/V) | 2.488 | 1.943 | 2.99 | 2.049 | 3.216 |
| zero-charge offset, no mismatch (ps) | -7.21 | -8.88 | -5.20 | -7.26 | -4.86 |
| ripple A1 at 250 MHz, nominal (µV) | 4.735 | 2.668 | 7.232 | 4.485 | 1.267 |
| spur, nominal (dBc) | -92.56 | -99.68 | -87.28 | -94.71 | -101.8 |
| spur at the worst seed (dBc) | -91.82 | -92.61 | -91.13 | -88.75 | -96.06 |
| spur_dbc (limit -30 dBc) | -91.82 | -92.61 | -87.28 | -88.75 | -96.06 |
| static_error_ps, worst seed (limit 30 ps, stretch) | 26.33 (seed 17) | 31.44 (seed 17) | 20.62 (seed 17) | 20.63 (seed 17) | 30.08 (seed 17) |
| mean of the seeds (ps) | -7.71 | -10.05 | -5.22 | -8.14 | -4.82 |
| 3 sigma of the seeds (ps) | 23.68 | 25.14 | 22.05 | 15.63 | 34.87 |
| mean - 3 sigma to mean + 3 sigma (ps) | -31.38 to +15.97 | -35.19 to +15.10 | -27.28 to +16.83 | -23.78 to +7.49 | -39.69 to +30.04 |
| seeds rerun around their extrapolated zero | 2 | 2 | 2 | 0 | 3 |
| CPU: ring runs, offset search, spur, seeds, spur at the seed (s) | 111, 14, 52, 233, 48 | 113, 13, 57, 279, 55 | 90, 10, 40, 233, 42 | 106, 11, 56, 202, 53 | 87, 12, 41, 240, 40 |
| CPU of the bench, ngspice (s) | 457 | 518 | 415 | 427 | 420 |

- Seed 17 is the worst at every corner. In the spur run at that seed the ring runs at 2.78 GHz (ff_cold) to 3.35 GHz (ss_hot_rlow) instead of 4 GHz, since its draw on the bias block moves vbias. The bench keeps the nominal Kvco for that spur.
- The spur at the worst seed is the higher one at every corner but ff_cold, by 0.7 dB at tt and 5.7 to 7.1 dB at the other three. Every figure stays more than 57 dB inside the limit.
- static_error_ps misses the stretch limit of 30 ps at ss_hot (31.44 ps) and ff_cold_rhigh (30.08 ps). With the 120-fin amplifier, whose operating point failed in the cycles bench (see the pump section), the worst seed read 20.48, 24.56, 15.97, 16.79 and 22.83 ps at the five corners.
- Scratch runs at tt with the mismatch on one cell at a time (20 seeds of the same kind on a netlist of the cells in another order, so not the bench's own draws) gave 1 sigma of 0.59 ps from pfd, 1.97 ps from cp and 0.12 ps from bias. cp_amp gave 7.2 ps with the 40-fin amplifier and 4.22 ps with the 120-fin one, so the amplifier's offset sets the spread, at about 1 ps a millivolt.
- The bench took 457 s of CPU at tt, where the bench of the previous commit took 322 s at tt in the same conditions (a copy of that commit run beside one other simulation). The seeds now take two cycles an offset and draw on 95 devices, and the spur is run a second time. ss_hot, with two reruns and the slowest cycles, took 518 s. Every corner is above the bench's aim of about 6 CPU-minutes in absolute terms under this load.
- The nominal ripple rose from 2.9 to 4.7 µV at tt against the pump of the previous commit, and spur_dbc from -96.8 to -92.56 dBc. The 24-fin steering switches, with three times the gate charge of the 8-fin ones, are the likely cause, but no run separated it.
- The zero-charge offset found with the ring standing still holds with it running. The spur run at that offset integrated -0.033 fC a cycle at ff_cold, which is 0.6 ps of offset at 51 µA.
- The ring in the spur run runs 0.04 to 0.25 % below 4 GHz. The spur run has hold low, which slows the ring (see the cycles bench), and the figure only serves as a check of the locked vctrl.
- In the bench's own seed runs the second cycle of a point differs from the first by up to 0.020 fC at tt and 0.043 fC at ss_hot_rlow (about 0.5 and 0.8 ps), on the 120-fin amplifier. Scratch runs at tt on the amplifier of 40 and 32 fins, with a netlist of another cell order, found a draw whose first cycle moved -40 fC, after which the following cycles still crept by 0.06 to 0.09 fC a cycle while the filter's C2 gave its charge to C1. Reading the second offset straight after the first, without its own settling cycle, moved that draw's zero by 1.1 ps, so each offset keeps its own first cycle.

On the pump of the previous commit, with seeds on pfd, cp and cp_amp only and a single cycle an offset, the three process corners gave -96.8, -99.4 and -92.83 dBc and 18.1, 20.27 and 14.54 ps (the README's figures). Before the threefold detector they were -99.82, -101.6 and -90.71 dBc and 18.27, 21.07 and 14.48 ps, seed 2 the worst at every corner.

#### Mode 2 on the new ring

The tuning branch of the new ring hangs on vctrl alone (the gate of the 192-fin Nvi, degenerated by Rtune) and does not depend on vbias. With vbias tied low the fixed feet and the PMOS mirror carry no current, pgate rises to within 38 mV of vdd at tt, and the heads are off. The tuning branch keeps its own current, while the feet that it drives sit at 0 V with nothing to sink. Scratch runs of the pump deck in modes 2 and 1 at the locked vctrl, with the branch's nodes saved and averaged over the last 4 ns, gave these means:

| Node (V) | tt mode 2 | tt mode 1 | ff_cold mode 2 | ff_cold mode 1 |
|---|---|---|---|---|
| vctrl | 0.36637 | 0.36637 | 0.35354 | 0.35352 |
| tune_x (source of Nvi) | 0.25403 | 0.25403 | 0.21306 | 0.21305 |
| tune_p (drain of Nvi) | 0.50855 | 0.50855 | 0.51410 | 0.51410 |
| tune_n (mirror into the feet) | 0.38832 | 0.38832 | 0.37314 | 0.37313 |
| pgate | 0.66214 | 0.34203 | 0.63284 | 0.36065 |
| swing of n1 | 24 nV | 0.593 V | 33 nV | 0.651 V |

The branch is at the same operating point within 10 µV, so vctrl sees the same gate in mode 2 as with the ring running, and the ring stands still. Mode 2 therefore needed no change for the new ring.

### Cycles bench

The deck is the whole pll_core from `spice/pll_core.sp`, integer mode at N = 18 with mod, pd and hold tied low and icp = 14, ref from a 20 ps-edged pulse through 200 Ω. The zero-charge offset e0 at N = 18 and icp = 14 comes from the pump deck in mode 2 at the run's band and vctrl.

The start comes in two steps:

- `loop.find_start(corner, 4.5e9, 18, icp=14)` gives the band and vctrl for 4.5 GHz, measured on the core deck with hold high and vctrl forced, at a 2 ps step.
- With hold low and at this bench's 4 ps step, the ring runs about 0.3 % slower at that vctrl. The pump deck in mode 0 (hold low, 4 ps, one 2.4 ns window after 3 ns) measures the ring there, and vctrl is moved by the difference from 4.5 GHz over the slope of the search's two tuning points around it. The ring's mean frequency over the ten cycles of each core run is printed in place of a second run at the new vctrl (since dbbd1e2).

A probe run with the reference held back gives the first fb edge (it stops at fb's first rise, since dbbd1e2), and the reference is then started 100 ps ahead of it (fb late) in one run and 100 ps after it (fb early) in the other, each for ten reference cycles at a 4 ps maximum step. e_k comes from the detector's own up and dn buffers (`xpfd.up_buffer`, `xpfd.dn_buffer`), so a wiring fault between detector and pump does not change how e_k is read. The net charge of a cycle is the integral of the current into every capacitor of the filter, and a division's count is the difference of the ring's phase at two fb edges, interpolated between ring rising edges and rounded where it lies within a quarter cycle of a whole number. A cycle is judged only when e_k less e0 exceeds 15 ps.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl from the search with hold high | 6, 0.3721 V | 2, 0.3435 V | 9, 0.3576 V |
| ring with hold low at that vctrl (GHz) | 4.4895 | 4.4915 | 4.4852 |
| slope of the band at vctrl (GHz/V) | 2.736 | 2.048 | 3.297 |
| start vctrl, and the ring there with hold low (GHz) | 0.3760 V, 4.4999 | 0.3476 V, 4.5001 | 0.3621 V, 4.4998 |
| e0 (ps) | -6.94 | -8.02 | -4.83 |
| e_k, fb late, first and tenth cycle (ps) | 100.0, -0.2 | 99.9, 26.0 | 100.0, -19.9 |
| e_k, fb early, first and tenth cycle (ps) | -100.1, -19.5 | -100.1, -40.6 | -100.1, -5.9 |
| count_errors (limit 0, 18 divisions read) | 0 | 0 | 0 |
| sign_errors (limit 0) | 0 | 0 | 0 |
| power_mw, higher of the two runs (limit 12 mW at tt) | 2.369 | 1.945 | 3.060 |

Every division counted 18 ring cycles at every corner. In both runs e_k falls steadily toward e0, faster at the corners of higher gain. At ff_cold the fb late run passes e0 between its eighth and ninth cycles and reaches -19.9 ps in the tenth, and the charge turns negative with it (-0.48 and -0.95 fC in the last two cycles). The fourfold ring raised the power from 0.82, 0.68 and 1.05 mW on the first present ring.

- With doubled wire loads at ss_hot the divider's delay from its input edge to fb came within 0.7 ps of one ring period, so fb fell on either side of a ring edge from one division to the next. Counting ring edges between fb edges then read 19, 18, 17 where the divider divided by 18 every time (3 count errors in the whole 2x run at ss_hot). The count now comes from the ring's interpolated phase at each fb edge, which read 18 in every division of the same two runs.

- With the threefold detector and doubled wires, the operating point of the search deck failed at tt on band 10 ("Transient op failed, timestep too small", trouble with node ref). The search and loop decks now start Newton from the detector's reset state with a `.nodeset`, as the cycles deck does, and the band 10 run then converged.

The bench runs at 5 ps, as the loop bench's closed loop does, and so does its band search, since the hold-low start corrects vctrl, and e0 comes from the two ends of its span. On 34c73cf it read at tt 2.143 mW, no count or sign error and e0 −5.91 ps in 258 s (373 s before the change), at ss_hot_rlow 2.460 mW in 261 s and at ff_cold_rhigh 1.854 mW in 260 s.

### Up and dn swap

The cycles bench stops after the fb late run when every cycle that the sign rule judges got charge of the wrong sign, and at least half of the run's cycles are judged. A pump that pushes every error further cannot lock the loop, so the fb early run is not made, sign_errors is printed, and count_errors and power_mw are left unprinted, since one run alone does not decide them. A single wrong cycle does not stop the bench, because that is the row's limit and not a loop that certainly fails. A sound design has no sign error at any corner, so the bench runs both as before. `signoff sim signoff/bamspreadclock.toml cycles --corner tt --out build/runs/cycles.tt` on this branch gave no count or sign error and 2.141 mW, as in the CI run of 18b737f, with band 3, vctrl 0.3457 V and e0 −6.166 ps, in 166 CPU seconds. With `tests/faults/up_dn_swap.patch` on a copy of this worktree (`cp -a` into `build/fault_swap`, `patch -p1`):

| | tt | ss_hot |
|---|---|---|
| e_k of the fb late run, first and tenth cycle (ps) | 99.7, 273.2 | 99.9, 196.3 |
| sign_errors | 10 | 10 |
| bench CPU (s) | 96 | 94 |

The rerun of each corner takes about 0.57 of the whole bench, about 11 CPU-minutes of CI in place of 19. We weighed aiming the fault at another bench, but only the cycles and loop benches run pll_core, and the loop bench costs more.

On the current-controlled ring, a patched copy of 333e1aa (`patch -p1 < tests/faults/up_dn_swap.patch` on `git archive`) gave 20 sign errors and no count error in the cycles bench at ss_hot. e_k grew from 99.8 to 194.1 ps and from −100.2 to −219.4 ps, with the charge of the wrong sign in every cycle. The runs below were made on the first ring.

`tests/faults/up_dn_swap.patch` swaps up with dn and upb with dnb at the pump's instance in pll_core. It applies with `patch -p1` to a copy of this branch (`git archive HEAD`), and the cycles bench there at tt gave 20 sign errors (10 in each run). e_k grew from 99.9 to 254.0 ps and from -100.1 to -296.7 ps over the ten cycles, with the charge of the wrong sign in every cycle (-4.07 to -10.84 fC and +4.85 to +13.56 fC). Count errors stayed at 0 and power was 0.825 mW. The start search, the start correction and e0 gave the same figures as the unpatched bench, because none of them uses the pump's instance in pll_core. This run was made on the first present ring, and only at tt. On the fourfold ring a patched copy gave 20 sign errors at every corner and no count error (see the failures below).

### CPU of the pump and cycles benches after the CI run of 36999bc

Figures are from the schematic with 1x wire loads, `signoff sim signoff/bamspreadclock.toml pump|cycles --corner CORNER --out build/runs/BENCH.CORNER2` on dbbd1e2. Scratch runs are the same decks run by hand from those folders with `rusage all` after `run`.

The two ten-cycle core runs are three quarters of the cycles bench, and they cannot be made cheaper at the same e_k:

- A core run (fb late at tt) took 8,407 accepted points at the 5 ps step, 3 rejected, and 3.73 Newton iterations a point. Device evaluation was 92 % of the analysis time, factor and solve 5 %.
- The start costs no more than the rest. The operating point took 687 iterations (1.7 s of the 67 s run), the 2.3 ns ahead of the first ref edge are 6 % of the run, and a 5 ns run took 3.76 iterations a point.
- The iterations do not follow the tolerances. On that 5 ns run abstol = 1e-10, vntol = 1e-5 and reltol = 2e-3 gave 3.67 to 3.73 iterations a point, gear 3.85, and all three ten times looser 3.30. KLU left the load time where it was.
- A 6 ps step for the search, the start and the core runs kept the counts, signs and power (2.142 mW), but e_k moved by up to 2.7 ps (fb early, tenth cycle, −14.5 to −11.8 ps), and 7 ps by up to 4.6 ps.
- `.options gminsteps=0` cut the core deck's operating point from 758 to 292 iterations at tt and from 574 to 228 at ss_hot, but at ff_cold_rhigh it found no operating point, so the core deck keeps gmin stepping.

In the pump bench the seeds are half the CPU. ngspice lands on every point of the shared grid and takes four steps from one to the next, so a seed run spends most of its points around the two read edges.

| Cut | Points at tt, before and after | Figures against the CI run |
|---|---|---|
| cycles: the probe stops at the first rise of fb (`stop when` in the deck) | 1,214 to 501 | first fb edge unchanged |
| cycles: one hold-low run; the ring's mean frequency over the ten cycles of each core run is printed instead of a second run | 2,200 to 1,100 | vctrl unchanged |
| pump: quiet step 200 ps where it was 100 ps, 3 ps grid kept | seed run 916 to 749, 20 seeds 18,285 to 14,980 | zeros within 0.001 ps at tt, ff_cold and ff_cold_rhigh |
| pump: spur runs at 8 ps where they ran at 5 ps | 2,753 to 2,034 | spur within 0.15 dB |
| pump: coarse band pass at 5 ps where it ran at 3 ps | 3,629 to 2,193 | same band |
| pump: a running ring's .nodeset sets its output to 0 V | 15.9 s of failed operating point at tt gone | same operating point within 0.15 mV |

The e0 run of the cycles bench takes the pump's quiet step too (875 to 719 points). In all, the cycles bench at tt ran 24,187 points where it ran 26,156 (−7.5 %) and the pump bench 26,987 where it ran 33,457 (−19 %), besides the failed start. Side by side at tt the benches took 207 and 162 s of CPU against 220 and 220 s before.

The nominal spur run at tt used to fail its first operating point from the nominal deck's .nodeset: the stopped ring's output sits at vdd in mode 2, while the running ring's .ic holds it low. Leaving the output free fixed tt but failed seed 2's spur run at ss_hot_rlow, and 0 V got both through. A 4.5 ps grid took another 15 % of the seeds' points off, but it moved the zeros by up to 0.40 ps (seed 2 at ff_cold), and spur_dbc at ff_cold_rhigh moved from −93.90 to −92.65 dBc, so the grid stays at 3 ps. A tuning pass at 4 ps stopped at tt and ff_cold_rhigh with "Timestep too small" at the very end of the run, so it stays at its step.

| | tt | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|
| pump zero_offset_ps (CI run) | −6.703 (−6.703) | −9.196 (−9.20) | −3.384 (−3.38) |
| static_error_ps, seed 2 | 17.17 (17.17) | 17.68 (17.68) | 16.18 (16.18) |
| mean, 3 sigma (ps) | −7.018, 18.42 (same) | −9.593, 15.15 (−9.59, 15.15) | −3.77, 23.44 (same) |
| spur_dbc | −90.98 (−90.83) | −88.24 (−88.24) | −93.93 (−93.90) |
| spur_nominal_dbc | −101.6 (−101.5) | −94.43 (−94.41) | −103.8 (−103.9) |
| cycles power_mw | 2.141 (2.141) | 2.455 (2.455) | 1.852 (1.852) |
| count_errors, sign_errors | 0, 0 | 0, 0 | 0, 0 |
| e0 (ps) | −6.166 (−6.166) | −8.198 (−8.197) | −3.97 (−3.97) |
| pump CPU (s) | 161 | 168 | 194 |
| cycles CPU (s) | 217 | 245 | 268 |

e_k, the charges and the counts of both core runs are those of the CI run to the printed digit at all three corners. A patched copy with `tests/faults/up_dn_swap.patch` gave 20 sign errors and no count error at tt, as in the CI run. ss_hot and ff_cold were not run on dbbd1e2 outside CI.

### CPU by bench and corner

These runs were made on the first ring, before the CPU cuts. The present CPU is in the pump bench's results above and in the CI section of the model below.

CPU seconds of ngspice as each bench counts them, and the user and system seconds of the whole `signoff sim` command from `/usr/bin/time`. The machine's load average was 6 to 9 on 8 cores during these runs, and CPU seconds grow with the load.

| Bench and steps | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump: ring runs (band, tuning, gain) | 72 | 74 | 75 |
| pump: zero-charge offset | 11 | 10 | 11 |
| pump: spur run | 36 | 42 | 40 |
| pump: 20 seeds | 98 | 101 | 110 |
| pump: all ngspice | 216 | 227 | 237 |
| cycles: start search (`loop.find_start`) | 138 | 141 | 139 |
| cycles: start with hold low (two ring runs) | 12 | 18 | 13 |
| cycles: e0 | 11 | 9 | 9 |
| cycles: probe and the two ten-cycle runs | 131 | 120 | 126 |
| cycles: all | 292 | 288 | 288 |

These are the fourfold ring's runs, with six to nine other runs beside them on 8 cores. The pump rows predate the seeds on bias, the two cycles an offset and the spur at the worst seed; the pump bench's present CPU is in its results table. On the first present ring, with the load average at 6 to 9, the pump bench took 327, 309 and 327 s and the cycles bench 507, 422 and 546 s (515 s with the up and dn swap), the start search alone 209 to 281 s. The CPU of one run moves with the load by up to half.

Both benches stay within their 6 CPU-minutes at every corner in these runs. Under the heavier load of the earlier runs the cycles bench exceeded it at every corner, and a start search on the pump deck's ring mode with hold low would shorten it; that was not tried.

### Design failures

- **Ring deck too short for the new ring.** The pump bench stopped at tt in its tuning run with "period drifts by 1.88 % from 3.25e-09 s to 4.25e-09 s". Its segments had 0.25 ns of settling, while the new ring needs about three cycles after a band step and about 2 ns after a step of vctrl down. We took the osc bench's settling (1.2 ns, and 2.6 ns after a step down), a 3 ns start and 1.2 ns windows, and kept the 0.5 % drift limit.
- **Pump bench over its CPU budget.** With that settling, all 16 bands at vmid and seven tuning points at a 3 ps step, the ring runs took 167 to 174 s and the bench 363 s (tt), 365 s (ss_hot) and 386 s (ff_cold). Six coarse bands with the estimate's neighbours and five tuning points bring the ring runs to 106 to 110 s and the bench to 309 to 327 s. The band picked, vctrl and Kvco did not change, and the zero-charge offsets moved by at most 0.2 ps, since the new vctrl is within 0.2 mV of the old.
- **Cycles runs started off lock in frequency.** The cycles bench with the start taken straight from `loop.find_start` met every row (tt 0.821 mW, ss_hot 0.675 mW, ff_cold 1.054 mW, no count or sign error), but e_k in both runs drifted the same way. At tt the fb late run rose from 100.0 to 109.1 ps before it fell to 72.7 ps, and the fb early run went from -100.1 to +50.8 ps. At ss_hot the fb late run was still at 98.5 ps after ten cycles. The half-sum of the two runs grew by about 12 ps a cycle at first, which is 0.3 % of frequency at tt. Scratch runs of the pump deck in mode 0 at tt (band 6, 0.3785 V, N = 18) gave 4.4999 GHz with hold high at 2 ps, 4.4908 GHz with hold low at 2 ps and 4.4856 GHz with hold low at 4 ps, so hold alone slows the ring by 0.20 % and the 4 ps step by another 0.12 %. The start correction above fixes this.
- **Start slope on a band measured twice.** The first runs with the start correction stopped at tt and ff_cold with "band 6 has fewer than two tuning points at distinct voltages" (band 9 at ff_cold). The search measures its coarse bands at vmid and then again among their tuning points. The slope now takes the later row where a voltage appears twice.
- **Operating point of the patched core at tt.** In the CI run on the fourfold ring, the cycles bench with `tests/faults/up_dn_swap.patch` applied stopped at tt in its probe run: gmin and source stepping went singular at the internal nodes of the bank's MOS capacitors and the transient operating point failed, while ss_hot and ff_cold gave 20 sign errors each. A crash is no catch, so the fault was not caught. The unpatched deck converged, so the solution exists, and the swap only changes the order in which Newton meets it. A `.nodeset` at the detector's reset state (up and dn low, upb and dnb high) got the same deck through in one pass. It is a starting guess, not a constraint. With it the bench gives the same figures as before at every corner, and on a patched copy 20 sign errors at every corner (`signoff sim signoff/bamspreadclock.toml cycles`, power 2.379, 1.948 and 3.086 mW, no count error).
- **Bias outputs unloaded in the ring mode.** Mode 0 left iu and iamp without their loads. They now carry the pump's unit diode and the amplifier's bias diode, as in the osc bench. The pump bench's figures at all three corners did not change in their fourth digit.
- **Operating point of a mismatch seed.** With the 60-fin amplifier, seed 9 stopped the bench at ff_cold and at ff_cold_rhigh: dynamic and true gmin stepping, source stepping and the transient operating point failed ("trouble with node xbias.pdb"). Without mismatch on either bias or cp_amp the same deck converged, and in DC (`benches/pump_current.sp` with that seed's cells) it converged with dump 6 mV from vctrl, so the circuit has its operating point and Newton misses it. At ff_cold the detector's reset state with dump at vctrl as a `.nodeset` got through and no nodeset did not; at ff_cold_rhigh it was the other way round, and a `.nodeset` of every node of the nominal operating point did not help either. The bench now tries the starting guesses in turn (see the steps above). At ff_cold_rhigh the first bench run with the guesses still stopped, because source stepping failed before a transient operating point that succeeded, and `ngspice.run` takes that warning as a failure; the pump bench now allows it.
- **Settling cycle left to the coarse step.** With no PWL points on the cycles that are not read, the first bench run with two cycles an offset stopped at tt in seed 1 with "Timestep too small ... trouble with node xbias.pdb" on the first reset pulse. Points every 12 ps up to 120 ps past each edge of those cycles fixed it (see the steps above).
- **Resolved by the ring and bias redesign.** On the first-cut ring no band reached 4 GHz at ff_cold and 4.5 GHz was out of reach at ss_hot, so the pump bench stopped at ff_cold and the cycles bench at ss_hot. The new ring gives bands 12 and 2 there.

### Bench notes

- The OSDI devices give ngspice no truncation error, so the step sits at its maximum. Against a 1 ps step, the zero-charge offset at tt moved by 0.5 ps at a 5 ps step and by about 3 ps at 20 ps, and only 2 ps or finer held it within 0.05 ps. Runs without the ring put flat PWL points every 6 ps from 60 ps before each clock edge to 340 ps after it, with a 20 ps maximum step elsewhere. On the first-cut ring this matched the 1 ps charges within 0.003 fC at about half the CPU of a plain 2 ps step.
- The ring's frequency depends on hold and on the step. Hold low took 0.20 % off at tt (band 6, 2 ps), and hold low with a 4 ps step took 0.32 % at tt, 0.26 % at ss_hot and 0.37 % at ff_cold against the search at 2 ps with hold high. Range and span figures measured with hold high therefore sit slightly above what the closed loop sees.
- ngspice expands subcircuit calls before it drops the false branches of `.if`, so every cell that any mode of `benches/pump.sp` calls must be in the bench's netlist, clkbuf and div included.
- Two `signoff sim` runs of one bench share its output folder, and the second refuses to start. Parallel corners need `--out`.
- Two whole sign-off runs at once (1x and 2x, on 8 cores) put the cycles bench over its 15-minute time-out at every corner in both, with the fb early run unfinished, because its nine CPU-minutes then took more than twice as long in wall time. The first doubled-wire run, made beside two helpers' runs, lost cycles at ff_cold the same way. The 1x and 2x sign-off runs are made one after the other.

## Loop bench and its comparison with the model

### Transistor loop in CI

The loop bench (`python3 benches/pll_model.py loop`, bench `loop` of `signoff/bamspreadclock.toml`) runs the whole transistor loop at tt, ss_hot and ff_cold, and the five loop rows (lock, lock_slips, lock_typical, lock_typical_slips, model_agreement) come from it. It calls `block_fit` as the model bench does, runs the fit's spread channel at 3.875 GHz in the band that the fit picked for it, and starts from the preset codes where the fitted ring with hold low runs at 3.875 GHz, with a 0.5 ns phase error. mod comes from the RTL by d_cosim. The comparison with the model then runs on the same fit.

- **Deck.** `benches/loop.sp` ties each code bit (band, icp and nsel) to the rail it names through 1 Ω, as the settling deck does, where each bit had a voltage source of its own. pd and hold go straight to vss at the core's instance, so no source branch sits on a gate. The reference still comes from its source through 200 Ω. The deck runs at reltol = 2e-3 (below).
- **Run length.** ngspice runs the deck in its pipe mode, and the bench pauses it with the commands of `benches/loop_pause.txt` every 100 ns, then every 8 ns from the shortest run on. At each of the later pauses the bench reads the run so far and ends it at the first pause at which the settling rule is decided, that is, the run has settled and goes on 200 ns after it. The shortest run is the agreement window with the six reference cycles that its replay needs, or the first cycle that the rule's centred mean can take with its 200 ns tail (cycle 32), whichever ends later. No run goes past 600 ns. A paused run differs from a batch run only by the time points at its pauses (a test deck's vctrl within 1 µV).
- **Agreement window.** The window ends where the model's own step response (the model with the start error less the model from the same bits without it) falls and stays below 2 % of its peak, 10 ps of the 0.5 ns start, and it is at most 400 ns. The bench finds it before the run from the RTL's bits: 264 ns at tt, 364 ns at ss_hot and 196 ns at ff_cold (on a19ca11). We take this in place of the first 400 ns of the definition because the step response is over by then. Past the window it holds under 0.06 % of its mean square over the first 400 ns (tt and ff_cold), so the later cycles add only the steady residual of two settled loops, which dilutes the rms term's denominator and inflates the figure (2.47 % over 400 ns against 1.73 % over 264 ns on the recorded settling run). The run then lasts as long as the settling rule needs, and the window sets it only where the step is slow (ss_hot).
- **Step.** 5 ps, 50 steps a ring cycle at 3.875 GHz. Against 4 ps at tt it gave the same settling and slips and moved e_k by 1.4 ps rms (table below).

Before this, the run length came from the model's predicted settling within 15 ps, plus the rule's tail and 40 ns, and at least 424 ns for the 400 ns window. The prediction sat about 100 ns after the transistor's own settling, so on 18d692b the runs took 481 to 514 ns for settling at 129 to 170 ns. Replaying the three 600 ns records of `tests/cases/loop_length_CORNER.json` with pauses gives the same settle_ns as the whole runs at all three corners, with runs of 410.9, 476.9 and 330.9 ns in place of 482.9, 556.9 and 450.9 ns (`tests/test_model_run_length.py`).

Results on the present blocks, schematic, 1x wire loads, `signoff sim signoff/bamspreadclock.toml loop --corner CORNER --out build/runs/final.CORNER` on a19ca11, the three corners side by side at a load average of 2 to 8 on 8 cores shared with other benches. The runs at the default reltol on 59c432f (`--out build/runs/loop.CORNER`) and the first runs on 2259b0a (tt and ff_cold) and 5fbfd89 (ss_hot) gave the same slips and settle_ns, with the CPU in the last rows.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, start vctrl | 5, 0.3361 V | 5, 0.3230 V | 6, 0.3737 V |
| agreement window (ns) | 264 | 364 | 196 |
| slips (lock_slips, 0) | 0 | 0 | 0 |
| settle_ns (lock, at most 1,000) | 157.6 | 173.7 | 129.4 |
| model_error_pct (model_agreement, at most 20) | 1.23 | 1.32 | 1.765 |
| run length (ns) | 361.6 | 389.7 | 337.4 |
| loop run CPU (s), per simulated ns | 643, 1.77 | 641, 1.64 | 679, 2.01 |
| fit for the comparison, probe (s) | 151, 15 | 148, 12 | 148, 17 |
| bench CPU (s, minutes) | 809, 13.5 | 801, 13.4 | 845, 14.1 |
| default reltol on 59c432f: model_error_pct | 1.37 | 1.348 | 1.516 |
| default reltol on 59c432f: loop run, fit, bench CPU (s) | 657, 124, 797 | 584, 110, 703 | 696, 118, 826 |
| first runs: loop run, bench CPU (s) | 682, 799 | 602, 720 | 696, 815 |

settle_ns at tt and ff_cold is that of the runs on 18d692b (157.6 and 129.4 ns) to the cycle, and 4 ns later at ss_hot (169.7 ns there). The ss_hot run ends at its shortest, which its 364 ns window sets. tt and ff_cold end at the first pause that holds 200 ns after their settling, 32 and 8 ns after their shortest.

The bench misses the 12 CPU-minutes aimed at by 1.4 to 2.1 minutes in these runs, and met it only at ss_hot on 59c432f (11.7). The CPU of one run moves with the machine's load by up to a third: the fit's decks, the same in every run, took 110 to 124 s on 59c432f and 148 to 151 s on a19ca11. The closed-loop run takes about 80 % of the bench, and its CPU per simulated ns sits at the top of the 1.5 to 1.9 s/ns seen on the less loaded machine of earlier runs. The fit consists of every band at vmid (35 to 48 s), the five picked bands (28 to 46 s), the drift record (14 to 26 s) and the pump table (19 to 29 s), and the probe takes 8 to 17 s. The fit measures the five bands that the model bench picks, so that the comparison stays on the model bench's own fit; the loop band alone would save about a fifth of the fit.

Step comparison at tt, the same fit and start, `signoff sim ... loop --corner tt` on a copy of 2259b0a with the step set to 4 ps, beside the 5 ps run:

| Maximum step | settle_ns | slips | model_error_pct | e_k rms from settling | last 64 e_k | loop run CPU (s), per ns | bench CPU (s) |
|---|---|---|---|---|---|---|---|
| 4 ps | 157.6 | 0 | 1.417 | 93.97 ps | +14.4 ps | 738, 2.04 | 855 |
| 5 ps | 157.6 | 0 | 1.37 | 94.00 ps | +14.8 ps | 682, 1.88 | 799 |

The two runs' e_k differ by 1.39 ps rms (3.0 ps at most, 0.88 ps on average). A hand run of the deck at tt for 24 ns at 5 ps (`make hand`, ngspice's rusage) took 5,278 accepted time points (4.5 ps on average) and 675 rejected ones, 3.5 Newton iterations a time point, and 90 % of its CPU in device loads. The step is held to 50 steps a ring cycle, so it gives no more than the 8 % above.

Two cuts of the closed-loop run's CPU were tried on hand runs of the deck at tt. trtol = 14 left every time point of the 24 ns run as it was, so the local truncation error does not hold the step back. reltol = 2e-3 took 21 % less CPU than the default over 60 ns with both runs side by side (102 s against 130 s, 45,499 against 51,302 Newton iterations, 593 against 1,607 rejected time points), so the deck now runs at reltol = 2e-3. The bench on a19ca11 (and on a9c99b1, the same deck, with the same figures) against the runs on 59c432f at the default:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| slips, settle_ns, both | 0, 157.6 | 0, 173.7 | 0, 129.4 |
| model_error_pct, default and 2e-3 | 1.37, 1.23 | 1.348, 1.32 | 1.516, 1.765 |
| e_k of the two runs, rms and largest difference (ps) | 0.28, 0.51 | 0.13, 0.28 | 0.58, 1.57 |

The e_k difference lies within that of the 4 ps and 5 ps runs (1.39 ps rms), and the step comparison above was made at the default reltol. The whole runs' CPU does not compare across the two commits, since the load moved the fit's unchanged decks by 22 to 35 %.

- **Failure met: a paused run read the pause before.** The first paused run at tt found the previous pause's marker in the last 64 bytes of its log, so the bench went on without waiting for ngspice and read a raw file one pause old. The paused-run test in `tests/test_loop.py` caught it (a read at 10 ns returned the run to 5 ns). The bench now looks for the marker only in what ngspice wrote after the commands were sent. That run was stopped after its fit (about 160 CPU-s).

### Settling run

`make settle CORNER=...` (`BAMSPREAD_LOOP=settle`, or `--settling`) runs the same bench on the settling deck (`benches/settle.sp`): the detector, pump, amplifier, filter and bias block are transistors, and the ring and divider behavioural, fitted at that corner to the ring with hold low. With the same pauses it took 224 s at tt on 5fbfd89 (`make settle CORNER=tt`, 352.5 ns, settle_ns 148.5, no slip, model_error_pct 2.03), and it stays for design work on the pump and filter. It is not a CI bench, since its ring and divider stand in for the vco and div blocks.

- **Behavioural ring.** The ring runs at the quadratic through the fit at the start voltage and 25 mV either side (f, Kvco and curvature), with the fit's drift. Its divided phase is integrated as its excess over a nominal ramp, and fb is a tanh of the sine of that phase through a 3-fin inverter, the size of the divider's output stage.
- **Behavioural divider.** Each division takes 15 ring cycles, or 16 when the mod latched at its first fb edge was high, as the transistor divider counts.
- **Step.** It runs at 7 ps. It stopped on "Timestep too small" at the branches of the sources that fed hold (5 ps, ff_cold), pd (5 ps, ss_hot) and the pump code bit icp3 (7 ps, tt), so those are tied to their rails, and the tanh drives the fb inverter's gate itself. A run that still stops is made again at 5 ps. Gear at 10 ps moved settle_ns to 208.5 ns at tt and stopped at ff_cold.

Earlier results, schematic, 1x wire loads. The settling runs are `signoff sim signoff/bamspreadclock.toml loop --corner CORNER --out build/runs/settle.CORNER` on 8a6f630, when the settling run was the bench's run; the transistor loop runs are `make loop-transistor` on 18d692b (the target that `make loop` has replaced), with the run length of before.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| transistor loop on 18d692b: slips, settle_ns, model_error_pct | 0, 157.6, 1.508 | 0, 169.7, 2.343 | 0, 129.4, 1.497 |
| transistor loop on 18d692b: run length (ns), loop run CPU (s), bench (min) | 493.6, 1,155, 23.9 | 513.7, 1,115, 23.2 | 481.4, 1,353, 27.4 |
| settling run: slips, settle_ns, model_error_pct | 0, 148.5, 3.031 | 0, 164.5, 4.096 | 0, 128.5, 3.412 |
| settling run: bench CPU (s) | 449 | 459 | 456 |

The current-controlled ring has no head filter, and its only slow node is the 20 kHz bias filter, so with hold low it hardly moves after its start (−0.005 % at ff_cold and −0.001 % at tt over 130 ns on 8b479ed). A drift record within 0.01 % counts as settled, a fitted τ that is negative or longer than the filter's 8 µs is refitted at 8 µs, and a gap of 10 % or a record that misses the fitted curve still fails.

### Agreement on the model bench's own fit

The loop bench measures no ring of its own. `block_fit` in `benches/pll_model.py` builds the fit from the block decks, and both benches call it with the bands of every loop point, so the loop's comparison runs on the model bench's own fit. The ring passes run with hold low at the 8 ps tuning step, as the loop runs the ring, and the slowest band still runs in hold for the ring's start. A run of its own holds the ring at the table point for 2 ns and five windows of 4 ns, and every frequency of both passes is brought to its settled value at its own window's time. The loop's start voltage, the comparison and the settling run's behavioural ring all come from that fit.

model_error_pct is the worse of two terms on that fit, with only a static frequency offset fitted to the run by least squares over the agreement window (above):

- the rms term, the transistor e_k less the model's over the window, over the rms of the step response alone;
- the bandwidth term, in which the offset, the pump gain, R1 and C2 are fitted to the run together and the model's sampled-loop -3 dB bandwidth is compared with that of the fitted loop (`agreement.fitted_run` and `agreement.loop_bandwidth`, with tests of known R1, C2 and pump errors, both orders, the fit's limits and garbled input). It fitted the loop gain alone before, which a filter error can't be mimicked by, so for C2 halved that loop missed the run by 13.3 % of the step rms and its bandwidth was not that of the run's loop.

`tests/test_model_agreement.py` replays the recorded tt settling run (`tests/cases/loop_settle_tt.json`, from `signoff sim signoff/bamspreadclock.toml loop --corner tt --out build/runs/loop.tt` on 507828d) and the recorded tt transistor run of the table above (`tests/cases/loop_transistor_tt.json`, 2259b0a) with planted model errors. Both cases are written by `benches/record_loop_case.py` from a run's `loop_record.json`. Each replay takes the window of the model under test, as the bench would have found it. The settling run is also replayed over the 400 ns of before; the transistor run ends at 361.6 ns, too soon for that.

| Model change | settling run, 400 ns (%) | settling run, its window (%) | window (ns) | transistor run, its window (%) |
|---|---|---|---|---|
| none | 2.47 | 1.73 | 264 | 1.37 |
| pump gain ×0.75, ×1.25 | 24.62, 20.74 | 24.71, 20.68 | 292, 244 | 24.58, 20.83 |
| pump gain ×0.6, ×1.5 | 38.56, 41.43 | 38.60, 41.47 | 320, 228 | |
| R1 ×0.7, ×1.4 | 26.31, 24.78 | 26.35, 24.63 | 248, 284 | 26.26, 24.78 |
| C2 ×0.5, ×2 | 14.93, 18.80 | 14.59 (listed miss), 18.73 | 272, 220 | 14.91, 18.91 |
| mod bits one division late | 115.6 | 93.7 | | |
| mod bits one division early | no filter fits within 0.2 to 5 of the model's, so the comparison stops with an error | the same | | |

The pump and R1 errors read above 20 % over either window, and the window moves none of them by more than 0.2 %. The three 600 ns transistor records of the fourfold ring (`tests/cases/loop_length_CORNER.json`) read 1.38, 1.89 and 4.98 % over 400 ns and 0.98, 1.74 and 2.38 % over their windows of 268, 372 and 188 ns at tt, ss_hot and ff_cold.

With the whole filter fitted, every planted pump or filter error lands on the same loop (9.67 to 9.70 MHz), with a residual of 1.8 to 2.5 % of the step rms. The pump gain 25 % high reads only just above 20 %, and that margin is the loop's own, since the model's bandwidth rises 22.5 %. C2 halved stays in the suite as a listed miss (xfail, strict). Halving the ripple capacitor moves the model's -3 dB bandwidth by 1.95 % and its step response by 13.0 % rms, and with the model's own replay standing in for the run it reads 14.16 %, so no faithful figure of this definition reaches 20 % for it. The analysis and the three attempts are in `doc/attempts/agreement_c2.md`. Replaying the CI run's loop records of 36999bc with this term gives 2.513, 2.938 and 2.84 % at tt, ss_hot and ff_cold, the rms term in each case (bandwidth term 1.53, 2.53 and 1.68 %). The rms term alone read 17 to 18 % for a pump gain 40 % low or 50 % high. A second-order fit to the step response was tried first for the bandwidth term and read only 9.5 % for a pump 25 % low.

At fractional and spread points the loop takes the chord of the charge table over the e_k that the model's own spread run visits (−223.6 to +230.1 ps at tt, −226.8 to +227.3 ps at ss_hot_rlow), not the slope at zero error. Under the seeds this moved (slope, then chord):

| Corner | Least PM (°) | bandwidth_min (MHz) |
|---|---|---|
| tt | 53.24, 53.24 | 7.424, 6.834 |
| ss_hot | 52.00, 52.00 | 6.042, 5.469 |
| ff_cold | 53.26, 52.73 | 7.844, 7.479 |
| ss_hot_rlow (lowest bandwidth) | 49.29, 47.79 | 5.937, 5.45 |
| ff_cold_rhigh | 46.87, 46.87 | 7.062, 6.685 |

Settling runs on 507828d (`signoff sim signoff/bamspreadclock.toml loop --corner CORNER --out build/runs/loop.CORNER`, schematic detector, pump, amplifier, filter and bias around the behavioural ring and divider):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| slips, settle_ns | 0, 148.5 | 0, 164.5 | 0, 128.5 |
| rms term, bandwidth term (%) | 2.47, 1.15 | 2.87, 2.06 | 3.84, 0.18 |
| bench CPU (s) | 524 | 530 | 567 |

- **Drift through band steps.** The drift was first read from the gain band repeated between groups of bands in the first pass. At ss_hot that record slowed by 0.05 % over 51 ns, because each band kicks the ring's bias filter at its own rate, and the refit with the filter's 8 µs made it a −8.7 % gap that kept the settling run from settling (mean 43.4 ps). A fixed point drifts by 0.005 % in 40 ns, so the drift now has its own run, and none is read at any corner.
- **Step.** At ss_hot (on 96a031e) and at ff_cold the 5 ps settling run stopped on "Timestep too small" at the hold switch's branch, so the bench makes such a run again at 4 ps.
- **Transistor loop on the present blocks.** The whole transistor loop was run again on 18d692b (`make loop-transistor CORNER=tt`, then ss_hot and ff_cold, one or two at a time beside other benches at a load of 7 to 9 on 8 cores), with the pd resets, the 16-window lock detector and the fit of `block_fit`. It settled with no slip at all three corners (table above), and its model error on the four-field bandwidth term read 1.50 to 2.34 %. That commit still ran the bench's own band search (115 to 129 s), which the loop bench has since dropped, and the transistor loop's deck still runs at 4 ps with its codes, pd and hold from voltage sources.

The rest of this section describes the transistor loop and its comparison on the rings before the current one.

The loop bench (`python3 benches/pll_model.py loop`, bench `loop` of `signoff/bamspreadclock.toml`) runs `benches/loop.py` at one corner: a band search on the transistor core with vctrl forced and hold high, then the whole core closed in spread mode at 3.875 GHz (N = 15, k0 = 2^19) at a 4 ps maximum step, with mod from the RTL through d_cosim and a 0.5 ns start error. The closed-loop run lasts as long as its settling rule needs, and at most 600 ns (see the run length below). It prints slips, settle_ns and model_error_pct.

The comparison replays the run in the event model (`model/events.py`, unchanged) with the run's own mod bits, one division of retime latency, from the run's own first pair. Its fit comes from block decks at the corner, made by the same bench after the search and before the closed-loop run:

- the pump table, charge a cycle against pin error from the pump deck (`benches/model_pump.sp`) at icp = 11 and the run's start vctrl;
- the ring as the closed loop runs it, from the pump deck's ring mode with hold low and at the loop run's step: one run through eight control voltages of the run's band (the search's five and the start with a point 25 mV either side), and one run of 150 ns at the start voltage that gives the ring's drift.

The drift is fitted as f(t) = f_settled (1 − gap·exp(−t/τ)) from the ring's start. Each curve point is brought to its settled value at its own window's time, the model's ring starts at the share that the drift gives at its own start (1 ns before the run's first reference edge), and the share then settles with τ through the model's bias share, which `model/agreement.py` now sets at the start of both replays. model_error_pct is the rms of the transistor e_k less the model's over the first 400 ns, over the rms of the model's step response alone (the model with the start error less the model from the same bits without it).

#### Run length from the model's prediction

Until the run was paused and ended once decided (above), its length came from the model. The bench replayed the same start in the event model on the comparison's own fit, with the mod bits that the RTL will give (`benches/model_dsm.sv` with the sweep on from its first cycle, behind the four fb edges of the co-simulation wrapper's reset, which matched the recorded bits of the 600 ns runs below at every one of their 149 fb edges). It read the model's settling with the rule's 64-cycle centred mean within 15 ps in place of 25 ps, so that a transistor run whose mean sat up to 10 ps from the model's had settled by then, and stopped the run 240 ns later (the rule's tail and 40 ns of margin), never sooner than 424 ns after its first reference edge. The bench still takes the RTL's bits for the agreement window and prints the first fb edge at which a run's bits differ from them. `tests/cases/loop_length_CORNER.json` holds the three 600 ns runs below (written by `benches/record_loop_case.py`), which the tests now read at every pause of a run with a decided end.

Schematic runs, 1x wire loads, `signoff sim signoff/bamspreadclock.toml loop --corner CORNER --out build/runs/loop.CORNER`. The 600 ns runs were made on a copy of commit d36320b, the shortened ones on copies of commits 74209f5 (tt) and ab3f74d (ss_hot, ff_cold), two at a time. The machine was shared with other runs throughout, at a load average of 6 to 15 on 8 cores, and the CPU seconds of every run here are about 1.5 to 2 times those of the earlier runs below. The CPU before and after should be compared within this table only.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, start vctrl | 10, 0.3640 V | 6, 0.3462 V | 13, 0.3521 V |
| settle_ns of the 600 ns run | 210.9 | 272.9 | 130.9 |
| model settling of the same start and bits, off line from the 600 ns record, within 25 ps and within 15 ps (ns) | 210.9, 246.9 | 276.9, 320.9 | 130.9, 210.9 |
| model settling within 15 ps, predicted by the bench before its shortened run (ns) | 242.9 | 316.9 | 210.9 |
| transistor less model over the 600 ns run, mean and rms (ps) | −2.7, 2.8 | −3.5, 3.6 | −6.4, 6.6 |
| lowest and highest centred mean of the 600 ns run after 100 ns (ps) | −17.1, 25.2 | −13.4, 41.5 | −20.3, 13.6 |
| run length of the shortened run (ns) | 482.9 | 556.9 | 450.9 |
| slips, settle_ns, model_error_pct: 600 ns run | 0, 210.9, 2.622 | 0, 272.9, 2.536 | 0, 130.9, 6.546 |
| slips, settle_ns, model_error_pct: shortened run | 0, 210.9, 2.622 | 0, 272.9, 2.536 | 0, 130.9, 6.546 |
| loop run CPU (s), per simulated ns: 600 ns run | 1,815, 3.03 | 1,606, 2.68 | 2,110, 3.52 |
| loop run CPU (s), per simulated ns: shortened run | 1,374, 2.85 | 1,348, 2.42 | 1,461, 3.24 |
| bench CPU (min), 600 ns run and shortened run | 40.4, 33.5 | 37.9, 33.1 | 46.1, 35.1 |

Every shortened run gave the same slips, settle_ns and model_error_pct as its 600 ns run. The bench's 15 ps prediction sits 32 to 80 ns after the transistor's own settling. The shortened runs simulate 20 %, 7 % and 25 % less than 600 ns at tt, ss_hot and ff_cold, and the load moved the CPU per simulated ns by 6 to 10 % between the two runs of a corner. Read with the rule's own 25 ps, the model gives the transistor's settling exactly at tt and ff_cold and 4 ns late at ss_hot. Its mean sits 3 to 6 ps above the transistors', and the settling time moves in steps of several cycles as the centred mean swings through the 25 ps band (up to +41.5 ps at ss_hot), so the bench keeps the 10 ps allowance. At ss_hot the shortened run saves little, because the run settles late and needs its 200 ns after that. The whole loop bench took 33 to 35 CPU-minutes a corner in these runs, against 38 to 46 for the 600 ns runs. The search (237 to 284 s), the pump table (about 34 s) and the ring with hold low (about 340 s) are the same in both kinds of run.

#### Results

Schematic runs on the fourfold ring, 1x wire loads, `signoff sim signoff/bamspreadclock.toml loop --corner CORNER --out build/runs/loop.CORNER`, the three corners side by side with three to six other runs beside them on 8 cores. settle_ns and slips are from the transistor loop, model_error_pct compares the schematic run with the model fitted at the same corner.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, start vctrl | 10, 0.3640 V | 6, 0.3462 V | 13, 0.3521 V |
| slips (lock_slips, 0) | 0 | 0 | 0 |
| settle_ns (lock, at most 1,000) | 130.9 | 128.9 | 130.9 |
| model_error_pct (model_agreement, at most 20) | 2.991 | 2.979 | 6.817 |
| ring at the start, settled with hold low, and in the search (GHz) | 3.8759, 3.8753 | 3.8707, 3.8755 | 3.8753, 3.8749 |
| ring drift, gap and τ | +0.232 %, 327 ns | +0.069 %, 261 ns | +0.297 %, 138 ns |
| search CPU (s) | 127 | 149 | 134 |
| loop run CPU (s), per simulated ns | 1,004, 1.67 | 885, 1.48 | 1,142, 1.90 |
| pump table and ring with hold low, CPU (s) | 14, 159 | 16, 151 | 14, 162 |
| bench CPU (min) | 22.0 | 20.4 | 24.5 |

Every corner stays within the loop's 25 CPU-minute budget in these runs. The records of those runs (`tests/cases/loop_run_CORNER.json`, from the ring before its fourfold size) were removed with the comparison fit that they replayed, and `tests/cases/loop_settle_tt.json` takes their place.

#### Runs on the ring before its fourfold size

Schematic runs, `signoff sim signoff/bamspreadclock.toml loop --corner CORNER --out build/runs/confirm.CORNER`, one corner a process, three at once.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, start vctrl | 10, 0.3702 V | 6, 0.3549 V | 13, 0.3583 V |
| slips (lock_slips, 0) | 0 | 0 | 0 |
| settle_ns (lock, at most 1,000) | 130.9 | 264.9 | 130.9 |
| model_error_pct (model_agreement, at most 20) | 3.617 | 3.105 | 5.661 |
| first e_k (ps) | 489.4 | 489.8 | 487.9 |
| rms of the model's step response, first 400 ns (ps) | 116.4 | 133.7 | 103.1 |
| transistor less model over 400 ns, mean and rms (ps) | −4.1, 4.2 | −4.0, 4.2 | −5.7, 5.8 |
| ring at the start, settled with hold low, and in the search (GHz) | 3.8699, 3.8755 | 3.8669, 3.8757 | 3.8742, 3.8749 |
| ring drift, gap and τ | +0.175 %, 222 ns | +0.063 %, 218 ns | +0.330 %, 137 ns |
| search CPU (s) | 134 | 175 | 167 |
| loop run CPU (s), per simulated ns | 1,106, 1.84 | 1,036, 1.73 | 1,293, 2.15 |
| pump table and ring with hold low, CPU (s) | 17, 158 | 19, 165 | 18, 174 |
| bench CPU (min), and the whole command's user and system time | 23.9, 24.1 | 23.6, 23.7 | 27.8, 28.0 |

The same mod bits one division late read 114 %, 99 % and 130 %, and the search's own points in place of the ring with hold low read 26.1 %, 34.6 % and 19.9 % (off line, from the records in `tests/cases/loop_run_CORNER.json`, which `benches/record_loop_case.py` wrote from these runs' `loop_record.json`). The machine's load average was 5 to 7 on 8 cores during the runs.

The comparison's own runs add about three CPU-minutes a corner. The whole bench stays under its 60-minute time-out at every corner but exceeds the loop's 25 CPU-minute budget at ff_cold, and tt and ss_hot sit within 1.5 minutes of it.

#### Ring as the loop runs it

The search measures the ring with hold high (the ring's bias filters shorted) at a 2 ps step. The closed loop runs with hold low at a 4 ps step, where the ring starts slower and then drifts up as its filtered head gate (Rpgate with Cpgate) settles after the ring starts. The time constants below go with the corner's R·C (1 : 1.28 : 0.56 against 1 : 1.44 : 0.64), and the foot bias filter, at 8 µs, is far too slow to give them. The pump benches saw the start of this (0.20 % from hold and 0.12 % from the step at tt). Scratch runs of the pump deck in ring mode, hold low at 4 ps, 46 windows of 10 ns at each first recording's start point, read:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, start vctrl | 10, 0.3702 V | 6, 0.3549 V | 13, 0.3583 V |
| search, hold high at 2 ps (GHz) | 3.8755 | 3.8757 | 3.8749 |
| hold low at 4 ps, 3 to 13 ns (GHz) | 3.8634 | 3.8646 | 3.8624 |
| hold low at 4 ps, 453 to 463 ns (GHz) | 3.8697 | 3.8671 | 3.8750 |
| fitted over 463 ns: gap, τ | 0.210 %, 291 ns | 0.092 %, 371 ns | 0.353 %, 164 ns |
| fitted over the bench's 150 ns: gap, τ | 0.175 %, 222 ns | 0.063 %, 218 ns | 0.330 %, 137 ns |
| Kvco at the start, search and hold low (GHz/V) | 2.368, 2.366 | 1.841, 1.836 | 2.838, 2.846 |
| CPU of the 463 ns run (s) | 466 | 437 | 508 |

The transistor run's own vctrl shows the same drift. At tt its 50 ns mean fell from 374.5 mV (100 to 150 ns) to 371.3 mV (550 to 600 ns), which is 0.2 % of frequency at the band's gain, while the profile's sweep accounts for 0.2 mV. The gain with hold low matches the search's within 0.5 % at every corner, so only the frequency needed the new measurement. Over the first 400 ns the loop's vctrl stays within −15 to +21 mV of the start at every corner, inside the ±25 mV points.

The 150 ns fit underestimates τ against the 463 ns fit, but the model figure moves by at most 0.5 % between the two (tt 3.6 % against 3.2 %, ss_hot 3.1 % against 2.7 %, ff_cold 5.7 % against 5.5 %, from the first recordings with scratch ring runs). We keep the shorter run, because the long one would add about 5 CPU-minutes a corner.

#### Failures met

We first recorded each corner with the bench as it stood (`signoff sim signoff/bamspreadclock.toml loop --corner CORNER --out build/runs/loop.CORNER`, with only the record file added). It read model_error_pct = 201.2 at tt and 202 at ff_cold, and stopped at ss_hot. We then replayed those runs off line from their records, one fix at a time.

| Step | tt | ss_hot | ff_cold |
|---|---|---|---|
| bench as it stood | 201.2 % | "the search points do not rise with vctrl" | 202 % |
| start error from the run's first pair | 26.1 % | 34.6 % (with the duplicate fix) | 19.9 % |
| ring with hold low at 4 ps, 3 to 32 ns | 11.9 % | 7.7 % | 17.7 % |
| and its drift over 150 ns | 3.6 % | 3.1 % | 5.7 % |

- **Start error of the wrong sign.** `loop.run` gives the start error as the first ref edge less the first fb edge of the probe run (−0.5 ns), while the model takes fb less ref (+0.5 ns, e_k's sign). The model stepped the other way, which reads close to 200 %. The comparison now takes the run's first pair, e_k[0] (489.4 ps at tt, 489.8 ps at ss_hot, 487.9 ps at ff_cold), which is also where the model's first fb edge must land.
- **A voltage measured twice.** At ss_hot the band picked (6) is one of the coarse bands, so the coarse run and the tuning run both measured it at vmid (3.83395 and 3.83401 GHz), and the sorted search points held one voltage twice. The later row now counts, as in the cycles bench.
- **Ring 0.3 % slow against the search.** With the sign fixed, the transistor fb edges fell behind the model's by about 10 ps a cycle for the first five cycles and the difference peaked at 70 ps at tt. This is the ring with hold low at the loop's step, about 0.3 % slower at the start than the search's hold-high points at 2 ps. The comparison measures the ring that way.
- **Ring drift with hold low.** With the hold-low ring from its first 30 ns the difference still averaged −10 to −17 ps over 400 ns, much like the 15 ps that the model's first comparison left unexplained on the first ring. The loop's vctrl falls through the run because the ring drifts up with τ of 140 to 370 ns. The model now follows the measured drift through its bias share.

Checked and found sound:

- Divider latency. The transistor divisions (fb edge to fb edge times 3.875 GHz) follow the mod bits one division late with a correlation of 0.998 to 0.999 at every corner, against −0.20 to −0.23 for no latency or two. Division 0 counts 15 at every corner, as the replay's leading zero assumes.
- Pump table. It rises with the error and crosses zero at −3.5 ps (tt), −5.6 ps (ss_hot) and −1.7 ps (ff_cold).

#### Open

- The model still sits about 4 to 6 ps above the transistors (the mean of the difference over 400 ns). The pump table is not the cause: at tt a scratch table at a 2 ps step crossed zero at −3.57 ps against −3.52 ps at the bench's 5 ps, and the model figure moved from 3.62 % to 3.55 %. About half of it is the loop run's own 4 ps step. Scratch runs of the whole bench with the loop run and the ring runs at 2 ps (`loop.run` with step = 2 ps from a script, on the confirming runs' header and cells) gave the figures below. The bench keeps 4 ps, which meets the row with margin.

| 2 ps scratch run | tt | ff_cold |
|---|---|---|
| slips, settle_ns | 0, 130.9 | 0, 130.9 |
| model_error_pct | 1.96 | 2.82 |
| transistor less model over 400 ns, mean and rms (ps) | −2.2, 2.3 | −2.8, 2.9 |
| mean of the last 64 e_k, 2 ps and 4 ps (ps) | −11.1, −15.4 | −6.7, −11.1 |
| rms of e_k, 2 ps run less 4 ps run (ps) | 6.9 | 5.2 |
| ring drift, gap and τ | +0.144 %, 227 ns | +0.260 %, 126 ns |
| loop run CPU (s), per simulated ns | 1,190, 1.98 | 1,230, 2.05 |
| ring with hold low CPU (s), bench CPU (min) | 216, 25.9 | 222, 26.8 |

The 2 ps loop runs cost about as much CPU as the 4 ps confirming runs (1,106 and 1,293 s), where the ring's step comparison found a factor of two on the first design, so the loop's step can be revisited. The machine was shared in both cases, and CPU moves by up to a quarter with its load.

- At ff_cold the difference shows a hump of about −10 ps near the tenth cycle (−5 ps at 2 ps). The tuning branch's own settling (about six ring cycles after a step of vctrl) is not in the model, which takes the ring's frequency as a function of vctrl alone. It was not modelled.
- The drift is measured at the start voltage only and taken to scale every point of the curve.
- On the ring before its fourfold size, under a heavier load, the bench exceeded the loop's 25-minute budget at ff_cold (27.8 CPU-minutes); the comparison's ring runs account for about three minutes a corner. The CPU of one run moves with the machine's load by a quarter or more.
- The run length's 10 ps allowance and 40 ns margin rest on one start a corner at tt, ss_hot and ff_cold. The loop bench was not run at ss_hot_rlow and ff_cold_rhigh, where its rows are not judged.
- Even shortened, the loop bench took 33 to 35 CPU-minutes a corner on the shared machine, over its 25-minute budget. On the less loaded machine of the earlier runs (22.0, 20.4 and 24.5 CPU-minutes at 600 ns) the same lengths would come to an estimated 19 to 20.

### Runs on the ring before its fourfold size

loop bench, `signoff sim signoff/bamspreadclock.toml loop --corner ss_hot,ff_cold -j 2` and `--corner tt`, on that ring with the comparison as it then stood: 600 ns in spread mode at 3.875 GHz (N = 15, k0 = 2^19), mod from the RTL through d_cosim, a 0.5 ns start error, and a 4 ps maximum step.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl at the start | 10, 0.3702 V | 6, 0.3549 V | 13, 0.3583 V |
| Kvco at the start (GHz/V) | 2.38 | 1.87 | 2.82 |
| settle_ns (lock, at most 1,000) | 130.9 | 264.9 | 130.9 |
| slips (lock_slips, 0) | 0 | 0 | 0 |
| rms of e_k from settling (ps) | 92.5 | 89.5 | 93.7 |
| mean of the last 64 e_k (ps) | −15.4 | −13.0 | −11.1 |
| search CPU (s) | 183 | 235 | 211 |
| loop run CPU (s), per simulated ns | 1,568, 2.61 | 1,353, 2.25 | 1,879, 3.13 |
| bench CPU (min) | 29.6 | 26.8 | 35.2 |

The same benches with the 6.66 kΩ filter and uniform settling in the search, run earlier with the machine less loaded (`--corner tt,ss_hot,ff_cold -j 3`), gave 130.9, 252.9 and 130.9 ns with no slip, loop runs of 1,248, 1,112 and 1,521 s (2.08, 1.85 and 2.53 s/ns) and benches of 23.2, 21.2 and 28.0 CPU-minutes. The CPU of one run moves by up to a quarter with the load of the machine. In the later runs every corner exceeded the 25-minute budget and ff_cold exceeded 30 minutes (35.2 CPU-minutes). In the earlier runs tt and ss_hot stayed within it and ff_cold took 28.0, since its fast edges cut the time step most. The 21-segment search of the first design took 303 to 319 s, the six-band search takes 129 to 235 s.

Step comparison at tt, same design and search (6.66 kΩ filter, band 10 at 0.3702 V), a 2 ps run by hand beside the bench's 4 ps run:

| Maximum step | settle_ns | rms of e_k from settling | rms of e_k, whole run | last 64 e_k | loop run CPU |
|---|---|---|---|---|---|
| 2 ps | 130.93 | 91.89 ps | 113.29 ps | −10.9 ps | 2,498 s (4.16 s/ns) |
| 4 ps | 130.93 | 92.38 ps | 112.85 ps | −15.1 ps | 1,248 s (2.08 s/ns) |

settle_ns agrees to 0.01 % and the rms of e_k to 0.5 %, so the bench keeps 4 ps. The two runs' e_k differ by 6.7 ps rms (17.3 ps at most), and their static offsets by 4 ps.

benches/loop.py holds the loop's decks and runs for `benches/pll_model.py`: `probe` sets the reference edge for the start error, and `closed_loop` returns a record of the run with e_k and its ref edges, slips, mod bits, edges, run end, CPU seconds, step and settling.

## Phase-domain model

The model bench (`python3 benches/pll_model.py model`) fits the loop at each corner from its own block decks and then runs the event model, the sampled loop, the noise estimate and the RTL around the model on that fit. Every number comes from a simulation that the bench makes at the corner it is given, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Random jitter and phase noise are estimates from simulated sensitivities and device noise. All figures below are model figures, fitted to the schematic with 1x wire loads, on the present ring (fourfold ring fed by the bias block, MOS-capacitor bank, tuning mirrors of 3 and 5, R1 6.3 kohm, C1 16.6 pF, C2 1.66 pF). They come from `signoff sim signoff/bamspreadclock.toml model --corner CORNER --out build/runs/model.CORNER`, the three corners side by side on one core each.  The tables of the ring before its fourfold size, where they are kept, say so.

### Results and CPU on the current-controlled ring

Model bench, `signoff sim signoff/bamspreadclock.toml model --corner CORNER --out build/runs/final2.CORNER` on 6410942, two at a time on a shared 8-core machine. Every figure comes from the model fitted to the schematic's block decks at that corner, and jitter is an estimate from simulated sensitivities and device noise.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| jitter_integer (ps, at most 5) | 3.000 | 3.495 | 2.407 | 2.317 | 3.587 |
| jitter_spread (ps, at most 20) | 6.756 | 5.356 | 8.525 | 6.240 | 6.350 |
| phase_margin (°, at least 45) | 53.23 | 51.88 | 53.25 | 49.30 | 46.77 |
| bandwidth_min, bandwidth_max (MHz, 4 to 16) | 7.481, 13.11 | 6.076, 10.23 | 7.829, 14.90 | 5.940, 10.11 | 6.776, 13.76 |
| cold start (µs), mode-switch slips, spread (%) | 7.301, 0, 0.5002 | 7.301, 0, 0.5002 | 7.301, 0, 0.5002 | 7.297, 0, 0.5002 | 7.305, 0, 0.5002 |
| CPU (s) | 520 | 675 | 707 | 652 | 688 |

Phase margin is least at ff_cold_rhigh (46.77°, set by seed 3 at 1.296 times the nominal loop gain) and bandwidth_max highest at ff_cold (14.9 MHz, seed 3 at 1.249 times, integer 18). If bandwidth_max moved past 16 MHz, R1 about 10 % lower would be the first change, with phase margin checked again at ff_cold_rhigh.

The bench took 1,062 CPU-seconds at tt and could not finish at ff_cold. There the noise deck's operating points diverged under source stepping, and the deck would have ended on its error lines after hours. Direct iteration never converges in that deck, because the band capacitors' internal nodes are singular at the first junction guess, so the deck skips it and steps gmin dynamically by a factor of 2. That converged at all 481 points at tt and ff_cold, within 5e-6 of source stepping. A point that falls back to a transient operating point is refused, since that ends before the ring bias filter settles. Every other part was shortened without changing a row's definition:

- The tuning passes run at an 8 ps step, which moved the bands at vmid by 0.16 % at most, and no segment steps vctrl down (vmid pass 138 to 49 s, picked bands 120 to 43 s at tt).
- The kicks follow the kicked channel's own cycle (84 to 61 s).
- The seeds' ring gain comes from a 0.8 ns start and three periods of settling at 8 ps, which moved the 20 ratios by −0.14 to +0.67 % at tt (349 to 140 s).
- The pump codes are one dc sweep, within 2e-5 of a full operating point at each code (71.5 to 20 s).
- Spread on and off runs with the first pair only, and a ring run without an operating point is rerun once with a gmin factor of 2, which seed 20 at ff_cold_rhigh needs. At a corner where a ring deck's log shows gmin stepping failing before source stepping succeeds (ss_hot and ss_hot_rlow), the later ring decks and the noise deck skip gmin stepping, and a deck that then fails runs again the old way (CPU below).

Against the slow bench at tt, jitter_integer moved from 2.883 to 3.000 ps because the kicks sample the ISF at other phases, the bandwidths by about 2 % and phase margin by 0.4 %. The bench stays above the 7 CPU-minutes we aimed at. Its largest parts are the seeds' ring gain (140 to 222 s), the noise deck (83 to 190 s), the cold start and mode switches (74 to 106 s) and the kicks (about 60 s).

The tables below come from the rings before the current one.

### Figures

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| jitter_integer_ps | at most 5 | 3.31 | 4.14 | 2.84 |
| jitter_spread_ps | at most 20 (stretch 15) | 6.70 | 5.53 | 9.28 |
| phase_margin_deg | at least 45 | 54.73 | 54.22 | 55.43 |
| bandwidth_min_mhz | at least 4 | 8.50 | 6.23 | 10.63 |
| bandwidth_max_mhz | at most 16 | 11.19 | 8.39 | 13.70 |
| lock_time_us | at most 20 | 7.297 | 7.301 | 7.297 | 7.297 |
| mode_switch_slips | 0 | 0 | 0 | 0 |
| spread_pct | 0.45 to 0.55 | 0.5004 | 0.5003 | 0.5005 |

Every figure is printed at every corner, and every row is met. On the ring before its fourfold size jitter_integer_ps read 8.24, 10.06 and 6.58 ps (see the design findings).

The same ring with the ring decks laid out from its own periods and the margin and bandwidths judged under the mismatch seeds (below) gave these, from copies of commit ab3f74d (ss_hot on 7a3fdab, whose benches are the same, and ff_cold on 7528487, with the pump codes deck's convergence fix below):

| Figure | Limit | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|---|
| jitter_integer_ps | at most 5 | 3.439 | 4.219 | 2.845 | not printed | 4.84 |
| jitter_spread_ps | at most 20 (stretch 15) | 6.759 | 5.556 | 9.376 | not printed | 6.938 |
| phase_margin_deg | at least 45 | 49.95 | 50.21 | 45.63 | not printed | 25.48 |
| bandwidth_min_mhz | at least 4 | 4.048 | 3.363 | 4.836 | not printed | 2.64 |
| bandwidth_max_mhz | at most 16 | 16.44 | 11.37 | 22.98 | not printed | 32.4 |
| lock_time_us | at most 20 | 7.297 | 7.301 | 7.297 | not printed | 7.301 |
| mode_switch_slips | 0 | 0 | 0 | 0 | 0 | 0 |
| spread_pct | 0.45 to 0.55 | 0.5002 | 0.5002 | 0.5003 | not printed | 0.5002 |

On the nominal netlist the margin and bandwidths at tt, ss_hot and ff_cold are as before (55.01 deg and 8.17 to 10.78 MHz, 54.56 deg and 5.99 to 8.08 MHz, 55.42 deg and 10.59 to 13.69 MHz) and at ff_cold_rhigh they read 47.52 deg and 5.22 to 13.25 MHz. Under the seeds bandwidth_max_mhz fails at tt and ff_cold, bandwidth_min_mhz at ss_hot, and the margin and both bandwidths at ff_cold_rhigh. At ff_cold_rhigh the integer jitter is 4.84 ps (integer 14, ring 4.80 ps), and the ring's gain from the ISF reads 21 % above the tuning curve (3.342 against 2.762 GHz/V), against 1.5 % below it at tt in the same runs, so the ring's share there is the least certain.

At ss_hot_rlow the bands at vmid run from 6.290 to 4.145 GHz, so no band reaches 3.5, 3.75 or 3.875 GHz inside the control window. The bench says so for each of the 21 points outside their band's window and for the noise channels integer 14, integer 15 and 3.875 GHz, and leaves phase margin and bandwidths, integer and spread jitter, spread_pct and lock_time_us unprinted, each with its reason on stderr. The cold starts at integer 14, integer 15 and spread 15.5 end in cal_fail, the mismatch seeds are not run, and integer 16 to 18 lock with 2.46 to 2.67 ps of integer jitter. Only mode_switch_slips is printed, on the fit scaled to put each pair midway between two bands.

### Block decks

| Deck | Blocks | What it gives |
|---|---|---|
| `benches/model_ring.sp`, slowest band | bias (with its pump and amplifier loads), vco in hold, clkbuf, 20 fF spine, divider | band 15 at vmid, which lays out the first transient |
| `benches/model_ring.sp`, first transient | as above | every band at vmid, Kvco at bands 7 and 8 from vmid ± 25 mV, divider delay, ring start |
| `benches/model_ring.sp`, second transient | as above | the picked bands at five points from 0.2 V to vdd - 0.2 V, the middle point taken from the first transient |
| `benches/model_ring.sp`, third transient | as above | one settled cycle at each noise channel, then 30 charge kicks of 1.6 fC into n1 at 3.875 GHz |
| `benches/model_pump.sp` | pfd, cp, cp_amp, lpf, bias | charge a cycle against pin phase error (-600 to 600 ps, 15 points), reset width, ref to up and fb to dn delays, unit current, filter element values |
| `benches/model_pump_dc.sp` | cp, cp_amp, lpf, bias | UP and DN current against vctrl, vmid, hold switch resistance, the bias block's operating point |
| `benches/model_pump_codes.sp`, nominal and 20 seeds | cp, cp_amp, lpf, bias | UP and DN current and the unit current at every code the loop uses (icp 10 to 14), vctrl at vmid |
| `benches/model_ring.sp`, nominal and 20 seeds | as the ring transients | the ring's gain at the locked band and vctrl of 3.875 GHz, from vctrl ± 25 mV |
| `benches/model_noise.sp` | bias, cp, cp_amp, lpf, vco | `.noise` of the ring at 18 bias points of its cycle, small-signal tests of its three shared bias nodes, pump noise with the sources steered to vctrl and to dump |
| `benches/model_dsm.sv` | RTL profile and modulator in Icarus | the fraction word and the mod bit of every fb cycle |
| `model/rtl.py` | `sscg_ctrl` in Icarus under cocotb, around the event model | cold starts and mode switches |

The reference is driven through 200 ohm with 20 ps edges and fb through an inverter of the divider's output size. The ring decks run in hold, as the band search does, and step band and vctrl with 40 ps ramps. Each segment then settles for 1.2 ns or three of its own periods, whichever is longer, and for 2.6 ns or six periods after a step of vctrl down, since the tuning branch undershoots on a step down. Its window then holds three periods. The periods are those of a lower bound of the segment's frequency. The first transient takes the slowest band at vmid for every segment, from a short run of band 15 that is itself laid out for a 1.5 GHz ring. The picked bands take their own frequency at vmid, lowered below vmid by 1.5 times the relative gain of bands 7 and 8, and the kicks and the seeds take their channel's frequency (0.8 of it for a seed). The fixed 0.8 ns windows of the three first corners held five periods in all at the slowest band of ff_cold_rhigh (2.34 GHz), fewer than the six a window needs. The frequency of a window is read from the rising and falling crossings of out, n1, n2 and n3, and all crossing sets must agree within 0.3 %. The filter's R1, C1 and C2 are printed by ngspice from the netlist the bench is given, so a change in `spice/lpf.sp` moves the model.

The noise deck holds the three ring nodes with sources, so no load past the gate of the vco's own output stage reaches n1. The clock buffer is therefore left out of that deck (the ring transients keep it).

The band the search picks for a target is the band whose frequency at vmid is nearest to it, which is where the successive approximation and its check of the end code's other neighbour leave the search. The search aims at the middle of a channel's range.

### Fit

`model/fits.py` holds the fit, which is written to `fit.json` in the run folder. Bands whose curve was not measured take the shape of the nearest measured band, scaled to their own frequency at vmid, and `measured_bands` lists the others. `tests/cases/fit_tt.json` is `build/runs/model.tt/spec/model/tt/fit.json` of the tt run above, copied as it is; its `source` field names the command. The logic bench reads it through `tests/cases/logic_cases.json`, and `signoff sim signoff/bamspreadclock.toml logic --corner tt --out build/runs/logic` on it gave 34 checks, 0 failures and 0 reset unknowns (39.3 CPU seconds of cases).

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| bands at vmid (GHz) | 5.633 to 3.271 | 4.834 to 2.870 | 6.653 to 3.665 |
| unit current (µA) | 2.489 | 2.015 | 3.173 |
| reset width (ps) | 41.8 | 56.5 | 32.4 |
| up and dn delays (ps) | 23.9, 21.4 | 30.3, 28.1 | 19.5, 17.2 |
| divider delay (ps) | 129.1 | 180.4 | 95.5 |
| R1, C1, C2 | 6.30 kohm, 16.60 pF, 1.660 pF | 7.56 kohm, 19.92 pF, 1.992 pF | 5.04 kohm, 13.28 pF, 1.328 pF |
| hold switch (ohm) | 3044 | 3811 | 2355 |
| ring bias filter, open (µs) | 8.21 | 11.84 | 5.25 |
| ring start in hold (ns) | 0.081 | 0.096 | 0.431 |

Each band's curve is the least-squares cubic of its five points, and the fit is refused where a cubic misses its own points by more than 1 %. At ff_cold_rhigh the picked bands are nearly flat from 0.2 to 0.28 V (0.5 to 0.8 GHz/V) and steep above (up to 5.5 GHz/V), so their cubics dip near 0.2 V (falling up to 0.225 V at band 1) while missing their points by at most 3.9 MHz. A point is therefore solved only where its frequency lies between the curve's values at the window's ends and the curve rises through it exactly once, so a frequency inside such a dip is refused. The bench prints the voltage up to which each picked band's cubic falls.

### Loop, phase margin and bandwidth

`model/loop.py` is the exact sampled loop. The charge gain is the slope of the measured table at its zero-charge error, and Kvco is the fitted curve's slope at each point's own vctrl. Bandwidth is the first -3 dB point of reference phase to output phase. The 51 points are every integer channel, every spread channel on the 50 MHz grid with 3.875 GHz added (both ends of each sweep), and both ends and the sweep bottom of each pair NINT, NINT + 0.9 for NINT 14 to 17, each at the band the search picks for it. A point outside its band's control window would be listed on stderr, and none of the three figures would then be printed. All 51 points are held at every corner.

| Corner | Bands used | vctrl (V) | Kvco (GHz/V) | Least PM, sampled (point) | Bandwidth (MHz) |
|---|---|---|---|---|---|
| tt | 6 to 13 | 0.283 to 0.409 | 2.17 to 2.77 | 54.73 deg (integer 18) | 8.50 to 11.19 |
| ss_hot | 2 to 9 | 0.260 to 0.421 | 1.60 to 2.10 | 54.22 deg (integer 18) | 6.23 to 8.39 |
| ff_cold | 9 to 15 | 0.307 to 0.426 | 2.65 to 3.29 | 55.43 deg (switch 14 to 14.9, spread top) | 10.63 to 13.70 |

The continuous loop reads 0.1 to 0.5 degrees more than the sampled one. The lowest bandwidth is at the spread top of the pair 14 to 14.9 and the highest at integer 18 at every corner.

We also checked by hand how the margin and bandwidth move when R and C spread independently by 20 %, on the tt fit of the ring before its fourfold size, over the integer channels and both ends of the 3.875 GHz sweep. The unit current follows R, so the pump current and the charge table fall as R rises.

| R | C | Least PM | Bandwidth |
|---|---|---|---|
| 0.8 | 0.8 | 54.7 deg | 9.37 to 11.54 MHz |
| 0.8 | 1.2 | 55.0 deg | 9.05 to 11.14 MHz |
| 1.0 | 1.0 | 54.8 deg | 9.02 to 11.09 MHz |
| 1.2 | 0.8 | 55.0 deg | 9.05 to 11.14 MHz |
| 1.2 | 1.2 | 51.6 deg | 8.67 to 10.48 MHz |

### Mismatch in the loop's gain

The bench now judges every point of every seed at its own band, lock, counts and trim, as Calibrated loop describes, and writes `calibration.json` in place of `mismatch.json`. What follows is the untrimmed judgement it made before, with the runs that gave it.

Phase margin and both bandwidths were also judged under the 20 mismatch seeds of `benches/mismatch.py` (seeds 1 to 20, delvtrand of 20 mV/√nfin on each of the 107 devices of bias, cp, cp_amp and vco). For each seed, and for the nominal netlist in the same decks:

- the pump current at every code that the loop uses (icp 10 to 14) is the mean of the UP and DN currents into vctrl held at vmid, from one DC deck (`benches/model_pump_codes.sp`) that steps through the codes;
- the ring's gain is read at the band and vctrl at which the nominal fit runs at 3.875 GHz, from one short transient of the ring at that vctrl less and plus 25 mV.

A seed's loop at each of the 51 points is the nominal loop with its charge gain scaled by the seed's pump ratio at the point's code and its Kvco scaled by the seed's ring ratio. The one ring ratio stands in for every point, and the pump ratio at vmid for every vctrl. The seed's own ring runs at another frequency at that vctrl (0.70 to 1.40 of the nominal at tt), so on the chip it would lock at another vctrl or band, and the ratio at the nominal point is only an estimate of its gain there. The seed of least loop gain is the one lowest at any code, and the seed of most loop gain the one highest at any code. bandwidth_min_mhz is the lower of the nominal's and the least-gain seed's, bandwidth_max_mhz the higher of the nominal's and the most-gain seed's, and phase_margin_deg the lowest of the nominal's and both seeds'. The margin is taken at both seeds because above the filter's optimum it falls with more gain, and the most-gain seed gave the least margin at tt, ss_hot and ff_cold_rhigh, the least-gain seed at ff_cold. The bench prints every seed's ratios and the three figures with their seed numbers on stderr, and writes `mismatch.json`.

Spread over the seeds, model figures fitted to the schematic, from `signoff sim signoff/bamspreadclock.toml model --corner CORNER --out build/runs/model.CORNER` on copies of commit ab3f74d (ss_hot on 7a3fdab, ff_cold on 7528487). The seeds' runs at tt and ff_cold_rhigh are the same as on 74209f5 and 8fbe639. The margin and bandwidths of every seed were computed off line from each run's `fit.json` and `mismatch.json` with the bench's own functions.

| | tt | ss_hot | ff_cold | ff_cold_rhigh |
|---|---|---|---|---|
| unit current over the nominal, lowest to highest (σ) | 0.544 to 1.379 (0.23) | 0.606 to 1.307 (0.19) | 0.482 to 1.454 (0.27) | 0.452 to 1.512 (0.30) |
| pump current over the nominal at icp 11 (σ) | 0.464 to 1.605 (0.32) | 0.546 to 1.464 (0.25) | 0.395 to 1.747 (0.39) | 0.363 to 1.862 (0.44) |
| ring gain over the nominal (σ) | 0.954 to 1.062 (0.028) | 0.898 to 1.150 (0.059) | 0.897 to 1.088 (0.048) | 0.731 to 5.09 (0.98) |
| ring frequency at the nominal vctrl over the nominal's (σ) | 0.696 to 1.397 (0.20) | 0.763 to 1.278 (0.15) | 0.631 to 1.532 (0.26) | 0.634 to 1.634 (0.29) |
| loop gain over the nominal, least and most (seed) | 0.451 (3), 1.693 (18) | 0.528 (3), 1.531 (18) | 0.389 (3), 1.848 (18) | 0.454 (3), 4.47 (8) |
| least phase margin over the 51 points: nominal, seeds | 55.01, 49.95 to 55.70 deg | 54.56, 50.21 to 55.66 deg | 55.42, 45.63 to 55.56 deg | 47.52, 25.48 to 53.13 deg |
| least bandwidth: nominal, seeds | 8.17, 4.05 to 12.25 MHz | 5.99, 3.36 to 8.38 MHz | 10.59, 4.84 to 17.19 MHz | 5.22, 2.64 to 17.58 MHz |
| most bandwidth: nominal, seeds | 10.78, 5.28 to 16.44 MHz | 8.08, 4.55 to 11.37 MHz | 13.69, 6.05 to 22.98 MHz | 13.25, 7.02 to 32.40 MHz |
| phase_margin_deg, bandwidth_min_mhz, bandwidth_max_mhz printed | 49.95, 4.048, 16.44 | 50.21, 3.363, 11.37 | 45.63, 4.836, 22.98 | 25.48, 2.64, 32.4 |

On the present design the seeds move the pump current far more than its unit current (seed 3 at tt: unit 0.93, pump 0.46), so the pump array's own mirror dominates, and they move the ring's frequency at a fixed vctrl by 24 to 53 % either way (up to 63 % at ff_cold_rhigh). At tt, ss_hot and ff_cold the ring's gain moves by at most 15 %, but at ff_cold_rhigh it moves by up to five times (seed 8, whose filtered vbias sits 10 mV low and pgate 23 mV high). Why the gain moves so far there was not looked into. bandwidth_max_mhz fails its 16 MHz at tt and ff_cold (seed 18), bandwidth_min_mhz its 4 MHz at ss_hot (seed 3), and at ff_cold_rhigh all three rows fail (seed 3 and seed 8). These are the mirror mismatch failures that the design review found, which the pump and bias redesign addresses.

On the present bias (Iu delivered through an 80-fin copy and divided by eight in the pump, see the reference in the pump and bias section) the seeds give the following. Model figures fitted to the schematic, `signoff sim signoff/bamspreadclock.toml model --corner CORNER --out build/runs/model.CORNER` on 92c2d27 or b05e3cf (a comment apart), two at a time with a load average of 6 to 9 on 8 cores. Ratios are seed over nominal at icp = 12, the loop gain is the pump ratio times the ring ratio, and the margin and bandwidths of every seed come off line from each run's `fit.json` and `mismatch.json` with the bench's own functions (its nominal and extreme seeds agree with the bench's print to the last digit).

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| Iu, least to most (σ) | 0.925 to 1.071 (4.20 %) | 0.915 to 1.074 (4.77 %) | 0.930 to 1.070 (4.00 %) | 0.927 to 1.063 (4.03 %) | 0.925 to 1.076 (4.29 %) |
| pump current (σ) | 0.925 to 1.062 (4.50 %) | 0.921 to 1.057 (4.46 %) | 0.924 to 1.083 (4.87 %) | 0.933 to 1.046 (3.81 %) | 0.919 to 1.089 (5.23 %) |
| ring gain (σ) | 0.917 to 1.057 (4.15 %) | 0.967 to 1.027 (1.87 %) | 0.886 to 1.069 (5.38 %) | 0.979 to 1.023 (1.33 %) | 0.867 to 1.084 (6.40 %) |
| loop gain (σ) | 0.849 to 1.049 (4.76 %) | 0.890 to 1.030 (3.78 %) | 0.819 to 1.052 (5.58 %) | 0.925 to 1.035 (3.21 %) | 0.797 to 1.065 (6.41 %) |
| least phase margin: nominal, seeds (deg) | 54.65, 54.30 to 55.58 | 53.22, 52.93 to 54.32 | 54.56, 52.81 to 54.83 | 49.89, 48.72 to 50.31 | 50.41, 49.63 to 53.14 |
| least bandwidth: nominal, seeds (MHz) | 8.05, 6.83 to 8.37 | 5.98, 5.31 to 6.13 | 9.07, 7.53 to 9.44 | 6.16, 5.75 to 6.33 | 8.38, 6.75 to 8.80 |
| most bandwidth: nominal, seeds (MHz) | 11.31, 9.73 to 11.80 | 9.22, 8.30 to 9.45 | 12.28, 10.19 to 12.88 | 9.33, 8.67 to 9.61 | 11.35, 9.40 to 11.88 |
| phase_margin_deg, bandwidth_min_mhz, bandwidth_max_mhz printed | 54.30, 6.826, 11.80 | 52.93, 5.308, 9.45 | 52.81, 7.532, 12.88 | 48.72, 5.746, 9.608 | 49.63, 6.746, 11.88 |
| the same in the CI run of 18b737f | 53.39, 6.855, 12.92 | 51.98, 5.485, 10.15 | 52.69, 7.456, 14.67 | 47.87, 5.478, 10.14 | 47.14, 6.42, 13.51 |
| jitter_integer, jitter_spread (ps, estimates) | 3.028, 6.826 | 3.199, 5.180 | 2.391, 8.756 | 2.356, 6.486 | 3.682, 6.488 |
| CPU (s) | 423 | 344 | 455 | 337 | 397 |

- The pump current's sigma fell from 9.2 % at ss_hot (8b479ed) to 3.8 to 5.2 %, and the loop gain's from 8.2 % to 3.2 to 6.4 %. The loop gain stays within the 4 % we aimed at only at ss_hot and ss_hot_rlow. At the other corners the ring's own gain spreads by 4 to 6 %, and the pump's output pairs give about 4 % of the pump current's (pump section), neither of which the bias sets.
- The one-sigma steps of the reference give 3.98 % on Iu at tt, led by Nsense, and the seeds 2.8 to 4.8 % (the pump-current script and this bench, which draw other values). Nsense sets the floor of this Vgs/R reference, since its share falls only with the root of its fins while its Vgs falls with them.
- Phase margin rose at every corner, most at ff_cold_rhigh (47.14 to 49.63°), because the seed of most gain now carries 1.065 of the nominal loop gain, where seed 3 carried 1.296 in the model runs of 6410942. bandwidth_min fell at ss_hot from 5.485 to 5.308 MHz, where Iu is 7 % lower than with the old reference.

### Jitter

The ring's ISF comes from the third ring transient at 3.875 GHz and is used at every channel. Each device's noise is the short-circuit current that `.noise` gives at n1 with the three ring nodes held at 18 points of one cycle. A device that acts through a node shared by the three stages is found by the noise it leaves there, and its sign at each point comes from a test current into that node. The shared nodes are vbias_filtered, pgate and tune_n (the gate of the three tuning feet). Such a device drives the three stages together, a third of a cycle apart. Every other device is taken once a stage. Pump, bias and filter noise enter as current into vctrl, and every source is shaped by the closed loop and integrated from 100 kHz to 100 MHz. Reference, detector and divider noise are left out, and the bench says so.

As a check of the method, the ISF with the control's transfer gives the ring's gain at 3.875 GHz as 2.264 GHz/V at tt against 2.405 from the tuning curve (-5.9 %), 1.977 against 1.875 at ss_hot (+5.4 %) and 2.701 against 2.856 at ff_cold (-5.4 %). With the bias filter at 2 MΩ and 4 pF the same check read -0.2 %, +6.1 % and -3.0 %, and the jitter 3.45, 4.20 and 2.96 ps.

| Corner | Worst integer channel | ring | filter | pump | bias |
|---|---|---|---|---|---|
| tt | 3.31 ps (3.5 GHz) | 3.26 | 0.51 | 0.23 | 0.16 |
| ss_hot | 4.14 ps (3.5 GHz) | 4.09 | 0.57 | 0.25 | 0.19 |
| ff_cold | 2.84 ps (3.75 GHz) | 2.80 | 0.42 | 0.20 | 0.14 |

The bench also prints the five largest ring sources of the worst channel, each integrated alone through the same loop:

| Corner | Largest ring sources (ps rms each) |
|---|---|
| tt | Rpgate 1.54, Ntune_pd 1.49, Nhead3 1.02, Nfixed3 0.94, Ntune_pm 0.93 |
| ss_hot | Ntune_pd 1.80, Nhead3 1.58, Nfixed3 1.44, Rpgate 1.35, Ntune3 1.16 |
| ff_cold | Rpgate 1.59, Ntune_pd 1.27, Ntune_pm 0.76, Nhead3 0.71, Nfixed3 0.69 |

`doc/plots/phase_noise_tt.png` shows the closed-loop phase noise by source at integer 14, at the 3.875 GHz spread channel and at that channel with the cancellation DAC (below), made by `python3 benches/plot_phase_noise.py build/runs/model_tt/spec/model/tt doc/plots/phase_noise_tt.png` from the `phase_noise.csv` of the tt run on 204a446.

Spread-mode jitter runs the RTL's own 9,300 fb cycles (1,000 at a fixed fraction, then one triangle and a tail) through the event model at 3.875 GHz. The output's cycles at each reference edge, less the ideal clock of the RTL's fraction words, give the timing error, with the lag between word and division chosen by the least residual (one cycle at every corner). The random part is added in rms.

| Corner | Quantization and loop | Random | jitter_spread_ps | spread_pct |
|---|---|---|---|---|
| tt | 5.90 ps | 3.19 ps | 6.70 | 0.5004 |
| ss_hot | 3.84 ps | 3.98 ps | 5.53 | 0.5003 |
| ff_cold | 8.83 ps | 2.85 ps | 9.28 | 0.5005 |

### Spread jitter with the cancellation DAC

The event model carries the DAC as an optional function `dac(n)` of `LoopModel` that gives the charge (C, positive into vctrl) of reference cycle n. The charge goes in as a constant current from `dac_start` after the reference's rising edge (10 ps by default) to its falling edge, and the filter state stays exact between events, as for the pump. Hold steers the DAC away with the pump. `vctrl_at_falls` records vctrl at every falling edge (times in `fall_edges`), so the window from fall n − 1 to fall n holds the pump pulse and the DAC pulse of cycle n, as the sense comparator sees it. Without a DAC the model gives the same fb edges to the last bit.

The bench then finds jitter_spread_cancelled at 3.875 GHz in five steps:

- The qdac decks of `benches/qdac.py` run at the corner with vctrl held at the spread channel's own vctrl, on the nominal netlist and 20 mismatch seeds. Each word's charge is the sum of its legs' charges. The bench keeps the nominal transfer and the seed of worst INL among the 20.
- Each transfer gets its own cancelling gain, at which the DAC's charge equals the pump's. The pump's charge per ring period of phase error is the chord of its measured charge table over the errors that the uncancelled spread run visits, times T_vco at 3.875 GHz. The DAC's is 16 times the slope of its straight line over the codes −16 to 16, which the spread channel uses. G is 256 times their ratio, rounded (`cancel_gain` in the bench, `cancelling_gain` and `gain_word` in `model/cancel.py`).
- `benches/model_dsm.sv` runs the RTL with the cancel logic frozen at G and prints dac_sign and dac_code with each fb cycle. The bench checks that the words and bits are those of the uncancelled run.
- The code printed at fb edge j fires in the reference cycle that fb edge meets. The bench runs the nominal transfer with the codes shifted by −2 to +2 reference cycles and keeps the shift of least residual, then runs the worst-INL transfer at that shift.
- Each transfer then gets its calibrated gain, where the sign-sign LMS settles (below), and the model runs again through the RTL's codes at that gain.

The residual is taken as for jitter_spread, with the profile removed and the rms taken from 100 kHz to 100 MHz, and is combined in rms with jitter_spread's random part. The figure is the worst at the calibrated gain, over the two transfers and both sensed parities. The DAC's own device noise is not in the random part. Random jitter is an estimate from simulated sensitivities and device noise.

#### Calibrated gain

The LMS moves G by sgn(s~[n])·(sense_sign ? +1 : −1) on every other reference cycle, so it settles where the mean move is zero:

Σ_n sgn(s~[n]) · erf(Δv[n](G) / (σ√2)) = 0,

with Δv[n] the vctrl step from the falling edge before the code's pulse to the one after it and σ the comparator's input-referred noise. `calibrated_gain` in `model/cancel.py` solves this by bisection over the LMS's limits (128 to 384) and rounds to the RTL's word. It takes Δv[n](G) as the straight line through two runs, and it fails when the sum does not fall through zero as G rises, because the LMS then runs to a limit. The pump's charge lies near the reference edge and the DAC's is spread over the high phase, about 1 ns later on average, so the filter weights them unequally (vctrl relaxes through R1 with τ = R1·C1·C2/(C1 + C2)), and the balance lies below the cancelling gain.

- sgn(s~[n]) comes from the words and bits, as qcancel's capture holds it (`residues` and `code_signs`). Every code that is not 0 must carry that sign, which the bench checks on every RTL table. About 6 % of the codes in the triangle are 0 with s~ not 0 (at tt, G = 248), and these windows still vote.
- The sensed windows are every other one of the triangle's 8,000 fb cycles. model_dsm's RTL holds vctrl for the codes of even cycles. In the loop the parity follows the cycle where lock is asserted, so the bench solves both parities and takes the worse.
- The line runs through the DAC off (the uncancelled spread run) and the last word run, starting at the cancelling word, and the bench runs the RTL and the model at each new word until the line gives a word already run.
- σ is the qsense estimate in the Sense comparator section (kT/C of Cin with the first stage's noise): 363 µV at tt, 435 µV at ss_hot, 336 µV at ff_cold, 487 µV at ss_hot_rlow and 292 µV at ff_cold_rhigh.

The tests hold a known answer, steps that cross zero at word 231 from runs at 0 and 200, 250 and 0, and 210 and 240. A quiet and a noisy comparator give different answers on the same windows (200 by count of decisions, 215 by the mean step), and a DAC that adds to the pump's charge fails.

On the tt fit with an ideal DAC (q_lsb = Iu T_ref/16), direct runs at words 210 to 242 put the balance of the even cycles between +0.0126 at 223 and −0.0056 at 225, a slope near 0.009 a word, and the line through any pair of those runs ten or more words apart gave 224.3 to 225.1 for either parity (scripts outside the repository, on 65f2a29). The line through two runs a word or two apart does not hold, because the shaped codes of two words differ by more than the gain between them. A secant through the last two runs at first gave 258.8 for the odd cycles from runs at 224 and 225, where the wide line gives 225. The calibrated word is therefore known to about one word.

#### Results

`signoff sim signoff/bamspreadclock.toml model --corner CORNER --out build/runs/model2_CORNER` on 65f2a29 at tt, ss_hot and ff_cold_rhigh, and with `model3_CORNER` on 5caf1a6 at ff_cold and ss_hot_rlow (model fitted to the schematic), two at a time with the other workers' benches beside them (load average 2 to 4 on 8 cores). Every other figure of the model bench is the same as on 204a446 to the printed digit.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| jitter_spread_cancelled (ps, at most 5), at the calibrated gain | 3.250 | 3.559 | 3.193 | 2.759 | 3.861 |
| commit | 65f2a29 | 65f2a29 | 5caf1a6 | 5caf1a6 | 65f2a29 |
| comparator noise σ (µV, the qsense estimate) | 363 | 435 | 336 | 487 | 292 |
| nominal DAC, cancelling G; calibrated G even, odd; calibrated over cancelling | 248; 230, 230; 0.927 | 261; 251, 250; 0.962, 0.958 | 243; 211, 210; 0.868, 0.864 | 248; 217, 218; 0.875, 0.879 | 249; 235, 235; 0.944 |
| nominal DAC at the calibrated G, residual and total (ps) | 1.201, 3.242 | 0.907, 3.551; 0.910, 3.552 | 1.939, 3.171; 1.967, 3.188 | 1.401, 2.746; 1.392, 2.741 | 1.011, 3.859 |
| worst-INL seed, cancelling G; calibrated G even, odd; calibrated over cancelling | 5: 245; 227, 227; 0.927 | 15: 241; 230, 229; 0.954, 0.950 | 5: 240; 208, 208; 0.867 | 17: 252; 220, 220; 0.873 | 2: 257; 242, 242; 0.942 |
| worst-INL seed at the calibrated G, residual and total (ps) | 1.222, 3.250 | 0.937, 3.559; 0.912, 3.552 | 1.974, 3.193 | 1.428, 2.759 | 1.020, 3.861 |
| jitter at the cancelling gain, the worse transfer (ps) | 3.195 | 3.550 | 2.894 | 2.598 | 3.841 |
| runs at new words (nominal even, odd, seed even, odd) | 2, 1, 1, 1 | 2, 2, 2, 2 | 3, 2, 1, 1 | 1, 1, 2, 2 | 1, 1, 1, 1 |
| CPU added (s), calibrated runs | 8.7 | 12.0 | 12.5 | 11.1 | 4.1 |

Where a transfer and parity show two residuals and totals, the first is the even cycles and the second the odd. The calibrated word is 0.864 to 0.962 of the cancelling word, lowest at ff_cold and ss_hot_rlow and highest at ss_hot, and the two parities agree within one word, which is what the method resolves. At tt the calibrated gain of the nominal DAC is 0.898 against a cancelling gain of 0.967, which agrees with the logic bench's harness (0.901 settled, about 0.968 cancelling, on an exactly linear DAC with a comparator noise of 300 µV).

The lower gain leaves more residual than the cancelling gain: 0.03 ps more at ss_hot, 0.08 ps at ff_cold_rhigh, 0.15 ps at tt, 0.35 ps at ss_hot_rlow and 0.53 ps at ff_cold. The figure rises by 0.009 to 0.30 ps and stays within 3.9 ps, because the random part still sets it everywhere but ff_cold, where the residual is now 0.79 of the random part. At ff_cold the nominal DAC's even cycles stopped at 211 with a drift of −0.0166 from that word's own run, after estimates of 211, 210, 209 and 211 again, so its balance lies between 209 and 211. The worst-INL seed's 208 has a drift of −0.0003 and sets the corner's figure.

The runs at the cancelling gain on 204a446 (two at a time, load average 3.5 to 7 on 8 cores) gave these, which the runs above print again to the last digit:

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| jitter at the cancelling gain, the worse transfer (ps) | 3.195 | 3.550 | 2.894 | 2.598 | 3.841 |
| nominal DAC, quantization residual and total (ps) | 1.047, 3.188 | 0.873, 3.542 | 1.420, 2.883 | 1.054, 2.586 | 0.926, 3.838 |
| worst-INL seed, its INL (LSB), residual and total (ps) | 5, 0.601, 1.067, 3.195 | 15, 1.140, 0.901, 3.550 | 5, 0.524, 1.443, 2.894 | 17, 0.697, 1.084, 2.598 | 2, 0.784, 0.939, 3.841 |
| nominal INL (LSB) | 0.099 | 0.778 | 0.067 | 0.338 | 0.398 |
| cancelling G, nominal and worst-INL seed | 248, 245 | 261, 241 | 243, 240 | 248, 252 | 249, 257 |
| pairing shift | 0 | 0 | 0 | 0 | 0 |
| random part (ps) | 3.011 | 3.433 | 2.509 | 2.361 | 3.724 |
| jitter_spread without the DAC (ps), its quantization | 6.825, 6.125 | 5.175, 3.872 | 8.769, 8.403 | 6.482, 6.036 | 6.485, 5.309 |
| CPU (s), qdac decks and cancelled runs | 54.6 + 18.3 | 44.4 + 15.6 | 46.2 + 14.0 | 56.6 + 12.0 | 57.3 + 18.3 |

The INL is read at the spread channel's vctrl, where the qdac bench reads it at vdd/2. The least residual lies at shift 0 at every corner, so the RTL's pipeline pairs each code with its own division. One cycle either way leaves two to five times the residual (at tt 3.256 ps at −1 and 4.649 ps at +1 against 1.047 ps).

About 1 ps of quantization stays at the right pairing and gain. With an ideal DAC (q_lsb = Iu T_ref/16 from the fit) the bench gave 1.037 ps at tt on 1c72f93, and the same runs by hand on the fits of the CI run of 6513eba gave 0.87 to 1.43 ps at the other corners, so the floor is not the DAC's. In the tests a synthetic loop whose DAC puts exactly the pump's charge of each cycle keeps about a fifth of the uncancelled error, which is the ring's phase gained from the vctrl step between the pump's pulse at the edge and the DAC's pulse over the reference's high phase. At the cancelling gain the residual is a quarter to three fifths of the random part.

The calibrated runs added 4.1 to 12.5 CPU seconds a corner, 48.4 s over the five: the RTL at each new word and one event-model run for each, about 2 s each. The qdac decks (53.9 to 58.0 s) and the runs at the cancelling gain (14.7 to 15.6 s) are as before. The planted C1 fault reruns the model bench at every corner, so a CI run grows by about 97 CPU seconds.

**Failure met.** At ff_cold the first run (on 65f2a29, `--out build/runs/model2_ff_cold`) stopped with the calibrated word moving through 243, 211, 210 and 209, because near the balance the line from the DAC off moves its estimate by a word at each run, and the bench allowed three runs at new words. The bench now allows eight (5caf1a6), and ff_cold and ss_hot_rlow ran on that commit (`--out build/runs/model3_CORNER`). The other three corners settled within two runs, so the limit does not change their figures.

**Not done.** The calibrated gain takes the comparator's noise as the qsense estimate, not from a transient noise run, and it leaves out the comparator's offset (within ±24 µV over 20 seeds at tt) and its weight of late charge (81 to 99.8 %). It takes Δv from the model's filter with no kick of the comparator on vctrl. The settling of the LMS itself (its step, the spread of G about the balance) is the logic bench's and is not modelled here.

### Cold start and mode switches

The bench calls `cold_start` of `model/rtl.py` for every integer channel and for 3.875 GHz with spread. lock_time_us is the longest time from reset release until settled and lock asserted. A start that ends in cal_fail or never settles leaves the figure unprinted, with the channel named on stderr.

With the 16-window lock detector, `signoff sim signoff/bamspreadclock.toml model --corner CORNER` (model on the schematic's fit, commits of the logic change as noted):

| Corner | Commit | Release | Settled | Lock asserted |
|---|---|---|---|---|
| tt | 1c7d361 | 6.017 µs | 6.277 to 6.385 µs | 10.373 µs |
| ss_hot | 1a89796 | 6.017 µs | 6.285 to 6.573 µs | 10.373 µs |
| ss_hot_rlow | 1c7d361 | 6.013 µs | 6.257 to 6.341 µs | 10.369 µs |
| ff_cold_rhigh | 5433ef5 | 6.021 µs | 6.277 to 6.601 µs | 10.377 µs |

Lock is asserted 17 lock windows after release on every channel, so the lock detector sets the figure, 3.07 µs later than with four windows (7.297 µs at tt). The eight runs (cold starts and mode switches) share one Icarus simulation, a cold start stops at lock once it has settled, and the mode switches dwell 0.5 µs after each ramp where they dwelt 2 µs. Run side by side on the same tt fit, the part took 105.0 CPU seconds against 117.3 s before the change.

`mode_switch` runs spread on and off at 3.875 GHz from a locked fixed fraction, then integer NINT to NINT + FRAC and back by the 4,000-cycle ramp. It is run for NINT 15 and NINT 14 with FRAC 0.9, the widest pairs for their frequency. Each run uses the fit with every band scaled so that the pair's search target, NINT + 0.45, lies midway between two band centres. At ff_cold the target of the pair 14 (3.6125 GHz) lies below band 15's centre, so it is put midway between bands 14 and 15. mode_switch_slips adds the slips of every switch. It is not printed when a switch never locked, searched again, lost lock or left a ramp unfinished.

| Corner | Pair | Slips | New search | Lost lock | Largest phase error, spread on and off / ramp |
|---|---|---|---|---|---|
| tt | 15 and 15.9 | 0 | no | no | 232 / 514 ps |
| tt | 14 and 14.9 | 0 | no | no | 225 / 552 ps |
| ss_hot | 15 and 15.9 | 0 | no | no | 221 / 573 ps |
| ss_hot | 14 and 14.9 | 0 | no | no | 220 / 618 ps |
| ff_cold | 15 and 15.9 | 0 | no | no | 241 / 506 ps |
| ff_cold | 14 and 14.9 | 0 | no | no | 241 / 544 ps |

The largest error comes early in the ramp out of integer mode, where the fraction is small and the modulator makes long runs. 618 ps is about 2.2 ring cycles at 3.5 GHz and far from a slip, which needs a whole reference period. The logic bench's own mode-switch check holds the ramp's error to two ring cycles at tt (533 ps for the pair 15 and 15.9), which 514 ps meets with little to spare, and ss_hot would not meet it.

### Model agreement

The loop bench's comparison on the model bench's own fit, its bandwidth term and the known-answer replays of `tests/cases/loop_settle_tt.json` are in the loop section above.

### CPU

CPU seconds of one `signoff sim ... model` run, by part, from the three runs above side by side, with the three loop benches running beside them.

| Part | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring, every band at vmid | 53.2 | 50.1 | 58.9 |
| ring, picked bands | 92.0 | 91.8 | 89.2 |
| ring, kicks | 51.1 | 49.1 | 55.7 |
| pump, charge against phase | 18.7 | 20.6 | 22.6 |
| pump, current against vctrl | 0.4 | 0.5 | 0.6 |
| noise at bias points | 72.5 | 74.8 | 84.6 |
| fit and loop | 0.8 | 1.2 | 1.2 |
| noise and jitter | 2.0 | 1.9 | 1.7 |
| spread run | 3.4 | 4.0 | 3.7 |
| cold start and mode switches | 56.4 | 60.8 | 61.5 |
| all | 351 | 355 | 380 |

Each cold start costs 1.9 to 2.6 s and each mode switch 21 to 24 s. The bench stays within its 8 CPU-minute budget at every corner. With the machine less loaded the same bench took 239 to 251 s, and on the ring before its fourfold size 366 to 379 s.

The runs on copies of commit ab3f74d (ss_hot on 7a3fdab, ff_cold on 7528487), two at a time beside other runs at a load average of 6 to 13 on 8 cores, took the CPU seconds below. The parts that these runs share unchanged with the table above (the noise deck, the pump table, the cold starts) took 1.4 to 1.9 times their seconds there, so the load alone accounts for most of the difference.

| Part | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| ring, slowest band | 14.1 | 19.5 | 16.5 | 18.2 | 13.5 |
| ring, every band at vmid | 113.5 | 110.1 | 119.7 | 102.2 | 110.8 |
| ring, picked bands | 175.5 | 163.8 | 150.7 | 82.2 | 85.3 |
| ring, kicks | 80.1 | 82.5 | 69.3 | 64.5 | 81.0 |
| pump, charge against phase and current against vctrl | 33.3 | 34.9 | 26.1 | 34.5 | 30.8 |
| noise at bias points | 101.0 | 114.4 | 94.9 | 58.6 | 110.0 |
| mismatch, pump at every code | 17.9 | 17.4 | 53.1 | not run | 28.8 |
| mismatch, ring gain (21 transients) | 315.4 | 368.2 | 329.2 | not run | 328.3 |
| fit, loop, noise, jitter and spread run | 14.4 | 13.2 | 13.7 | 3.4 | 12.7 |
| cold start and mode switches | 108.8 | 90.1 | 119.4 | 121.9 | 98.9 |
| all | 974 | 1,014 | 993 | 486 | 900 |

The simulated time of the ring transients does not depend on the load. The windows that follow the ring's periods give 6.1 ns for the slowest band, then 48.2 ns for the first transient at tt (44.8 ns with the fixed windows), 44.3 ns at ss_hot_rlow and 57.0 ns at ff_cold_rhigh, and 77.9, 37.7 and 49.1 ns for the picked bands (75.8, 38.2 and 47.6 ns with the fixed windows). The ring transients of the fit therefore grew by 7 % at tt and by 5 % at ss_hot_rlow. The mismatch runs add 21 transients of 6.4 ns (135 ns in all, about as much as the fit's own ring transients) and 21 DC runs, 5.6 to 6.4 CPU-minutes in these runs. Scaled by the load ratio of the shared parts (about 1.7), that is an estimate of about 3.5 CPU-minutes at the load of the table above, and of about 9.5 CPU-minutes a corner for the whole bench with the seeds (16 to 17 CPU-minutes at tt, ss_hot and ff_cold in these runs, 15 at ff_cold_rhigh, 8 at ss_hot_rlow without the seeds). The pump codes deck with gmin stepping, which only the ff_cold run used, took 53 s for its 21 runs, against 17 to 29 s with source stepping alone.

#### Cuts after the CI run of 36999bc

The model bench took 686 s at tt and 843 s at ss_hot in the CI run of 36999bc, and it runs ten times in CI (again at five corners for the planted fault lpf_c2). Three cuts, on 7c1d2b9 (`signoff sim signoff/bamspreadclock.toml model --corner CORNER --out build/runs/model.final_CORNER`, schematic, 1x wires, on a machine shared at a load of 6 to 11 where identical runs moved by up to 25 %):

- **Operating point.** At ss_hot and ss_hot_rlow the ring decks' first Newton iteration fails, and dynamic and true gmin stepping both fail before source stepping finds the operating point. In a seed's ring deck at ss_hot that path took 5.6 s of 9.7 s. Once a ring deck's log shows it at a corner, the later ring decks and the noise deck skip gmin stepping (`gminsteps=0`), and any failure or a transient operating point sends a deck back to the old path. The ring edges are the same and every ss_hot figure is unchanged. A seed deck went from 11.4 to 4.4 s in the bench, so the ring gain under the seeds went from 240 to 93 s at ss_hot, and the noise deck from 76 to 28 s. At tt and the ff corners gmin stepping succeeds and is kept: source stepping alone made a seed's ring deck slower at tt (4.8 to 7.0 s), and failed at four points of a noise deck at ff_cold_rhigh.
- **Kicks.** The ISF comes from 20 kicks, the low end of the architecture's 20 to 50, where it came from 30. The kick deck went from 65 to 50 s at tt.
- **Event model.** Its quadrature covers 2 ns stretches in place of 0.5 ns, with the ring's rate in one closure. Over 23,000 divisions this took 40 % less CPU and moved fb edges by 3e-16 s. Cold starts and mode switches went from 91 to 60 s at tt, and every cold start's band, settle time and lock time and every mode switch's slips and errors are unchanged.

| | tt | ss_hot | ff_cold_rhigh | ss_hot_rlow |
|---|---|---|---|---|
| jitter_integer_ps, CI run and 7c1d2b9 | 3.045, 3.002 | 3.467, 3.427 | 3.587, 3.659 | 2.303, 2.285 |
| jitter_spread_ps, CI run and 7c1d2b9 | 6.824, 6.805 | 5.431, 5.405 | 6.376, 6.417 | 6.275, 6.269 |
| bench CPU (s), CI run and 7c1d2b9 | 686, 506 | 843, 403 | 783, 537 | 826, 502 |

Phase margin, bandwidths, spread, lock time and mode-switch slips are the CI run's at these four corners. With `tests/faults/lpf_c2.patch` on a copy of 7c1d2b9 the phase margin at tt is 17.67°, as in CI. Fewer periods in the seeds' ring-gain decks were tried and dropped: a two-period window moved seed 6's gain ratio by 1.05 % at tt, and one period of settling left seed 3's ring unsettled. The nominal operating point as a .nodeset for the seed decks saved about 6 % of the iterations and was not kept. Fewer noise bias points and faster tuning decks at tt were not tried, since the tuning decks' values feed `block_fit` and the loop bench.

#### CPU on dcf45c3, and what was tried

CPU seconds by part of `signoff sim signoff/bamspreadclock.toml model --corner CORNER --out build/runs/before.CORNER` on dcf45c3 and of the same command on c278a54 (after), schematic, 1x wires, two at a time on the 8-core machine while other benches ran beside them (load 1 to 8). The bench's normal path changed in three ways: the stability check of the planted fault below, the drift run after the pump decks in place of before them, and the pump codes deck's convergence options. Every figure and `fit.json` of the two runs are the same to the byte at all three corners, and the figures are the CI run's of 18b737f. In `mismatch.json` the ring gains are the same, and the pump currents moved by at most 1.4e-6 (tt), 4.6e-6 (ss_hot) and 2.2e-6 (ff_cold_rhigh) of their value. Runs on 65d0516, without the pump codes change, gave the same figures and a `mismatch.json` the same to the byte in 328, 276 and 457 s.

| Figure, before and after | tt | ss_hot | ff_cold_rhigh |
|---|---|---|---|
| jitter_integer_ps | 3.002 | 3.427 | 3.659 |
| jitter_spread_ps | 6.805 | 5.405 | 6.417 |
| phase_margin_deg | 53.39 | 51.98 | 47.14 |
| bandwidth_min_mhz | 6.855 | 5.485 | 6.42 |
| bandwidth_max_mhz | 12.92 | 10.15 | 13.51 |
| spread_pct | 0.5002 | 0.5002 | 0.5002 |
| lock_time_us | 10.37 | 10.37 | 10.38 |
| mode_switch_slips | 0 | 0 | 0 |

| Part | tt | ss_hot | ff_cold_rhigh |
|---|---|---|---|
| ring, slowest band | 7.0, 6.9 | 10.5, 11.0 | 6.5, 8.7 |
| ring, every band at vmid | 52.4, 52.4 | 45.9, 45.2 | 66.2, 72.2 |
| ring, picked bands | 46.9, 48.8 | 46.7, 45.2 | 33.1, 43.9 |
| ring, drift with hold low | 25.0, 20.0 | 18.4, 20.4 | 14.4, 20.6 |
| pump, current against vctrl and charge against phase | 26.2, 30.3 | 27.7, 29.8 | 15.2, 29.3 |
| fit and loop | 3.0, 4.0 | 2.2, 3.4 | 2.7, 3.6 |
| ring, kicks | 31.3, 46.0 | 36.9, 39.1 | 36.2, 42.1 |
| noise at bias points | 32.3, 53.2 | 25.3, 26.4 | 79.9, 121.0 |
| mismatch, pump at every code | 21.1, 9.6 | 16.3, 12.8 | 23.4, 13.9 |
| mismatch, ring gain (21 transients) | 110.3, 135.5 | 81.1, 97.7 | 122.3, 128.7 |
| spread run, noise and jitter | 4.3, 4.7 | 3.4, 4.4 | 4.1, 4.6 |
| cold start and mode switches | 42.6, 44.1 | 42.1, 42.5 | 39.4, 37.5 |
| all | 402, 455 | 357, 378 | 443, 526 |

The same decks moved by up to 65 % from one run to the next (the noise deck at tt went from 32.3 to 53.2 s on the same points, with the load at 8 in the later runs), so the load sets these seconds more than the branch does, and the Newton iteration counts below, from decks of these runs rerun by hand, are the better measure. The fit's ring and pump decks (157 s of 402 at tt) are shared with the loop bench, which must get the same fit, so they were left as they are.

One cut was kept. The pump codes deck (21 dc sweeps a corner, each an operating point and ten points) now skips direct iteration, which failed from the first junction guess, and steps gmin by a factor of 2. Over the 21 netlists of each corner it took 16,680 Newton iterations against 41,828 at tt, 22,398 against 34,172 at ss_hot, 28,005 against 50,209 at ff_cold, 19,201 against 33,052 at ss_hot_rlow and 28,596 against 49,758 at ff_cold_rhigh, every deck converged, and no current moved by more than 1e-5 of its value in its six printed digits (2.5e-6 at ff_cold and ss_hot_rlow, which were run by hand only). The part went from 21.1 to 9.6 s at tt, from 16.3 to 12.8 s at ss_hot and from 23.4 to 13.9 s at ff_cold_rhigh, 2 to 3 % of the bench.

| Tried | Result | Kept |
|---|---|---|
| seeds' ring gain at a 12 ps step in place of 8 ps | 2,392 Newton iterations a seed deck against 2,756 (−13 %); against a 4 ps step the 20 ratios moved by −0.46 to +0.81 %, where 8 ps reads −0.26 to +0.56 % | no |
| seeds' ring decks with the pump codes deck's options | the ratios of the first 11 seeds moved by −0.12 to +0.35 % at tt, since gmin steps of 2 can land the divider in another state | no |
| the 21 ring-gain decks in one ngspice process with alterparam | loading and parsing take 0.01 to 0.02 s of a deck, and every analysis solves its own operating point afresh, so nothing is saved | not built |
| a seed's ring deck started from a .nodeset of the nominal's 141 nodes at the same band and vctrl | 2,500 iterations against 2,756 (−9 %), still through dynamic gmin stepping, since the OSDI devices' internal nodes take no nodeset | no |
| pump codes swept code inside direction | 3,913 iterations against 2,105 | no |
| pump codes with itl2 of 200 and 400 | 3,317 and 5,917 iterations | no |
| noise deck with gmin factors of 1.5, 3, 4 and 10 in place of 2 (one channel, two bias points) | 4,016, 4,261, 5,507 and 4,877 iterations against 2,506 | no |
| noise deck with source stepping alone at tt | 27,303 iterations against 48,730 (−44 %), every output within 1.3e-5 of its file's largest source; at ff_cold_rhigh source stepping failed at the 16th analysis and fell back to a transient operating point, so the deck would run twice there, and tt alone is worth about 0.3 CPU-minutes of CI | no |

Each analysis of the noise deck repeats its operating point (331 in a deck), because ngspice skips it only in a linear circuit (option noopac), and those operating points take nearly all of its CPU (the ac analyses took 0.02 of 2.54 s in a deck of one channel and two bias points). A profile of the mode switch of the pair 14 and 14.9 at tt (18,768 reference cycles) put 37 % of its CPU in the event model and 29 % in 268,501 signal reads through cocotb. A faster read would need cocotb's private handle, and the harness is the logic bench's as well, so it was left. No cold-start or mode-switch case is the same case as another: the mode switches start from a fixed fraction or a pair search on the midway fit, which no cold start runs.

### Failures and fixes

- On the present ring the bench stopped at every corner with "crossing sets disagree by more than 0.30 % from 2.115e-08 s; the ring has not settled". The ring decks allowed 0.25 ns after a band or vctrl step, the noise channels' cycles 0.4 ns and the kicks 1.0 ns. They now take the osc bench's 1.2 ns, or 2.6 ns after a step of vctrl down, and the kicks at least 1.0 ns.
- At ff_cold the noise deck stopped with "Warning: source stepping failed" and a failed transient operating point, with every node NaN. It happened at bias point 15, where n3 sits near the trip point. A 10 Gohm shunt on every node got past it on integer 16 but not on integers 14 and 15 and the spread channel. With the ring's nodes held, the clock buffer's chain sat at its trip point and had no operating point that Newton found. Without the buffer, and without the shunt, every point converged, and the tt jitter read 8.237 ps against 8.236 ps with both.
- tune_n, the gate of the three tuning feet, was not among the shared nodes, so the tuning branch was taken once a stage. Its thermal noise was then folded as if each stage saw it alone, and the tt jitter read 9.39 ps. With tune_n a shared node it reads 8.24 ps.
- The first wiring of the cold start and mode switches took the worst lock time without checking for a failed start, and ran one mode switch at FRAC 0.5. It now checks every start and runs the pairs 14 and 15 with FRAC 0.9 on the midway fit.
- `midway()` failed where the target lies outside the band centres (the pair 14 at ff_cold). It now uses the two end bands there.
- The recorded loop case of the first ring read 53 % on the new tt fit and failed its test, because the two rings differ. The loop bench's records now carry their own fit.
- On the fourfold ring the 0.4 fC kicks moved an edge by only about 0.3 ps, and the ISF read the ring's gain 19 % low at tt and 35 % low at ff_cold, which would have put the jitter too low. Kicks of 1.6 fC, the same share of the node's charge as before, read it within 0.2 % at tt, +6.1 % at ss_hot and -3.0 % at ff_cold.

- With doubled wire loads at ss_hot the model bench stopped with "divider delay spreads by 210.11 ps". The divider's delay from its input edge to fb came within a picosecond of the fastest bands' ring period, so the last input edge before fb was sometimes the one after the edge that ended the division. The fit now takes the last input edge at least 50 ps before fb (the delay is 113 ps at ff_cold and over 200 ps at ss_hot with doubled wires).

- At ff_cold_rhigh the bench stopped in its first ring transient, whose fixed 0.8 ns windows held five periods in all at the slowest band (2.34 GHz), fewer than six. The windows and settling now follow each segment's own periods (see the block decks), laid out from a short run of band 15.
- With those windows the ff_cold_rhigh bench ran through, but every one of the 51 points read "does not reach" and no margin, bandwidth or jitter was printed. The picked bands' least-squares cubics dip just above 0.2 V, where the measured curves are nearly flat, and the solver refused any curve that was not rising over the whole window. It now solves a point on the rising part only and refuses a frequency inside the dip (see the fit), and all 51 points are held there.
- At ff_cold the bench stopped in the pump codes deck of seed 9 with "source stepping failed": each code's operating point starts from nothing, and the deck, copied from the pump's DC deck, allowed source stepping only. With ngspice's default gmin stepping first, all 21 netlists at each of the five corners converge (a scratch run of the deck alone), and the ratios at icp 11 came out as in the bench runs.
- The margin was first judged at the least-gain seed alone. At tt and ff_cold_rhigh that seed has the most margin, because the loop sits above the filter's optimum, and the least margin is at the most-gain seed (49.95 against 50.63 deg at tt, 25.48 against 49.72 deg at ff_cold_rhigh). The margin is now judged at both seeds.

- With the pd devices of the divider, the ring deck's 1 GΩ shunt left the slowest band's operating point unsolved at ss_hot and ss_hot_rlow (singular at the band capacitors' internal nodes, branch currents near 1e22 A, and the retry with a gmin factor of 2 failed too), which stopped the model and loop benches there in the CI run of fb70f18. The ring deck keeps 10 GΩ, as the osc deck does, and the same deck then converged by hand.

### Design findings

- On the ring sized for range alone, integer-mode jitter missed 5 ps at every corner (8.24 ps at tt, 10.06 ps at ss_hot and 6.58 ps at ff_cold), all from the ring. The flicker of Ntune_pd, Ntune_pm and Ntune_nd reached all three feet together through the mirror gain of 30, and Rpgate's thermal noise reached the three heads through pgate. The fourfold ring with mirrors of 3 and 5 and the larger filters gives 3.31, 4.14 and 2.84 ps (the ring section holds the steps).
- The ring's gain from the ISF is 5 to 6 % off the tuning curve at every corner, so the noise estimate carries about that uncertainty in the ring's share (about 12 % in its power).
- Phase margin, bandwidth, cold start, mode switches and spread meet their limits at every corner with margin: 54.2 deg at worst, 6.23 to 13.70 MHz, 7.30 µs and 0 slips.
- Under the mismatch seeds the loop's gain spreads from 0.45 to 1.69 of the nominal at tt, 0.53 to 1.53 at ss_hot, 0.39 to 1.85 at ff_cold and 0.45 to 4.47 at ff_cold_rhigh, mostly through the pump array and, at ff_cold_rhigh, the ring. bandwidth_max_mhz then fails at tt (16.44 MHz) and ff_cold (22.98 MHz), bandwidth_min_mhz at ss_hot (3.363 MHz), and the margin and both bandwidths at ff_cold_rhigh (see the mismatch section).
- At ff_cold_rhigh every picked band is nearly flat over the lowest 80 mV of the window (0.5 to 0.8 GHz/V) and its gain reaches 5.5 GHz/V at the top, so Kvco over the loop's points spreads from 1.31 GHz/V (the integer end of the pair 14 and 14.9, at 0.270 V) to 3.89 GHz/V there on the nominal netlist.

### Planted fault

`tests/faults/lpf_c1_femtofarads.patch` writes C1 of the loop filter as 28.6 fF where 28.6 pF was meant. The zero of R1 and C1 moves from about 1.5 MHz to about 1.5 GHz with the filter's pole beside it, so the loop is a double integrator whose phase lies below −180° by the lag of the divider and detector delays. Its sampled loop has no positive phase margin at any point and cannot lock.

The model bench stops on a loop like this. Once the pump decks have run, it solves every one of the 51 loop points on the fit and takes the sampled margin at the slope of the charge table at zero error. Where a point has 0° or less, it prints that point's crossover and margin, prints phase_margin_deg as the least of them and exits 0, without the drift run, the kicks, the noise deck, the seeds and the cold starts. The sampled loop takes only the charge gain, Kvco, R1, C1, C2 and the delays, so neither the drift (not drifting at tt, ss_hot, ff_cold and ff_cold_rhigh in these runs) nor the ring bias filter's time constant, which the noise deck gives later, bears on it. Without the patch the check printed 54.82° at tt and 53.36° at ss_hot, the same as the nominal netlist's least margin at the end of the bench, and 50.65° at ff_cold_rhigh. With the seeds the judged figure was 47.14° at its lowest over the five corners in the CI run of 18b737f, so the rule cannot fire on this design. It takes under a second.

The patch was applied to a copy of this worktree (`cp -a` into `build/fault_c1`, then `patch -p1`), and `signoff sim signoff/bamspreadclock.toml model --corner CORNER --out build/runs/fault_c1.CORNER` was run there. Each run printed `row phase_margin, missed on the schematic` with the value below and no bench error. Model figures, fitted to the schematic.

| Corner | phase_margin_deg | Margin over the 51 points | Crossover | Bench CPU (s) | Whole bench CPU (s) |
|---|---|---|---|---|---|
| tt | −0.5842 | −0.58 to −0.51° | 9.22 to 10.56 MHz | 121 | 328 to 402 |
| ff_cold | −0.5563 | −0.56 to −0.48° | 11.67 to 13.48 MHz | 101 | not run on this branch |
| ff_cold_rhigh | −0.3814 | −0.38 to −0.32° | 7.63 to 9.22 MHz | 118 | 443 |

A first version of the rule, which stopped after the drift run, gave the same margins in 154 s at tt and 106 s at ff_cold.

A fault run takes 0.26 to 0.33 of the whole bench at the same corner, so the fault's five runs come to about 15 CPU-minutes of CI at the load of the CI run of 18b737f, where lpf_c2 took about 47.

`tests/faults/lpf_c2.patch`, which gave C2 the value of C1, is removed. Its loop stays stable (15.2 to 18.8° in the CI run of 18b737f), so only the whole bench decides its row, and its five reruns were a fifth of that CI run's CPU. The new fault moves the same row. We weighed the filter slips below on each corner's fit from the runs above, with the element scaled in the fit (model figures, not simulated with the patch):

| Slip | tt | ss_hot | ff_cold_rhigh |
|---|---|---|---|
| none | 54.82 to 55.94° | 53.36 to 55.63° | 50.65 to 54.60° |
| C2 equal to C1 (lpf_c2) | 18.26 to 19.01° | 17.51 to 18.66° | 16.44 to 18.09° |
| C1 and C2 swapped | 0.79 to 0.89° | 0.85 to 0.98° | 1.01 to 1.19° |
| C2 in nanofarads | 0.09 to 0.10° | 0.10 to 0.11° | 0.11 to 0.13° |
| R1 in ohms | −0.07 to −0.06° | −0.07 to −0.06° | 0.02° |
| R1 in megohms | −0.52 to −0.44° | −0.57 to −0.46° | −0.33 to −0.25° |
| C1 in femtofarads | −0.60 to −0.52° | −0.63 to −0.54° | −0.39 to −0.32° |

R1 in ohms keeps a zero near 1.5 GHz whose lead nearly cancels the delays' lag at a crossover near 3 MHz. At ff_cold_rhigh, where R and C are 20 % high and the delays are short, its margin is +0.02°, so the rule would not fire there and the bench would run on with a loop that cannot settle. C1 in femtofarads leaves nothing to offset the delays at any corner.

### Not done

- The model bench was not run with doubled wire loads.
- Under mismatch the ring's gain is read at the nominal's locked band and vctrl only, not at each seed's own locked point, and the pump's current at vmid only.
- The loop bench's comparison is in the loop section above.
- Reference, detector and divider noise are not in the jitter, and the ISF is taken at 3.875 GHz only.
- R and C spreading apart was checked by hand at tt only.
- The DAC's own device noise is not in jitter_spread_cancelled, and the model's DAC pulse ends exactly at the falling edge where the block's ends within a gate delay or two of it.
- jitter_spread_cancelled is taken at a frozen gain computed from the fit, not at the gain the sign-sign calibration settles to in the loop.

### Calibrated loop

After the band search the level source holds vctrl at vmid − dV and then at vmid + dV, and a fresh window of W = 640 reference cycles at each level counts fb edges at the search ratio. gain_trim takes D = count_high − count_low and sets the code c = round(K/(D·N)) − 40, clamped to 0 to 127, so the pump runs at the trim's t(c) of N·Iu, where t is about (40 + c)/80. D·N follows Iu·R·Kvco, so the code takes out the ring's gain, the ratio and the unit current together, and K carries one factor a channel kind for what the count does not see.

The model bench judges this loop as the logic and the circuits build it. Its phase_margin_deg, bandwidth_min_mhz and bandwidth_max_mhz are the calibrated loop's, so bandwidth_low, bandwidth_high, bandwidth_calibrated_low, bandwidth_calibrated_high and phase_margin all read them. `model/calibration.py` holds the equations (counts, the code as the logic computes it, the level source's time constant, the table of a corner's loops, a seed's ring, the pump at a trim) and `benches/calibration_budget.py` the design arithmetic that sets K from the bench's own records.

#### What the bench measures and computes

- **Level source.** benches/vcal.sp at the corner, read by benches/level_source.py's readers, gives the three hold levels, dV and the time to 1 % of dV of each step. The fit's vmid becomes the level source's middle level, and delta_v its dV. tau_cal is the longest single pole that takes as long as one of the three calibration steps (low, high, back to vmid) to come within 1 % of dV.
- **Pump at its trim.** One DC deck a netlist (benches/model_pump_codes.sp) gives the pump at every pump code at trim 40, ical through a copy of the level source's input, and each trim leg's current through 0 V meters that the driver puts between iu and the legs' drain switches. For the nominal netlist it also gives the pump at the spread channel's pump code at every 8th trim code and at 127, the trim's measured transfer (the fit's trim_ratio). Every new trim code costs a gmin stepping here, so a seed's pump at a code is estimated: its own current at trim 40, times the nominal's table ratio at the code, times its legs' sum at the code over the nominal's. A second small deck then measures each seed at its lowest and highest code and corrects the estimate on a line between them.
- **Counts.** The nominal netlist counts on its own fit at the measured levels. A seed's dV follows its ical. Its ring runs at its own levels, in hold, at the spread channel's band (3 segments, benches/model_ring.sp), and three ratios against the nominal's run in the same deck carry it to every band: its frequency and local gain at the spread channel's lock (from the quadratic through the three points) and its secant over the levels. A seed therefore picks its own band, locks at its own vctrl and counts its own secant. Each window's count is floor(f_fb·W/f_ref) and may read one more over the window's phase, so every point takes the up to three count pairs (D − 1, D and D + 1) that the phases give.
- **Codes.** rtl/gain_trim.sv runs in Icarus on every count pair (rtl.trim_codes, which already took a list of cases), once for the nominal netlist and once for the 20 seeds together.
- **Judging.** Every one of the 52 points (the fixed fraction 16.25 is new) of the nominal netlist and of each seed is taken at its own band, lock and local gain, with the pump's slope at lock for integer points and its secant over the spread run's errors for fractional ones, its netlist's pump at each of its codes, and its trim's ratio against code 40. A corner's loops differ only in gain·Kvco/f_out, so their bandwidth and margin come from a table of 300 sampled loops, and the three extremes from the exact loop at the scale picked.
- **The rest of the bench** runs at the nominal netlist's own codes: the noise deck's pump and bias at each channel's code, the spread run and the cancellation with the pump (and the DAC's unit with it) scaled by the measured transfer, the jitter through the trimmed loop, and the cold starts and mode switches through the RTL, which counts the event model's own fb edges at the fit's levels.
- **Early stop.** Where the nominal netlist's calibrated bandwidths already miss 6 to 10 MHz, the bench prints its phase margin and bandwidths and stops before the seeds, saying so on stderr, since the seeds can only widen the range.

#### Constants

| Constant | Value |
|---|---|
| CAL_WINDOW | 640 reference cycles |
| K_integer | 105,627 |
| K_fixed | 112,355 |
| K_spread | 113,979 |
| K_pair | 106,040 |

Each kind's K is the one that leaves its least bandwidth over 6 MHz and 10 MHz over its most equally far in ratio, over every corner, seed and count pair, as near as whole codes allow (the constants within 2 % of that point, 20 apart, are tried and the one of the largest worse margin taken). `python3 benches/calibration_budget.py --prefix m5` on model bench runs of 8a8d5e6 (tt of f010c29), with the ring's new output stage and the constants before these, gave them, and the same script on the runs of a8456a7 below gives them back. With 2K in 18 bits gain_trim now takes 20 cycles. The logic bench passed with them (`taskset -c 3 signoff sim signoff/bamspreadclock.toml logic --out build/runs/logic2` on a8456a7: 55 checks, 0 failures, 71 s CPU). Its case of a gain beyond the trim's reach now uses a span of 1.2 (D near 224) for code 0.

#### Results

`signoff sim signoff/bamspreadclock.toml model --corner CORNER --out build/runs/m6.CORNER` on a8456a7, schematic, 1x wire loads, the five corners side by side on five cores with other work on the machine.

| Corner | dV (mV) | tau_cal (ns) | D | codes | before, nominal (MHz, °) | before, 20 seeds | after, nominal | after, 20 seeds |
|---|---|---|---|---|---|---|---|---|
| tt | 74.94 | 30.1 | 98 to 120 | 11 to 42 | 8.04 to 11.24, 54.77 | 7.17 to 12.04, 54.19 | 7.06 to 8.52, 55.86 | 6.37 to 8.99, 55.44 |
| ss_hot | 66.87 | 56.4 | 75 to 91 | 24 to 69 | 5.99 to 9.07, 53.51 | 5.33 to 9.59, 52.84 | 6.66 to 8.55, 54.13 | 6.18 to 9.09, 53.49 |
| ff_cold | 79.08 | 15.7 | 111 to 137 | 4 to 33 | 9.10 to 12.22, 54.63 | 8.11 to 13.50, 53.64 | 7.37 to 8.35, 52.59 | 6.60 to 9.04, 51.13 |
| ss_hot_rlow | 76.19 | 25.5 | 73 to 87 | 28 to 70 | 6.17 to 9.17, 50.01 | 5.61 to 9.68, 48.38 | 6.85 to 9.38, 51.54 | 6.35 to 9.74, 50.45 |
| ff_cold_rhigh | 73.59 | 33.8 | 106 to 137 | 3 to 35 | 8.40 to 11.37, 50.44 | 7.71 to 12.22, 49.16 | 6.78 to 7.88, 54.93 | 6.14 to 8.46, 54.32 |

"Before" is every point at code 40 and "after" at its codes, nominal netlist and all 20 seeds alike. No code clamps.

| Figure | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| bandwidth_min_mhz | 6.372 | 6.181 | 6.603 | 6.349 | 6.136 |
| bandwidth_max_mhz | 8.986 | 9.085 | 9.039 | 9.739 | 8.462 |
| phase_margin_deg | 55.44 | 53.49 | 51.13 | 50.45 | 54.32 |
| jitter_integer_ps (estimate) | 3.183 | 3.111 | 2.839 | 2.199 | 3.973 |
| jitter_spread_ps | 6.262 | 5.504 | 7.239 | 7.238 | 5.926 |
| jitter_spread_cancelled_ps | 3.342 | 3.384 | 3.186 | 2.730 | 4.119 |
| spread_pct | 0.5002 | 0.5002 | 0.5002 | 0.5002 | 0.5002 |
| lock_time_us | 15.28 | 15.50 | 14.75 | 15.50 | 15.51 |
| mode_switch_slips | 0 | 0 | 0 | 0 | 0 |
| bench CPU (s, /usr/bin/time) | 394 | 351 | 447 | 366 | 476 |

- bandwidth_calibrated_low and bandwidth_calibrated_high are met at every corner: 6.136 MHz at the least (ff_cold_rhigh, seed 14, spread top of the pair 16 to 16.9) and 9.739 MHz at the most (ss_hot_rlow, seed 20, integer end of the pair 15 to 15.9), 2.2 % and 2.6 % inside the rows. The least phase margin is 50.45° (ss_hot_rlow, seed 8, spread top of the pair 14 to 14.9), where it was 48.38° before the trim.
- Every other model row holds, and cold start is at most 15.51 µs, inside the 16 µs held to. At tt a same-hour run of a0b3b4e's untrimmed bench read 3.032, 6.825 and 3.258 ps of jitter against 3.183, 6.262 and 3.342 ps here.
- The pump's measured transfer at the spread channel's code, t(c) over (40 + c)/80: 1.036 to 1.068 at code 0, 1.014 to 1.029 at code 20, 0.971 to 0.989 at code 60 and 0.743 to 0.915 at code 127. Over the codes used, 3 to 70, the pump runs 0.94 to 1.06 of t.
- A seed's estimate of its pump at its end codes was corrected by −2.0 % to +0.9 % at tt. A scratch check at tt, with every 8th code simulated for seeds 13, 14 and 20 on the codes deck of d549993, found the estimate within 0.5 % for seed 20 and 1.0 to 3.3 % off at codes 0 and 127 for seeds 13 and 14, which is why the ends are measured.

#### Budget of the rows

The rows leave a factor of 1.29 either way about 7.75 MHz, and near there the bandwidth moves with the 0.86 to 0.93 power of the loop gain. Each term is a factor on the loop gain that the count does not see, worked out by `python3 benches/calibration_budget.py --runs build/runs/budget6 --prefix m6` from the runs above. The share is the one the plan gave it.

| Term | Share | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|---|
| curve's bend (local gain at lock over the counted secant) | ±9 % | 0.987 to 1.019 | 0.944 to 1.030 | 0.993 to 1.013 | 0.915 to 1.082 | 0.985 to 1.018 |
| pair's span (each end about its pair's middle) | ±6 % | 0.910 to 1.099 | 0.877 to 1.140 | 0.940 to 1.064 | 0.837 to 1.195 | 0.938 to 1.066 |
| corner (single points against their K, bend taken out) | none | 1.005 to 1.041 | 0.981 to 1.054 | 1.026 to 1.070 | 1.043 to 1.117 | 0.950 to 0.986 |
| pump's mirrors over the level's current (seeds) | 0.913 to 1.090 | 0.908 to 1.085 | 0.918 to 1.064 | 0.900 to 1.106 | 0.926 to 1.058 | 0.893 to 1.114 |
| seed's ring, local gain over counted secant against the nominal's | none | 0.972 to 1.027 | 0.932 to 1.060 | 0.983 to 1.018 | 0.903 to 1.093 | 0.965 to 1.030 |
| count, ±1 | ±2 % | ±1.0 % | ±1.3 % | ±0.9 % | ±1.4 % | ±0.9 % |
| trim's step | ±2 % | 0.991 to 1.009 | 0.992 to 1.006 | 0.989 to 1.010 | 0.994 to 1.006 | 0.989 to 1.010 |
| d ln B / d ln G | | 0.932 | 0.897 | 0.859 | 0.860 | 0.896 |

Least and most bandwidth of each kind (MHz):

| Kind | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| integer | 7.11 to 8.78 | 7.37 to 8.48 | 7.03 to 8.82 | 7.55 to 9.23 | 6.50 to 8.23 |
| fixed fraction | 7.08 to 8.31 | 6.94 to 7.94 | 7.26 to 8.79 | 7.56 to 8.58 | 6.80 to 8.13 |
| spread | 6.94 to 8.69 | 6.97 to 8.42 | 7.22 to 9.04 | 7.27 to 8.98 | 6.61 to 8.46 |
| pair | 6.37 to 8.99 | 6.18 to 9.09 | 6.60 to 9.03 | 6.35 to 9.74 | 6.14 to 8.46 |

The pairs set both rows. Their span (two ends of one band, one count and one trim, the pump's slope at the integer end against its secant at the spread ends, and the ends 0.04 to 0.08 V apart on a bent curve) reaches 0.84 to 1.20 at ss_hot_rlow, three times its share, and the pump's mirrors against the level's current spread 0.89 to 1.11. The other kinds keep 7 % or more inside each row. A second code for a pair's integer end, changed at the ramp, would hold the span; it needs the shared contract changed, since the trim is kept through a ramp. Larger pump output mirrors would hold the mirrors' term.

#### Cold start at ss_hot

The longest cold start at ss_hot is integer 17 (15.501 µs), from the RTL closed around the event model:

| Step | From (µs) | clk_ref cycles |
|---|---|---|
| hold, 128 cycles of a running ring | 0 | 142 |
| band search, five windows of 16 + 128 | 0.569 | 722 |
| calibration: low settle and count, high settle and count, back to vmid with the trim computed and applied | 3.457 | 1,664 |
| align wait, ended at its limit of 256 | 10.113 | 258 |
| release | 11.145 | |
| settled | 11.593 | |
| lock asserted | 15.501 | 1,089 from release |

The align wait reached its limit here, and the release came after all 1,024 ns of it. The spread channel's start at ss_hot waited 4 cycles and took 14.485 µs.

#### LMS gain word at the trim's ends

The bench computes the word at which the sign-sign LMS balances on the spread channel with the nominal DAC transfer, the RTL's parity sensed, with the loop at the channel's own code and at codes 0 and 127 (runs above):

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| channel's code, G | 30, 229 | 54, 240 | 23, 212 | 53, 220 | 25, 230 |
| code 0, G (gain) | 228 (0.891) | 240 (0.937) | 212 (0.828) | 219 (0.856) | 230 (0.900) |
| code 127, G (gain) | 230 (0.897) | 241 (0.940) | 213 (0.834) | 220 (0.860) | 231 (0.903) |

The word moves by at most two over the whole trim, well inside the GAIN register's 128 to 384. This rests on the model's DAC unit following the pump's measured transfer exactly. The qdac decks measure the DAC at code 40 only, so how the DAC's own copies track the pump's at codes 0 and 127 is not simulated.

#### Loop bench

The whole transistor loop now runs at the trim that gain_trim gives for the transistor ring's own counts: the level source's DC levels from benches/model_levels.sp (the circuit of benches/vcal.sp, hold high), the ring in hold at the loop's band at each level from a short run of benches/model_ring.sp, the counts as the counter counts them over CAL_WINDOW at the channel's search ratio, and gain_trim in Icarus. The loop deck takes that code on trim6..0, and the agreement model's fit takes the pump, its charge table and the DAC's unit to that code by the pump's current there against code 40, from the codes deck. The settling run keeps code 40.

`taskset -c N signoff sim signoff/bamspreadclock.toml loop --corner CORNER --out build/runs/loop6.CORNER` on a8456a7, schematic, beside four other runs:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| counts, D | 587 and 696, 109 | 583 and 665, 82 | 574 and 695, 121 |
| code, pump at the code over code 40 | 30, 0.882 | 53, 1.146 | 23, 0.797 |
| lock (settle_ns) | 153.3 | 165.5 | 129.2 |
| lock_slips | 0 | 0 | 0 |
| model_agreement (%) | 0.832 | 0.972 | 0.942 |
| trim decks, CPU (s) | 4.9 | 4.2 | 5.5 |
| bench CPU (s, /usr/bin/time) | 819 | 749 | 883 |

The loop settles as fast as at code 40 in the CI run of ffcb605 (153.5, 169.7 and 129.4 ns). The trim's decks cost about 5 s a corner against the 60 s budgeted. The rest of the bench's CPU is the transistor loop itself, which ran beside four other benches here (525 to 556 s in that CI run alone on the machine). The model bench picks code 30, 54 and 23 for the same channel from the fit, one code apart at ss_hot, where the transistor ring counted D = 82 in hold against the fit's D = 81.

#### Planted fault

The calibration's planted fault is tests/faults/rcal_half.patch, which writes the level source's Rcal as 15 kΩ, half its value. dV is Iu·Rcal, so D reads half, the trim asks for twice the pump current (up to code 127, where that lies out of reach) and the calibrated bandwidth rises at every corner. It is a [[fault]] of signoff/bamspreadclock.toml with fails = "spec:bandwidth_calibrated_high". In the CI run of 21d3a35 it read 13.52 to 15.53 MHz over the five corners, and the model bench stopped after the nominal netlist at each (117 to 170 CPU-seconds a corner, 656 s in all).

The first fault, tests/faults/rcal_unscaled.patch, wrote Rcal as a fixed 30 kΩ without rscale, so dV fell as 1/rscale and the calibrated loop gain followed rscale. On a scratch copy of a8456a7 with it applied (`signoff sim signoff/bamspreadclock.toml model --corner CORNER --out build/runs/fault.CORNER`, schematic):

| | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|
| dV (mV) | 55.72 | 98.72 | 95.24 | 73.59 (unchanged) |
| bandwidth_min_mhz, bandwidth_max_mhz | 7.188, 10.54 | 5.559, 7.554 | 5.898, 7.826 (nominal netlist alone) | 7.179, 9.924 |
| row missed | bandwidth_calibrated_high | bandwidth_calibrated_low | bandwidth_calibrated_low | none |
| CPU (s) | 380 | 511 | 142, stopped after the nominal netlist | 530 |

At tt it changes nothing, and at ff_cold_rhigh the trim's rise (about 17 %) left 9.924 MHz, inside the row, so the bench ran whole at two corners and stopped early only at ss_hot_rlow. Its reruns at five corners took about 33 CPU-minutes here, against the 30 budgeted, and the faults phase of the CI run of 57b28fd lasted 1,815 s of wall time, against 664 s with the half-value fault in the CI run of 21d3a35. A fault in R's kind is seen only at the corners where R moves, and the seeds, not the nominal netlist, carry it past the rows at ss_hot and ff_cold, so it cannot be caught by a short bench. The half-value fault is caught on the nominal netlist at every corner.

#### CPU

Side by side at tt on two cores, with other work on the machine, `signoff sim signoff/bamspreadclock.toml model --corner tt` took 502 s on a8456a7 (build/runs/m7.tt) and 432 s on main at 2946523 (the same tree without this work, whose bench judges the untrimmed loop), 70 s more, inside the 90 s a corner budgeted. By the bench's own ledger the difference is the level source (5.3 s), the pump decks (23.6 s against 8.2 s for the old codes deck), the calibration's arithmetic and Icarus (8.3 s), the seeds' rings at their levels (99.3 s against 70.6 s for the old ring gains), the LMS at the trim's ends (9.2 s) and the noise deck's per-channel trims (54.0 s against 52.0 s). None of these runs was alone on the machine, so the figures compare only side by side.

#### Failures met

- **Trim codes in DC.** Each new trim code flips the bias block's trim inverters, from which direct iteration never converged, so every code cost a gmin stepping of 0.1 to 0.3 s, and a table of all 128 codes for each of 21 netlists would have cost about 25 s a netlist. The nominal netlist now takes every 8th code (within 0.12 % of all 128 at tt), each seed its legs through meters in one setting and its two end codes.
- **Level source in the pump deck.** Three levels in each seed's pump deck raised it from 0.8 to 2.7 s. A seed's dV now follows its ical, read in the same deck through a copy of the level source's input.
- **Vectors named after nodes.** A control variable named trim read the node trim's vector after a dc sweep, so the table printed "20 20". Renamed.
- **Operating point at code 127.** Seed 12 at tt found none for the legs' setting with gmin steps of 2. Code 127 is now reached from code 40 in one dc step, and a pump deck without an operating point runs again once with the default factor.
- **First constants.** Stage 1's constants scaled to the measured dV gave 10.05 MHz at ss_hot_rlow; the ring's new output stage then moved the range to 6.04 to 9.66 MHz. Both times the constants were balanced again on the bench's own runs.

#### Not done

- A seed's ring is measured at its levels at the spread channel's band only; its other bands take the fit's curves through the three ratios read there.
- The nominal pump's table is taken at one pump code and carried to the others by their current at code 40; at tt that held within 0.2 % up to code 60 and was 1.5 % off at code 80 at N = 18 (scratch DC run).
- The level source's own devices carry no mismatch draw. A seed's dV follows its ical alone.
- The nominal netlist counts on its fit, whose ring runs with hold low and settled, where the calibration counts in hold.
- The counts come from the rings' frequencies, not from simulated windows of 640 cycles.

## Control logic

The control logic (`rtl/sscg_ctrl.sv` and the modules under it) starts the loop, picks the ring's band, watches lock and feeds the divider its ratio. It runs on two clocks. Everything that talks to the register bus, the pump and the ring sits on clk_ref (250 MHz). The spread profile, the modulator and the ratio ramp sit on clk_fb, the divider output, whose fastest period in a band search is about 1.5 ns. Every flop has an asynchronous reset, so the fb domain is known from power-up although clk_fb is still while pd is high.

### Ports

| Port | Direction | Clock | Meaning |
|---|---|---|---|
| clk_ref | in | | reference, 250 MHz |
| clk_fb | in | | divider output |
| reset | in | async | power-on reset, high |
| address[2:0] | in | clk_ref | register address |
| write_data[31:0] | in | clk_ref | write data, taken with write |
| write | in | clk_ref | write strobe, one cycle a write |
| read_data[31:0] | out | clk_ref | register at address, combinational |
| band[3:0] | out | clk_ref | ring band, 0 fastest |
| icp[3:0] | out | clk_ref | pump current code, N - 4 |
| trim[6:0] | out | clk_ref | pump unit trim c, a unit of (40 + c)/80 of the 80-fin reference; moves only while hold is high |
| nsel[2:0] | out | clk_fb | divider ratio, N - 14 |
| hold | out | clk_ref | pump steered to dump, vctrl and the R1 to C1 node driven by the level source, ring bias filter shorted |
| pd | out | clk_ref | bias block powered down |
| mod | out | clk_fb | modulator bit, one more input period in the division after next |
| cal_low | out | clk_ref | level source at vmid - ΔV, only while hold is high |
| cal_high | out | clk_ref | level source at vmid + ΔV, only while hold is high |
| dac_code[5:0] | out | clk_ref fall | cancellation DAC magnitude, fired in the next high phase of clk_ref |
| dac_sign | out | clk_ref fall | 1 sinks the DAC charge from vctrl |
| sense_sample | out | clk_ref fall | sense comparator tracks while high, holds vctrl from its fall |
| sense_compare | out | clk_ref fall | the comparator decides at its rise, its latch resets while low |
| sense_sign | in | clk_ref | comparator decision, 1 when vctrl rose across the window, taken into a flop at the rising edge after compare rose |
| lock | out | clk_ref | sequencer locked |
| lol | out | clk_ref | lock was lost since STATUS.lol was last cleared |
| cal_fail | out | clk_ref | band search or lock failed |

The register block leaves reset on the second clk_ref edge after reset falls. Writes in those two cycles are lost.

### Registers

| Address | Name | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 spread, 2 mode (1 fractional), 3 pair |
| 1 | NINT | 4:0 integer part N |
| 2 | FRAC | 19:0 fraction k, in units of 2^-20 |
| 3 | STATUS | 0 lock, 1 lol (write 1 to clear), 2 cal_fail, 3 refused (write 1 to clear), 6:4 sequencer state, 7 trim_limit, 11:8 band |
| 4 | CANCEL | 0 cancellation enable, 1 freeze the gain, 7:4 LMS step in 1/16 of a gain LSB |
| 5 | GAIN | read: 8:0 gain word G (gain G/256), 16 limit flag; write: 8:0 gain preset, which clears the flag |
| 6 | TRIM | read: 6:0 applied trim code, 7 force, 25:16 D of the last calibration (two's complement, saturating at -512 and 511); write: 6:0 forced code, 7 force |

Reset leaves CTRL at 0, NINT at 15, FRAC at 0, CANCEL at 0x41 (enabled, not frozen, step 4), GAIN at 256 and TRIM at 0x28 (code 40 applied, force clear, D 0). A CANCEL write with bits 3:2 or above 7 set, a GAIN write outside 128 to 384 or with bits above 8 set, a TRIM write with bits above 7 set, and a write to address 7 are refused like a channel write. trim_limit is cleared when a calibration starts. A TRIM write moves no pin: the force bit and the forced code reach the pump at the next calibration, so the trim never moves with the loop closed. A write is checked against the channel that it would make, and refused (STATUS.refused set, nothing changed, nothing sent to the fb domain) unless all of these hold:

- NINT is 14 to 18, and no bit above the field is set.
- FRAC is 0, or 104,858 to 943,718 (0.1 to 0.9 of 2^20). A non-zero FRAC needs NINT 17 or less.
- Fractional mode or pair needs a non-zero FRAC.
- With spread and a non-zero FRAC, FRAC less the depth round((N·2^20 + FRAC)/200) is at least 104,858. The check is written without a divider as N·2^20 + FRAC + 100 ≤ 200·(FRAC − 104,858) + 199.

Pair marks a channel that will switch between integer NINT and fractional NINT + FRAC with the loop closed. The band search then aims at the middle of the pair, and a mode change keeps the band. Without pair a mode change is a new channel. Spread on and off never searches again.

### Sequencer

| State | Code | pd | hold | Leaves when |
|---|---|---|---|---|
| off | 0 | 1 | 1 | enable is set |
| hold | 1 | 0 | 1 | 128 clk_ref cycles (0.5 µs) of a running ring, or 2,000 cycles in all |
| search | 2 | 0 | 1 | the band search ends, to calibrate or to failed |
| calibrate | 6 | 0 | 1 | the calibration ends (lock wait), or one of its windows sees no fb edge (failed) |
| lock wait | 3 | 0 | 0 | lock is seen, or 2,000 cycles (8 µs) pass (failed) |
| locked | 4 | 0 | 0 | lock is lost (hold, lol set), lost a second time since the channel was captured (failed, lol set), or a new channel (hold) |
| failed | 5 | 0 | 1 | a new channel or enable |

A restart after a loss of lock keeps the channel and its count of losses, and a captured channel (a write that changes it, or enable set again) clears the count. Hold counts only cycles in which the band search's fb counter moved within the last four, so a search never starts on a ring that is still stopped. A channel change in hold, search, calibrate or failed restarts hold. In locked, a mode change of a pair channel and every spread change stay in locked and go to the fb domain as a ramp.

The search and the calibration divide by the middle of the range that the channel holds without a new search:

| Channel | Search fraction |
|---|---|
| integer, no pair | 0, modulator off |
| pair | FRAC/2 |
| fractional, fixed | FRAC |
| fractional, spread | FRAC − ratio·(2^-9 + 2^-11 + 2^-14), half the depth to 0.1 % |

### Band search

Each of five windows waits 16 clk_ref cycles for the ring and the counter to follow the band, then counts fb edges over 128 cycles. At the target the count is 128 whatever the channel, because the divider already divides by the channel's middle ratio. Windows 1 to 4 test bits 3 to 0 and keep a bit while the count is 128 or more (the ring still too fast). The fifth window counts the end code's slower neighbour, or band 0 where no bit was kept, and the nearer count wins. The search takes 720 cycles (2.88 µs). One count is 0.78 % of frequency, about a ninth of a band step.

- A window with no fb edge raises cal_fail at once.
- A winner more than 8 counts (6.25 %) from 128 raises cal_fail without releasing the loop. The widest half-span of a band at any corner is 5.75 % (ff_cold, 9.5 to 11.5 % span), 7.4 counts, and a count can read one more from the window's phase, so no band that can reach the target is refused. The first count refused, 9 (7.0 %), stands where 16 of 256 (6.25 %) stood with the 256-cycle windows. A band that misses at a narrower corner is caught by the 8 µs lock timeout.

### Loop-gain calibration

After every band search, with hold still high and the divider still at the search's ratio, `rtl/gain_calibration.sv` counts fb edges with vctrl held at two levels by the level source, and `rtl/gain_trim.sv` turns the two counts into the pump's trim code. The code is applied before the loop is released and stays until the next calibration. The counts come from the band search's own Gray counter.

| Step | cal_low, cal_high | clk_ref cycles | What |
|---|---|---|---|
| low settle | 1, 0 | CAL_SETTLE = 128 | vctrl and the R1 to C1 node move to vmid - ΔV |
| low count | 1, 0 | CAL_WINDOW = 640 | fb edges, count_low |
| high settle | 0, 1 | 128 | to vmid + ΔV |
| high count | 0, 1 | 640 | count_high |
| vmid | 0, 0 | 128 | back to vmid; the trim is computed in 20 cycles and applied at once |
| align | 0, 0 | 0 to 256 | waits for a reference cycle whose fb count moved by 0 or 2 |

- The code is c = round(K/(D·N)) - 40 with D = count_high - count_low and N the channel's NINT, rounded half up. gain_trim divides 2K + D·N by 2·D·N by restoring division, one quotient bit a cycle, so no wide divider stands between flops.
- K is a parameter for each channel kind (integer, fixed fraction, spread, pair), taken from the captured channel: pair, else integer without the mode bit, else spread or fixed. The values (105,627, 112,355, 113,979 and 106,040) come from the model bench's design arithmetic (Calibrated loop). With 18 bits for 2K they take 20 cycles, one more than the placeholders of 65,280 took.
- A code below 0 or above 127 clamps there and sets trim_limit, and lock proceeds. D ≤ 0 takes 127 with the flag. A window with no fb edge raises cal_fail and goes to failed without release, and the trim stays as it was.
- With TRIM.force set the calibration still counts and reports D and trim_limit, and applies the forced code.
- The code is applied in the wait at vmid as soon as it is computed, so that the pump's unit current has the rest of that wait to settle before release.
- Spread on and off and the ratio ramps stay in locked, so band and trim are kept. A channel load searches and calibrates again.
- Each window starts CAL_SETTLE cycles after its level was set. In the model the level settles with tau_cal (60 ns by default), so 128 cycles are 8.5 time constants.

The release waits for an fb edge to pass a ref edge. A reference cycle with no fb edge or two marks that moment, and it is where the detector, running in hold, has just slipped. The loop is then released a few cycles later from a phase error of a few hundred ps that moves away from the next slip, with a whole beat of the ring against the reference ahead of it. The wait ends after 256 cycles in any case, which only a ring within 0.39 % of its target reaches. Without it a cold start on the edge ring of 3.5 GHz slipped once after release (Failures met).

### Cold start

Cold start at 250 MHz with the sequence above, in clk_ref cycles from reset release (the register writes of the harness included):

| Step | clk_ref cycles | µs |
|---|---|---|
| reset release to hold: register block out of reset, NINT, FRAC and CTRL written | 7 | 0.03 |
| hold, 128 cycles of a running ring and the ring's start | 134 | 0.54 |
| band search, 5 × (16 + 128) and its start | 722 | 2.89 |
| calibration, 2 × (128 + 640) + 128 and its start | 1,666 | 6.66 |
| wait for an fb edge to pass a ref edge | 0 to 256 | 0 to 1.02 |
| release to lock asserted, 17 windows of 64 | 1,089 | 4.36 |
| total | 3,618 to 3,874 | 14.47 to 15.50 |

The target is 16 µs and the specification's limit 20 µs. The loop settles 0.2 to 0.4 µs after release, so lock asserted sets the lock time. Cold starts from `cold_start()` of `model/rtl.py` (`rtl.run_jobs` of `cold_start_job` on `tests/cases/fit_tt.json` and `fit_ss_hot.json`, commit fa58e21, model), in µs from reset release:

| Channel | tt band, trim, D | tt release | tt lock | ss_hot band, trim, D | ss_hot release | ss_hot lock |
|---|---|---|---|---|---|---|
| 14 | 13, 42, 57 | 10.35 | 14.70 | 6, 12, 89 | 10.18 | 14.54 |
| 15 | 11, 39, 55 | 10.20 | 14.55 | 5, 9, 88 | 10.64 | 15.00 |
| 16 | 9, 34, 55 | 10.56 | 14.92 | 4, 7, 87 | 10.17 | 14.53 |
| 17 | 7, 30, 55 | 10.25 | 14.60 | 3, 5, 86 | 10.64 | 14.99 |
| 18 | 6, 27, 54 | 10.31 | 14.67 | 2, 2, 87 | 10.35 | 14.71 |
| 15.5, spread | 10, 39, 55 | 10.24 | 14.59 | 5, 11, 85 | 10.17 | 14.52 |

The longest is 15.00 µs at ss_hot, and the wait for alignment took 11 to 130 cycles in these runs. No start slipped after release. The codes come from the placeholder K and the fits' default ΔV of 0.07 V, so they are not the design's trims. `mode_switch()` on the tt fit gave no slip, no new search and no calibration, with band and trim kept, in 21.1 CPU seconds.

### Lock detector

A free-running Gray count of fb edges is sampled into clk_ref through two flops. Every clk_ref cycle adds the fb edges seen less one to a phase, and the phase is summed over each window of 64 cycles. A run starts with an anchor window whose phase starts at zero. Lock is claimed when each of the 16 windows after it has a sum within 64 of the anchor's, that is a window mean within one count, so lock is asserted 17 windows (1,088 clk_ref cycles, 4.352 µs) after release. One count over 1,024 cycles is 0.098 % of frequency. Lock is lost once a window moves two counts from the anchor, and a failed run starts a new anchor window.

The count is an integer, so each window mean can sit half a count off, and a steady error below about 0.19 % can still pass at some start phases (a NumPy sweep of 500 start phases claimed lock at 71 % of them for 0.15 %, 25 % for 0.18 % and none from 0.185 % up). Such a near miss moves two counts soon after lock, and its second loss ends in failed with cal_fail.

The window mean replaces a single sample at each window's end. For a steady 0.65 % error a single sample moves by one count over four windows for 33.6 % of start phases (a NumPy sweep of 1,000 phases), and because a failed run starts a new anchor at another phase, lock would be claimed within a few runs.

### fb domain

The channel goes across as 26 bits (nsel, fraction, fractional, sweep, ramp). `rtl/ratio_ramp.sv` takes each one and either steps to it (search, release) or ramps to it over 4,000 fb cycles (a mode change while locked). A ramp first lets a running triangle finish at its top, divides the distance by 4,000 bit by bit, and then steps by the quotient with a remainder accumulator that starts at 2,000, so it lands on the goal exactly. The modulator runs through the ramp and stops at its end in integer mode. `spread_profile` sweeps only when the spread level, the channel's sweep bit and an idle ramp agree.

Every fb-domain register is one adder from the next at most, because clk_fb is timed at 1.5 ns on the kit's slow Liberty (see Logic flow). Both of the modulator's integrators delay, and the second one's feedback is doubled, which keeps the noise transfer (1 - z^-1)^2 and makes the signal transfer z^-2, one edge more than a delay-free second integrator gives. The profile keeps its level (k0 less the offset) as an accumulator of its own, and the profile and the ramp run their remainder accumulators one step ahead of the value they carry into, so the carry of a step is a flop. Each takes the first remainder step in a PREPARE state, one fb cycle before the sweep or the ramp starts. The outputs are otherwise those of the first cut, and `tests/test_dsm2.py` and the logic bench passed on them unchanged but for the modulator model's doubled feedback. With the modulator's extra edge, the transistor loop's settling in the CI run moved from 130.9, 128.9 and 130.9 ns to 210.9, 272.9 and 130.9 ns (tt, ss_hot, ff_cold), against 1,000 ns. The model's agreement with the same runs moved from 2.72, 2.59 and 6.86 % to 2.62, 2.54 and 6.55 %, so the loop's response is unchanged. The mod sequence is another, and so is the quantization error that the centred 64-cycle mean must bring inside 25 ps. This was not looked into further.

A channel loaded without the ramp bit (the search fraction at hold, the channel at release) parks the profile in the same fb cycle, so the triangle's k is the new k0 from the next cycle. The park sets only the profile's state and swept. A channel with the ramp bit still lets a running triangle finish at its top.

### Crossings

| Signal | From, to | Scheme |
|---|---|---|
| reset | pin to both | asynchronous assert, release through two flops of each clock |
| pd into the fb reset | clk_ref to clk_fb | asynchronous assert with reset, release through the same two flops |
| channel (sent[25:0]) | clk_ref to clk_fb | request and acknowledge toggles, each through two flops, data held while they differ |
| spread level | clk_ref to clk_fb | a clk_ref flop, then two flops of clk_fb, gated by the channel's sweep bit |
| fb edge counts | clk_fb to clk_ref | Gray code through two flops, one counter for the search and one for lock |
| mod and the cancel residue | clk_fb to clk_ref's falling edge | taken 2 ns from every fb edge while locked, zeros outside lock (Cancellation below) |

The Gray counts need a bus skew below one clk_fb period into the first flop stage. The ref side never waits on the acknowledge for anything but its next send. The spread level is decoded from the sequencer's state, so it is registered on clk_ref before it crosses, and a decode glitch never reaches the first stage.

### Cancellation

`rtl/qcancel.sv` makes the code of the cancellation DAC from the modulator's own state and calibrates the DAC's gain. It runs while CANCEL.enable is set, lock is asserted and hold is low. Otherwise the code is 0, the carried fraction of the shaping is cleared, the gain holds and the sense controls stay high (tracking).

**s~ from the modulator's state.** Let first[n], mod[n] and k[n] stand in division n, so that first[n+1] = first[n] + k[n] − mod[n]·2^20 from first = 0 at reset, and let s[n] be the running sum of mod less k/2^20. Then first[n] = Σ_{j<n} (k[j]/2^20 − mod[j]), and

s~[n] = s[n] + (k[n] + k[n−1])/2^20 = Σ_{j≤n} mod[j] − Σ_{j≤n−2} k[j]/2^20 = mod[n] − first[n] + k[n−1] = mod[n] + mod[n−1] − first[n−1].

The last form needs no k. A clk_fb register (the residue) holds mod − first of the division before, rounded to 2^-10, and s~ is the residue plus the present mod. `tests/logic/test_qcancel.py` checks the logic's s~ against s computed from the RTL's own mod bits and k, bit for bit over 3,000 random fractions, both ends of the range and a ramp, and that s has a mean of −2α where s~ has none (α = 0.1, 0.5 and 0.9).

| Quantity | Format | Range |
|---|---|---|
| s~ | 14 bits signed, 2^-10 ring periods | −8 to 8 |
| gain G | 9 bits, gain G/256, in a 13-bit accumulator of 1/4096 | 128 to 384 (0.5 to 1.5), reset 256 |
| code before shaping | G·16·s~/256 LSBs, 8 fraction bits | |
| code | 6-bit magnitude and a sign, saturating at 63 | |

We size the code from the review's range, ±0.91 on every channel and −1.97 to +1.00 on the ramp, so at the upper gain limit it stays below 1.5·16·1.97 = 47.3 plus one LSB of shaping, and 6 bits hold it with room. In the range test of `tests/logic/test_qcancel.py` the RTL's s~ stayed within ±0.875 over 33 fractions from 0.1 to 0.9 (1,100 divisions each) and within −1.93 to +1.00 over 4,000-step ramps between 0 and 0.9 and between 0 and 0.1, and at G = 384 the largest code was 46 on the ramps and 21 on the channels. No legal fraction or ramp reaches saturation, so the test forces the residue beyond it and checks that the code holds ±63 with the sign of s~.

**Pipeline.** The code that cancels the pump pulse of reference cycle n is made of s~[n−2], the last division whose bit the divider has spent when fb edge n arrives (fb edge n ends division n−1, which the divider stretches by the bit of division n−2, and the modulator's lag sits in s~'s k terms).

| Step | Edge | What |
|---|---|---|
| residue | fb edge | mod − first of the division, rounded to 2^-10 |
| capture | clk_ref fall in division n−2 | mod and residue (the crossing), zeros when not running |
| delay | DEPTH − 1 clk_ref falls | none at DEPTH = 1 |
| code | clk_ref fall in division n−1 | G·16·s~/256, error feedback, saturation, sign and magnitude into dac_code and dac_sign |
| fire | clk_ref rise n | the DAC's pulse in the high phase, beside the pump pulse of fb edge n |

DEPTH (a parameter of qcancel, 1 by default, set nowhere else) moves the code one reference cycle later for each step. We checked the pairing in the harness by least residual, with the gain frozen at presets after lock (the rms vctrl step across the sense windows over 3 µs each, spread at 15.5, tt fit, scripts outside the repository on 5d5db8b):

| DEPTH | G = 190 | 210 | 225 | 240 | 256 |
|---|---|---|---|---|---|
| 1 | 365 µV | 211 µV | 163 µV | 199 µV | 297 µV |
| 2 | 2.66 mV | | 2.85 mV | | 3.08 mV |

With the DAC off it was 1.93 mV, so one cycle of mispairing adds charge rather than removing it. A pairing one cycle earlier cannot be built, since the code would have to be made between its capture and its own falling edge.

**Crossing.** The capture flops take mod and the residue on clk_ref's falling edge. While locked every fb edge lies within about 0.5 ns of a clk_ref rising edge, so both have stood still for at least 1.5 ns at the capture. Outside lock the capture loads zeros and cannot go metastable, and a whole clk_ref cycle of logic lies between it and any output. A loss of lock is seen one or two lock windows (64 to 128 cycles) after the ring moves off, and in those cycles a capture can be metastable and one code wrong. `flow/sscg_ctrl.sdc` gives the capture flops the same 1,500 ps max delay as the other crossings.

**Shaping.** The code is floor(x + f) with f the fraction that the previous code left out, so the truncation error is f[n−1] − f[n], shaped by (1 − z^-1), with no mean. At 15.500488 (1/2048 above 1/2) the shaping error averaged over 64 cycles was 0.0067 LSB rms, and with plain rounding 0.103 LSB, the sawtooth of the review's finding 48.

**Gain calibration.** sense_sample and sense_compare fall together at the falling edge that puts a code on the DAC, so the comparator holds vctrl before that code's pulse and the pump pulse beside it, and rise together a cycle later to decide. At the rising edge after that the gain moves by step·sgn(s~)·(sense_sign ? +1 : −1), where s~ is the one that made the code of the window: a net charge still positive with s~ > 0 means the DAC sank too little. The step is CANCEL[7:4] in 1/16 of a gain LSB, 4 at reset, so the gain moves by 1/1024 of unity in each decision, one every 8 ns. The accumulator clamps at 0.5 and 1.5, and the limit flag rises when a step lands on a limit and stays until a gain preset. Freeze holds the gain and the code keeps running. A larger step settles faster, but each decision sees the 300 µV of comparator noise and about 160 µV of residual that the gain cannot remove. Over 16 µs of settled spread at 15.5 the gain spread 0.96 % rms (225 to 238) at step 4 and 1.42 % rms (220 to 240) at step 8, whose excursions reach the edge of the 5 % band (runs outside the repository on 5d5db8b).

**Sense decision.** sense_sign settles about 1.3 ns after the falling edge that raises compare at ss_hot (a falling-edge flop, then the latch), and it used to run straight into the 13-bit add and clamp of the gain accumulator, whose flops could then take a mix of raised and lowered bits. It is now taken into a flop at the next rising edge, with the signs of s~ of its window, and the gain moves one edge later. Decisions come every other cycle, so the extra cycle costs the LMS nothing. The flow gives the port its true delay of 1,350 ps after the falling edge (Logic flow).

**Harness.** The DAC puts dac_code·i_unit·T_ref/16 into the model in each reference cycle, negative with dac_sign high, from the code that stands at the rising edge, as a constant current from 10 ps after the edge to the falling edge (the model's own pulse). The comparator holds the model's vctrl at the falling edge where sense_sample falls, and where sense_compare rises it answers 1 when vctrl has risen since, after a seeded Gaussian noise of 300 µV rms. That noise is our kT/C estimate, until qsense gives its own figure. While compare is low it gives random bits. `dac_unit` scales the DAC's LSB. Cancellation is on by default, so every case of the bench and every RTL run of the model bench runs with the DAC and the comparator.

| Check | Case | Result |
|---|---|---|
| cancel_settling | 15.5 with spread from lock at tt, 12 µs from the reset gain, then 12 µs each from presets of 154 (0.60) and 358 (1.40) | gain settled at 230.7 (0.901), within 5 % 1.74 µs after lock, 4.03 µs after the low preset and 6.36 µs after the high one; no limit flag, no loss of lock or slip |
| cancel_limit_dac_half, dac_double | DAC unit 0.5 and 2 | limit flag set, gain 383 and 128, lock held, no slip |
| cancel_fixed_fraction | 15.500488, fixed | shaping error within 0.977 LSB, 0.0067 LSB rms over 64 cycles against a limit of 0.05 |
| cancel_off | CANCEL.enable cleared before the channel | no code, comparator controls high, gain 256 |
| cold starts, mode switches, spread_off_mid_triangle, channel_load_in_spread | as above, with cancellation on | no code fired after an edge with hold high or lock low, no code in integer mode, codes at the end and no limit flag after each switch and load |

cancel_settle_us is the worst of the three settling times. The settled value is the mean gain over the last 4 µs of the run from lock, and each run has settled once its gain stays within 5 % of that to its end. The code is compared with the hold and lock of the rising edge before it, because it changes on the falling edge in between, and in the half cycle after a loss of lock the DAC is steered away by hold.

From `signoff sim signoff/bamspreadclock.toml logic --corner tt --out build/runs/logic` on 5362d67 (RTL around the model, tt fit):

| Figure | Value |
|---|---|
| checks, failures | 44, 0 |
| reset_unknowns, reset_wrong | 0, 0 |
| cancel_settle_us | 6.36 µs (from lock 1.74, from 0.60 4.03, from 1.40 6.36) |
| cancel_gain | 0.901 |
| cases_cpu_s | 101.5 s |

The cases took 101.5 CPU-seconds, where an export of main's 5ecce67 took 65.5 right after it on the same machine (`--out build/runs/logic_main`, 39 checks), so the cancellation adds 36 s. The five new cases take 20 s of it, and the DAC's and comparator's events in the other cases the rest. Both ran beside three to five other runs. `make test` on the same tree passed 929 tests with the one listed miss in 111 s.

**Failures before the fixes.** The RTL of the first cut (eef8791) differs from the present one only in two comments, and every new case passes on it. Each case was then run on a copy of the RTL without the feature it checks:

| RTL without | Case | Failure |
|---|---|---|
| the LMS update | cancel_settling | the gain stayed at 256, and neither preset came within 5 % of it |
| the gain's clamp and flag | cancel_limit_dac_half, dac_double | no limit flag, gain 405 and 124 and still moving |
| the shaping (plain rounding) | cancel_fixed_fraction | 0.103 LSB rms over 64 cycles |
| the enable gating | cancel_off | 702 codes with cancellation off |
| the hold and lock gating | cold_start_spread_15_0p5, channel_load_in_spread, spread_off_mid_triangle | 1,289 to 2,401 codes with hold high or lock low in each |

In the bench itself the first preset segments of 10 µs were too short for the gain to reach 5 % of the settled value from 1.40 (it stood at 239.5 against 230), so they run 12 µs. The cold start first also required a code after lock, but a cold start ends at lock, and that check was dropped.

Under the planted fault `tests/faults/band_search_direction.patch` the settling check stops at the cold start, before it writes its figures, and the first bench then stopped with an error, which signoff counts as no catch. The bench now leaves the settling figures out when that check failed, so the cancel_settle row fails on a missing figure, and still prints its count of failures. On a patched copy of the present tree (`python3 benches/logic.py` by hand) it printed 42 failures of 44 checks and no settling figure in 32.4 CPU-seconds of cases.

**Not done.** The pairing was checked here only between DEPTH 1 and 2, and the model's own least-residual result is still to come. The comparator's noise is an estimate. The settling was run at tt only, as the row asks, and on the model's DAC, whose transfer is exactly linear.

### Harness and bench

`model/rtl.py` runs sscg_ctrl in Icarus under cocotb, closed around `model.events.LoopModel`. clk_ref rises at the model's own reference edges and clk_fb at each fb edge that the model returns. Each division uses 14 + nsel + the mod bit launched `fit.latency` divisions earlier. band, icp, hold, pd, trim, cal_low and cal_high go into the model at every clk_ref edge, and the ring runs only while pd is low. The model bench calls `cold_start(fit, folder, nint, frac, spread)` and `mode_switch(fit, folder, ...)`. Each call builds and runs one simulation and costs about 2.7 CPU seconds of start-up (iverilog, vvp, Python imports) on top of the run. A cold start's result also holds the trim, TRIM as read on the bus at its end, and the record of its calibration.

In hold the model drives vctrl and the R1 to C1 node each to the level (vmid, vmid - delta_v with cal_low, vmid + delta_v with cal_high) with the time constant tau_cal, in place of the old path through the hold switch and R1. The pump's current, its measured charge correction and the DAC's charge scale by t(c)/t(c_fit), from the fit's trim transfer (`trim_ratio`, by default the ideal (40 + c)/80) and the code at which the pump was measured (`trim_fit`, 40). The fit's delta_v (0.07 V) and tau_cal (60 ns) are defaults until the model bench measures the level source.

`trim_code(count_low, count_high, nint, kind, folder)` runs `rtl/gain_trim.sv` alone in Icarus through `model/gain_trim_bench.sv` and returns the code, the limit flag and D; `trim_codes()` runs a list of cases in one simulation and returns the K of each kind as the RTL holds them. `tests/logic/test_logic_bench.py` checks 207 cases of it against `trim_arithmetic()`, the same arithmetic in Python, and the placeholders of K.

The logic bench (`benches/logic.py`) runs the reset test and its checks (55 now) around the tt fit, and the calibration's cases around the fits of all five corners (Calibration cases below). `tests/cases/fit_tt.json` is the model bench's tt fit of the present ring with the threefold detector (`signoff sim signoff/bamspreadclock.toml model --corner tt --out build/runs/model.tt` on a copy of commit 4db9677), and on it `signoff sim signoff/bamspreadclock.toml logic --corner tt --out build/runs/logic` gave 34 checks, 0 failures and 0 reset unknowns (71.5 CPU seconds of cases on a loaded machine). The table below is from the earlier provisional fit. The made-up rings of the edge cases are in `tests/cases/logic_cases.json`.

| Check | Case | Result (`signoff sim ... logic --corner tt`) |
|---|---|---|
| cold_start_nint_14 to 18, cold_start_spread_15_0p5 | every integer channel and 15.5 with spread | passed |
| cold_start_edge_ring_3p5, 4p5 | band 15 at 0.2 V 3.49 GHz, band 0 at 0.5 V 4.51 GHz | passed |
| range_miss_slow, fast | nearest band 12 % from the target | passed (cal_fail, never released) |
| band_choice (12) | target 0.1 to 0.99 of a step from the faster band (bands 7, 8) and from the slower band (3, 4) | passed |
| frequency_error_0p65, 0p3, 0p3_fast | chosen band held 0.65 % slow, 0.3 % slow, 0.3 % fast, loop held open | passed (no lock, one search, cal_fail 2,000 ref cycles after release) |
| second_loss_fails | ring stopped for 1 µs twice while locked, then NINT 16 written | passed (lock lost 62 and 63 cycles after each stop, restart and lock after the first, failed with cal_fail and no search after the second, lock on NINT 16) |
| channel_load_in_spread | 15.5 with spread, FRAC 0.8 written 2,000 fb cycles into the falling slope | passed (search at 0.7605 against 0.7605, lock 10.32 µs after the write, 0.7210 to 0.7787 after release, largest phase error 232 ps after lock) |
| stopped_fb_while_locked | ring stopped for 1 µs | passed (lol, restart, lock again) |
| no_fb_from_reset | ring never starts | passed (cal_fail after the 8 µs hold limit) |
| refused (6) | NINT 13, 19, 18 with a fraction, FRAC 0.05, 0.95, 0.15 with spread at NINT 17 | passed |
| mode_switch_integer_to_spread, spread_to_integer | NINT 15 pair with FRAC 0.9 | passed |
| spread_off_mid_triangle | 15.5, spread off 4,001 cycles into the triangle | passed |
| reset test | power-up reset with clk_fb still, 2,700 cycles running (past the calibration, so band and trim have moved), a reset with both clocks running, 100 cycles more | 0 unknown bits, 0 wrong values |

The reset test checks every output bit's reset value, in the power-up reset and in the reset with both clocks running: read_data 0 at CTRL and FRAC, 15 at NINT, 0x800 at STATUS, 0x41 at CANCEL, 0x100 at GAIN, 0x28 at TRIM and 0 at address 7, band 8, icp 11, trim 40, nsel 1, dac_code 0, dac_sign low, sense_sample and sense_compare high, cal_low and cal_high low, hold and pd high, mod, lock, lol and cal_fail low. A wrong value is printed as `reset_wrong` and counted as the check reset_values among the failures, since logic_reset counts unknown bits. `tests/logic/planted_reset.sv` (lol resetting high) gives one wrong value and `tests/logic/planted_x.sv` one unknown bit.

With the cases above, `signoff sim signoff/bamspreadclock.toml logic --out build/runs/logic2` on 1c7d361 passed 38 checks and the reset values with no failure in 110 CPU seconds. The planted fault `tests/faults/band_search_direction.patch`, applied to a copy, failed 37 of 39 checks (all but no_fb_from_reset and reset_values).

Cold start figures from `cold_start()` on the provisional fit (model, not schematic), in µs from reset release:

| Channel | Band | Release | Settled | Lock asserted | CPU (s) |
|---|---|---|---|---|---|
| 14 | 15 | 6.03 | 6.33 | 7.31 | 4.1 |
| 15 | 12 | 6.03 | 6.42 | 7.31 | 4.1 |
| 16 | 9 | 6.03 | 6.29 | 7.31 | 3.7 |
| 17 | 6 | 6.03 | 6.38 | 7.31 | 3.2 |
| 18 | 3 | 6.03 | 6.31 | 7.31 | 2.5 |
| 15.5, spread | 10 | 6.03 | 6.43 | 7.31 | 3.0 |

Lock is asserted five lock windows (1.28 µs) after release on every channel, so it sets the lock time. The ring bias was within 1e-12 of its settled value at the first window. `mode_switch()` on the same fit gave no slip, no modulator clamp and no new search in 25.7 CPU seconds. Its largest phase error, 526 ps, comes early in the ramp out of integer mode, where the fraction is below 0.05 and the modulator makes long runs. That is 1.97 ring cycles at 3.75 GHz against the check's two.

Not covered yet: the mod latency of the harness has no known-answer test of its own (a wrong ratio or a dropped mod bit is caught by `tests/logic/test_logic_bench.py`), and the crossings are constrained in `flow/sscg_ctrl.sdc` (see Logic flow).

### Calibration cases

The calibration's cases run the RTL around the model on the model bench's fits of all five corners. `tests/cases/fit_tt.json` is the earlier tt fit (above), and `fit_ss_hot.json`, `fit_ff_cold.json`, `fit_ss_hot_rlow.json` and `fit_ff_cold_rhigh.json` are the fit.json that `signoff sim signoff/bamspreadclock.toml model --corner C --out build/runs/model.C` wrote on an export of commit a0b3b4e, each copied unchanged (model, from schematic block decks). None of these fits carries delta_v or tau_cal, so the cases run at the defaults of 0.07 V and 60 ns. In every cold start of the bench the harness records each calibration: the span of ref edges that each count differences (its window moved back by the three cycles from a Gray sample to the count), the RTL's count, and the model's own fb edges over that span. A calibration is right when both counts equal the model's and the code, limit and D equal `trim_arithmetic()` of the model's counts with the K that the RTL holds, and when the pins, the model and TRIM agree on the code.

| Check | Case | What must hold |
|---|---|---|
| trim_corner_tt, ss_hot, ff_cold, ss_hot_rlow, ff_cold_rhigh | each corner's fit: integer 16, spread 15.5, fixed 16.25, pair 15 and 15.9, integer 18 | lock as in every cold start, the kind and N of the channel, counts and trim as above, each count within 1.5 of the tuning curve's frequency at its level, TRIM and STATUS.trim_limit as applied |
| trim_reach_low_gain, high_gain | rings of span 0.05 and 0.6 at 3.75 GHz (D near 15 and near 138 at NINT 15) | code 127 and 0 with trim_limit set, and lock follows |
| calibration_no_edge | the ring stopped while vmid + ΔV settles | cal_fail, failed, never released, no lock, trim unchanged |
| channel_load_recalibrates | NINT 15 locked, then NINT 17 written | exactly one calibration after the write, at N = 17, right as above, a new code, lock and no slip |
| forced_trim | code 100 forced before enable, then a write with bit 8 set, force cleared while locked, NINT 16 written | 100 applied in hold before release with the calibration's own D and limit; the write refused and TRIM unchanged; no move of the trim for 1 µs with the loop closed; the computed code at the new channel |
| cancel_fixed_fraction_half | 15.5 fixed, where the modulator settles into 1100 | the shaping checks of cancel_fixed_fraction, lock held, and the gain never at a limit |
| cold_start cases, mode switches, spread_off_mid_triangle | as above | each cold start's calibration right as above; no calibration and no move of band or trim after each switch |

From `taskset -c 4 signoff sim signoff/bamspreadclock.toml logic --out build/runs/logic` on 2428b08 (RTL around the model; the RTL is that of fa58e21):

| Figure | Value |
|---|---|
| checks, failures | 55, 0 |
| reset_unknowns, reset_wrong | 0, 0 |
| cancel_settle_us | 6.696 µs (from lock 1.396, from 0.60 4.104, from 1.40 6.696) |
| cancel_gain | 0.897 |
| cases_cpu_s | 106.5 s |

| Check | D (count_low, count_high) | N, kind | Code |
|---|---|---|---|
| trim_corner_tt | 55 (608, 663) | 16, integer | 34 |
| trim_corner_ss_hot | 85 (581, 666) | 15, spread | 11 |
| trim_corner_ff_cold | 109 (594, 703) | 16, fixed | 0, trim_limit |
| trim_corner_ss_hot_rlow | 74 (610, 684) | 15, pair | 19 |
| trim_corner_ff_cold_rhigh | 115 (598, 713) | 18, integer | 0, trim_limit |
| trim_reach_low_gain | 14 (633, 647) | 15, integer | 127, trim_limit |
| trim_reach_high_gain | 138 (571, 709) | 15, integer | 0, trim_limit |
| channel_load_recalibrates | 55, then 56 | 15, then 17 | 39, then 29 |

Every count equalled the model's own fb edges over its span. At ff_cold and ff_cold_rhigh the placeholder K with ΔV at 0.07 V puts the code below 0, so those two cases also cover the clamp on a corner's own ring. cancel_fixed_fraction_half held lock with shaping errors within 0.969 LSB (0.0055 LSB rms over 64 cycles), and its gain moved from 256 to 223 with no limit flag.

The cases took 106.5 CPU-seconds alone on core 4. For the budget, an export of fa58e21 (before the check that the trim moves only in hold) and an export of a0b3b4e ran the same command side by side on core 4, with the flow's fault run on cores 4 and 7 beside them: 107.6 s for 55 checks against 82.7 s for 44 (`build/runs/logic_cmp`, `build/runs/logic_base_cmp`). The new cases and checks add about 25 s there, about 18 s at the 60.4 s of the CI run, inside the 60 s allowed. `make test` on the same tree passed 1,100 tests with the one listed miss.

Under the planted fault `tests/faults/band_search_direction.patch`, applied to an export of fa58e21 (`taskset -c 4 signoff sim signoff/bamspreadclock.toml logic --out build/runs/logic_fault_band`), the bench printed 53 failures of 55 checks and no settling figure, in 26.1 CPU-seconds of cases, so logic_bench and cancel_settle both fail.

**Failures before the fixes.** The RTL at the start of the branch (a0b3b4e) has no trim, cal_low or cal_high, so every new case stops at the harness's first read of them (`sscg_ctrl contains no child object named trim`, run on a copy of the present tree with the RTL of a0b3b4e). Each case was also run on a copy of the present RTL without the feature it checks:

| RTL without | Case | Failure |
|---|---|---|
| N in the trim, the count alone (N fixed at 15) | trim_corner_tt, channel_load_recalibrates | code 39 against 34 at N = 16, and 38 against 29 at N = 17; trim_corner_ss_hot (N = 15) passed |
| the clamp (the code taken modulo 128, no flag) | trim_reach_low_gain, high_gain | codes 15 and 120 where 127 and 0 were due, no trim_limit |
| the no-edge check of the windows | calibration_no_edge | no cal_fail, the loop released into lock wait |
| the force of TRIM | forced_trim | the computed 39 applied with force set |
| the apply step for a forced code (TRIM's force and code straight to the pins) | forced_trim | the forced code reached the pins before enable, outside any calibration |
| a calibration after every search (only after the first) | channel_load_recalibrates | no calibration after the write |
| the reach scaled to the 128-cycle window (15 counts kept) | range_miss_fast | no cal_fail, the loop released into lock wait; range_miss_slow still passed |
| the wait for an fb edge to pass a ref edge | cold_start_edge_ring_3p5, in the whole bench | one slip after release (Failures met) |

cancel_fixed_fraction_half passed on a0b3b4e with its own harness (the bench's fixed-fraction case at a FRAC of exactly one half): there the gain never left 256 and the code stood at exactly 7, so every shaping error was 0, which fits the review's finding that one parity of the sense windows sees no decision. On the present RTL, whose lock comes at another cycle, the windows of the other parity decide and the gain moved to 223 by the end of the run. Which parity decides is set by the cycle at which lock is asserted, so the case covers one of the two on each RTL. The logic part of finding 62 is the case itself, and no RTL change was made for it. The band and trim checks of the mode switches and of spread_off_mid_triangle pass on the present RTL and cannot run on a0b3b4e; no RTL without the feature was made for them, because spread and the ramps never leave locked. With K equal for every kind, a trim recomputed on a change of kind would not move either, so these checks will only bite once the model sets K by kind.

### Failures met

- With the calibration in place and before the release waited for alignment, cold_start_edge_ring_3p5 slipped once 35 ns after release in the whole bench (on a run alone it did not). The ring in hold ran 1.7 % fast, so the detector slipped once in each beat of about 150 to 230 ns, and the longer hold of the new sequence released it at a phase of -3.93 ns, just before a slip, which the loop could not pull back in time. Over eight starts in one simulation, seven slipped. The phase at release is set by the sequence's length and the ring's offset, so the old sequence released this ring at -1.28 ns by the same chance. The release now waits for a reference cycle whose fb count moved by 0 or 2, which marks the detector's slip in hold, and the same eight starts released at -418 ps with no slip.
- The band_choice cases waited for lock wait, which now comes after the calibration, so all twelve timed out in calibrate. They now end at the start of the calibration.
- calibration_no_edge first stopped the ring as the count at vmid + ΔV started, and the count still saw the fb edges of the three cycles that a Gray sample takes to reach it, so no cal_fail came. The ring now stops while that level settles.
- With the ring held 0.3 % slow and the loop open, the four-window detector asserted lock 1.284 µs after release, lost it, and claimed it four times with five searches in 40 µs, never raising cal_fail. 0.3 % fast behaved the same. Four windows passed any move below 0.39 %. With the ring stopped twice while locked, a third search followed the second loss. The 16-window detector and failed on the second loss fixed both (the new cases failed on the RTL before 97f4082 and pass on it).
- With FRAC 0.8 written while locked in spread, the search counted with the old triangle (0.4238 to 0.4503 against 0.7605), lock was asserted 7.25 µs after the write, and at the old triangle's top (22.3 µs) the fraction jumped with the loop closed, a 601 ps phase error. A load without a ramp now parks the profile.
- The first park held every profile register, which let the channel reach five `dividend` flops that synthesis leaves unnamed, outside the SDC's `profile.*`, and the flow counted 10 untimed crossings (on 1a89796). The park now sets only state and swept. Any later path from the channel into those flops would show the same way, since the SDC's `fb_datapath` group depends on register names.
- The lock detector never claimed lock on the first cold start at NINT 15, although e_k had settled to 0 ps, and cal_fail came 8 µs after release. The phase step was written as `step − 1'sd1`, and a one-bit signed 1 is −1, so every cycle added two. The step now subtracts a sized signed 1.
- NINT 14 and 18 ran as 15 (band 12 on every channel). The harness wrote NINT on the first clk_ref edge after reset release, while the register block was still in reset. The harness now waits four cycles, and the two lost cycles are stated above.
- The spread level crossed on its two flops ahead of the release channel on the handshake, so the triangle started around the search fraction (0.45 for the pair 15 with 0.9) and ran a whole period there. Spread off then parked it with a step of 0.45 to the operating fraction, and the spread-to-integer switch reached 981 ps of phase error. The channel now carries a sweep bit that gates the level. In a run that switches both ways, the ramp back to integer then stayed within 245 ps and the triangle within 238 ps.
- With the ring stopped for 1 µs while locked, the restart's hold ended with the ring still stopped, the first window counted a ring that came back halfway, and the search ended on a wrong band and cal_fail. Hold now counts only cycles with fb edges, with an 8 µs limit after which the search finds no edge and fails.
- Resetting spread_profile's k to k0 would be an asynchronous load of an input. A parked profile now passes k0 straight through. The first cut left the dividing state on the old k for one cycle, a step of 524,288 that `tests/test_dsm2.py` caught, and PARK now loads the register as it leaves.
- cocotb refuses writes in the read-only phase, which a run ends in after a clock edge, and a fb edge can fall on the same femtosecond as a clk_ref edge. The harness moves such a tie on by 1 fs.
- On the model bench's fit of the first ring (before the ring's redesign), mode_switch_integer_to_spread failed with a largest phase error of 597 ps against its limit of two ring cycles (533 ps at 3.75 GHz), and the whole CI run failed on it. The error comes from the modulator's long runs at small fractions early in the ramp, shaped by the loop. On the present ring's fit the check passes, and the model bench reads 514 ps for the same pair at tt. The limit was not changed.

## Logic flow

`benches/flow.py` runs the stock OpenROAD flow of the kit's asap7 platform (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`) on `sscg_ctrl` in its run folder, from Yosys with read_slang to the final report with OpenRCX parasitics. Synthesis maps to the slow Liberty (CORNER = WC), and repair, the tree and the final report see both corners (CORNERS = slow fast with the WC and BC NLDM lists). The kit's slow Liberty is 0.63 V at 100 °C and its fast one 0.77 V at 0 °C, both outside our own corners of 0.665 V at 125 °C and 0.735 V at -40 °C, and we time the logic on them as they are. `flow/final_corners.tcl` runs after the flow's own final report and writes `6_corners.rpt` with the worst setup and hold path of each corner and a count of crossings that no constraint covers. The bench reads the router's DRC report and its last count, the antenna check, and from `6_corners.rpt` the slew, capacitance, fanout, setup and hold counts and the crossing count, adds them into `violations`, and takes each corner's slack from `6_corners.rpt`. It fails on a missing report, a count the router and its report disagree on, or a report whose clock edges are not at the constrained periods in ps.

### Constraints

`flow/sscg_ctrl.sdc` is in ps and fF.

| Item | Value | Reason |
|---|---|---|
| clk_ref | 4,000 ps | the reference |
| clk_fb | 1,500 ps | the plan's fastest divider output, top band with N = 14 at the fast corner; the ring's own top (7.557 GHz at ff_cold with vctrl at vdd - 0.2 V) gives 1,853 ps |
| derate | early 0.95, late 1.05 | cells and wires, data and clocks |
| uncertainty, transition | 20 ps, 30 ps | |
| register bus in, analog controls out | 800 ps of clk_ref | |
| trim, cal_low, cal_high out | 800 ps of clk_ref | they move only while hold is high |
| mod, nsel out | 300 ps of clk_fb | the divider's retiming flop |
| dac_code, dac_sign, sense_sample, sense_compare out | 800 ps of clk_ref | launched on the falling edge, so 1.2 ns before the rising edge that fires the DAC |
| sense_sign in | 1,350 ps after clk_ref's falling edge | compare leaves a falling-edge flop and the latch decides 0.68 to 1.25 ns after it; one flop takes the sign at the next rising edge |
| crossings | max delay 1,500 ps without clock latency, min delay 0 | Gray bus skew below one fb count, channel settled before load |
| reset, and pd into the fb reset stage | false path | asserted asynchronously, released through two flops |

The crossings are the first stages of request, spread level, acknowledge and both Gray counts, the channel `sent` into the fb datapath, and the cancel logic's capture flops (`cancel.capture*`). Every other path between the clocks would be timed on their edges, and the bench counts any such path as a violation.

`flow/final_corners.tcl` also writes the path from sense_sign at each corner into `6_sense_sign.rpt`, and the bench prints its setup and hold slack on stderr (`sense_sign into its flop: ...`). It fails when that report is missing, when a section times no path or another start point. `tests/cases/flow/sense_sign.rpt` is that report as the flow bench wrote it on 8d65826 (`build/runs/flow`), unchanged.

### Results

From the flow bench on commit 4e2560f (`signoff sim signoff/bamspreadclock.toml flow --out build/runs/flow.w5b`), on the kit's slow and fast Liberty with the 5 % derate. The CI run's figures are in README.md.

| Figure | Value |
|---|---|
| violations (routing, antenna, slew, capacitance, fanout, setup, hold, uncovered crossings) | 0 |
| setup slack, slow | 0.0464 ns |
| hold slack, slow | 0.0529 ns |
| setup slack, fast | 0.8118 ns |
| hold slack, fast | 0.0122 ns |
| cell area | 888 µm², 45 % of the core |
| CPU | 683 s on 2 threads, of which the detailed route takes 349 s |

The worst setup paths are the modulator's and the profile's single adders. Hold at the fast corner is thin at 12.2 ps, against a repair margin of 15 ps. The design is the same as the CI run's of 36999bc through global route (the odb checksums that the flow prints after the tree and the global route agree), and the new router schedule cost 3.8 ps of setup slack at the slow corner and 3.1 ps at the fast one.

### With the cancel logic

The cancel logic adds the residue register and its adder on clk_fb, and on clk_ref the capture, a 10 by 14 bit product, the shaping adder, the gain accumulator and the CANCEL and GAIN fields. We ran the flow bench on 5d5db8b (`signoff sim signoff/bamspreadclock.toml flow --corner tt --out build/runs/flow`) and, for the CPU under the same load, on an export of main's 5ecce67 (`--out build/runs/flow_main`), one after the other with three to five other runs on the machine.

| Figure | 5d5db8b | 5ecce67 |
|---|---|---|
| violations | 0 | 0 |
| setup slack, slow | 0.0909 ns | 0.0464 ns |
| hold slack, slow | 0.0551 ns | 0.0529 ns |
| setup slack, fast | 0.8398 ns | 0.8118 ns |
| hold slack, fast | 0.0140 ns | 0.0122 ns |
| cell area | 1,058 µm², 45 % | 888 µm², 45 % |
| untimed crossings | 0 | 0 |
| flow_cpu_s | 637 s | 518 s |
| detailed route | 382 s, six passes (1,032, 76, 15, 1, 1, 0) | 266 s, four passes (617, 25, 7, 0) |

The worst setup path at the slow corner is still the ramp's fraction, and no path of the cancel logic is among the worst of either corner. The flow took 23 % more CPU than main's under the same load, more than the 15 % we aimed at, and 47 % more than the 434 s of the CI run of de3e266. The area grew 19 %, and the router's first pass met 1,032 violations against 617. One spacing violation on M3 outlived two repair passes, and the pass that cleared it swept the whole die as a stubborn-tiles iteration for 70 CPU-seconds. We did not try to shrink the logic or retune the router for it.

### With the calibration logic

The calibration adds gain_calibration (its timer, three 12-bit count registers and the control), gain_trim (a 12 by 5 bit product and an 18-bit restoring division), the TRIM fields and the flop on sense_sign, all on clk_ref. We ran the flow bench on an export of fa58e21 (`taskset -c 4,7 signoff sim signoff/bamspreadclock.toml flow --out build/runs/flow2`) and, for the CPU under the same load, on an export of a0b3b4e (`--out build/runs/flow_base2`), both at once on cores 4 and 7 with two flow threads each.

| Figure | fa58e21 | a0b3b4e |
|---|---|---|
| violations | 0 | 0 |
| setup slack, slow | 0.0867 ns | 0.0909 ns |
| hold slack, slow | 0.0553 ns | 0.0551 ns |
| setup slack, fast | 0.6643 ns | 0.8398 ns |
| hold slack, fast | 0.0130 ns | 0.0140 ns |
| sense_sign into its flop, setup slow and fast | 0.6852 ns, 0.6643 ns | |
| sense_sign into its flop, hold slow and fast | 3.2024 ns, 3.2584 ns | |
| cell area | 1,222 µm², 45 % | 1,058 µm², 45 % |
| flow_cpu_s | 616 s | 596 s |
| detailed route | 371 s, six passes (1,180, 51, 11, 3, 3, 0) | 353 s, six passes (1,032, 76, 15, 1, 1, 0) |

The area grew 15.5 % and the flow's CPU 3.4 % under the same load, inside the 15 % allowed. The worst setup path at the fast corner is now sense_sign, which leaves 2,650 ps of the cycle to the logic after its true delay of 1,350 ps and reaches one flop. The worst setup path at the slow corner is still in the fb datapath. An earlier run of 8d65826, one flow at a time (`build/runs/flow`, 761 s, against 581 s for a0b3b4e run after it in `build/runs/flow_base`), gave 0 violations and 0.0675, 0.0564, 0.6664 and 0.0138 ns; its global placement alone took 70 CPU-seconds against 13 for the same number of iterations, so one flow at a time is no fair measure of a change's CPU on this machine. fa58e21 then took the trim's divisor from the standing counts, D from gain_trim's own register and only two bits of the fb count for the alignment (1,254 to 1,222 µm²).

`tests/faults/flow_mod_clock.patch` still applies to the constraints (10 lines further down) and is still caught: on a patched export of fa58e21 (`taskset -c 4,7 signoff sim signoff/bamspreadclock.toml flow --out build/runs/flow_fault`) the flow ran to its final report with violations = 12 (four untimed crossings at each corner and four setup misses at the slow corner, -0.1463 ns), in 523 CPU-seconds.

### Run time

The flow bench on 4e2560f took 683 CPU-seconds where the CI run of 36999bc took 1,291 and bd98785 took 1,163 (and the first settings 69 CPU-minutes, eight detailed-route iterations from 1,621 violations). Every stage reads the ten Liberty files again, about 10 CPU-seconds each time.

- The stock router schedule opens with three passes over the whole die in windows of 7 gcells, and every window loads and checks the shapes around it before it routes, which took half of the first pass and more of the later ones. `flow/route_steps.tcl` (hooked in by `PRE_DETAIL_ROUTE_TCL`) runs the first pass on every net and the second on the nets with markers, both in windows of 14 gcells, and goes on in windows of 7. On the CI run's global route the router took 408 CPU-seconds in place of 704 at the same machine load, with 617, 25, 7 and 0 violations where the stock schedule gave 996, 74, 35 and 0. Windows of 21 gcells gave 312 against 327 s and left 54 violations after the second pass, so they were not kept, and a second pass in windows of 5 or 7 took as long as the stock one. The repair rows' fixed-shape cost (8) and decay (0.95) were not checked against this OpenROAD version's own table.
- The stock metrics reports of every stage and the IR-drop analysis are skipped (`SKIP_REPORT_METRICS`, no net voltages), and `flow/final_corners.tcl` writes the counts that the bench reads. This saved 122 CPU-seconds over seven stages. The bench stops at the final report without the GDS merge.
- A hold margin of 40 ps put 672 hold buffers into the tree's repair, and 15 ps puts about 40. ABC's area script leaves 6 % less cell area than its speed script, and repair still closes setup on it.
- Global placement is neither timing nor routability driven, at the density's lower bound plus 0.10. Padding of one site keeps cells apart, so pin access takes about 30 CPU-seconds instead of 5.5 minutes.
- Signals route on M2 to M5, and every track lies on a coordinate of M1 or M2 (`flow/make_tracks.tcl`). The router builds its grid from the track coordinates of all layers, and the platform's 48 nm M4 and M5 tracks fell between them. The detailed route went from 17.4 to 12.2 CPU-minutes on one core.
- The M1 and M2 rails share a cut every 0.54 µm (`flow/pdn.tcl`), where pdngen filled the whole overlap with 218,251 cuts. The router's memory fell from 1.94 to 1.41 GB.
- A lower utilization (30 %), two sites of padding, and M2 and M3 eased further in the global router each left the router's first iteration as slow, so none was kept. ORFS's floorplan_to_place target would save about 60 s of library loading, but it adds a repair_timing step after placement that changes the design, so it was not tried.

### Failures met

- The first run of the flow, by hand on the first cut of the logic and with the platform's adder map, missed setup by 1.43 ns at the slow corner on 110 endpoints after the tree: the modulator's second accumulator (-1.43 ns), the profile's output (-1.05 ns), the ramp's fraction (-0.76 ns), the profile's offset (-0.72 ns) and the modulator's first accumulator (-0.18 ns). The platform's adder map builds every adder as a ripple chain of full adders, and the modulator chained both accumulators in one cycle, the profile subtracted a stepped offset from k0, and the ramp and the profile carried a remainder compare into the stepped value. The adder map is off, ABC is given clk_fb's period in place of clk_ref's (it takes the first clock's), and the fb datapath was rebuilt with one adder between flops (fb domain, above). After that `signoff sim signoff/bamspreadclock.toml flow` at repair margins of 20 ps (build/runs/flow_sim) met every flow row, with setup at +41.5 ps at the slow corner and hold at +17.5 ps at the fast one.
- The spread level reached its first fb stage straight from a decode of the sequencer's state, so a decode glitch could have been sampled as a one-cycle spread enable. It is now registered on clk_ref first.
- With the repair margins at 20 ps, hold at the fast corner ended at +17.5 ps after routing. The margins are now 50 ps for setup and 40 ps for hold, which gave the figures above for 5 % more cell area (905 to 950 µm²).
- `sta::max_fanout_violation_count` crashed with signal 11 when no limit check had been reported (build/runs/flow.w5a). `final_corners.tcl` reports the limit checks into `6_limits.rpt` first.
- The first planted fault, a die too small to route, stopped the flow in global placement, and signoff counts a bench with no value as no catch (`doc/attempts/flow_die.md` holds the dies tried). A constraint fault replaced it: `tests/faults/flow_mod_clock.patch` gives nsel and mod their output delay on clk_ref. In a patched copy of bd98785 (`build/runs/flow_fault_f`, 1,166 CPU-seconds) the flow ran to its final report with violations = 12, four untimed crossings at each corner and four setup misses at the slow corner (−0.143 ns). In a patched copy of 4e2560f (`build/runs/flow.fault_w5`, 773 CPU-seconds) it gave violations = 12 again, with setup at −0.1397 ns.

## Sense comparator (qsense)

The sense comparator gives the sign of the vctrl step across each hold window for the cancellation DAC's sign-sign gain calibration. It is a chain of three auto-zeroed inverters behind a 50 fF input capacitor, read by a clocked latch that compares the last inverter's input with its output, with a cross-coupled NAND pair that keeps the decision on `sign` while the latch is reset. It has no bias input, so it needs no neighbour but the filter it reads.

| Port | Direction | Function |
|---|---|---|
| vctrl | in | the filter node, through Cin only |
| sample | in | high: zero (track); falling: hold |
| compare | in | rising: decide; high: decision on sign; low: latch reset |
| sign | out | 1 when vctrl rose across the hold window |
| vdd, vss | supply | |

### Design

- **Stages.** While sample is high each inverter is shorted input to output by its own transmission gate, so Cin stores vctrl less the first trip point and each coupling capacitor the difference of two trip points. When sample falls the switches open in order, about 0.2 ns apart, and a step of vctrl then reaches the latch amplified about 27 times a stage. The latch's inputs are x3 and y3, which the zeroing left equal, so the latch's own offset is divided by the whole chain's gain.
- **Decision.** compare goes through an RC delay (150 kΩ × rscale, 8 fF × cscale) to compare_late, and the latch clock is compare_late and (compare or sample), so the latch fires 0.68 ns (ff_cold), 0.99 ns (tt) and 1.25 ns (ss_hot) after compare rises, once the stages have settled on the last of the window's charge. It resets when both compare and sample have fallen, 17 to 29 ps after sample over the corners. sign is valid well before the logic reads it 2 ns after compare rises.
- **Zeroing.** Zeroing needs sample high, its delayed copy sample_late high (60 kΩ × rscale, 8 fF × cscale, 0.62 ns after sample rises at ss_hot) and no decision pending (compare high with the latch undecided). The decision is therefore taken first whichever of sample and compare rises first, up to a lead of sample of about the delay. Zeroing stops at once when sample falls.

sscg_ctrl drives both sense pins from one flop since its synthesis merged the two equal registers, but each pin has its own buffers. In the routed flow of a0b3b4e (`taskset -c 7 signoff sim signoff/bamspreadclock.toml flow --out build/runs/flow`, read with OpenROAD's `report_checks` to each pin on the final database and its parasitics) the arrivals differ by:

| Corner | Edge | sample (ps) | compare (ps) | sample later by (ps) |
|---|---|---|---|---|
| slow, max paths | rise, fall | 2366.82, 2360.18 | 2341.59, 2331.60 | 25.2, 28.6 |
| slow, min paths | rise, fall | 2310.66, 2305.34 | 2288.67, 2280.18 | 22.0, 25.2 |
| fast, max paths | rise, fall | 2180.19, 2178.86 | 2167.84, 2165.98 | 12.4, 12.9 |
| fast, min paths | rise, fall | 2152.23, 2151.26 | 2141.41, 2139.94 | 10.8, 11.3 |

Sample arrives later at both corners and edges. The check takes 30 ps of either sign, the worst skew of 28.6 ps rounded up, since a later layout or a split of the flop can turn the sign.

| Devices | Size | Reason |
|---|---|---|
| Cin | 50 fF × cscale | kT/C near 0.29 mV, 1.7 % of C2 |
| stage 1 | lvt, 2 fins, l=20n, about 10 µA | zeroes Cin in about 0.5 ns, so a 500 µV step leaves no trace in the next window at ss_hot |
| stages 2 and 3 | lvt, 1 fin, gain near 27 | settle on a late step within the decision delay (rvt weighted it 70 %) |
| zeroing switches | lvt pairs, 1 fin | their charges of opposite sign partly cancel |
| Ccouple2, Ccouple3 | 6 fF × cscale | six times the next input's own capacitance, which divides its switch's charge |
| latch | slvt input pair of 4 fins, lvt tail of 4, slvt cross pair of 2, lvt resets of 1 | headroom at mid supply; the tail is precharged in reset |
| sample delay | lvt inverters of 1 fin, 60 kΩ × rscale, 8 fF × cscale | far longer than the pins' skew, shorter than the decision delay |
| zeroing gate's NMOS stack, reset's series PMOS pair | lvt, 2 fins each | the three-high stack and the pair switch as fast as the two-input gates they replace |
| logic | lvt, 1 fin; the clock and sign drivers 2 | |

### Check

`make qsense` runs `python3 benches/qsense.py --corner CORNER` at the five corners, with `--seeds` at tt. Each run puts the comparator on the real filter (spice/lpf.sp) with hand corner headers built as benches/osc_extremes.py builds them, so it is not a signoff bench and no row reads it. sample and compare follow the interface's waveform, compare starting low so that the operating point has the latch in reset. A current pulse into vctrl 2 ns after each hold, where the pump's pulse lies, gives the step; its charge is solved from the filter's response so that the step across each window is the target, and a second pulse 1.5 ns after compare rises brings vctrl level with the zero node, so that vctrl stands still from there to the next window's pulse. The step that is judged is the simulated vctrl at compare rising less vctrl at sample falling. `--qsense FILE` runs the same check on another netlist of the comparator.

- **Decisions.** Steps of ±20, 50, 100, 200 and 500 µV and ±2 mV at vctrl = vdd/2, and ±50 µV and ±2 mV at 0.2 V and at vdd − 0.2 V. resolution_uv is the smallest step size decided right from there up.
- **Skewed clocks.** Two runs with every edge of sample 30 ps ahead of compare's and 30 ps behind it, each an opening window that is not judged and then steps of resolution_uv of both signs in both orders. decisions_wrong_skew counts the wrong ones.
- **Offset.** The offset is the middle of the largest step decided as a fall and the smallest decided as a rise. Probes around the first estimate follow a preceding step of +500 µV and of −500 µV, then a fine run probes each side again at ±2 µV; offset_after_rise_uv and offset_after_fall_uv are the two sides, offset_asymmetry_uv their difference and offset_bracket_uv the larger half width.
- **Kick.** kick_window_uv and kick_cycle_uv are vctrl's largest move across a hold window and across a whole 8 ns sense cycle in two windows with no step, so they hold only what the comparator does to vctrl.
- **Late step.** late_weight_pct is the latch input's slope for a step whose pulse ends as compare rises against one at the pump's time, both ±15 µV around the offset.
- **Mismatch.** At tt, 20 seeds (1 to 20) of delvtrand with sigma 20 mV/sqrt(nfin) on all 78 devices, each seed with steps of ±24 and ±8 µV, so each seed's offset is known to ±8 µV.

### Results

Schematic, 1x wire loads, `make qsense` on 3d41d4e (run from an export of the commit under build/), and the same check with `--qsense` on the netlist of a0b3b4e, before the skew repair, on the same deck. The machine carried the other workers' benches (load average about 7.5 on 8 cores).

| Figure, 3d41d4e (a0b3b4e) | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| offset (µV) | +0.68 (+1.07) | −2.89 (−3.15) | +15.2 (+18.6) | −3.79 (−4.18) | +10.4 |
| offset after a rise, after a fall (µV) | +0.49, +0.87 | −2.92, −2.87 | +14.8, +15.6 | −4.18, −3.41 | +10.3, +10.4 |
| bracket half width (µV) | 2.0 (1.0) | 3.8 (3.8) | 3.1 (1.0) | 3.4 (3.3) | 2.0 |
| resolution (µV), wrong decisions | 20, 0 (20, 0) | 20, 0 (20, 0) | 20, 0 (20, 0) | 20, 0 (20, 0) | 20, 0 |
| wrong decisions with the clocks 30 ps apart, of 8 | 0 (4) | 0 (2) | 0 (4) | 0 (2) | 0 |
| kick across a window, a cycle (µV) | 0.22, 0.15 (0.02, 0.14) | 0.43, 0.21 (0.32, 0.23) | 0.08, 0.18 (0.13, 0.11) | 0.49, 0.25 (0.34, 0.24) | 0.17, 0.07 |
| weight of a late step (%) | 95.2 (97.2) | 98.5 (98.6) | 97.4 (96.5) | 81.6 (81.3) | 99.8 |
| power (µW) | 16.96 (16.21) | 14.56 (13.70) | 23.31 (22.61) | 13.45 (12.89) | 24.54 |
| kT/C of Cin (µV) | 287 | 303 | 284 | 371 | 232 |
| CPU (s) | 68 | 76 | 55 | 45 | 92 |

The netlist of a0b3b4e found no operating point at ff_cold_rhigh on this deck (every node NaN after each method of ngspice), so that corner has no figure in brackets; on the deck before the shunt below it read +14.5 µV of offset and 23.5 µW (c9b443d). The offsets moved by 0.3 to 0.4 µV, inside the brackets, and by 3.4 µV at ff_cold, just beyond its bracket of ±3.1 µV, and every step of ±20 µV is decided right. The sample delay and the wider gates cost 0.56 to 0.86 µW. At ff_cold_rhigh the middle run and both window edges stopped once with too small a step near a decision and were repeated at the 5 ps step.

With the clocks 30 ps apart the old netlist decided 2 or 4 of the 8 steps wrong at each corner that ran. With sample ahead, stage 1's switch closed before the latch fired and turned −20 µV into rises (tt, ff_cold). With compare ahead, the latch reset while the first switch was still closed, and −20 µV read as rises at all four corners (the same kick reached vctrl through Cin, so those windows' steps read 2 to 3 µV short). Scratch runs of the repaired netlist (the same windows without the opening window) decided every step right with the clocks 150 and 300 ps apart either way at ss_hot and ff_cold. With sample 300 ps ahead the latch input of the negative steps at ff_cold had turned to +65 mV against −250 mV at 150 ps, so the margin ends not far beyond.

At tt the 20 mismatch seeds put every offset within ±24 µV: 11 seeds within ±8 µV, 6 between +8 and +24 µV and 3 between −24 and −8 µV (mean +2.6 µV and sigma 10.6 µV of the bracket middles, coarse because of the ±8 µV brackets). The seeds took 88 s of CPU.

### Noise and load

The noise figure is an estimate from kT/C of Cin and the first stage's own noise; no transient noise is simulated. `benches/sense_noise.py` runs `benches/qsense_noise.sp` at the corner of the bench that calls it: the whole comparator on the filter (spice/lpf.sp) in hold, with both clocks low, every stage held at its trip point through a noiseless 1 GΩ from its output, and a test source between the filter and Cin. The first stage's output noise is integrated from 50 MHz to 2 GHz, which the zeroing and the later stages with the decision delay bound, and referred to vctrl by the stage's gain at 50 MHz, where it is flat. kT/C of Cin comes from the corner's netlist and temperature, and the two add in rms. The same run prints the filter's element values. The model bench takes its σ from there for the calibrated gain, and so does the cancel bench. A run takes 0.1 to 0.3 s of CPU.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| first stage, referred to vctrl (µV rms) | 225.7 | 313.6 | 182.0 | 317.8 | 179.1 |
| the same, earlier scratch deck | 222 | 312 | 181 | 316 | 178 |
| gain of stage 1 at 50 MHz | 26.07 | 20.02 | 27.09 | 19.81 | 27.49 |
| total σ, with kT/C (µV rms) | 365.1 | 435.8 | 337.1 | 488.3 | 292.8 |
| the same, earlier scratch deck (the model's former table) | 363 | 435 | 336 | 487 | 292 |

The deck's values lie 0.5 to 1.7 % above the scratch deck's in the first stage and 0.2 to 0.6 % above in the total, which is what the method leaves open: the scratch deck had the second stage alone as its load, and this one every switch and the latch, and its gain taken at 10 MHz in place of 50 MHz moves the figure by 0.3 %. The filter's R1 adds 16 µV at tt at the first stage's output referred to vctrl, 0.5 µV in rms. The values are those of the cancel bench runs on ce3e6da named under Cancellation DAC on the core, and at tt of the model bench below as well; scratch runs of the same deck on the netlist of a0b3b4e gave the same digits, since the repair left the first stage alone.

vctrl sees Cin (50 fF × cscale) while the comparator zeroes and 1.3 to 1.8 fF in hold (Cin in series with x1's own capacitance, from the earlier scratch deck at 100 MHz).

`signoff sim signoff/bamspreadclock.toml model --corner tt --out build/runs/model.tt` on 3d41d4e ran to its last figure with σ = 365.1 µV from the deck (0.3 s of its 414 s of CPU), and jitter_spread_cancelled read 3.258 ps, as in the CI run of ffcb605 with the table's 363 µV (model figure). The nominal DAC's calibrated word was 228 in both parities against a cancelling word of 246 (0.927).

**Corner outside the five.** The model bench stopped with KeyError at any other corner while σ came from a table by corner name. We ran its command (`python3 benches/pll_model.py model`, taskset to one core) by hand on 3d41d4e (the worktree then held the pump table of ce3e6da, which the model bench does not call) at tt with rscale = cscale = 0.8, with SIGNOFF_HEADER a header in build/hand_corner/tt_rc0.8 written as signoff writes one (TT models, 25 °C, vdd 0.7 V, both scales 0.8, 1x wires), SIGNOFF_NETLIST the cells netlist of the tt run above, and SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP, _SEED, _RSCALE and _CSCALE set as signoff sets them. It ran to its last figure and exited 0 (model figures, 330 s of CPU):

| Figure | tt, R and C 20 % low |
|---|---|
| comparator σ (µV rms): first stage, kT/C of 40 fF | 393.5: 227.9, 320.8 |
| jitter_integer_ps, estimate | 2.413 |
| jitter_spread_ps | 8.138 |
| jitter_spread_cancelled_ps (worst of the nominal DAC and seed 3, both parities) | 3.068 |
| calibrated over cancelling word, nominal DAC, even and odd | 217 and 216 of 245 (0.886, 0.882) |
| phase_margin_deg | 52.31 |
| bandwidth_min_mhz, bandwidth_max_mhz | 7.226, 11.89 |
| spread_pct | 0.5002 |
| lock_time_us, mode_switch_slips | 10.37, 0 |

The same by hand on the calibrated bench (the code of 21d3a35 with the fallback below), the header and cells of the tt run of the CI run of 21d3a35 with both scales at 0.8, `taskset -c 1 python3 benches/pll_model.py model` with the SIGNOFF_ variables set as signoff sets them (build/hand_corner/tt_rc0.8). It first stopped in the seeds' rings at their levels: seed 8 found no operating point by source stepping, by gmin stepping or with a gmin factor of 2, with n1 held low by the deck's .ic. With n3 held low in place of n1 the same deck converged and the ring started at once, and with no .ic or a .nodeset of n1 it converged too but started the ring 1.1 ns late. benches/model_ring.sp now holds n3 low where the stimulus sets start_n3, and ring_deck takes that as its last attempt, after the gmin factor of 2, so no deck of the five corners changes. The bench then ran to its last figure and exited 0 (model figures, 453 s of CPU):

| Figure | tt, R and C 20 % low, calibrated |
|---|---|
| comparator σ (µV rms): first stage, kT/C | 393.5: 227.9, 320.8 |
| bandwidth before the trim, nominal and 20 seeds (MHz) | 7.722 to 12.812 |
| bandwidth_min_mhz, bandwidth_max_mhz | 6.752, 9.273 |
| phase_margin_deg | 51.41 |
| codes, D | 11 to 41, 100 to 120, none clamped |
| jitter_integer_ps, estimate | 2.647 |
| jitter_spread_ps | 7.316 |
| jitter_spread_cancelled_ps | 3.033 |
| spread_pct | 0.5002 |
| lock_time_us, mode_switch_slips | 15.31, 0 |

### Findings for the calibration

- **Charge late in the window.** The decision weights charge that arrives just before compare rises 81 % (ss_hot_rlow) to 99.8 % (ff_cold_rhigh) of charge at the pump's time. The RC delay is shortest at ss_hot_rlow, where the stages are slow. A delay that tracks the devices would even this out.
- **Filter weighting.** The filter alone weights the two charges unequally too. A charge at the reference edge has relaxed through R1 for 2 ns at the decision, and the DAC's charge, spread over the high phase, for 1 ns on average, so at the sign's zero the DAC's charge is 0.91 (tt) to 0.86 (ff_cold, ss_hot_rlow) of the pump's, from the filter's values. With the comparator's late weight the ratio is 0.93 at tt and 0.875 to 0.95 over the corners. The LMS would settle the gain that much low, unless the model and the logic take it in.
- **Hold instant.** The last switch opens about 0.5 ns after sample falls, so a move of vctrl in that time is not seen. vctrl's relaxation through R1 in that time read as memory before the check shared the charge out (below).

### Design failures

- **First stage too slow to zero Cin.** A one-fin rvt first stage at 1.7 µA left a step of −500 µV moving the next window's offset by −150 µV at tt, because Cin zeroed with a time constant near 1.3 ns. An lvt stage fixed tt. At ss_hot one lvt fin still carried at least 12 % of a 500 µV step into the next window (shown with R1 open, so the filter had no part in it). Two fins, with the decision delay cut from 1.6 to 1.2 ns, brought it within the probes' 10 µV. A two-fin first switch also fixed it but put the offset at −43 µV at tt, so the switch stays at one fin.
- **Switch charge.** With 2 fF couplings the offset was +23 µV at tt and +36 µV at ff_cold, mostly from the second switch's charge on x2. 6 fF brought it to −12 µV at tt.
- **Slow stages.** rvt stages 2 and 3 (gain near 40) weighted a step at the end of the window 70 % of one at the pump's time. lvt stages give 81 to 99.8 %, at about 4 µW more at tt.
- **No operating point at −40 °C.** With vntol at 1 nV, and with the latch's tail floating in reset, Newton found no operating point at ff_cold. The deck keeps the default vntol and reltol at 1e-5, the tail is precharged in reset, and the latch starts in reset (compare low at the operating point), with zeroing allowed whenever compare is low.
- **The check's own.** Without the share pulse, vctrl's relaxation through R1 after a ±500 µV preceding step read as up to 30 µV of asymmetry at tt. The share pulse sits 1.5 ns after compare rises, right after the latest decision, so that the zeroing has 2 ns to settle on its move before the next hold. The latch input at the clock edge disagreed in sign with the decision by up to 60 mV near the offset, and an interpolation on it put the offset 9 µV from the decisions' bracket at tt, so the offset is the bracket's middle.
- **Sample ahead of compare.** Zeroing started when sample was high with no decision pending, and compare low was read as no decision pending, so a sample 30 ps ahead closed the first switch before the latch fired and the decision inverted (tt, ff_cold). A gate on compare_late cannot tell this case from the zeroed start that every deck's operating point takes (sample high, compare low), because all inputs stand at the same levels in both. A delayed copy of sample can, so zeroing now also waits for sample_late.
- **Compare ahead of sample.** The latch reset on compare's fall, and with compare 30 ps ahead the reset reached x1 through the three stages while the first switch was still closing: x1 moved by 0.37 mV at tt instead of 0.01 mV and −20 µV steps read as rises at all four corners that ran. The reset now waits for both clocks to fall.
- **Slow zeroing gate.** With one-fin devices the three-high stack started the zeroing 56 ps later and the third switch closed 100 ps later at ss_hot than before, and the offset after a rise moved 9 µV from that after a fall there (5 µV with two fins in the stack alone). Two fins in the stack and in the reset's series pair put the timing back (at ss_hot the zeroing about 16 ps and the reset 4 ps later than in a0b3b4e) and the asymmetry at ss_hot back to −0.04 µV.
- **No operating point under mismatch.** With the repaired netlist, seeds 13 and 16 at tt ended every method of ngspice's operating point with every node NaN. 1 TΩ on every node got past seed 13 only, and 100 GΩ past both, so the deck carries rshunt=1e11, which moves x1 by about 0.3 µV in a hold. The netlist of a0b3b4e has no operating point at ff_cold_rhigh with it.
- **First window in the skewed runs.** In the first cut of the check at ff_cold the first window after the operating point read a step of +19.8 µV as a fall in both skewed runs, so those runs now open with a window that is not judged, as the middle run does.

### Not done

- Transient noise was not simulated; the noise figure is the estimate above.
- Only the tt corner has mismatch seeds, and each seed's offset is known to ±8 µV. The skewed clocks were run on the nominal netlist only.
- The comparator has not run beside the DAC outside the cancel bench; the kick was read on the filter alone.
- Power is 13 to 25 µW, over the few µW aimed at, for the settling speed above.

## Cancellation DAC on the core

### Integration

`spice/pll_core.sp` holds the DAC and the sense comparator beside the pump. Its ports gain `dac5 .. dac0 dac_sign sense_sample sense_compare sense_sign` after mod. xqdac takes ref as its strobe, the core's hold and the pump's own iu net, and reaches vctrl through a zero-volt sensor (Vdac_out), so that a bench reads the DAC's charge apart from the pump's. xqsense reads vctrl. Each has its own supply sensor (Vsupply_dac, Vsupply_sense), and the cycles bench sums them with the other blocks.

| Deck | DAC code | Sense clocks |
|---|---|---|
| `benches/cycles.sp` | 0, tied to vss | still, low |
| `benches/loop.sp` | the cancel logic at the gain preset from the model, by d_cosim | still, low |
| `benches/cancel.sp` | the cancel logic at G, or at 0 for the run without the DAC | running, from a source through 200 Ω |
| `benches/pump.sp`, spur runs (mode 1) | 0 with its strobe on ref | running |

`benches/pfd_reset.sp` and `benches/settle.sp` hold no pll_core. The loop and cancel decks include `benches/cancel_logic.sp`, the wrapper with CANCEL = 1 compiled as `dsm_cancel.vvp`, whose DAC code reaches the core through 1 kΩ a bit. The settling run and the hand runs of the loop keep `benches/modulator.sp` with the plain wrapper. qdac and qsense are in the cells of the loop, pump, cycles and cancel benches.

The sense clocks start with sample high and compare low wherever they run, which zeroes the comparator at the operating point. Both low was also tried: the first cut of qsense then had no operating point, and its later cut started in hold put 8 fC into vctrl at its first zeroing.

### Cancel bench

`benches/cancel.py` (bench `cancel`) runs the whole transistor core in spread mode at 3.875 GHz (NINT 15, fraction 0.5) for ten reference cycles with the DAC at G and the same ten with the DAC code at 0, and prints `residual_pct`, the rms of the net charge per cycle with the DAC over that without it, in percent.

- **Start.** The band, the vctrl with hold and its hold-low correction come from the pump bench's ring runs, and the zero-charge offset e0 from two of its detector runs at N = 15 and icp = 11, as in the cycles bench. A probe gives the first fb edge.
- **Lock.** The RTL's own bits (`model_dsm` through `rtl_bits`) give the phase walk S at each fb edge, and the loop in lock centres S on its mean over 256 divisions. The reference then starts where e_k of fb edge i is e0 + T_vco (S[i] − mean), which puts cycle i at its quantization alone. The run's mod bits are checked against the RTL's, and a difference fails the bench.
- **Preclocking.** The cancel logic takes two falling edges of ref from a capture to a code, and from reset the modulator puts the first fb edge about a period late in lock. `cancel_logic.sp` therefore clocks the logic alone with 16 fb edges 50 ps apart, each between two falling edges of ref, before the core's first cycle, while ref is low and the DAC idle, and keeps the core's fb from the logic until they end. The last preclocking bit, read on mod before the core's first fb edge, checks the count of the wrapper's reset edges.
- **Charge.** The net charge of a cycle is the sum of the currents of every capacitor of the filter, integrated by the trapezoid rule from a quarter period before its ref edge to three quarters after it, which holds the pump pulse and the DAC pulse. The DAC's own charge comes from Vdac_out over the same window.
- **Cancelling gain.** Q_period is the slope of net charge against e_k over the ten cycles without the DAC, times the ring period measured over them. q_lsb is the slope of the qdac bench's transfer of the nominal netlist (one operating point and one transient, `qdac.transfer` with no seeds). The cancelling word is `gain_word(cancelling_gain(Q_period, 16 q_lsb))` of `model/cancel.py`, printed as cancelling_word.
- **Gain of the run.** The run with the DAC takes the word where the model's sign-sign LMS balances (gain_word). `lms_words` runs the RTL's codes over the model bench's spread triangle at a frozen word, puts each window's pump charge (from s~ two divisions back) and the DAC's charge (the nominal transfer) into a linear loop of the corner's filter and the ring, and hands the vctrl steps of the DAC off and of the last word to `calibrated_gain` with σ from the comparator's noise deck, from the cancelling word on until a word repeats, as the model bench's calibration does. The filter's values come from the noise deck's own print, and the ring's gain and frequency and the pump's charge against e_k from the bench's runs: the offset search's two points near zero and the ten cycles without the DAC (`window_steps` and `PumpTable` in `model/cancel.py`). Of the two parities the run takes the word farther from the cancelling one, which leaves the more charge.
- **Sense.** The comparator holds across every other cycle from cycle 1 on. Its decision, read at the next ref edge, is printed against the sign of the cycle's net charge (sense_agree_with and sense_agree_without, which no row reads). A decision within a quarter supply of mid-rail counts as undecided and does not agree.

The tests (`tests/test_cancel.py`, and `tests/test_model_cancel.py` for the window steps and the pump table) cover the balance at the cancelling word on a filter that does not relax and below it on the loop filter, the parity picked in either order, the filter's response to each pulse against qsense's closed form, the ring's phase carried to the next edge, the walk, the lock offset and the start with known answers, the residual of synthetic pump and DAC pulses (0.75 of the pump's charge reads 25 %, 1.5 reads 50 % and a DAC of the wrong sign 200 %), the gain and residual of the recorded case `tests/cases/cancel_charges.txt`, the code and sense readers, and missing or garbled inputs.

### Results at the cancelling gain

Schematic, 1x wire loads, `signoff sim signoff/bamspreadclock.toml cancel --corner CORNER --out build/runs/cancel_CORNER` on 8465f36, at a load average of 1 to 7 on 8 cores shared with other benches.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| band | 5 | 5 | 6 | 10 | 2 |
| e0 (ps) | -6.259 | -9.184 | -4.874 | -8.347 | -4.454 |
| q_lsb (fC), qdac transfer, nominal netlist | 0.6079 | 0.4471 | 0.8046 | 0.7792 | 0.4941 |
| Q_period (fC), run without the DAC | 9.296 | 7.226 | 11.84 | 11.8 | 7.552 |
| G (gain G/256) | 245 (0.9570) | 259 (1.0117) | 235 (0.9180) | 242 (0.9453) | 245 (0.9570) |
| rms without the DAC (fC) | 3.363 | 2.584 | 4.363 | 4.276 | 2.718 |
| rms with the DAC (fC) | 0.3477 | 0.08325 | 0.3697 | 0.4526 | 0.2943 |
| residual_pct (cancel_residual, at most 25) | 10.34 | 3.222 | 8.473 | 10.58 | 10.83 |
| sense decisions agreeing, without / with the DAC | 4/4, 4/4 | 4/4, 0/4 | 4/4, 0/4 | 4/4, 0/4 | 4/4, 3/4 |
| CPU (s), core runs / all | 315 / 359 | 288 / 329 | 381 / 422 | 342 / 373 | 402 / 441 |

With the DAC the cycles of code ±7 or ±8 keep up to 0.7 fC, the truncation of the code to 1/16 of a period that the reshaping carries into the next cycle, and the cycles of code 0 keep 0.2 fC or less. Without the DAC the comparator's decision agreed with the sign of the net charge in every held cycle at every corner. With the DAC, where the held cycles keep a few tenths of a fC, it agreed in 4 of 4 at tt and 3 of 4 at ff_cold_rhigh, and went against the sign in every held cycle at ss_hot, ff_cold and ss_hot_rlow. The vctrl step that it reads is then as small as the relaxation of the earlier cycles' charge from C2 into C1, which the window also holds, so the calibration's sign-sign average near the right gain rests on more than the held cycle's own charge. No row reads these figures.

In the CI run of ffcb605, with the present DAC (shared firing lines, dump at vctrl) and the core runs at 7 ps, the bench read (schematic):

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| q_lsb (fC), qdac transfer, nominal netlist | 0.6135 | 0.4582 | 0.8105 | 0.7776 | 0.5033 |
| Q_period (fC), run without the DAC | 9.208 | 7.216 | 11.87 | 11.78 | 7.68 |
| G | 240 | 252 | 234 | 242 | 244 |
| rms without and with the DAC (fC) | 3.329, 0.3451 | 2.577, 0.3325 | 4.364, 0.3575 | 4.264, 0.4996 | 2.765, 0.2981 |
| residual_pct (cancel_residual, at most 25) | 10.37 | 12.9 | 8.193 | 11.72 | 10.78 |
| sense decisions agreeing, without / with the DAC (share) | 1, 0.5 | 1, 1 | 1, 0 | 1, 0 | 1, 1 |
| CPU (s), all | 161 | 143 | 184 | 145 | 187 |

ss_hot moved from 3.222 % to 12.9 %, the other corners by at most 1.1 points. At ss_hot the DAC's source legs whose bits are low put 0.096 fC into vctrl at every firing of their half and the sink legs 0.012 fC (qdac bench), a charge that follows the sign of the code and that no gain takes out; why ss_hot read so little with the first DAC was not looked into.

### At the gain where the LMS balances

Schematic, 1x wire loads, `taskset -c 7 signoff sim signoff/bamspreadclock.toml cancel --corner CORNER --out build/runs/cancel2.CORNER` on ce3e6da, one corner at a time, with other workers' benches on the machine (load average 2 to 7.5 on 8 cores).

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| band, e0 (ps) | 5, −6.267 | 5, −9.203 | 6, −4.877 | 10, −8.364 | 2, −4.456 |
| q_lsb (fC), Q_period (fC) | 0.6135, 9.208 | 0.4582, 7.216 | 0.8105, 11.87 | 0.7776, 11.78 | 0.5033, 7.643 |
| comparator σ from the noise deck (µV rms) | 365.1 | 435.8 | 337.1 | 488.3 | 292.8 |
| cancelling word | 240 | 252 | 234 | 242 | 243 |
| balance of the LMS, even and odd cycles (words) | 220.00, 219.87 | 233.69, 233.67 | 206.45, 206.06 | 209.81, 210.95 | 227.10, 227.37 |
| G of the run (over the cancelling word) | 220 (0.917) | 234 (0.929) | 206 (0.880) | 210 (0.868) | 229 (0.942) |
| the model bench's calibrated over cancelling word, nominal DAC (CI run of ffcb605) | 0.927 | 0.949 | 0.872 to 0.877 | 0.880 | 0.939 to 0.943 |
| rms without and with the DAC (fC) | 3.329, 0.755 | 2.577, 0.3328 | 4.36, 0.9047 | 4.262, 1.021 | 2.749, 0.2749 |
| residual_pct (cancel_residual, at most 25) | 22.68 | 12.91 | 20.75 | 23.96 | 9.999 |
| the same at the cancelling word, CI run of ffcb605 | 10.37 | 12.9 | 8.193 | 11.72 | 10.78 |
| sense decisions agreeing, without / with the DAC (share) | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| CPU (s), core runs / all the simulators | 209 / 235 | 166 / 198 | 249 / 273 | 169 / 195 | 234 / 260 |

cancel_residual is met at every corner, with 1.0 to 4.3 points to spare at tt, ff_cold and ss_hot_rlow. The balance lies 8 to 13 % below the cancelling word there, so the ten cycles' codes for s~ of ±0.5 ring period are 6 where the cancelling word gives 7 and 8, and each of those cycles keeps about a fifth of its charge. The residual moves in steps of a code: at tt the first cut's word of 217 gave the same 22.68 % as 220. At ss_hot and ff_cold_rhigh the codes stay at 7, and the residual (12.91 and 10.00 %) is about that of the cancelling word (12.9 and 10.78 %).

The bench's balance lies 0.010 below the model bench's ratio at tt, 0.020 at ss_hot and 0.012 at ss_hot_rlow, and 0.003 to 0.008 above it at ff_cold. The model bench's event model, run by hand on its tt fit with an ideal DAC of the same 16-code charge (9.8325 fC) and σ = 365.1 µV, balanced at 229 and 228 of 246 with its measured pump table and at 224 with a straight pump of the same chord, and this bench's linear loop on the same fit gave 224 with the straight pump and 228 with the fit's table. The loop and the filter are therefore the model's, and what is left is the pump's bend near zero, which this bench reads at four points where the model bench reads fifteen.

The added parts cost about 2.7 s a corner: the noise deck 0.1 to 0.2 s, the RTL at two to four words about 1.1 s and the balance's own Python 1.3 s (a scratch run of `lms_words` at tt on f788108, which keeps each word's steps once computed and otherwise gives the same words). The core runs are the decks of ffcb605. The totals above are 34 to 48 % over the CI run of ffcb605 (161, 143, 184, 145, 187 s), because the machine was shared: a0b3b4e's bench at tt, run in the same hour from an export of that commit, took 181 s in its core runs and 202 s in all, and the same core runs at tt took 179 s on 3d41d4e and 209 s on ce3e6da an hour apart. Against the CI run the bench therefore needs about 2 % more, which was not measured alone.

### Gain the LMS cannot resolve

At a fixed fraction of exactly one half the modulator settles into 1100, so s~ is 0 in every even division and no sensed window of that parity votes. `calibrated_gain` then returns the preset word (256 by default, the logic's reset value, or the preset it is given) with resolved False, and prints that it holds the preset on stderr; it raised 'settles at a limit' before. Its result unpacks as (gain, word) as before, so the model bench's calibration reads it unchanged. A drift that stays 0 at both limits is held the same way, and a drift of one sign at both limits still fails. The tests hold a record of the even cycles of one half (held at 256 and at a preset of 240, with the stderr line), its odd cycles (resolved), still steps, and a preset outside 128 to 384.

### Loop bench with the DAC

The loop bench runs the whole transistor loop with the cancel logic frozen at the gain that the model part gives from its fit (`cancel_preset`, the model's `cancel_gain` over one ring period of phase error either side, against the ideal DAC of the fit's unit, q_lsb = Iu T_ref/16, since the loop bench runs no qdac deck), and records the signed code of every reference cycle. The model's replay takes those codes as DAC charges on the same transfer (`recorded_dac`), so model_agreement compares like with like. A test checks that a steady DAC charge in the replay moves the settled phase by the charge over the pump current, with its sign.

`signoff sim signoff/bamspreadclock.toml loop --corner tt --out build/runs/loop_tt` on 8502632, schematic, at a load average of 5 to 7 on 8 cores. That commit precedes the last cuts of qdac and qsense (merged at 930eaee) and the preclocking of the cancel include, which the loop deck leaves off; the loop was not run again on them.

| | tt |
|---|---|
| G (from the fit's pump gain, 9.4257 fC a period, against the ideal 10.0015 fC) | 241 |
| slips (lock_slips, 0) | 0 |
| settle_ns (lock, at most 1,000) | 153.5 |
| model_error_pct (model_agreement, at most 20) | 1.109 (rms 0.62 %, bandwidth 1.11 %) |
| run length (ns) | 361.5 |
| loop run CPU (s), per simulated ns | 1,137, 3.14 |
| bench CPU (s) | 1,341 |

In the CI run of ffcb605 (present DAC, 7 ps step) the loop bench gave, schematic:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| G | 241 | 249 | 238 |
| slips | 0 | 0 | 0 |
| settle_ns | 153.5 | 169.7 | 129.4 |
| model_error_pct | 1.308 | 1.267 | 0.9013 |
| transistor loop CPU (s), bench CPU (s) | 525, 613 | 501, 584 | 556, 649 |

### Reference spur with the DAC

The pump bench's spur runs now hold the DAC at code 0 with its strobe on ref and the sense comparator with its clocks running, and print the spur at half the reference as well (spur_half_dbc, which no row reads).

`signoff sim signoff/bamspreadclock.toml pump --corner tt --out build/runs/pump_tt` on 8465f36, schematic. The spur runs last two cycles, so the spur at half the reference is read over one of its periods.

| | tt, DAC on | CI run of de3e266, no DAC |
|---|---|---|
| spur_nominal_dbc | −94.27 | −100.87 |
| spur_seed_dbc (seed 2) | −87.65 | −90.12 |
| spur_dbc (reference_spur, at most −30) | −87.65 | −90.12 |
| spur_half_dbc, nominal and seed 2 | −99.22, −94.80 | |
| static_error_ps (seed 2) | 17.1 | 17.1 |

The DAC at code 0 and the comparator's kicks raise the spur by 2.5 to 6.6 dB, far inside the specification's −30 dBc. The other corners were not run with the DAC on.

With the present DAC, whose code 0 toggles no switch, the CI run of ffcb605 gave, schematic:

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| spur_nominal_dbc | −95.21 | −97.35 | −97.75 | −91.97 | −102.3 |
| spur_dbc, worst seed (reference_spur, at most −30) | −88.02 | −93.07 | −82.89 | −86.2 | −95.63 |
| spur_half_dbc, the worse of nominal and seed | −94.91 | −99.82 | −86.97 | −95.44 | −109.3 |
| ripple at 250 MHz (µV), nominal | 2.029 | 1.753 | 1.314 | 4.093 | 0.7304 |

Without the zero detector both halves' lines fired at code 0, and the spur at tt read −70.18 dBc (Cancellation DAC, design failures).

### CPU

The DAC's first cut (144 devices) and the comparator's (63) nearly doubled the core's 255 devices, and every core bench paid for it. These CPU figures were taken at a load average of 1 to 7 on 8 cores shared with four other workers, against the CI run of de3e266; the present DAC (133 devices), the 7 ps step of the core runs and their CPU in CI are under CI run time:

| Bench at tt | CPU before (CI run of de3e266) | CPU with the DAC | Budget |
|---|---|---|---|
| loop (8502632) | 579 s | 1,341 s | 612 s |
| cycles (8465f36): power 2.206 mW, count 0, correction 0 | 108 s | 329 s | none set |
| pump (8465f36) | 83 s | 165 s | none set |
| cancel (8465f36), five corners | | 329 to 441 s | 200 s |

The cancel bench spends about nine tenths of its CPU in its two core runs of 41 ns each. No cut in the deck was found then that keeps the charge: the deck already ran at reltol 2e-3, the sense clocks come from a source and not a kit buffer (which cost 9 %), and the step stayed at the cycles bench's 5 ps. Neither budget was met in that run; the core runs' step is now 7 ps (residual_pct 10.47 % at tt against 10.34 % at 5 ps, on b6e6b0f, and 14.71 % at 10 ps, which was not taken).

### Design failures

- **Straight pump in the balance.** With the pump taken as the slope of the ten cycles (runs on 3d41d4e, `--out build/runs/cancel.CORNER`), the balance came out at 217 at tt (0.904 of the cancelling word) and 232 at ss_hot (0.921), about 5 and 7 words below what the model bench's ratios give. Its pump is steeper within a few tens of ps of zero, which the windows of small s~ carry. The table from the offset search's points and the cycles put it at 220 and 234.
- **Comparator without an operating point.** With its clocks tied low the first cut of qsense gave Newton no operating point in the core (tt), and its later cut none with both clocks high. The decks now start it zeroed (sample high, compare low), and tie both low where it is still.
- **First zeroing.** Started in hold, the comparator's first zeroing put 8 fC into vctrl in cycle 1 of the cancel bench. Fix as above.
- **Unknown codes.** With one reset edge the wrapper left reset at Icarus's first value of fb, before any falling edge of ref, so the logic's registers on clk_ref stayed unknown and the code pins sat at mid-rail. The reset now spans the first preclocking edges, which include a falling edge of ref.
- **Cycles without a code.** Started from reset at the core's first cycle, the logic left the first three cycles without a code, whose 27 fC moved the loop by about 70 ps for the rest of the run: residual_pct read 63.06 % at tt with the cancelled cycles at −2.6 fC each. A first preclocking that ended on an fb edge gave the first two cycles the wrong codes (62.14 %). The preclocking now ends on a falling edge of ref, as in lock.
- **Hidden preclocking edges.** fb starts high and falls 0.4 to 0.7 ns in, inside the preclocking, and while high it hid the preclocking's fb edges from the logic, by a count that differed by corner, so the run's mod bits differed from the prediction at ff_cold and ss_hot_rlow and the bench stopped. fb is now kept from the logic until the preclocking ends.

### Not done

- The cancel bench's CPU and the loop bench's were over their budgets in the runs above; in the CI run of ffcb605 both are within them (CI run time). The bench at the LMS balance was not run alone on the machine.
- The balance of the cancel bench reads the pump's bend at four points only; a charge table like the model bench's would cost a pump deck of about 15 s a corner.
- cosim_bits of the loop bench still predicts four reset edges, where the run with the cancel logic shows three, so the loop's agreement window is found on bits one edge out (the bench says so); the agreement replays the run's own bits.
- No doubled-wire run and no mismatch seed were made with the DAC on the core.

## Loop-gain calibration

### CPU budget

Set before the design of the calibration, the clock at every legal extreme and the review repairs, against the CI run of ffcb605 (134.6 CPU-minutes on 8 cores). Each new step is held to its line, and the whole `.ci/run` to 190 CPU-minutes on 8 cores and 105 minutes of wall time pinned to two cores.

| Step | Budget |
|---|---|
| osc bench read at the buffer's output | 10 % over its CPU in that run (85 to 112 s a corner) |
| pump bench: flatness and spur at the trim's two ends | 60 s a corner more |
| qdac bench: the unit copied from the trimmed pump unit | no more than in that run (76 to 83 s a corner) |
| model bench: level source, counts, trim, seeds, comparator noise deck | 90 s a corner more (276 to 326 s in that run) |
| loop bench: count decks of the transistor ring at the two levels | 60 s a corner more |
| cancel bench at the gain where the LMS balances | no more than in that run (143 to 187 s a corner) |
| logic bench with the calibration cases | 60 s more (60.4 s in that run) |
| flow with the calibration logic | 15 % over its 385 s |
| planted fault of the calibration, model bench rerun at five corners | 30 CPU-minutes |
| the whole `.ci/run` | 180 CPU-minutes on 8 cores |

The CI run of 21d3a35 took 221.2 CPU-minutes on 8 cores. The pump bench's trim ends, the model, qdac and osc benches and the loop bench missed their lines, and the transistor runs of the core pay for its 84 new transistors (CI run time).

### Level source and pump trim

The analog side of the calibration is a 7-bit trim of the pump's unit in the bias block, an untrimmed copy of the unit (ical) for the level source, and the level source itself (spice/vcal.sp). While hold is high it drives both filter nodes, vctrl and vzero, to vmid, vmid − ΔV or vmid + ΔV. The pump's old hold switch to vmid is gone, so the pump now only steers both currents into dump in hold, and the filter exposes vzero as a port.

#### Trim of the pump's unit

iu carries (40 + c)/80 of 8 Iu for the code c = trim[6:0]. The copy is a base of 40 fins and legs of 1 to 64 fins, each on its own source resistor at the density of the 80-fin reference (8 kΩ on the base, 320 kΩ/nfin on a leg), so the copies keep the reference's 80 mV of degeneration. Each drain has an lvt switch with as many fins as its copy, driven by an inverter of its bit, and the base has one that is always on, so that base and legs see the same drop. A leg that is off runs into vss through a 1-fin rvt switch. ical is an 80-fin copy of the reference, 8 Iu at every trim, without a switch of its own: the level source's input switch takes the place of one.

The trim's transfer, Iu at a code over Iu at code 40, against t (`python3 benches/pump_current.py --corner CORNER` on 1b37ff0, schematic):

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| code 4 (t = 0.55) | +0.51 % | +0.63 % | +0.41 % | +1.00 % | +0.36 % |
| code 104 (t = 1.8) | −1.34 % | −1.54 % | −1.00 % | −3.44 % | −0.76 % |

What remains is the copies' drain voltage. The pump's unit diode drops 0.11·t V on its source resistor, so iu sits at 0.27 V at code 4 and 0.44 V at code 104 at tt, and the copies lose Vds as t rises. At a fixed code the bias alone gave 1.9 % less current from 0.27 to 0.44 V at tt and 4.3 % less from 0.27 to 0.42 V at ss_hot_rlow (scratch DC sweep of iu's voltage).

#### Level source

ical enters through an 80-fin lvt switch like the trim's, so the bias copies of ical and iu sit at the same drain voltage at code 40, into a copy of the pump's unit diode (1,024 fins, l=480n, 5.5 kΩ). A two-stage amplifier holds its inverting input inn at vmid, and Rcal (30 kΩ, an ideal resistor of the filter's kind) runs from its output to inn. A fixed source of Iu and two switched sinks of Iu sit on inn, so the output is vmid − Iu·Rcal with both sinks off (cal_low), vmid with one and vmid + Iu·Rcal with both (cal_high). The difference of the two levels, 2·Iu·Rcal, rests on the two sinks alone, which copy the unit diode as the pump's fixed copy does (128 fins on 44 kΩ, 0.11 V). The fixed source (a turn through a 32-fin PMOS diode on 40 kΩ) and the amplifier's offset move all three levels together and only shift vmid by a few millivolts. The amplifier's input takes no current from the vmid divider.

- **Amplifier.** The pump's dump amplifier at the same densities: a 60-fin slvt pair on a 2 Iu tail, 48-fin loads, and an output stage of 32 Iu (1,536-fin PMOS, 512-fin sink), whose pole into C1 + C2 we put near 36 Mrad/s at ss_hot by hand. Cmiller of 2.4 pF with 1 kΩ puts the crossover near 15 Mrad/s there, also by hand. The level difference carries the loop gain's A/(1 + A), so a one-stage amplifier was not tried.
- **Outputs.** A 48 + 48-fin lvt transmission gate drives vzero (C1) and a 12 + 12-fin one drives vctrl, so neither level settles through R1. The feedback is taken before the switches.
- **Released.** The input switch takes ical off, every gate line goes to its rail, and an 8-fin slvt switch holds the output at vmid, which keeps the gates of every off switch beyond both its terminals. The supply current then falls to leakage.

ΔV = Iu·Rcal follows Iu·rscale, as Iu·R1 does. Figures from the schematic, `python3 benches/level_source.py` on 6ed00f3 (benches/vcal.sp with the bias block and the filter, one core, other work on the machine):

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| vmid − ΔV, vmid, vmid + ΔV (V) | 0.2754, 0.3504, 0.4253 | 0.2654, 0.3323, 0.3992 | 0.2895, 0.3685, 0.4477 | 0.2541, 0.3302, 0.4064 | 0.2959, 0.3694, 0.4430 |
| vmid of the bias (V) | 0.3500 | 0.3314 | 0.3680 | 0.3290 | 0.3692 |
| ΔV (mV), the same at codes 4 and 104 to 0.14 % | 74.94 | 66.87 | 79.08 | 76.19 | 73.59 |
| least margin to the control window (mV) | 74.7 | 65.4 | 87.3 | 54.1 | 92.0 |
| time to 1 % of ΔV on both nodes: entry from 0.2 V, to the low level, to the high level, back to vmid (ns) | 144, 139, 124, 138 | 186, 260, 214, 257 | 96, 72, 71, 71 | 120, 117, 129, 117 | 213, 156, 157, 152 |
| supply in hold (µA), released (nA) | 123.3, 82 | 96.5, 3,601 | 162.1, 7.5 | 159.6, 3,608 | 103.0, 7.5 |
| released, drawn from vctrl and vzero together within 0.1 V of vmid, and at worst over the window (pA) | 75, 113 | 272, 542 | 101, 180 | 277, 548 | 101, 181 |
| CPU (s) | 11.2 | 11.5 | 13.3 | 11.8 | 12.3 |

- Every level settles within 260 ns, half of CAL_SETTLE (512 ns), slowest at ss_hot where Iu is lowest and C1 + C2 is 20 % high. The steps down overshoot by 2.0 to 3.0 % of their size (1.47 mV at 200 ns at ss_hot) and the step up by 0.2 to 0.4 %, so the 1 % settling is the overshoot's return.
- Released at 125 °C the block draws 3.6 µA, the output stage's leakage, which runs through the holding switch into vmid. vmid serves nothing while hold is low.
- The released leakage into the filter, 0.28 nA within 0.1 V of vmid at ss_hot, would move the lock point by about 0.04 ps against a 30 µA pump. The pump's old hold switch (24 lvt fins from vctrl to vmid) leaked 0.03 to 0.12 nA over the window at ss_hot in a scratch DC run on the first cut, with a 10 GΩ shunt on every node. No bench with the level source measures the static error or the spur, because the pump bench holds the detector, pump and filter without it.

The count difference D = 2·Kvco·ΔV·W/(R·f_ref) with W = 640, estimated from ΔV above, the band the search picks for each integer ratio (the pump bench's band frequencies at vmid, on a line in period) and that band's Kvco at vmid from the tuning table above (ring of 9186cf5). These are estimates; the model bench counts the corner's own ring.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| least D over N = 14 to 18 (bands) | 103.6 (3 to 7) | 80.6 (2 to 6) | 116.9 (4 to 7) | 78.0 (7 to 13) | 115.3 (0 to 3) |
| D at the lowest Kvco of bands 2 to 15 and R = 18 | 56 | 44 | 64 | 57 | 45 |

#### Pump at the trim's ends

The calibration runs the pump from t = 0.55 to 1.8 with N = 14 to 18, so the pump current reaches 1.8 × 18 = 32.4 Iu, 81 µA at tt and 104 µA at ss_hot_rlow. The dump amplifier's sink of 16 iamp (32 Iu) no longer covered the up current it takes, so it is now 24 iamp (768 fins from a 96-fin reference through a stage of 3 iamp, Nsource 2,304 fins at the loads' density). benches/pump_current.py sweeps codes 4, 40 and 104, and benches/pump.py adds the spur at codes 4 and 104 for the nominal netlist and the worst seed of code 40, each at its own zero-charge offset and from an operating point at that code.

Pump current against t·N·Iu, the worst over N = 14 to 18, both directions and the control window, and the widest span over the window (`python3 benches/pump_current.py --corner CORNER` on 1b37ff0, schematic, limit 5 %):

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| code 4 | +5.45 % (N 14 up) | +11.60 % (N 14 up) | +3.90 % | +8.25 % (N 14 up) | +4.98 % |
| code 40 | −1.20 % | +4.89 % | −1.44 % | −4.16 % | +1.23 % |
| code 104 | −15.88 % (N 18 up) | −12.75 % (N 18 up) | −16.02 % (N 18 up) | −27.68 % (N 18 up) | −7.70 % (N 18 up) |
| widest span over the window at codes 4, 40, 104 | 0.90, 0.81, 0.97 % | 1.79, 2.12, 3.03 % | 0.65, 0.52, 0.55 % | 2.31, 3.65, 4.63 % | 0.67, 0.51, 0.43 % |
| worst dump less vctrl | −0.64 mV | +1.74 mV | −0.49 mV | −1.38 mV | −0.49 mV |

The current stays flat over the window at every code (4.63 % at worst), and the dump amplifier holds dump within 1.74 mV, but the pump's gain against t·N·Iu misses 5 % at both ends of the trim, so this part of the task is not done. The test of the trim's ends at tt stays in tests/test_pump_current.py as a listed miss. Stage by stage at N = 14 and 18 (scratch DC runs with zero-volt sensors in the quarter reference, the feeds and the turn):

| Stage error (%) | tt, code 4, N 14 | tt, code 104, N 18 | ss_hot_rlow, code 104, N 18 | ss_hot, code 4, N 14 |
|---|---|---|---|---|
| array legs into the quarter reference | +1.1 | −9.4 | −16.0 | +2.9 |
| quarter reference to the dn feed | +1.3 | −1.6 | −3.3 | +2.9 |
| quarter reference to the turn | +1.9 | −2.8 | −6.4 | +3.4 |
| turn to the up feed | +1.8 | −3.5 | −2.8 | +3.4 |
| UP, DN in all | +5.1, +2.5 | −15.0, −10.8 | −23.5, −18.8 | +11.1, +5.9 |

- **High end.** The unit diode's 0.11·t V of degeneration reaches 0.2 V, and the array node under the quarter reference falls to 0.195 V at ss_hot_rlow against 0.164 V on the legs' own resistors, so the legs leave saturation. The DAC copies the same diode at its density and degeneration, so its resistor cannot change alone.
- **Low end.** Every degenerated stage has its diode and its copies at unequal drain voltages, and in weak inversion a drain voltage moves the current through DIBL, divided by the degeneration. At t = 0.55 the degeneration is 0.06 V, and each stage runs 1 to 3 % high, four stages on the up path.
- **Tried, on scratch copies of the pump:** slvt quarter reference and feeds with their resistors at 0.45 and 0.6 (code 104 at −3 to −13 %, code 4 at +8 to +18 %); cascodes on the array legs and the unit diode, with their gates on iu (the array stage stayed near +1.5 % at code 4 and the high end still failed at ss_hot_rlow); the quarter reference, feeds and turn at l=1.44 µm with three times the fins (no change, so the drain dependence is not one of channel length in these cards).
- **What would close it (not built).** Stages whose diodes and copies sit at one drain voltage over the whole trim, which needs headroom that 0.665 V does not leave at 32.4 Iu with the present unit diode, or a unit diode with less degeneration and more fins, with the DAC's copies changed with it. The narrower trim that the review found enough (0.57 to 1.4 with seeds) would ease both ends.

Pump bench at the five corners (`signoff sim signoff/bamspreadclock.toml pump --corner CORNER --out build/runs/s3pump.CORNER` on f38f39d, schematic, one core, load average 6 to 9 on 8 cores):

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| spur at code 40, nominal and seed 3 (dBc) | −95.20, −88.70 | −97.27, −91.84 | −97.67, −85.97 | −91.98, −85.83 | −102.2, −97.14 |
| spur at code 4, nominal and seed 3 (dBc) | −103.3, −95.00 | −104.5, −96.68 | −103.2, −91.44 | −97.50, −89.75 | −105.5, −106.3 |
| spur at code 104, nominal and seed 3 (dBc) | −96.99, −84.83 | −96.72, −88.16 | −94.92, −79.68 | −93.02, −83.30 | −102.7, −90.29 |
| spur_dbc (limit −30), the worst of all | −84.83 | −88.16 | −79.68 | −83.30 | −90.29 |
| zero-charge offset at codes 4, 40, 104, nominal (ps) | −6.59, −7.02, −5.94 | −8.16, −8.43, −7.14 | −3.84, −4.36, −3.97 | −9.60, −9.08, −6.52 | −2.32, −3.59, −3.73 |
| static_error_ps, worst seed (stretch limit 30) | 21.56 | 24.43 | 18.30 | 20.40 | 21.98 |
| CPU of the bench, of it the trim's ends (s) | 315, 162 | 250, 125 | 290, 108 | 275, 154 | 269, 144 |

- The spur rises with t, since the worst seed's mismatch charge grows with the current: at code 104 it reads 4 to 6 dB above code 40 and stays 50 dB inside the limit. It is not as before at the top of the trim.
- The trim's ends took 0.8 to 1.3 times the rest of the bench in the same runs, which took 1.3 to 1.8 times their CPU in the CI run of ffcb605 (93 to 100 s). By that ratio the ends cost about 100 s a corner alone, over the 60 s of the budget. A 3 ps grid on their spur runs, against 1.5 ps at code 40, took their spur 0.4 dB higher and their CPU 37 % lower in one scratch pair at tt; coarser grids and steps saved nothing. At ss_hot_rlow and ff_cold_rhigh the trim's spur runs needed the second start.
- Seed 3 is the worst at every corner, where the runs before had seed 2 at tt. The removed hold switch was a device of the pump, so every later draw in netlist order moved. With a dummy device in its place the tt bench on f7206be gave 17.01 ps at seed 2, mean −7.32 ps and 3σ 18.63 ps, against 17.1 ps, −7.30 and 18.66 ps before, so the new figures are other draws and no change of the design.

Cycles bench after the amplifier change (`signoff sim ... cycles --corner CORNER` on 1b37ff0 at tt and 6ed00f3 elsewhere): count and correction 0 at all five corners, power_mw 2.273 at tt (2.215 before, the larger sink), and 1.773, 3.012, 2.629 and 1.964 mW at ss_hot, ff_cold, ss_hot_rlow and ff_cold_rhigh. qdac bench at tt on 6ed00f3: dac_inl 0.623 LSB.

#### Benches on the first cut

On f7206be, the trim at code 40 and the level source released, at tt (`signoff sim signoff/bamspreadclock.toml pump|cycles|qdac --corner tt --out build/runs/BENCH.tt`), against the CI run of ffcb605: reference_spur −89.16 dBc (−88.02), static_phase_error 21.9 ps (17.1, other draws as above), power 2.215 mW (2.215), count and correction 0 (0), dac_inl 0.6257 LSB (0.6212). The pump current at code 40 read −1.20 to +1.15 % over the window at tt, as before.

#### Design failures

- **Off trim legs leaked into iu.** With an off leg's drain left floating, its switch sat at Vgs = 0, and at 125 °C the off legs put 2 to 4 % of iu into it (+5.0 % at code 4 and +2 % at code 40 at ss_hot). The off legs now run into vss, which reverse-biases their switches.
- **Timestep too small in the level source's deck.** At tt a 2 ns step stopped the transient as the amplifier powered up. The deck steps at 0.5 ns.
- **Released output held too weakly.** A 2-fin lvt switch to vmid let the released output sit 42 mV above vmid at ss_hot, against the output stage's leakage. 8 slvt fins hold it within 14 mV.
- **slvt output switches.** Released, 32 + 8 slvt fins leaked up to 2.2 nA into the filter at the top of the window at ss_hot. lvt switches of 48 + 12 fins leak 0.8 nA there and settle the levels in the same time.
- **A released copy in the deck moved vmid.** A second level source in the deck, released to read the leakage, pushed its 3.6 µA of output leakage into vmid at 125 °C and raised the levels by 9 mV. The deck reads the leakage on its own level source through sensors in its outputs.
- **The pump's gain at the trim's ends.** Open, see above.
- **Spur run at the trim's top stopped at ff_cold_rhigh.** In the CI run of 57b28fd the pump bench stopped at ff_cold_rhigh on its spur run at trim 104 with "Timestep too small" at xbias.pdb, 4.48 ns into the run, in the quiet stretch before a reference edge, so reference_spur had no value there. Its deck ran through at a 5 ps and a 6 ps largest step (20 s of CPU each, by hand). A running run whose step fails is now made again at 5 ps, as the held runs already were at 20 ps, and the bench lists it among the runs repeated.

#### Not done

- The model bench once stopped at tt with "no subcircuit lpf with two ports in the netlist" (on 6ed00f3), because model/blocks.py read the filter as a two-port cell. The reader now takes the three-port filter (`vctrl vzero vss`), and the model bench runs at every corner (Calibrated loop).
- The calibrated loop runs on transistors in the loop bench at tt, ss_hot and ff_cold (Calibrated loop, Loop bench). A pump with cascoded units and legs at the DAC's drain voltage and 480-fin output mains was drawn to hold t·N·Iu within 5 % at codes 4 and 104, but it was not run through the pump, qdac, cycles and mismatch benches at every corner, so it is not in the design, and the trim's ends stay a listed miss.

## CI run time

### Runs of 57b28fd and 21d3a35 with the loop-gain calibration

The CI run of 57b28fd failed after 3,510 s: the pump bench stopped at ff_cold_rhigh on its spur run at trim 104 (Level source and pump trim, Design failures), and the run took 250.2 CPU-minutes (as `.ci/run` printed them), with the faults phase at 1,815 s of wall time, most of it the model bench's reruns for rcal_unscaled at five corners (Calibrated loop, Planted fault). 21d3a35 repeats a running run whose step fails at 5 ps and plants the calibration's fault as Rcal at half its value.

`.ci/run` on a fresh clone of 21d3a35 with an empty HOME, on 8 cores with nothing else running, ended `SIGNOFF OPEN`: 34 of 37 binding rows met and the three rows of the integrator's figures on `signoff/pending`, 6 of 6 faults, `make test` 1,250 passed and 2 listed misses, in 37.4 minutes of wall time and 221.2 CPU-minutes (13,163 s user and 106 s system, `/usr/bin/time`; spec 1,503 s, faults 664 s of wall time). That is over the 190 CPU-minutes that CI is held to. The README's results are from this run.

CPU seconds a corner, from each bench's own ledger (tt, ss_hot, ff_cold, ss_hot_rlow, ff_cold_rhigh), against the CI run of ffcb605 and the budgets of Loop-gain calibration, CPU budget:

| Bench | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh | Budget | ffcb605 |
|---|---|---|---|---|---|---|---|
| osc | 111.4 | 112.9 | 141.5 | 111.4 | 147.6 | 94 to 123 | 78.6 to 111.7 |
| divider (ring and sweep) | 48 | 47 | 50 | 52 | 54 | | 46 to 52 |
| pump | 200 | 278 | 258 | 292 | 342 | 153 to 160 | 93 to 100 |
| of it the trim's ends | 91 | 143 | 126 | 166 | 224 | 60 | |
| cycles | 183 | 169 | 212 | 233 | 243 | | 114 to 135 |
| cancel | 198 | 166 | 248 | 193 | 247 | 143 to 187 | 143 to 187 |
| qdac | 126.7 | 100.9 | 112.5 | 101.2 | 105.3 | 76 to 83 | 76.2 to 83.3 |
| model | 494 | 435 | 519 | 431 | 539 | 366 to 416 | 276 to 326 |
| loop | 945 | 832 | 980 | | | 644 to 709 | 584 to 649 |
| lpf_c1_femtofarads fault, model rerun | 112 | 79 | 115 | 97 | 106 | | 66 to 73 |
| up_dn_swap fault, cycles rerun | 148 | 87 | 129 | 101 | 100 | | 72 to 91 |
| qdac_leg fault, qdac rerun | 4.7 | 4.3 | 4.6 | 5.4 | 4.6 | | 4.0 to 4.4 |
| rcal_half fault, model rerun | 170 | 125 | 126 | 117 | 118 | 1,800 in all | |

The logic bench's cases took 88.5 s and the flow 455 s (617 s in its fault). Against ffcb605 the run grew by 86.6 CPU-minutes: the pump bench's trim ends (12.5), the model bench (about 15, of it the seeds' rings at their levels 86 to 108 s a corner, the noise deck at each channel's trim and the pump's codes), the loop bench (about 15), the cycles and cancel benches (about 11), the faults (about 21, of it rcal_half 11) and the rest in the osc, qdac and flow benches.

- **The core's transistor count.** The core has 544 transistors where ffcb605 had 460: the bias block's trim (37 more), the level source (34), the comparator's zeroing repair (8) and the ring's output stage (6), less the pump's hold switch. On 14 ns of the cycles deck at tt (`ngspice -b` on copies of the CI run's deck with `rusage all`), the core took 8,272 Newton iterations at 2,052 time points and the core of ffcb605 8,071, and its CPU rose by 23 % (25.0 s against 20.2 s, two runs side by side). ngspice spent nine tenths of it in the devices' loads, and copies without the level source, the comparator or the DAC took CPU in proportion to the transistors left. Every transistor run of the core (loop, cycles, cancel and the up_dn_swap fault, about 90 CPU-minutes of the run) pays the 23 %.
- **Load.** The same deck took 25.6 s alone and 30.9 to 38.3 s (36 % more on average) with eight copies at once on the 8 cores, where the record of ffcb605 above gives 10 %. The run of 21d3a35 was made with nothing else running, so the machine's own state that day is in its figure. With two runs at once the deck took 25.0 s, as alone.
- **Over budget.** The pump bench's trim ends took 91 to 224 s a corner against 60 s, and the model bench 65 to 123 s over its budget. At ff_cold_rhigh the trim-104 spur run failed its step and its first start, and was made three times.

`.ci/run` on a fresh clone of 350590a (documents only on top of 21d3a35) pinned to cores 6 and 7 with `taskset -c 6,7`, HOME empty and nothing else running, ended `SIGNOFF OPEN` with the same rows and faults, in 118.9 minutes of wall time and 230.0 CPU-minutes (13,706 s user and 95 s system; spec 5,994 s, faults 1,030 s), over the 105 minutes that a 2-core machine is held to. signoff ran two benches at a time. Each bench took more CPU than in the 8-core run (the osc bench 198 to 302 s a corner, the loop bench 1,220 s at tt), and the cycles deck at tt, alone on core 0 during the run, took 33.7 s against 25.6 s before the 8-core run, so the machine ran about a third slower than that morning.

`.ci/run` on a fresh clone of 8312e1a (a last start with n3 held low for a ring deck without an operating point, taken at no corner of the five) with an empty HOME, on 8 cores with nothing else running, ended `SIGNOFF OPEN` with spec/values.csv equal to that of 21d3a35 line for line and 6 of 6 faults, `make test` 1,250 passed and 2 listed misses, in 41.8 minutes of wall time and 247.8 CPU-minutes (14,750 s user and 118 s system; spec 1,735 s, faults 661 s). The same code and figures took 12 % more CPU than in the run of 21d3a35, and the test suite 111 s against 74 s, so the machine's speed moved by that much within the day.

### Runs of 91bf962 and ffcb605 with the 7 ps step and the shared-line DAC

Two changes went in after the run of 7dab0d8. The core's runs (loop, cycles and cancel benches) step at 7 ps in place of 5 ps, and the DAC fires each half's legs from one line with a static code switch in each leg and its idle legs into a dump that its own amplifier holds at vctrl (133 transistors in place of 162, Cancellation DAC above). On 12 ns of the cycles deck at tt (the deck of the CI run of 7dab0d8, scratch copies run four at a time on an otherwise idle machine), 7 ps took 29 % less CPU than 5 ps, at 3.9 Newton iterations a time point against 3.6, and ran the ring 0.04 % slower; 6, 8 and 10 ps took 17, 30 and 40 % less. At 10 ps cancel_residual read 14.71 % at tt against 10.47 % at 7 ps and 10.34 % at 5 ps, so 10 ps was not taken. Looser tolerances did not help: reltol 3e-3 and 5e-3, vntol 1e-5 and 1e-4, abstol 1e-9 and gear each left the Newton iterations within 2 %, and the CPU moved by 2 to 10 %, no more than two runs of one deck moved under different loads; KLU took 5 % off the core slice and nothing off an osc deck, and was not taken. Running eight copies of one deck at once on the 8 cores took 10 % more CPU each than one alone, and twelve at once 14 %.

`.ci/run` on a fresh clone of 91bf962 (the DAC without its bench's partial codes) with an empty HOME, on 8 cores with nothing else running, ended `SIGNOFF PASS`: 32 of 32 rows, 5 of 5 faults, `make test` 1,070 passed and 1 listed miss, in 23.4 minutes of wall time and 124.9 CPU-minutes (7,398 s user and 95 s system, `/usr/bin/time`; spec 982 s, faults 367 s of wall time).

`.ci/run` on a fresh clone of ffcb605 (the qdac bench with codes 1 and 62, Bench above) with an empty HOME, on 8 cores with nothing else running, ended `SIGNOFF PASS`: 32 of 32 rows, 5 of 5 faults (qdac_leg 5.369 to 5.513 LSB, band_search_direction 42 failed checks, up_dn_swap 10 sign errors at every corner, lpf_c1_femtofarads −0.63 to −0.30°, flow_mod_clock 12 violations), `make test` 1,072 passed and 1 listed miss, in 24.6 minutes of wall time and 134.6 CPU-minutes (7,979 s user and 95 s system; spec 1,025 s, faults 390 s of wall time). The README's results are from this run.

`.ci/run` on a fresh clone of 863f3aa (after ffcb605, only comments of `spice/qdac.sp`, the fault patch's context and documents) pinned to cores 6 and 7 with `taskset -c 6,7`, HOME empty and nothing else running, ended `SIGNOFF PASS` with the same 32 rows and 5 faults and `make test` 1,072 passed and 1 listed miss, in 69.2 minutes of wall time and 133.7 CPU-minutes (7,930 s user and 94 s system; spec 3,514 s, faults 572 s), within the 105 minutes that a 2-core machine is held to. Its transistor loop took 536, 513 and 593 s at tt, ss_hot and ff_cold.

CPU seconds a corner, from each bench's own ledger (tt, ss_hot, ff_cold, ss_hot_rlow, ff_cold_rhigh), against the run of 7dab0d8:

| Bench | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh | Budget | 7dab0d8, tt |
|---|---|---|---|---|---|---|---|
| osc | 84.9 | 78.6 | 94.7 | 83.5 | 111.7 | | 150 |
| divider (ring and sweep) | 48 | 46 | 49 | 52 | 52 | | 86 |
| pump | 95 | 95 | 100 | 93 | 96 | | 159 |
| cycles | 120 | 114 | 130 | 124 | 135 | | 287 |
| cancel | 161 | 143 | 184 | 145 | 187 | 200 | 342 |
| qdac | 78.7 | 76.3 | 78.5 | 76.2 | 83.3 | 90 | 65 |
| model | 310 | 276 | 320 | 281 | 326 | 150 more than 294 | 442 |
| loop (whole transistor loop) | 613 (525) | 584 (501) | 649 (556) | | | 15 % more than 579 | 1,382 (1,252) |
| lpf_c1_femtofarads fault, model rerun | 67 | 68 | 66 | 73 | 73 | | 115 |
| up_dn_swap fault, cycles rerun | 75 | 73 | 91 | 72 | 75 | | 185 |
| qdac_leg fault, qdac rerun | 4.0 | 4.4 | 4.2 | 4.2 | 4.0 | | 4.6 |

The logic bench's cases took 60.4 s (17.6 s in the band_search_direction fault) and the flow 385 s (376 s in its fault). Every budget is met. The osc, divider and flow benches changed in no way between the two runs and took 0.56 to 0.63 of their CPU in the run of 7dab0d8, which shared the machine with the 2-core run. By that ratio the same work reads about 1.7 times its CPU on the shared machine; how much 7dab0d8 alone would have taken was not measured. The qdac bench's partial codes (ffcb605 against 91bf962) took it from 30 to 34 s to 76 to 83 s a corner, and the model bench's DAC transfer with it, about 10 CPU-minutes in all (134.6 against 124.9).

### Run of 7dab0d8 with the cancellation DAC

`.ci/run` on a fresh clone of 7dab0d8 with an empty HOME, on 8 cores, ended `SIGNOFF PASS`: 32 of 32 rows met, `signoff/pending` empty, 5 of 5 faults caught (qdac_leg 5.385 to 5.638 LSB, band_search_direction 42 failed checks, up_dn_swap 10 sign errors at every corner, lpf_c1_femtofarads −0.63 to −0.30°, flow_mod_clock 12 violations), `make test` 1,070 passed and 1 listed miss. It took 52.3 minutes of wall time and 249 CPU-minutes (14,769 s user and 166 s system, from `/usr/bin/time`); spec check 2,131 s and faults 897 s of wall time. A second clone of the same commit ran pinned to cores 6 and 7 beside it for the whole of this run, so the wall time is longer than on an idle machine, and the CPU is over the 190 CPU-minutes that CI is held to.

`.ci/run` on a second fresh clone of 7dab0d8 pinned to cores 6 and 7 with `taskset -c 6,7` and HOME empty, started with the run above, also ended `SIGNOFF PASS` with the same 32 rows and 5 faults, in 126.7 minutes of wall time and 233 CPU-minutes (13,851 s user and 143 s system; spec check 6,456 s, faults 1,036 s). That is over the 105 minutes that a 2-core machine is held to and over the 120 minutes that CI must end within. For its first 52 minutes the 8-core run shared the machine with it.

CPU seconds a corner, from each bench's own ledger (tt, ss_hot, ff_cold, ss_hot_rlow, ff_cold_rhigh):

| Bench | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh | Budget | Before the DAC (de3e266, tt) |
|---|---|---|---|---|---|---|---|
| osc | 150 | 133 | 163 | 145 | 191 | | 113 |
| divider (ring and sweep) | 86 | 77 | 86 | 84 | 91 | | 63 |
| pump | 159 | 148 | 164 | 158 | 187 | | 83 |
| cycles | 287 | 277 | 280 | 252 | 254 | | 108 |
| cancel | 342 | 331 | 417 | 332 | 429 | 200 | new |
| qdac | 65 | 61 | 67 | 59 | 63 | 90 | new |
| model | 442 | 399 | 459 | 428 | 483 | 150 more than before | 294 |
| loop (whole transistor loop) | 1,382 | 1,383 | 1,437 | | | 15 % more than before | 579 |
| lpf_c1_femtofarads fault, model rerun | 115 | 123 | 118 | 83 | 124 | | 143 |
| up_dn_swap fault, cycles rerun | 185 | 193 | 155 | 154 | 201 | | 126 |
| qdac_leg fault, qdac rerun | 4.6 | 5.1 | 5.8 | 4.7 | 6.6 | | new |

The logic bench's cases took 85.3 s (32.2 s in the band_search_direction fault, budget 120 s more than the 44 s before) and the flow 613 s (574 s in its fault, budget 15 % more than 434 s). The budgets were set for each new bench before its design began. The qdac bench, the model bench's additions and the logic bench met theirs; the cancel bench, the loop bench and the flow did not.

The cause is the device count. The DAC (162 transistors) and the comparator (70) nearly double the core's, and ngspice's device load time rises with them: 12 ns of the cycles deck at tt took 40.2 s with both, 28.4 s without the comparator, 20.7 s without the DAC and 17.2 s without either, with the same 2,447 time points and 9,100 Newton iterations in each. So every deck that holds the core pays about 2.3 times, whether the DAC fires or not. Two cuts went in before the run: the qdac bench stops after the nominal netlist when its INL already exceeds the specification's limit (the worst of the seeds can only be higher), which takes the qdac_leg fault from about 65 s to 5 s a corner, and the cycles deck runs at reltol 2e-3 (287 s against 329 s at tt, the same counts, signs and power). KLU took 7 % off the same 12 ns and was not adopted. After the run, the loop bench at tt on 2e42e25 with its step at 6 ps and at 7 ps (`signoff sim signoff/bamspreadclock.toml loop --corner tt`, MAX_STEP changed in a scratch copy) settled at 153.5 ns with no slip, with model errors of 0.924 and 1.226 % and transistor-loop runs of 962 and 951 s, against 1,252 s at 5 ps in the CI run. Those two ran with about half the CI run's load on the machine, and no 5 ps run was made beside them, so the saving of the longer step is not measured; 7 ps gained almost nothing over 6 ps.

What would bring the run back under 190 CPU-minutes is a core with fewer devices: the DAC's twelve per-leg NOR gates and inverters replaced by series and parallel switches on a shared firing line (about 50 transistors fewer), and a comparator of two zeroed stages, together about a third of the 232 added; that alone takes about 25 CPU-minutes off, so the loop bench's length and step and the cycles bench's three runs are the next places to look. None of these was tried in this run.

### Run of de3e266 with the whole transistor loop

`.ci/run` on a fresh clone of de3e266 with an empty HOME ended `SIGNOFF OPEN`, open only on the four cancellation rows of `signoff/pending`. It took 23.1 minutes of wall time and 124 CPU-minutes (7,298 s user and 115 s system, from `/usr/bin/time`, 534 % of a core on average). signoff's spec check took 953 s of wall time and its faults 374 s. A second `.ci/run` of the same commit, pinned to cores 6 and 7, ran beside it from its start, so this run had about six free cores. `make test` took 54 s (852 passed, 1 listed miss). CPU seconds a corner, as each bench prints them:

| Bench | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| osc | 113 | 104 | 124 | 111 | 150 |
| divider (ring and sweep) | 63 | 63 | 65 | 66 | 69 |
| pump | 83 | 78 | 82 | 91 | 81 |
| cycles | 108 | 104 | 108 | 100 | 100 |
| model | 294 | 255 | 304 | 270 | 336 |
| loop (whole transistor loop) | 579 | 610 | 612 | | |
| lpf_c1_femtofarads fault, model rerun | 143 | 138 | 104 | 105 | 124 |
| up_dn_swap fault, cycles rerun | 126 | 119 | 110 | 98 | 85 |

The logic bench's cases took 43.9 s (22.3 s in the band_search_direction fault), and the flow 434 s (flow_cpu_s), its planted fault's run 529 s. The loop's closed-loop runs took 489 to 525 s for 337 to 398 ns (1.32 to 1.56 s a simulated ns). These seconds are the benches' own ledgers, which leave out Python's own work, so they add up to less than the run's total. Every bench took 34 to 55 % less CPU than in the CI run of 18b737f below, where every core was busy. The cuts since then explain the faults' share (the model rerun stops on an unstable loop, the cycles rerun after a pump wrong in every judged cycle), the loop's length and step and part of the model bench. The osc, divider, pump and cycles benches changed only in the blocks they hold (the new bias and divider), and how much of their drop is the machine's load, which moved a bench's CPU by 15 to 30 % in earlier runs, was not measured. The CPU plan below therefore keeps the earlier, higher figures.

`.ci/run` on a second fresh clone of de3e266, pinned to cores 6 and 7 with `taskset -c 6,7` and HOME empty, started with the run above and ended `SIGNOFF OPEN` on the same four pending rows in 74.6 minutes of wall time and 139 CPU-minutes (8,252 s user and 102 s system). Its spec check took 3,580 s and its faults 833 s, so a 2-core machine ends within the 105 minutes that CI is held to, with 30 to spare. signoff ran two benches at a time there. While it ran, the first run (not pinned) and then `make signoff-2x ONLY=spec` and the sixteen-extreme osc runs (pinned to cores 0 to 5) kept the machine busy, at a load average of up to 11.

`.ci/run` on a fresh clone of 8d16c08 (the sixteen-extreme osc target and documents after de3e266), pinned to cores 0 to 5 with HOME empty and nothing else running after its first minute, ended `SIGNOFF OPEN` on the same four pending rows with every figure of de3e266's run to the printed digit and the same four faults caught. It took 32.9 minutes of wall time and 146 CPU-minutes (8,631 s user and 120 s system; spec check 1,272 s, faults 608 s, `make test` 91 s for 889 tests). The 22 CPU-minutes more than de3e266's run come with the same benches and figures and 37 more tests (36 s), so most of them are the spread of CPU from one run to the next, which the budget must hold as well.

`.ci/run` on a fresh clone of 6513eba (the divider bench's coarse frequencies from one function, a cycles message rewrapped) on 8 cores, HOME empty and nothing else running, ended the same way with every figure of de3e266's run to the printed digit and the same four faults caught, in 25.1 minutes of wall time and 150 CPU-minutes (8,885 s user and 121 s system; spec check 1,045 s, faults 372 s).

`make signoff-2x ONLY=spec` on the clone of the first run (de3e266, doubled wire loads) ended `SIGNOFF OPEN` with the same 28 of 32 rows met, in 30.6 minutes of wall time on cores 0 to 5 and 123 CPU-minutes. It shared those six cores with three osc runs at a time, so its CPU is not comparable with the CI run's. `doc/wire_loads.md` and the datasheet's doubled-wire table are generated from these two runs.

`.ci/run` on a fresh clone of 18b737f with an empty HOME, on 8 cores, took 53.3 minutes of wall time and 227 CPU-minutes (13,435 s user and 165 s system, from `/usr/bin/time`; the job got 425 % of a core on average), where the run of 36999bc took 66.2 minutes and 309 CPU-minutes. signoff's spec check took 1,379 s of wall time and its faults 1,731 s. The faults run one after another, each with its corners side by side, so in their last 10 minutes only the lpf_c2 model reruns were left and most cores stood idle. Every run simulates afresh: benches share no results and nothing writes a cache, so a planted fault reruns its whole bench at every corner of its row. CPU seconds a corner, as each bench prints them:

| Bench | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| osc | 194 | 178 | 215 | 182 | 239 |
| divider sweep | 95 | 58 | 92 | 45 | 107 |
| pump | 160 | 167 | 203 | 186 | 178 |
| cycles | 238 | 234 | 251 | 236 | 245 |
| model | 599 | 524 | 690 | 527 | 670 |
| loop (settling run) | 384 | 387 | 390 | | |
| lpf_c2 fault, model rerun | 546 | 435 | 707 | 531 | 633 |
| up_dn_swap fault, cycles rerun | 223 | 219 | 240 | 220 | 264 |

The logic bench's cases took 119 s (30 s in the band_search_direction fault, which fails early), and the flow 694 s (flow_cpu_s), its planted fault's run 847 s. In all the spec check took about 142 CPU-minutes and the faults about 82. The CPU of a bench moves by 15 to 30 % with the machine's load, so these figures, taken with every core busy, run above those of the same benches run two at a time.

The cuts since 36999bc, each in its bench's section above:

- osc: vbot held at its running level from the start, each end of the table window in its own transient, and band-consistent starting guesses, so no run needs gmin stepping (194 s against 256 s at tt).
- pump and cycles: a 200 ps quiet step, spur runs at 8 ps, the coarse band pass at 5 ps, a probe that stops at fb's first rise and one hold-low run (160 and 238 s against 265 and 303 s at tt).
- model: the ring and noise decks skip gmin stepping at a corner where it failed, 20 kicks, and the event model's quadrature over 2 ns stretches (524 s against 843 s at ss_hot).
- loop: band and start from the fit in place of its own search, and the settling run at 7 ps with its gates tied (387 s against 963 s at ss_hot).
- flow: the router's first two passes in windows of 14 gcells, and no metrics reports or IR-drop analysis (694 s against 1,291 s).

The whole run stays over the 200 CPU-minutes that the five-corner plan aimed at. `.ci/run` on a fresh clone of 8f43be2 (the same benches and design as 18b737f) pinned to two cores of this machine with `taskset -c 6,7`, HOME empty, ended `SIGNOFF PASS` in 112.0 minutes of wall time and 209 CPU-minutes (12,406 s user and 128 s system; spec check 3,928 s, faults 2,675 s), within CI's 120 minutes with 8 to spare. signoff ran two benches at a time there, and the same benches took 8 % less CPU than with all eight cores busy. The margin of 8 minutes is thin: a machine with slower cores, or any bench that grows, takes it. The largest parts left are the model bench, 8.7 to 11.5 CPU-minutes a corner and as much again in the lpf_c2 fault (its seeds' ring gain, 93 to 134 s, its fit's ring decks, about 150 s, and its noise deck at the ff corners), and the cycles bench's two ten-cycle runs, whose step can't grow without moving e_k by more than 2 ps. Bringing the whole transistor loop into CI (about 1,400 to 1,650 s a corner in place of 390 s) would add about 55 CPU-minutes, which no cut in view makes room for.

### CPU plan with the whole transistor loop

The loop bench is to run the whole transistor loop at tt, ss_hot and ff_cold, at about 12 CPU-minutes a corner. With the two planted faults aimed at shorter runs (the model bench stopped on an unstable loop, the cycles bench stopped after a run that corrects the wrong way in every judged cycle), the whole CI comes to the CPU-minutes below. Each bench's CPU a corner is from the CI run of 18b737f, with every core busy. The fault reruns are those figures scaled by the share of the bench that the patched runs of this branch took at the same corners (0.3 for the model bench, from 0.26 to 0.33 at three corners, and 0.57 for the cycles bench), and the model bench by the 2 % that its pump codes deck no longer takes.

| Bench | CPU a corner (min) | Corners | Spec runs | Fault reruns | Total (min) |
|---|---|---|---|---|---|
| osc | 3.0 to 4.0 | 5 | 1 | 0 | 16.8 |
| divider | 0.8 to 1.8 | 5 | 1 | 0 | 6.6 |
| pump | 2.7 to 3.4 | 5 | 1 | 0 | 14.9 |
| cycles | 3.9 to 4.2 | 5 | 1 | 0 | 20.1 |
| cycles, up_dn_swap (stops after the fb late run) | 2.1 to 2.5 | 5 | 0 | 1 | 11.2 |
| model (pump codes deck cut) | 8.5 to 11.2 | 5 | 1 | 0 | 49.1 |
| model, lpf_c1_femtofarads (stops after the pump decks) | 2.6 to 3.5 | 5 | 0 | 1 | 15.1 |
| loop, whole transistor loop | 12 | 3 | 1 | 0 | 36.0 |
| logic | 2.0 | 1 | 1 | 0 | 2.0 |
| logic, band_search_direction | 0.5 | 1 | 0 | 1 | 0.5 |
| flow | 11.6 | 1 | 1 | 0 | 11.6 |
| flow, flow_mod_clock | 14.1 | 1 | 0 | 1 | 14.1 |
| builds, installs and signoff's own work (CI run of 18b737f) | | | | | 3 |
| all | | | | | 201 |

The faults of the CI run of 18b737f (lpf_c2 at about 47 and up_dn_swap at about 19) would put the run at 242 CPU-minutes. At the load of that CI run the plan is 11 over the 190. The 2-core run of 8f43be2 took 8 % less CPU than the 8-core run of the same benches, and at that load the plan comes to about 188 with the loop kept at 12 a corner, inside 190 with almost nothing to spare. Neither total has been measured: no whole CI was run on this branch. The largest parts left are the model bench (49 CPU-minutes, whose fit decks the loop bench also runs and must keep as they are, see the model's CPU section), the cycles bench and its fault (31), and the flow and its fault (26).
