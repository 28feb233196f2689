# Control logic

The control logic (`rtl/sscg_ctrl.sv` and the modules under it) starts the loop, picks the ring's band, watches lock and feeds the divider its ratio. It runs on two clocks. Everything that talks to the register bus, the pump and the ring sits on clk_ref (250 MHz). The spread profile, the modulator and the ratio ramp sit on clk_fb, the divider output, whose fastest period in a band search is about 1.5 ns. Every flop has an asynchronous reset, so the fb domain is known from power-up although clk_fb is still while pd is high.

## Ports

| Port | Direction | Clock | Meaning |
|---|---|---|---|
| clk_ref | in | | reference, 250 MHz |
| clk_fb | in | | divider output |
| reset | in | async | power-on reset, high |
| address[1:0] | in | clk_ref | register address |
| write_data[31:0] | in | clk_ref | write data, taken with write |
| write | in | clk_ref | write strobe, one cycle a write |
| read_data[31:0] | out | clk_ref | register at address, combinational |
| band[3:0] | out | clk_ref | ring band, 0 fastest |
| icp[3:0] | out | clk_ref | pump current code, N - 4 |
| nsel[2:0] | out | clk_fb | divider ratio, N - 14 |
| hold | out | clk_ref | pump steered to dump, vctrl at vmid, ring bias filter shorted |
| pd | out | clk_ref | bias and ring powered down |
| mod | out | clk_fb | modulator bit, one more input period in the division after next |
| lock | out | clk_ref | sequencer locked |
| lol | out | clk_ref | lock was lost since STATUS.lol was last cleared |
| cal_fail | out | clk_ref | band search or lock failed |

The register block leaves reset on the second clk_ref edge after reset falls. Writes in those two cycles are lost.

## Registers

| Address | Name | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 spread, 2 mode (1 fractional), 3 pair |
| 1 | NINT | 4:0 integer part N |
| 2 | FRAC | 19:0 fraction k, in units of 2^-20 |
| 3 | STATUS | 0 lock, 1 lol (write 1 to clear), 2 cal_fail, 3 refused (write 1 to clear), 6:4 sequencer state, 11:8 band |

Reset leaves CTRL at 0, NINT at 15 and FRAC at 0. A write is checked against the channel that it would make, and refused (STATUS.refused set, nothing changed, nothing sent to the fb domain) unless all of these hold:

- NINT is 14 to 18, and no bit above the field is set.
- FRAC is 0, or 104,858 to 943,718 (0.1 to 0.9 of 2^20). A non-zero FRAC needs NINT 17 or less.
- Fractional mode or pair needs a non-zero FRAC.
- With spread and a non-zero FRAC, FRAC less the depth round((N·2^20 + FRAC)/200) is at least 104,858. The check is written without a divider as N·2^20 + FRAC + 100 ≤ 200·(FRAC − 104,858) + 199.

Pair marks a channel that will switch between integer NINT and fractional NINT + FRAC with the loop closed. The band search then aims at the middle of the pair, and a mode change keeps the band. Without pair a mode change is a new channel. Spread on and off never searches again.

## Sequencer

| State | Code | pd | hold | Leaves when |
|---|---|---|---|---|
| off | 0 | 1 | 1 | enable is set |
| hold | 1 | 0 | 1 | 128 clk_ref cycles (0.5 µs) of a running ring, or 2,000 cycles in all |
| search | 2 | 0 | 1 | the band search ends, to lock wait or to failed |
| lock wait | 3 | 0 | 0 | lock is seen, or 2,000 cycles (8 µs) pass (failed) |
| locked | 4 | 0 | 0 | lock is lost (hold, lol set), or a new channel (hold) |
| failed | 5 | 0 | 1 | a new channel or enable |

Hold counts only cycles in which the band search's fb counter moved within the last four, so a search never starts on a ring that is still stopped. A channel change in hold, search or failed restarts hold. In locked, a mode change of a pair channel and every spread change stay in locked and go to the fb domain as a ramp.

The search divides by the middle of the range that the channel holds without a new search:

| Channel | Search fraction |
|---|---|
| integer, no pair | 0, modulator off |
| pair | FRAC/2 |
| fractional, fixed | FRAC |
| fractional, spread | FRAC − ratio·(2^-9 + 2^-11 + 2^-14), half the depth to 0.1 % |

## Band search

Each of five windows waits 16 clk_ref cycles for the ring and the counter to follow the band, then counts fb edges over 256 cycles. At the target the count is 256 whatever the channel, because the divider already divides by the channel's middle ratio. Windows 1 to 4 test bits 3 to 0 and keep a bit while the count is 256 or more (the ring still too fast). The fifth window counts the end code's slower neighbour, or band 0 where no bit was kept, and the nearer count wins. The search takes 1,360 cycles (5.44 µs).

- A window with no fb edge raises cal_fail at once.
- A winner more than 15 counts (5.9 %) from 256 raises cal_fail without releasing the loop. That is the widest half-span of a band at any corner (ff_cold, 9.5 to 11.5 % span), so no band that can reach the target is refused. A band that misses at a narrower corner is caught by the 8 µs lock timeout.

## Lock detector

A free-running Gray count of fb edges is sampled into clk_ref through two flops. Every clk_ref cycle adds the fb edges seen less one to a phase, and the phase is summed over each window of 64 cycles. A run starts with an anchor window whose phase starts at zero. Lock is claimed when the four windows after it each have a sum within 64 of the anchor's, that is a window mean within one count. Lock is lost when a window's sum moves 128 or more from the anchor (a mean of two counts), or the phase saturates. A stopped clk_fb moves a whole window's mean by about 32, so lock drops within two windows.

The window mean replaces a single sample at each window's end. For a steady 0.65 % error a single sample moves by one count over four windows for 33.6 % of start phases (a NumPy sweep of 1,000 phases), and because a failed run starts a new anchor at another phase, lock would be claimed within a few runs. The window mean moves by 1.19 to 2.0 at every phase, so no lock is claimed.

## fb domain

The channel goes across as 26 bits (nsel, fraction, fractional, sweep, ramp). `rtl/ratio_ramp.sv` takes each one and either steps to it (search, release) or ramps to it over 4,000 fb cycles (a mode change while locked). A ramp first lets a running triangle finish at its top, divides the distance by 4,000 bit by bit, and then steps by the quotient with a remainder accumulator that starts at 2,000, so it lands on the goal exactly. The modulator runs through the ramp and stops at its end in integer mode. `spread_profile` sweeps only when the spread level, the channel's sweep bit and an idle ramp agree.

## Crossings

| Signal | From, to | Scheme |
|---|---|---|
| reset | pin to both | asynchronous assert, release through two flops of each clock |
| pd into the fb reset | clk_ref to clk_fb | asynchronous assert with reset, release through the same two flops |
| channel (sent[25:0]) | clk_ref to clk_fb | request and acknowledge toggles, each through two flops, data held while they differ |
| spread level | clk_ref to clk_fb | two flops, gated by the channel's sweep bit |
| fb edge counts | clk_fb to clk_ref | Gray code through two flops, one counter for the search and one for lock |

The Gray counts need a bus skew below one clk_fb period into the first flop stage. The ref side never waits on the acknowledge for anything but its next send.

## Harness and bench

`model/rtl.py` runs sscg_ctrl in Icarus under cocotb, closed around `model.events.LoopModel`. clk_ref rises at the model's own reference edges and clk_fb at each fb edge that the model returns. Each division uses 14 + nsel + the mod bit launched `fit.latency` divisions earlier. band, icp, hold and pd go into the model at every clk_ref edge, and the ring runs only while pd is low. The model bench calls `cold_start(fit, folder, nint, frac, spread)` and `mode_switch(fit, folder, ...)`. Each call builds and runs one simulation and costs about 2.7 CPU seconds of start-up (iverilog, vvp, Python imports) on top of the run.

The logic bench (`benches/logic.py`) runs the reset test and 34 checks around the tt fit. `tests/cases/fit_tt.json` is the model bench's tt fit of the present ring, and on it `signoff sim signoff/bamspreadclock.toml logic --corner tt --out build/runs/logic` gave 34 checks, 0 failures and 0 reset unknowns (39.3 CPU seconds of cases). The table below is from the earlier provisional fit. The made-up rings of the edge cases are in `tests/cases/logic_cases.json`.

| Check | Case | Result (`signoff sim ... logic --corner tt`) |
|---|---|---|
| cold_start_nint_14 to 18, cold_start_spread_15_0p5 | every integer channel and 15.5 with spread | passed |
| cold_start_edge_ring_3p5, 4p5 | band 15 at 0.2 V 3.49 GHz, band 0 at 0.5 V 4.51 GHz | passed |
| range_miss_slow, fast | nearest band 12 % from the target | passed (cal_fail, never released) |
| band_choice (12) | target 0.1 to 0.99 of a step from the faster band (bands 7, 8) and from the slower band (3, 4) | passed |
| frequency_error_0p65 | chosen band parked 0.65 % slow, loop held open | passed (no lock, cal_fail 8 µs after release) |
| stopped_fb_while_locked | ring stopped for 1 µs | passed (lol, restart, lock again) |
| no_fb_from_reset | ring never starts | passed (cal_fail after the 8 µs hold limit) |
| refused (6) | NINT 13, 19, 18 with a fraction, FRAC 0.05, 0.95, 0.15 with spread at NINT 17 | passed |
| mode_switch_integer_to_spread, spread_to_integer | NINT 15 pair with FRAC 0.9 | passed |
| spread_off_mid_triangle | 15.5, spread off 4,001 cycles into the triangle | passed |
| reset test | clk_fb still through reset, 100 cycles of each clock | 0 unknown bits |

The whole bench took 77.6 CPU seconds (the cases 75.5 s) against its 5 minutes. The planted fault `tests/faults/band_search_direction.patch`, applied to a copy and run with `python3 benches/logic.py`, gave 33 failed checks of 34.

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

Not covered yet: the mod latency of the harness has no known-answer test of its own (a wrong ratio or a dropped mod bit is caught by `tests/logic/test_logic_bench.py`), and the crossings have no constraints until the flow exists.

## Failures met

- The lock detector never claimed lock on the first cold start at NINT 15, although e_k had settled to 0 ps, and cal_fail came 8 µs after release. The phase step was written as `step − 1'sd1`, and a one-bit signed 1 is −1, so every cycle added two. The step now subtracts a sized signed 1.
- NINT 14 and 18 ran as 15 (band 12 on every channel). The harness wrote NINT on the first clk_ref edge after reset release, while the register block was still in reset. The harness now waits four cycles, and the two lost cycles are stated above.
- The spread level crossed on its two flops ahead of the release channel on the handshake, so the triangle started around the search fraction (0.45 for the pair 15 with 0.9) and ran a whole period there. Spread off then parked it with a step of 0.45 to the operating fraction, and the spread-to-integer switch reached 981 ps of phase error. The channel now carries a sweep bit that gates the level. In a run that switches both ways, the ramp back to integer then stayed within 245 ps and the triangle within 238 ps.
- With the ring stopped for 1 µs while locked, the restart's hold ended with the ring still stopped, the first window counted a ring that came back halfway, and the search ended on a wrong band and cal_fail. Hold now counts only cycles with fb edges, with an 8 µs limit after which the search finds no edge and fails.
- Resetting spread_profile's k to k0 would be an asynchronous load of an input. A parked profile now passes k0 straight through. The first cut left the dividing state on the old k for one cycle, a step of 524,288 that `tests/test_dsm2.py` caught, and PARK now loads the register as it leaves.
- cocotb refuses writes in the read-only phase, which a run ends in after a clock edge, and a fb edge can fall on the same femtosecond as a clk_ref edge. The harness moves such a tie on by 1 fs.
- On the model bench's fit of the first ring (before the ring's redesign), mode_switch_integer_to_spread failed with a largest phase error of 597 ps against its limit of two ring cycles (533 ps at 3.75 GHz), and the whole CI run failed on it. The error comes from the modulator's long runs at small fractions early in the ramp, shaped by the loop. On the present ring's fit the check passes, and the model bench reads 514 ps for the same pair at tt. The limit was not changed.
