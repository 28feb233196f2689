# bamspreadclock datasheet

## Overview

bamspreadclock is a spread-spectrum clock generator for the PHY of a wide stacked-memory interface. It is a charge-pump PLL that multiplies a 250 MHz reference to 3.5 to 4.5 GHz on the ASAP7 predictive FinFET models. A single N/N+1 divider with an embedded prescaler is dithered by a single-bit second-order delta-sigma modulator, and a triangular profile sweeps the fraction for a 0.5 % down-spread. The oscillator is a three-stage current-controlled CMOS ring on a shared virtual ground, whose fixed and tuning sinks take their currents from the same Vgs/R reference as the pump, with a 4-bit bank of slvt gate capacitors behind PMOS switches. After every band search a level source holds the filter at two levels, the logic counts the ring's output at each, and a 7-bit trim of the pump's unit current is set from the difference, so that the loop's bandwidth holds to 8 MHz ±25 % over bands, channels and corners. A DAC beside the pump cancels the charge that the modulator's quantization puts on the filter in each reference cycle, and a comparator on the filter calibrates its gain. The control logic (`sscg_ctrl`) powers up the loop, picks the ring's band by a counted search, calibrates the loop gain, detects lock, ramps the ratio for mode switches and drives the cancellation DAC.

The analog core (`pll_core`) contains the phase-frequency detector, the current-steering pump with its dump amplifier, the passive filter, the level source (`vcal`) that drives vctrl and the filter's zero node during the calibration, the quantization-noise cancellation DAC (`qdac`) and its sense comparator (`qsense`), the ring, the divider, the bias block with the pump's unit trim and the output buffer with its 20 fF spine. The analog core is pre-layout, and every analog block is a hand-written SPICE subcircuit. The logic is synthesisable SystemVerilog, routed by the stock OpenROAD flow of the kit and timed at its slow and fast corners (Logic implementation).

```
 ref ──►┌─────┐ up, dn ┌──────────┐         ┌─────┐  vctrl                ┌─────┐ ring  ┌────────┐
        │ pfd ├───────►│ cp       ├──┬─────►│ lpf ├──┬───────┬───────────►│ vco ├──┬───►│ clkbuf ├──► clk_out, 20 fF spine
  ┌────►└─────┘        │ + cp_amp │  │      └──▲──┘  │       │            └──▲──┘  │    └────────┘
  │ fb                 └────▲─────┘  │   vzero │     │       │               │     │    bias: iu (7-bit trim), ical,
  │                         │        ▲         │     ▲       ▼               │     │    iamp, vbias, vmid
  │                         │     ┌──┴───┐ ┌───┴─────┴─┐ ┌───┴─────────┐     │     │
  │        ref, iu, hold ───┼────►│ qdac │ │ vcal      │ │ qsense      │     │     │
  │                         │     └──▲───┘ └───▲───────┘ └─┬───────▲───┘     │     │
  │   ┌──────────────────┐  │        │         │           │       │         │     │
  └───┤ div  N/N+1       │◄─┼────────┼─────────┼───────────┼───────┼─────────┼─────┘
      │ prescaler, retime│  │ icp,   │ code,   │ hold,     │ sign  │ sample, │ band, hold
      └──▲────────▲──────┘  │ hold,  │ sign    │ cal_low,  │       │ compare │
     nsel│     mod│         │ trim   │         │ cal_high  │       │         │
         │        │  ┌──────┴────────┴─────────┴───────────▼───────┴─────────┴───┐
         └────────┴──┤ sscg_ctrl                                                 │◄── clk_ref, clk_fb, register bus
                     └───────────────────────────────────────────────────────────┘
```

The trim code drives the bias block, whose output iu sets the unit current of the pump and of the DAC.

| Parameter | Value |
|---|---|
| Reference | 250 MHz |
| Output | 3.5 to 4.5 GHz, f_out = (N + k/2^20) · f_ref, N = 14 to 18 |
| Spread | 0.5 % triangular down-spread at 31.25 kHz |
| Supply | 0.7 V ±5 % |
| Temperature | -40 to 125 °C |
| Power at tt | 2.280 mW, whole core in integer mode at 4.5 GHz (schematic, cycles bench of the CI run of 21d3a35 named under Results) |

The analog figures are judged at five corners: tt (0.70 V, 25 °C), ss_hot (0.665 V, 125 °C, ideal resistors and capacitors 20 % high), ff_cold (0.735 V, -40 °C, 20 % low), and ss_hot_rlow and ff_cold_rhigh, which set the resistors and capacitors 20 % against the process (ss at 125 °C with them 20 % low, ff at -40 °C with them 20 % high). The transistor loop's rows are judged at the first three. The figures of the CI run of ffcb605 at each corner, each marked schematic or model, are in the results section below, and the calibrated loop's under Loop-gain calibration.

## Pins

### Analog core

The ports are those of `.subckt pll_core` in `spice/pll_core.sp`. Every control input is a CMOS level between vss and vdd, driven by `sscg_ctrl`.

| Pin | Direction | Width | Domain or level | Function |
|---|---|---|---|---|
| ref | in | 1 | 250 MHz clock, CMOS | reference into the detector |
| pd | in | 1 | static, CMOS | high powers down the bias block and turns off vmid. It does not stop the ring, whose tuning sink follows vctrl, and vctrl is not held low while pd is high |
| hold | in | 1 | static, CMOS | high steers both pump currents to dump, lets the level source drive vctrl and the filter's zero node (vzero), keeps the DAC from firing and shorts the ring's bias filter. Low releases both filter nodes |
| band3 to band0 | in | 4 | static, CMOS | ring band, 0 fastest and 15 slowest, each bit switching a binary-weighted MOS capacitor onto every stage |
| icp3 to icp0 | in | 4 | static, CMOS | pump current (icp + 4) · t · Iu, with Iu = 2.50 µA at tt and t set by the trim |
| trim6 to trim0 | in | 7 | static, CMOS | pump unit trim c, 0 to 127. iu, and with it the unit of the pump and of the DAC, is t = (40 + c)/80 of its value at code 40 |
| cal_low | in | 1 | static, CMOS | with hold high, the level source holds vctrl and vzero at vmid − ΔV |
| cal_high | in | 1 | static, CMOS | with hold high, the level source holds them at vmid + ΔV, and at vmid while cal_low and cal_high are low |
| nsel2 to nsel0 | in | 3 | static, CMOS | divide ratio 14 + nsel |
| mod | in | 1 | fb, CMOS | one more input period in a division, retimed inside the divider |
| dac5 to dac0 | in | 6 | ref falling edge, CMOS | magnitude of the cancellation DAC's code, 0 to 63 LSB, fired in the next high phase of ref |
| dac_sign | in | 1 | ref falling edge, CMOS | 1 sinks the DAC's charge from vctrl (as dn), 0 sources it (as up) |
| sense_sample | in | 1 | ref falling edge, CMOS | high zeroes the sense comparator, its fall holds vctrl |
| sense_compare | in | 1 | ref falling edge, CMOS | its rise starts the decision, high keeps it on sense_sign, low resets the latch |
| sense_sign | out | 1 | CMOS, valid while sense_compare is high | 1 when vctrl rose across the hold window |
| fb | out | 1 | divider output, CMOS | feedback into the detector and clk_fb of `sscg_ctrl` |
| clk_out | out | 1 | ring frequency, CMOS | buffered ring output, with the 20 fF spine inside `pll_core` |
| vdd | supply | 1 | 0.7 V ±5 % | supply |
| vss | supply | 1 | 0 V | ground |

mod must be steady from 150 ps to 25 ps before the rising edge of fb. A value set after rising edge k stretches the division that starts at edge k + 1. nsel is first read at least four input periods after a division starts, so a change made just after fb rises counts from that division on.

The DAC's code and sign must be steady from before ref rises until 25 ps after ref falls, because the DAC's pulse ends up to 16 ps after the fall and its zero detector reads the code before ref rises (qdac bench). `sscg_ctrl` launches them on ref's falling edge, with 800 ps of output delay in its constraints. sense_sign is decided 0.68 ns (ff_cold) to 1.25 ns (ss_hot) after sense_compare rises, and the logic takes it into a flop at the clk_ref rising edge 2 ns after the rise, before any logic reads it. Its constraint is an input delay of 1,350 ps after clk_ref's falling edge.

trim, cal_low and cal_high move only while hold is high, so the trim is static whenever the loop is closed. `sscg_ctrl` launches them on clk_ref with 800 ps of output delay in its constraints. sscg_ctrl never raises cal_low and cal_high together.

### Control logic

The ports are those of `module sscg_ctrl` in `rtl/sscg_ctrl.sv`.

| Pin | Direction | Width | Domain | Function |
|---|---|---|---|---|
| clk_ref | in | 1 | clock | reference, 250 MHz |
| clk_fb | in | 1 | clock | divider output (fb) |
| reset | in | 1 | asynchronous | reset, active high |
| address | in | 3 | clk_ref | register address |
| write_data | in | 32 | clk_ref | write data, taken with write |
| write | in | 1 | clk_ref | write strobe, one cycle a write |
| read_data | out | 32 | clk_ref | register at address, combinational |
| band | out | 4 | clk_ref | ring band, 0 fastest |
| icp | out | 4 | clk_ref | pump current code, N - 4 |
| trim | out | 7 | clk_ref | pump unit trim code (trim6 to trim0), moves only while hold is high |
| nsel | out | 3 | clk_fb | divide ratio, N - 14 |
| hold | out | 1 | clk_ref | hold of the pump, level source and ring |
| pd | out | 1 | clk_ref | power-down of the bias block |
| mod | out | 1 | clk_fb | modulator bit |
| cal_low | out | 1 | clk_ref | level source at vmid − ΔV, only while hold is high |
| cal_high | out | 1 | clk_ref | level source at vmid + ΔV, only while hold is high |
| dac_code | out | 6 | clk_ref falling edge | magnitude of the cancellation DAC's code (dac5 to dac0) |
| dac_sign | out | 1 | clk_ref falling edge | 1 sinks the DAC's charge from vctrl |
| sense_sample | out | 1 | clk_ref falling edge | sense comparator zeroes while high, holds from its fall |
| sense_compare | out | 1 | clk_ref falling edge | sense comparator decides at its rise |
| sense_sign | in | 1 | clk_ref | comparator decision, taken into a flop at the clk_ref rising edge 2 ns after sense_compare rose |
| lock | out | 1 | clk_ref | sequencer locked (STATUS.lock) |
| lol | out | 1 | clk_ref | lock lost since lol was last cleared (STATUS.lol) |
| cal_fail | out | 1 | clk_ref | band search, calibration or lock failed (STATUS.cal_fail) |

After reset the outputs are band 8, icp 11, trim 40, nsel 1, hold, pd, sense_sample and sense_compare high, dac_code 0, and mod, cal_low, cal_high, dac_sign, lock, lol and cal_fail low. Every flop has an asynchronous reset, so the fb domain comes out of reset known although clk_fb is still while pd is high. The fastest clk_fb period in a band search is about 1.5 ns.

The logic has these clock crossings:

| Signal | From, to | Scheme |
|---|---|---|
| reset | pin to both clocks | asserted asynchronously, released through two flops of each clock |
| pd | clk_ref to clk_fb | holds the fb domain in reset, released through the same two flops |
| channel (26 bits) | clk_ref to clk_fb | request and acknowledge toggles, each through two flops, data held while they differ |
| spread enable | clk_ref to clk_fb | two flops, gated by the channel's sweep bit |
| fb edge counts | clk_fb to clk_ref | Gray code through two flops, one counter for the search and the calibration and one for lock |
| mod and the cancel logic's residue | clk_fb to clk_ref | taken on clk_ref's falling edge while locked, when both have stood still for at least 1.5 ns, and zeros outside lock |

The Gray counts need a bus skew below one clk_fb period from their flops into the first synchronizer stage, and the cancel logic's capture flops have the same bound in the constraints. In the one or two lock windows before a loss of lock is seen, a capture can be metastable and one DAC code wrong. The ref side never waits on clk_fb except for its next send on the channel, so a stopped ring cannot hang the logic.

## Registers

The register block sits on clk_ref. It leaves reset on the second clk_ref edge after reset falls, and writes in those two cycles are lost. A write takes one cycle of write with address and write_data. read_data shows the register at address at all times.

| Address | Name | Bits | Field | Reset | Access | Description |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | 0 | RW | 1 starts the sequence, 0 returns the sequencer to off (pd and hold high) from any state |
| 0 | CTRL | 1 | spread | 0 | RW | triangular down-spread of a fractional channel, not used in integer mode |
| 0 | CTRL | 2 | mode | 0 | RW | 1 fractional (N + k/2^20), 0 integer (N) |
| 0 | CTRL | 3 | pair | 0 | RW | the channel switches between integer N and fractional N + k with the loop closed |
| 0 | CTRL | 31:4 | | 0 | reserved | reads 0, a write of 1 is refused |
| 1 | NINT | 4:0 | N | 15 | RW | integer part of the ratio, 14 to 18 |
| 1 | NINT | 31:5 | | 0 | reserved | reads 0, a write of 1 is refused |
| 2 | FRAC | 19:0 | k | 0 | RW | fraction in units of 2^-20 |
| 2 | FRAC | 31:20 | | 0 | reserved | reads 0, a write of 1 is refused |
| 3 | STATUS | 0 | lock | 0 | RO | sequencer in the locked state |
| 3 | STATUS | 1 | lol | 0 | RW1C | set when a held lock is lost, cleared by writing 1 |
| 3 | STATUS | 2 | cal_fail | 0 | RO | sequencer in the failed state |
| 3 | STATUS | 3 | refused | 0 | RW1C | set by a refused write, cleared by writing 1 |
| 3 | STATUS | 6:4 | state | 0 | RO | sequencer state (table below) |
| 3 | STATUS | 7 | trim_limit | 0 | RO | the last calibration's code was clamped at 0 or 127 (127 where D ≤ 0), cleared when a calibration starts |
| 3 | STATUS | 11:8 | band | 8 | RO | band applied to the ring, the trial band during a search |
| 3 | STATUS | 31:12 | | 0 | RO | reads 0 |
| 4 | CANCEL | 0 | enable | 1 | RW | cancellation DAC and its gain calibration run while set, in lock with hold low |
| 4 | CANCEL | 1 | freeze | 0 | RW | holds the gain, the code keeps running |
| 4 | CANCEL | 3:2 | | 0 | reserved | reads 0, a write of 1 is refused |
| 4 | CANCEL | 7:4 | step | 4 | RW | LMS step in 1/16 of a gain LSB a decision, 0 to 15 |
| 4 | CANCEL | 31:8 | | 0 | reserved | reads 0, a write of 1 is refused |
| 5 | GAIN | 8:0 | G | 256 | RW | read: the DAC's gain word, gain G/256; write: a gain preset, 128 to 384 |
| 5 | GAIN | 15:9 | | 0 | reserved | reads 0, a write of 1 is refused |
| 5 | GAIN | 16 | limit | 0 | RO | set when a step of the DAC's gain calibration lands on a limit, cleared by a preset, a write of 1 is refused |
| 5 | GAIN | 31:17 | | 0 | reserved | reads 0, a write of 1 is refused |
| 6 | TRIM | 6:0 | code | 40 | RW | read: the trim code applied to the pump; write: the forced code |
| 6 | TRIM | 7 | force | 0 | RW | each calibration applies the forced code in place of the computed one while set |
| 6 | TRIM | 15:8 | | 0 | reserved | reads 0, a write of 1 is refused |
| 6 | TRIM | 25:16 | D | 0 | RO | count difference of the last calibration, two's complement, saturated at −512 and 511, a write of 1 is refused |
| 6 | TRIM | 31:26 | | 0 | reserved | reads 0, a write of 1 is refused |
| 7 | | 31:0 | | 0 | reserved | reads 0, every write is refused |

STATUS therefore reads 0x800 after reset, CANCEL 0x41, GAIN 0x100 and TRIM 0x28.

| State code | State | pd | hold |
|---|---|---|---|
| 0 | off | 1 | 1 |
| 1 | hold | 0 | 1 |
| 2 | search | 0 | 1 |
| 3 | lock wait | 0 | 0 |
| 4 | locked | 0 | 0 |
| 5 | failed | 0 | 1 |
| 6 | calibrate | 0 | 1 |

The output frequency is

f_out = (N + k/2^20) · f_ref

in fractional mode and N · f_ref in integer mode, with N from NINT and k from FRAC. One step of k is f_ref/2^20 (238.4 Hz at 250 MHz).

A write to CTRL, NINT or FRAC is checked against the channel it would make, in which the other two registers keep their values. It is accepted only if all of these hold:

- No bit above the written field is set.
- NINT is 14 to 18.
- FRAC is 0, or 104,858 to 943,718 (0.1 to 0.9 of 2^20), and a non-zero FRAC needs NINT 17 or less.
- mode or pair needs a non-zero FRAC.
- With spread and a non-zero FRAC, FRAC less the spread depth round((NINT · 2^20 + FRAC)/200) is at least 104,858. The logic checks this without a divider as NINT · 2^20 + FRAC + 100 ≤ 200 · (FRAC - 104,858) + 199.

FRAC is checked in integer mode as well, although it is not used there. A refused write changes no register, sends nothing to the fb domain and sets STATUS.refused. Because each write is checked on its own, the order of writes matters. For example, a move from integer 18 to fractional 17.5 takes NINT first, then FRAC, then CTRL, and mode and pair must be cleared before FRAC is set to 0.

A write to STATUS is never refused. Bit 1 clears lol and bit 3 clears refused, and the other bits are ignored. A loss of lock in the same cycle as a clear leaves lol set.

CANCEL, GAIN and TRIM are not part of the channel, so a write to them never restarts the sequencer and sends nothing to the fb domain. A CANCEL write is accepted when bits 3:2 and 31:8 are 0. A GAIN write is accepted when bits 31:9 are 0 and G is 128 to 384 (0.5 to 1.5), and it loads G at the next clk_ref edge and clears the limit flag, in any state and also while frozen. A refused CANCEL, GAIN or TRIM write changes no register and sets STATUS.refused, as a refused channel write does.

A TRIM write is accepted when bits 31:8 are 0. It moves no pin. The force bit and the forced code reach the pump at the next calibration, in its wait at vmid, so the trim never moves with the loop closed. A forced code is therefore applied by writing TRIM and then starting a calibration, by a new channel or by setting enable. While force is set the calibration still counts both windows, and D and STATUS.trim_limit report the counted result. D keeps its value through a calibration that fails on a window without an fb edge, and so does the applied code.

## Modes

| Mode | CTRL.mode, CTRL.spread | NINT | FRAC | Ratio | Output at 250 MHz |
|---|---|---|---|---|---|
| Integer | 0, either | 14 to 18 | not used | N | 3.5, 3.75, 4.0, 4.25, 4.5 GHz |
| Fixed fraction | 1, 0 | 14 to 17 | 104,858 to 943,718 | N + 0.1 to N + 0.9 | 3.525 to 3.725 GHz at NINT 14, up to 4.275 to 4.475 GHz at NINT 17 |
| Spread | 1, 1 | 14 to 17 | FRAC less the depth at least 104,858, FRAC at most 943,718 | N + k/2^20 at the top of the triangle, swept 0.5 % down | tops in the table below |

In integer mode the modulator is off and mod stays low. In both fractional modes the modulator runs. In spread mode the triangle starts at the nominal fraction (the top, the nominal frequency), falls by round((N · 2^20 + k)/200) units of 2^-20, which is 0.5 % of the ratio, over 4,000 fb cycles and rises back over the next 4,000. The period of 8,000 fb cycles is 32 µs (31.25 kHz) with the loop locked.

The depth check leaves these nominal frequencies for spread mode, with gaps near each multiple of 250 MHz:

| NINT | Least FRAC | Nominal output |
|---|---|---|
| 14 | 179,154 | 3.5427 to 3.7250 GHz |
| 15 | 184,423 | 3.7940 to 3.9750 GHz |
| 16 | 189,693 | 4.0452 to 4.2250 GHz |
| 17 | 194,962 | 4.2965 to 4.4750 GHz |

### Entering and leaving a mode

A channel is entered by writing NINT, FRAC and CTRL. While the loop is enabled, every accepted write that changes NINT, FRAC or pair is a new channel, which sends the sequencer back to hold and runs a new band search and calibration. In spread mode a new channel parks the triangle at once, so the search and lock run on the new channel's fraction, and the triangle starts again from the new channel's top at release.

- **Spread on and off.** In lock wait and locked, a change of CTRL.spread never searches or calibrates again, so band and trim are kept. Spread starts with the triangle at its top, and when spread is turned off the triangle runs on to its top before it parks, so the loop never sees a step. In hold, search, calibrate or failed, a spread change restarts hold.
- **Integer and fractional with pair.** When pair is set, the band search aims at the middle of the pair (FRAC/2), so the band holds both frequencies. In the locked state a change of CTRL.mode keeps the band and the trim and moves the ratio by a ramp with the loop closed. In lock wait a mode change restarts hold.
- **Mode change without pair.** This is a new channel and runs a new band search and calibration.

The ratio ramp runs on clk_fb. A ramp first lets a running triangle finish at its top, divides the distance by 4,000 and then steps the fraction for 4,000 fb cycles (16 µs with fb at 250 MHz), landing on the new fraction with no residue. The modulator runs through the ramp and stops at its end in integer mode. Out of integer mode the triangle starts once the ramp has ended. At search and release the fraction steps at once.

## Start-up sequence and timing

The times below are the RTL's counts at 250 MHz (4 ns a clk_ref cycle).

| Step | clk_ref cycles | Time |
|---|---|---|
| register block out of reset | 2 | 8 ns |
| hold, with the ring running | 128 | 0.512 µs |
| hold limit, ring stopped | 2,000 | 8 µs |
| band search, five windows of 16 + 128 | 720 | 2.88 µs |
| calibration, CAL_SETTLE and CAL_WINDOW at each level (2 × (128 + 640)) and CAL_SETTLE back at vmid (128) | 1,664 | 6.656 µs |
| alignment wait before release | 0 to 256 | 0 to 1.024 µs |
| lock detection, an anchor window and 16 windows of 64 | 1,088 | 4.352 µs |
| lock timeout after release | 2,000 | 8 µs |
| enable to lock, hold, search, calibration, alignment and lock detection | 3,600 to 3,856 | 14.4 to 15.42 µs |

1. **Reset.** reset is asynchronous and active high. It puts the sequencer in off with pd and hold high, and the fb domain stays in reset while pd is high.
2. **Enable.** With CTRL.enable set, the sequencer takes the channel and enters hold. pd falls and the bias block starts, while hold keeps the pump on dump, the level source holds vctrl and vzero at vmid and the ring's bias filter is shorted. The fb domain leaves reset on the second clk_fb edge. icp is set to N - 4 and nsel to N - 14, and the trim keeps its last code (40 after reset).
3. **Hold.** Hold lasts 128 clk_ref cycles in which the search's fb counter has moved within the last four cycles, so a search never starts on a ring that is still stopped. After 2,000 cycles in hold the search starts anyway, and it then finds no fb edge.
4. **Band search.** The divider divides by the middle of the range that the channel holds without a new search, so the fb count of a band on target is 128 in every channel. The search fraction is 0 for an integer channel (modulator off), FRAC/2 for a pair, FRAC for a fixed fraction, and FRAC less half the spread depth in spread mode. Each of five windows waits 16 cycles for the ring and counter to follow the band, then counts fb edges over 128 cycles. One count is 0.78 % of frequency. The search starts at band 8, and windows 1 to 4 test bits 3 to 0 by successive approximation, keeping a bit while the count is 128 or more (the ring still too fast). The fifth window counts the end code's slower neighbour, or band 0 itself where no bit was kept, and the count nearer 128 wins.
5. **Calibration.** With hold still high and the divider still at the search ratio, cal_low puts vctrl and vzero at vmid − ΔV. fb edges are counted over CAL_WINDOW (640 cycles) once the level has had CAL_SETTLE (128 cycles), then cal_high does the same at vmid + ΔV. Both then return to vmid for 128 cycles. The trim code is computed from the two counts in 20 cycles of that wait and applied at once, so the pump's unit current has the rest of the wait to settle. Loop-gain calibration gives the arithmetic.
6. **Alignment.** The release then waits for a reference cycle in which the fb count moved by 0 or 2. Such a cycle marks an fb edge passing a ref edge, where the detector, running in hold, has just slipped, so the loop starts from a small phase error with a whole beat of the ring against the reference ahead of it. The wait ends after 256 cycles in any case.
7. **Release.** hold falls, the level source releases vctrl and vzero, the ratio steps to the channel's own fraction and the lock detector is armed. In spread mode the triangle starts from its top.
8. **Lock.** Every clk_ref cycle adds the fb edges it saw less one to a phase, which is summed over windows of 64 cycles. Lock is claimed when the 16 windows after an anchor window each sum to within 64 of the anchor's sum (a window mean within one count in 1,024 cycles, 0.098 %). Steady frequency errors of 0.3 % and 0.65 % are not claimed as lock (logic bench). Since the count is an integer, an error below about 0.19 % can pass at some start phases; it then drifts two counts, loses lock, and its second loss fails. STATUS.lock and the lock pin then go high.
9. **Loss of lock.** A locked window whose sum moves 128 or more from the anchor (a mean of two counts), or a saturated phase, loses lock. A stopped clk_fb drops lock within two windows. The sequencer then sets lol, returns to hold and runs a new search and calibration on the same channel. A second loss since the channel was captured goes to failed with cal_fail and no new search.
10. **Failure.** cal_fail is raised when a search or calibration window sees no fb edge, when the winning band ends more than 8 counts (6.25 %) from 128, when lock is not seen within 2,000 cycles (8 µs) of release, or at the second loss of lock since the channel was captured (a write that changes the channel, or enable set again, clears the count). After a band that misses by more than 8 counts, or a calibration window without an fb edge, the loop is never released, so hold stays high and the trim keeps its code. The failed state is left by a new channel or by clearing enable.

A count difference out of the trim's reach is no failure. Where round(K/(D·N)) − 40 falls below 0 or above 127, or D is 0 or less, the code clamps at 0 or 127 (127 where D ≤ 0), STATUS.trim_limit is set and the sequence goes on to release and lock.

The model bench runs the RTL closed around the event model from reset release, with the register writes and the latency of the synchronizers, and the calibration counts the event model's own fb edges at the levels measured on the corner's level source. The cold start is the longest over its channels, from reset release to lock asserted, from `signoff sim signoff/bamspreadclock.toml model --corner CORNER --out build/runs/m6.CORNER` on a8456a7 (model):

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| cold start (µs, at most 20) | 15.28 | 15.50 | 14.75 | 15.50 | 15.51 |

The longest at ss_hot is integer 17 (15.501 µs), in the same run:

| Step | Starts at (µs) | clk_ref cycles |
|---|---|---|
| hold, 128 cycles of a running ring | 0 | 142 |
| band search, five windows of 16 + 128 | 0.569 | 722 |
| calibration, both levels and back to vmid with the trim applied | 3.457 | 1,664 |
| alignment wait, ended at its limit | 10.113 | 258 |
| release | 11.145 | |
| loop settled | 11.593 | |
| lock asserted | 15.501 | 1,089 from release |

Lock is asserted 17 lock windows after release, so the lock detector sets the cold-start time. The spread channel at ss_hot waited 4 cycles for alignment and locked at 14.485 µs.

## Loop-gain calibration

The ring's gain rises with its frequency and moves with band and corner, and the pump's unit current and the filter's resistor move with the corner. At a fixed pump unit the loop's bandwidth therefore ran from 5.33 to 13.50 MHz over the five corners, the channels and 20 mismatch seeds (table below). After every band search the logic measures the ring's gain at the channel's own band and trims the pump's unit current against it.

### Trim arithmetic

The two counts are taken over W = 640 reference cycles at the search ratio R, with vctrl at vmid − ΔV and at vmid + ΔV. Their difference is

D = count_high − count_low = 2 · Kvco · ΔV · W/(R · f_ref),

with Kvco the ring's gain in Hz/V over the two levels at its band. The pump delivers t · N · Iu, and the loop's gain follows t · N · Iu · R1 · Kvco/R. ΔV is Iu · Rcal with Rcal of the filter's kind, so t · N · D follows the loop's gain, and a trim of t = K/(80 · D · N) leaves a loop gain in which the unit current, the resistor spread, the ring's gain and the ratio cancel. `rtl/gain_trim.sv` computes

c = round(K/(D · N)) − 40,

rounded half up and clamped to 0 to 127, with N = NINT. It takes the quotient of 2K + D · N and 2 · D · N by restoring division, one quotient bit a clk_ref cycle, in 20 cycles. K carries one factor for each kind of channel, taken from the captured channel, for what the count does not see, such as the bend of the ring's curve between the counted levels and the lock point, and the two ends of a pair about the middle ratio at which the pair is counted.

| Channel kind | K |
|---|---|
| integer (no mode, no pair) | 105,627 |
| fixed fraction | 112,355 |
| spread | 113,979 |
| pair | 106,040 |

Each K is the one that leaves its kind's least bandwidth above 6 MHz and its most below 10 MHz equally far in ratio, over every corner, seed and count pair, as near as whole codes allow. `python3 benches/calibration_budget.py --prefix m5` gave them from model bench runs of 8a8d5e6 (tt of f010c29), and the same script gives them back from the runs of a8456a7 below.

The calibration follows every band search, so enable, a channel load and the restart after a loss of lock all recalibrate. Spread on and off and the ratio ramps of a pair stay in locked, so they keep both band and trim, and the integer end of a pair runs at the code counted at the pair's middle ratio.

### Level source

The level source (`spice/vcal.sp`) is a two-stage amplifier that holds its inverting input at vmid, with Rcal (30 kΩ, an ideal resistor of the filter's kind) from its output to that input. A fixed source of Iu and two switched sinks of Iu sit on the input, so the output is vmid − Iu · Rcal with cal_low, vmid with neither and vmid + Iu · Rcal with cal_high, and ΔV = Iu · Rcal, 75 mV nominal at tt. The difference between the two levels rests on the two sinks alone, which copy the unit diode as the pump does. The level current comes from ical, an 8 Iu copy of the bias block's reference that the trim does not touch, so ΔV does not follow the trim. ΔV follows Iu · rscale, as Iu · R1 does.

While hold is high, a 48 + 48-fin transmission gate drives vzero (C1) and a 12 + 12-fin one drives vctrl, so neither level settles through R1. While hold is low both gates are off, the input switch takes ical off, the amplifier's bias is cut and an 8-fin switch holds the output at vmid, so the block draws only leakage.

Schematic, 1x wire loads, `python3 benches/level_source.py` on 6ed00f3 (benches/vcal.sp with the bias block and the filter):

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| vmid − ΔV, vmid, vmid + ΔV (V) | 0.2754, 0.3504, 0.4253 | 0.2654, 0.3323, 0.3992 | 0.2895, 0.3685, 0.4477 | 0.2541, 0.3302, 0.4064 | 0.2959, 0.3694, 0.4430 |
| ΔV (mV), the same at trim codes 4 and 104 to 0.14 % | 74.94 | 66.87 | 79.08 | 76.19 | 73.59 |
| least margin to the control window (mV) | 74.7 | 65.4 | 87.3 | 54.1 | 92.0 |
| time to 1 % of ΔV on both nodes: entry from 0.2 V, to the low level, to the high level, back to vmid (ns) | 144, 139, 124, 138 | 186, 260, 214, 257 | 96, 72, 71, 71 | 120, 117, 129, 117 | 213, 156, 157, 152 |
| supply in hold (µA), released (nA) | 123.3, 82 | 96.5, 3,601 | 162.1, 7.5 | 159.6, 3,608 | 103.0, 7.5 |
| released, drawn from vctrl and vzero within 0.1 V of vmid, and at worst over the window (pA) | 75, 113 | 272, 542 | 101, 180 | 277, 548 | 101, 181 |

Every level settles within 260 ns, half of CAL_SETTLE (512 ns). The steps down overshoot by 2.0 to 3.0 % of their size, so the 1 % settling is the overshoot's return. Released at 125 °C the block draws 3.6 µA of its output stage's leakage through the holding switch into vmid, which serves nothing while hold is low. The 0.28 nA drawn from the filter at ss_hot would move the lock point by about 0.04 ps against a 30 µA pump.

### Pump trim

The bias block copies its 80-fin reference into iu through a base of 40 fins, always on, and seven legs of 1, 2, 4 to 64 fins at the reference's density, each on its own source resistor and behind a drain switch of its own size. iu therefore carries t · 8 · Iu with t = (40 + c)/80, from 0.5 at code 0 to 2.0875 at code 127, in steps of 1/80 (at most 2.5 % of t, at code 0). A leg that is off runs into vss. The pump divides iu by eight into its unit, and the DAC copies its unit from the pump's diode on iu, so the charge of one DAC LSB follows t as the pump's current does. The calibration is designed for t = 0.55 to 1.8 (codes 4 to 104).

The trim's transfer, iu at a code over iu at code 40 against t, from `python3 benches/pump_current.py --corner CORNER` on 1b37ff0 (schematic):

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| code 4 (t = 0.55) | +0.51 % | +0.63 % | +0.41 % | +1.00 % | +0.36 % |
| code 104 (t = 1.8) | −1.34 % | −1.54 % | −1.00 % | −3.44 % | −0.76 % |

The pump's whole current against t · N · Iu misses more at the trim's ends than iu does, above all at code 104 (Limitations). The model takes every netlist's pump at its own codes from DC decks of the pump (a seed's from its own legs, corrected by its measured end codes), so the calibrated figures below rest on the measured pump. Over the codes that the calibration used at every corner and seed, 3 to 70, the pump at the spread channel's current code ran 0.94 to 1.06 of t.

### Calibrated loop

The model bench judges the loop as the logic and the circuits build it. It measures the corner's level source (benches/vcal.sp), its pump at every code it uses, and each seed's ring at its own levels, rounds the counts as the counter counts them (floor(f_fb · W/f_ref), with the one count more that a window's phase can give), runs `rtl/gain_trim.sv` in Icarus for the codes, and judges every point of the nominal netlist and of 20 mismatch seeds at its own band, lock, local gain and codes. tau_cal is the single pole that takes as long as the slowest calibration step to come within 1 % of ΔV. Model figures fitted to the schematic, 1x wire loads, from `signoff sim signoff/bamspreadclock.toml model --corner CORNER --out build/runs/m6.CORNER` on a8456a7, the five corners side by side on five cores with other work on the machine. "At code 40" is every point at code 40, and "calibrated" every point at its own codes, over the 52 points of the nominal netlist and the 20 seeds. No code clamped.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| ΔV (mV), tau_cal (ns) | 74.94, 30.1 | 66.87, 56.4 | 79.08, 15.7 | 76.19, 25.5 | 73.59, 33.8 |
| D | 98 to 120 | 75 to 91 | 111 to 137 | 73 to 87 | 106 to 137 |
| codes | 11 to 42 | 24 to 69 | 4 to 33 | 28 to 70 | 3 to 35 |
| at code 40, nominal netlist: bandwidth (MHz), least phase margin (°) | 8.04 to 11.24, 54.77 | 5.99 to 9.07, 53.51 | 9.10 to 12.22, 54.63 | 6.17 to 9.17, 50.01 | 8.40 to 11.37, 50.44 |
| at code 40, with the seeds | 7.17 to 12.04, 54.19 | 5.33 to 9.59, 52.84 | 8.11 to 13.50, 53.64 | 5.61 to 9.68, 48.38 | 7.71 to 12.22, 49.16 |
| calibrated, nominal netlist | 7.06 to 8.52, 55.86 | 6.66 to 8.55, 54.13 | 7.37 to 8.35, 52.59 | 6.85 to 9.38, 51.54 | 6.78 to 7.88, 54.93 |
| bandwidth_calibrated_low, calibrated with the seeds (MHz, at least 6) | 6.372 | 6.181 | 6.603 | 6.349 | 6.136 |
| bandwidth_calibrated_high, calibrated with the seeds (MHz, at most 10) | 8.986 | 9.085 | 9.039 | 9.739 | 8.462 |
| phase_margin, calibrated with the seeds (°, at least 45) | 55.44 | 53.49 | 51.13 | 50.45 | 54.32 |
| jitter_integer (ps, estimate) | 3.183 | 3.111 | 2.839 | 2.199 | 3.973 |
| jitter_spread (ps) | 6.262 | 5.504 | 7.239 | 7.238 | 5.926 |
| jitter_spread_cancelled (ps) | 3.342 | 3.384 | 3.186 | 2.730 | 4.119 |
| spread (%) | 0.5002 | 0.5002 | 0.5002 | 0.5002 | 0.5002 |
| mode_switch slips | 0 | 0 | 0 | 0 | 0 |
| bench CPU (s, /usr/bin/time) | 394 | 351 | 447 | 366 | 476 |

The bandwidth rows read the same figures, so bandwidth_low and bandwidth_high hold with these as well. The least bandwidth is 6.136 MHz (ff_cold_rhigh, seed 14, spread top of the pair 16 to 16.9) and the most 9.739 MHz (ss_hot_rlow, seed 20, integer end of the pair 15 to 15.9), 2.2 % and 2.6 % inside the rows. The least phase margin is 50.45° (ss_hot_rlow, seed 8, spread top of the pair 14 to 14.9), where it was 48.38° at code 40. The cold start is under Start-up sequence and timing.

The pairs set both rows. Least and most bandwidth of each kind of channel, from the same runs (`python3 benches/calibration_budget.py --runs build/runs/budget6 --prefix m6`, model):

| Kind (MHz) | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| integer | 7.11 to 8.78 | 7.37 to 8.48 | 7.03 to 8.82 | 7.55 to 9.23 | 6.50 to 8.23 |
| fixed fraction | 7.08 to 8.31 | 6.94 to 7.94 | 7.26 to 8.79 | 7.56 to 8.58 | 6.80 to 8.13 |
| spread | 6.94 to 8.69 | 6.97 to 8.42 | 7.22 to 9.04 | 7.27 to 8.98 | 6.61 to 8.46 |
| pair | 6.37 to 8.99 | 6.18 to 9.09 | 6.60 to 9.03 | 6.35 to 9.74 | 6.14 to 8.46 |

Two terms that the count cannot see set them. A pair's ends lie 0.84 to 1.20 in loop gain about its middle at ss_hot_rlow, three times their share in the budget of the rows, and the pump's output mirrors against the level's current spread 0.89 to 1.11 over the seeds. The other kinds keep 7 % or more inside each row.

### Gain of the cancellation DAC at the trim's ends

Because the DAC's unit follows the trim, the word at which the DAC's sign-sign LMS balances hardly moves with the code. On the spread channel with the nominal DAC transfer, from the model bench runs above (model):

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| channel's code, G | 30, 229 | 54, 240 | 23, 212 | 53, 220 | 25, 230 |
| code 0, G (gain) | 228 (0.891) | 240 (0.937) | 212 (0.828) | 219 (0.856) | 230 (0.900) |
| code 127, G (gain) | 230 (0.897) | 241 (0.940) | 213 (0.834) | 220 (0.860) | 231 (0.903) |

The word moves by at most two over the whole trim, well inside GAIN's 128 to 384. The model takes the DAC's unit to follow the pump's measured transfer exactly (Limitations).

### Transistor loop

The loop bench runs the whole transistor loop at the code that gain_trim gives for the transistor ring's own counts. The level source's DC levels come from its own circuit with hold high, the ring in hold at the loop's band is run at each level, the counts are taken as the counter counts them over CAL_WINDOW at the channel's search ratio, and gain_trim runs in Icarus. The loop deck takes that code on trim6 to trim0. Schematic, 1x wire loads, `taskset -c N signoff sim signoff/bamspreadclock.toml loop --corner CORNER --out build/runs/loop6.CORNER` on a8456a7, each beside four other runs:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| count_low and count_high, D | 587 and 696, 109 | 583 and 665, 82 | 574 and 695, 121 |
| code, pump current at the code over code 40 | 30, 0.882 | 53, 1.146 | 23, 0.797 |
| lock (ns, at most 1,000) | 153.3 | 165.5 | 129.2 |
| lock_slips | 0 | 0 | 0 |
| model_agreement (%, at most 20) | 0.832 | 0.972 | 0.942 |

The model bench picks codes 30, 54 and 23 for the same channel from its fit, one code apart at ss_hot, where the transistor ring counted D = 82 in hold against the fit's 81. The settling run keeps code 40.

## Quantization-noise cancellation

The modulator moves each fb edge by T_vco · s[n], where s[n] is the running sum of its bit less the fraction, in ring periods. s[n] carries a mean of about −2α ring periods at a fraction α, and cancelling that mean would move the lock point, so the logic takes the zero-mean sequence s~[n] = s[n] + (k[n] + k[n−1])/2^20, which it knows exactly. In each reference cycle the DAC puts on vctrl the charge that cancels what the pump delivers for s~[n]. A clocked comparator reads the sign of the vctrl step across every other reference cycle, and a sign-sign LMS in the logic trims the DAC's gain from it.

### Cancellation DAC

The DAC (`spice/qdac.sp`, 133 transistors) takes a sign-magnitude code. The magnitude m is dac5 to dac0 (0 to 63), and the charge into vctrl in one reference cycle is

Q = (dac_sign ? −1 : +1) · m · q_lsb, with q_lsb = t · Iu · T_ref/16 = 0.625 fC nominal at trim code 40 (t = 1),

so 1 LSB is a unit current of t · Iu/8 for half a reference period, 1/16 of the charge of one ring period of phase error. The full scale of ±63 LSB is ±39 fC, about four ring periods, and the largest code at the upper gain limit is 46 on the ratio ramp and 21 on a fixed channel (RTL, `tests/logic/test_qcancel.py`).

- **Legs.** Six binary sink legs and six binary source legs, each mirrored from the pump's iu net at the density and degeneration of the pump's own legs (16 fins at l=480n a unit) and cascoded, so the DAC's unit follows the pump's trim. The source legs copy a PMOS reference that a 1,024-fin NMOS copy of the unit diode feeds. Every leg is always on: a leg whose bit is high runs into vctrl while its half fires and into the DAC's dump node otherwise, and a leg whose bit is low always runs into dump, through a code switch that is static through a pulse.
- **Dump.** A two-stage amplifier, biased from iu, holds dump at vctrl, so every leg's drain stays within about 15 mV of vctrl whether it fires or not. Between pulses the two halves' legs run through dump in series, so the amplifier carries only their mismatch.
- **Pulse.** The strobe is ref, and each half has one firing line for its six legs, so all legs of a half see the same pulse. A pulse starts one or two gate delays after ref rises and ends 10 to 16 ps after ref falls, before the code can change. It is 1,991 to 1,995 ps wide over the corners, and the two halves' widths differ by about 1 ps.
- **Idle.** Neither half fires at code 0 or while hold is high (−0.0035 to −0.0029 fC at code 0 and −0.0041 to −0.0033 fC for +63 with hold high over the corners).

The figures below are from the qdac bench in the CI run of 21d3a35 named under Results, schematic with 1x wire loads and vctrl held at vdd/2. dac_inl is the worst deviation from the least-squares line over all 128 words, in LSB of that line's slope, over the nominal netlist and 20 mismatch seeds. Each word's charge is built from each leg's charge fired (in the full code of its sign) or idle (in a code of its half with its bit low, since the half's on switches turn in every nonzero code). The superposition row shows how far a leg's charge moves between a partial code and the full code, an error of that construction which dac_inl does not include. The gain of each half is its own slope over Iu · T_ref/16 with the netlist's own Iu, and the calibration takes up its shortfall.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| dac_inl, worst of nominal and 20 seeds (LSB, at most 1) | 0.623 (seed 20) | 0.597 (seed 20) | 0.660 (seed 20) | 0.595 (seed 20) | 0.652 (seed 20) |
| INL of the nominal netlist (LSB) | 0.212 | 0.262 | 0.217 | 0.245 | 0.189 |
| q_lsb, the line's slope (fC) | 0.6131 | 0.4578 | 0.8102 | 0.7762 | 0.5031 |
| gain of the negative and positive halves | 0.9863, 0.9753 | 0.9828, 0.9725 | 0.9907, 0.9800 | 0.9781, 0.9648 | 0.9896, 0.9799 |
| code 0, nothing fires (fC) | -0.0033 | -0.0031 | -0.0035 | -0.0032 | -0.0035 |
| superposition: a leg's charge in a partial code against the full code, at most (fC) | 0.1093 | 0.0493 | 0.0250 | 0.2177 | 0.0793 |
| charge of code +63 with hold high (fC) | -0.0036 | -0.0034 | -0.0041 | -0.0033 | -0.0041 |
| pulse width (ps) | 1993 | 1991 | 1994 | 1991 | 1994 |
| latest pulse end after strobe's fall, over all netlists (ps) | 12.6 | 15.6 | 10.3 | 15.5 | 10.4 |
| CPU (s) | 126.7 | 100.9 | 112.5 | 101.2 | 105.3 |

**Compliance.** With the legs' drains held at vctrl, the DAC keeps most of its charge over the whole control window (0.2 V to vdd − 0.2 V). The same runs, with vctrl held at the window's edges on the nominal netlist, show the half whose legs have least headroom keeping 88 to 99 % of its charge. These figures are printed by the bench and judged by no row. The first design of the DAC, with its idle legs dumped to the rails, read 2.42 to 5.53 LSB at the edges.

| | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| INL at vctrl = 0.2 V (LSB) | 0.21 | 0.38 | 0.14 | 0.85 | 0.19 |
| gain of the sink half at 0.2 V | 0.971 | 0.960 | 0.982 | 0.925 | 0.987 |
| INL at vctrl = vdd - 0.2 V (LSB) | 0.70 | 1.01 | 0.40 | 1.80 | 0.44 |
| gain of the source half at vdd - 0.2 V | 0.952 | 0.933 | 0.967 | 0.879 | 0.972 |

### Sense comparator

The sense comparator (`spice/qsense.sp`, 78 transistors) reads vctrl through a 50 fF input capacitor into three auto-zeroed lvt inverters coupled by 6 fF. A clocked latch compares the last inverter's input with its output, which the zeroing left equal, so the latch's own offset is divided by the whole chain's gain, and a NAND pair keeps the decision on sense_sign while the latch is reset. The latch fires 0.68 to 1.25 ns after sense_compare rises, through an RC delay, and resets once both clocks have fallen. Zeroing waits until a pending decision has been taken and until sense_sample has been high for about 0.5 ns, so either clock may lead the other. The check decides every step right with the clocks 30 ps apart either way, against 28.6 ps between the two pins in the routed logic. The comparator has no bias input.

The figures are from `make qsense` on 3d41d4e (`python3 benches/qsense.py --corner CORNER`, with `--seeds` at tt). It runs the comparator on the real filter at hand corner headers, outside signoff, so no row reads it. Schematic, 1x wire loads.

| Figure | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| offset (µV) | +0.68 | −2.89 | +15.2 | −3.79 | +10.4 |
| offset after a rise less after a fall (µV) | −0.4 | 0.0 | −0.8 | −0.8 | −0.1 |
| smallest step decided right (µV) | 20 | 20 | 20 | 20 | 20 |
| wrong decisions with the clocks 30 ps apart either way, of 8 | 0 | 0 | 0 | 0 | 0 |
| kick on vctrl across a window, across a cycle (µV) | 0.22, 0.15 | 0.43, 0.21 | 0.08, 0.18 | 0.49, 0.25 | 0.17, 0.07 |
| weight of a step late in the window (%) | 95.2 | 98.5 | 97.4 | 81.6 | 99.8 |
| input noise σ, estimate (µV rms) | 365.1 | 435.8 | 337.1 | 488.3 | 292.8 |
| power (µW) | 16.96 | 14.56 | 23.31 | 13.45 | 24.54 |

The noise is an estimate from kT/C of the input capacitor and a `.noise` run of the whole comparator on the filter in hold, its first stage's output referred to vctrl (`benches/sense_noise.py`, which the model and cancel benches run at their own corner; the values are from the cancel bench on ce3e6da); no transient noise was simulated. At tt the 20 mismatch seeds put every offset within ±24 µV. vctrl sees the input capacitor while the comparator zeroes and 1.3 to 1.8 fF in hold.

### Cancel logic

`rtl/qcancel.sv` in `sscg_ctrl` makes the code and calibrates the gain. It runs while CANCEL.enable is set, lock is asserted and hold is low, so with the reset value it runs in every locked spread or fixed-fraction channel. In integer mode s~ is 0, so the code stays 0 and the gain does not move. While it is not running the code is 0, the sense clocks stay high (zeroing) and the gain holds.

- **Code.** s~ comes from the modulator's own state as mod[n] + mod[n−1] − first[n−1] in 14 bits of 2^-10 ring periods. The code is G · 16 · s~/256 in LSB, reshaped to first order by carrying the fraction that each code leaves out into the next, and saturated at ±63.
- **Pipeline.** mod and the residue are captured on clk_ref's falling edge, the code is made at the next falling edge and fired in the high phase after it, beside the pump pulse of the fb edge it cancels. The model bench's least residual lies at this pairing at every corner.
- **Sensing.** sense_sample and sense_compare fall together at the falling edge that puts a code on the DAC, and rise together one reference cycle later. The hold window therefore holds exactly that code's pulse and the pump pulse beside it, and a decision is taken every 8 ns.
- **LMS.** sense_sign is taken into a flop at the rising edge after sense_compare rose, with the window it decides, before any logic reads it. At the rising edge after that G moves by step/16 · sgn(s~) · (sense_sign ? +1 : −1) LSB, with s~ that of the window's code, in a 13-bit accumulator of 1/4096. The step of 4 at reset moves the gain by 1/1024 of unity a decision. A window whose s~ is 0 does not vote.
- **Limits.** The accumulator clamps at G = 128 and 384 (gain 0.5 and 1.5). GAIN.limit rises when a step lands on a limit and stays until a gain preset.
- **Freeze.** CANCEL.freeze holds G while the code keeps running. A GAIN write presets G whether frozen or not.

The settling figures are from the RTL in Icarus around the model's tt fit, in `signoff sim signoff/bamspreadclock.toml logic --corner tt --out build/runs/logic` on 5362d67, with a DAC of exactly linear transfer and a comparator noise of 300 µV rms, and in `taskset -c 4 signoff sim signoff/bamspreadclock.toml logic --out build/runs/logic` on 2428b08, whose RTL is that of fa58e21 with the loop-gain calibration and the flop on sense_sign. A blank cell was not printed by that run.

| Figure | 5362d67 | 2428b08 |
|---|---|---|
| cancel_settle, the worst of three starts (µs, at most 20) | 6.36 | 6.696 |
| settled gain (cancel_gain) | 0.901 (G = 230.7, mean over the last 4 µs from lock) | 0.897 |
| within 5 % of it after lock at the reset gain, after presets of 0.60 and 1.40 (µs) | 1.74, 4.03, 6.36 | 1.396, 4.104, 6.696 |
| limit flag with the DAC's unit at 0.5 and at 2 | set, at G = 383 and 128, lock held | |
| shaping error at 15.500488, fixed fraction (LSB rms over 64 cycles) | 0.0067 | |
| logic bench checks, failures | 44, 0 | 55, 0 |

The LMS settles below the gain that cancels the pump's charge, 0.901 and 0.897 here against about 0.968 (Limitations).

### Cancelled jitter and residual charge

jitter_spread_cancelled is the spread-mode jitter at 3.875 GHz with the DAC, from the model fitted to the schematic. The model bench runs the qdac decks at the channel's own vctrl, takes the nominal transfer and the seed of worst INL, runs the RTL's codes through the event model and adds jitter_spread's random part in rms. The figure is taken at the gain where the sign-sign LMS balances with the comparator's estimated noise, the worst over the two transfers and both parities of the sensed cycles. Random jitter is an estimate from simulated sensitivities and device noise, and the DAC's own device noise is not in it.

cancel_residual is from the whole transistor core (schematic, 1x wire loads). The cancel bench runs ten spread-mode cycles at 3.875 GHz from lock with the DAC at a preset G and the same ten with its code at 0, and gives the rms of the net charge per cycle with the DAC over that without it. G is the word where the model's sign-sign LMS balances on the corner's filter, pump and ring with the comparator's noise, and the bench prints the cancelling word beside it. Up to the CI run of ffcb605 it was the cancelling word.

| Figure | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| jitter_spread_cancelled at the calibrated gain (ps, at most 5), model | 3.342 | 3.384 | 3.186 | 2.730 | 4.119 |
| the same at the cancelling gain (ps), model | 3.296 | 3.371 | 3.008 | 2.531 | 4.103 |
| calibrated over cancelling gain, nominal DAC, model | 0.927 to 0.931 | 0.949 | 0.869 to 0.873 | 0.880 | 0.943 |
| jitter_spread without the DAC (ps), model | 6.262 | 5.504 | 7.239 | 7.238 | 5.926 |
| cancel_residual (%, at most 25), schematic | 23.31 | 13.44 | 22.63 | 24.38 | 19.03 |
| G of the cancel bench, and the cancelling word, schematic | 219, 240 | 235, 253 | 204, 236 | 210, 243 | 223, 242 |
| dac_inl (LSB, at most 1), schematic | 0.623 | 0.597 | 0.660 | 0.595 | 0.652 |
| cancel_settle (µs, at most 20), RTL | 5.784 | | | | |

Every figure of the table is from the CI run of 21d3a35 named under Results (the model, cancel, qdac and logic benches), with the calibrated loop, the comparator's noise from its noise deck at each corner and the model's DAC decks at each channel's vctrl (worst INL 0.528 to 0.597 LSB over 20 seeds). cancel_residual holds with 0.6 to 2.4 points to spare at tt, ff_cold and ss_hot_rlow, because the LMS settles at 0.87 to 0.95 of the cancelling gain (Limitations). In the CI run of ffcb605, at the cancelling word, it read 8.193 to 12.90 %. With the first DAC (CI run of 7dab0d8) jitter_spread_cancelled read 2.759 to 3.861 ps and cancel_residual 3.222 to 10.83 %.

About 1 ps of quantization residual stays even with an ideal DAC at the cancelling gain (0.87 to 1.43 ps over the corners, model), because the ring gains phase from the vctrl step between the pump's pulse at the reference edge and the DAC's pulse over the high phase. The residual stays below the random part at every corner, at most 0.79 of it (ff_cold at the calibrated gain).

In the CI run of 21d3a35 the whole transistor loop, at the trim from its own ring's counts and with the cancel logic frozen at the model's preset gain, settled in 153.3, 165.5 and 129.2 ns at tt, ss_hot and ff_cold with no slip, and a model error of 0.832, 0.972 and 0.942 % (schematic). With the DAC at code 0 and the comparator clocked, the pump bench gave a reference spur of −90.25 to −79.79 dBc at the worst over the five corners, the nominal netlist and the worst seed, and the trim's codes 4, 40 and 104; code 0 toggles no switch of the DAC.

### Power

The DAC draws 34.5 to 67.0 µW over the corners in the cycles bench at code 0 (CI run of 21d3a35, Power by block): its two halves' legs in series through dump, its reference chain and its dump amplifier. The comparator draws 13.5 to 24.5 µW with its clocks running (table above), and 0 to 9.4 µW of leakage with its clocks still in the cycles bench. The cycles bench at tt gave 2.280 mW for the whole core, against 2.215 mW in the CI run of ffcb605 and 2.162 mW in the CI run of de3e266, before the DAC (schematic).

## Results

The table below is from the CI run of 21d3a35 (`.ci/run` on a fresh clone with an empty HOME), which ended `SIGNOFF OPEN`: every row built is met at every corner it names, and the three rows of the integrator's figures (emi_average_reduction, duty_error, supply_pushing) stand on `signoff/pending`, not built yet. The transistor loop ran at the trim from its own ring's counts, with the cancellation DAC at the gain preset from the model. The model rows are those of the calibrated loop (Loop-gain calibration).

<!-- results of one run: generated by doc/results.py -->

Generated by `doc/results.py` from `signoff run signoff/bamspreadclock.toml` at commit 21d3a35 (verdict OPEN). Each row is judged at the corners it names; the logic and flow rows have none. schematic means transistors with 1x wire loads and no layout, model the phase-domain model fitted to the schematic's block decks at that corner, RTL the logic in Icarus, routed logic the logic after the stock OpenROAD flow, timed on the kit's slow and fast Liberty. Random jitter is an estimate from simulated sensitivities and device noise.

| Row | Limit | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh | From |
|---|---|---|---|---|---|---|---|
| range_low | at most 3.5 GHz | 2.063 | 2.156 | 2.02 | 2.945 | 1.408 | schematic, osc |
| range_high | at least 4.5 GHz | 6.284 | 5.678 | 7.225 | 7.381 | 5.151 | schematic, osc |
| band_overlap | at least 20 % | 269.2 | 226.4 | 270.9 | 183.3 | 290.3 | schematic, osc |
| divider_margin | at least 20 % | 100.0 | 100.0 | 100.0 | 80.0 | 100.0 | schematic, divider |
| reference_spur | at most -30 dBc | -84.84 | -88.06 | -79.79 | -83.38 | -90.25 | schematic, pump |
| static_phase_error (stretch) | at most 30 ps | 21.57 | 24.44 | 18.31 | 20.41 | 22.03 | schematic, pump |
| power | at most 12 mW | 2.28 |  |  |  |  | schematic, cycles |
| count | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | schematic, cycles |
| correction | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | schematic, cycles |
| lock_typical | at most 1000 ns | 153.3 |  |  |  |  | schematic, loop |
| lock_typical_slips | at most 0 | 0.0 |  |  |  |  | schematic, loop |
| lock | at most 1000 ns | 153.3 | 165.5 | 129.2 |  |  | schematic, loop |
| lock_slips | at most 0 | 0.0 | 0.0 | 0.0 |  |  | schematic, loop |
| model_agreement | at most 20 % | 0.8315 | 0.9719 | 0.9417 |  |  | schematic, loop |
| jitter_integer | at most 5 ps | 3.183 | 3.111 | 2.839 | 2.199 | 3.973 | model, model |
| jitter_spread | at most 20 ps | 6.262 | 5.504 | 7.239 | 7.238 | 5.926 | model, model |
| jitter_spread_stretch (stretch) | at most 15 ps | 6.262 | 5.504 | 7.239 | 7.238 | 5.926 | model, model |
| phase_margin | at least 45 deg | 55.44 | 53.49 | 51.13 | 50.45 | 54.32 | model, model |
| bandwidth_low | at least 4 MHz | 6.372 | 6.181 | 6.603 | 6.349 | 6.136 | model, model |
| bandwidth_high | at most 16 MHz | 8.986 | 9.085 | 9.039 | 9.739 | 8.462 | model, model |
| cold_start | at most 20 us | 15.28 | 15.5 | 14.75 | 15.5 | 15.51 | model, model |
| mode_switch | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | model, model |
| spread | 0.45 to 0.55 % | 0.5002 | 0.5002 | 0.5002 | 0.5002 | 0.5002 | model, model |
| jitter_spread_cancelled | at most 5 ps | 3.342 | 3.384 | 3.186 | 2.73 | 4.119 | model, model |
| cancel_residual | at most 25 % | 23.31 | 13.44 | 22.63 | 24.38 | 19.03 | schematic, cancel |
| dac_inl | at most 1 LSB | 0.623 | 0.5969 | 0.6603 | 0.5953 | 0.6519 | schematic, qdac |
| bandwidth_calibrated_low | at least 6 MHz | 6.372 | 6.181 | 6.603 | 6.349 | 6.136 | model, model |
| bandwidth_calibrated_high | at most 10 MHz | 8.986 | 9.085 | 9.039 | 9.739 | 8.462 | model, model |
| emi_average_reduction | at least 20 dB | pending | pending | pending | pending | pending | model, model |
| duty_error | at most 5 % | pending | pending | pending | pending | pending | schematic, osc |
| supply_pushing | at most 0.2 %/% | pending | pending | pending | pending | pending | schematic, osc |
| logic_bench | at most 0 | 0.0 |  |  |  |  | RTL, logic |
| logic_reset | at most 0 | 0.0 |  |  |  |  | RTL, logic |
| cancel_settle | at most 20 us | 5.784 |  |  |  |  | RTL, logic |
| flow_routing | at most 0 | 0.0 |  |  |  |  | routed logic, flow |
| flow_setup_slow | at least 0 ns | 0.0563 |  |  |  |  | routed logic, flow |
| flow_hold_slow | at least 0 ns | 0.0531 |  |  |  |  | routed logic, flow |
| flow_setup_fast | at least 0 ns | 0.6679 |  |  |  |  | routed logic, flow |
| flow_hold_fast | at least 0 ns | 0.0123 |  |  |  |  | routed logic, flow |

<!-- end of results of one run -->

### Doubled wire loads

The table below compares the sign-off at 1x wire loads (the CI run of de3e266) with `make signoff-2x ONLY=spec` on the same commit, at the five corners, both on the schematic. Every built row holds at 2x at every corner. The divider moves most, from 80 to 45 % at ss_hot_rlow and from at least 100 to 85 % at ss_hot. The only other margin that moves by more than a quarter is bandwidth_high at ff_cold, from 12.83 to 13.76 MHz against the 16 MHz limit. The four cancellation rows are pending in both runs. `doc/wire_loads.md` gives the same comparison with the margins.

<!-- results: generated by doc/wire_loads.py -->

Generated by `doc/wire_loads.py`. Each row is judged at the corners it names; the logic rows have none. schematic means transistors with wire loads and no layout, model the phase-domain model fitted to the schematic's block decks at that corner, RTL the logic in Icarus, routed logic the logic after the stock OpenROAD flow, timed on the kit's slow and fast Liberty. The 1x column is `signoff run signoff/bamspreadclock.toml` at commit de3e266 (verdict OPEN), and the 2x column `signoff run signoff/bamspreadclock.toml -D wire=2x --only spec` at commit de3e266 (verdict PARTIAL). Random jitter is an estimate from simulated sensitivities and device noise.

| Row | Limit | tt 1x | tt 2x | ss_hot 1x | ss_hot 2x | ff_cold 1x | ff_cold 2x | ss_hot_rlow 1x | ss_hot_rlow 2x | ff_cold_rhigh 1x | ff_cold_rhigh 2x | From |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| range_low | at most 3.5 GHz | 2.088 | 2.086 | 2.175 | 2.173 | 2.052 | 2.05 | 2.966 | 2.962 | 1.425 | 1.424 | schematic, osc |
| range_high | at least 4.5 GHz | 6.206 | 6.204 | 5.635 | 5.632 | 7.119 | 7.116 | 7.356 | 7.352 | 5.064 | 5.061 | schematic, osc |
| band_overlap | at least 20 % | 270.6 | 268.9 | 226.5 | 225.3 | 270.7 | 270.1 | 182.7 | 181.6 | 291.2 | 289.9 | schematic, osc |
| divider_margin | at least 20 % | 100.0 | 100.0 | 100.0 | 85.0 | 100.0 | 100.0 | 80.0 | 45.0 | 100.0 | 100.0 | schematic, divider |
| reference_spur | at most -30 dBc | -90.12 | -89.3 | -94.89 | -93.78 | -84.51 | -83.72 | -87.52 | -86.93 | -102.6 | -101.3 | schematic, pump |
| static_phase_error (stretch) | at most 30 ps | 17.1 | 17.91 | 21.13 | 21.79 | 14.41 | 15.16 | 17.37 | 18.22 | 16.69 | 17.04 | schematic, pump |
| power | at most 12 mW | 2.162 | 2.172 |  |  |  |  |  |  |  |  | schematic, cycles |
| count | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | schematic, cycles |
| correction | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | schematic, cycles |
| lock_typical | at most 1000 ns | 157.5 | 157.5 |  |  |  |  |  |  |  |  | schematic, loop |
| lock_typical_slips | at most 0 | 0.0 | 0.0 |  |  |  |  |  |  |  |  | schematic, loop |
| lock | at most 1000 ns | 157.5 | 157.5 | 181.7 | 181.7 | 129.4 | 129.4 |  |  |  |  | schematic, loop |
| lock_slips | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |  |  |  |  | schematic, loop |
| model_agreement | at most 20 % | 1.188 | 1.541 | 1.353 | 1.465 | 1.196 | 1.116 |  |  |  |  | schematic, loop |
| jitter_integer | at most 5 ps | 3.032 | 3.058 | 3.19 | 3.275 | 2.393 | 2.323 | 2.355 | 2.354 | 3.674 | 3.592 | model, model |
| jitter_spread | at most 20 ps | 6.825 | 6.809 | 5.175 | 5.239 | 8.769 | 8.858 | 6.482 | 6.477 | 6.485 | 6.513 | model, model |
| jitter_spread_stretch (stretch) | at most 15 ps | 6.825 | 6.809 | 5.175 | 5.239 | 8.769 | 8.858 | 6.482 | 6.477 | 6.485 | 6.513 | model, model |
| phase_margin | at least 45 deg | 54.38 | 54.49 | 53.05 | 52.92 | 52.82 | 52.91 | 48.8 | 48.82 | 49.74 | 48.67 | model, model |
| bandwidth_low | at least 4 MHz | 6.818 | 6.847 | 5.319 | 5.323 | 7.509 | 7.587 | 5.744 | 5.762 | 6.737 | 6.782 | model, model |
| bandwidth_high | at most 16 MHz | 11.79 | 11.59 | 9.432 | 9.499 | 12.83 | 13.76 | 9.567 | 9.578 | 11.84 | 12.53 | model, model |
| cold_start | at most 20 us | 10.37 | 10.37 | 10.37 | 10.37 | 10.37 | 10.37 | 10.37 | 10.37 | 10.38 | 10.38 | model, model |
| mode_switch | at most 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | model, model |
| spread | 0.45 to 0.55 % | 0.5002 | 0.5002 | 0.5002 | 0.5002 | 0.5002 | 0.5003 | 0.5002 | 0.5002 | 0.5002 | 0.5002 | model, model |
| jitter_spread_cancelled | at most 5 ps | not built | not built | not built | not built | not built | not built | not built | not built | not built | not built | model, model |
| cancel_residual | at most 25 % | not built | not built | not built | not built | not built | not built | not built | not built | not built | not built | schematic, cancel |
| dac_inl | at most 1 LSB | not built | not built | not built | not built | not built | not built | not built | not built | not built | not built | schematic, qdac |
| logic_bench | at most 0 | 0.0 | 0.0 |  |  |  |  |  |  |  |  | RTL, logic |
| logic_reset | at most 0 | 0.0 | 0.0 |  |  |  |  |  |  |  |  | RTL, logic |
| cancel_settle | at most 20 us | not built | not built |  |  |  |  |  |  |  |  | RTL, logic |
| flow_routing | at most 0 | 0.0 | 0.0 |  |  |  |  |  |  |  |  | routed logic, flow |
| flow_setup_slow | at least 0 ns | 0.0464 | 0.0464 |  |  |  |  |  |  |  |  | routed logic, flow |
| flow_hold_slow | at least 0 ns | 0.0529 | 0.0529 |  |  |  |  |  |  |  |  | routed logic, flow |
| flow_setup_fast | at least 0 ns | 0.8118 | 0.8118 |  |  |  |  |  |  |  |  | routed logic, flow |
| flow_hold_fast | at least 0 ns | 0.0122 | 0.0122 |  |  |  |  |  |  |  |  | routed logic, flow |

<!-- end of results -->

## Power by block

Each block's mean power over the ten cycles of the cycles bench's fb late run (integer mode at 4.5 GHz, N = 18, the run that gives the power figure), read from a zero-volt supply sensor of each block in `spice/pll_core.sp`, from the CI run of 21d3a35 named under Results, on the schematic with 1x wire loads. The DAC sits at code 0 and the comparator's clocks stand still, and the pump runs at trim code 40. The specification gives power at tt only (12 mW at most).

| Block (mW) | tt | ss_hot | ff_cold | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|---|
| detector (pfd) | 0.0137 | 0.0119 | 0.0141 | 0.0120 | 0.0140 |
| pump (cp) | 0.1096 | 0.0795 | 0.1510 | 0.1325 | 0.0944 |
| dump amplifier (cp_amp) | 0.1321 | 0.0994 | 0.1819 | 0.1640 | 0.1153 |
| bias | 0.2213 | 0.1583 | 0.3072 | 0.2591 | 0.1970 |
| ring (vco) | 1.6546 | 1.2883 | 2.2016 | 1.9210 | 1.3877 |
| divider (div) | 0.0098 | 0.0092 | 0.0114 | 0.0092 | 0.0114 |
| clock buffer and spine (clkbuf) | 0.0876 | 0.0859 | 0.0895 | 0.0700 | 0.1092 |
| cancellation DAC (qdac) | 0.0484 | 0.0345 | 0.0670 | 0.0586 | 0.0416 |
| sense comparator (qsense), clocks still | 0.0032 | 0.0094 | 0.0000 | 0.0093 | 0.0000 |
| level source (vcal), released | 0.0001 | 0.0024 | 0.0000 | 0.0024 | 0.0000 |
| whole core (power_mw) | 2.280 | 1.779 | 3.024 | 2.638 | 1.971 |


## Logic implementation

The control logic is taken through the stock OpenROAD flow of the kit's asap7 platform by `benches/flow.py` (`flow/config.mk`, constraints in `flow/sscg_ctrl.sdc`). It is synthesised to the kit's slow Liberty and repaired, clock-tree built and finally reported at the slow (0.63 V, 100 °C) and fast (0.77 V, 0 °C) Liberty corners together, with OpenRCX parasitics. clk_ref is timed at 4 ns and clk_fb at 1.5 ns, its fastest in a band search, with a derate of 0.95 early and 1.05 late. sense_sign arrives 1,350 ps after clk_ref's falling edge, and trim, cal_low and cal_high leave with 800 ps of output delay, as the other analog controls do. Every crossing between the clocks is bounded at one clk_fb period without clock latency, and the flow counts any path between the clocks that no crossing covers.

| Figure | CI run of 21d3a35, with the calibration logic | CI run of ffcb605, before it |
|---|---|---|
| Cells | 1,229 µm² at 45 % of a square core (routed) | 1,058 µm² at 45 % |
| Routing violations, antenna, slew, capacitance, fanout, uncovered crossings | 0 | 0 |
| Setup slack, slow corner | 0.0563 ns | 0.0909 ns |
| Hold slack, slow corner | 0.0531 ns | 0.0551 ns |
| Setup slack, fast corner | 0.6679 ns | 0.8398 ns |
| Hold slack, fast corner | 0.0123 ns | 0.0140 ns |
| sense_sign into its flop, setup slack at the slow and fast corners | 0.6895 ns, 0.6679 ns | |
| sense_sign into its flop, hold slack at the slow and fast corners | 3.1969 ns, 3.2540 ns | |
| Flow CPU time | 455 s on 2 threads, beside the other benches | 385 s on 2 threads |

The first column is from the flow bench of the CI run of 21d3a35 named under Results, with the calibration logic (gain_calibration, gain_trim, the TRIM fields and the flop on sense_sign), and the second from the CI run of ffcb605, with the cancel logic only. The calibration logic added 16 % of cell area. Before the cancel logic, in the CI run of de3e266, the logic took 888 µm² of cells and the flow 434 CPU-seconds. The worst setup paths at the slow corner are the fb datapath's single adders. At the fast corner the worst setup path is now sense_sign, which reaches one flop, and the worst hold paths sit at the fast corner. The flow's power report is not used, because it rests on a default switching activity.

![Routed control logic](plots/logic_layout.png)

The routed layout is the flow's own picture of the final routing of the flow bench in the CI run of 21d3a35, with the calibration logic, reduced by `benches/plot_layout.py` (`make layout` redraws it from a run of its own).

## Plots

![Tuning curves of every band at the five corners](plots/tuning.png)

The tuning curves show the ring frequency of bands 0 to 15 over the control window at the five corners, with the ring fed by the bias block and hold high. They were made by `benches/plot_tuning.py` from the runs of `make tuning` on the ring of 9186cf5 (schematic).

![Lock transient of the transistor loop at tt](plots/lock_tt.png)

The lock transient shows the phase error, its centred 64-cycle mean and vctrl of the transistor loop at tt, started 0.5 ns off in phase in spread mode at 3.875 GHz. It was made by `benches/plot_lock.py` from the loop bench at tt in the CI run of 21d3a35 (schematic, at trim code 30 from the ring's own counts, with the cancellation DAC at the gain preset from the model), which settled with no slip at 153.3 ns. The DAC cancels the modulator's charge, not its timing, so e_k still carries the quantization's ±150 ps while the 64-cycle mean and vctrl settle.

![Closed-loop phase noise by source at tt](plots/phase_noise_tt.png)

The phase noise plot shows the closed-loop phase noise by source at integer 16, the integer channel of most jitter at tt, at the 3.875 GHz spread channel and at the same channel with the cancellation DAC, each at its own trim, an estimate from the model fitted to the schematic. With the DAC, quantization is the event model's residual with the profile removed, at the worse of the nominal and the worst-INL DAC transfer. It was made by `benches/plot_phase_noise.py` from `phase_noise.csv` of the model bench at tt in the CI run of 21d3a35.

## Limitations

The design is pre-layout. No analog block is drawn, so there is no DRC, LVS or extracted netlist, and every analog figure comes from the schematic or from the model fitted to it. Every local net carries an estimated wire load of 0.15 fF (`spice/wire_1x.sp`), and the whole sign-off rerun with doubled wire loads (`spice/wire_2x.sp`, `make signoff-2x`) stands in for layout parasitics. The results above give both, and `doc/wire_loads.md` gives the margin of every row at every corner at both loads. The divider is also swept at three times the wire load (`doc/divider_wires.md`), where the slvt divider of e8e0cf2 holds 20 % at ss_hot_rlow, exactly the limit, and at least 50 % at the other corners.

These findings are open:

- The cancellation DAC is judged at vctrl = vdd/2. At the control window's edges its INL reads 0.14 to 1.80 LSB (1.80 at vdd − 0.2 V at ss_hot_rlow, where the source half keeps 88 % of its charge), which no row judges. Its words are built from each leg's charge by superposition, and a leg's charge in a partial code lies up to 0.22 fC (0.28 LSB, ss_hot_rlow) from its charge in the full code, which dac_inl does not include. At the cancelling word cancel_residual at ss_hot is 12.9 % against 3.2 % with the first design of the DAC, the largest of the corners (CI run of ffcb605).
- At the gain where the LMS balances, cancel_residual is thin, at 24.38 % at ss_hot_rlow, 23.31 % at tt and 22.63 % at ff_cold against 25 % (cancel bench of the CI run of 21d3a35, schematic). The balance lies 8 to 13 % below the cancelling word at those corners, so the codes of the ten cycles for s~ of ±0.5 ring period are 6 where the cancelling word gives 7 and 8, and each of those cycles keeps about a fifth of its charge.
- The sense comparator weights the DAC's charge more than the pump's. vctrl peaks by C1/C2 after a charge and relaxes through R1 (τ about 9.5 ns), and the DAC's charge, spread over the reference's high phase, has relaxed about 1 ns less at the decision than the pump's. The comparator's zero therefore lies at a DAC charge of 0.86 to 0.91 of the pump's from the filter's values alone (0.875 to 0.95 with the comparator's own weight of late charge, qsense check), and the LMS settles at 0.86 to 0.96 of the cancelling gain (model bench on 65f2a29 and 5caf1a6), 0.901 and 0.897 against about 0.968 in the logic bench at tt. jitter_spread_cancelled is taken at that calibrated gain and rises by 0.009 to 0.30 ps over the cancelling gain. Sensing the filter's total charge, for example through input capacitors from vctrl and from the filter's zero node in the ratio C2:C1, would remove the bias and is not built. In the cancel bench, where the cycles keep a few tenths of a fC, the comparator's decision went against the sign of the cycle's net charge in every held cycle at ss_hot, ff_cold and ss_hot_rlow, because the step it reads then holds the relaxation of earlier cycles' charge.
- The comparator's noise is an estimate (kT/C and a `.noise` run of its first stage), and the calibrated gain rests on it. It has mismatch seeds at tt only.
- No doubled-wire run was made with the DAC and the comparator in the core, and no mismatch seed of the core with them. The doubled-wire table under Results is from de3e266 and predates the DAC, the level source and the pump's trim.
- The logic is timed on the kit's own slow and fast Liberty (0.63 V at 100 °C and 0.77 V at 0 °C), not at our corners, and its routing is checked by the router's own DRC. The kit has no sign-off DRC deck beyond the flow's, and no LVS of the routed logic was run. The logic is not placed beside the analog core, so the wires between them are the estimated loads of the schematic. Hold at the fast corner is thin (12.3 ps in the CI run of 21d3a35, with the calibration logic, against 14.0 ps in the CI run of ffcb605).
- The whole transistor loop runs at tt, ss_hot and ff_cold, the corners of the locked loop rows, at the trim of the transistor ring's counts. At ss_hot_rlow and ff_cold_rhigh the loop is judged by the model alone, and the calibrated bandwidth rows come from the model at every corner.
- Random jitter and phase noise are estimates from simulated sensitivities and device noise. Reference, detector and divider noise are not in the jitter, and the ring's impulse sensitivity is taken at 3.875 GHz only.
- Phase margin is least at ss_hot_rlow, 50.45° with the calibration (seed 8, spread top of the pair 14 to 14.9), where it was 48.38° at trim code 40 (model bench on a8456a7).
- The calibrated bandwidth rows hold with about 2 % to spare at their tightest: 6.136 MHz against 6 MHz at ff_cold_rhigh and 9.739 MHz against 10 MHz at ss_hot_rlow (model bench on a8456a7). The counts take out each seed's ring gain and unit current, but not the pump's output mirrors against the level's current (0.89 to 1.11 in loop gain over the seeds), nor the two ends of a pair about the middle ratio at which it is counted (0.84 to 1.20 at ss_hot_rlow), and the pairs set both rows. A second code for a pair's integer end, changed at the ramp, or larger pump output mirrors would widen the margin, and neither is built.
- The pump's current misses t · N · Iu at the trim's ends. At code 104 and N = 18 its up current falls short by 15.88 % at tt and by 27.68 % at ss_hot_rlow, and at code 4 it runs 3.90 to 11.60 % high over the corners, the worst over N = 14 to 18, both directions and the control window, against 5 % (`python3 benches/pump_current.py --corner CORNER` on 1b37ff0, schematic). At the top end the unit diode's degeneration takes the pump's array legs out of saturation. The check of the trim's ends at tt is a listed miss of the tests (strict xfail). The model takes the pump from its measured decks at every code it uses, so the calibrated rows rest on the pump as it is, and the codes used over all corners and seeds lie at 3 to 70.
- The qdac decks measure the DAC at trim code 40 only. The model takes the DAC's unit to follow the pump's measured transfer exactly, and how the DAC's own copies track the pump at other codes is not simulated.
- The model's counts come from the rings' frequencies, not from simulated windows of 640 cycles. A seed's ring is measured at its levels at the spread channel's band only, and the nominal netlist counts on its fit, whose ring runs with hold low and settled, where the calibration counts in hold. The level source's devices carry no mismatch draw, so a seed's ΔV follows its ical alone.
- No bench with the level source measures the static phase error or the reference spur, because the pump bench holds the detector, pump and filter without it. Released, the level source draws 0.28 nA from the filter at ss_hot (Loop-gain calibration).
- static_phase_error, a stretch row, is met at every corner (at most 24.44 ps at the worst seed at ss_hot in the CI run of 21d3a35, schematic, against 21.13 ps in the CI run of ffcb605, whose seeds drew anew once the pump's hold switch was removed). Its 20 seeds sample only about ±2σ, and an earlier draw of the same σ, before devices added ahead of them in the netlist moved the seeds, read 30.87 ps at ss_hot.
- Outside the five corners, the osc bench at the sixteen process, supply, temperature and R extremes (`taskset -c 0,1 make osc-extremes JOBS=2` on 1e1f45f, schematic) holds every range row at all sixteen, and every band gives a full-swing clock at the spine at both ends of the control window, nominal and under every seed. range_low is highest at ss, 0.735 V, 125 °C with R and C low (2.956 GHz), range_high least at ff, 0.665 V, −40 °C with R and C high (4.687 GHz, 4.2 % to spare) and band_overlap least at ff, 0.665 V, 125 °C with R and C low (172.8 %). The extremes are a make target and no sign-off row reads them.
- The cold-start model starts the ring with the bias already up, so the bias block's power-up is not in the cold-start time.
- pd resets the detector and the divider, and their own decks need no shunt, but every deck that holds the ring and the bias block keeps a 10 GΩ shunt on every node, since Newton finds no operating point at −40 °C without it.
- CPU of CI: the CI run of 21d3a35 took 221.2 CPU-minutes on 8 cores, over the 190 that CI is held to, and the same code pinned to two cores 118.9 minutes, over the 105 held to. The CI run of 8312e1a gave the same figures in 247.8 CPU-minutes on 8 cores, and that of 3ace6bb took 203.1. Pinned to two cores, aacaa83 (documents only on top of it) took 101.6 minutes, within 105 (README and design notes, CI run time). CPU seconds of one bench move by up to half with the machine's load, so a shared machine reads more.
