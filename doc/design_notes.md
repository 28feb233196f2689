# Design notes

These notes keep what we measured while sizing the blocks, and every design failure we met with its cause and fix. Figures name the run that made them and come from the schematic unless marked otherwise.

## Modulator and co-simulation

The modulator is a single-bit second-order loop with two accumulators, both fed back by the output bit. Its output is y = 1 when the second accumulator is not negative, so the input appears one cycle late and the quantization error is shaped by (1 - z^-1)^2. The accumulators are 23 and 29 bits signed in units of 2^-20, that is ±4 and ±256, and they saturate instead of wrapping.

- The plan sized the second accumulator at about ±128. On the 4,000-cycle ramp from fraction 0 to 0.2 it reaches -132.3 (bit-true Python model in `tests/test_dsm2.py`), so we doubled it to ±256. That holds ramps up to about 14,700 cycles.
- Icarus reports `constant selects in always_*` as unsupported. We moved those selects into continuous assignments.
- A part-select of a signed value is unsigned, which would have zero-extended the first accumulator into the second. Explicit signed casts fix it, and the bit-true comparison catches it.
- An adc_bridge with in_low below in_high gives the digital side an unknown state between them, and Icarus counts 0 to x and x to 1 as two rising edges. With thresholds at 0.3 and 0.7 of vdd, 22 of 59 bits were wrong. Every bridge into d_cosim has in_low equal to in_high, and `tests/test_cosim.py` compares the co-simulated bits with plain Icarus.
- Only one Icarus d_cosim instance can live in one ngspice process ("This VVP simulation has already run and can not be reused"), and an Icarus instance beside a Verilator one crashed ngspice 45 in the loop deck. The loop therefore has exactly one d_cosim instance.

## Kit cell on the mod path

The mod bit reaches the divider through the kit's BUFx2 with its extracted parasitics.

- The kit's `.sp` netlist gives W as well as nfin, which the BSIM-CMG card rejects. signoff rewrites the kit cells for its own runs, and `cosim.kit_cell()` does the same for hand runs.
- At a 2 ps step the cell's 10 µΩ straps turn rounding into currents above the default abstol, so every time point took about 21 Newton iterations and the cell alone cost 5.9 s of CPU per 4 ns cycle. The loop deck runs with `abstol=1e-10`, which brings it to 0.54 s a cycle. That is still far below the pump's charge per cycle.
- Driving the kit buffer through a resistor made the operating point fail with the default solver. The loop drives it from the dac_bridge.

## Loop harness

The loop bench first closed on behavioural stand-ins: an XSPICE tri-state detector, an ideal pump of 15 × 2.5 µA, a phase-integrating oscillator of 1 GHz/V and a counting divider, with the real loop filter and the RTL modulator. At tt it settled in 131 ns with no slip and 88 ps rms of phase error in lock, close to the 93 ps that quantization alone gives. Those stand-ins were scaffolding and are not kept.

## Operating point of the whole core

- The operating point of pll_core failed at tt: Newton, gmin stepping, source stepping and the transient operating point all gave up on the detector's precharge stack (`Timestep too small; initial timepoint`). The dynamic nodes of the detector and the divider have no DC path, so the matrix is singular there. A transient operating point with a 2 ps step converged, but it ends after 1 ns, long before the 20 kHz vbias filter settles, and the ring then stayed stopped. The core decks run with `rshunt=1e10`, a 10 GΩ shunt on every node (35 pA at mid-rail, far below any current that matters here). With a 1 GΩ shunt the ring ran 2.4 % slower over the first 4 ns, and 100 GΩ did not converge.
