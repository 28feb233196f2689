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

## Oscillator and band bank

The ring has three current-starved stages. The NMOS foot of each stage is starved hard by a fixed branch on the filtered vbias (48 times the bias diode) in parallel with a small slvt vctrl branch, and the PMOS head is a 32-times copy of a common mirror whose gate is filtered near 1 MHz. The band bank is switch channel and junction capacitance only, binary 18, 36, 72 and 144 fins a stage, each far node bled to vss. The vbias filter is 2 MΩ with 4 pF (20 kHz), shorted in hold together with the mirror's filter resistor.

- The lightly starved first cut gave X = f(ff_cold)/f(ss_hot) of 1.59 at 0.2 V and 1.69 at vmid, and a span of 7.4 % at ss against 22.8 % at ff. Starving the NMOS side hard from the vbias mirror brought X to about 1.05.
- The first cut of the hard-starved ring with a half-size bank, loaded by clkbuf, its spine and the real divider, gave X = 1.060 (band 0) and 1.063 (band 15) at 0.2 V, and 1.090 and 1.086 at each corner's vmid. These figures use the osc bench's stand-in bias of 10 µA at every corner (see the last section).
- From (1 + s)(1 + 15 s/1.4) >= 1.29 X with X = 1.09 the span must be at least 0.034. We chose s = 0.040 at ss_hot, the corner with the smallest span, because a higher span keeps Kvco at ss above 0.6 GHz/V. The span is 0.065 to 0.073 at tt and 0.095 to 0.115 at ff.
- Kvco around vmid at bands 7 and 8 is 1.056 and 1.027 GHz/V at tt, 0.634 and 0.625 at ss_hot, 1.514 and 1.464 at ff_cold. The spread comes from the tuning device's own gm.
- A 4 fF ideal capacitor a node raised X from 1.11 to 1.33, because ideal capacitors follow cscale. The bank uses device capacitance only.
- A MOS capacitor with drain tied to source, or a switch in front of a floating ideal capacitor, broke the operating point. Each switch's far node has a bleed resistor of 0.3 to 2.4 MΩ.
- An lvt tuning device at 40n gave a Kvco spread of 2.6 to 3.2 and almost no gain at 0.2 V. An slvt device at 20n and a PMOS side at twice the NMOS current bring it to 2.4.
- The starting ring pushes charge onto its bias nodes, and with the filters active the frequency drifted 0.3 % in 80 ns at ff. The osc bench runs with hold = 1, which shorts both filters.

The osc bench (`signoff sim signoff/bamspreadclock.toml osc`, schematic, real divider as load) gives:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| band 15 at 0.2 V (GHz) | 3.375 | 3.220 | 3.377 |
| band 0 at vdd - 0.2 V (GHz) | 4.996 | 4.669 | 5.201 |
| least overlap of adjacent bands (% of step) | 166.8 | 49.9 | 302.8 |

## Divider

The divider is a TSPC 2/3 prescaler under a counter of seven prescaler cycles, with a swallow of nsel + mod extra input periods, so N = 14 + nsel and one more with mod. It has 90 devices. mod is sampled at the start of the last prescaler cycle, 68 ps before out rises at tt (50 ps at ff_cold, 96 ps at ss_hot), and a value set after rising edge k stretches the division that starts at edge k + 1. The divider bench counts every ratio from 14 to 19 with mod toggling, from a buffered source of real edges.

- The TSPC nodes hold charge and the operating point has no unique solution. Decks with the divider run with `rshunt=1e10`.
- The counter flop's output dipped by up to 0.3 V when it stayed high across a clock edge, so the toggle flop is clocked from the complementary output.
- With the data NMOS next to the output of a flop's last stage, charge sharing pulled a held-high output to 0.45 V as the clock fell. The clocked NMOS now sits next to the output.
- The retime latch loaded the node that clocks the toggle flop, so out moved by 1.26 ps when the sampled mod was 1. The latch has its own inverter, and the mod devices sit next to the swallow gate's output. The delay now differs by at most 0.03 ps between N and N + 1.
- A swallow decided at the end of the last prescaler cycle stretched the next division, so every change of nsel miscounted once. Every swallow state now lies in the first six cycles.
- The nsel0 decode needed a late-settling node and miscounted at 8.4 GHz at tt. It moved to the second cycle.
- The divider bench first set a breakpoint at every edge of a PWL pulse train and took 209 s. It now drives a tanh of a piecewise-linear phase, and each division's ratio comes from the interpolated input phase, because counting edges is ambiguous where out lands within picoseconds of an input edge.
- mod must be steady from 150 ps to 25 ps before out's rising edge (measured setup and hold of 20 ps at tt and 30 ps at ss_hot around the sampling edge). The co-simulated modulator changes mod about 47 ps after out rises.

## Detector

The detector has a dynamic flop on each side, with its data tied high, and a NAND of the two buffered outputs that resets both. The reset width comes from that loop alone, so there is no separate delay chain. It has 32 devices, mostly slvt at minimum length. Measured with `benches/pfd_check.py` (ref through 200 Ω with 20 ps edges, fb from an inverter, 0.3 fF on each output):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| reset width (ps) | 42.0 | 57.8 | 31.8 |
| ref to up, fb to dn (ps) | 23.5, 22.0 | 30.5, 29.9 | 18.9, 17.0 |
| net on-time at zero error (ps) | -1.55 | -0.67 | -1.98 |
| slope near zero | 1.010 | 1.019 | 1.006 |

- With ref low the latch had no DC path, and the operating point came out NaN. A weak keeper PMOS on the latch fixed it.
- The reset loop through the dynamic nodes still defeated gmin stepping. The detector's own bench runs with `gminsteps=0`.
- The first cut had a 66.5 ps reset width at tt, because a 2-fin buffer drove the pass gate, the complement inverter and the NAND, and three inverters followed the NAND. A 3-fin buffer, a 1-fin pass gate and a single inverter after the NAND gave 42 ps.
- All-lvt devices spread 1.88 over corners and put ss_hot at 62 ps. slvt spreads 1.82 and gives 31.8 to 57.8 ps.
- With fb high at DC the two slvt leakages balanced on the dn precharge node, the operating point had dn set, and the first ref edge paired with the next fb edge. An lvt precharge device lets the node leak low, so every input state starts in reset.
- With doubled wire loads the reset width is 67.7 ps at ss_hot. A corner spread of 1.82 cannot fit 30 to 60 ps at both wire loads, and we left the 1x design as it is.

## Pump, amplifier and bias

The pump steers permanently-on cascoded sources of (icp + 4) · Iu between vctrl and dump, and the dump amplifier (a two-stage Miller amplifier on its own 5 µA) holds dump at vctrl. The bias sets Iu = 2.49 µA from a Vgs/R loop on 65.8 kΩ, so Iu · R tracks the filter resistor within 3 %, and makes the ring bias from a device stack that does not use the resistor. `benches/pump_current.py` gives these errors against N · Iu over 0.2 V to vdd - 0.2 V, for N = 14 to 18 and both directions:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump current error | -0.99 to +1.14 % | -2.55 to +3.39 % | -0.89 to +0.52 % |
| DN less UP at vmid | +0.12 to +0.16 % | +0.43 to +0.48 % | +0.07 to +0.10 % |
| Iu · rscale (µA) | 2.489 | 2.419 | 2.538 |
| ring bias current (µA) | 10.07 | 8.42 | 14.17 |

- A single-device source rose 9 to 10 % in current from 0.2 to 0.5 V at every length from 40n to 320n, so the sources are cascoded.
- With lvt steering switches of 5 fins and a 10-fin pass gate the UP current fell 15 % at the top of the window. slvt switches of 8 fins, a 64-fin pass gate and low-density sources fixed it.
- Low-density lvt mains left the reference cascode about 0.1 V of headroom at ss_hot, and the mirrors ran 1.2 to 1.8 % high. rvt mains under lvt cascodes fixed it.
- The array drains sat 0.12 V above the unit diode at ss_hot (+4 to 5 %). An rvt unit diode and array with 0.6 kΩ in the reference leg fixed it without the droop that a larger resistor gave.
- With the amplifier's sink at 12 times its bias the output stage starved when sinking 38 µA at the bottom of the window. The sink is 16 times, and the output PMOS grew to 128 fins.
- The 8-fin power-down switch in the vmid divider dropped 15 mV. A 64-fin switch fixed it.
- A 10-fin hold switch took 320 ns to pull vctrl to within 1 mV of vmid at ss_hot. 24 fins take 210 ns. With the loop filter the settling is set by R1 · C1 (about 110 ns at tt and 160 ns at ss_hot).
- Trap integration alternates source branch currents between time points, so currents are measured in DC or as integrated charge.

## Operating point of the whole core

- The operating point of pll_core failed at tt: Newton, gmin stepping, source stepping and the transient operating point all gave up on the detector's precharge stack (`Timestep too small; initial timepoint`). The dynamic nodes of the detector and the divider have no DC path, so the matrix is singular there. A transient operating point with a 2 ps step converged, but it ends after 1 ns, long before the 20 kHz vbias filter settles, and the ring then stayed stopped. The core decks run with `rshunt=1e10`, a 10 GΩ shunt on every node (35 pA at mid-rail, far below any current that matters here). With a 1 GΩ shunt the ring ran 2.4 % slower over the first 4 ns, and 100 GΩ did not converge.

## Loop run and CPU

The loop bench finds its own band and vctrl at each corner by successive approximation on the band at vmid and interpolation of five control voltages, with the core's vctrl held by a source and the reference idle. It then runs the whole transistor core (221 devices of our own and the kit's BUFx2 on the mod path) for 600 ns in spread mode at N = 15 and k0 = 2^19, with mod from the RTL through d_cosim. The reference, a 20 ps-edged pulse through 200 Ω, is placed 0.5 ns ahead of the first fb edge of a 12 ns probe run from the same start.

| Corner | band, vctrl | settle_ns | slips | static offset, last 64 cycles | CPU of the 600 ns run |
|---|---|---|---|---|---|
| tt | 10, 0.381 V | 162.9 | 0 | -11.0 ps | 1,606 s (2.68 s/ns) |
| ss_hot | 2, 0.308 V | 164.9 | 0 | -10.4 ps | 1,626 s (2.71 s/ns) |
| ff_cold | none | not run | not run | | |

These come from the loop bench of a whole `signoff run` in CI, on the schematic; the static offsets are from `signoff sim` runs of the same decks. The loop run alone sits under the 30 CPU-minute budget, and the whole bench, with its band search and probe run, near it. The whole CI run took 31 minutes of wall time on 8 cores (76 CPU-minutes), with the three corners of each bench in parallel. The loop filter is R1 = 14.5 kΩ, C1 = 7.6 pF and C2 = 0.76 pF, sized for a closed-loop bandwidth of 7.8 MHz and a continuous-time phase margin of 56° (53° with the sampling delay) at the measured 0.96 GHz/V and 37 µA of pump current at tt. These loop figures are from a hand calculation, not from the model, which is not built yet.

## Ring bias over corners (open)

The osc and divider benches bias the ring with a stand-in, an ideal 10 µA into the bias block's diode device, at every corner. The bias block's own ring branch is a stack of diode devices, so it follows process: 10.07 µA at tt, 8.42 µA at ss_hot and 14.17 µA at ff_cold. With the real bias the ring at ff_cold runs about 1.3 times faster than the osc bench shows (band 15 at 0.45 V gave 4.66 GHz in the loop's own band search, against 3.6 GHz in the osc bench), and the loop bench finds no band for 3.875 GHz there. The corner spread X that sized the bank therefore leaves out most of the bias spread. The fix is to measure the ring with the bias block in the osc bench and either size the bank for the larger spread or make the ring branch track less. Until then the loop is judged at tt only.
