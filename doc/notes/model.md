# Phase-domain model

The model bench (`python3 benches/pll_model.py model`) fits the loop at each corner from its own block decks and then runs the event model, the sampled loop, the noise estimate and the RTL around the model on that fit. Every number comes from a simulation that the bench makes at the corner it is given, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Random jitter and phase noise are estimates from simulated sensitivities and device noise. All figures below are model figures, fitted to the schematic with 1x wire loads, on the present ring (fourfold ring fed by the bias block, MOS-capacitor bank, tuning mirrors of 3 and 5, R1 6.3 kohm, C1 16.6 pF, C2 1.66 pF). They come from `signoff sim signoff/bamspreadclock.toml model --corner CORNER --out build/runs/model.CORNER`, the three corners side by side on one core each.  The tables of the ring before its fourfold size, where they are kept, say so.

## Figures

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| jitter_integer_ps | at most 5 | 3.31 | 4.14 | 2.84 |
| jitter_spread_ps | at most 20 (stretch 15) | 6.70 | 5.53 | 9.28 |
| phase_margin_deg | at least 45 | 54.73 | 54.22 | 55.43 |
| bandwidth_min_mhz | at least 4 | 8.50 | 6.23 | 10.63 |
| bandwidth_max_mhz | at most 16 | 11.19 | 8.39 | 13.70 |
| lock_time_us | at most 20 | 7.297 | 7.301 | 7.297 |
| mode_switch_slips | 0 | 0 | 0 | 0 |
| spread_pct | 0.45 to 0.55 | 0.5004 | 0.5003 | 0.5005 |

Every figure is printed at every corner, and every row is met. On the ring before its fourfold size jitter_integer_ps read 8.24, 10.06 and 6.58 ps (see the design findings).

## Block decks

| Deck | Blocks | What it gives |
|---|---|---|
| `benches/model_ring.sp`, first transient | bias (with its pump and amplifier loads), vco in hold, clkbuf, 20 fF spine, divider | every band at vmid, Kvco at bands 7 and 8 from vmid ± 25 mV, divider delay, ring start |
| `benches/model_ring.sp`, second transient | as above | the picked bands at five points from 0.2 V to vdd - 0.2 V, the middle point taken from the first transient |
| `benches/model_ring.sp`, third transient | as above | one settled cycle at each noise channel, then 30 charge kicks of 0.4 fC into n1 at 3.875 GHz |
| `benches/model_pump.sp` | pfd, cp, cp_amp, lpf, bias | charge a cycle against pin phase error (-600 to 600 ps, 15 points), reset width, ref to up and fb to dn delays, unit current, filter element values |
| `benches/model_pump_dc.sp` | cp, cp_amp, lpf, bias | UP and DN current against vctrl, vmid, hold switch resistance, the bias block's operating point |
| `benches/model_noise.sp` | bias, cp, cp_amp, lpf, vco | `.noise` of the ring at 18 bias points of its cycle, small-signal tests of its three shared bias nodes, pump noise with the sources steered to vctrl and to dump |
| `benches/model_dsm.sv` | RTL profile and modulator in Icarus | the fraction word and the mod bit of every fb cycle |
| `model/rtl.py` | `sscg_ctrl` in Icarus under cocotb, around the event model | cold starts and mode switches |

The reference is driven through 200 ohm with 20 ps edges and fb through an inverter of the divider's output size. The ring decks run in hold, as the band search does, and step band and vctrl with 40 ps ramps. Each segment then settles for 1.2 ns, or 2.6 ns after a step of vctrl down, before its 0.8 ns window opens. These are the osc bench's settling times, since the tuning branch undershoots on a step down. The frequency of a window is read from the rising and falling crossings of out, n1, n2 and n3, and all crossing sets must agree within 0.3 %. The filter's R1, C1 and C2 are printed by ngspice from the netlist the bench is given, so a change in `spice/lpf.sp` moves the model.

The noise deck holds the three ring nodes with sources, so no load past the gate of the vco's own output stage reaches n1. The clock buffer is therefore left out of that deck (the ring transients keep it).

The band the search picks for a target is the band whose frequency at vmid is nearest to it, which is where the successive approximation and its check of the end code's other neighbour leave the search. The search aims at the middle of a channel's range.

## Fit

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

## Loop, phase margin and bandwidth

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

## Jitter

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

`doc/plots/phase_noise_tt.png` shows the closed-loop phase noise by source at integer 14 and at the 3.875 GHz spread channel, made by `python3 benches/plot_phase_noise.py build/runs/model.tt/spec/model/tt doc/plots/phase_noise_tt.png` from the tt run's `phase_noise.csv`.

Spread-mode jitter runs the RTL's own 9,300 fb cycles (1,000 at a fixed fraction, then one triangle and a tail) through the event model at 3.875 GHz. The output's cycles at each reference edge, less the ideal clock of the RTL's fraction words, give the timing error, with the lag between word and division chosen by the least residual (one cycle at every corner). The random part is added in rms.

| Corner | Quantization and loop | Random | jitter_spread_ps | spread_pct |
|---|---|---|---|---|
| tt | 5.90 ps | 3.19 ps | 6.70 | 0.5004 |
| ss_hot | 3.84 ps | 3.98 ps | 5.53 | 0.5003 |
| ff_cold | 8.83 ps | 2.85 ps | 9.28 | 0.5005 |

## Cold start and mode switches

The bench calls `cold_start` of `model/rtl.py` for every integer channel and for 3.875 GHz with spread, each in its own folder under `rtl/`. lock_time_us is the longest time from reset release until settled and lock asserted. A start that ends in cal_fail or never settles leaves the figure unprinted, with the channel named on stderr.

| Corner | Bands (14 to 18, spread 15.5) | Release | Settled | Lock asserted | Slips after release |
|---|---|---|---|---|---|
| tt | 13, 11, 9, 7, 6, 10 | 6.013 µs | 6.35 to 6.40 µs | 7.297 µs | 0 |
| ss_hot | 9, 7, 5, 3, 2, 6 | 6.017 µs | 6.41 to 6.58 µs | 7.301 µs | 0 |
| ff_cold | 15, 14, 12, 11, 9, 13 | 6.013 µs | 6.20 to 6.29 µs | 7.297 µs | 0 |

Lock is asserted five lock windows after release on every channel, so the lock detector sets the figure. The fit's ring start is the ring's own start in hold with the bias up, so the bias block's power-up is not in the model. On the first ring it took about 87 ns at tt, and it was not measured again on this ring.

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

## Model agreement

The loop bench's comparison, and the transistor runs recorded for its tests (`tests/cases/loop_run_CORNER.json`), are in the loop's notes.

## CPU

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

## Failures and fixes

- On the present ring the bench stopped at every corner with "crossing sets disagree by more than 0.30 % from 2.115e-08 s; the ring has not settled". The ring decks allowed 0.25 ns after a band or vctrl step, the noise channels' cycles 0.4 ns and the kicks 1.0 ns. They now take the osc bench's 1.2 ns, or 2.6 ns after a step of vctrl down, and the kicks at least 1.0 ns.
- At ff_cold the noise deck stopped with "Warning: source stepping failed" and a failed transient operating point, with every node NaN. It happened at bias point 15, where n3 sits near the trip point. A 10 Gohm shunt on every node got past it on integer 16 but not on integers 14 and 15 and the spread channel. With the ring's nodes held, the clock buffer's chain sat at its trip point and had no operating point that Newton found. Without the buffer, and without the shunt, every point converged, and the tt jitter read 8.237 ps against 8.236 ps with both.
- tune_n, the gate of the three tuning feet, was not among the shared nodes, so the tuning branch was taken once a stage. Its thermal noise was then folded as if each stage saw it alone, and the tt jitter read 9.39 ps. With tune_n a shared node it reads 8.24 ps.
- The first wiring of the cold start and mode switches took the worst lock time without checking for a failed start, and ran one mode switch at FRAC 0.5. It now checks every start and runs the pairs 14 and 15 with FRAC 0.9 on the midway fit.
- `midway()` failed where the target lies outside the band centres (the pair 14 at ff_cold). It now uses the two end bands there.
- The recorded loop case of the first ring read 53 % on the new tt fit and failed its test, because the two rings differ. The loop bench's records now carry their own fit.
- On the fourfold ring the 0.4 fC kicks moved an edge by only about 0.3 ps, and the ISF read the ring's gain 19 % low at tt and 35 % low at ff_cold, which would have put the jitter too low. Kicks of 1.6 fC, the same share of the node's charge as before, read it within 0.2 % at tt, +6.1 % at ss_hot and -3.0 % at ff_cold.

## Design findings

- On the ring sized for range alone, integer-mode jitter missed 5 ps at every corner (8.24 ps at tt, 10.06 ps at ss_hot and 6.58 ps at ff_cold), all from the ring. The flicker of Ntune_pd, Ntune_pm and Ntune_nd reached all three feet together through the mirror gain of 30, and Rpgate's thermal noise reached the three heads through pgate. The fourfold ring with mirrors of 3 and 5 and the larger filters gives 3.31, 4.14 and 2.84 ps (the ring's notes hold the steps).
- The ring's gain from the ISF is 5 to 6 % off the tuning curve at every corner, so the noise estimate carries about that uncertainty in the ring's share (about 12 % in its power).
- Phase margin, bandwidth, cold start, mode switches and spread meet their limits at every corner with margin: 54.2 deg at worst, 6.23 to 13.70 MHz, 7.30 µs and 0 slips.

## Planted fault

`tests/faults/lpf_c2.patch` gives C2 the value of C1. On the ring before its fourfold size we applied it to a copy of the tree in /tmp and ran `signoff sim signoff/bamspreadclock.toml model --corner tt --out build/fault_c2_tt` there. The sampled phase margin fell to 18.35 to 19.13 deg over the 51 points, so phase_margin_deg read 18.35 deg against its limit of 45. Bandwidth read 4.11 to 4.90 MHz, jitter_integer_ps 20.83 and jitter_spread_ps 20.17, and lock_time_us, mode_switch_slips and spread_pct stayed within their limits (7.461 µs, 0, 0.5001 %). The run took 376 CPU seconds.

## Not done

- The model bench was not run with doubled wire loads.
- The loop bench's comparison is in the loop's notes.
- Reference, detector and divider noise are not in the jitter, and the ISF is taken at 3.875 GHz only.
- R and C spreading apart was checked by hand at tt only.
