# Detector, pump and ten-cycle benches

These notes cover the pump bench (`benches/pump.py` with the deck `benches/pump.sp`), the cycles bench (`benches/cycles.py` with `benches/cycles.sp`) and the planted up and dn swap. They describe the redesigned ring and bias (the vctrl branch is a degenerated device mirrored into the feet, the bank is MOS capacitors, the whole ring four times the size that range alone needs) with the filter R1 = 6.3 kΩ, C1 = 16.6 pF and C2 = 1.66 pF. Every figure below is from the schematic with 1x wire loads, from `signoff sim signoff/bamspreadclock.toml BENCH --corner CORNER --out build/runs/BENCH.CORNER` runs. The results tables are from the fourfold ring; the failures and the CPU comparisons further down were met on the ring before its fourfold size, which the text names as the first present ring. No doubled-wire run was made. The detector, pump and amplifier netlists were not changed. Runs called scratch were made by hand with a header from `ngspice.hand_header` and the cells from `spice/`, and are not committed.

## Pump bench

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
- Each of 20 seeds (1 to 20) gives every device of pfd, cp and cp_amp a delvtrand drawn with sigma = 20 mV / sqrt(nfin) (70 devices, NumPy's default generator, netlist order). Its zero-charge offset comes from two cycles at the nominal offset ± 15 ps, and a seed whose zero falls outside that pair is rerun around the extrapolated zero. static_error_ps is the largest magnitude over the seeds.

The ring segments follow the osc bench. Every ring run starts its first window 3 ns after the kick, with hold high so that the bias filters are shorted. Each later window follows 1.2 ns of settling after a band step or a step of vctrl up and 2.6 ns after a step of vctrl down. Band and tuning windows are 1.2 ns long at a 3 ps step, which keeps 50 steps a cycle up to 6.7 GHz (band 0 at ff_cold). Gain windows are 2.4 ns long at a 2 ps step. A window still fails when its period drifts by more than 0.5 % between its two halves.

### Results

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| band picked for 4 GHz | 9 | 5 | 12 |
| bands measured at vmid (GHz) | 8: 4.120, 9: 3.976, 10: 3.839 | 4: 4.146, 5: 3.993, 6: 3.848 | 11: 4.199, 12: 4.057, 13: 3.915 |
| locked vctrl (V) | 0.3601 | 0.3365 | 0.3481 |
| Kvco (GHz/V) | 2.488 | 1.943 | 2.990 |
| zero-charge offset, no mismatch (ps) | -6.38 | -7.65 | -4.40 |
| ring in the spur run (GHz) | 3.9970 | 3.9967 | 3.9932 |
| net charge in the spur run (fC a cycle) | -0.0082 | -0.0059 | -0.0224 |
| ripple A1 at 250 MHz (µV) | 2.052 | 2.145 | 4.872 |
| spur_dbc (limit -30 dBc) | -99.82 | -101.6 | -90.71 |
| static_error_ps (limit 30 ps, stretch) | 18.27 (seed 2) | 21.07 (seed 2) | 14.48 (seed 2) |

Seed 2 is the worst at every corner (-18.27 ps at tt, against -9.12 and -1.88 ps for seeds 1 and 3). On the first present ring the figures were -99.92, -101.4 and -91.39 dBc and 18.58, 21.44 and 14.68 ps.

- The spur is 60 dB inside its limit at ff_cold and about 70 dB at the other corners. At tt and ss_hot A1 is lower than on the first-cut ring (2.07 against 3.62 µV at tt), but Kvco is 2.4 times higher, so spur_dbc rose by about 3 and 1.5 dB.
- The zero-charge offset found with the ring standing still holds with it running. The spur run at that offset integrated -0.022 fC a cycle at ff_cold, which is 0.4 ps of offset at 51 µA.
- The ring in the spur run runs 0.08 to 0.17 % below 4 GHz. The spur run has hold low, which slows the ring (see the cycles bench), and the figure only serves as a check of the locked vctrl.

### Mode 2 on the new ring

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

## Cycles bench

The deck is the whole pll_core from `spice/pll_core.sp`, integer mode at N = 18 with mod, pd and hold tied low and icp = 14, ref from a 20 ps-edged pulse through 200 Ω. The zero-charge offset e0 at N = 18 and icp = 14 comes from the pump deck in mode 2 at the run's band and vctrl.

The start comes in two steps:

- `loop.find_start(corner, 4.5e9, 18, icp=14)` gives the band and vctrl for 4.5 GHz, measured on the core deck with hold high and vctrl forced, at a 2 ps step.
- With hold low and at this bench's 4 ps step, the ring runs about 0.3 % slower at that vctrl. The pump deck in mode 0 (hold low, 4 ps, one 2.4 ns window after 3 ns) measures the ring there, and vctrl is moved by the difference from 4.5 GHz over the slope of the search's two tuning points around it. A second run of the same kind reports the frequency at the new vctrl.

A 6 ns probe run with the reference held back gives the first fb edge, and the reference is then started 100 ps ahead of it (fb late) in one run and 100 ps after it (fb early) in the other, each for ten reference cycles at a 4 ps maximum step. e_k comes from the detector's own up and dn buffers (`xpfd.up_buffer`, `xpfd.dn_buffer`), so a wiring fault between detector and pump does not change how e_k is read. The net charge of a cycle is the integral of the current into every capacitor of the filter, and a division's count is the number of ring rising edges between two fb edges. A cycle is judged only when e_k less e0 exceeds 15 ps.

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

## Up and dn swap

`tests/faults/up_dn_swap.patch` swaps up with dn and upb with dnb at the pump's instance in pll_core. It applies with `patch -p1` to a copy of this branch (`git archive HEAD`), and the cycles bench there at tt gave 20 sign errors (10 in each run). e_k grew from 99.9 to 254.0 ps and from -100.1 to -296.7 ps over the ten cycles, with the charge of the wrong sign in every cycle (-4.07 to -10.84 fC and +4.85 to +13.56 fC). Count errors stayed at 0 and power was 0.825 mW. The start search, the start correction and e0 gave the same figures as the unpatched bench, because none of them uses the pump's instance in pll_core. This run was made on the first present ring, and only at tt; the CI run's fault entry reruns the cycles bench with the patch at every corner.

## CPU by bench and corner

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

These are the fourfold ring's runs, with six to nine other runs beside them on 8 cores. On the first present ring, with the load average at 6 to 9, the pump bench took 327, 309 and 327 s and the cycles bench 507, 422 and 546 s (515 s with the up and dn swap), the start search alone 209 to 281 s. The CPU of one run moves with the load by up to half.

Both benches stay within their 6 CPU-minutes at every corner in these runs. Under the heavier load of the earlier runs the cycles bench exceeded it at every corner, and a start search on the pump deck's ring mode with hold low would shorten it; that was not tried.

## Design failures

- **Ring deck too short for the new ring.** The pump bench stopped at tt in its tuning run with "period drifts by 1.88 % from 3.25e-09 s to 4.25e-09 s". Its segments had 0.25 ns of settling, while the new ring needs about three cycles after a band step and about 2 ns after a step of vctrl down. We took the osc bench's settling (1.2 ns, and 2.6 ns after a step down), a 3 ns start and 1.2 ns windows, and kept the 0.5 % drift limit.
- **Pump bench over its CPU budget.** With that settling, all 16 bands at vmid and seven tuning points at a 3 ps step, the ring runs took 167 to 174 s and the bench 363 s (tt), 365 s (ss_hot) and 386 s (ff_cold). Six coarse bands with the estimate's neighbours and five tuning points bring the ring runs to 106 to 110 s and the bench to 309 to 327 s. The band picked, vctrl and Kvco did not change, and the zero-charge offsets moved by at most 0.2 ps, since the new vctrl is within 0.2 mV of the old.
- **Cycles runs started off lock in frequency.** The cycles bench with the start taken straight from `loop.find_start` met every row (tt 0.821 mW, ss_hot 0.675 mW, ff_cold 1.054 mW, no count or sign error), but e_k in both runs drifted the same way. At tt the fb late run rose from 100.0 to 109.1 ps before it fell to 72.7 ps, and the fb early run went from -100.1 to +50.8 ps. At ss_hot the fb late run was still at 98.5 ps after ten cycles. The half-sum of the two runs grew by about 12 ps a cycle at first, which is 0.3 % of frequency at tt. Scratch runs of the pump deck in mode 0 at tt (band 6, 0.3785 V, N = 18) gave 4.4999 GHz with hold high at 2 ps, 4.4908 GHz with hold low at 2 ps and 4.4856 GHz with hold low at 4 ps, so hold alone slows the ring by 0.20 % and the 4 ps step by another 0.12 %. The start correction above fixes this.
- **Start slope on a band measured twice.** The first runs with the start correction stopped at tt and ff_cold with "band 6 has fewer than two tuning points at distinct voltages" (band 9 at ff_cold). The search measures its coarse bands at vmid and then again among their tuning points. The slope now takes the later row where a voltage appears twice.
- **Bias outputs unloaded in the ring mode.** Mode 0 left iu and iamp without their loads. They now carry the pump's unit diode and the amplifier's bias diode, as in the osc bench. The pump bench's figures at all three corners did not change in their fourth digit.
- **Resolved by the ring and bias redesign.** On the first-cut ring no band reached 4 GHz at ff_cold and 4.5 GHz was out of reach at ss_hot, so the pump bench stopped at ff_cold and the cycles bench at ss_hot. The new ring gives bands 12 and 2 there.

## Bench notes

- The OSDI devices give ngspice no truncation error, so the step sits at its maximum. Against a 1 ps step, the zero-charge offset at tt moved by 0.5 ps at a 5 ps step and by about 3 ps at 20 ps, and only 2 ps or finer held it within 0.05 ps. Runs without the ring put flat PWL points every 6 ps from 60 ps before each clock edge to 340 ps after it, with a 20 ps maximum step elsewhere. On the first-cut ring this matched the 1 ps charges within 0.003 fC at about half the CPU of a plain 2 ps step.
- The ring's frequency depends on hold and on the step. Hold low took 0.20 % off at tt (band 6, 2 ps), and hold low with a 4 ps step took 0.32 % at tt, 0.26 % at ss_hot and 0.37 % at ff_cold against the search at 2 ps with hold high. Range and span figures measured with hold high therefore sit slightly above what the closed loop sees.
- ngspice expands subcircuit calls before it drops the false branches of `.if`, so every cell that any mode of `benches/pump.sp` calls must be in the bench's netlist, clkbuf and div included.
- Two `signoff sim` runs of one bench share its output folder, and the second refuses to start. Parallel corners need `--out`.
