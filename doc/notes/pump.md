# Detector, pump and ten-cycle benches

These notes cover the pump bench (`benches/pump.py` with the deck `benches/pump.sp`), the cycles bench (`benches/cycles.py` with `benches/cycles.sp`) and the planted up and dn swap. Every figure below is from the schematic with 1x wire loads, from `signoff sim signoff/bamspreadclock.toml BENCH --corner CORNER` runs on the circuits of this branch (the first-cut ring and its bias). No doubled-wire run was made. The detector, pump and amplifier netlists were not changed.

## Pump bench

The deck holds the bias block, the detector, the pump with its dump amplifier, the loop filter and the ring, and a `mode` parameter selects what runs:

| mode | Circuit | Used for |
|---|---|---|
| 0 | bias, ring, clkbuf with its 20 fF spine, divider at N = 16; vctrl and band stepped by PWL, hold high | band search, tuning curve, gain |
| 1 | bias, detector, pump into the filter, ring running with clkbuf, spine and divider as its loads | ripple and spur |
| 2 | as mode 1, with the ring's vbias input tied low, so the ring stands still and only its tuning devices load vctrl | zero-charge offset and mismatch seeds |

Ref and fb come from PWL sources with 20 ps edges through 200 Ω (scaled by rscale). The pump's output reaches the filter node through a 0 V source, and the net charge of a cycle is the integral of its current from a quarter period before the ref edge to three quarters after it. The phase offset is fb less ref at the detector's pins.

The bench runs these steps at each corner:

- A band search at vmid picks the band for 4 GHz. The bench measures all 16 bands in one transient and applies the successive approximation of the loop's own search to that table, with the nearer-neighbour step at the end.
- A tuning curve of that band at seven control voltages over 0.2 V to vdd - 0.2 V gives the locked vctrl by interpolation.
- A gain run at the locked vctrl ± 25 mV gives Kvco in Hz/V.
- The zero-charge offset comes from three offsets of -20, 0 and +20 ps, two cycles each, in mode 2 with the filter started at the locked vctrl (N = 16, icp = 12).
- The spur run holds that offset for two reference cycles in mode 1. The ripple amplitude A1 at 250 MHz is fitted by least squares with a constant, a linear drift and harmonics 1 to 24, and spur_dbc = 20 log10(Kvco A1 / (2 f_ref)).
- Each of 20 seeds (1 to 20) gives every device of pfd, cp and cp_amp a delvtrand drawn with sigma = 20 mV / sqrt(nfin) (70 devices, NumPy's default generator, netlist order). Its zero-charge offset comes from two cycles at the nominal offset ± 15 ps, and a seed whose zero falls outside that pair is rerun around the extrapolated zero. static_error_ps is the largest magnitude over the seeds.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| band picked for 4 GHz | 8 | 1 | none |
| locked vctrl (V) | 0.3381 | 0.3372 | |
| Kvco (GHz/V) | 1.006 | 0.801 | |
| zero-charge offset, no mismatch (ps) | -5.59 | -7.68 | |
| net charge in the spur run (fC a cycle) | -0.006 | -0.005 | |
| ripple A1 at 250 MHz (µV) | 3.62 | 4.49 | |
| spur_dbc (limit -30 dBc) | -102.8 | -102.9 | not measured |
| static_error_ps (limit 30 ps, stretch) | 17.39 (seed 2) | 21.22 (seed 2) | not measured |
| CPU (s): ring, offset, spur, seeds, all | 71, 11, 36, 84, 202 | 55, 11, 36, 101, 203 | 33 until it stopped |

The mismatch offsets at tt were -8.71, -17.39, -1.11, 1.56, -8.73, 12.02, -9.09, -11.16, -5.47, -10.16, -6.73, -7.60, -16.40, -11.16, 0.46, -9.90, -11.40, 1.15, -13.41 and -2.26 ps for seeds 1 to 20. Their mean is -6.8 ps with 7.0 ps rms, close to the offset without mismatch. At ss_hot every seed moved by -0.3 to -4.9 ps (mean -9.1 ps, 7.1 ps rms) and seed 2 gave -21.22 ps again. Most of the worst case is therefore the nominal offset plus about 2.5 sigma of the spread.

- The zero-charge offset found with the ring standing still holds with it running: the spur run at that offset integrated -0.006 fC a cycle at tt, which is 0.15 ps of offset at 41 µA.
- The ring in the spur run ran at 3.999 GHz at tt and 3.996 GHz at ss_hot, so the locked vctrl from the ring deck also holds with the pump and filter attached.
- The spur is about 73 dB inside its limit at both corners.

## Cycles bench

The deck is the whole pll_core from `spice/pll_core.sp`, integer mode at N = 18 with mod, pd and hold tied low and icp = 14, ref from a 20 ps-edged pulse through 200 Ω. The bench takes the band and vctrl for 4.5 GHz from `loop.find_start(corner, 4.5e9, 18, icp=14)`. Until that function lands from the ring work, the runs below took them from a local search on the ring deck of `benches/pump.sp` (the same band table and tuning curve as the pump bench, at N = 18), which has since been removed from the bench. The bench as committed was then run once at tt in a copy whose `benches/loop.py` had a `find_start` of that signature around the same local search, and it gave the same figures in 208 s of CPU. The zero-charge offset e0 at N = 18 and icp = 14 comes from the pump deck in mode 2 at the same band and vctrl.

A 6 ns probe run with the reference held back gives the first fb edge, and the reference is then started 100 ps ahead of it (fb late) in one run and 100 ps after it (fb early) in the other, each for ten reference cycles at a 4 ps maximum step. e_k comes from the detector's own up and dn buffers (`xpfd.up_buffer`, `xpfd.dn_buffer`), so a wiring fault between detector and pump does not change how e_k is read. The net charge of a cycle is the integral of the current into every capacitor of the filter, and a division's count is the number of ring rising edges between two fb edges.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl for 4.5 GHz | 3, 0.3745 V | none | 15, 0.3079 V |
| e0 (ps) | -6.88 | | -3.56 |
| e_k, fb late, first and tenth cycle (ps) | 100.0, 16.9 | | 99.5, 16.0 |
| e_k, fb early, first and tenth cycle (ps) | -100.1, -4.4 | | -100.1, -5.7 |
| count_errors (limit 0, 18 divisions read) | 0 | not measured | 0 |
| sign_errors (limit 0) | 0 | not measured | 0 |
| power_mw, higher of the two runs (limit 12 mW at tt) | 0.882 | | 1.209 |
| CPU (s): core runs, all | 223, 283 | not timed, stops at the start search | 171, 251 |

The net charge falls steadily with e_k in both runs, from +4.59 and -4.04 fC in the first cycles at tt. CPU seconds move with the load on the machine, because other benches ran beside every run here. An earlier tt run of the same decks took 168 s in the core runs and 232 s in all.

## Up and dn swap

`tests/faults/up_dn_swap.patch` swaps up with dn and upb with dnb at the pump's instance in pll_core. It applies with `patch -p1 --dry-run` on this branch. With it applied to a copy, the cycles bench gave 20 sign errors at tt and 20 at ff_cold (10 in each run). At tt e_k grew from 100 to 287 ps and from -100 to -251 ps over the ten cycles, and at ff_cold from 99.5 to 292 ps and from -100 to -274 ps, with the charge of the wrong sign in every cycle. Count errors stayed at 0. These runs used the local start search described above.

## Design failures

- No band reaches 4 GHz at ff_cold. The band table at vmid runs from 6.295 GHz (band 0) to 4.564 GHz (band 15), and band 15 spans 4.423 to 4.739 GHz over 0.2 to 0.535 V. The cause is the ring bias, which follows process (the design notes give 14.17 µA in the bias block's ring branch at ff_cold against 10.07 µA at tt). The fix belongs to the ring and bias redesign, and the pump bench stops at its tuning step there until it lands.
- 4.5 GHz is out of reach at ss_hot. Band 0 gives at most 4.214 GHz at vdd - 0.2 V with the real bias, so the cycles bench stops at its start search there. The cause and the fix are the same as above.

## Bench notes

- The OSDI devices give ngspice no truncation error, so the step sits at its maximum. Against a 1 ps step, the zero-charge offset at tt moved by 0.5 ps at a 5 ps step and by about 3 ps at 20 ps, and only 2 ps or finer held it within 0.05 ps. Runs without the ring now put flat PWL points every 6 ps from 60 ps before each clock edge to 340 ps after it, with a 20 ps maximum step elsewhere. This matched the 1 ps charges within 0.003 fC at about half the CPU of a plain 2 ps step.
- A 5 ps step leaves the ring's periods about 0.2 % apart from one cycle to the next, and a gain read over ± 25 mV at that step moved by 6 % between two runs whose locked vctrl differed by 2 mV. The gain run uses a 2 ps step, where periods stay within 0.05 %.
- ngspice expands subcircuit calls before it drops the false branches of `.if`, so every cell that any mode of `benches/pump.sp` calls must be in the bench's netlist, clkbuf and div included.
- Two `signoff sim` runs of one bench share its output folder, and the second refuses to start. Parallel corners need `--out`.
