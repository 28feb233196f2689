# Loop bench and its comparison with the model

The loop bench (`python3 benches/pll_model.py loop`, bench `loop` of `signoff/bamspreadclock.toml`) runs `benches/loop.py` at one corner: a band search on the transistor core with vctrl forced and hold high, then the whole core closed in spread mode at 3.875 GHz (N = 15, k0 = 2^19) for 600 ns at a 4 ps maximum step, with mod from the RTL through d_cosim and a 0.5 ns start error. It prints slips, settle_ns and model_error_pct.

The comparison replays the run in the event model (`model/events.py`, unchanged) with the run's own mod bits, one division of retime latency, from the run's own first pair. Its fit comes from block decks at the corner, made by the same bench:

- the pump table, charge a cycle against pin error from the pump deck (`benches/model_pump.sp`) at icp = 11 and the run's start vctrl;
- the ring as the closed loop runs it, from the pump deck's ring mode with hold low and at the loop run's step: one run through eight control voltages of the run's band (the search's five and the start with a point 25 mV either side), and one run of 150 ns at the start voltage that gives the ring's drift.

The drift is fitted as f(t) = f_settled (1 − gap·exp(−t/τ)) from the ring's start. Each curve point is brought to its settled value at its own window's time, the model's ring starts at the share that the drift gives at its own start (1 ns before the run's first reference edge), and the share then settles with τ through the model's bias share, which `model/agreement.py` now sets at the start of both replays. model_error_pct is the rms of the transistor e_k less the model's over the first 400 ns, over the rms of the model's step response alone (the model with the start error less the model from the same bits without it).

## Results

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

Every corner stays within the loop's 25 CPU-minute budget in these runs. The records in `tests/cases/loop_run_CORNER.json` come from the runs on the ring before its fourfold size (below), and their tests replay them with that ring's own pump table and curves.

### Runs on the ring before its fourfold size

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

## Ring as the loop runs it

The search measures the ring with hold high (the ring's bias filters shorted) at a 2 ps step. The closed loop runs with hold low at a 4 ps step, where the ring starts slower and then drifts up as its filtered head gate (Rpgate with Cpgate) settles after the ring starts. The time constants below go with the corner's R·C (1 : 1.28 : 0.56 against 1 : 1.44 : 0.64), and the foot bias filter, at 8 µs, is far too slow to give them. The pump notes saw the start of this (0.20 % from hold and 0.12 % from the step at tt). Scratch runs of the pump deck in ring mode, hold low at 4 ps, 46 windows of 10 ns at each first recording's start point, read:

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

## Failures met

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
- **Ring drift with hold low.** With the hold-low ring from its first 30 ns the difference still averaged −10 to −17 ps over 400 ns, much like the 15 ps that the model notes left unexplained on the first ring. The loop's vctrl falls through the run because the ring drifts up with τ of 140 to 370 ns. The model now follows the measured drift through its bias share.

Checked and found sound:

- Divider latency. The transistor divisions (fb edge to fb edge times 3.875 GHz) follow the mod bits one division late with a correlation of 0.998 to 0.999 at every corner, against −0.20 to −0.23 for no latency or two. Division 0 counts 15 at every corner, as the replay's leading zero assumes.
- Pump table. It rises with the error and crosses zero at −3.5 ps (tt), −5.6 ps (ss_hot) and −1.7 ps (ff_cold).

## Open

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

The 2 ps loop runs cost about as much CPU as the 4 ps confirming runs (1,106 and 1,293 s), where the ring notes found a factor of two on the first design, so the loop's step can be revisited. The machine was shared in both cases, and CPU moves by up to a quarter with its load.

- At ff_cold the difference shows a hump of about −10 ps near the tenth cycle (−5 ps at 2 ps). The tuning branch's own settling (about six ring cycles after a step of vctrl) is not in the model, which takes the ring's frequency as a function of vctrl alone. It was not modelled.
- The drift is measured at the start voltage only and taken to scale every point of the curve.
- On the ring before its fourfold size, under a heavier load, the bench exceeded the loop's 25-minute budget at ff_cold (27.8 CPU-minutes); the comparison's ring runs account for about three minutes a corner. The CPU of one run moves with the machine's load by a quarter or more.
