# CPU of CI with the loop-gain calibration

CI is held to 190 CPU-minutes on 8 cores and 105 minutes of wall time pinned to two cores. The run of ffcb605, before the calibration, took 134.6 CPU-minutes on 8 cores and 69.2 minutes on two. The calibration's steps were given budgets that summed to 180 CPU-minutes (design notes, Loop-gain calibration, CPU budget). The whole run is measured by `/usr/bin/time` around `.ci/run` on a fresh clone with an empty HOME, with nothing else on the machine.

## Runs

| Commit | What changed | CPU-minutes, 8 cores | Wall time | Verdict |
|---|---|---|---|---|
| 57b28fd | the calibration merged, rcal_unscaled as its fault | 250.2 (as `.ci/run` printed them) | 58.5 min | failed: the pump bench stopped at ff_cold_rhigh |
| 21d3a35 | a running pump run that fails its step made again at 5 ps; rcal_half as the fault | 221.2 | 37.4 min | `SIGNOFF OPEN`, 3 rows not built yet |
| 350590a, pinned to two cores | documents only on top of 21d3a35 | 230.0 | 118.9 min | `SIGNOFF OPEN`, 3 rows not built yet |
| 8312e1a | a last start for a ring deck without an operating point, taken at no corner of the five | 247.8 | 41.8 min | `SIGNOFF OPEN`, the figures of 21d3a35 line for line |
| 3ace6bb | documents and one RTL comment on pd | 203.1 (from bash's `time`) | 34.7 min | `SIGNOFF OPEN`, 3 rows not built yet, 6 of 6 faults |
| aacaa83, pinned to two cores | documents only on top of 3ace6bb | 196.3 (from bash's `time`) | 101.6 min | `SIGNOFF OPEN`, the figures of 3ace6bb line for line, 6 of 6 faults |

The first run was the CI of the landing and the others were ours on this machine. The last one repeated the figures of 21d3a35 exactly with 12 % more CPU, so the machine's own speed moves the figure by that much. The second took 28.9 CPU-minutes less, nearly all of it in the faults phase, where the half-value fault stops the model bench after the nominal netlist at every corner (656 CPU-seconds in all, against about 33 CPU-minutes for the unscaled fault).

## Where the minutes went

Against ffcb605 the run of 21d3a35 grew by 86.6 CPU-minutes (design notes, CI run time, for each bench a corner):

- The core's transistor runs (loop, cycles, cancel and the up_dn_swap fault) took about 90 CPU-minutes. The core went from 460 to 544 transistors, and ngspice spends nine tenths of a run in the devices' loads, so each of those runs costs about a quarter more (23 % on 14 ns of the cycles deck).
- The pump bench's spur and zero-charge runs at trim codes 4 and 104 took 12.5 CPU-minutes, against the 5 budgeted.
- The model bench grew by about 15 CPU-minutes, 65 to 123 s a corner over its budget: the seeds' rings at their levels, the pump at every code used and the noise deck at each channel's trim.
- On the day of the second run, eight copies of one core deck at once took 36 % more CPU each than one alone, where the record of ffcb605 gives 10 %. Every bench of the run paid that.

## What was not done

These would take the run under 190 CPU-minutes on 8 cores, and none is built:

- A core with fewer transistors in its static parts. The bias block's trim takes 37, of them 14 in its inverters, which a trim driven in both polarities by the logic would drop.
- The trim's ends in the pump bench at the worst seed alone, or the low end left out. In the run of 21d3a35 code 4 read 0.6 to 8.5 dB below code 40 at every corner, on the nominal netlist and at the worst seed alike, and code 104 at the worst seed set reference_spur at all five. Either would leave a configuration out of the bench that the trim's reach asks for, so it was not taken.
- Fewer mismatch seeds in the model bench's DAC transfer, whose 20 seeds take 84 s a corner.

Pinned to two cores the run of 350590a took 118.9 minutes, over the 105 held to and near the 120 that any machine must end within. The pinned run of aacaa83 took 101.6 minutes, within 105, on a day when the 8-core run also read less (203.1 CPU-minutes), so the margin rests on the machine's speed. The machine ran slower during it than during the 8-core run (design notes, CI run time), but even at the 8-core run's own CPU two cores would take about 111 minutes, so the 2-core limit is missed as well.
